import math
from pathlib import Path

import numpy as np
import pytest

from kaglo import raw
from kaglo.raw import RawError
import simulated_cases

CASES = simulated_cases.folder()

# RC low-pass of tests/cases/rc_raw.sp
RESISTANCE = 1e3
CAPACITANCE = 1e-12
BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


def low_pass(frequency):
    return 1 / (1 + 2j * math.pi * frequency * RESISTANCE * CAPACITANCE)


def mutated(tmp_path, name, old, new):
    data = (CASES / name).read_bytes()
    assert old in data
    path = tmp_path / name
    path.write_bytes(data.replace(old, new, 1))
    return path


# GOOD FILES

def test_binary_transient():
    plot = raw.read(CASES / "rc_tran.raw")
    assert list(plot) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert len(plot["time"]) == 98
    assert plot["time"].dtype == float
    assert np.all(np.diff(plot["time"]) > 0)
    assert plot["time"][-1] == pytest.approx(20e-9)
    assert plot["v(a)"].max() == pytest.approx(1.0)

    # The source current flows out of its positive node while it charges the capacitor.
    expected = -(plot["v(a)"] - plot["v(b)"]) / RESISTANCE
    assert np.allclose(plot["i(v1)"], expected, rtol=0, atol=1e-12)
    assert plot["i(v1)"].min() < -0.5e-3


def test_ascii_transient_matches_binary():
    binary_plot = raw.read(CASES / "rc_tran.raw")
    ascii_plot = raw.read(CASES / "rc_tran_ascii.raw")
    assert list(ascii_plot) == list(binary_plot)
    for name in binary_plot:
        assert np.allclose(ascii_plot[name], binary_plot[name], rtol=1e-13, atol=1e-25)


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_complex_ac(name):
    plot = raw.read(CASES / name)
    assert list(plot) == ["frequency", "v(b)", "i(v1)"]
    assert plot["v(b)"].dtype == complex
    frequency = plot["frequency"].real
    assert frequency[0] == pytest.approx(1e7)
    assert frequency[-1] == pytest.approx(1e10)

    # Known answer with its sign of phase
    expected = low_pass(frequency)
    assert np.allclose(plot["v(b)"], expected, rtol=1e-9, atol=0)
    assert np.all(np.angle(plot["v(b)"]) < 0)
    assert np.allclose(plot["i(v1)"], -(1 - expected) / RESISTANCE, rtol=1e-9, atol=0)


def test_noise_spectrum():
    plot = raw.read(CASES / "rc_noise.raw")
    assert list(plot) == ["frequency", "onoise_spectrum"]
    thermal = math.sqrt(4 * BOLTZMANN * KELVIN_27C * RESISTANCE)
    expected = thermal * np.abs(low_pass(plot["frequency"]))
    assert np.allclose(plot["onoise_spectrum"], expected, rtol=1e-4, atol=0)


def test_last_plot_is_returned():
    plot = raw.read(CASES / "rc_two_plots.raw")
    assert list(plot) == ["frequency", "v(b)"]
    assert np.allclose(plot["v(b)"], raw.read(CASES / "rc_ac.raw")["v(b)"], rtol=0, atol=0)


def test_names_are_lower_case(tmp_path):
    path = mutated(tmp_path, "rc_tran.raw", b"\tv(b)\t", b"\tV(B)\t")
    assert "v(b)" in raw.read(path)


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        raw.read(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_bytes((CASES / "rc_raw.sp").read_bytes())
    with pytest.raises(RawError):
        raw.read(path)


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_ac.raw"])
def test_truncated_binary(tmp_path, name):
    data = (CASES / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(data[:-8])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)


def test_truncated_header(tmp_path):
    data = (CASES / "rc_tran.raw").read_bytes()
    path = tmp_path / "rc_tran.raw"
    path.write_bytes(data[:data.index(b"Variables:") + 5])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)


