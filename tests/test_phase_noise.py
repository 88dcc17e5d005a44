import math

import numpy as np
import pytest

from kaglo.phase_noise import (estimate_dbc_hz, flicker_corner, fm_noise_dbc_hz, gamma_from_noise, loaded_quality,
                               pair_flicker_fm_dbc_hz, power_sum_dbc_hz, supply_noise_limit)

# Typical tank across its two nodes
# Q is 1550 Ohm over the reactance of 12 nH at 2.44 GHz.
TYPICAL = dict(resistance=1550.0, amplitude=0.9, current=1e-3, gamma=0.7, frequency=2.44e9,
               quality=8.42521)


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
    # and Q doubles with it (-6.021 dB), so the estimate falls by 1.444 dB
    change = (estimate_dbc_hz(**TYPICAL | {"resistance": 3100.0, "quality": 2 * 8.42521})
              - estimate_dbc_hz(**TYPICAL))
    assert change == pytest.approx(-1.444, abs=0.002)


def test_double_quality():
    change = estimate_dbc_hz(**TYPICAL | {"quality": 2 * 8.42521}) - estimate_dbc_hz(**TYPICAL)
    assert change == pytest.approx(-20 * math.log10(2), abs=1e-9)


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


# LOADED Q
def test_quality_of_a_parallel_tank():
    # A parallel RLC has B = omega C - 1/(omega L), so dB/domega = 2C at resonance
    # and Q = omega0 R C: 2 pi x 2.44e9 x 1550 x 0.25e-12 = 5.9407
    assert loaded_quality(2.44e9, 1550.0, 2 * 0.25e-12) == pytest.approx(5.9407, abs=1e-4)
    assert loaded_quality(2.44e9, 3100.0, 2 * 0.25e-12) == pytest.approx(2 * 5.9407, abs=2e-4)


@pytest.mark.parametrize("position", range(3))
@pytest.mark.parametrize("value", BAD)
def test_bad_quality_input(position, value):
    arguments = [2.44e9, 1550.0, 0.5e-12]
    arguments[position] = value
    with pytest.raises(ValueError):
        loaded_quality(*arguments)


# SUPPLY NOISE
def test_supply_noise_of_the_review_case():
    # 115 MHz/V with 47 nV/rtHz: (5.405 Hz/rtHz)^2 / (2 x 1e12) = 1.4606e-11, -108.35 dBc/Hz
    assert supply_noise_limit(115e6, -108.35) == pytest.approx(47e-9, rel=1e-3)
    assert supply_noise_limit(-115e6, -108.35) == pytest.approx(47e-9, rel=1e-3)
    # 10 dB lower asks for sqrt(10) less noise, twice the pushing for half
    assert supply_noise_limit(115e6, -118.35) == pytest.approx(47e-9 / math.sqrt(10), rel=1e-3)
    assert supply_noise_limit(230e6, -108.35) == pytest.approx(47e-9 / 2, rel=1e-3)


@pytest.mark.parametrize("value", [0.0, math.nan, None, "1e8", True])
def test_bad_pushing(value):
    with pytest.raises(ValueError):
        supply_noise_limit(value, -118)


# FLICKER CORNER
def test_flicker_corner_of_a_known_spectrum():
    # 1/f noise meeting a white floor of 1 at 20 MHz: the total is twice the floor there
    f = np.logspace(3, 10, 71)
    s = 1 + 20e6 / f
    assert flicker_corner(f, s, 1e10) == pytest.approx(20e6, rel=0.01)
    assert flicker_corner(f, 2 * s, 1e10) == pytest.approx(20e6, rel=0.01)
    assert flicker_corner(f, 1 + 2e6 / f, 1e10) == pytest.approx(2e6, rel=0.01)


