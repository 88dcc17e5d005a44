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
