import argparse
import hashlib
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from kaglo import bench, measure, phase_noise, raw, spice

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMITS = spice.ROOT / "signoff/kaglo.limits.toml"
PROJECT_ROWS = spice.ROOT / "signoff/kaglo.toml"

# Printed figures are rounded to four or five digits, so the recomputed estimate may differ by a few hundredths.
ESTIMATE_TOLERANCE_DB = 0.1
SETTLING_TOLERANCE = 0.005

# FIGURE SIZE
# 8 x 5 inches at 100 dpi gives 800 x 500 pixels.
INCHES = (8, 5)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
BENCH_LINE = re.compile(r"^bench (\w+) at (\w+): (\w+), VDD (\S+) V, VDDRF (\S+) V, (\S+) C, transistors$")
TABLE_START = re.compile(r"^bank\s+\d+:")
TABLE_LINE = re.compile(r"^bank\s+(\d+): ([\d. ]+) GHz, ([\d. ]+) mV at VTUNE ([\d. ]+)$")
VIEW_LINE = re.compile(r"^core and tank: (\w+)$")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", re.I | re.M | re.S)
CAPACITOR_CARD = re.compile(r"^\s*C\S*\s", re.I | re.M)


class PlotError(ValueError):
    pass


# RUN FOLDER
def run_name(run):
    """The configuration that made the run, and the start of its report's digest to tell runs apart."""
    path = Path(run) / "report.json"
    try:
        data = path.read_bytes()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    try:
        name = json.loads(data)["name"]
    except (ValueError, KeyError, TypeError):
        raise PlotError(f"{path} holds no configuration name") from None
    return f"sign-off run of signoff/{name}.toml, report {hashlib.sha256(data).hexdigest()[:8]}"


def bench_folder(run, name, corner):
    path = Path(run) / "spec" / name / corner
    if not path.is_dir():
        raise PlotError(f"the run has no folder {path}")
    return path


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


# PRINTED FIGURES
def printed(text, source):
    """Every "name = number" line, in order; a name printed twice keeps both values."""
    figures = {}
    for line in text.split("\n"):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise PlotError(f"{source} prints {name} as {word!r}, not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{source} prints {name} as {word!r}")
        figures.setdefault(name, []).append(value)
    return figures


def one(figures, name, source):
    values = figures.get(name)
    if not values:
        raise PlotError(f"{source} prints no {name}")
    if len(values) > 1:
        raise PlotError(f"{source} prints {name} {len(values)} times")
    return values[0]


def conditions(text, source):
    """Bench, corner, process, supplies and temperature from the bench's first line."""
    for line in text.split("\n"):
        match = BENCH_LINE.match(line.strip())
        if match:
            name, corner, process, vdd, vddrf, temperature = match.groups()
            try:
                return {"bench": name, "corner": corner, "process": process, "vdd": float(vdd),
                        "vddrf": float(vddrf), "temperature": float(temperature)}
            except ValueError:
                raise PlotError(f"{source} has a garbled bench line: {line.strip()!r}") from None
    raise PlotError(f"{source} has no bench line")


def bench_log(run, name, corner):
    """The bench's printed text at one corner, refused if its first line names another bench or corner."""
    source = bench_folder(run, name, corner) / "command.log"
    text = read_text(source)
    at = conditions(text, source)
    if (at["bench"], at["corner"]) != (name, corner):
        raise PlotError(f"{source} is the {at['bench']} bench at {at['corner']}, not {name} at {corner}")
    return text, source, at


def tuning_table(text, source):
    """The tuning bench's table: VTUNE points and each bank code's frequencies in GHz."""
    points, table = None, {}
    for line in text.split("\n"):
        line = line.strip()
        if not TABLE_START.match(line):
            continue
        match = TABLE_LINE.match(line)
        if not match:
            raise PlotError(f"{source} has a garbled table line: {line!r}")
        code = int(match[1])
        try:
            frequencies = [float(word) for word in match[2].split()]
            amplitudes = [float(word) for word in match[3].split()]
            vtune = [float(word) for word in match[4].split()]
        except ValueError:
            raise PlotError(f"{source} has a garbled table line: {line!r}") from None
        if not len(frequencies) == len(amplitudes) == len(vtune) >= 2:
            raise PlotError(f"{source} gives bank {code} {len(frequencies)} frequencies, {len(amplitudes)} "
                            f"amplitudes and {len(vtune)} VTUNE points")
        if points is None:
            points = vtune
        elif vtune != points:
            raise PlotError(f"{source} gives bank {code} other VTUNE points than bank 0")
        if code in table:
            raise PlotError(f"{source} prints bank {code} twice")
        table[code] = frequencies
    if sorted(table) != list(range(16)):
        missing = sorted(set(range(16)) - set(table))
        raise PlotError(f"{source} has no table line for bank {', '.join(map(str, missing)) or 'codes 0 to 15'}")
    return points, table