@pytest.mark.parametrize("case", ["white", "rising", "short", "garbled", "falling", "outside"])
def test_flicker_corner_refuses_bad_sweeps(case):
    f = np.logspace(3, 10, 71)
    s = 1 + 20e6 / f
    arguments = {"white": (f, np.ones_like(f), 1e10), "rising": (f, f.copy(), 1e3),
                 "short": (f[:2], s[:2], 1e3), "garbled": (f, np.where(f > 1e6, np.nan, s), 1e10),
                 "falling": (f[::-1], s[::-1], 1e10), "outside": (f, s, 1e11)}[case]
    with pytest.raises(ValueError):
        flicker_corner(*arguments)


# FREQUENCY NOISE FROM A TUNING NODE
def test_fm_noise_inverts_the_supply_limit():
    # The density that supply_noise_limit allows gives back its level.
    density = supply_noise_limit(158e6, -118)
    assert fm_noise_dbc_hz(158e6, density) == pytest.approx(-118, abs=1e-9)
    assert fm_noise_dbc_hz(-158e6, density) == pytest.approx(-118, abs=1e-9)


def test_fm_noise_by_hand():
    # 220 MHz/V on 12.9 nV/rtHz at 1 MHz: (2838 Hz)^2 / 2e12 is -114.0 dBc/Hz.
    assert fm_noise_dbc_hz(220e6, 12.9e-9) == pytest.approx(-113.96, abs=0.01)


@pytest.mark.parametrize("value", [0.0, math.nan, None, "1e8", True])
def test_fm_noise_refuses_a_bad_sensitivity(value):
    with pytest.raises(ValueError):
        fm_noise_dbc_hz(value, 1e-8)


def test_power_sum():
    assert power_sum_dbc_hz(-117, -117) == pytest.approx(-113.99, abs=0.01)
    assert power_sum_dbc_hz(-110) == pytest.approx(-110)
    with pytest.raises(ValueError):
        power_sum_dbc_hz()
    with pytest.raises(ValueError):
        power_sum_dbc_hz(-110, math.nan)


# PAIR FLICKER NOISE AS FREQUENCY NOISE
def test_pair_flicker_fm_by_hand():
    # Half of -233.3 MHz/V on 20.1 nV/rtHz: (2.3447 Hz/rtHz)^2 / 2e12 = 2.7488e-12 a device, two devices
    # 5.4976e-12, -112.60 dBc/Hz
    assert pair_flicker_fm_dbc_hz(-233.3e6, [20.1e-9, 20.1e-9]) == pytest.approx(-112.60, abs=0.01)
    assert pair_flicker_fm_dbc_hz(233.3e6, [20.1e-9, 20.1e-9]) == pytest.approx(-112.60, abs=0.01)


def test_pair_flicker_fm_takes_half_the_sensitivity_and_adds_devices_as_powers():
    one = pair_flicker_fm_dbc_hz(-200e6, [10e-9])
    assert one == pytest.approx(fm_noise_dbc_hz(-100e6, 10e-9), abs=1e-9)
    assert pair_flicker_fm_dbc_hz(-200e6, [10e-9, 10e-9]) - one == pytest.approx(10 * math.log10(2), abs=1e-9)
    unequal = pair_flicker_fm_dbc_hz(-200e6, [10e-9, 20e-9])
    assert unequal == pytest.approx(pair_flicker_fm_dbc_hz(-200e6, [20e-9, 10e-9]), abs=1e-9)
    assert unequal - one == pytest.approx(10 * math.log10(5), abs=1e-9)
    assert pair_flicker_fm_dbc_hz(-200e6, [10e-9], offset=2e6) - one == pytest.approx(-20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("sensitivity, densities", [(0.0, [1e-8]), (math.nan, [1e-8]), (None, [1e-8]), ("1e8", [1e-8]),
                                                    (True, [1e-8]), (2e8, []), (2e8, None), (2e8, "1e-8"),
                                                    (2e8, [1e-8, math.nan]), (2e8, [1e-8, -1e-8]), (2e8, [0.0])])
def test_pair_flicker_fm_refuses_bad_input(sensitivity, densities):
    with pytest.raises(ValueError):
        pair_flicker_fm_dbc_hz(sensitivity, densities)
