# Production trim search

import math
import time

CODES = 16

# Wait (s) after DETEN rises before the first reading, the specification's limit on the
# detector's enable time.
ENABLE_WAIT = 1e-6

# Least detector span (V) across the 16 codes that is taken as a real sweep, the
# floor that the documents' Trim procedure states. On the extracted core (signoff
# run of commit 395322a, make crossings) a live sweep at -30 dBm spans 9.8 mV or
# more at every corner, 8.2 mV or more at the typical seeds and 7.7 mV at the
# crossings.
SPAN_FLOOR = 2e-3

# Readings closer than this (V) count as equal when the curve's shape is judged,
# and only there: the pick itself compares exactly. It sits above the 64 uV rms
# difference that noise leaves between neighbouring 10 us readings. On the
# extracted core the steps beside the peak can be smaller (0.10 mV at the fast
# corners, 0.002 mV at the slow, low-passive crossing), so there noise may move the
# pick to the code next to the maximum without the shape check refusing it.
TIE = 1e-4


class SweepError(ValueError):
    """The trim sweep cannot be trusted to give a code."""


def first_maximum(values):
    """Code of the first maximum met stepping from the top code down, so an exact tie goes to the higher code."""
    best = len(values) - 1
    for code in range(len(values) - 2, -1, -1):
        if values[code] > values[best]:
            best = code
    return best


def pick_code(readings, floor=SPAN_FLOOR, tie=TIE):
    """Trim code as the tester picks it: step from 15 down to 0 and keep the first maximum.

    A sweep is refused unless it rises to one maximum and falls after it, each step
    within `tie`, with no end code within `tie` of the maximum and no lone spike at it.
    """
    if not (math.isfinite(floor) and floor > 0 and math.isfinite(tie) and tie >= 0):
        raise ValueError(f"floor must be positive and tie non-negative, got {floor}, {tie}")

    # Check the count and values
    try:
        values = [float(reading) for reading in readings]
    except (TypeError, ValueError) as error:
        raise SweepError(f"readings are not numbers: {error}") from error
    if len(values) != CODES:
        raise SweepError(f"expected {CODES} readings, got {len(values)}")
    bad = [code for code, value in enumerate(values) if not math.isfinite(value)]
    if bad:
        raise SweepError(f"non-finite readings at codes {bad}")

    # Check the detector moved
    top, bottom = max(values), min(values)
    span = top - bottom
    if span < floor:
        raise SweepError(f"span {span:.3e} V is below the floor {floor:.3e} V")

    # Step down from code 15 and keep the largest reading, so an exact tie goes to the higher code
    best = first_maximum(values)

    # Refuse a maximum at either end of the bank
    for end in (0, CODES - 1):
        if values[end] >= top - tie:
            raise SweepError(f"maximum reaches end code {end}")

    # Refuse a second maximum apart from the first
    near_top = [code for code, value in enumerate(values) if value >= top - tie]
    if near_top[-1] - near_top[0] + 1 != len(near_top):
        raise SweepError(f"separate maxima at codes {near_top}")

    # Refuse a curve that is not single-peaked
    for code in range(best):
        if values[code + 1] < values[code] - tie:
            raise SweepError(f"reading falls from code {code} to {code + 1} before the peak at {best}")
    for code in range(best, CODES - 1):
        if values[code + 1] > values[code] + tie:
            raise SweepError(f"reading rises from code {code} to {code + 1} after the peak at {best}")

    # Refuse a lone spike standing above both neighbours
    rise = values[best] - values[best - 1]
    fall = values[best] - values[best + 1]
    if min(rise, fall) > span / 2:
        raise SweepError(f"code {best} is a spike above both neighbours")

    return best


def trim(sweep, floor=SPAN_FLOOR, tie=TIE, enable=None, wait=ENABLE_WAIT, pause=time.sleep, bypass=None):
    """Run the tester's sequence and return the code with the readings by code.

    `sweep` takes the codes in the order the tester steps them (15 down to 0)
    and returns one reading for each, in that order. With `bypass` given, the
    tester first drives BYP low with bypass(False) and leaves it low, because in
    bypass the readings fall under the span floor. With `enable` given, it then
    raises DETEN with enable(True), lets `pause` run out `wait` seconds, which
    also covers the mode change, sweeps, and lowers DETEN with enable(False)
    even when the sweep fails.
    """
    order = list(range(CODES - 1, -1, -1))
    if not (math.isfinite(wait) and wait >= 0):
        raise ValueError(f"the wait after DETEN rises must be a finite time, got {wait}")

    # Hold high gain
    if bypass is not None:
        bypass(False)

    if enable is None:
        values = list(sweep(order))
    else:
        # Power the detector up, sweep, power it down
        enable(True)
        try:
            pause(wait)
            values = list(sweep(order))
        finally:
            enable(False)

    if len(values) != CODES:
        raise SweepError(f"the sweep returned {len(values)} readings for {CODES} codes")
    readings = [None] * CODES
    for code, value in zip(order, values):
        readings[code] = value
    return pick_code(readings, floor=floor, tie=tie), readings