def view(folder):
    """extracted or schematic, from the drawn cells in the deck's cells.spice and the bench's own line."""
    text = read_text(Path(folder) / "cells.spice")
    bodies = {name.lower(): body for name, body in SUBCIRCUIT.findall(text)}
    missing = [name for name in spice.DRAWN if name not in bodies]
    if missing:
        raise PlotError(f"{folder}/cells.spice holds no {', '.join(missing)}")
    drawn = {name for name in spice.DRAWN if CAPACITOR_CARD.search(bodies[name])}
    found = "extracted" if drawn == set(spice.DRAWN) else "schematic" if not drawn else "mixed"
    if found == "mixed":
        raise PlotError(f"{folder}/cells.spice holds only {', '.join(sorted(drawn))} extracted")
    log = Path(folder) / "command.log"
    for line in read_text(log).split("\n"):
        match = VIEW_LINE.match(line.strip())
        if match and match[1] != found:
            raise PlotError(f"{log} says {match[1]}, but {folder}/cells.spice holds the {found} cells")
    return found


def limit(row, key, path=LIMITS):
    try:
        rows = tomllib.loads(read_text(path))["spec"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"{path} does not read: {error}") from None
    for entry in rows:
        if entry.get("name") == row and key in entry:
            return float(entry[key])
    raise PlotError(f"{path} has no {key} for {row}")


# TUNING
def tuning_data(run):
    corners = {}
    for corner in CORNERS:
        text, source, _ = bench_log(run, "tuning", corner)
        points, table = tuning_table(text, source)
        corners[corner] = {"vtune": points, "table": table, "view": view(source.parent)}
    return corners


def mid_range_slopes(points, table):
    """Each code's mean df/dVTUNE across the mid-range, which spans the hold point, in MHz/V."""
    low, high = bench.MID_RANGE
    if low not in points or high not in points:
        raise PlotError(f"the tuning table has no point at {low:g} or {high:g} V")
    first, last = points.index(low), points.index(high)
    return {code: (values[last] - values[first]) * 1e3 / (high - low) for code, values in table.items()}


def codes_out_of_order(points, table, vtune=bench.HOLD_VTUNE):
    """Codes whose frequency at vtune is not below that of the code under them."""
    if vtune not in points:
        raise PlotError(f"the tuning table has no point at {vtune:g} V")
    at = points.index(vtune)
    return [code for code in sorted(table)[1:] if table[code][at] >= table[code - 1][at]]


# WAKE-UP
def wake_cases(run):
    """tt at bank 8, and the corner and bank of the longest printed wake-up time if that is elsewhere,
    each as (corner, bank, printed time in ns)."""
    times = {}
    for corner in CORNERS:
        text, source, _ = bench_log(run, "wake", corner)
        figures = printed(text, source)
        worst = one(figures, "time_ns", source)
        banks = {int(name[len("time_bank"):-len("_ns")]): one(figures, name, source)
                 for name in figures if re.fullmatch(r"time_bank\d+_ns", name)}
        if 8 not in banks:
            raise PlotError(f"{source} prints no time_bank8_ns")
        if not math.isclose(worst, max(banks.values())):
            raise PlotError(f"{source} prints time_ns {worst:g}, not the longest of its banks")
        times[corner] = banks
    corner = max(CORNERS, key=lambda name: max(times[name].values()))
    bank = max(times[corner], key=times[corner].get)
    cases = [("tt", 8, times["tt"][8])]
    if (corner, bank) != ("tt", 8):
        cases.append((corner, bank, times[corner][bank]))
    return cases


