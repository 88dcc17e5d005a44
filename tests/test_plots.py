import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kaglo import plots
from kaglo.plots import PlotError
from tests.bench_logs import LOGS

CASES = Path(__file__).parent / "cases"


def case(name):
    return LOGS[name] if name in LOGS else (CASES / name).read_text()


def changed(name, old, new):
    text = case(name)
    assert old in text
    return text.replace(old, new, 1)


# Gate-referred density of one pair device at 1 MHz and the gates' common mode, as the logs print them
PAIR_NOISE = {"tt": 20.1e-9, "ss_cold": 18.9e-9, "ff_hot": 20.3e-9}
COMMON_MODE_NOISE = {"tt": 9.65e-9, "ss_cold": 8.62e-9, "ff_hot": 11.3e-9}
SPECTRA_OFFSETS = np.logspace(5, 7, 21)


def spectra_text(corner, pair_scale=1.0):
    """The pair's noise falling as 1/f in power and the common mode flat, over 100 kHz to 10 MHz."""
    lines = ["offset_hz,pair_gate_noise_v_rthz,gate_common_mode_noise_v_rthz"]
    for offset in SPECTRA_OFFSETS:
        pair = pair_scale * PAIR_NOISE[corner] * np.sqrt(1e6 / offset)
        lines.append(f"{offset:.6g},{pair:.6g},{COMMON_MODE_NOISE[corner]:.6g}")
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, bench, logs=None, cells="cells_extracted.spice", spectra=None):
    """A run folder with report.json and the bench's folder at each corner, from the cases or given logs."""
    (tmp_path / "report.json").write_text(json.dumps({"name": "kaglo"}))
    for corner in plots.CORNERS:
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        text = (logs or {}).get(corner) or case(f"{bench}_{corner}.log")
        (folder / "command.log").write_text(text)
        (folder / "cells.spice").write_text(case(cells))
        if bench == "phase_noise":
            (folder / "budget").mkdir()
            (folder / "budget" / "spectra.csv").write_text((spectra or {}).get(corner) or spectra_text(corner))
    return tmp_path


def wake_log(corner, bank8, bank15):
    worst = max(bank8, bank15)
    return (f"bench wake at {corner}: tt, VDD 1.8 V, VDDRF 0.5 V, 27.0 C, transistors\n"
            f"time_bank8_ns = {bank8:g}\nduty_pct = 50\ntime_bank15_ns = {bank15:g}\nduty_pct = 50\n"
            f"time_ns = {worst:g}\n")


# PRINTED FIGURES
def test_printed_keeps_every_value_in_order():
    figures = plots.printed(case("wake_tt.log"), "wake_tt.log")
    assert figures["duty_pct"] == [50.18, 50.15]
    assert figures["time_bank8_ns"] == [69]
    assert figures["time_ns"] == [73.79]


def test_printed_skips_lines_without_a_figure():
    figures = plots.printed(case("tuning_ss_cold.log"), "tuning_ss_cold.log")
    assert figures == {"coverage_pct": [100], "largest_bank_step_mhz": [53]}


@pytest.mark.parametrize("word", ["1.3x", "nan", "inf", "-"])
def test_printed_refuses_a_garbled_number(word):
    text = changed("phase_noise_tt.log", "gamma = 1.37", f"gamma = {word}")
    with pytest.raises(PlotError, match="gamma"):
        plots.printed(text, "phase_noise_tt.log")


def test_one_refuses_a_missing_or_repeated_figure():
    figures = plots.printed(case("wake_tt.log"), "wake_tt.log")
    assert plots.one(figures, "time_ns", "wake_tt.log") == 73.79
    with pytest.raises(PlotError, match="prints no gamma"):
        plots.one(figures, "gamma", "wake_tt.log")
    with pytest.raises(PlotError, match="2 times"):
        plots.one(figures, "duty_pct", "wake_tt.log")


def test_conditions_read_the_bench_line():
    at = plots.conditions(case("phase_noise_ss_cold.log"), "phase_noise_ss_cold.log")
    assert at == {"bench": "phase_noise", "corner": "ss_cold", "process": "ss", "vdd": 1.62, "vddrf": 0.45,
                  "temperature": 0.0}


@pytest.mark.parametrize("old, new", [("bench phase_noise at", "phase_noise at"), ("0.0 C", "0.0x C")])
def test_conditions_refuse_a_missing_or_garbled_bench_line(old, new):
    with pytest.raises(PlotError, match="bench line"):
        plots.conditions(changed("phase_noise_ss_cold.log", old, new), "phase_noise_ss_cold.log")


