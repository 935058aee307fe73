# Detector settling
import os
import sys
from pathlib import Path

import numpy as np

from vibtrim import ngspice

TONE_START = 10e-9
FINAL_WINDOW = 10e-9
BAND = 0.01
HEADROOM = ("follower_signal", "source_signal", "follower_reference", "source_reference")


def settle_time(time, signal, start, final_window=FINAL_WINDOW, band=BAND):
    """Time from `start` until the signal stays within `band` of its final step.

    The baseline is the mean before `start` and the final level the mean over the
    last `final_window`. A run too short to show both, or that never settles, raises.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 3:
        raise ValueError("time and signal must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    before = time < start
    final = time >= time[-1] - final_window
    if not before.any() or time[-1] - start < 2 * final_window:
        raise ValueError("the run must hold samples before the tone and twice the final window after it")

    # Take levels as time averages, because the samples are unevenly spaced
    baseline = _mean(time[before], signal[before])
    level = _mean(time[final], signal[final])
    step = level - baseline
    if step == 0:
        raise ValueError("the detector did not move")

    # Find the last sample outside the band
    after = time >= start
    outside = after & (np.abs(signal - level) > band * abs(step))
    if not outside.any():
        return 0.0, step
    last = np.flatnonzero(outside)[-1]
    if time[last] >= time[-1] - final_window:
        raise ValueError("the detector has not settled before the final window")
    return time[last + 1] - start, step


def least_headroom(vectors, devices):
    """Least margin over the run of the named devices, each a source-drain voltage above vdsat."""
    margins = []
    for device in devices:
        values = np.asarray(vectors[device], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"no finite headroom for {device}")
        margins.append(float(values.min()))
    return min(margins)


def _mean(time, values):
    if time.size < 2:
        return float(values.mean())
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, vectors = ngspice.read_wrdata(folder / "detector.txt", ["det"])
    settle, step = settle_time(time, vectors["det"], TONE_START)
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"step_mv = {step * 1e3:.3f}")

    # Report the driver's least headroom, followers and current sources apart
    _, margins = ngspice.read_wrdata(folder / "headroom.txt", HEADROOM)
    followers = least_headroom(margins, [name for name in HEADROOM if name.startswith("follower")])
    sources = least_headroom(margins, [name for name in HEADROOM if name.startswith("source")])
    print(f"follower_headroom_mv = {followers * 1e3:.1f}")
    print(f"source_headroom_mv = {sources * 1e3:.1f}")


if __name__ == "__main__":
    sys.exit(main())
