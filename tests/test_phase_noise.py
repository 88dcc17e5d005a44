import math

import pytest

from kaglo.phase_noise import estimate_dbc_hz, gamma_from_noise

# Typical tank across its two nodes
TYPICAL = dict(resistance=1550.0, amplitude=0.9, current=1e-3, gamma=0.7, frequency=2.44e9,
               inductance=12e-9)


def test_hand_computed_case():
    # kT = 1.380649e-23 x 300.15 = 4.14402e-21 J
    # 4kTR / V1^2 = 4 x 4.14402e-21 x 1550 / 0.81 = 3.17196e-17
    # 1 + 2 gamma I0 R / (pi V1) = 1 + 2 x 0.7 x 1e-3 x 1550 / (pi x 0.9) = 1.767481
    # Q = 1550 / (2 pi x 2.44e9 x 12e-9) = 8.42521
    # (f0 / (2 Q fm))^2 = (2.44e9 / (2 x 8.42521 x 1e6))^2 = 20968.06
    # product 1.175550e-12, so -119.298 dBc/Hz
    assert estimate_dbc_hz(**TYPICAL) == pytest.approx(-119.298, abs=0.002)


def test_double_resistance():
    # 4kTR doubles (+3.010 dB), the pair term grows from 1.767481 to 2.534962 (+1.566 dB)
    # and Q doubles (-6.021 dB), so the estimate falls by 1.444 dB
    change = estimate_dbc_hz(**TYPICAL | {"resistance": 3100.0}) - estimate_dbc_hz(**TYPICAL)
    assert change == pytest.approx(-1.444, abs=0.002)


def test_half_amplitude():
    # 1/V1^2 grows four times (+6.021 dB) and the pair term grows to 2.534962 (+1.566 dB)
    change = estimate_dbc_hz(**TYPICAL | {"amplitude": 0.45}) - estimate_dbc_hz(**TYPICAL)
    assert change == pytest.approx(7.587, abs=0.002)


def test_offset_slope():
    change = estimate_dbc_hz(**TYPICAL, offset=2e6) - estimate_dbc_hz(**TYPICAL, offset=1e6)
    assert change == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_temperature():
    change = (estimate_dbc_hz(**TYPICAL, temperature=343.15)
              - estimate_dbc_hz(**TYPICAL, temperature=273.15))
    assert change == pytest.approx(10 * math.log10(343.15 / 273.15), abs=1e-9)


def test_gamma_from_noise():
    # 4kT gm gamma = 4 x 4.14402e-21 x 10e-3 x 0.7 = 1.160325e-22 A^2/Hz
    assert gamma_from_noise(1.160325e-22, 10e-3, 300.15) == pytest.approx(0.7, rel=1e-5)
    assert gamma_from_noise(2 * 1.160325e-22, 10e-3, 300.15) == pytest.approx(1.4, rel=1e-5)


BAD = [0.0, -1.0, math.nan, math.inf, None, "1.0", True]


@pytest.mark.parametrize("name", list(TYPICAL) + ["offset", "temperature"])
@pytest.mark.parametrize("value", BAD)
def test_bad_estimate_input(name, value):
    with pytest.raises(ValueError):
        estimate_dbc_hz(**TYPICAL | {name: value})


@pytest.mark.parametrize("position", range(3))
@pytest.mark.parametrize("value", BAD)
def test_bad_gamma_input(position, value):
    arguments = [1.160325e-22, 10e-3, 300.15]
    arguments[position] = value
    with pytest.raises(ValueError):
        gamma_from_noise(*arguments)


def test_celsius_is_refused():
    with pytest.raises(ValueError, match="kelvin"):
        estimate_dbc_hz(**TYPICAL, temperature=27.0)
    with pytest.raises(ValueError, match="kelvin"):
        gamma_from_noise(1.160325e-22, 10e-3, 27.0)
