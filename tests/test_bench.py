from pathlib import Path

import numpy as np
import pytest

from kaglo import bench, spice


# BAND COVERAGE
def test_coverage_of_a_gap():
    # 2.400 to 2.450 and 2.470 to 2.4835 GHz are covered: 63.5 of 83.5 MHz
    ranges = {0: [2.35e9, 2.41e9], 1: [2.40e9, 2.45e9], 2: [2.47e9, 2.49e9]}
    assert bench.coverage(ranges) == pytest.approx(100 * 63.5 / 83.5, abs=1e-9)


def test_coverage_in_both_orders():
    forward = {0: [2.39e9, 2.42e9], 1: [2.44e9, 2.50e9]}
    backward = {0: [2.50e9, 2.44e9], 1: [2.42e9, 2.39e9]}
    assert bench.coverage(forward) == pytest.approx(bench.coverage(backward))
    assert bench.coverage(forward) == pytest.approx(100 * (20 + 43.5) / 83.5)


def test_overlapping_codes_count_once():
    ranges = {code: [2.39e9, 2.50e9] for code in range(16)}
    assert bench.coverage(ranges) == pytest.approx(100)


def test_codes_outside_the_band_cover_nothing():
    assert bench.coverage({0: [2.2e9, 2.3e9], 1: [2.5e9, 2.6e9]}) == 0


# SCHEDULES
def test_tuning_schedule_visits_every_point_once_in_time_order():
    windows = bench.tuning_schedule()
    assert [(code, vtune) for _, _, code, vtune in windows] == [(code, vtune) for code in range(16) for vtune in bench.TUNING_POINTS]
    starts = np.array([start for start, _, _, _ in windows])
    assert np.all(np.diff(starts) > 0)
    assert all(stop - start == pytest.approx(bench.POINT_WINDOW) for start, stop, _, _ in windows)


def test_logic_source_has_real_edges():
    text = bench.logic("BIT", "bit", [(0, 0), (10e-9, 1), (20e-9, 1), (30e-9, 0)], 1.8)
    points = text.split("PWL(")[1].split(")")[0].split()
    times = [float(value) for value in points[0::2]]
    levels = [float(value) for value in points[1::2]]
    assert times == pytest.approx([0, 10e-9, 10.1e-9, 30e-9, 30.1e-9])
    assert levels == [0, 0, 1.8, 1.8, 0]
    assert "RBIT bit_source bit 1k" in text


def test_bits_of_a_code():
    assert bench.bits(11) == [1, 1, 0, 1]
    assert bench.bits(4) == [0, 0, 1, 0]


# PRINTED NUMBERS
def test_number_after_reads_a_printed_value():
    assert bench.number_after("transconductance = 2.5e-03\n", "transconductance") == pytest.approx(2.5e-3)


@pytest.mark.parametrize("output", ["", "transconductance = nothing\n", "other = 1\n"])
def test_number_after_refuses_a_missing_or_garbled_value(output):
    with pytest.raises(bench.BenchError):
        bench.number_after(output, "transconductance")


def test_swing_refuses_an_empty_window():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(bench.BenchError):
        bench.swing(t, np.sin(t), 0, 1e-9)


