import pytest

from kaglo import resistance

# A finger of W 2 and L 0.5 um: 192.8 ohm of poly from end to end.
POLY = 48.2 * 2 / 0.5
# Its contact: 0.19 um of poly as wide as the finger up to the cut, one cut and one mcon.
CONTACT = 48.2 * 0.19 / 0.5 + 152 + 9.3


# DISTRIBUTED GATE
def test_one_end_takes_a_third_and_both_ends_a_twelfth():
    assert resistance.line(120.0, 0.0, None) == pytest.approx(40.0)
    assert resistance.line(120.0, None, 0.0) == pytest.approx(40.0)
    assert resistance.line(120.0, 0.0, 0.0) == pytest.approx(10.0)


def test_contacts_at_both_ends_add_in_parallel():
    assert resistance.line(120.0, 30.0, 30.0) == pytest.approx(15.0 + 10.0)
    assert resistance.line(120.0, 30.0, None) == pytest.approx(30.0 + 40.0)


def test_unequal_contacts_give_the_same_answer_in_both_orders():
    # Worked by hand for a line of 1 ohm with 1 ohm at one end: 5/24 ohm
    assert resistance.line(1.0, 0.0, 1.0) == pytest.approx(5 / 24)
    assert resistance.line(1.0, 1.0, 0.0) == pytest.approx(5 / 24)


def test_a_gate_that_nothing_feeds_fails():
    with pytest.raises(resistance.ResistanceError):
        resistance.line(100.0, None, None)
    with pytest.raises(resistance.ResistanceError):
        resistance.line(-1.0, 0.0, 0.0)


def test_pair_finger_contacted_at_one_end():
    # 7 by 0.15 um under a 0.33 um pad: 0.11 um of neck as wide as the gate, then 0.08 um of pad
    end = resistance.End(cuts=1, mcon=1, neck_squares=0.11 / 0.15 + 0.08 / 0.33, local_squares=0, fed=True)
    unfed = resistance.End(cuts=0, mcon=0, neck_squares=0, local_squares=0, fed=False)
    finger = resistance.Finger(7.0, 0.15, (end, unfed))
    contact = 48.2 * (0.11 / 0.15 + 0.08 / 0.33) + 152 + 9.3
    assert resistance.finger_ohms(finger) == pytest.approx(contact + 48.2 * 7 / 0.15 / 3)
    assert resistance.device_ohms([finger] * 4) == pytest.approx((contact + 48.2 * 7 / 0.15 / 3) / 4)
    both = resistance.Finger(7.0, 0.15, (end, end))
    assert resistance.device_ohms([both] * 4) == pytest.approx((contact / 2 + 48.2 * 7 / 0.15 / 12) / 4)


def test_an_end_without_cuts_has_no_resistance():
    with pytest.raises(resistance.ResistanceError):
        resistance.End(cuts=0, mcon=1, neck_squares=0.5, local_squares=0, fed=True).ohms()
    with pytest.raises(resistance.ResistanceError):
        resistance.device_ohms([])