def wake_data(run):
    return [wake_case(run, corner, bank, time_ns) for corner, bank, time_ns in wake_cases(run)]


def wake_case(run, corner, bank, time_ns):
    """The saved waveforms from PD release, with the printed settling time checked against them."""
    folder = bench_folder(run, "wake", corner)
    data = raw.read(folder / f"wake{bank}" / "run.raw")
    for name in (*bench.TANK, "v(out)"):
        if name not in data:
            raise PlotError(f"{folder}/wake{bank}/run.raw holds no {name}")
    t = np.real(data["time"])
    tank = np.real(data[bench.TANK[0]]) - np.real(data[bench.TANK[1]])
    release = bench.RELEASE + bench.EDGE / 2
    try:
        settled = measure.settling_time(t, tank, release) * 1e9
    except measure.MeasureError as error:
        raise PlotError(f"{folder}/wake{bank}/run.raw: {error}") from None
    if abs(settled - time_ns) > SETTLING_TOLERANCE * time_ns:
        raise PlotError(f"{folder}/wake{bank}/run.raw settles at {settled:.4g} ns, the bench printed {time_ns:g} ns")
    after = t >= release
    return {"corner": corner, "bank": bank, "time_ns": time_ns, "view": view(folder),
            "time": (t[after] - release) * 1e9, "tank": tank[after], "out": np.real(data["v(out)"])[after]}


# PHASE NOISE
def spectra(folder):
    """The budget's noise densities over offset that the bench wrote: one pair device's gate-referred noise
    and the gates' common-mode noise, in V/rtHz."""
    path = Path(folder) / "budget" / "spectra.csv"
    lines = [line for line in read_text(path).split("\n") if line.strip()]
    if not lines or lines[0].strip() != ",".join(bench.SPECTRA_COLUMNS):
        raise PlotError(f"{path} does not start with the columns {', '.join(bench.SPECTRA_COLUMNS)}")
    words = [line.split(",") for line in lines[1:]]
    if len(words) < 3 or any(len(row) != len(bench.SPECTRA_COLUMNS) for row in words):
        raise PlotError(f"{path} holds {len(words)} rows, not three or more of {len(bench.SPECTRA_COLUMNS)} values")
    try:
        rows = np.array([[float(word) for word in row] for row in words])
    except ValueError:
        raise PlotError(f"{path} holds a garbled value") from None
    if not np.all(np.isfinite(rows)) or np.any(rows <= 0) or np.any(np.diff(rows[:, 0]) <= 0):
        raise PlotError(f"{path} holds a value that is not positive and finite, or offsets that do not rise")
    if not rows[0, 0] <= bench.OFFSET <= rows[-1, 0]:
        raise PlotError(f"{path} does not reach {bench.OFFSET:g} Hz")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def crossover(offsets, rising, falling):
    """Highest offset at which the first line still lies above the second, interpolated in log offset;
    None if it lies above everywhere or nowhere."""
    difference = np.asarray(rising) - np.asarray(falling)
    above = np.flatnonzero(difference[:-1] >= 0)
    above = above[difference[above + 1] < 0]
    if len(above) == 0:
        return None
    i = above[-1]
    share = difference[i] / (difference[i] - difference[i + 1])
    return float(10 ** (math.log10(offsets[i]) + share * (math.log10(offsets[i + 1]) - math.log10(offsets[i]))))


