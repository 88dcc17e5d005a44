import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kaglo import spice

# BENCHES OF EACH BLOCK
# The shortest bench of each block, with the figures and limits of the rows that it stands for. The
# commands simulate the drawn core and tank extracted; the plain decks simulate the schematics.
COMMANDS = {"core_oscillation": ["python3", "-m", "kaglo.bench", "core_oscillation"],
            "tank_resonance": ["python3", "-m", "kaglo.bench", "tank_resonance"]}
DECKS = {"bias": "benches/bias.sp", "buffer": "benches/buffer.sp", "buffer_loop": "benches/buffer_loop.sp",
         "powerdown": "benches/powerdown.sp"}
LIMITS = {"min_vdiff_mv": (250, None), "coverage_pct": (100, None), "duty_pct": (40, 60),
          "phase_margin_deg": (60, None), "current_ua": (None, 2.0)}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
ROOT = spice.ROOT


def crossing_deck(path, at):
    """A plain deck with its typical models and supplies swapped for the crossing's."""
    lines = []
    for line in (ROOT / path).read_text().split("\n"):
        if line.startswith(".lib ") and line.rstrip().endswith(" tt"):
            lines.append(spice.header(at))
        elif line.startswith(".param vdd="):
            continue
        else:
            lines.append(line.replace("../build/", f"{ROOT}/build/").replace("../netlist/", f"{ROOT}/netlist/"))
    text = "\n".join(lines)
    if not re.search(r"^\.temp ", text, re.M):
        raise RuntimeError(f"{path} has no typical .lib line to swap")
    return text


def drawn_cells():
    """The drawn core and tank as the whole macro simulates them: extracted, with their fingers merged."""
    drawn = spice.drawn_netlist()
    if drawn is None:
        raise RuntimeError("no extracted netlist of the drawn cells: run make merged, with KAGLO_VIEW unset")
    return drawn


def run(crossing, bench, drawn):
    at = spice.CROSSINGS[crossing]
    where = ROOT / "build/crossings" / crossing / bench
    where.mkdir(parents=True, exist_ok=True)
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(CORNER=crossing, SPICE_USERINIT_DIR=str(ROOT / "benches/spiceinit"), PYTHONPATH=str(ROOT),
                       SIGNOFF_NETLIST=str(drawn))
    if bench in COMMANDS:
        done = subprocess.run(COMMANDS[bench], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=3600)
    else:
        (where / "deck.sp").write_text(crossing_deck(DECKS[bench], at))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, env=environment, capture_output=True, text=True,
                              timeout=3600)
    output = done.stdout + done.stderr
    (where / "run.log").write_text(output)
    figures = [(name, float(value)) for name, value in FIGURE.findall(done.stdout)]
    failed = done.returncode != 0 or spice.ERRORS.search(output) is not None or not figures
    return crossing, bench, figures, failed


def verdict(figures, failed):
    if failed:
        return "failed to run"
    misses = [f"{name} {value:.4g}" for name, value in figures if name in LIMITS
              and ((LIMITS[name][0] is not None and value < LIMITS[name][0])
                   or (LIMITS[name][1] is not None and value > LIMITS[name][1]))]
    return "missed: " + ", ".join(misses) if misses else "met"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaglo.crossings")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--crossing", action="append", choices=sorted(spice.CROSSINGS))
    parser.add_argument("--bench", action="append", choices=sorted([*COMMANDS, *DECKS]))
    options = parser.parse_args(arguments)
    jobs = [(crossing, bench) for crossing in options.crossing or spice.CROSSINGS
            for bench in options.bench or [*COMMANDS, *DECKS]]
    drawn = drawn_cells()
    with ThreadPoolExecutor(options.workers) as pool:
        results = list(pool.map(lambda job: run(*job, drawn), jobs))
    print("| crossing | process, VDD, VDDRF, temperature, passives | bench | figures | verdict |")
    print("|---|---|---|---|---|")
    for crossing, bench, figures, failed in results:
        at = spice.CROSSINGS[crossing]
        shown = ", ".join(f"{name} {value:.4g}" for name, value in figures)
        print(f"| {crossing} | {at.process}, {at.vdd} V, {at.vddrf} V, {at.temp:g} C, {at.passives} | {bench} | "
              f"{shown} | {verdict(figures, failed)} |")
    return 1 if any(failed for *_, failed in results) else 0


if __name__ == "__main__":
    sys.exit(main())
