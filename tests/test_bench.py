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