def noise_data(run):
    """Each term of the budget over offset, from the printed figures and the spectra that the bench wrote,
    each checked against its printed value at 1 MHz."""
    corners = {}
    for corner in CORNERS:
        text, source, at = bench_log(run, "phase_noise", corner)
        figures = printed(text, source)
        value = one(figures, "estimate_dbc_hz", source)
        inputs = {"resistance": one(figures, "tank_resistance_ohm", source),
                  "amplitude": one(figures, "amplitude_mv", source) * 1e-3,
                  "current": one(figures, "core_current_ma", source) * 1e-3,
                  "gamma": one(figures, "gamma", source),
                  "frequency": one(figures, "freq_ghz", source) * 1e9,
                  "quality": one(figures, "loaded_q", source),
                  "temperature": at["temperature"] + 273.15}
        sensitivity = one(figures, "bias_sensitivity_mhz_v", source) * 1e6
        offsets, pair, common_mode = spectra(source.parent)
        try:
            again = phase_noise.estimate_dbc_hz(**inputs, offset=bench.OFFSET)
            lines = {"equation 4": np.array([phase_noise.estimate_dbc_hz(**inputs, offset=offset) for offset in offsets]),
                     "gate bias FM": np.array([phase_noise.fm_noise_dbc_hz(sensitivity, density, offset)
                                               for offset, density in zip(offsets, common_mode)]),
                     "pair flicker FM": np.array([phase_noise.pair_flicker_fm_dbc_hz(sensitivity, [density, density], offset)
                                                  for offset, density in zip(offsets, pair)])}
        except ValueError as error:
            raise PlotError(f"{source}: {error}") from None
        lines["budget"] = 10 * np.log10(sum(10 ** (line / 10) for line in lines.values()))
        if abs(again - value) > ESTIMATE_TOLERANCE_DB:
            raise PlotError(f"{source} prints {value:g} dBc/Hz, its printed inputs give {again:.2f} dBc/Hz")
        at_offset = {name: float(np.interp(math.log(bench.OFFSET), np.log(offsets), line)) for name, line in lines.items()}
        levels = {"equation 4": value, "gate bias FM": one(figures, "bias_fm_dbc_hz", source),
                  "pair flicker FM": one(figures, "pair_flicker_fm_dbc_hz", source),
                  "budget": one(figures, "budget_dbc_hz", source)}
        for name, figure_name in (("gate bias FM", "bias_fm_dbc_hz"), ("pair flicker FM", "pair_flicker_fm_dbc_hz")):
            if abs(at_offset[name] - levels[name]) > ESTIMATE_TOLERANCE_DB:
                raise PlotError(f"{source} prints {figure_name} {levels[name]:g} dBc/Hz, the spectra in "
                                f"{source.parent}/budget give {at_offset[name]:.2f} dBc/Hz at 1 MHz")
        summed = phase_noise.power_sum_dbc_hz(levels["equation 4"], levels["gate bias FM"], levels["pair flicker FM"])
        if abs(summed - levels["budget"]) > ESTIMATE_TOLERANCE_DB:
            raise PlotError(f"{source} prints budget_dbc_hz {levels['budget']:g}, its three terms give {summed:.2f} dBc/Hz")
        corners[corner] = {"levels": levels, "offsets": offsets, "lines": lines, "view": view(source.parent),
                           "bank": int(one(figures, "bank_code", source)), "frequency": inputs["frequency"],
                           "flicker_corner_mhz": one(figures, "flicker_corner_mhz", source),
                           "takeover": crossover(offsets, lines["pair flicker FM"], lines["equation 4"])}
    return corners


# DRAWING
def figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot.subplots(rows, columns, figsize=INCHES, dpi=DPI, layout="constrained", **options)


CAPTION_WIDTH = 150


def save(shape, path, title, caption):
    import matplotlib.pyplot as pyplot
    shape.suptitle(title, fontsize=11)
    # Long captions wrap, so that none runs off the picture.
    wrapped = "\n".join(textwrap.fill(line, CAPTION_WIDTH) for line in caption.split("\n"))
    shape.supxlabel(wrapped, fontsize=7.5, color="0.3", x=0.01, ha="left")
    path.parent.mkdir(parents=True, exist_ok=True)
    shape.savefig(path, dpi=DPI, metadata={"Description": "Made by kaglo/plots.py (make plots). " + caption.replace("\n", " ")})
    pyplot.close(shape)


