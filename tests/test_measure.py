import math
from pathlib import Path

import numpy as np
import pytest

from kaglo import measure, raw
from kaglo.measure import MeasureError
import simulated_cases

CASES = simulated_cases.folder()

FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY
AMPLITUDE = 0.4
FINAL_AMPLITUDE = 0.45
VDD = 1.8


def time_points(stop, seed=1, shortest=2e-12, longest=4e-12):
    # Uneven steps averaging 3 ps, as a SPICE transient gives
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - shortest / 2], stop)


def sine(stop=20e-9, offset=0.0):
    t = time_points(stop)
    return t, offset + AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * t)


def pulse_train(high_share, stop=20e-9, edge=20e-12):
    # Trapezoid from 0 to VDD whose crossings of VDD/2 sit mid-edge
    t = time_points(stop, seed=3)
    phase = t % PERIOD
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - high_share * PERIOD) / edge + 0.5, 0, 1)
    next_rise = np.clip((phase - PERIOD) / edge + 0.5, 0, 1)
    return t, VDD * (rise - fall + next_rise)


def growing(stop, release, tau_amplitude, tau_frequency):
    # Amplitude rises as 1 - exp and frequency falls from 5% high, both from release
    t = time_points(stop, seed=5)
    elapsed = np.clip(t - release, 0, None)
    envelope = FINAL_AMPLITUDE * (1 - np.exp(-elapsed / tau_amplitude))
    frequency = FREQUENCY * (1 + 0.05 * np.exp(-elapsed / tau_frequency))
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))))
    return t, envelope * np.sin(2 * math.pi * phase)


# CROSSINGS

def test_crossings_rise_and_fall():
    t, v = sine()
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert rises[0] == pytest.approx(PERIOD, abs=0.1e-12)
    assert falls[0] == pytest.approx(PERIOD / 2, abs=0.1e-12)
    assert np.allclose(np.diff(rises), PERIOD, rtol=0, atol=0.1e-12)


def test_crossings_at_a_level():
    # sin(x) = 0.5 at x = pi/6 on the rise and 5 pi/6 on the fall
    t, v = sine()
    rises = measure.crossings(t, v, AMPLITUDE / 2, "rise")
    falls = measure.crossings(t, v, AMPLITUDE / 2, "fall")
    assert rises[0] == pytest.approx(PERIOD / 12, abs=0.5e-12)
    assert falls[0] == pytest.approx(5 * PERIOD / 12, abs=0.5e-12)


def test_crossings_fail():
    t, v = sine()
    with pytest.raises(MeasureError, match="edge"):
        measure.crossings(t, v, 0.0, "up")
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossings(t, v, 1.0, "rise")


# FREQUENCY AND AMPLITUDE

@pytest.mark.parametrize("offset", [0.0, 0.5])
def test_frequency(offset):
    t, v = sine(offset=offset)
    assert measure.frequency(t, v, 2e-9, 20e-9) == pytest.approx(FREQUENCY, rel=1e-4)


def test_frequency_of_half_rate():
    t = time_points(20e-9)
    v = AMPLITUDE * np.sin(math.pi * FREQUENCY * t)
    assert measure.frequency(t, v, 2e-9, 20e-9) == pytest.approx(FREQUENCY / 2, rel=1e-4)


@pytest.mark.parametrize("offset", [0.0, 0.5, -0.3])
def test_amplitude(offset):
    t, v = sine(offset=offset)
    assert measure.amplitude(t, v, 2e-9, 20e-9) == pytest.approx(AMPLITUDE, rel=5e-3)


def test_amplitude_needs_resolved_peaks():
    t = np.arange(0, 20e-9, 100e-12)
    v = AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * t)
    with pytest.raises(MeasureError, match="time points"):
        measure.amplitude(t, v, 2e-9, 19e-9)


# FUNDAMENTAL

def test_fundamental_of_drain_current():
    # Drain current with its average and second harmonic
    t = time_points(20e-9)
    omega = 2 * math.pi * FREQUENCY
    current = 0.5e-3 + 0.6e-3 * np.cos(omega * t + 0.5) + 0.2e-3 * np.cos(2 * omega * t)
    value = measure.fundamental(t, current, FREQUENCY, 1.3e-9, 19.7e-9)
    assert abs(value) == pytest.approx(0.6e-3, rel=5e-3)
    assert np.angle(value) == pytest.approx(0.5, abs=0.01)


def test_fundamental_phase_of_sine():
    # A sine lags the cosine reference by a quarter cycle
    t, v = sine()
    value = measure.fundamental(t, v, FREQUENCY, 2e-9, 20e-9)
    assert value.real == pytest.approx(0.0, abs=1e-3 * AMPLITUDE)
    assert value.imag == pytest.approx(-AMPLITUDE, rel=5e-3)


