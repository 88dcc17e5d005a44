import re
from pathlib import Path

import numpy as np
import pytest

from kaglo import cal, model, spice
from tests.bench_logs import LOGS
from tests.test_model import known_tables

CASES = Path(__file__).parent / "cases"
VDD = 1.8


# SEARCH READINGS
def search_log():
    return LOGS["cal_search.log"]


def test_reads_each_channels_code_error_and_time():
    searches = cal.read_searches(search_log(), [5, 6], VDD)
    assert [(search.channel, search.code, search.error) for search in searches] == [(5, 9, False), (6, 8, True)]
    assert searches[0].search_us == pytest.approx(86.79237)
    assert searches[1].search_us == pytest.approx(85.7299)


@pytest.mark.parametrize("name", ["finish_c5", "bank2_c6", "error_c6", "done_c5"])
def test_a_missing_reading_fails(name):
    damaged = re.sub(rf"^{name} .*\n", "", search_log(), flags=re.M)
    with pytest.raises(cal.CalError, match=name):
        cal.read_searches(damaged, [5, 6], VDD)


def test_a_reading_printed_twice_fails():
    doubled = search_log() + "bank1_c5 = 1.8\n"
    with pytest.raises(cal.CalError, match="bank1_c5"):
        cal.read_searches(doubled, [5, 6], VDD)


def test_a_bank_bit_between_the_levels_fails():
    damaged = search_log().replace("bank1_c6            =  0.000000e+00", "bank1_c6            =  9.000000e-01")
    with pytest.raises(cal.CalError, match="between the logic levels"):
        cal.read_searches(damaged, [5, 6], VDD)


def test_a_search_still_busy_or_late_fails():
    busy = search_log().replace("busy_c5             =  0.000000e+00", "busy_c5             =  1.800000e+00")
    with pytest.raises(cal.CalError, match="had not ended"):
        cal.read_searches(busy, [5, 6], VDD)
    late = search_log().replace("8.779237e-05", "9.200000e-05")
    with pytest.raises(cal.CalError, match="outside its slot"):
        cal.read_searches(late, [5, 6], VDD)


def test_a_failed_search_run_fails_the_bench(tmp_path, monkeypatch):
    groups = cal.split(range(cal.CHANNELS))

    def run(deck, where, name, minutes=20):
        channels = [int(word) for word in deck.split("\n")[0].split("channels")[1].split()]
        if channels == groups[2]:
            raise spice.SimulationError("search failed (139)")
        return "".join(f"finish_c{channel} = {cal.start_time(index) + 86.8e-6:.9g}\nerror_c{channel} = 0\n"
                       f"done_c{channel} = 1.8\nbusy_c{channel} = 0\n"
                       + "".join(f"bank{bit}_c{channel} = 0\n" for bit in range(4))
                       for index, channel in enumerate(channels))

    monkeypatch.setattr(spice, "run", run)
    logic = tmp_path / "logic.vvp"
    logic.write_text("compiled logic")
    with pytest.raises(spice.SimulationError):
        cal.run_searches(tmp_path, logic, "card.inc", "model.osdi", "kaglo_vco_tt", VDD, side_by_side=2)
    monkeypatch.setattr(cal, "split", lambda channels: [list(range(3)), list(range(3, 6))])
    searches, seconds = cal.run_searches(tmp_path, logic, "card.inc", "model.osdi", "kaglo_vco_tt", VDD,
                                         channels=range(6), side_by_side=2)
    assert [search.channel for search in searches] == list(range(6)) and len(seconds) == 2


# SPLIT AND DECK
def test_every_channel_goes_to_one_run_in_order():
    groups = cal.split(range(cal.CHANNELS))
    assert len(groups) == cal.PROCESSES
    assert [channel for group in groups for channel in group] == list(range(cal.CHANNELS))


def test_search_deck_holds_one_cosim_instance_and_equal_bridge_thresholds():
    deck = cal.search_deck([7, 8], "logic.vvp", "card.inc", "model.osdi", "kaglo_vco_tt", VDD)
    assert len(re.findall(r"^\.model \S+ d_cosim ", deck, re.M)) == 1
    assert len(re.findall(r"^a\S+ \[", deck, re.M)) == 3
    bridge = re.search(r"adc_bridge in_low=(\S+) in_high=(\S+) rise_delay=(\S+) fall_delay=(\S+)", deck)
    assert bridge[1] == bridge[2] == "0.9" and bridge[3] == bridge[4] == "10p"
    assert re.search(r"dac_bridge .* t_rise=0.5n t_fall=0.5n", deck)
    assert re.search(r'simulation="ivlng" .* delay=300p', deck)
    assert re.search(r"^nvco .* full_rate=0$", deck, re.M)
    assert "start_source 0 pwl(0 0 1e-06 0 1.001e-06 1.8 1.5e-06 1.8 1.501e-06 0 9.1e-05 0 9.1001e-05 1.8" in deck