def draw_tuning(corners, name, path):
    import matplotlib.pyplot as pyplot
    shape, axes = figure(1, len(corners), sharey=True)
    colours = pyplot.get_cmap("viridis")
    for axis, (corner, data) in zip(axes, corners.items()):
        axis.axhspan(bench.BAND[0] / 1e9, bench.BAND[1] / 1e9, color="tab:orange", alpha=0.25, lw=0,
                     label="2.400 to 2.4835 GHz")
        axis.axvspan(*bench.MID_RANGE, color="0.85", lw=0, label="mid-range VTUNE")
        for code, frequencies in sorted(data["table"].items()):
            axis.plot(data["vtune"], frequencies, color=colours(code / 15), lw=1.2, marker=".", ms=4, antialiased=False)
        axis.set_title(f"{corner}, {data['view']}", fontsize=9)
        axis.set_xlabel("VTUNE (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(loc="lower left", fontsize=7)
    scale = pyplot.cm.ScalarMappable(cmap=colours, norm=pyplot.Normalize(0, 15))
    shape.colorbar(scale, ax=axes, label="bank code", ticks=[0, 4, 8, 12, 15], fraction=0.03)
    views = sorted({data["view"] for data in corners.values()})
    save(shape, path, f"KAGLO tuning after trim, 16 bank codes ({', '.join(views)})",
         f"{name}, tuning bench at {', '.join(corners)}; frequencies as the bench printed them")


def draw_wake(cases, name, path):
    shape, axes = figure(2, len(cases), sharex=True, squeeze=False)
    for column, case in enumerate(cases):
        top, bottom = axes[0][column], axes[1][column]
        top.plot(case["time"], case["tank"], lw=0.3, color="tab:blue")
        bottom.plot(case["time"], case["out"], lw=0.3, color="tab:green")
        for axis in (top, bottom):
            axis.axvline(case["time_ns"], color="tab:red", lw=1)
            axis.grid(alpha=0.3)
        top.text(case["time_ns"] + 5, 0.5, f"settled\n{case['time_ns']:g} ns", color="tab:red", fontsize=8,
                 va="center", transform=top.get_xaxis_transform(), bbox={"facecolor": "white", "edgecolor": "none"})
        top.set_title(f"{case['corner']}, bank {case['bank']}, {case['view']}", fontsize=9)
        bottom.set_xlabel("time from PD release (ns)")
    axes[0][0].set_ylabel("TANKP - TANKN (V)")
    axes[1][0].set_ylabel("OUT (V)")
    corners = ", ".join(f"{case['corner']} bank {case['bank']}" for case in cases)
    views = sorted({case["view"] for case in cases})
    save(shape, path, f"KAGLO wake-up after trim, VTUNE {bench.HOLD_VTUNE} V ({', '.join(views)})",
         f"{name}, wake bench at {corners};\nsettled: amplitude within 10% and frequency within 0.5% of final")


TERMS = {"equation 4": ("o", "-", 0.9), "gate bias FM": ("s", "-.", 0.9), "pair flicker FM": ("^", "--", 0.9),
         "budget": ("D", "-", 2.0)}


def draw_noise(corners, name, path):
    specification, stretch = limit("phase_noise", "max"), limit("phase_noise_stretch", "max")
    budget_row = limit("phase_noise_budget", "max", PROJECT_ROWS)
    budget_stretch = limit("phase_noise_budget_stretch", "max", PROJECT_ROWS)
    shape, (left, right) = figure(1, 2, width_ratios=[1, 2])
    for index, (corner, data) in enumerate(corners.items()):
        # Each term and the budget side by side at each corner
        for place, (term, (marker, style, width)) in zip(np.linspace(-0.3, 0.3, len(TERMS)) + index, TERMS.items()):
            level = data["levels"][term]
            left.plot(place, level, marker, color=COLOURS[corner], ms=5, label=term if index == 0 else None,
                      markerfacecolor="white" if term != "budget" else COLOURS[corner])
            left.annotate(f"{level:.1f}", (place, level), textcoords="offset points", xytext=(0, 6), ha="center",
                          fontsize=6)
            right.semilogx(data["offsets"], data["lines"][term], color=COLOURS[corner], ls=style, lw=width)
        if data["takeover"]:
            level = float(np.interp(math.log(data["takeover"]), np.log(data["offsets"]), data["lines"]["equation 4"]))
            right.plot(data["takeover"], level, "x", color=COLOURS[corner], ms=8, mew=1.5)
    left.axhline(specification, color="tab:red", lw=1, ls="--",
                 label=f"specification and budget row, {specification:g}" if budget_row == specification
                 else f"specification, {specification:g}")
    left.axhline(stretch, color="tab:orange", lw=1, ls=":",
                 label=f"stretch rows, {stretch:g}" if budget_stretch == stretch else f"stretch, {stretch:g}")
    right.plot(bench.OFFSET, specification, "v", color="tab:red", label=f"specification, {specification:g} at 1 MHz")
    right.plot(bench.OFFSET, stretch, "v", color="tab:orange", label=f"stretch, {stretch:g} at 1 MHz")
    for term, (_, style, width) in TERMS.items():
        right.plot([], [], color="0.3", ls=style, lw=width, label=term)
    for corner in corners:
        right.plot([], [], color=COLOURS[corner], lw=4, label=corner)
    right.plot([], [], "x", color="0.3", label="pair flicker FM meets equation 4")
    for axis in (left, right):
        axis.grid(alpha=0.3, which="both")
    left.set_xticks(range(len(corners)), [f"{corner}\nbank {data['bank']}" for corner, data in corners.items()],
                    fontsize=7.5)
    left.set_xlim(-0.5, len(corners) - 0.5)
    lowest = min(min(data["levels"].values()) for data in corners.values())
    left.set_ylim(min(lowest, stretch) - 9, specification + 3)
    left.set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    left.set_title("budget terms at 1 MHz", fontsize=9)
    left.legend(fontsize=6, loc="lower center", ncols=2)
    right.set_xlabel("offset (Hz)")
    right.set_ylabel("phase noise (dBc/Hz)")
    right.set_title("each term over offset: equation 4 $1/f^2$, pair flicker FM $1/f^3$", fontsize=9)
    highest = max(float(np.max(line)) for data in corners.values() for line in data["lines"].values())
    right.set_ylim(top=highest + 20)
    right.legend(fontsize=6.5, loc="upper right", ncols=3)
    views = sorted({data["view"] for data in corners.values()})
    codes = ", ".join(f"{corner} bank {data['bank']} at {data['frequency'] / 1e9:.4g} GHz" for corner, data in corners.items())
    save(shape, path, f"KAGLO phase-noise budget after trim, bank code nearest 2.44 GHz ({', '.join(views)})",
         f"{name}, phase_noise bench at {codes}.\nEstimates: equation 4 from the printed inputs, the FM terms from "
         "the bench's .noise spectra at rest and the printed gate-level sensitivity.")


# COMMAND LINE
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaglo.plots")
    parser.add_argument("run", help="sign-off run folder of signoff/kaglo.toml, such as build/signoff/kaglo")
    parser.add_argument("out", help="folder for the PNGs")
    parser.add_argument("--name", help="the run's name in the captions, such as the revision that made it")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    try:
        name = run_name(options.run)
        if options.name:
            name = f"{name.split(', report')[0]} of {options.name}"
        tuning = tuning_data(options.run)
        for corner, data in tuning.items():
            slopes = mid_range_slopes(data["vtune"], data["table"])
            shallow = min(slopes, key=lambda code: abs(slopes[code]))
            steep = max(slopes, key=lambda code: abs(slopes[code]))
            disorder = codes_out_of_order(data["vtune"], data["table"])
            print(f"{corner}: mid-range slope {slopes[shallow]:.4g} MHz/V at bank {shallow} to {slopes[steep]:.4g} "
                  f"MHz/V at bank {steep}; codes above the code under them at {bench.HOLD_VTUNE} V: "
                  f"{', '.join(map(str, disorder)) or 'none'}")
        noise = noise_data(options.run)
        for corner, data in noise.items():
            takeover = f"{data['takeover'] / 1e6:.3g} MHz" if data["takeover"] else "not between the plotted offsets"
            print(f"{corner}: bank {data['bank']}, budget {data['levels']['budget']:.4g} dBc/Hz at 1 MHz; the pair's "
                  f"flicker FM lies above equation 4 up to {takeover}")
        plots = [(draw_tuning, tuning, out / "tuning.png"),
                 (draw_wake, wake_data(options.run), out / "wake_up.png"),
                 (draw_noise, noise, out / "phase_noise.png")]
        for draw, data, path in plots:
            draw(data, name, path)
            print(f"wrote {path}")
    except (PlotError, raw.RawError) as failure:
        print(f"plots failed: {failure}", file=sys.stderr)
        return 1
    except ModuleNotFoundError as failure:
        print(f"plots failed: {failure}; install it with python3 -m pip install matplotlib", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