def test_fundamental_fails():
    t, v = sine()
    with pytest.raises(MeasureError, match="whole cycles"):
        measure.fundamental(t, v, FREQUENCY, 2e-9, 2e-9 + 2.5 * PERIOD)
    for bad in (0.0, -FREQUENCY, math.nan, "2.44e9", None):
        with pytest.raises(MeasureError):
            measure.fundamental(t, v, bad, 2e-9, 20e-9)


# DUTY

def test_duty():
    t, v = pulse_train(0.30)
    value = measure.duty(t, v, VDD / 2, 2e-9, 20e-9)
    assert value == pytest.approx(30.0, abs=0.05)


def test_duty_of_inverted_train():
    t, v = pulse_train(0.30)
    assert measure.duty(t, VDD - v, VDD / 2, 2e-9, 20e-9) == pytest.approx(70.0, abs=0.05)


def test_duty_level_outside_swing():
    t, v = pulse_train(0.30)
    with pytest.raises(MeasureError, match="whole cycles"):
        measure.duty(t, v, 2.0, 2e-9, 20e-9)


# AVERAGE

def test_average_of_ramp_between_samples():
    t = time_points(20e-9)
    y = 3e8 * t + 1.0
    start, stop = 2.0001e-9, 17.3e-9
    assert measure.average(t, y, start, stop) == pytest.approx(1.5e8 * (start + stop) + 1.0,
                                                               rel=1e-12)


def test_average_over_whole_cycles():
    t, v = sine(offset=0.25)
    stop = 2e-9 + 40 * PERIOD
    assert measure.average(t, v, 2e-9, stop) == pytest.approx(0.25, abs=1e-5)


def test_cycle_average_ignores_where_the_window_falls():
    # A supply current of 1 mA with a 2 mA ripple at twice the tank's frequency
    t, v = sine()
    current = 1e-3 + 2e-3 * np.cos(4 * math.pi * FREQUENCY * t)
    for start, stop in ((2e-9, 12.3e-9), (2.1e-9, 14.45e-9), (3.07e-9, 19.9e-9)):
        assert measure.average(t, current, start, stop) != pytest.approx(1e-3, abs=1e-6)
        assert measure.cycle_average(t, current, v, start, stop) == pytest.approx(1e-3, abs=1e-8)


def test_cycle_average_needs_whole_cycles():
    t, v = sine()
    with pytest.raises(MeasureError, match="whole cycles"):
        measure.cycle_average(t, np.ones_like(t), v, 2e-9, 2e-9 + 2.5 * PERIOD)
    with pytest.raises(MeasureError, match="points"):
        measure.cycle_average(t, np.ones(len(t) - 1), v, 2e-9, 12e-9)


# ENVELOPE AND SETTLING

def test_cycle_envelope():
    t, v = sine()
    envelope = measure.cycle_envelope(t, v, 2e-9, 20e-9)
    assert len(envelope.time) == len(envelope.amplitude) == len(envelope.frequency)
    assert len(envelope.time) == 48 - 5  # rises at k periods, k from 5 to 48
    assert np.all(np.diff(envelope.time) > 0)
    assert np.allclose(envelope.amplitude, AMPLITUDE, rtol=5e-3)
    assert np.allclose(envelope.frequency, FREQUENCY, rtol=1e-3)


def test_cycle_envelope_follows_growth():
    t, v = growing(60e-9, 5e-9, 6e-9, 1e-9)
    envelope = measure.cycle_envelope(t, v, 5e-9, 60e-9)
    expected = FINAL_AMPLITUDE * (1 - np.exp(-(envelope.time - 5e-9) / 6e-9))
    late = envelope.time > 10e-9
    assert np.allclose(envelope.amplitude[late], expected[late], rtol=0.01)


@pytest.mark.parametrize("tau_amplitude, tau_frequency", [(6e-9, 4e-9), (4e-9, 9e-9)])
def test_settling_time(tau_amplitude, tau_frequency):
    # Amplitude enters 10% after tau ln 10 and frequency enters 0.5% after tau ln 10
    release = 5e-9
    t, v = growing(80e-9, release, tau_amplitude, tau_frequency)
    expected = max(tau_amplitude, tau_frequency) * math.log(10)
    assert measure.settling_time(t, v, release) == pytest.approx(expected, abs=PERIOD)


def test_settling_time_is_measured_from_release():
    t, v = growing(80e-9, 5e-9, 6e-9, 1e-9)
    first = measure.settling_time(t, v, 5e-9)
    later = measure.settling_time(t, v, 7e-9)
    assert first - later == pytest.approx(2e-9, abs=PERIOD)