# TUNING TABLE
def test_tuning_table_reads_every_code():
    points, table = plots.tuning_table(case("tuning_ss_cold.log"), "tuning_ss_cold.log")
    assert points == [0.3, 0.6, 0.9, 1.2, 1.5]
    assert sorted(table) == list(range(16))
    assert table[0] == [2.5872, 2.5772, 2.5369, 2.4703, 2.3876]
    assert table[13] == [2.4378, 2.4260, 2.3735, 2.2808, 2.1951]
    assert table[15][-1] == 2.1599


def test_tuning_table_refuses_a_missing_code():
    text = "\n".join(line for line in case("tuning_ss_cold.log").split("\n") if not line.startswith("bank  7:"))
    with pytest.raises(PlotError, match="bank 7"):
        plots.tuning_table(text, "tuning_ss_cold.log")


def test_tuning_table_refuses_an_empty_log():
    with pytest.raises(PlotError, match="no table line"):
        plots.tuning_table("bench tuning at tt: tt, VDD 1.8 V, VDDRF 0.5 V, 27.0 C, transistors\n", "empty")


@pytest.mark.parametrize("old, new, message", [
    ("2.4128 2.4036", "2.41x8 2.4036", "garbled"),
    ("2.4128 2.4036", "2.4036", "4 frequencies"),
    ("1182 1198", "1198", "4 amplitudes"),
    ("bank  7: 2.4128", "bank  6: 2.4128", "bank 6 twice"),
    ("1195 mV at VTUNE 0.3 0.6 0.9 1.2 1.5", "1195 mV at VTUNE 0.3 0.6 0.9 1.2 1.4", "other VTUNE points"),
])
def test_tuning_table_refuses_a_garbled_line(old, new, message):
    with pytest.raises(PlotError, match=message):
        plots.tuning_table(changed("tuning_ss_cold.log", old, new), "tuning_ss_cold.log")


def test_mid_range_slopes_of_each_code():
    points, table = plots.tuning_table(case("tuning_ss_cold.log"), "tuning_ss_cold.log")
    slopes = plots.mid_range_slopes(points, table)
    assert slopes[0] == pytest.approx((2.4703 - 2.5772) * 1e3 / 0.6)
    assert slopes[13] == pytest.approx((2.2808 - 2.4260) * 1e3 / 0.6)
    assert min(slopes, key=slopes.get) == 13
    with pytest.raises(PlotError, match="no point at 0.6"):
        plots.mid_range_slopes([0.3, 0.9, 1.2], {code: [2.5, 2.4, 2.3] for code in range(16)})


def test_codes_out_of_order_at_the_hold_point():
    points, table = plots.tuning_table(case("tuning_ss_cold.log"), "tuning_ss_cold.log")
    assert plots.codes_out_of_order(points, table) == [10, 12]
    assert plots.codes_out_of_order(points, table, 0.3) == [10, 12, 13]
    falling = {code: [2.6 - 0.01 * code] for code in range(16)}
    assert plots.codes_out_of_order([0.9], falling) == []
    rising = {code: [2.4 + 0.01 * code] for code in range(16)}
    assert plots.codes_out_of_order([0.9], rising) == list(range(1, 16))
    with pytest.raises(PlotError, match="no point at 0.9"):
        plots.codes_out_of_order([0.3], falling)


# VIEW
def view_folder(tmp_path, cells, log="phase_noise_tt.log"):
    (tmp_path / "cells.spice").write_text(case(cells))
    (tmp_path / "command.log").write_text(case(log))
    return tmp_path


def test_view_of_extracted_and_schematic_cells(tmp_path):
    assert plots.view(view_folder(tmp_path, "cells_extracted.spice")) == "extracted"
    assert plots.view(view_folder(tmp_path, "cells_schematic.spice", "wake_tt.log")) == "schematic"


def test_view_refuses_a_log_that_says_otherwise(tmp_path):
    with pytest.raises(PlotError, match="says extracted"):
        plots.view(view_folder(tmp_path, "cells_schematic.spice"))


def test_view_refuses_one_drawn_cell_alone(tmp_path):
    text = case("cells_extracted.spice").replace("Cw0 TANKP VSS 1.2e-15\n", "")
    folder = view_folder(tmp_path, "cells_extracted.spice")
    (folder / "cells.spice").write_text(text)
    with pytest.raises(PlotError, match="only kaglo_core extracted"):
        plots.view(folder)