def test_truncated_ascii_lines(tmp_path):
    lines = (CASES / "rc_tran_ascii.raw").read_bytes().splitlines(keepends=True)
    path = tmp_path / "rc_tran_ascii.raw"
    path.write_bytes(b"".join(lines[:-3]))
    with pytest.raises(RawError, match="points"):
        raw.read(path)


def test_truncated_ascii_number(tmp_path):
    data = (CASES / "rc_tran_ascii.raw").read_bytes().rstrip(b"\n")
    path = tmp_path / "rc_tran_ascii.raw"
    path.write_bytes(data[:-4])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
@pytest.mark.parametrize("line", [b"Title: ", b"Plotname: ", b"Flags: ", b"No. Variables: ",
                                  b"No. Points: ", b"Variables:"])
def test_missing_header_line(tmp_path, name, line):
    data = (CASES / name).read_bytes()
    start = data.index(line)
    end = data.index(b"\n", start) + 1
    path = tmp_path / name
    path.write_bytes(data[:start] + data[end:])
    with pytest.raises(RawError):
        raw.read(path)


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw", "rc_ac.raw"])
@pytest.mark.parametrize("points", [b"97", b"99", b"0"])
def test_point_count_mismatch(tmp_path, name, points):
    count = b"98" if "tran" in name else b"7"
    path = mutated(tmp_path, name, b"No. Points: " + count, b"No. Points: " + points)
    with pytest.raises(RawError):
        raw.read(path)


def test_binary_point_count_too_low(tmp_path):
    path = mutated(tmp_path, "rc_tran.raw", b"No. Points: 98", b"No. Points: 97")
    with pytest.raises(RawError, match="more data"):
        raw.read(path)


def test_variable_count_mismatch(tmp_path):
    path = mutated(tmp_path, "rc_tran.raw", b"No. Variables: 4", b"No. Variables: 5")
    with pytest.raises(RawError, match="variable line"):
        raw.read(path)


def test_garbled_count(tmp_path):
    path = mutated(tmp_path, "rc_tran.raw", b"No. Points: 98", b"No. Points: 9x8")
    with pytest.raises(RawError, match="garbled"):
        raw.read(path)


def test_garbled_ascii_value(tmp_path):
    path = mutated(tmp_path, "rc_tran_ascii.raw", b"\t2.000000000000000e-08", b"\t2.0000O0e-08")
    with pytest.raises(RawError, match="garbled value"):
        raw.read(path)


def test_garbled_complex_value(tmp_path):
    path = mutated(tmp_path, "rc_ac_ascii.raw", b"1.000000000000000e+07,0.000000000000000e+00",
                   b"1.000000000000000e+07")
    with pytest.raises(RawError, match="garbled value"):
        raw.read(path)


@pytest.mark.parametrize("word", [b"nan", b"-inf"])
def test_non_finite_value(tmp_path, word):
    path = mutated(tmp_path, "rc_tran_ascii.raw", b"\t2.000000000000000e-08", b"\t" + word)
    with pytest.raises(RawError, match="non-finite value in time"):
        raw.read(path)


def test_non_finite_binary_value(tmp_path):
    data = bytearray((CASES / "rc_tran.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8 * 6:start + 8 * 7] = np.array([np.nan]).astype("<f8").tobytes()
    path = tmp_path / "rc_tran.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(RawError, match="non-finite value in v\\(b\\)"):
        raw.read(path)


def test_duplicate_vector(tmp_path):
    path = mutated(tmp_path, "rc_tran.raw", b"\tv(b)\t", b"\tv(a)\t")
    with pytest.raises(RawError, match="twice"):
        raw.read(path)


def test_unpadded_flag(tmp_path):
    path = mutated(tmp_path, "rc_tran.raw", b"Flags: real", b"Flags: real unpadded")
    with pytest.raises(RawError, match="flags"):
        raw.read(path)


def test_unknown_section(tmp_path):
    path = mutated(tmp_path, "rc_tran.raw", b"Binary:", b"Packed:")
    with pytest.raises(RawError):
        raw.read(path)


def test_raw_error_is_value_error():
    assert issubclass(RawError, ValueError)
