import dataclasses
import math
import random

import pytest

from kaglo import trim
from kaglo.trim import NOTICE, Reading, TrimCode, TrimError

DEAD_MV = 4.0  # a code that never started shows only noise


def sweep(currents, dead=(), growing=()):
    readings = []
    for code, current in enumerate(currents):
        if code in dead:
            readings.append(Reading(code, current, DEAD_MV, 0.0))
        elif code in growing:
            readings.append(Reading(code, current, 320.0, 12.0))
        else:
            readings.append(Reading(code, current, 450.0, 0.4))
    return readings


def orders(readings):
    shuffled = list(readings)
    random.Random(7).shuffle(shuffled)
    return [list(readings), list(reversed(readings)), shuffled]


ORDER_IDS = ["rising", "falling", "shuffled"]


def replaced(readings, index, **fields):
    changed = dataclasses.replace(readings[index], **fields)
    return readings[:index] + [changed] + readings[index + 1:]


# DECISION

@pytest.mark.parametrize("order", range(3), ids=ORDER_IDS)
def test_nearest_current(order):
    # 0.80 mA rising by 0.03 mA a code, so code 7 gives 1.01 mA
    readings = sweep([0.80 + 0.03 * code for code in range(16)])
    assert trim.choose_code(orders(readings)[order]) == 7


@pytest.mark.parametrize("order", range(3), ids=ORDER_IDS)
def test_dead_code_nearest_target_is_skipped(order):
    # Codes 3 to 6 stopped and sit at their quiescent current, code 5 at exactly 1.0 mA
    currents = [0.70, 0.72, 0.74, 0.90, 0.95, 1.00, 1.05] + [1.30 + 0.02 * k for k in range(9)]
    readings = sweep(currents, dead={3, 4, 5, 6})
    assert trim.choose_code(orders(readings)[order]) == 2


@pytest.mark.parametrize("order", range(3), ids=ORDER_IDS)
def test_jump_from_quiescent_current(order):
    # Every code above 9 runs at about 1.3 mA, every code from 1 to 9 is dead below 0.4 mA
    currents = [0.62] + [0.12 + 0.03 * k for k in range(9)] + [1.28 + 0.01 * k for k in range(6)]
    readings = sweep(currents, dead=set(range(1, 10)))
    assert trim.choose_code(orders(readings)[order]) == 10


@pytest.mark.parametrize("order", range(3), ids=ORDER_IDS)
def test_still_growing_reading_is_refused(order):
    currents = [0.80 + 0.03 * code for code in range(16)]
    readings = sweep(currents, growing={6, 7})
    assert trim.choose_code(orders(readings)[order]) == 8


@pytest.mark.parametrize("change", [-5.01, 5.01, -30.0])
def test_change_limit_both_signs(change):
    readings = replaced(sweep([0.80 + 0.03 * code for code in range(16)]), 7,
                        amplitude_change_pct=change)
    assert trim.choose_code(readings) == 6


def test_limits_are_inclusive():
    readings = sweep([0.80 + 0.03 * code for code in range(16)])
    readings = replaced(readings, 7, amplitude_mv=250.0, amplitude_change_pct=-5.0)
    assert trim.choose_code(readings) == 7
    readings = replaced(readings, 7, amplitude_mv=249.9)
    assert trim.choose_code(readings) == 6


@pytest.mark.parametrize("order", range(3), ids=ORDER_IDS)
def test_tie_goes_to_lower_code(order):
    currents = [0.5 + 0.1 * code for code in range(16)]
    readings = sweep(currents, dead={5})
    assert trim.choose_code(orders(readings)[order]) == 4


def test_target_and_limits_are_used():
    readings = sweep([0.80 + 0.03 * code for code in range(16)])
    assert trim.choose_code(readings, target_ma=1.2) == 13
    readings = replaced(readings, 7, amplitude_mv=300.0)
    assert trim.choose_code(readings, min_amplitude_mv=350.0) == 6


@pytest.mark.parametrize("order", range(3), ids=ORDER_IDS)
def test_code_zero_dead(order):
    readings = sweep([0.80 + 0.03 * code for code in range(16)], dead={0})
    with pytest.raises(TrimError, match="code 0 does not start"):
        trim.choose_code(orders(readings)[order])


def test_code_zero_still_growing():
    readings = sweep([0.80 + 0.03 * code for code in range(16)], growing={0})
    with pytest.raises(TrimError, match="code 0 does not start"):
        trim.choose_code(readings)


# GARBLED READINGS

@pytest.mark.parametrize("value", ["0.98", b"0.98", None, math.nan, math.inf, -math.inf, -0.01,
                                   True, [0.98], complex(0.98, 0)])
def test_garbled_current(value):
    readings = replaced(sweep([0.80 + 0.03 * code for code in range(16)]), 9, current_ma=value)
    with pytest.raises(TrimError, match="current_ma"):
        trim.choose_code(readings)


