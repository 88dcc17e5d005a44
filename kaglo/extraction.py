import argparse
import re
import sys
from pathlib import Path

from kaglo import resistance

# Magic extracts every gate finger as a device of its own. Fingers that share all four nets, the
# model, W and L become one device with nf fingers, which simulates over twice as fast and gave the
# same frequency within 0.06% at tt.
AREAS = ("ad", "as", "pd", "ps")


class ExtractionError(ValueError):
    pass


def _device(words):
    """Nets, model and sizes of a MOS card, with drain and source in a fixed order."""
    drain, gate, source, body, model = words[1:6]
    sizes = {}
    for word in words[6:]:
        if "=" not in word:
            raise ExtractionError(f"card {words[0]} has a stray word {word!r}")
        name, value = word.split("=", 1)
        try:
            sizes[name.lower()] = float(value)
        except ValueError:
            raise ExtractionError(f"card {words[0]} has {name} = {value!r}") from None
    missing = [name for name in ("w", "l", *AREAS) if name not in sizes]
    if missing:
        raise ExtractionError(f"card {words[0]} has no {', '.join(missing)}")
    if set(sizes) - {"w", "l", *AREAS}:
        raise ExtractionError(f"card {words[0]} has sizes {sorted(set(sizes) - {'w', 'l', *AREAS})} that merging would drop")
    # A finger is symmetric, so drain and source may swap with their areas.
    if drain > source:
        drain, source = source, drain
        sizes["ad"], sizes["as"], sizes["pd"], sizes["ps"] = sizes["as"], sizes["ad"], sizes["ps"], sizes["pd"]
    return (drain, gate, source, body, model, sizes["w"], sizes["l"]), sizes


