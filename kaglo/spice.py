import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CELLS = ["kaglo_core", "kaglo_tank", "kaglo_bias", "kaglo_buffer", "kaglo_dummy"]
DRAWN = ["kaglo_core", "kaglo_tank"]
# Series resistances that kaglo/extraction.py computes from each drawn cell's layout, in the merged
# card and in the copy of the schematic under build/computed.
COMPUTED = ROOT / "build/computed"
COMPUTED_RESISTORS = {"kaglo_core": ("RGATE1", "RGATE2"), "kaglo_tank": ("RCHANNEL1", "RPOLY1", "RCHANNEL2", "RPOLY2")}
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                    r"unable to open|undefined parameter|no such vector|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddrf: float
    temp: float
    passives: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 0.50, 27, "nom"),
    "ss_cold": Corner("ss_cold", "ss", 1.62, 0.45, 0, "high"),
    "ff_hot": Corner("ff_hot", "ff", 1.98, 0.55, 70, "low"),
}


# CROSSINGS
# Run once by hand, outside CI: slow and cold at both ends of each supply, fast and hot and slow and hot
# at the low ends, and passives against transistors.
CROSSINGS = {
    "ss_cold_high": Corner("ss_cold_high", "ss", 1.98, 0.55, 0, "high"),
    "ss_cold_rf_high": Corner("ss_cold_rf_high", "ss", 1.62, 0.55, 0, "high"),
    "ss_cold_vdd_high": Corner("ss_cold_vdd_high", "ss", 1.98, 0.45, 0, "high"),
    "ff_hot_low": Corner("ff_hot_low", "ff", 1.62, 0.45, 70, "low"),
    "ss_hot_low": Corner("ss_hot_low", "ss", 1.62, 0.45, 70, "high"),
    "ss_cold_passives_low": Corner("ss_cold_passives_low", "ss", 1.62, 0.45, 0, "low"),
    "ff_hot_passives_high": Corner("ff_hot_passives_high", "ff", 1.98, 0.55, 70, "high"),
}


def corner():
    """The corner of this run: sign-off's when it runs the bench, else CORNER from the environment."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")
    name = {"ss": "ss_cold", "ff": "ff_hot"}.get(name, name)
    if name not in CORNERS and name not in CROSSINGS:
        raise SimulationError(f"unknown corner {name}")
    known = CORNERS.get(name) or CROSSINGS[name]
    if "SIGNOFF_VDD" in os.environ:
        return Corner(name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_VDDRF"]), float(os.environ["SIGNOFF_TEMP"]), known.passives)
    return known


def kit_section(name, passives):
    """The kit's section with its passive corner swapped, as the kit pairs passive corners with tt only."""
    text = KIT_LIBRARY.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if line.startswith(".include "):
            path = KIT_LIBRARY.parent / words[1].strip("\"'")
            lines.append(f'.include "{path}"')
        elif line.startswith(".lib "):
            lines.append(f'.lib "{KIT_LIBRARY.parent / words[1].strip(chr(34) + chr(39))}" {words[2]}')
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)
    if passives != "nom":
        side = {"high": "high", "low": "low"}[passives]
        text = text.replace("res_nom", f"res_{side}").replace("cap_nom", f"cap_{side}")
        text = text.replace("res_typical__cap_typical", f"res_{side}__cap_{side}")
    return text


def header(at):
    """Models, supplies and temperature: sign-off's header when it runs the bench, else the kit's section."""
    if "SIGNOFF_HEADER" in os.environ:
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    return (kit_section(at.process, at.passives) + f"\n.option seed=1\n.temp {at.temp}\n"
            f".param vdd={at.vdd} vddrf={at.vddrf}\n")


