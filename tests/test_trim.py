import dataclasses
import math

import numpy as np
import pytest

from kaglo import trim
from kaglo.trim import NOTICE, Reading, TrimCode, TrimError

DEAD_MV = 4.0  # a code that never started shows only noise


class Bench:
    """Readings of a made-up macro, one code at a time, as the trim asks for them."""

    def __init__(self, currents, dead=(), growing=(), moving=(), changed=None):
        self.currents, self.dead, self.growing, self.moving = list(currents), set(dead), set(growing), set(moving)
        self.changed = changed or {}
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        reading = Reading(code, self.currents[code], 0.05, 450.0, 0.4)
        if code in self.dead:
            reading = dataclasses.replace(reading, amplitude_mv=DEAD_MV)
        if code in self.growing:
            reading = dataclasses.replace(reading, amplitude_mv=320.0, amplitude_change_pct=12.0)
        if code in self.moving:
            reading = dataclasses.replace(reading, current_change_ua=1.5)
        return dataclasses.replace(reading, **self.changed.get(code, {}))


def rising(start=0.80, step=0.03):
    return [start + step * code for code in range(16)]


def brute_force(currents, target=1.0):
    return min(range(16), key=lambda code: (round(abs(currents[code] - target), 9), code))


# DECISION

def test_nearest_current():
    # code 7 gives 1.01 mA
    bench = Bench(rising())
    code, readings = trim.search(bench)
    assert code == 7
    assert bench.asked == [0, 8, 4, 6, 7]
    assert sorted(readings) == sorted(bench.asked)


def test_code_zero_over_target_is_read_alone():
    bench = Bench(rising(start=1.13, step=0.002))
    assert trim.search(bench)[0] == 0
    assert bench.asked == [0]


def test_code_zero_at_target():
    bench = Bench(rising(start=1.0, step=0.002))
    assert trim.search(bench)[0] == 0
    assert bench.asked == [0]


def test_every_code_under_target():
    bench = Bench(rising(start=0.5))
    assert trim.search(bench)[0] == 15
    assert bench.asked == [0, 8, 12, 14, 15]


def test_search_agrees_with_every_code_read():
    random = np.random.default_rng(11)
    for _ in range(300):
        currents = list(np.cumsum(random.uniform(0.0005, 0.05, 16)) + random.uniform(0.6, 1.05))
        bench = Bench(currents)
        assert trim.search(bench)[0] == brute_force(currents)
        assert len(bench.asked) <= 5


def test_tie_goes_to_lower_code():
    # codes 5 and 6 read 0.95 and 1.05 mA
    currents = [0.45 + 0.1 * code for code in range(16)]
    assert trim.search(Bench(currents))[0] == 5


def test_target_and_limits_are_used():
    assert trim.search(Bench(rising()), target_ma=1.2)[0] == 13
    with pytest.raises(TrimError, match="code 8 does not start"):
        trim.search(Bench(rising(), changed={8: {"amplitude_mv": 300.0}}), min_amplitude_mv=350.0)
    with pytest.raises(TrimError, match="not settled"):
        trim.search(Bench(rising(), changed={0: {"current_change_ua": 0.05}}), max_current_change_ua=0.01)


# CODES THAT ARE NOT RUNNING OR NOT SETTLED

def test_code_zero_dead():
    with pytest.raises(TrimError, match="code 0 does not start"):
        trim.search(Bench(rising(), dead={0}))


def test_code_zero_still_growing():
    with pytest.raises(TrimError, match="code 0 has not settled"):
        trim.search(Bench(rising(), growing={0}))


def test_dead_code_above_a_running_code_zero_stops_the_trim():
    # Codes 3 to 6 stopped and sit at their quiescent current, code 5 at exactly 1.0 mA
    currents = [0.70, 0.72, 0.74, 0.90, 0.95, 1.00, 1.05] + [1.30 + 0.02 * k for k in range(9)]
    with pytest.raises(TrimError, match="code 4 does not start, though code 0 does"):
        trim.search(Bench(currents, dead={3, 4, 5, 6}))


def test_jump_from_quiescent_current_stops_the_trim():
    # Every code above 9 runs at about 1.3 mA, every code from 1 to 9 is dead below 0.4 mA
    currents = [0.62] + [0.12 + 0.03 * k for k in range(9)] + [1.28 + 0.01 * k for k in range(6)]
    with pytest.raises(TrimError):
        trim.search(Bench(currents, dead=set(range(1, 10))))


def test_still_growing_reading_is_refused():
    with pytest.raises(TrimError, match="code 8 has not settled"):
        trim.search(Bench(rising(), growing={8}))


def test_moving_current_is_refused():
    with pytest.raises(TrimError, match="code 4 has not settled"):
        trim.search(Bench(rising(), moving={4}))


@pytest.mark.parametrize("change", [-5.01, 5.01, -30.0])
def test_change_limit_both_signs(change):
    with pytest.raises(TrimError, match="code 6 has not settled"):
        trim.search(Bench(rising(), changed={6: {"amplitude_change_pct": change}}))


@pytest.mark.parametrize("change", [-0.2, 0.2])
def test_current_change_limit_both_signs(change):
    assert trim.search(Bench(rising(), changed={6: {"current_change_ua": change}}))[0] == 7
    with pytest.raises(TrimError, match="code 6 has not settled"):
        trim.search(Bench(rising(), changed={6: {"current_change_ua": change * 1.01}}))


def test_limits_are_inclusive():
    bench = Bench(rising(), changed={7: {"amplitude_mv": 250.0, "amplitude_change_pct": -5.0}})
    assert trim.search(bench)[0] == 7
    with pytest.raises(TrimError, match="code 7 does not start"):
        trim.search(Bench(rising(), changed={7: {"amplitude_mv": 249.9}}))


def test_falling_current_stops_the_trim():
    currents = rising()
    currents[8] = 0.79  # under code 0
    with pytest.raises(TrimError, match="does not rise with the code"):
        trim.search(Bench(currents))


# GARBLED READINGS

@pytest.mark.parametrize("value", ["0.98", b"0.98", None, math.nan, math.inf, -math.inf, -0.01,
                                   True, [0.98], complex(0.98, 0)])
def test_garbled_current(value):
    with pytest.raises(TrimError, match="current_ma"):
        trim.search(Bench(rising(), changed={8: {"current_ma": value}}))


@pytest.mark.parametrize("field", ["amplitude_mv", "amplitude_change_pct", "current_change_ua"])
@pytest.mark.parametrize("value", ["450", None, math.nan, math.inf])
def test_garbled_amplitude_and_changes(field, value):
    with pytest.raises(TrimError, match=field):
        trim.search(Bench(rising(), changed={4: {field: value}}))


def test_negative_amplitude():
    with pytest.raises(TrimError):
        trim.search(Bench(rising(), changed={4: {"amplitude_mv": -450.0}}))


@pytest.mark.parametrize("code", [16, -1, "3", 3.0, None, True, 7])
def test_garbled_or_wrong_code(code):
    with pytest.raises(TrimError):
        trim.search(Bench(rising(), changed={8: {"code": code}}))


@pytest.mark.parametrize("reading", [None, (8, 1.04, 0.05, 450.0, 0.4), "8", 8])
def test_garbled_reading(reading):
    def read(code):
        return reading if code == 8 else Bench(rising())(code)
    with pytest.raises(TrimError, match="garbled"):
        trim.search(read)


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
