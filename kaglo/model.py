import argparse
import concurrent.futures
import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from kaglo import bench, measure, raw, spice, trim

# MODEL
SOURCE = spice.ROOT / "model/kaglo_vco.va"
MODULE = "kaglo_vco"
CODES = 16
DIVIDE = 32
PORTS = ("vtune", "bank0", "bank1", "bank2", "bank3", "outp", "outn", "div", "freq")

# KVCO STEPS
# Each table point is followed by a small VTUNE step towards the middle of the range, read after the
# loop filter's shunt capacitor has settled (0.2 ns time constant).
TUNE_STEP = 0.05
STEP_SETTLE = 1.5e-9
STEP_WINDOW = 4e-9

# CHECK POINT
# Bank 8 at 0.75 V lies midway between two table points, where the interpolation is weakest.
CHECK = (8, 0.75)
CHUNKS = 4  # runs side by side, four bank codes each
CHECK_WINDOW = 10e-9

# BANK SWITCH RAIL
# The bank switches' gates are driven from this rail, which droops as the codes switch.
RAIL = "v(xdut.xtank.rail)"

# SETTLING
# A window whose frequency moves faster than this (Hz/s) is listed as unsettled: over the 5.5 ns from a
# point to its step it would move KVCO by about 10 MHz/V.
DRIFT_LIMIT = 0.1e15

# MODEL RUN
MODEL_START = 5e-9
MODEL_STOP = 35e-9


class ModelError(RuntimeError):
    pass


class Window(NamedTuple):
    start: float
    stop: float
    code: int
    vtune: float
    role: str  # point, step or check


@dataclasses.dataclass
class Tables:
    """Frequency (Hz), KVCO (Hz/V) and differential peak amplitude (V), each bank code by VTUNE point.

    checks holds the (frequency, amplitude) measured at each (code, vtune) off the grid that was asked for,
    and drift says how far the frequency moved inside the windows."""
    frequency: np.ndarray
    kvco: np.ndarray
    amplitude: np.ndarray
    vtune: tuple = bench.TUNING_POINTS
    vdd: float = 1.8
    vcm: float = 0.5
    source: str = ""
    checks: dict = dataclasses.field(default_factory=dict)
    drift: str = ""


