import math
import numbers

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


def estimate_dbc_hz(resistance, amplitude, current, gamma, frequency, inductance,
                    offset=1e6, temperature=300.15) -> float:
    # Equation 4 of "Ultra-Low Power, Low Phase Noise 10 GHz LC VCO in the
    # Subthreshold Regime" (Section 3), the current-biased form without its tail
    # term. Resistance, amplitude and inductance are all taken across the tank.
    resistance = _positive("resistance", resistance)
    amplitude = _positive("amplitude", amplitude)
    current = _positive("current", current)
    gamma = _positive("gamma", gamma)
    frequency = _positive("frequency", frequency)
    inductance = _positive("inductance", inductance)
    offset = _positive("offset", offset)
    temperature = _kelvin(temperature)

    quality = resistance / (2 * math.pi * frequency * inductance)
    tank = 4 * BOLTZMANN * temperature * resistance / amplitude**2
    pair = 1 + 2 * gamma * current * resistance / (math.pi * amplitude)
    shaping = (frequency / (2 * quality * offset)) ** 2
    return 10 * math.log10(tank * pair * shaping)


def gamma_from_noise(drain_noise_a2_hz, transconductance, temperature) -> float:
    drain_noise = _positive("drain_noise_a2_hz", drain_noise_a2_hz)
    transconductance = _positive("transconductance", transconductance)
    temperature = _kelvin(temperature)
    return drain_noise / (4 * BOLTZMANN * temperature * transconductance)
