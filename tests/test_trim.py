# Trim search tests

import math
from pathlib import Path

import pytest

from vibtrim.trim import ENABLE_WAIT, SPAN_FLOOR, SweepError, first_maximum, pick_code, trim

CASES = Path(__file__).parent / "cases"

REQUIRED = {
    "tie_7_8", "higher_7", "higher_8", "all_equal", "all_zero", "peak_0", "peak_15",
    "spike_flat", "two_maxima", "nan", "count_15", "count_17",
}


def load_case(path):
    expect = None
    readings = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if text.startswith("# expect:"):
            expect = text.split(":", 1)[1].strip()
        elif text.startswith("#") or not text:
            continue
        else:
            try:
                readings.append(float(text))
            except ValueError:
                pytest.fail(f"{path.name} line {number} is not a reading: {line!r}")
    if expect is None:
        pytest.fail(f"{path.name} has no '# expect:' line")
    return expect, readings


CASE_FILES = sorted(CASES.glob("search_*.txt"))


def test_every_case_is_present():
    names = {path.stem.removeprefix("search_") for path in CASE_FILES}
    missing = REQUIRED - names
    print(f"search cases: {len(names)} files, missing {sorted(missing) or 'none'}")
    assert not missing


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.stem)
def test_case(path):
    expect, readings = load_case(path)
    if expect == "refused":
        with pytest.raises(SweepError) as refusal:
            pick_code(readings)
        print(f"{path.stem}: refused ({refusal.value})")
    else:
        code = pick_code(readings)
        print(f"{path.stem}: code {code}, expected {expect}")
        assert code == int(expect)


def test_floor_argument():
    readings = [0.5 + 0.0005 * math.exp(-((code - 7) / 3) ** 2) for code in range(16)]
    with pytest.raises(SweepError):
        pick_code(readings)
    code = pick_code(readings, floor=SPAN_FLOOR / 10)
    print(f"floor argument: code {code} with a tenth of the default floor")
    assert code == 7


def test_refusal_is_a_value_error():
    print("SweepError is a ValueError")
    assert issubclass(SweepError, ValueError)
    with pytest.raises(ValueError):
        pick_code(["high"] * 16)


def test_trim_steps_down_and_maps_readings_to_codes():
    asked = []
    curve = [10.0 - (code - 6) ** 2 for code in range(16)]

    def sweep(codes):
        asked.extend(codes)
        return [curve[code] for code in codes]

    code, readings = trim(sweep)
    print(f"trim: order {asked[:3]}..., code {code}")
    assert asked == list(range(15, -1, -1))
    assert readings == curve
    assert code == 6


def test_trim_refuses_a_short_sweep():
    with pytest.raises(SweepError):
        trim(lambda codes: [1.0] * 15)
    print("trim: 15 readings refused")


def test_exact_tie_goes_to_the_higher_code_in_both_orders():
    rising = [1.0 - ((code - 6.5) / 4) ** 2 for code in range(16)]
    falling = rising[::-1]
    for curve, expect in ((rising, 7), (falling, 9)):
        tied = [code for code, value in enumerate(curve) if value == max(curve)]
        print(f"tie at codes {tied}: first maximum {first_maximum(curve)}, search {pick_code(curve, floor=1e-3, tie=0)}")
        assert len(tied) == 2
        assert first_maximum(curve) == expect
        assert pick_code(curve, floor=1e-3, tie=0) == expect


def stand_ins(curve, events, count=16):
    """Sweep, DETEN and pause stand-ins that log what the tester does, in order."""
    def sweep(codes):
        events.append("sweep")
        return [curve[code] for code in codes][:count]

    def enable(state):
        events.append("deten high" if state else "deten low")

    def pause(seconds):
        events.append(f"wait {seconds:g}")

    return sweep, enable, pause


def test_trim_raises_deten_waits_sweeps_and_lowers_it():
    events = []
    curve = [10.0 - (code - 6) ** 2 for code in range(16)]
    sweep, enable, pause = stand_ins(curve, events)
    code, readings = trim(sweep, enable=enable, pause=pause)
    print(f"trim with DETEN: {events}, code {code}")
    assert events == ["deten high", f"wait {ENABLE_WAIT:g}", "sweep", "deten low"]
    assert ENABLE_WAIT == 1e-6
    assert code == 6
    assert readings == curve


def test_trim_holds_byp_low_before_deten_rises():
    events = []
    curve = [10.0 - (code - 6) ** 2 for code in range(16)]
    sweep, enable, pause = stand_ins(curve, events)

    def bypass(state):
        events.append("byp high" if state else "byp low")

    code, _ = trim(sweep, enable=enable, pause=pause, bypass=bypass)
    print(f"trim with BYP: {events}, code {code}")
    assert events == ["byp low", "deten high", f"wait {ENABLE_WAIT:g}", "sweep", "deten low"]
    assert code == 6


def test_trim_passes_its_own_wait():
    events = []
    sweep, enable, pause = stand_ins([10.0 - (code - 6) ** 2 for code in range(16)], events)
    trim(sweep, enable=enable, wait=250e-9, pause=pause)
    print(f"trim with a 250 ns wait: {events}")
    assert events[1] == "wait 2.5e-07"


def test_trim_lowers_deten_after_a_refused_sweep():
    for count, curve in ((16, [1.0] * 16), (15, [10.0 - (code - 6) ** 2 for code in range(16)])):
        events = []
        sweep, enable, pause = stand_ins(curve, events, count)
        with pytest.raises(SweepError):
            trim(sweep, enable=enable, pause=pause)
        print(f"refused sweep of {count} readings: {events}")
        assert events[-1] == "deten low"


def test_trim_lowers_deten_when_the_sweep_breaks():
    events = []

    def sweep(codes):
        raise RuntimeError("tester lost the tone")

    _, enable, pause = stand_ins([], events)
    with pytest.raises(RuntimeError):
        trim(sweep, enable=enable, pause=pause)
    print(f"broken sweep: {events}")
    assert events == ["deten high", f"wait {ENABLE_WAIT:g}", "deten low"]


@pytest.mark.parametrize("wait", [-1e-9, math.nan, math.inf])
def test_trim_refuses_a_bad_wait_before_touching_deten(wait):
    events = []
    sweep, enable, pause = stand_ins([10.0 - (code - 6) ** 2 for code in range(16)], events)
    with pytest.raises(ValueError):
        trim(sweep, enable=enable, wait=wait, pause=pause)
    print(f"wait {wait}: refused, events {events}")
    assert events == []