def test_view_refuses_missing_cells(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        plots.view(tmp_path)
    folder = view_folder(tmp_path, "cells_extracted.spice")
    (folder / "cells.spice").write_text(case("cells_extracted.spice").replace("kaglo_tank", "other"))
    with pytest.raises(PlotError, match="holds no kaglo_tank"):
        plots.view(folder)


# RUN FOLDER
def test_run_name_names_the_configuration_and_its_report(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"name": "kaglo", "verdict": "FAIL"}))
    first = plots.run_name(tmp_path)
    assert first.startswith("sign-off run of signoff/kaglo.toml, report ")
    (tmp_path / "report.json").write_text(json.dumps({"name": "kaglo", "verdict": "PASS"}))
    assert plots.run_name(tmp_path) != first


@pytest.mark.parametrize("report", [None, "", "{}", "[1]"])
def test_run_name_refuses_a_missing_or_garbled_report(tmp_path, report):
    if report is not None:
        (tmp_path / "report.json").write_text(report)
    with pytest.raises(PlotError):
        plots.run_name(tmp_path)


def test_a_missing_bench_folder_or_log_fails(tmp_path):
    with pytest.raises(PlotError, match="no folder"):
        plots.noise_data(tmp_path)
    run = run_folder(tmp_path, "phase_noise")
    (run / "spec/phase_noise/ff_hot/command.log").unlink()
    with pytest.raises(PlotError, match="cannot read"):
        plots.noise_data(run)


def test_a_log_in_another_corner_folder_fails(tmp_path):
    run = run_folder(tmp_path, "phase_noise", {"ss_cold": case("phase_noise_tt.log")})
    with pytest.raises(PlotError, match="at tt, not phase_noise at ss_cold"):
        plots.noise_data(run)


# WAKE-UP
def test_wake_cases_take_tt_bank_8_and_the_longest_time(tmp_path):
    assert plots.wake_cases(run_folder(tmp_path, "wake")) == [("tt", 8, 69), ("ss_cold", 15, 92.24)]


@pytest.mark.parametrize("times, longest", [
    ({"tt": (60, 61), "ss_cold": (90, 80), "ff_hot": (50, 70)}, ("ss_cold", 8, 90)),
    ({"tt": (60, 61), "ss_cold": (70, 50), "ff_hot": (80, 90)}, ("ff_hot", 15, 90)),
])
def test_wake_cases_pick_the_longest_in_both_orders(tmp_path, times, longest):
    logs = {corner: wake_log(corner, *pair) for corner, pair in times.items()}
    assert plots.wake_cases(run_folder(tmp_path, "wake", logs)) == [("tt", 8, 60), longest]


def test_wake_cases_at_tt_bank_8_alone(tmp_path):
    logs = {"tt": wake_log("tt", 95, 90), "ss_cold": wake_log("ss_cold", 80, 85), "ff_hot": wake_log("ff_hot", 50, 55)}
    assert plots.wake_cases(run_folder(tmp_path, "wake", logs)) == [("tt", 8, 95)]


@pytest.mark.parametrize("old, new, message", [
    ("time_bank8_ns = 81.45\n", "", "no time_bank8_ns"),
    ("time_ns = 92.24", "time_ns = 81.45", "not the longest"),
    ("time_ns = 92.24\n", "", "prints no time_ns"),
])
def test_wake_cases_refuse_a_missing_or_inconsistent_time(tmp_path, old, new, message):
    run = run_folder(tmp_path, "wake", {"ss_cold": changed("wake_ss_cold.log", old, new)})
    with pytest.raises(PlotError, match=message):
        plots.wake_cases(run)


