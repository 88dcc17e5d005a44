import pytest

from kaglo import spice

CORE_EXTRACTED = """.subckt kaglo_core TANKP TANKN SRCP SRCN VBIAS VSS
Cw0 SRCN SRCP 4.7e-15
XM0 SRCP gp_rgate1 TANKP VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=8.68 as=4.62 pd=58.48 ps=29.32
XM2 SRCN gn_rgate2 TANKN VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=8.68 as=4.62 pd=58.48 ps=29.32
RGATE1 gp gp_rgate1 239.5
RGATE2 gn gn_rgate2 239.5
.ends kaglo_core
"""
CORE_SCHEMATIC = """.subckt kaglo_core TANKP TANKN SRCP SRCN VBIAS VSS
XM1 TANKP GP SRCP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=4
XM2 TANKN GN SRCN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=4
.ends
"""
TANK = """.subckt kaglo_tank TANKP TANKN VTUNE BANK0 BANK1 BANK2 BANK3 VDDRF VDD VSS
RCHANNEL1 TANKP TANKP_rchannel1 32.6
RPOLY1 VTUNE VTUNE_rpoly1 24.4
RCHANNEL2 TANKN TANKN_rchannel2 32.6
RPOLY2 VTUNE VTUNE_rpoly2 24.4
.ends
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project folder with the schematic cells, the computed copies and a sign-off run folder."""
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(spice, "COMPUTED", tmp_path / "build/computed")
    (tmp_path / "build/xschem").mkdir(parents=True)
    (tmp_path / "build/computed").mkdir(parents=True)
    for name in ("kaglo_bias", "kaglo_buffer", "kaglo_dummy"):
        (tmp_path / "build/xschem" / f"{name}.spice").write_text(f".subckt {name} A\n.ends\n")
    (tmp_path / "build/computed/kaglo_core.spice").write_text(CORE_EXTRACTED.replace("Cw0 SRCN SRCP 4.7e-15\n", ""))
    (tmp_path / "build/computed/kaglo_tank.spice").write_text(TANK)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.delenv("KAGLO_VIEW", raising=False)
    return tmp_path


def given(project, monkeypatch, text):
    path = project / "run/netlist.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return path


def includes(text):
    return [line.split('"')[1] for line in text.split("\n") if line.startswith(".include")]


def test_an_extraction_with_its_resistors_is_taken(project, monkeypatch):
    path = given(project, monkeypatch, CORE_EXTRACTED)
    paths = includes(spice.cells())
    assert paths[0] == str(path)
    assert str(project / "build/computed/kaglo_tank.spice") in paths
    assert str(project / "build/xschem/kaglo_bias.spice") in paths
    assert not any(path.endswith("kaglo_core.spice") for path in paths[1:])


def test_an_extraction_without_its_resistors_fails(project, monkeypatch):
    given(project, monkeypatch, CORE_EXTRACTED.replace("RGATE2 gn gn_rgate2 239.5\n", ""))
    with pytest.raises(spice.SimulationError, match="RGATE1, RGATE2"):
        spice.cells()


def test_a_schematic_core_is_replaced_by_its_computed_copy(project, monkeypatch):
    given(project, monkeypatch, CORE_SCHEMATIC + TANK.replace("RCHANNEL1", "RSTRAY"))
    paths = includes(spice.cells())
    assert str(project / "build/computed/kaglo_core.spice") in paths
    assert str(project / "build/computed/kaglo_tank.spice") in paths
    copy = paths[0]
    assert copy.startswith(str(project / "run")) and ".subckt kaglo" not in open(copy).read()


def test_a_missing_or_plain_computed_copy_fails(project, monkeypatch):
    given(project, monkeypatch, CORE_EXTRACTED)
    (project / "build/computed/kaglo_tank.spice").write_text(TANK.replace("RPOLY2", "RSTRAY"))
    with pytest.raises(spice.SimulationError, match="RPOLY2"):
        spice.cells()
    (project / "build/computed/kaglo_tank.spice").unlink()
    with pytest.raises(spice.SimulationError, match="make netlist merged"):
        spice.cells()
