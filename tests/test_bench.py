import numpy as np
import pytest

from kaglo import bench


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