@pytest.mark.parametrize("field", ["amplitude_mv", "amplitude_change_pct"])
@pytest.mark.parametrize("value", ["450", None, math.nan, math.inf])
def test_garbled_amplitude(field, value):
    readings = replaced(sweep([0.80 + 0.03 * code for code in range(16)]), 12, **{field: value})
    with pytest.raises(TrimError, match=field):
        trim.choose_code(readings)


def test_negative_amplitude():
    readings = replaced(sweep([0.80 + 0.03 * code for code in range(16)]), 12, amplitude_mv=-450.0)
    with pytest.raises(TrimError):
        trim.choose_code(readings)


@pytest.mark.parametrize("code", [16, -1, "3", 3.0, None, True])
def test_garbled_code(code):
    readings = replaced(sweep([0.80 + 0.03 * k for k in range(16)]), 3, code=code)
    with pytest.raises(TrimError):
        trim.choose_code(readings)


def test_missing_code():
    readings = sweep([0.80 + 0.03 * code for code in range(16)])
    with pytest.raises(TrimError, match="no reading"):
        trim.choose_code(readings[:11] + readings[12:])


def test_duplicate_code():
    readings = sweep([0.80 + 0.03 * code for code in range(16)])
    with pytest.raises(TrimError, match="twice"):
        trim.choose_code(readings + [readings[4]])


@pytest.mark.parametrize("readings", [None, [], "0123", 5, [None] * 16,
                                      [(code, 1.0, 450.0, 0.0) for code in range(16)]])
def test_garbled_list(readings):
    with pytest.raises(TrimError):
        trim.choose_code(readings)


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


# CODES FILE

ROWS = [TrimCode("tt", 7, 1.01, 452.0), TrimCode("ss_cold", 11, 0.987654321, 301.5)]


def test_codes_round_trip(tmp_path):
    path = tmp_path / "codes.csv"
    trim.write_codes(path, ROWS)
    lines = path.read_text().splitlines()
    assert lines[0] == NOTICE
    assert "make trim" in lines[0] and "kaglo/trim.py" in lines[0]
    assert lines[1] == "corner,code,current_ma,amplitude_mv"
    codes = trim.read_codes(path)
    assert list(codes) == ["tt", "ss_cold"]
    assert codes["tt"] == ROWS[0]
    assert codes["ss_cold"].code == 11
    assert codes["ss_cold"].current_ma == pytest.approx(0.987654, abs=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        trim.read_codes(tmp_path / "codes.csv")


TEXTS = {
    "empty": "",
    "notice only": NOTICE + "\n",
    "no rows": NOTICE + "\ncorner,code,current_ma,amplitude_mv\n",
    "missing column": NOTICE + "\ncorner,code,current_ma\ntt,7,1.01\n",
    "extra column": NOTICE + "\ncorner,code,current_ma,amplitude_mv,seed\ntt,7,1.01,452,3\n",
    "short row": NOTICE + "\ncorner,code,current_ma,amplitude_mv\ntt,7,1.01\n",
    "text code": NOTICE + "\ncorner,code,current_ma,amplitude_mv\ntt,seven,1.01,452\n",
    "fractional code": NOTICE + "\ncorner,code,current_ma,amplitude_mv\ntt,7.5,1.01,452\n",
    "code out of range": NOTICE + "\ncorner,code,current_ma,amplitude_mv\ntt,16,1.01,452\n",
    "garbled current": NOTICE + "\ncorner,code,current_ma,amplitude_mv\ntt,7,1.0l,452\n",
    "nan current": NOTICE + "\ncorner,code,current_ma,amplitude_mv\ntt,7,nan,452\n",
    "negative current": NOTICE + "\ncorner,code,current_ma,amplitude_mv\ntt,7,-1.01,452\n",
    "empty amplitude": NOTICE + "\ncorner,code,current_ma,amplitude_mv\ntt,7,1.01,\n",
    "duplicate corner": NOTICE + "\ncorner,code,current_ma,amplitude_mv\ntt,7,1.01,452\n"
                        "tt,8,1.03,455\n",
    "bad corner": NOTICE + "\ncorner,code,current_ma,amplitude_mv\nt t,7,1.01,452\n",
}


@pytest.mark.parametrize("case", list(TEXTS))
def test_garbled_codes_file(tmp_path, case):
    path = tmp_path / "codes.csv"
    path.write_text(TEXTS[case])
    with pytest.raises(TrimError):
        trim.read_codes(path)


def test_binary_codes_file(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(TrimError):
        trim.read_codes(path)


@pytest.mark.parametrize("rows", [
    [],
    None,
    5,
    [("tt", 7, 1.01, 452.0)],
    [TrimCode("tt", 7, 1.01, 452.0), TrimCode("tt", 8, 1.03, 455.0)],
    [TrimCode("tt", 16, 1.01, 452.0)],
    [TrimCode("tt", 7, math.nan, 452.0)],
    [TrimCode("tt", 7, "1.01", 452.0)],
    [TrimCode("tt,ss", 7, 1.01, 452.0)],
])
def test_write_refuses_garbled_rows(tmp_path, rows):
    path = tmp_path / "codes.csv"
    with pytest.raises(TrimError):
        trim.write_codes(path, rows)
    assert not path.exists()
