import math
import numbers
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


class Envelope(NamedTuple):
    time: np.ndarray  # middle of each cycle
    amplitude: np.ndarray
    frequency: np.ndarray


MIN_CYCLES = 3
MIN_SAMPLES_PER_CYCLE = 8

# Per-cycle frequency carries the jitter of the SPICE time steps, so settling
# judges frequency averaged over this many cycles.
SMOOTHING_CYCLES = 4


# INPUT CHECKS

def _number(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return value


def _array(name, values):
    if values is None:
        raise MeasureError(f"{name} is missing")
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} is not a real numeric array (dtype {array.dtype})")
    array = array.astype(float)
    if array.ndim != 1:
        raise MeasureError(f"{name} is not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _waveform(t, v):
    t = _array("time", t)
    v = _array("signal", v)
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} points and the signal {len(v)}")
    if len(t) < 2:
        raise MeasureError("waveform has fewer than two points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    if t[-1] <= t[0]:
        raise MeasureError("time does not advance")
    return t, v


def _window(t, start, stop):
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise MeasureError(f"window stop {stop:g} is not after its start {start:g}")

    # Allow rounding at the ends so that a window may end exactly at the last time point.
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"window {start:g} to {stop:g} lies outside the waveform, {t[0]:g} to {t[-1]:g}")
    return max(start, t[0]), min(stop, t[-1])


def _edge(edge):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return edge


# HELPERS