def test_settling_time_never_settles():
    # Amplitude is still rising by 4% a cycle when the run ends
    t = time_points(40e-9)
    v = AMPLITUDE * np.exp((t - 40e-9) / 10e-9) * np.sin(2 * math.pi * FREQUENCY * t)
    with pytest.raises(MeasureError, match="amplitude never settles"):
        measure.settling_time(t, v, 1e-9)


def test_settling_time_inside_final_cycles():
    t, v = growing(20e-9, 5e-9, 4e-9, 1e-9)
    with pytest.raises(MeasureError, match="too short|never settles"):
        measure.settling_time(t, v, 5e-9, final_cycles=20)


def test_settling_time_short_run():
    t, v = growing(12e-9, 5e-9, 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="final cycles"):
        measure.settling_time(t, v, 5e-9, final_cycles=20)


def test_settling_time_bad_arguments():
    t, v = growing(80e-9, 5e-9, 6e-9, 1e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(t, v, 100e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(t, v, 5e-9, final_cycles=2)
    with pytest.raises(MeasureError):
        measure.settling_time(t, v, 5e-9, final_cycles=20.0)
    with pytest.raises(MeasureError):
        measure.settling_time(t, v, 5e-9, amplitude_tolerance=0)


# OUT WHILE THE CORE STARTS

def test_first_reach_of_a_growing_swing():
    # The envelope 0.45 (1 - exp(-(t - 5 ns) / 6 ns)) reaches half its final value after 6 ns ln 2
    t, v = growing(60e-9, 5e-9, 6e-9, 1e-9)
    reached = measure.first_reach(t, np.abs(v), FINAL_AMPLITUDE / 2, 5e-9)
    assert reached - 5e-9 == pytest.approx(6e-9 * math.log(2), abs=PERIOD / 2)
    later = measure.first_reach(t, np.abs(v), 0.9 * FINAL_AMPLITUDE, 5e-9)
    assert later - 5e-9 == pytest.approx(6e-9 * math.log(10), abs=PERIOD / 2)


def test_first_reach_between_samples_and_at_the_start():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 3.0, 2.0])
    assert measure.first_reach(t, y, 2.0, 0.0) == pytest.approx(1.5)
    assert measure.first_reach(t, y, 2.0, 1.8) == pytest.approx(1.8)
    assert measure.first_reach(t, y, 0.5, 0.25) == pytest.approx(0.5)


def test_first_reach_fails_on_a_level_never_reached():
    t, v = sine()
    with pytest.raises(MeasureError, match="never reaches"):
        measure.first_reach(t, v, 2 * AMPLITUDE, 1e-9)


def test_edges_count_both_directions():
    # A 2.44 GHz train from 0 to VDD: two crossings of VDD/2 a period
    t, v = pulse_train(0.5)
    start = 2e-9 + PERIOD / 4
    assert measure.edges(t, v, VDD / 2, start, start + 10 * PERIOD) == 20
    assert measure.edges(t, v, VDD / 2, start, start + 10.5 * PERIOD) == 21
    assert measure.edges(t, v, 1.5 * VDD, 2e-9, 20e-9) == 0


def test_edges_of_one_pulse():
    t = np.linspace(0, 20e-9, 2001)
    out = np.where((t > 4e-9) & (t < 16e-9), 1.7, 0.1)
    assert measure.edges(t, out, 0.9, 0, 20e-9) == 2
    assert measure.edges(t, out, 0.9, 0, 10e-9) == 1
    assert measure.edges(t, out, 1.8, 0, 20e-9) == 0


def test_highest_inside_a_window():
    t = np.linspace(0, 10e-9, 1001)
    y = 1e8 * t
    assert measure.highest(t, y, 2e-9, 4.5e-9) == pytest.approx(0.45)
    assert measure.highest(t, -y, 2e-9, 4.5e-9) == pytest.approx(-0.2)


# SPICE WAVEFORM

def test_spice_ring():
    # The trapezoidal rule at ngspice's 10 ps steps runs the ring about 0.2% slow.
    ring = raw.read(CASES / "lc_ring.raw")
    t, v, current = ring["time"], ring["v(a)"], ring["i(l1)"]
    natural = 1 / (2 * math.pi * math.sqrt(6e-9 * 0.71e-12))
    measured = measure.frequency(t, v, 1e-9, 10e-9)
    assert measured == pytest.approx(natural, rel=3e-3)
    assert measure.amplitude(t, v, 1e-9, 10e-9) == pytest.approx(0.4, rel=5e-3)

    # Voltage as a cosine from its initial peak, inductor current a quarter cycle behind
    voltage = measure.fundamental(t, v, measured, 1e-9, 10e-9)
    inductor = measure.fundamental(t, current, measured, 1e-9, 10e-9)
    assert abs(inductor) == pytest.approx(0.4 * 2 * math.pi * measured * 0.71e-12, rel=5e-3)
    assert np.angle(inductor / voltage) == pytest.approx(-math.pi / 2, abs=0.01)


