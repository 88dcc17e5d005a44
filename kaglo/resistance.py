import math
from dataclasses import dataclass
from pathlib import Path

# SHEET AND CONTACT RESISTANCES
# Magic's ngspice extraction style for sky130A, in ohms a square and ohms a cut.
POLY_SHEET = 48.2
POLY_CONTACT = 152.0
LOCAL_INTERCONNECT_SHEET = 12.8
MCON = 9.3

# VARACTOR CHANNEL
# The channel is taken at the top of the tuning range, where it is strongly inverted and a fixed
# resistor describes it, with the tank at VDDRF. Near the capacitance step the channel's resistance
# is tens of times higher, which the fixed resistor leaves out (the note on series resistance).
CHANNEL_VTUNE = 1.5
CHANNEL_TANK = 0.5
CHANNEL_STEP = 0.001

# GDS LAYERS
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_resistor": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "capm": (89, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}


class ResistanceError(ValueError):
    pass


@dataclass(frozen=True)
class End:
    """One gate contact of a finger: its cuts, the poly between the channel and them, and whether metal feeds it."""
    cuts: int
    mcon: int
    neck_squares: float
    local_squares: float
    fed: bool

    def ohms(self):
        if self.cuts < 1 or self.mcon < 1:
            raise ResistanceError(f"a gate contact with {self.cuts} cuts and {self.mcon} mcon")
        return (POLY_SHEET * self.neck_squares + POLY_CONTACT / self.cuts
                + LOCAL_INTERCONNECT_SHEET * self.local_squares + MCON / self.mcon)


@dataclass(frozen=True)
class Finger:
    width: float
    length: float
    ends: tuple
    source: str = ""
    drain: str = ""


# GATE RESISTANCE
def line(total, first=None, second=None):
    """Series resistance of a distributed gate of end-to-end resistance total, fed through first, second or both.

    Uniform displacement current along the line gives 1/3 of it for one end and 1/12 for both."""
    if total < 0 or any(end is not None and end < 0 for end in (first, second)):
        raise ResistanceError(f"negative resistance in {total}, {first}, {second}")
    if first is None and second is None:
        raise ResistanceError("a gate finger that no metal feeds")
    if second is None:
        return first + total / 3
    if first is None:
        return second + total / 3
    # Share of the current that leaves through the first end, and the mean voltage along the line over the current
    share = (second + total / 2) / (first + second + total)
    return share * first + total * (share / 2 - 1 / 6)


def finger_ohms(finger):
    total = POLY_SHEET * finger.width / finger.length
    first, second = ((end.ohms() if end.fed else None) for end in finger.ends)
    return line(total, first, second)


def device_ohms(fingers):
    """The gate of a device whose fingers are fed in parallel from one metal net."""
    if not fingers:
        raise ResistanceError("a device with no fingers")
    return 1 / sum(1 / finger_ohms(finger) for finger in fingers)


# DRAWN GATES
def _read(gds):
    import klayout.db as db
    if not Path(gds).is_file():
        raise ResistanceError(f"no layout {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ResistanceError(f"{gds} has {len(tops)} top cells")
    cell = tops[0]
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        if name not in ("licon", "mcon"):
            regions[name].merge()
    texts = {}
    for name, (layer, datatype) in LABELS.items():
        index = layout.find_layer(layer, datatype)
        texts[name] = db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index))
    return layout, cell, regions, texts


def _connect(cell, dbu, regions, texts, through_poly):
    """Nets of the drawn wiring; without through_poly the poly and the diffusion join nothing."""
    import klayout.db as db
    l2n = db.LayoutToNetlist(cell.name, dbu)
    pieces = {
        "li": regions["li"], "mcon": regions["mcon"], "m1": regions["m1"], "via1": regions["via1"],
        "m2": regions["m2"], "via2": regions["via2"], "m3": regions["m3"],
        # A MIM's top plate takes its via3 cuts, which also stand over the bottom plate's met3.
        "via3": regions["via3"] - regions["capm"], "plate_via": regions["via3"] & regions["capm"],
        "m4": regions["m4"], "via4": regions["via4"], "m5": regions["m5"], "capm": regions["capm"],
        "licon": regions["licon"],
        # The resistor bodies would join their two ends.
        "poly": regions["poly"] - regions["poly_resistor"],
        "source_drain": regions["diff"] - regions["poly"], "tap": regions["tap"],
    }
    # Registering a region hands it to the extractor, so each gets a copy.
    pieces = {name: region.dup() for name, region in pieces.items()}
    for name, region in pieces.items():
        l2n.register(region, name)
        l2n.connect(region)
    chain = ["li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5"]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(pieces[lower], pieces[upper])
    l2n.connect(pieces["capm"], pieces["plate_via"])
    l2n.connect(pieces["plate_via"], pieces["m4"])
    l2n.connect(pieces["licon"], pieces["li"])
    if through_poly:
        for name in ("poly", "source_drain", "tap"):
            l2n.connect(pieces[name], pieces["licon"])
    for name, shapes in texts.items():
        labels = shapes.dup()
        l2n.register(labels, f"{name}_label")
        l2n.connect(pieces[name], labels)
    l2n.extract_netlist()
    return l2n, pieces


def _squares(polygon, low, high):
    """Squares of a vertical run of poly between two heights, slice by slice."""
    import klayout.db as db
    if high <= low:
        return 0.0
    region = db.Region(polygon)
    box = polygon.bbox()
    heights = sorted({low, high} | {point.y for point in polygon.each_point_hull() if low < point.y < high})
    squares = 0.0
    for bottom, top in zip(heights, heights[1:]):
        width = (region & db.Region(db.Box(box.left, bottom, box.right, top))).area() / (top - bottom)
        squares += (top - bottom) / width
    return squares