# DRAWN FINGERS
def draw(path, bottom="fed", top_cuts=1):
    """One nfet finger of W 2 and L 0.5 um with a gate contact above and one below, as GDS."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("finger")

    def rect(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*resistance.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*resistance.LABELS[layer])).insert(db.DText(text, x, y))

    rect("diff", -0.4, -1.0, 0.9, 1.0)
    rect("poly", 0.0, -1.4, 0.5, 1.4)
    for x, name in ((-0.25, "SOURCE"), (0.75, "DRAIN")):
        rect("licon", x - 0.085, -0.5, x + 0.085, -0.33)
        rect("li", x - 0.085, -0.6, x + 0.085, 0.6)
        label("li", name, x, 0.0)
    # Cuts start 0.19 um beyond the channel
    for x in ([0.08, 0.33] if top_cuts == 2 else [0.165]):
        rect("licon", x, 1.19, x + 0.17, 1.36)
    rect("licon", 0.165, -1.36, 0.335, -1.19)
    for sign in (1, -1):
        rect("li", 0.0, sign * 1.11, 0.5, sign * 1.44)
        rect("mcon", 0.165, sign * 1.19, 0.335, sign * 1.36)
    rect("m1", 0.1, 1.1, 0.4, 2.5)
    label("m1", "GATE", 0.25, 2.4)
    if bottom == "fed":
        rect("m1", 0.1, -1.45, 1.6, -1.1)
        rect("m1", 1.3, -1.45, 1.6, 2.5)
        rect("m1", 0.3, 2.2, 1.6, 2.5)
    elif bottom == "floating":
        rect("m1", 0.1, -1.45, 0.4, -1.1)
    layout.write(str(path))
    return path


def source_and_drain(source, drain):
    return "device" if {source, drain} == {"SOURCE", "DRAIN"} else None


def test_a_finger_fed_at_both_ends(tmp_path):
    found = resistance.fingers(draw(tmp_path / "finger.gds"), source_and_drain)
    (finger,) = found["device"]
    assert (finger.width, finger.length) == pytest.approx((2.0, 0.5))
    assert [end.fed for end in finger.ends] == [True, True]
    assert [end.cuts for end in finger.ends] == [1, 1]
    assert resistance.finger_ohms(finger) == pytest.approx(CONTACT / 2 + POLY / 12, rel=1e-6)


def test_a_floating_lower_bar_leaves_one_end(tmp_path):
    found = resistance.fingers(draw(tmp_path / "finger.gds", bottom="floating"), source_and_drain)
    (finger,) = found["device"]
    assert [end.fed for end in finger.ends] == [True, False]
    assert resistance.finger_ohms(finger) == pytest.approx(CONTACT + POLY / 3, rel=1e-6)


def test_two_cuts_halve_the_contact(tmp_path):
    found = resistance.fingers(draw(tmp_path / "finger.gds", bottom="none", top_cuts=2), source_and_drain)
    (finger,) = found["device"]
    assert finger.ends[0].cuts == 2
    assert resistance.finger_ohms(finger) == pytest.approx(48.2 * 0.19 / 0.5 + 76 + 9.3 + POLY / 3, rel=1e-6)


def test_only_the_named_devices_are_measured(tmp_path):
    assert resistance.fingers(draw(tmp_path / "finger.gds"), lambda source, drain: None) == {}


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(resistance.ResistanceError):
        resistance.fingers(tmp_path / "none.gds", source_and_drain)


# VARACTOR CHANNEL
SIZES = {"w": 20, "l": 0.5, "nf": 10, "ad": 3.19, "as": 6.38, "pd": 25.19, "ps": 50.38}


def test_the_channel_is_a_twelfth_of_the_triode_resistance(monkeypatch, tmp_path):
    from kaglo import spice
    decks = []
    monkeypatch.setattr(spice, "run", lambda deck, where, name, minutes: decks.append(deck) or "triode_ohms = 391.2\n")
    assert resistance.channel_ohms(SIZES, tmp_path) == pytest.approx(391.2 / 12)
    assert "VGATE gate 0 1.5" in decks[0] and "L=0.5 W=20 nf=10 ad=3.19" in decks[0]


@pytest.mark.parametrize("output", ["", "triode_ohms = nan\n", "triode_ohms = -5\n", "triode_ohms = wide\n"])
def test_a_missing_or_garbled_triode_reading_fails(monkeypatch, tmp_path, output):
    from kaglo import spice
    monkeypatch.setattr(spice, "run", lambda deck, where, name, minutes: output)
    with pytest.raises(resistance.ResistanceError):
        resistance.channel_ohms(SIZES, tmp_path)


def test_a_varactor_card_without_junctions_fails(tmp_path):
    with pytest.raises(resistance.ResistanceError):
        resistance.channel_ohms({"w": 20, "l": 0.5, "nf": 10}, tmp_path)