def test_search_deck_refuses_a_cosim_path_that_ngspice_would_lowercase():
    for logic in ("/work/Clone/build/logic.vvp", "Logic.vvp"):
        with pytest.raises(cal.CalError, match="lowercasing"):
            cal.search_deck([7], logic, "card.inc", "model.osdi", "kaglo_vco_tt", VDD)
    deck = cal.search_deck([7], "../logic.vvp", "card.inc", "model.osdi", "kaglo_vco_tt", VDD)
    assert 'sim_args=["../logic.vvp"]' in deck


def test_search_card_sets_the_divided_points_once(tmp_path):
    card = model.write_parameters(known_tables(), tmp_path / "card.inc", "kaglo_vco_test")
    name, values = cal.read_card(cal.search_card(card, tmp_path))
    assert name == "kaglo_vco_test"
    assert values["div_points"] == cal.DIVIDED_POINTS
    assert values["freq_15_4"] == pytest.approx(known_tables().frequency[15, 4], rel=1e-9)


# TABLES AT THE HOLD POINT AND THE R4 CASE
def test_hold_frequencies_come_from_the_card(tmp_path):
    tables = known_tables()
    _, values = cal.read_card(model.write_parameters(tables, tmp_path / "card.inc", "kaglo_vco_test"))
    assert cal.hold_frequencies(values) == pytest.approx(tables.frequency[:, 2], rel=1e-9)


def test_a_card_without_the_hold_point_fails(tmp_path):
    tables = known_tables()
    tables.vtune = (0.3, 0.6, 1.0, 1.2, 1.5)
    _, values = cal.read_card(model.write_parameters(tables, tmp_path / "card.inc", "kaglo_vco_test"))
    with pytest.raises(cal.CalError, match="hold point"):
        cal.hold_frequencies(values)


def test_r4_case_is_the_channel_nearest_the_offset_below_a_code():
    # 0.991 x 2450 MHz is 2427.95 MHz, 0.05 MHz from channel 13; 0.991 x 2500 MHz lies 0.5 MHz from channel 38
    hold = np.full(model.CODES, 2600e6)
    hold[3], hold[9] = 2500e6, 2450e6
    assert cal.r4_case(hold) == (13, 9)


# LANDING
def made_up_curve():
    data = np.loadtxt(CASES / "cal_curve.csv", delimiter=",", skiprows=1)
    return data[:, 0], data[:, 1:].T * 1e6


@pytest.mark.parametrize("code, channel, vtune, missed", [
    (0, 19, 0.9, False),       # meets a sweep point
    (0, 1, 1.2, False),        # the top of mid-range still lands
    (0, 0, 1.2 + 0.1 / 6, True),
    (1, 10, 0.6875, False),
    (1, 39, None, True),       # above the whole curve
])
def test_landing_on_a_made_up_curve(code, channel, vtune, missed):
    sweep, curves = made_up_curve()
    landing = cal.land([cal.Search(channel, code, False, 86.8)], sweep, curves)[0]
    assert landing.vtune == (None if vtune is None else pytest.approx(vtune, abs=1e-9))
    assert landing.missed == missed


def test_a_rising_error_output_is_a_miss_even_in_mid_range():
    sweep, curves = made_up_curve()
    landing = cal.land([cal.Search(19, 0, True, 86.8)], sweep, curves)[0]
    assert landing.vtune == pytest.approx(0.9) and landing.missed
    assert "error output rose" in cal.describe(landing)


def test_a_curve_that_turns_back_lands_at_the_crossing_nearest_the_hold_point():
    sweep = np.linspace(0.3, 1.5, 13)
    curve = 2440e6 + 100e6 * (sweep - 0.5) * (sweep - 1.3)
    assert cal.crossings(sweep, curve, 2440e6) == pytest.approx([0.5, 1.3])
    assert cal.landing_vtune(sweep, curve, 2440e6) == pytest.approx(1.3)


# TUNING CURVES FROM THE MODEL
def test_curve_run_gives_the_models_table_at_the_grid_points(tmp_path):
    tables = known_tables()
    card = model.write_parameters(tables, tmp_path / "card.inc", "kaglo_vco_test")
    sweep, curves = cal.run_curves(tmp_path, card, model.compile_model(tmp_path), "kaglo_vco_test", VDD)
    for point, vtune in enumerate(tables.vtune):
        index = int(np.argmin(np.abs(sweep - vtune)))
        assert sweep[index] == pytest.approx(vtune, abs=1e-9)
        assert curves[:, index] == pytest.approx(tables.frequency[:, point], rel=1e-9)