def validate(tables):
    """Every entry present and finite, frequency and amplitude positive, VTUNE points rising."""
    if tables is None:
        raise ModelError("no tables")
    vtune = np.asarray(tables.vtune, dtype=float)
    if vtune.shape != (len(bench.TUNING_POINTS),) or not np.all(np.isfinite(vtune)) or np.any(np.diff(vtune) <= 0):
        raise ModelError(f"the VTUNE points {tables.vtune} are not {len(bench.TUNING_POINTS)} rising values")
    for name in ("frequency", "kvco", "amplitude"):
        values = getattr(tables, name)
        if values is None:
            raise ModelError(f"the {name} table is missing")
        values = np.asarray(values)
        if values.shape != (CODES, len(vtune)) or values.dtype.kind not in "iuf":
            raise ModelError(f"the {name} table is {values.shape} of {values.dtype}, not {CODES} codes by {len(vtune)} points")
        if not np.all(np.isfinite(values)):
            code, point = np.argwhere(~np.isfinite(values))[0]
            raise ModelError(f"the {name} table has no finite entry at code {code}, VTUNE {vtune[point]:g} V")
        if name != "kvco" and np.any(values <= 0):
            raise ModelError(f"the {name} table holds an entry that is not positive")
    for name in ("vdd", "vcm"):
        value = getattr(tables, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is not a finite number: {value!r}")


# INTERPOLATION
def interpolate(tables, code, vtune):
    """Frequency and amplitude as the model gives them: cubic Hermite in VTUNE on the frequency and KVCO
    of the two neighbouring points, the end slope beyond them, and linear between codes."""
    points = np.asarray(tables.vtune, dtype=float)
    if not 0 <= code <= CODES - 1:
        raise ModelError(f"code {code} lies outside 0 to {CODES - 1}")
    low = min(int(math.floor(code)), CODES - 2)
    share = code - low
    frequency = amplitude = 0.0
    for row, weight in ((low, 1 - share), (low + 1, share)):
        f, k, a = tables.frequency[row], tables.kvco[row], tables.amplitude[row]
        if vtune < points[0]:
            frequency += weight * (f[0] + k[0] * (vtune - points[0]))
            amplitude += weight * a[0]
            continue
        if vtune >= points[-1]:
            frequency += weight * (f[-1] + k[-1] * (vtune - points[-1]))
            amplitude += weight * a[-1]
            continue
        j = int(np.searchsorted(points, vtune, side="right")) - 1
        width = points[j + 1] - points[j]
        s = (vtune - points[j]) / width
        frequency += weight * ((1 - 3 * s**2 + 2 * s**3) * f[j] + width * (s - 2 * s**2 + s**3) * k[j]
                               + (3 * s**2 - 2 * s**3) * f[j + 1] + width * (s**3 - s**2) * k[j + 1])
        amplitude += weight * ((1 - s) * a[j] + s * a[j + 1])
    return float(frequency), float(amplitude)


# PARAMETER FILE
def parameters(tables):
    """The model's parameters as (name, value) in card order."""
    validate(tables)
    entries = [("vdd", tables.vdd), ("vcm", tables.vcm)]
    entries += [(f"vtune_{point}", value) for point, value in enumerate(tables.vtune)]
    for prefix, name in (("freq", "frequency"), ("kvco", "kvco"), ("amplitude", "amplitude")):
        values = np.asarray(getattr(tables, name), dtype=float)
        entries += [(f"{prefix}_{code}_{point}", float(values[code, point]))
                    for code in range(CODES) for point in range(len(tables.vtune))]
    return entries


def write_parameters(tables, path, name, command="python3 -m kaglo.model"):
    """Write the tables as an ngspice .model card called name for the OSDI device kaglo_vco.

    The first line names the command that made the file. Raises ModelError on a missing or non-finite entry."""
    entries = parameters(tables)
    lines = [f"* Generated by {command} from transistor runs; do not edit.",
             f"* {tables.source or 'tables given in Python'}",
             *([f"* {tables.drift}"] if tables.drift else []),
             "* freq_k_j (Hz), kvco_k_j (Hz/V) and amplitude_k_j (differential peak, V) at bank code k and VTUNE point j",
             f".model {name} {MODULE}"]
    row = []
    for key, value in entries:
        row.append(f"{key}={value:.10g}")
        if len(row) == len(tables.vtune) or key in ("vcm",):
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def compile_model(folder):
    """Compile model/kaglo_vco.va with OpenVAF into folder/kaglo_vco.osdi and return that path.

    Raises ModelError when OpenVAF is missing, fails or writes nothing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{MODULE}.osdi"
    target.unlink(missing_ok=True)
    # Runs at several corners may share the folder, so each compiles to its own name and moves it in whole.
    partial = folder / f"{MODULE}.{os.getpid()}.osdi"
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(partial)], capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise ModelError("openvaf is not on the PATH") from None
    if done.returncode != 0 or not partial.exists():
        partial.unlink(missing_ok=True)
        raise ModelError(f"openvaf failed ({done.returncode}) on {SOURCE}: {(done.stdout + done.stderr).strip()[-2000:]}")
    partial.replace(target)
    return target


# MODEL RUN
def model_deck(parameter_file, osdi, name, code, vtune, vdd, control, full_rate=1):
    """The model alone at one bank code and VTUNE, its inputs held by sources.

    code is a whole bank code, or the four bank input voltages, bank0 first."""
    voltages = [level * vdd for level in bench.bits(code)] if isinstance(code, int) else list(code)
    banks = "\n".join(f"VBANK{bit} bank{bit} 0 {voltage:.9g}" for bit, voltage in enumerate(voltages))
    return f"""* kaglo_vco model at bank inputs {' '.join(f'{voltage:g}' for voltage in voltages)} V, VTUNE {vtune:g} V
.include "{Path(parameter_file).resolve()}"
VTUNE vtune 0 {vtune:g}
{banks}
NVCO {' '.join(PORTS)} {name} full_rate={full_rate}
.control
pre_osdi {Path(osdi).resolve()}
set filetype=binary
{control}
.endc
.end
"""


def run_model(folder, text, name="model_run"):
    """Run a model deck; besides sign-off's errors, a parameter out of its range fails."""
    log = Path(folder) / f"{name}.log"
    try:
        output = spice.run(text, Path(folder), name, minutes=10)
    except spice.SimulationError:
        if log.exists() and "out of bounds" in log.read_text():
            raise ModelError(f"the model refused its parameters; see {log}") from None
        raise
    if "out of bounds" in log.read_text():
        raise ModelError(f"the model refused its parameters; see {log}")
    return output


def model_waveform(folder, parameter_file, osdi, name, code, vtune, vdd, stop=MODEL_STOP, full_rate=1):
    control = f"tran {stop / 1000:g} {stop:g}\nwrite model.raw v(outp) v(outn) v(div) v(freq)"
    run_model(folder, model_deck(parameter_file, osdi, name, code, vtune, vdd, control, full_rate))
    data = raw.read(Path(folder) / "model.raw")
    return (bench.vector(data, "time"), bench.vector(data, "v(outp)") - bench.vector(data, "v(outn)"),
            bench.vector(data, "v(div)"), bench.vector(data, "v(freq)"))


# TRANSISTOR TABLES
def table_schedule(checks=()):
    """The tuning bench's windows, each followed by its KVCO step, then each (code, vtune) of checks."""
    windows, shift = [], 0.0
    top = max(bench.TUNING_POINTS)
    for start, stop, code, vtune in bench.tuning_schedule():
        windows.append(Window(start + shift, stop + shift, code, vtune, "point"))
        step = vtune + TUNE_STEP if vtune < top else vtune - TUNE_STEP
        begin = stop + shift + STEP_SETTLE
        windows.append(Window(begin, begin + STEP_WINDOW, code, round(step, 6), "step"))
        shift += STEP_SETTLE + STEP_WINDOW
    for code, vtune in checks:
        begin = windows[-1].stop + bench.CODE_SETTLE + bench.POINT_SETTLE
        windows.append(Window(begin, begin + CHECK_WINDOW, code, vtune, "check"))
    return windows


def levels(windows):
    """Bank and VTUNE schedules: each window's levels from the end of the window before it."""
    banks, tune = [(0, windows[0].code)], [(0, windows[0].vtune)]
    previous = bench.TUNING_START
    for window in windows:
        banks.append((previous, window.code))
        tune.append((previous, window.vtune))
        previous = window.stop
    return banks, tune


def assemble(windows, readings, vdd, vcm, source=""):
    """Tables from the (frequency, amplitude) read in each window; KVCO from each point and its step."""
    points = list(bench.TUNING_POINTS)
    frequency, kvco, amplitude = (np.full((CODES, len(points)), np.nan) for _ in range(3))
    checks = {}
    for index, window in enumerate(windows):
        if window.role == "point":
            step = windows[index + 1] if index + 1 < len(windows) else None
            if step is None or step.role != "step" or step.code != window.code:
                raise ModelError(f"the point at code {window.code}, VTUNE {window.vtune:g} V has no KVCO step after it")
            j = points.index(window.vtune)
            frequency[window.code, j], amplitude[window.code, j] = readings[index]
            kvco[window.code, j] = (readings[index + 1][0] - readings[index][0]) / (step.vtune - window.vtune)
        elif window.role == "check":
            checks[window.code, window.vtune] = readings[index]
    tables = Tables(frequency, kvco, amplitude, tuple(points), vdd, vcm, source, checks)
    validate(tables)
    return tables


def chunk_schedules(windows, chunks=CHUNKS):
    """The windows split by bank code into chunks that start alike, each shifted to begin where code 0
    begins; check windows follow the last chunk's last window."""
    codes = sorted({window.code for window in windows if window.role != "check"})
    size = math.ceil(len(codes) / chunks)
    groups = [codes[index:index + size] for index in range(0, len(codes), size)]
    first = windows[0].start
    schedules = []
    for group in groups:
        part = [window for window in windows if window.role != "check" and window.code in group]
        shift = part[0].start - first
        schedules.append([window._replace(start=window.start - shift, stop=window.stop - shift) for window in part])
    last = schedules[-1]
    for window in [window for window in windows if window.role == "check"]:
        begin = last[-1].stop + bench.CODE_SETTLE + bench.POINT_SETTLE
        last.append(window._replace(start=begin, stop=begin + (window.stop - window.start)))
    return schedules


def transistor_tables(at, checks=()):
    """Trim, then transients of the whole macro on transistors through every bank code and VTUNE point
    of the tuning bench, each point followed by a 50 mV VTUNE step for KVCO, then each (code, vtune) of
    checks. The codes run in CHUNKS transients side by side, each released from PD at the trimmed code.
    Returns Tables at corner at; raises on any failed simulation or measurement."""
    view = spice.require_extracted(spice.DRAWN)
    print(f"core and tank: {view}")
    code, _, _ = bench.run_trim(at)
    sigma = bench.noise_sigma(at, code, 0, None)[1]
    schedules = chunk_schedules(table_schedule(checks))
    texts = []
    for index, windows in enumerate(schedules):
        banks, tune = levels(windows)
        texts.append(bench.deck(f"model tables, part {index + 1}", at, codes=[(0, code)], bank=banks, vtune=tune,
                                sigma=sigma, stop=windows[-1].stop, saves=[*bench.TANK, RAIL]))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(texts)) as pool:
        runs = list(pool.map(lambda item: bench.simulate(f"model_tables_{item[0] + 1}", item[1], minutes=40),
                             enumerate(texts)))
    windows, readings, drifts, middles, rails = [], [], [], [], []
    for part, data in zip(schedules, runs):
        t, v = bench.vector(data, "time"), bench.differential(data)
        middle = (bench.vector(data, bench.TANK[0]) + bench.vector(data, bench.TANK[1])) / 2
        for window in part:
            windows.append(window)
            readings.append((measure.frequency(t, v, window.start, window.stop),
                             measure.amplitude(t, v, window.start, window.stop)))
            drifts.append(drift(t, v, window))
            if window.role == "point":
                middles.append(measure.average(t, middle, window.start, window.stop))
        rail = bench.vector(data, RAIL)
        rails.append(float(np.min(rail[t >= bench.TUNING_START])))
        firsts = [window for window in part if window.role == "point" and window.vtune == bench.TUNING_POINTS[0]]
        print(f"bank rail at each code's first point, codes {firsts[0].code} to {firsts[-1].code}: "
              + " ".join(f"{np.interp(w.start, t, rail):.3f}" for w in firsts) + " V")
    vcm = float(np.mean(middles))
    source = (f"corner {at.name}: {at.process}, VDD {at.vdd:g} V, VDDRF {at.vddrf:g} V, {at.temp:g} C, "
              f"trim code {code}, core and tank {view}")
    tables = assemble(windows, readings, at.vdd, vcm, source)
    worst = int(np.argmax(drifts))
    unsettled = [window for window, rate in zip(windows, drifts) if rate > DRIFT_LIMIT]
    tables.drift = (f"largest frequency drift inside a window {drifts[worst] / 1e15:.3f} MHz/ns, at code "
                    f"{windows[worst].code}, VTUNE {windows[worst].vtune:g} V; {len(unsettled)} of {len(windows)} "
                    f"windows over {DRIFT_LIMIT / 1e15:g} MHz/ns")
    for bank in range(CODES):
        print(f"bank {bank:2d}: " + " ".join(f"{value / 1e9:.4f}" for value in tables.frequency[bank]) + " GHz, "
              + " ".join(f"{value / 1e6:.0f}" for value in tables.kvco[bank]) + " MHz/V, "
              + " ".join(f"{value * 1e3:.0f}" for value in tables.amplitude[bank]) + " mV")
    bench.say("bank_rail_min_v", min(rails), 4)
    for window in unsettled:
        print(f"unsettled: code {window.code}, VTUNE {window.vtune:g} V ({window.role}), "
              f"{drifts[windows.index(window)] / 1e15:.3f} MHz/ns")
    bench.say("largest_drift_mhz_ns", drifts[worst] / 1e15, 3)
    bench.say("unsettled_windows", len(unsettled), 3)
    return tables


