import argparse
import re
import sys
from pathlib import Path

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


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaglo.extraction")
    parser.add_argument("extracted", help="flat netlist that signoff extract wrote")
    parser.add_argument("merged")
    options = parser.parse_args(arguments)
    try:
        text = merge(Path(options.extracted).read_text())
    except (OSError, ExtractionError) as failure:
        print(f"extraction: {failure}", file=sys.stderr)
        return 1
    Path(options.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(options.merged).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
