import math
import numbers

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return value


def _kelvin(temperature):
    # Anything under 200 K is taken for a Celsius value and refused.
    temperature = _positive("temperature", temperature)
    if temperature < 200:
        raise ValueError(f"temperature {temperature:g} is not in kelvin")
    return temperature


def estimate_dbc_hz(resistance, amplitude, current, gamma, frequency, quality,
                    offset=1e6, temperature=300.15) -> float:
    # Equation 4 of "Ultra-Low Power, Low Phase Noise 10 GHz LC VCO in the
    # Subthreshold Regime" (Section 3), the current-biased form without its tail
    # term. Resistance and amplitude are both taken across the tank, and Q is the
    # loaded tank's, R over its reactance.
    resistance = _positive("resistance", resistance)
    amplitude = _positive("amplitude", amplitude)
    current = _positive("current", current)
    gamma = _positive("gamma", gamma)
    frequency = _positive("frequency", frequency)
    quality = _positive("quality", quality)
    offset = _positive("offset", offset)
    temperature = _kelvin(temperature)

    tank = 4 * BOLTZMANN * temperature * resistance / amplitude**2
    pair = 1 + 2 * gamma * current * resistance / (math.pi * amplitude)
    shaping = (frequency / (2 * quality * offset)) ** 2
    return 10 * math.log10(tank * pair * shaping)


def gamma_from_noise(drain_noise_a2_hz, transconductance, temperature) -> float:
    drain_noise = _positive("drain_noise_a2_hz", drain_noise_a2_hz)
    transconductance = _positive("transconductance", transconductance)
    temperature = _kelvin(temperature)
    return drain_noise / (4 * BOLTZMANN * temperature * transconductance)


def loaded_quality(frequency, resistance, susceptance_slope) -> float:
    """Q = omega0 / (2 G) x dB/domega, with G = 1/R and dB/domega in siemens per radian per second."""
    frequency = _positive("frequency", frequency)
    resistance = _positive("resistance", resistance)
    susceptance_slope = _positive("susceptance_slope", susceptance_slope)
    return 2 * math.pi * frequency * resistance * susceptance_slope / 2


def supply_noise_limit(pushing_hz_v, limit_dbc_hz, offset=1e6) -> float:
    """Supply noise density in V/rtHz whose frequency noise alone gives limit_dbc_hz at offset.

    Narrow-band FM: L = (K Sv)^2 / (2 fm^2), with K the pushing and Sv the one-sided density."""
    if isinstance(pushing_hz_v, bool) or not isinstance(pushing_hz_v, numbers.Real):
        raise ValueError(f"pushing is not a number: {pushing_hz_v!r}")
    pushing = _positive("pushing", abs(float(pushing_hz_v)))
    if isinstance(limit_dbc_hz, bool) or not isinstance(limit_dbc_hz, numbers.Real) or not math.isfinite(limit_dbc_hz):
        raise ValueError(f"limit is not a number: {limit_dbc_hz!r}")
    offset = _positive("offset", offset)
    return math.sqrt(2 * offset**2 * 10 ** (limit_dbc_hz / 10)) / pushing


def fm_noise_dbc_hz(sensitivity_hz_v, density_v_rthz, offset=1e6) -> float:
    """Phase noise at offset from a noise voltage that tunes the oscillator, by the same narrow-band FM
    relation: L = (K Sv)^2 / (2 fm^2)."""
    for name, value in (("sensitivity", sensitivity_hz_v), ("density", density_v_rthz)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name} is not a number: {value!r}")
    sensitivity = _positive("sensitivity", abs(float(sensitivity_hz_v)))
    density = _positive("density", float(density_v_rthz))
    offset = _positive("offset", offset)
    return 10 * math.log10((sensitivity * density) ** 2 / (2 * offset**2))


def pair_flicker_fm_dbc_hz(common_mode_sensitivity_hz_v, gate_densities_v_rthz, offset=1e6) -> float:
    """Phase noise at offset from the pair devices' gate-referred noise, each device through half of the
    common-mode sensitivity, the devices added as powers."""
    if isinstance(common_mode_sensitivity_hz_v, bool) or not isinstance(common_mode_sensitivity_hz_v, numbers.Real):
        raise ValueError(f"sensitivity is not a number: {common_mode_sensitivity_hz_v!r}")
    if isinstance(gate_densities_v_rthz, (str, bytes)):
        raise ValueError(f"densities are not a list: {gate_densities_v_rthz!r}")
    try:
        densities = list(gate_densities_v_rthz)
    except TypeError:
        raise ValueError(f"densities are not a list: {gate_densities_v_rthz!r}") from None
    if not densities:
        raise ValueError("no device densities")
    half = common_mode_sensitivity_hz_v / 2
    return power_sum_dbc_hz(*(fm_noise_dbc_hz(half, density, offset) for density in densities))


def power_sum_dbc_hz(*levels) -> float:
    """Uncorrelated contributions in dBc/Hz added as powers."""
    if not levels or any(isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x) for x in levels):
        raise ValueError(f"levels must be finite numbers: {levels!r}")
    return 10 * math.log10(sum(10 ** (x / 10) for x in levels))


def flicker_corner(frequencies, densities, white_frequency) -> float:
    """Highest frequency where the noise density is twice its white level, read at white_frequency."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(densities, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 3:
        raise ValueError("frequencies and densities must be equal lists of three or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("frequencies and densities must be positive and finite")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise")
    white_frequency = _positive("white_frequency", white_frequency)
    if not f[0] <= white_frequency <= f[-1]:
        raise ValueError(f"white level at {white_frequency:g} Hz lies outside the sweep")
    white = math.exp(np.interp(math.log(white_frequency), np.log(f), np.log(s)))
    above = np.nonzero(s >= 2 * white)[0]
    if len(above) == 0:
        raise ValueError("the density never reaches twice its white level, so the sweep starts too high")
    i = above[-1]
    if i == len(f) - 1:
        raise ValueError("the density stays above twice its white level to the end of the sweep")
    share = (math.log(2 * white) - math.log(s[i])) / (math.log(s[i + 1]) - math.log(s[i]))
    return float(math.exp(math.log(f[i]) + share * (math.log(f[i + 1]) - math.log(f[i]))))
