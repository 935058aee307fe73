# Trim search tests

import math
from pathlib import Path

import pytest

from vibtrim.trim import SPAN_FLOOR, SweepError, first_maximum, pick_code, trim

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