# SEEDED NOISE
def noise_points(text):
    values = [float(word) for word in text[len("PWL("):-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_seeded_noise_repeats_and_stops(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    first, second = bench.seeded_noise(2e-6, stop=1e-9), bench.seeded_noise(2e-6, stop=1e-9)
    assert first == second
    times, levels = noise_points(first)
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(1e-9) and levels[-1] == 0
    assert len(levels) == 100 + 1
    monkeypatch.setenv("SIGNOFF_SEED", "8")
    assert bench.seeded_noise(2e-6, stop=1e-9) != first


def test_seeded_noise_level(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    times, levels = noise_points(bench.seeded_noise(2e-6, stop=2e-8))
    assert np.std(levels[:-1]) == pytest.approx(2e-6, rel=0.05)
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, bench.STEP))


# BANK STEPS
def test_bank_steps_of_a_known_table():
    # Each code adds 20 MHz at the hold point but code 7 to 8 jumps 35 MHz; spans are 50 MHz except code 3 at 40
    points = (0.3, 0.6, 0.9, 1.2, 1.5)
    table = {}
    for code in range(16):
        hold = 2.5e9 - 20e6 * code - (15e6 if code >= 8 else 0)
        span = 40e6 if code == 3 else 50e6
        table[code] = [hold + 60e6, hold + span / 2, hold, hold - span / 2, hold - 60e6]
    step, span = bench.bank_steps(table, points, 0.9, (0.6, 1.2))
    assert step == pytest.approx(35e6) and span == pytest.approx(40e6)
    reversed_table = {code: values[::-1] for code, values in table.items()}
    assert bench.bank_steps(reversed_table, points[::-1], 0.9, (1.2, 0.6)) == pytest.approx((35e6, 40e6))


def test_bank_steps_refuses_missing_codes():
    with pytest.raises(bench.BenchError):
        bench.bank_steps({0: [1, 2, 3, 4, 5], 2: [1, 2, 3, 4, 5]})


def test_band_margins_in_both_orders():
    forward = bench.band_margins({0: [2.38e9, 2.45e9], 1: [2.43e9, 2.50e9]})
    backward = bench.band_margins({0: [2.50e9, 2.43e9], 1: [2.45e9, 2.38e9]})
    assert forward == pytest.approx((20e6, 16.5e6)) and backward == pytest.approx(forward)


def test_band_margins_go_negative_inside_the_band():
    assert bench.band_margins({0: [2.41e9, 2.47e9]}) == pytest.approx((-10e6, -13.5e6))


def test_band_margins_refuse_no_frequencies():
    with pytest.raises(ValueError):
        bench.band_margins({})


# RESONANCE
def tank_data(resistance, inductance, capacitance, frequency):
    omega = 2 * np.pi * frequency
    admittance = 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return {"frequency": frequency.astype(complex), bench.TANK[0]: 1 / admittance, bench.TANK[1]: np.zeros_like(frequency, complex)}


def test_resonance_of_a_parallel_tank():
    frequency = np.linspace(1.8e9, 3.2e9, 401)
    found, conductance, slope = bench.resonance(tank_data(1500.0, 8e-9, 0.5e-12, frequency))
    assert found == pytest.approx(1 / (2 * np.pi * np.sqrt(8e-9 * 0.5e-12)), rel=1e-4)
    assert conductance == pytest.approx(1 / 1500, rel=1e-6)
    assert slope == pytest.approx(2 * 0.5e-12, rel=0.01)


def test_resonance_refuses_a_sweep_without_one():
    frequency = np.linspace(1.8e9, 2.0e9, 101)
    with pytest.raises(bench.BenchError):
        bench.resonance(tank_data(1500.0, 8e-9, 0.5e-12, frequency))


def test_steps_source_holds_each_level():
    assert bench.steps_source("X", "x", 0.9) == "VX x 0 dc 0.9\n"
    assert bench.steps_source("X", "x", [(0, 0.5)]) == "VX x 0 dc 0.5\n"
    text = bench.steps_source("X", "x", [(0, 0.5), (1e-9, 0.6), (2e-9, 0.6), (3e-9, 0.4)])
    assert text == "VX x 0 PWL(0 0.5 1e-09 0.5 1.1e-09 0.6 3e-09 0.6 3.1e-09 0.4)\n"


# PAIR GATE RESISTANCE
CASES = Path(__file__).parent / "cases"


def gate_case(old=None, new=""):
    text = (CASES / "gate_resistors.spice").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    return text


def test_gate_resistance_of_the_core_alone():
    # The tank's card of the same name is not the core's.
    assert bench.gate_resistance(gate_case()) == pytest.approx(46.85)
    assert bench.gate_resistance(gate_case("46.85\nrgate2", "0.187k\nrgate2").replace("gn_inner 46.85", "gn_inner 187ohm")) \
        == pytest.approx(187)


@pytest.mark.parametrize("old, new, message", [
    ("rgate2 gn gn_inner 46.85\n", "", "not RGATE1 and RGATE2"),
    ("RGATE1 gp gp_inner 46.85\n", "", "not RGATE1 and RGATE2"),
    ("rgate2 gn gn_inner 46.85\n", "rgate2 gn gn_inner 46.85\nRGATE3 gn gp 46.85\n", "not RGATE1 and RGATE2"),
    ("rgate2 gn gn_inner 46.85\n", "rgate2 gn gn_inner 46.85\nRGATE1 gn gp 46.85\n", "twice"),
    ("gn_inner 46.85", "gn_inner 93.7", "differ"),
    ("gn_inner 46.85", "gn_inner 4x6", "not a SPICE value"),
    ("gn_inner 46.85", "gn_inner", "NAME NODE NODE OHMS"),
    ("gn_inner 46.85", "gn_inner -46.85", "Ohm"),
    (".subckt kaglo_core", ".subckt kaglo_other", "0 kaglo_core"),
])
def test_gate_resistance_refuses_a_missing_unequal_or_garbled_card(old, new, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.gate_resistance(gate_case(old, new))


def test_gate_resistance_refuses_two_cores():
    with pytest.raises(bench.BenchError, match="2 kaglo_core"):
        bench.gate_resistance(gate_case() + gate_case())


@pytest.mark.parametrize("word, value", [("46.85", 46.85), ("1.5k", 1500), ("1.5MEG", 1.5e6), ("2m", 2e-3),
                                         ("190ohm", 190), ("1e3", 1000), (".5", 0.5)])
def test_spice_number(word, value):
    assert bench.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "k", "1.5.3", "{r}", "1,5"])
def test_spice_number_refuses_garbled_words(word):
    with pytest.raises(bench.BenchError):
        bench.spice_number(word)


# CHAINED STEPS
def test_schedule_holds_each_step_and_returns_to_rest():
    at = spice.CORNERS["tt"]
    steps = [bench.Step("up", 10e-9, 5e-9, vdd=1.81), bench.Step("down", 20e-9, 5e-9, bank=9, shift=2e-6)]
    levels, windows, stop = bench.schedule(at, 8, 0.9, steps)
    start = bench.STEADY_STOP
    assert [label for label, _, _ in windows] == ["up", "down"]
    assert [time for _, *times in windows for time in times] == pytest.approx(
        [start + 10e-9, start + 15e-9, start + 35e-9, start + 40e-9])
    assert stop == pytest.approx(start + 40e-9)
    times = [0, start, start + 15e-9]
    for name, values in (("vdd", [1.8, 1.81, 1.8]), ("bank", [8, 8, 9]), ("shift", [0, 0, 2e-6]),
                         ("vtune", [0.9, 0.9, 0.9]), ("vddrf", [0.5, 0.5, 0.5])):
        assert [time for time, _ in levels[name]] == pytest.approx(times)
        assert [value for _, value in levels[name]] == values


def test_schedule_refuses_a_repeated_label_or_empty_window():
    at = spice.CORNERS["tt"]
    with pytest.raises(bench.BenchError, match="repeat"):
        bench.schedule(at, 8, 0.9, [bench.Step("up"), bench.Step("up")])
    with pytest.raises(bench.BenchError, match="no settling"):
        bench.schedule(at, 8, 0.9, [bench.Step("up", window=0)])


def test_shift_source_steps_from_zero():
    text = bench.shift_source([(0, 0.0), (1e-7, 0.0), (2e-7, 2e-6), (3e-7, -2e-6)])
    assert text == "ISHIFT 0 xdut.vbias PWL(0 0 2e-07 0 2.01e-07 2e-06 3e-07 2e-06 3.01e-07 -2e-06)\n"
    assert bench.shift_source([(0, 0.0), (1e-7, 0.0)]) == ""
    with pytest.raises(bench.BenchError):
        bench.shift_source([(0, 1e-6)])


def test_bias_sensitivity_of_known_readings():
    high = bench.StepReading(2.4390e9, 0.7055, 0.0)
    low = bench.StepReading(2.4400e9, 0.7015, 1e-5)
    sensitivity, step = bench.bias_sensitivity(high, low)
    assert sensitivity == pytest.approx(-250e6) and step == pytest.approx(4e-3)


@pytest.mark.parametrize("high, low, message", [
    (bench.StepReading(2.439e9, 0.7015, 0.0), bench.StepReading(2.440e9, 0.7055, 0.0), "moved by only"),
    (bench.StepReading(2.439e9, 0.7020, 0.0), bench.StepReading(2.440e9, 0.7015, 0.0), "moved by only"),
    (bench.StepReading(2.439e9, 0.7055, 5e-4), bench.StepReading(2.440e9, 0.7015, 0.0), "settled"),
    (bench.StepReading(2.439e9, 0.7055, 0.0), bench.StepReading(2.440e9, 0.7015, -5e-4), "settled"),
])
def test_bias_sensitivity_refuses_a_small_or_drifting_step(high, low, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.bias_sensitivity(high, low)


# BANK CODE NEAREST THE CENTRE
def resonances():
    # Resonance with PD asserted falls 30 MHz a code from 2.70 GHz
    return {code: (2.70e9 - 30e6 * code, 3e-4, 4e-13) for code in range(16)}


def test_guess_bank_scales_by_the_trim_oscillation():
    # Scaled by 2.43/2.46, code 8 lies at 2.43 GHz and code 7 at 2.4596 GHz, so 8 is nearest
    table = resonances()
    assert bench.guess_bank(table, 2.46e9) == (9, pytest.approx(1.0))
    bank, ratio = bench.guess_bank(table, 2.43e9)
    assert ratio == pytest.approx(2.43 / 2.46)
    assert bank == 8
    bank, _ = bench.guess_bank(table, 2.30e9)
    assert bank == 3  # 2.30/2.46 x 2.61 GHz = 2.4402, code 4 gives 2.4122


def test_guess_bank_refuses_missing_codes():
    table = resonances()
    del table[8]
    with pytest.raises(bench.BenchError):
        bench.guess_bank(table, 2.44e9)


@pytest.mark.parametrize("frequencies, nearest", [
    ({4: 2.470e9, 5: 2.445e9, 6: 2.420e9}, 5),
    ({6: 2.420e9, 5: 2.445e9, 4: 2.470e9}, 5),
    ({4: 2.452e9, 5: 2.431e9, 6: 2.410e9}, 5),
    ({5: 2.431e9, 4: 2.452e9}, 5),
    ({4: 2.450e9, 5: 2.430e9}, 4),
])
def test_nearest_bank_in_both_orders(frequencies, nearest):
    assert bench.nearest_bank(frequencies) == nearest


def test_bank_step_toward_the_centre():
    # 2.431 GHz lies under the centre, so the step is to code 4 above it, not to code 6
    assert bench.bank_step({4: 2.452e9, 5: 2.431e9, 6: 2.421e9}, 5) == pytest.approx(21e6)
    assert bench.bank_step({4: 2.462e9, 5: 2.445e9, 6: 2.421e9}, 5) == pytest.approx(24e6)


def test_bank_step_at_the_end_of_the_bank():
    # Code 0 lies under the centre with no code above it: its one step is to code 1
    assert bench.bank_step({0: 2.425e9, 1: 2.400e9}, 0) == pytest.approx(25e6)
    with pytest.raises(bench.BenchError, match="more than its step"):
        bench.bank_step({0: 2.405e9, 1: 2.380e9}, 0)
    with pytest.raises(bench.BenchError, match="more than its step"):
        bench.bank_step({14: 2.500e9, 15: 2.478e9}, 15)


def test_bank_step_refuses_a_code_without_neighbours():
    with pytest.raises(bench.BenchError):
        bench.bank_step({5: 2.44e9}, 5)
    with pytest.raises(bench.BenchError):
        bench.bank_step({4: 2.46e9, 6: 2.42e9}, 5)


def test_neighbour_steps_stay_inside_the_bank():
    assert [step.bank for step in bench.neighbour_steps(5)] == [4, 6]
    assert [step.bank for step in bench.neighbour_steps(0)] == [1]
    assert [step.bank for step in bench.neighbour_steps(15)] == [14]
    assert [step.label for step in bench.neighbour_steps(15)] == ["bank14"]


# NOISE SPECTRA
def test_spectrum_at_interpolates_in_log_log():
    frequency = np.array([1e5, 1e6, 1e7])
    density = 2e-8 * np.sqrt(1e6 / frequency)
    assert bench.spectrum_at(frequency, density, 1e6, "case") == pytest.approx(2e-8)
    assert bench.spectrum_at(frequency, density, 4e6, "case") == pytest.approx(1e-8)


@pytest.mark.parametrize("frequency, density, offset", [
    ([1e5, 1e7], [1e-8, 1e-8], 2e7),
    ([1e7, 1e5], [1e-8, 1e-8], 1e6),
    ([1e5, 1e7], [1e-8, 0.0], 1e6),
    ([1e5, 1e7], [1e-8, np.nan], 1e6),
    ([1e5], [1e-8], 1e5),
    ([1e5, 1e6, 1e7], [1e-8, 1e-8], 1e6),
])
def test_spectrum_at_refuses_a_bad_spectrum(frequency, density, offset):
    with pytest.raises(bench.BenchError):
        bench.spectrum_at(frequency, density, offset, "case")


def test_spectra_file_holds_both_densities(tmp_path):
    frequency = np.logspace(3, 10, 36)
    offsets = np.logspace(5, 7, 11)
    bench.write_spectra(tmp_path / "spectra.csv", offsets, 1e-8 * np.ones(11), frequency, 2e-8 * np.sqrt(1e6 / frequency))
    lines = (tmp_path / "spectra.csv").read_text().split("\n")
    assert lines[0] == ",".join(bench.SPECTRA_COLUMNS)
    values = [float(word) for word in lines[6].split(",")]
    assert values == pytest.approx([1e6, 2e-8, 1e-8])


# TUNING GAIN
def line(hold, slope, points=bench.TUNING_POINTS):
    return [hold + slope * (vtune - 0.9) for vtune in points]


def test_tuning_gain_of_straight_lines():
    # PCHIP keeps a straight line, so each code's gain is its slope everywhere
    table = {0: line(2.50e9, -150e6), 1: line(2.45e9, -60e6), 2: line(2.40e9, -20e6)}
    gain = bench.tuning_gain(table, [0, 1])
    assert gain["codes"][0]["hold"] == pytest.approx(-150e6)
    assert gain["codes"][1]["least"] == pytest.approx(60e6) and gain["codes"][1]["largest"] == pytest.approx(60e6)
    assert gain["least"] == pytest.approx(60e6)
    assert gain["spread"] == pytest.approx(2.5)
    assert gain["range"] == pytest.approx((0.3, 1.5))
    reversed_order = bench.tuning_gain(table, [1, 0])
    assert reversed_order["least"] == pytest.approx(60e6) and reversed_order["spread"] == pytest.approx(2.5)
    # Code 2 under the floor everywhere leaves no range
    with pytest.raises(bench.BenchError, match="no VTUNE point"):
        bench.tuning_gain(table, [0, 1, 2])


def hermite_slope(x, x0, x1, y0, y1, d0, d1):
    # Derivative of the cubic Hermite on [x0, x1]
    h, s = x1 - x0, (x - x0) / (x1 - x0)
    return (6 * s - 6 * s * s) * (y1 - y0) / h + (1 - 4 * s + 3 * s * s) * d0 + (3 * s * s - 2 * s) * d1


def test_tuning_gain_of_a_flat_bottom():
    # Flat from 0.3 to 0.45 V, then chords of -100 and -200 MHz/V over 0.45 and 0.3 V. PCHIP's slope is 0 at
    # 0.45 V and the weighted harmonic mean 2.25 / (1.05/100 + 1.2/200) = 136.4 MHz/V at 0.9 V, and the
    # floor is reached between 0.45 and 0.9 V.
    points = (0.3, 0.45, 0.9, 1.2, 1.5)
    frequencies = [2.50e9, 2.50e9, 2.455e9, 2.395e9, 2.335e9]
    gain = bench.tuning_gain({0: frequencies}, [0], points=points)
    hold = -2.25 / (1.05 / 100e6 + 1.2 / 200e6)
    assert gain["codes"][0]["hold"] == pytest.approx(hold, rel=1e-6)
    grid = np.linspace(0.45, 0.9, 45001)
    magnitude = np.abs(hermite_slope(grid, 0.45, 0.9, 2.50e9, 2.455e9, 0.0, hold))
    assert gain["codes"][0]["least"] == pytest.approx(np.min(magnitude[grid >= 0.6]), rel=1e-3)
    assert gain["range"][0] == pytest.approx(grid[np.argmax(magnitude >= 40e6)], abs=1.5e-3)
    assert gain["range"][1] == pytest.approx(1.5)
    # Between a slope of 136.4 and 200 MHz/V about a chord of 200 the cubic's slope rises past 200
    upper = np.linspace(0.9, 1.2, 30001)
    largest = np.max(np.abs(hermite_slope(upper, 0.9, 1.2, 2.455e9, 2.395e9, hold, -200e6)))
    assert largest > 210e6
    assert gain["codes"][0]["largest"] == pytest.approx(largest, rel=1e-4)
    # Flat up to 0.6 V, the gain vanishes inside mid-range and the spread has no value
    flat = bench.tuning_gain({0: [2.50e9, 2.50e9, 2.47e9, 2.41e9, 2.35e9]}, [0])
    assert flat["least"] == pytest.approx(0, abs=1e-3) and flat["spread"] is None


def test_tuning_gain_refuses_missing_or_garbled_codes():
    table = {0: line(2.50e9, -150e6), 1: line(2.45e9, -60e6)[:4]}
    with pytest.raises(bench.BenchError):
        bench.tuning_gain(table, [0, 3])
    with pytest.raises(bench.BenchError):
        bench.tuning_gain(table, [0, 1])
    with pytest.raises(bench.BenchError):
        bench.tuning_gain({0: [np.nan, *line(2.5e9, -1e8)[1:]]}, [0])
    with pytest.raises(bench.BenchError):
        bench.tuning_gain(table, [])
