import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CELLS = ["kaglo_core", "kaglo_tank", "kaglo_bias", "kaglo_buffer"]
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


def corner():
    """The corner of this run: sign-off's when it runs the bench, else CORNER from the environment."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")
    name = {"ss": "ss_cold", "ff": "ff_hot"}.get(name, name)
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name}")
    known = CORNERS[name]
    if "SIGNOFF_VDD" in os.environ:
        return Corner(name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_VDDRF"]), float(os.environ["SIGNOFF_TEMP"]), known.passives)
    return known


def _kit_section(name, passives):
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
    return (_kit_section(at.process, at.passives) + f"\n.option seed=1\n.temp {at.temp}\n"
            f".param vdd={at.vdd} vddrf={at.vddrf}\n")


def cells():
    """The leaf cells: sign-off's netlist when it runs the bench, else the xschem netlists."""
    if "SIGNOFF_NETLIST" in os.environ:
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    missing = [name for name in CELLS if not (ROOT / "build/xschem" / f"{name}.spice").exists()]
    if missing:
        raise SimulationError(f"no netlist for {', '.join(missing)}: run make netlist")
    return "".join(f'.include "{ROOT}/build/xschem/{name}.spice"\n' for name in CELLS)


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