def _signoff_cells():
    """The leaf cells in sign-off's netlist, each with its body."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    bodies = re.findall(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.I | re.M | re.S)
    return {name.lower(): body for name, body in bodies if name.lower() in CELLS}


def drawn_netlist():
    """Outside sign-off, the drawn cells as the whole macro signs them off, unless KAGLO_VIEW is schematic."""
    if os.environ.get("KAGLO_VIEW", "drawn") == "schematic":
        return None
    paths = [ROOT / "build/merged" / f"{name}.spice" for name in DRAWN]
    if not all(path.exists() for path in paths):
        return None
    combined = ROOT / "build/merged/drawn.spice"
    text = "".join(path.read_text() + "\n" for path in paths)
    if not combined.exists() or combined.read_text() != text:
        # Parallel hand runs may read it, so it is replaced whole.
        partial = combined.with_suffix(f".{os.getpid()}")
        partial.write_text(text)
        partial.replace(combined)
    return combined


def _netlist():
    """Sign-off's netlist, or for a hand run the drawn cells when make merged has built them."""
    if "SIGNOFF_NETLIST" not in os.environ:
        drawn = drawn_netlist()
        if drawn:
            os.environ["SIGNOFF_NETLIST"] = str(drawn)
    return os.environ.get("SIGNOFF_NETLIST")


def holds_resistors(name, body):
    return all(re.search(rf"^{resistor}\s", body, re.I | re.M) for resistor in COMPUTED_RESISTORS.get(name, ()))


def _without(path, names):
    """A copy of sign-off's netlist without the named cells, in the run folder."""
    text = path.read_text()
    for name in names:
        text = re.sub(rf"^\.subckt\s+{name}\b.*?^\.ends[^\n]*\n?", "", text, flags=re.I | re.M | re.S)
    copy = Path(os.environ.get("SIGNOFF_DIR", COMPUTED)) / f"netlist_without_drawn.{os.getpid()}.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    return copy


def cells():
    """The leaf cells: those in sign-off's netlist when it runs the bench, the rest from xschem.

    The drawn cells always carry their computed resistors: as schematics they come from build/computed,
    and an extraction without them fails."""
    text, given = "", {}
    if _netlist():
        path, given = Path(os.environ["SIGNOFF_NETLIST"]), _signoff_cells()
        plain = [name for name in DRAWN if name in given and not holds_resistors(name, given[name])]
        for name in plain:
            if re.search(r"^\s*C\S*\s", given[name], re.I | re.M):
                raise SimulationError(f"sign-off's extracted {name} holds no {', '.join(COMPUTED_RESISTORS[name])}: "
                                      f"give its configuration build/merged/{name}.spice as extracted")
        if plain:
            path = _without(path, plain)
            given = {name: body for name, body in given.items() if name not in plain}
        text = f'.include "{path}"\n'
    rest = [name for name in CELLS if name not in given]
    paths = [(COMPUTED if name in DRAWN else ROOT / "build/xschem") / f"{name}.spice" for name in rest]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.exists()]
    if missing:
        raise SimulationError(f"no netlist {', '.join(missing)}: run make netlist merged")
    for name, path in zip(rest, paths):
        if not holds_resistors(name, path.read_text()):
            raise SimulationError(f"{path} holds no {', '.join(COMPUTED_RESISTORS[name])}: run make merged")
    return text + "".join(f'.include "{path}"\n' for path in paths)


def extracted():
    """Cells that sign-off gives as extracted layouts, known by their plain parasitic capacitor cards."""
    if not _netlist():
        return set()
    return {name for name, body in _signoff_cells().items() if re.search(r"^\s*C\S*\s", body, re.I | re.M)}


def require_extracted(names):
    """Under sign-off, a bench whose rows are judged on the drawn cells fails without their extraction."""
    if "SIGNOFF_DIR" not in os.environ and not _netlist():
        return "schematic"
    missing = sorted(set(names) - extracted())
    if missing:
        raise SimulationError(f"sign-off's netlist holds no extracted {', '.join(missing)}")
    return "extracted"


def macro():
    return f'.include "{ROOT}/netlist/kaglo.spice"\n'


def folder(name):
    """The run folder: sign-off's when it runs the bench, else one under build/runs."""
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/runs" / corner().name
    path = base / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(deck, where, name, minutes=20):
    """Run one deck in batch mode; any ngspice error, time-out or missing raw file raises."""
    deck_path = where / f"{name}.sp"
    log = where / f"{name}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ)
    environment.setdefault("SPICE_USERINIT_DIR", str(ROOT / "benches/spiceinit"))
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=where, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran over {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    problems = ERRORS.findall(done.stdout + done.stderr)
    if done.returncode != 0 or problems:
        raise SimulationError(f"{name} failed ({done.returncode}): {problems[:3]}; see {log}")
    return done.stdout