def merge(text):
    lines = text.split("\n")
    if any(line.startswith("+") for line in lines):
        raise ExtractionError("continuation lines are not read")
    kept, groups = [], {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and re.search(r"fet_", words[5]):
            key, sizes = _device(words)
            groups.setdefault(key, []).append(sizes)
        else:
            kept.append(line)
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ExtractionError(f"the netlist holds {len(ends)} subcircuits, not one")
    merged = []
    for index, ((drain, gate, source, body, model, width, length), fingers) in enumerate(groups.items()):
        total = {name: sum(finger[name] for finger in fingers) for name in AREAS}
        merged.append(f"XM{index} {drain} {gate} {source} {body} {model} w={width * len(fingers):.6g} l={length:.6g} "
                      f"nf={len(fingers)} ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")
    return "\n".join(kept[:ends[0]] + merged + kept[ends[0]:])


# COMPUTED RESISTORS
# No model of the kit and no capacitance-only extraction holds the pair's gate resistance or the
# varactors' channel, so they are computed from the drawn layout and put in series, named so that
# benches can read them. Pair devices are known by their drain and source nets, varactors by the
# tank node on both.
PAIR = {"1": ("TANKP", "SRCP"), "2": ("TANKN", "SRCN")}
VARACTORS = {"1": "TANKP", "2": "TANKN"}


def role(source, drain):
    nets = {source.upper(), drain.upper()}
    for index, pair in PAIR.items():
        if nets == set(pair):
            return f"pair{index}"
    for index, tank in VARACTORS.items():
        if nets == {tank}:
            return f"varactor{index}"
    return None


def _described(fingers):
    width, length = fingers[0].width, fingers[0].length
    if any(abs(finger.width - width) > 1e-6 or abs(finger.length - length) > 1e-6 for finger in fingers):
        raise ExtractionError("fingers of one device differ in size")
    fed = {sum(end.fed for end in finger.ends) for finger in fingers}
    cuts = sorted({end.cuts for finger in fingers for end in finger.ends if end.fed})
    ends = " or ".join({1: "one end", 2: "both ends"}[count] for count in sorted(fed))
    return width, length, f"{len(fingers)} fingers of W {width:g} L {length:g} um, fed at {ends}, " \
        f"{'/'.join(map(str, cuts))} poly cut{'s' if cuts != [1] else ''} at each fed end"


def sizes(text):
    """W, L, nf and junctions of each pair device and varactor in a merged netlist, by role."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and re.search(r"fet_", words[5]):
            name = role(words[1], words[3])
            if name:
                values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                try:
                    found[name] = {key.lower(): float(value) for key, value in values.items()}
                except ValueError:
                    raise ExtractionError(f"card {words[0]} has a size that is not a number") from None
    return found


def resistors(gds, where, cards):
    """The computed resistors of a drawn cell, {role: [(name, ohms, note)]}, with the merged cards' sizes by role."""
    try:
        devices = resistance.fingers(gds, role)
    except resistance.ResistanceError as failure:
        raise ExtractionError(f"{gds}: {failure}") from None
    found = {}
    for name, fingers in sorted(devices.items()):
        index = name[-1]
        width, length, described = _described(fingers)
        try:
            gate = resistance.device_ohms(fingers)
            if name.startswith("pair"):
                found[name] = [(f"RGATE{index}", gate, f"pair device gate, {described}")]
            else:
                card = cards.get(name)
                if card is None:
                    raise ExtractionError(f"the merged netlist holds no {name}")
                if abs(card.get("w", 0) - width * len(fingers)) > 1e-3 or card.get("nf") != len(fingers):
                    raise ExtractionError(f"{name}'s card and its {len(fingers)} drawn fingers disagree")
                channel = resistance.channel_ohms(card, where)
                found[name] = [(f"RCHANNEL{index}", channel,
                                f"varactor channel fed from both ends, 1/12 of the kit's device in triode at VTUNE "
                                f"{resistance.CHANNEL_VTUNE:g} V and {resistance.CHANNEL_TANK:g} V on the tank, tt, 27 C"),
                               (f"RPOLY{index}", gate, f"varactor gate, {described}")]
        except resistance.ResistanceError as failure:
            raise ExtractionError(f"{gds}, {name}: {failure}") from None
    return found


CARD = re.compile(r"^(\S+)(\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s+)(\S+)")


def insert(text, found):
    """Puts the computed resistors in series with their devices, which must appear exactly once each."""
    lines = text.split("\n")
    seen, cards = {}, []
    for number, line in enumerate(lines):
        match = CARD.match(line)
        if not match or line[0] not in "Xx" or not re.search(r"fet_", match[11]):
            continue
        name = role(match[3], match[7])
        if name is None:
            continue
        seen[name] = seen.get(name, 0) + 1
        if name not in found:
            raise ExtractionError(f"card {match[1]} is a {name[:-1]} that the layout does not hold")
        drain, gate, source = match[3], match[5], match[7]
        added = []
        for resistor, ohms, note in found[name]:
            if resistor.startswith("RGATE") or resistor.startswith("RPOLY"):
                inner = f"{gate}_{resistor.lower()}"
                added.append((resistor, gate, inner, ohms, note))
                gate = inner
            else:
                inner = f"{drain}_{resistor.lower()}"
                added.append((resistor, drain, inner, ohms, note))
                drain = source = inner
        lines[number] = "".join([match[1], match[2], drain, match[4], gate, match[6], source]) + line[match.end(7):]
        cards += added
    for name in found:
        if seen.get(name, 0) != 1:
            raise ExtractionError(f"the netlist holds {seen.get(name, 0)} cards of {name}, not one")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ExtractionError(f"the netlist holds {len(ends)} subcircuits, not one")
    block = ["* COMPUTED SERIES RESISTANCES, not extracted (kaglo/resistance.py)"]
    for resistor, outer, inner, ohms, note in cards:
        block += [f"* {resistor}: computed, {note}", f"{resistor} {outer} {inner} {ohms:.6g}"]
    return "\n".join(lines[:ends[0]] + block + lines[ends[0]:])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaglo.extraction")
    parser.add_argument("extracted", help="flat netlist that signoff extract wrote")
    parser.add_argument("merged")
    parser.add_argument("--layout", required=True, help="the drawn cell's GDS, for the computed resistors")
    parser.add_argument("--schematic", required=True, help="the cell's xschem netlist")
    parser.add_argument("--computed", required=True, help="the xschem netlist with the computed resistors")
    options = parser.parse_args(arguments)
    try:
        merged = merge(Path(options.extracted).read_text())
        found = resistors(options.layout, Path(options.computed).parent, sizes(merged))
        merged = insert(merged, found)
        computed = insert(Path(options.schematic).read_text(), found)
    except (OSError, ExtractionError) as failure:
        print(f"extraction: {failure}", file=sys.stderr)
        return 1
    for path, text in ((options.merged, merged), (options.computed, computed)):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    for resistors_of_device in found.values():
        for resistor, ohms, _ in resistors_of_device:
            print(f"{resistor} = {ohms:.6g} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