# PHASE NOISE
def test_noise_data_gives_each_term_at_its_printed_level_and_slope(tmp_path):
    corners = plots.noise_data(run_folder(tmp_path, "phase_noise"))
    assert {corner: data["levels"]["equation 4"] for corner, data in corners.items()} == {
        "tt": -117.5, "ss_cold": -117, "ff_hot": -117.5}
    assert {corner: data["bank"] for corner, data in corners.items()} == {"tt": 8, "ss_cold": 4, "ff_hot": 11}
    middle = int(np.argmin(np.abs(SPECTRA_OFFSETS - 1e6)))
    for data in corners.values():
        lines = data["lines"]
        for term in ("equation 4", "gate bias FM", "pair flicker FM", "budget"):
            assert lines[term][middle] == pytest.approx(data["levels"][term], abs=plots.ESTIMATE_TOLERANCE_DB)
        # Over two decades: 1/f^2 falls 40 dB, flat noise as FM 40 dB, 1/f noise as FM 60 dB
        assert lines["equation 4"][0] - lines["equation 4"][-1] == pytest.approx(40, abs=1e-6)
        assert lines["gate bias FM"][0] - lines["gate bias FM"][-1] == pytest.approx(40, abs=1e-3)
        assert lines["pair flicker FM"][0] - lines["pair flicker FM"][-1] == pytest.approx(60, abs=1e-3)
        assert data["view"] == "extracted"
    assert corners["tt"]["flicker_corner_mhz"] == 50.4
    assert {corner: (data["levels"]["gate bias FM"], data["levels"]["pair flicker FM"], data["levels"]["budget"])
            for corner, data in corners.items()} == {"tt": (-116, -112.6, -110.1), "ss_cold": (-116.5, -112.7, -110.2),
                                                     "ff_hot": (-115.6, -113.5, -110.5)}


def test_noise_data_finds_where_flicker_takes_over(tmp_path):
    # At tt flicker FM lies 4.9 dB above equation 4 at 1 MHz and gains 10 dB a decade on it: 10^0.49 MHz
    corners = plots.noise_data(run_folder(tmp_path, "phase_noise"))
    expected = 1e6 * 10 ** ((corners["tt"]["levels"]["pair flicker FM"] - corners["tt"]["levels"]["equation 4"]) / 10)
    assert corners["tt"]["takeover"] == pytest.approx(expected, rel=0.03)
    assert 2.5e6 < corners["tt"]["takeover"] < 3.5e6


def test_crossover_in_both_directions():
    offsets = np.array([1e5, 1e6, 1e7])
    assert plots.crossover(offsets, [-90, -110, -130], [-100, -110, -120]) == pytest.approx(1e6)
    assert plots.crossover(offsets, [-90, -105, -130], [-100, -110, -120]) == pytest.approx(10 ** (6 + 1 / 3))
    assert plots.crossover(offsets, [-130, -110, -90], [-120, -110, -100]) is None
    assert plots.crossover(offsets, [-90, -100, -110], [-100, -110, -120]) is None


@pytest.mark.parametrize("old, new", [
    ("estimate_dbc_hz = -117.5", "estimate_dbc_hz = -120.5"),
    ("gamma = 1.37", "gamma = 2.74"),
    ("tank_resistance_ohm = 1792.2", "tank_resistance_ohm = 3584.4"),
    ("core_current_ma = 1.1011", "core_current_ma = 0.1011"),
])
def test_noise_data_refuses_an_estimate_that_its_inputs_do_not_give(tmp_path, old, new):
    run = run_folder(tmp_path, "phase_noise", {"tt": changed("phase_noise_tt.log", old, new)})
    with pytest.raises(PlotError, match="its printed inputs give"):
        plots.noise_data(run)


@pytest.mark.parametrize("line", ["gamma = 1.46\n", "loaded_q = 4.933\n", "estimate_dbc_hz = -117\n",
                                  "flicker_corner_mhz = 46.8\n", "bias_fm_dbc_hz = -116.5\n",
                                  "pair_flicker_fm_dbc_hz = -112.7\n", "budget_dbc_hz = -110.2\n",
                                  "bias_sensitivity_mhz_v = -246.1\n", "bank_code = 4\n"])
def test_noise_data_refuses_a_missing_figure(tmp_path, line):
    run = run_folder(tmp_path, "phase_noise", {"ss_cold": changed("phase_noise_ss_cold.log", line, "")})
    with pytest.raises(PlotError, match="prints no"):
        plots.noise_data(run)


@pytest.mark.parametrize("old, new, message", [
    ("budget_dbc_hz = -110.1", "budget_dbc_hz = -113.1", "three terms give"),
    ("bias_fm_dbc_hz = -116", "bias_fm_dbc_hz = -126", "spectra"),
    ("pair_flicker_fm_dbc_hz = -112.6", "pair_flicker_fm_dbc_hz = -106.6", "spectra"),
    ("bias_sensitivity_mhz_v = -233.3", "bias_sensitivity_mhz_v = -466.6", "spectra"),
])
def test_noise_data_refuses_terms_that_do_not_agree(tmp_path, old, new, message):
    run = run_folder(tmp_path, "phase_noise", {"tt": changed("phase_noise_tt.log", old, new)})
    with pytest.raises(PlotError, match=message):
        plots.noise_data(run)