def _crossing_times(t, v, level, edge):
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _segment(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def _integral(times, values):
    return np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2


def _mean(t, y, start, stop):
    return _integral(*_segment(t, y, start, stop)) / (stop - start)


def _rises(t, v, level, start, stop):
    rises = _crossing_times(t, v, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) - 1 < MIN_CYCLES:
        raise MeasureError(
            f"window {start:g} to {stop:g} holds {max(len(rises) - 1, 0)} whole cycles "
            f"about {level:g}, at least {MIN_CYCLES} are needed")
    return rises


def _cycles(t, v, start, stop):
    # Rising crossings about the window mean, then again about the mean over whole cycles
    rises = _rises(t, v, _mean(t, v, start, stop), start, stop)
    return _rises(t, v, _mean(t, v, rises[0], rises[-1]), start, stop)


def _peak(t, v, index, sign):
    # Vertex of the parabola through the extreme sample and its neighbours
    value = sign * v[index]
    if index == 0 or index == len(v) - 1:
        return value
    left = t[index] - t[index - 1]
    right = t[index + 1] - t[index]
    if left <= 0 or right <= 0:
        return value
    slope_left = sign * (v[index] - v[index - 1]) / left
    slope_right = sign * (v[index + 1] - v[index]) / right
    curvature = (slope_right - slope_left) / (left + right)
    if curvature >= 0:
        return value
    slope = slope_left + curvature * left
    return value - slope * slope / (4 * curvature)


def _check_sampling(t, rises):
    first = np.searchsorted(t, rises[:-1], side="left")
    last = np.searchsorted(t, rises[1:], side="right")
    if np.any(last - first < MIN_SAMPLES_PER_CYCLE):
        raise MeasureError(
            f"a cycle holds fewer than {MIN_SAMPLES_PER_CYCLE} time points, "
            "so its peaks are not resolved (reduce the maximum time step)")


def _cycle_amplitudes(t, v, rises):
    # Samples on a cycle's own crossings are included, so no cycle is empty
    first = np.searchsorted(t, rises[:-1], side="left")
    last = np.searchsorted(t, rises[1:], side="right")
    amplitudes = np.empty(len(rises) - 1)
    for k, (begin, end) in enumerate(zip(first, last)):
        high = begin + int(np.argmax(v[begin:end]))
        low = begin + int(np.argmin(v[begin:end]))
        amplitudes[k] = (_peak(t, v, high, 1.0) + _peak(t, v, low, -1.0)) / 2
    return amplitudes


def _envelope(t, v, start, stop):
    rises = _cycles(t, v, start, stop)
    return rises, Envelope(
        time=(rises[:-1] + rises[1:]) / 2,
        amplitude=_cycle_amplitudes(t, v, rises),
        frequency=1.0 / np.diff(rises),
    )


def _entry_time(times, values, final, tolerance, name):
    # Time at which the relative error last falls through the tolerance
    excess = np.abs(values - final) / final - tolerance
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        return times[0]
    k = outside[-1]
    if k == len(values) - 1:
        raise MeasureError(f"{name} never settles within {100 * tolerance:g}% of its final value")
    fraction = excess[k] / (excess[k] - excess[k + 1])
    return times[k] + fraction * (times[k + 1] - times[k])


# MEASUREMENTS

def crossings(t, v, level, edge) -> np.ndarray:
    t, v = _waveform(t, v)
    level = _number("level", level)
    times = _crossing_times(t, v, level, _edge(edge))
    if len(times) == 0:
        raise MeasureError(f"signal never crosses {level:g} on a {edge} edge")
    return times


def frequency(t, v, start, stop) -> float:
    t, v = _waveform(t, v)
    start, stop = _window(t, start, stop)
    rises = _cycles(t, v, start, stop)
    return float((len(rises) - 1) / (rises[-1] - rises[0]))


def amplitude(t, v, start, stop) -> float:
    t, v = _waveform(t, v)
    start, stop = _window(t, start, stop)
    rises = _cycles(t, v, start, stop)
    _check_sampling(t, rises)
    return float(np.mean(_cycle_amplitudes(t, v, rises)))


def fundamental(t, x, frequency, start, stop) -> complex:
    t, x = _waveform(t, x)
    frequency = _number("frequency", frequency)
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, not {frequency:g}")
    start, stop = _window(t, start, stop)

    # Whole cycles from the window start, with a little slack for rounding
    cycles = math.floor((stop - start) * frequency + 1e-6)
    if cycles < MIN_CYCLES:
        raise MeasureError(
            f"window {start:g} to {stop:g} holds {cycles} whole cycles at {frequency:g} Hz, "
            f"at least {MIN_CYCLES} are needed")
    stop = min(start + cycles / frequency, t[-1])

    # Phase is referred to time zero
    times, values = _segment(t, x, start, stop)
    projection = values * np.exp(-2j * np.pi * frequency * times)
    return complex(2 * _integral(times, projection) / (stop - start))


def duty(t, v, level, start, stop) -> float:
    t, v = _waveform(t, v)
    level = _number("level", level)
    start, stop = _window(t, start, stop)
    rises = _rises(t, v, level, start, stop)
    falls = _crossing_times(t, v, level, "fall")

    # Rises and falls alternate, so each cycle holds exactly one fall
    index = np.searchsorted(falls, rises[:-1], side="left")
    high = np.sum(falls[index] - rises[:-1])
    return float(100.0 * high / (rises[-1] - rises[0]))


def first_reach(t, y, level, start) -> float:
    """First time from start at which y reaches level, interpolated between time points."""
    t, y = _waveform(t, y)
    level = _number("level", level)
    start, _ = _window(t, start, t[-1])
    if np.interp(start, t, y) >= level:
        return start
    after = np.flatnonzero((t > start) & (y >= level))
    if len(after) == 0:
        raise MeasureError(f"signal never reaches {level:g} after {start:g}")
    k = after[0]
    if t[k - 1] < start:
        before_time, before = start, np.interp(start, t, y)
    else:
        before_time, before = t[k - 1], y[k - 1]
    return float(before_time + (level - before) / (y[k] - before) * (t[k] - before_time))


def edges(t, v, level, start, stop) -> int:
    """Crossings of level, rising and falling, inside the window."""
    t, v = _waveform(t, v)
    level = _number("level", level)
    start, stop = _window(t, start, stop)
    times = np.concatenate((_crossing_times(t, v, level, "rise"), _crossing_times(t, v, level, "fall")))
    return int(np.count_nonzero((times >= start) & (times <= stop)))


def highest(t, y, start, stop) -> float:
    """Largest value inside the window, its ends interpolated."""
    t, y = _waveform(t, y)
    start, stop = _window(t, start, stop)
    return float(np.max(_segment(t, y, start, stop)[1]))


def average(t, y, start, stop) -> float:
    t, y = _waveform(t, y)
    start, stop = _window(t, start, stop)
    return float(_mean(t, y, start, stop))


def cycle_average(t, y, v, start, stop) -> float:
    """Average of y over the whole cycles of v inside the window, so that ripple at the cycle's
    harmonics adds nothing, however the window falls on the cycle."""
    t, y = _waveform(t, y)
    v = _waveform(t, v)[1]
    start, stop = _window(t, start, stop)
    rises = _cycles(t, v, start, stop)
    return float(_mean(t, y, rises[0], rises[-1]))


def cycle_envelope(t, v, start, stop) -> Envelope:
    t, v = _waveform(t, v)
    start, stop = _window(t, start, stop)
    return _envelope(t, v, start, stop)[1]


def settling_time(t, v, release, amplitude_tolerance=0.10, frequency_tolerance=0.005,
                  final_cycles=20) -> float:
    t, v = _waveform(t, v)
    release = _number("release", release)
    amplitude_tolerance = _number("amplitude_tolerance", amplitude_tolerance)
    frequency_tolerance = _number("frequency_tolerance", frequency_tolerance)
    if amplitude_tolerance <= 0 or frequency_tolerance <= 0:
        raise MeasureError("tolerances must be positive")
    if isinstance(final_cycles, bool) or not isinstance(final_cycles, numbers.Integral):
        raise MeasureError(f"final_cycles must be a whole number, not {final_cycles!r}")
    if final_cycles < SMOOTHING_CYCLES:
        raise MeasureError(f"final_cycles must be at least {SMOOTHING_CYCLES}")
    release, end = _window(t, release, t[-1])

    rises, envelope = _envelope(t, v, release, end)
    count = len(envelope.amplitude)
    if count < final_cycles + SMOOTHING_CYCLES:
        raise MeasureError(
            f"run ends {count} cycles after release, at least "
            f"{final_cycles + SMOOTHING_CYCLES} are needed for {final_cycles} final cycles")

    # FINAL VALUES
    final_start = rises[-1 - final_cycles]
    _check_sampling(t, rises[-1 - final_cycles:])
    final_amplitude = float(np.mean(envelope.amplitude[-final_cycles:]))
    final_frequency = final_cycles / (rises[-1] - final_start)

    # SETTLED TIMES
    span = rises[SMOOTHING_CYCLES:] - rises[:-SMOOTHING_CYCLES]
    smoothed_time = (rises[SMOOTHING_CYCLES:] + rises[:-SMOOTHING_CYCLES]) / 2
    smoothed_frequency = SMOOTHING_CYCLES / span
    settled = max(
        _entry_time(envelope.time, envelope.amplitude, final_amplitude, amplitude_tolerance,
                    "amplitude"),
        _entry_time(smoothed_time, smoothed_frequency, final_frequency, frequency_tolerance,
                    "frequency"),
    )
    if settled > final_start:
        raise MeasureError(
            f"signal settles at {settled:g}, inside the final {final_cycles} cycles, "
            "so the run is too short to judge it")
    return float(settled - release)


def worst(values, direction) -> float:
    if direction not in ("min", "max"):
        raise MeasureError(f"direction must be 'min' or 'max', not {direction!r}")
    if values is None or isinstance(values, (str, bytes)):
        raise MeasureError(f"figures are not a list: {values!r}")
    try:
        figures = [_number("figure", value) for value in values]
    except TypeError:
        raise MeasureError(f"figures are not a list: {values!r}") from None
    if not figures:
        raise MeasureError("no figures to pick the worst from")
    return min(figures) if direction == "min" else max(figures)