def _end(finger_poly, gate, side, device_cuts, regions, metal):
    """The contact of one finger above (side 1) or below (side -1) its channel."""
    import klayout.db as db
    cuts = [cut for cut in (regions["licon"] & db.Region(finger_poly)).each()
            if (cut.bbox().bottom >= gate.top if side > 0 else cut.bbox().top <= gate.bottom)]
    if not cuts:
        return End(0, 0, 0.0, 0.0, False)
    if side > 0:
        neck = _squares(finger_poly, gate.top, min(cut.bbox().bottom for cut in cuts))
    else:
        neck = _squares(finger_poly, max(cut.bbox().top for cut in cuts), gate.bottom)
    cut_region = db.Region(cuts)
    pad = regions["li"].interacting(cut_region)
    mcon = regions["mcon"] & pad
    # Interconnect between the cuts and the mcon above them, from centre to centre.
    local = 0.0
    if not mcon.is_empty():
        distance = (cut_region.bbox().center() - mcon.bbox().center()).length()
        narrowest = min(min(polygon.bbox().width(), polygon.bbox().height()) for polygon in pad.each())
        local = max(0.0, distance - cuts[0].bbox().width()) / narrowest
    # Metal feeds this end if its island reaches anything beyond this device's own gate contacts.
    l2n, pieces = metal
    island = l2n.probe_net(pieces["licon"], cuts[0].bbox().center())
    reached = l2n.shapes_of_net(island, pieces["licon"], True)
    fed = bool(island.name) or not (reached - device_cuts).is_empty() \
        or not l2n.shapes_of_net(island, pieces["capm"], True).is_empty()
    return End(len(cuts), mcon.count(), neck, local, fed)


def measure(gds):
    """Every gate finger of the drawn cell, with its source and drain nets as labelled."""
    import klayout.db as db
    layout, cell, regions, texts = _read(gds)
    dbu = layout.dbu
    full = _connect(cell, dbu, regions, texts, True)
    metal = _connect(cell, dbu, regions, texts, False)
    gates = regions["poly"] & regions["diff"]
    poly = regions["poly"] - regions["poly_resistor"]
    records = []
    for polygon in gates.each():
        gate = polygon.bbox()
        if not polygon.is_box():
            raise ResistanceError(f"gate at {gate} is not a rectangle")
        finger_poly = list(poly.interacting(db.Region(gate)).each())
        if len(finger_poly) != 1:
            raise ResistanceError(f"gate at {gate} lies on {len(finger_poly)} poly shapes")
        finger_poly = finger_poly[0]
        outline = finger_poly.bbox()
        if outline.top <= gate.top and outline.bottom >= gate.bottom:
            raise ResistanceError(f"gate at {gate} does not run vertically")
        l2n, pieces = full
        nets = []
        beside = round(0.01 / dbu)
        for x in (gate.left - beside, gate.right + beside):
            net = l2n.probe_net(pieces["source_drain"], db.Point(x, gate.center().y))
            if net is None:
                raise ResistanceError(f"no diffusion beside the gate at {gate}")
            nets.append(net.name or "")
        records.append((gate, finger_poly, nets))
    # The regions read the layout as they go, so it stays with them.
    return records, regions, metal, layout


def fingers(gds, matches):
    """The fingers of each device that matches(source, drain) names, with their gate contacts."""
    import klayout.db as db
    records, regions, metal, layout = measure(gds)
    dbu = layout.dbu
    devices = {}
    for gate, finger_poly, nets in records:
        name = matches(*nets)
        if name:
            devices.setdefault(name, []).append((gate, finger_poly, nets))
    found = {}
    for name, members in devices.items():
        device_cuts = regions["licon"] & db.Region([finger_poly for _, finger_poly, _ in members])
        found[name] = [Finger(gate.height() * dbu, gate.width() * dbu,
                              tuple(_end(finger_poly, gate, side, device_cuts, regions, metal) for side in (1, -1)),
                              nets[0], nets[1])
                       for gate, finger_poly, nets in members]
    return found


# CHANNEL OF A VARACTOR
def channel_ohms(sizes, where):
    """The channel's series resistance when both of its ends feed it: 1/12 of the kit's device in deep triode.

    The device, with its drawn sizes and junctions, is read at tt and 27 C with the gate at CHANNEL_VTUNE
    and source and drain at CHANNEL_TANK."""
    from kaglo import spice
    missing = [name for name in ("w", "l", "nf", "ad", "as", "pd", "ps") if name not in sizes]
    if missing:
        raise ResistanceError(f"varactor card has no {', '.join(missing)}")
    values = " ".join(f"{name}={sizes[name]:g}" for name in ("ad", "as", "pd", "ps"))
    deck = f"""* varactor channel in triode
{spice.kit_section("tt", "nom")}
.temp 27
VGATE gate 0 {CHANNEL_VTUNE}
VDRAIN drain 0 {CHANNEL_TANK + CHANNEL_STEP}
VSOURCE source 0 {CHANNEL_TANK}
XVARACTOR drain gate source 0 sky130_fd_pr__nfet_01v8 L={sizes["l"]:g} W={sizes["w"]:g} nf={sizes["nf"]:g} {values} nrd=0 nrs=0 sa=0 sb=0 sd=0
.control
op
let triode_ohms = {CHANNEL_STEP} / -i(VDRAIN)
print triode_ohms
.endc
.end
"""
    output = spice.run(deck, Path(where), "varactor_channel", minutes=2)
    for line in output.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == "triode_ohms" and words[1] == "=":
            try:
                ohms = float(words[2])
            except ValueError:
                break
            if math.isfinite(ohms) and ohms > 0:
                return ohms / 12
            break
    raise ResistanceError(f"the triode run gave no resistance; see {Path(where) / 'varactor_channel.log'}")