def test_noise_data_refuses_spectra_of_another_level(tmp_path):
    # Twice the pair's noise is 6 dB more flicker FM than the log prints
    run = run_folder(tmp_path, "phase_noise", spectra={"ff_hot": spectra_text("ff_hot", 2.0)})
    with pytest.raises(PlotError, match="pair_flicker_fm_dbc_hz"):
        plots.noise_data(run)


@pytest.mark.parametrize("spectra, message", [
    ("", "columns"),
    ("offset_hz,pair_gate_noise_v_rthz\n1e6,1e-8\n", "columns"),
    ("offset_hz,pair_gate_noise_v_rthz,gate_common_mode_noise_v_rthz\n1e5,1e-8,1e-8\n1e6,1e-8,x\n1e7,1e-8,1e-8\n", "garbled"),
    ("offset_hz,pair_gate_noise_v_rthz,gate_common_mode_noise_v_rthz\n1e5,1e-8,1e-8\n1e7,1e-8,1e-8\n", "rows"),
    ("offset_hz,pair_gate_noise_v_rthz,gate_common_mode_noise_v_rthz\n1e5,1e-8,1e-8\n1e6,1e-8\n1e7,1e-8,1e-8\n", "rows"),
    ("offset_hz,pair_gate_noise_v_rthz,gate_common_mode_noise_v_rthz\n1e5,1e-8,1e-8\n1e6,0,1e-8\n1e7,1e-8,1e-8\n", "positive"),
    ("offset_hz,pair_gate_noise_v_rthz,gate_common_mode_noise_v_rthz\n1e7,1e-8,1e-8\n1e6,1e-8,1e-8\n1e5,1e-8,1e-8\n", "rise"),
    ("offset_hz,pair_gate_noise_v_rthz,gate_common_mode_noise_v_rthz\n2e6,1e-8,1e-8\n3e6,1e-8,1e-8\n4e6,1e-8,1e-8\n", "reach"),
])
def test_noise_data_refuses_garbled_spectra(tmp_path, spectra, message):
    run = run_folder(tmp_path, "phase_noise", spectra={"ss_cold": spectra or "\n"})
    with pytest.raises(PlotError, match=message):
        plots.noise_data(run)


def test_noise_data_refuses_missing_spectra(tmp_path):
    run = run_folder(tmp_path, "phase_noise")
    (run / "spec/phase_noise/tt/budget/spectra.csv").unlink()
    with pytest.raises(PlotError, match="cannot read"):
        plots.noise_data(run)


def test_noise_data_refuses_a_garbled_bias_fm_line(tmp_path):
    run = run_folder(tmp_path, "phase_noise", {"ff_hot": changed("phase_noise_ff_hot.log", "bias_fm_dbc_hz = -115.6",
                                                                 "bias_fm_dbc_hz = nan")})
    with pytest.raises(PlotError, match="bias_fm_dbc_hz"):
        plots.noise_data(run)


def test_limits_are_the_specifications():
    assert plots.limit("phase_noise", "max") == -108
    assert plots.limit("phase_noise_stretch", "max") == -112
    with pytest.raises(PlotError):
        plots.limit("phase_noise", "min")
    assert plots.limit("phase_noise_budget", "max", plots.PROJECT_ROWS) == -108
    assert plots.limit("phase_noise_budget_stretch", "max", plots.PROJECT_ROWS) == -112


# WITHOUT MATPLOTLIB
def test_parsing_needs_no_matplotlib(tmp_path):
    log = tmp_path / "tuning_ss_cold.log"
    log.write_text(case("tuning_ss_cold.log"))
    code = ("import sys; sys.modules['matplotlib'] = None; from kaglo import plots; "
            "print(plots.tuning_table(open(sys.argv[1]).read(), 'case')[0])")
    done = subprocess.run([sys.executable, "-c", code, str(log)], capture_output=True,
                          text=True, cwd=Path(__file__).parent.parent, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[0.3, 0.6, 0.9, 1.2, 1.5]"


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert plots.main([str(tmp_path / "nothing"), str(tmp_path / "out")]) == 1
    assert "plots failed: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