# WORST

@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_both_orders(values):
    assert measure.worst(values, "min") == 1.0
    assert measure.worst(values, "max") == 3.0


@pytest.mark.parametrize("values", [[-2.0, 1.0, 0.5], [0.5, 1.0, -2.0]])
def test_worst_keeps_sign(values):
    assert measure.worst(values, "min") == -2.0
    assert measure.worst(np.array(values), "max") == 1.0


@pytest.mark.parametrize("values", [[], None, [1.0, math.nan], [math.inf, 1.0], [1.0, None],
                                    [1.0, "2.0"], [b"1.0"], "12", [True, 1.0], 5.0])
def test_worst_garbled(values):
    with pytest.raises(MeasureError):
        measure.worst(values, "min")


def test_worst_direction():
    with pytest.raises(MeasureError, match="direction"):
        measure.worst([1.0, 2.0], "mean")


# GARBLED WAVEFORMS

WINDOWED = [
    lambda t, v: measure.frequency(t, v, 2e-9, 20e-9),
    lambda t, v: measure.amplitude(t, v, 2e-9, 20e-9),
    lambda t, v: measure.fundamental(t, v, FREQUENCY, 2e-9, 20e-9),
    lambda t, v: measure.duty(t, v, 0.0, 2e-9, 20e-9),
    lambda t, v: measure.average(t, v, 2e-9, 20e-9),
    lambda t, v: measure.cycle_envelope(t, v, 2e-9, 20e-9),
    lambda t, v: measure.settling_time(t, v, 2e-9, final_cycles=4),
    lambda t, v: measure.crossings(t, v, 0.0, "rise"),
    lambda t, v: measure.first_reach(t, v, 0.2, 2e-9),
    lambda t, v: measure.edges(t, v, 0.0, 2e-9, 20e-9),
    lambda t, v: measure.highest(t, v, 2e-9, 20e-9),
]
NAMES = ["frequency", "amplitude", "fundamental", "duty", "average", "cycle_envelope",
         "settling_time", "crossings", "first_reach", "edges", "highest"]


def garbled_waveforms():
    t, v = sine()
    nan = v.copy()
    nan[100] = math.nan
    backwards = t.copy()
    backwards[[200, 201]] = backwards[[201, 200]]
    return {
        "missing": (None, None),
        "empty": (np.array([]), np.array([])),
        "one point": (t[:1], v[:1]),
        "nan": (t, nan),
        "inf time": (np.where(t > 1e-9, np.inf, t), v),
        "text": (t, v.astype(str)),
        "objects": (list(t[:-1]) + [None], v),
        "lengths": (t, v[:-1]),
        "backwards": (backwards, v),
        "two-dimensional": (np.stack([t, t]), np.stack([v, v])),
        "complex": (t, v.astype(complex)),
    }


@pytest.mark.parametrize("case", list(garbled_waveforms()))
@pytest.mark.parametrize("function", WINDOWED, ids=NAMES)
def test_garbled_waveform(function, case):
    t, v = garbled_waveforms()[case]
    with pytest.raises(MeasureError):
        function(t, v)


@pytest.mark.parametrize("function", [measure.frequency, measure.amplitude,
                                      measure.cycle_envelope])
def test_flat_signal(function):
    t = time_points(20e-9)
    with pytest.raises(MeasureError, match="whole cycles"):
        function(t, np.full_like(t, 0.5), 2e-9, 20e-9)


@pytest.mark.parametrize("function", [measure.frequency, measure.amplitude,
                                      measure.cycle_envelope])
def test_too_few_cycles(function):
    t, v = sine()
    with pytest.raises(MeasureError, match="whole cycles"):
        function(t, v, 2e-9, 2e-9 + 2.5 * PERIOD)


def test_duty_too_few_cycles():
    t, v = pulse_train(0.5)
    with pytest.raises(MeasureError, match="whole cycles"):
        measure.duty(t, v, VDD / 2, 2e-9, 2e-9 + 2.5 * PERIOD)


@pytest.mark.parametrize("window", [(-1e-9, 10e-9), (2e-9, 30e-9), (10e-9, 5e-9), (5e-9, 5e-9),
                                    (math.nan, 10e-9), ("2e-9", 10e-9), (None, 10e-9)])
def test_bad_window(window):
    t, v = sine()
    for function in (measure.frequency, measure.amplitude, measure.average,
                     measure.cycle_envelope, measure.highest):
        with pytest.raises(MeasureError):
            function(t, v, *window)
    with pytest.raises(MeasureError):
        measure.edges(t, v, 0.0, *window)
    with pytest.raises(MeasureError):
        measure.duty(t, v, 0.0, *window)
    with pytest.raises(MeasureError):
        measure.fundamental(t, v, FREQUENCY, *window)


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)
