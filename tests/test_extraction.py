from pathlib import Path

import pytest

from kaglo import extraction

CASE = (Path(__file__).parent / "cases/fingers.spice").read_text()


def cards(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line.startswith(("X", "C"))}


def sizes(words):
    return dict((word.split("=")[0], float(word.split("=")[1])) for word in words[6:])


def test_fingers_on_the_same_nets_merge_with_their_areas():
    merged = cards(extraction.merge(CASE))
    first = merged["XM0"]
    assert first[1:6] == ["A", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8"]
    # X1 has drain and source the other way round, so its areas swap before they add
    assert sizes(first) == pytest.approx({"w": 4.5, "l": 0.15, "nf": 3, "ad": 0.65, "as": 0.9, "pd": 5.6, "ps": 8.1})


def test_fingers_of_other_width_stay_apart():
    merged = cards(extraction.merge(CASE))
    assert sizes(merged["XM1"])["nf"] == 1 and sizes(merged["XM1"])["w"] == pytest.approx(1.5)
    assert sizes(merged["XM2"])["w"] == pytest.approx(1.0)
    assert "XM3" not in merged


def test_other_cards_stay_inside_the_subcircuit():
    text = extraction.merge(CASE)
    assert "X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=20" in text and "C0 A B 1.5e-15" in text
    assert text.rstrip().endswith(".ends pair")
    assert "X0 " not in text


@pytest.mark.parametrize("slip", ["ad=0.2 ", "w=1.5 ", "ad=0.2 pd", "l=0.15"])
def test_garbled_cards_are_refused(slip):
    broken = {"ad=0.2 ": "", "w=1.5 ": "w=wide ", "ad=0.2 pd": "ad=0.2 stray pd", "l=0.15": "l=0.15 mult=2"}[slip]
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(CASE.replace(slip, broken, 1))


def test_two_subcircuits_are_refused():
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(CASE + CASE)


# COMPUTED RESISTORS
CORE = (Path(__file__).parent / "cases/merged_core.spice").read_text()
TANK = (Path(__file__).parent / "cases/schematic_tank.spice").read_text()
PAIR = {"pair1": [("RGATE1", 239.5, "one end")], "pair2": [("RGATE2", 72.75, "both ends")]}
VARACTORS = {"varactor1": [("RCHANNEL1", 32.6, "channel"), ("RPOLY1", 24.4, "gate")],
             "varactor2": [("RCHANNEL2", 30.1, "channel"), ("RPOLY2", 10.2, "gate")]}


def test_roles_read_drain_and_source_in_either_order():
    assert extraction.role("TANKP", "SRCP") == extraction.role("srcp", "tankp") == "pair1"
    assert extraction.role("SRCN", "TANKN") == "pair2"
    assert extraction.role("TANKN", "TANKN") == "varactor2"
    assert extraction.role("TANKP", "SRCN") is None and extraction.role("VSS", "VSS") is None


def test_each_pair_device_gets_its_gate_resistor_in_series():
    text = extraction.insert(CORE, PAIR)
    merged = cards(text)
    assert merged["XM0"][1:4] == ["SRCP", "gp_rgate1", "TANKP"]
    assert merged["XM2"][1:4] == ["TANKN", "gn_rgate2", "SRCN"]
    assert "RGATE1 gp gp_rgate1 239.5\n" in text and "RGATE2 gn gn_rgate2 72.75\n" in text
    assert "* RGATE1: computed, one end" in text
    assert text.rstrip().endswith(".ends kaglo_core")
    # the dummy and the gate resistor's own net keep their cards
    assert merged["XM1"][1:5] == ["VSS"] * 4 and "X11 gp VBIAS VSS" in text


def test_varactors_get_the_channel_on_the_tank_and_the_poly_on_the_gate():
    text = extraction.insert(TANK, VARACTORS)
    assert "XMVP TANKP_rchannel1 VTUNE_rpoly1 TANKP_rchannel1 VSS sky130_fd_pr__nfet_01v8 L=0.5" in text
    assert "XMVN TANKN_rchannel2 VTUNE_rpoly2 TANKN_rchannel2 VSS" in text
    assert "RCHANNEL1 TANKP TANKP_rchannel1 32.6\n" in text and "RPOLY2 VTUNE VTUNE_rpoly2 10.2\n" in text
    # continuation lines and the switch stay as they were
    assert text.count("\n+ pd='2*int((nf+1)/2)") == 3 and "XMSP0 XP0 GATE0 VSS VSS" in text


@pytest.mark.parametrize("slip", ["missing", "twice", "extra"])
def test_a_missing_or_doubled_device_fails(slip):
    device = "XM2 TANKN gn SRCN VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=8.68 as=4.62 pd=58.48 ps=29.32\n"
    text = {"missing": CORE.replace(device, ""), "twice": CORE.replace(device, device + device.replace("XM2", "XM3")),
            "extra": CORE}[slip]
    found = {"pair1": PAIR["pair1"]} if slip == "extra" else PAIR
    with pytest.raises(extraction.ExtractionError):
        extraction.insert(text, found)


def test_sizes_of_the_merged_cards_by_role():
    found = extraction.sizes(CORE)
    assert set(found) == {"pair1", "pair2"}
    assert found["pair1"] == pytest.approx({"w": 28, "l": 0.15, "nf": 4, "ad": 8.68, "as": 4.62, "pd": 58.48, "ps": 29.32})
    with pytest.raises(extraction.ExtractionError):
        extraction.sizes(CORE.replace("w=28", "w=wide", 1))


def test_names_agree_with_what_the_benches_require():
    from kaglo import spice
    assert spice.COMPUTED_RESISTORS["kaglo_core"] == ("RGATE1", "RGATE2")
    assert spice.holds_resistors("kaglo_core", extraction.insert(CORE, PAIR))
    assert spice.holds_resistors("kaglo_tank", extraction.insert(TANK, VARACTORS))
    assert not spice.holds_resistors("kaglo_core", CORE)