def drift(t, v, window):
    """How fast the frequency moves inside a window, in Hz/s: the slope of a line through its cycles."""
    envelope = measure.cycle_envelope(t, v, window.start, window.stop)
    return abs(float(np.polyfit(envelope.time, envelope.frequency, 1)[0]))


# COMMANDS
def command_parameters(at, folder, build):
    tables = transistor_tables(at)
    path = write_parameters(tables, Path(folder) / f"{MODULE}_{at.name}.inc", f"{MODULE}_{at.name}",
                            command=f"`make model CORNER={at.name}` (python3 -m kaglo.model parameters)")
    print(f"wrote {path}")
    print(f"compiled {compile_model(build)}")


def command_bench(at):
    tables = transistor_tables(at, checks=[CHECK])
    code, vtune = CHECK
    transistor_frequency, transistor_amplitude = tables.checks[CHECK]
    where = spice.folder("model")
    parameter_file = write_parameters(tables, where / f"{MODULE}.inc", f"{MODULE}_{at.name}",
                                      command="python3 -m kaglo.model bench")
    osdi = compile_model(where)
    t, v, _, port = model_waveform(where, parameter_file, osdi, f"{MODULE}_{at.name}", code, vtune, at.vdd)
    model_frequency = measure.frequency(t, v, MODEL_START, MODEL_STOP)
    model_amplitude = measure.amplitude(t, v, MODEL_START, MODEL_STOP)
    reference, _ = interpolate(tables, code, vtune)
    print(f"check point: bank {code}, VTUNE {vtune:g} V, off the table grid")
    print(f"transistors: {transistor_frequency / 1e9:.6f} GHz, {transistor_amplitude * 1e3:.1f} mV")
    print(f"model: {model_frequency / 1e9:.6f} GHz, {model_amplitude * 1e3:.1f} mV "
          f"(freq port {port[-1]:.6f} GHz, interpolated {reference / 1e9:.6f} GHz)")
    bench.say("transistor_freq_ghz", transistor_frequency / 1e9, 7)
    bench.say("model_freq_ghz", model_frequency / 1e9, 7)
    bench.say("transistor_amplitude_mv", transistor_amplitude * 1e3, 5)
    bench.say("model_amplitude_mv", model_amplitude * 1e3, 5)
    bench.say("freq_error_pct", 100 * abs(model_frequency - transistor_frequency) / transistor_frequency, 4)
    bench.say("amplitude_error_pct", 100 * abs(model_amplitude - transistor_amplitude) / transistor_amplitude, 4)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaglo.model")
    parser.add_argument("command", choices=["bench", "parameters"])
    parser.add_argument("--folder", default="model", help="where parameters writes kaglo_vco_<corner>.inc")
    parser.add_argument("--build", default="build/model", help="where parameters compiles the model")
    options = parser.parse_args(arguments)
    at = spice.corner()
    print(f"model {options.command} at {at.name}: {at.process}, VDD {at.vdd} V, VDDRF {at.vddrf} V, {at.temp} C, "
          "tables from transistors")
    try:
        if options.command == "bench":
            command_bench(at)
        else:
            command_parameters(at, options.folder, options.build)
    except (ModelError, spice.SimulationError, bench.BenchError, measure.MeasureError, trim.TrimError,
            raw.RawError, ValueError, KeyError) as failure:
        print(f"model {options.command} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
