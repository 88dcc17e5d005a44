import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import sys
import typing
from pathlib import Path

import numpy as np

from kaglo import measure, phase_noise, raw, spice, trim

# BENCH CONDITIONS
HOLD_VTUNE = 0.9
TRIM_BANK = 8
TRIM_TEMPERATURE = 27
OFFSET = 1e6
EDGE = 100e-12
SOURCE_RESISTANCE = "1k"
STEP = 10e-12
LONGEST_STEP = 5e-12
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# SEEDED NOISE
# The noise only seeds the start-up. It stops once the slowest start has grown, so that the simulator
# is no longer held to its sample steps.
NOISE_STOP = 132e-9
RELEASE = 2e-9

# STEADY STATE
STEADY_STOP = 160e-9
STEADY_WINDOW = 50e-9
# OUT's hold ends up to about 180 ns after PD at ss_cold and its duty cycle settles within about 50 ns
# more, so the last 50 ns of the run lie clear of both.
WAKE_STOP = 320e-9
# The core alone starts within about 110 ns and carries no OUT hold, so its run ends sooner.
CORE_STOP = 250e-9

# PUSHING AND TUNING GAIN
# Each step holds for its settling time and window after the steady window.
SUPPLY_STEP = 0.010
TUNE_STEP = 0.050
STEP_SETTLE = 20e-9
STEP_WINDOW = 25e-9
NOISE_MARGIN = 10

# VDD steps move VBIAS through the DAC with the bias filter's bypass still closed, so they settle like
# a bias step.
VDD_SETTLE = 80e-9
VDD_WINDOW = 40e-9

TANK = "v(xdut.tankp)", "v(xdut.tankn)"
# The source coil's halves carry the pair's source currents, whatever the core's view.
SOURCE_COIL = "i(l.xdut.xcoils.l3)", "i(l.xdut.xcoils.l4)"
GATES_AND_SOURCES = ("v(xdut.xcore.gp)", "v(xdut.srcp)"), ("v(xdut.xcore.gn)", "v(xdut.srcn)")
BANK_NODES = [f"v(xdut.xtank.x{side}{bit})" for side in "pn" for bit in range(4)]
PULLUP_NODES = [f"v(xdut.xtank.u{side}{bit})" for side in "pn" for bit in range(4)]
INVERTED_BANK = [f"v(xdut.xtank.bankb{bit})" for bit in range(4)]
SWITCH_GATES = [f"v(xdut.xtank.gate{bit})" for bit in range(4)]


class BenchError(RuntimeError):
    pass


def say(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


# DECK
def steps_source(name, node, steps, edge=EDGE):
    """A voltage source that holds each level from its time on, with real edges between levels."""
    if isinstance(steps, (int, float)):
        return f"V{name} {node} 0 dc {steps:g}\n"
    points, level = [f"0 {steps[0][1]:g}"], steps[0][1]
    for time, new in steps[1:]:
        if new != level:
            points += [f"{time:.6g} {level:g}", f"{time + edge:.6g} {new:g}"]
            level = new
    if len(points) == 1:
        return f"V{name} {node} 0 dc {level:g}\n"
    return f"V{name} {node} 0 PWL({' '.join(points)})\n"


def shift_source(steps):
    """A current into VBIAS from zero, holding each level from its time on, with 1 ns edges."""
    points, level = ["0 0"], 0.0
    for time, new in steps:
        if new != level:
            if time <= 0:
                raise BenchError("a bias shift must start from zero")
            points += [f"{time:.6g} {level:g}", f"{time + SHIFT_EDGE:.6g} {new:g}"]
            level = new
    return f"ISHIFT 0 xdut.vbias PWL({' '.join(points)})\n" if len(points) > 1 else ""


def logic(name, node, steps, vdd):
    """A VDD logic input with real edges behind the source resistance."""
    return steps_source(name, f"{node}_source", [(time, level * vdd) for time, level in steps]) + \
        f"R{name} {node}_source {node} {SOURCE_RESISTANCE}\n"


def deck(title, at, *, codes, bank, vtune, stop, saves, sigma=0.0, temperature=None, release=RELEASE,
         ground_sources=False, control=None, vddrf=None, vdd=None, shift=None):
    """The whole macro with its bench: supplies, reference, logic inputs, prescaler load and seeded noise.

    With release None, PD stays low for operating-point, AC and noise analyses, and the noise source
    carries the AC drive instead of the seeded samples."""
    text = f"* {title}\n" + spice.header(at)
    if temperature is not None:
        text += f".temp {temperature}\n"
    text += spice.cells() + spice.macro() + f'.include "{STANDARD_CELLS}"\n'
    text += f"""
* SUPPLIES
{steps_source("RF", "vddrf", at.vddrf if vddrf is None else vddrf).strip()}
{steps_source("DD", "vdd", at.vdd if vdd is None else vdd).strip()}

* REFERENCE OUTPUT OF THE CHIP, A MIRROR SINKING 10 UA FROM IREF
VREFERENCE reference_supply 0 {at.vdd}
IREFIN reference_supply referenced 10u
XREFD referenced referenced 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XREFO iref referenced 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* LOGIC INPUTS
"""
    banks = [(0, bank)] if isinstance(bank, int) else bank
    for bit in range(4):
        text += logic(f"BIAS{bit}", f"bias{bit}", [(time, bits(code)[bit]) for time, code in codes], at.vdd)
        text += logic(f"BANK{bit}", f"bank{bit}", [(time, bits(code)[bit]) for time, code in banks], at.vdd)
    if release is None:
        text += f"VPD pd_source 0 dc 0\nRPD pd_source pd {SOURCE_RESISTANCE}\n"
    else:
        text += logic("PD", "pd", [(0, 1), (release, 0)], at.vdd)
    text += "\n* LOOP FILTER OUTPUT AND ITS SHUNT CAPACITOR\n"
    text += steps_source("TUNE", "vtune_source", vtune)
    text += "RTUNE vtune_source vtune 100\nCTUNE vtune 0 2p\n"
    text += f"""
* PRESCALER INPUT AND ITS WIRE, ON ITS OWN SUPPLY SO THAT VDD CARRIES THE MACRO ALONE
VPRESCALER prescaler_supply 0 {at.vdd}
XPRESCALER out 0 0 prescaler_supply prescaler_supply prescaler sky130_fd_sc_hd__inv_1
CWIRE out 0 10f
CPRESCALER prescaler 0 5f

* MACRO
XDUT vddrf vdd 0 vtune bank0 bank1 bank2 bank3 bias0 bias1 bias2 bias3 pd iref out kaglo {wires()}

* SEEDED THERMAL NOISE ACROSS THE TANK
INOISE xdut.tankn xdut.tankp dc 0 {"ac 1" if release is None else seeded_noise(sigma)}
"""
    if ground_sources:
        text += "VGROUNDP xdut.srcp 0 0\nVGROUNDN xdut.srcn 0 0\n"
    if shift:
        text += shift_source(shift)
    if control is None:
        text += f".save {' '.join(saves)}\n"
        control = f"tran {STEP:g} {stop:g} 0 {LONGEST_STEP:g}\nwrite run.raw {' '.join(saves)}"
    text += f".control\nset filetype=binary\n{control}\n.endc\n.end\n"
    return text


def seeded_noise(sigma, stop=NOISE_STOP):
    """Gaussian samples every STEP, joined by straight lines until stop, then zero, seeded by the run's seed.

    Straight lines keep the held samples' density near f0 without edges that cut the time step."""
    random = np.random.default_rng(int(os.environ.get("SIGNOFF_SEED") or 1))
    count = round(stop / STEP)
    points = [f"{index * STEP:.6g} {value:.4g}" for index, value in enumerate(random.normal(0, sigma, count))]
    return f"PWL({' '.join(points)} {count * STEP:.6g} 0)"


def wires():
    """Estimated wire loads stay only on the cells that are simulated as schematics."""
    drawn = spice.extracted()
    return f"core_wires={int('kaglo_core' not in drawn)} tank_wires={int('kaglo_tank' not in drawn)}"


def simulate(name, text, minutes=20):
    where = spice.folder(name)
    spice.run(text, where, name, minutes)
    return raw.read(where / "run.raw")


def vector(data, name):
    if name not in data:
        raise BenchError(f"the run saved no vector {name}")
    return np.real(data[name])


def differential(data):
    return vector(data, TANK[0]) - vector(data, TANK[1])


# NOISE LEVEL
def noise_sigma(at, code, bank, temperature, vtune=HOLD_VTUNE):
    """Seeded noise sized from .noise: the tank's input-referred noise current at the rest point near f0."""
    control = "op\nnoise v(xdut.tankp,xdut.tankn) INOISE lin 5 2.2g 2.7g\nsetplot noise1\nwrite run.raw inoise_spectrum"
    text = deck("noise level at rest", at, codes=[(0, code)], bank=bank, vtune=vtune, stop=0,
                saves=list(TANK), temperature=temperature, release=None, control=control)
    data = simulate(f"noise_level_{at.name}_{code}_{bank}_{temperature}_{vtune:g}", text, minutes=5)
    density = float(np.max(np.abs(vector(data, "inoise_spectrum"))))
    if not math.isfinite(density) or density <= 0:
        raise BenchError(f"the noise run gave an input noise of {density}")
    # Random samples every STEP have a one-sided density of 2 sigma^2 STEP at low frequency.
    return density, density / math.sqrt(2 * STEP)


# CODES HELD ALONE
# Each code is released from PD on its own and held; its current is averaged over whole cycles of the
# tank, because a window that ends part-way through a cycle reads part of the 2f0 ripple, a few
# microamperes. Every hold ends before the bias filter's bypass opens, 770 ns after PD at the earliest.
class Held(typing.NamedTuple):
    reading: trim.Reading  # last window, and its change from the one before
    frequency: float  # over the last window
    noise_ua: float  # seeded noise, sigma of its samples
    hold: float


def hold_code(at, code, hold, window, name):
    """One code released from PD with seeded noise and held, at the trim's conditions."""
    density, sigma = noise_sigma(at, code, TRIM_BANK, TRIM_TEMPERATURE)
    stop = RELEASE + hold
    text = deck(f"bias code {code} held alone", at, codes=[(0, code)], bank=TRIM_BANK, vtune=HOLD_VTUNE, sigma=sigma,
                stop=stop, saves=[*TANK, "i(vrf)"], temperature=TRIM_TEMPERATURE)
    data = simulate(name, text)
    t, v, current = vector(data, "time"), differential(data), -vector(data, "i(vrf)")
    middle = stop - window
    earlier = measure.cycle_average(t, current, v, middle - window, middle)
    last = measure.cycle_average(t, current, v, middle, stop)
    first, second = swing(t, v, middle - window, middle), swing(t, v, middle, stop)
    reading = trim.Reading(code, last * 1e3, (last - earlier) * 1e6, second * 1e3,
                           100 * (second - first) / max(first, 1e-6))
    return Held(reading, measure.frequency(t, v, middle, stop), sigma * 1e6, hold)


def settled_hold(at, code, holds, window, drift_ua, name):
    """A held code, run again with the next longer hold while its current or swing still moves. The last
    run is returned, settled or not."""
    for hold in holds:
        held = hold_code(at, code, hold, window, f"{name}_{hold * 1e9:.0f}ns")
        if trim.settled(held.reading, max_current_change_ua=drift_ua):
            break
    return held


def describe(held, window):
    reading = held.reading
    return (f"code {reading.code:2d} held {held.hold * 1e9:.0f} ns from PD release: {reading.current_ma:.5f} mA, "
            f"moving {reading.current_change_ua:+.3f} uA and {reading.amplitude_change_pct:+.2f}% over the last "
            f"{window * 1e9:g} ns, {reading.amplitude_mv:.0f} mV, noise {held.noise_ua:.3g} uA")


# TRIM
TRIM_HOLDS = (250e-9, 400e-9, 600e-9)
TRIM_WINDOW = 20e-9
TRIM_DRIFT_UA = 0.2


def run_trim(at):
    """The production trim at 27 C: each code that the search asks for is released from PD on its own with
    seeded noise and held until settled. Also gives the frequency at the written code."""
    print(f"trim at {TRIM_TEMPERATURE} C, bank {TRIM_BANK}, VTUNE {HOLD_VTUNE} V")
    held = {}

    def read(code):
        held[code] = settled_hold(at, code, TRIM_HOLDS, TRIM_WINDOW, TRIM_DRIFT_UA, f"trim_code_{code}")
        print(describe(held[code], TRIM_WINDOW))
        return held[code].reading

    code, readings = trim.search(read, max_current_change_ua=TRIM_DRIFT_UA)
    say("trim_code", code)
    say("trim_current_ma", readings[code].current_ma)
    say("trim_codes_read", len(readings), 3)
    return code, readings, held[code].frequency


# CHECK OF THE WRITTEN CODE
CHECK_HOLDS = (300e-9, 450e-9, 600e-9)
CHECK_WINDOW = 50e-9
CHECK_DRIFT_UA = 0.1


def check_nearest(at, code, target_ma=1.0):
    """The written code and its neighbours, each held alone until settled, longer than the trim holds them.
    The settled current rises with the code, so the written code is the nearest of all when it is the
    nearest of these three."""
    codes = [other for other in (code - 1, code, code + 1) if other in trim.CODES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(codes)) as pool:
        held = dict(zip(codes, pool.map(lambda other: settled_hold(
            at, other, CHECK_HOLDS, CHECK_WINDOW, CHECK_DRIFT_UA, f"check_code_{other}"), codes)))
    for other in codes:
        print(describe(held[other], CHECK_WINDOW))
        if not trim.settled(held[other].reading, max_current_change_ua=CHECK_DRIFT_UA):
            raise BenchError(f"code {other} has not settled after {held[other].hold * 1e9:.0f} ns")
    distance = {other: abs(held[other].reading.current_ma - target_ma) for other in codes}
    nearest = min(codes, key=lambda other: (round(distance[other], 9), other))
    say("nearest_code", nearest)
    say("nearest_excess_ua", (distance[code] - distance[nearest]) * 1e3, 4)
    return held


def swing(t, v, start, stop):
    """Half the peak-to-peak over a window: a dead code reads its noise, so no cycle count is needed."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 100:
        raise BenchError(f"window {start:g} to {stop:g} holds too few points")
    return float(np.ptp(v[inside]) / 2)


# STEADY STATE
@dataclasses.dataclass(frozen=True)
class Step:
    """One state after the steady window, read over its window once it has settled. A level left as None
    keeps its value at rest."""
    label: str
    settle: float = STEP_SETTLE
    window: float = STEP_WINDOW
    vddrf: float | None = None
    vdd: float | None = None
    vtune: float | None = None
    bank: int | None = None
    shift: float = 0.0  # current into VBIAS


class StepReading(typing.NamedTuple):
    frequency: float
    vbias: float  # mean over the window
    drift: float  # second half of the window less the first


def schedule(at, bank, vtune, steps):
    """Each source's levels from time zero and every step's window, in the order of the steps."""
    levels = {"vddrf": [(0, at.vddrf)], "vdd": [(0, at.vdd)], "vtune": [(0, vtune)], "bank": [(0, bank)],
              "shift": [(0, 0.0)]}
    rest = {"vddrf": at.vddrf, "vdd": at.vdd, "vtune": vtune, "bank": bank}
    windows, time = [], STEADY_STOP
    for step in steps:
        if step.settle <= 0 or step.window <= 0:
            raise BenchError(f"step {step.label} has no settling time or window")
        for name, value in rest.items():
            levels[name].append((time, value if getattr(step, name) is None else getattr(step, name)))
        levels["shift"].append((time, step.shift))
        windows.append((step.label, time + step.settle, time + step.settle + step.window))
        time += step.settle + step.window
    labels = [label for label, _, _ in windows]
    if len(set(labels)) != len(labels):
        raise BenchError(f"steps {labels} repeat a label")
    return levels, windows, time


def steady(at, code, bank, vtune=HOLD_VTUNE, ground_sources=False, name="steady", steps=()):
    """Steady state after release, then each step in turn, read for its frequency and VBIAS."""
    density, sigma = noise_sigma(at, code, bank, None, vtune)
    saves = [*TANK, "i(vrf)", "i(vdd)", "v(out)", "v(xdut.vbias)", *SOURCE_COIL,
             *[node for pair in GATES_AND_SOURCES for node in pair]]
    levels, windows, stop = schedule(at, bank, vtune, steps)
    text = deck(name, at, codes=[(0, code)], bank=levels["bank"], vtune=levels["vtune"], vddrf=levels["vddrf"],
                vdd=levels["vdd"], shift=levels["shift"], sigma=sigma, stop=stop, saves=saves,
                ground_sources=ground_sources)
    if ground_sources:
        # Without the source coil the pair may start too slowly from noise alone, so it gets a small kick.
        text = text.replace(".save", ".ic v(xdut.tankp)={0} v(xdut.tankn)={1}\n.save".format(at.vddrf + 0.02, at.vddrf - 0.02))
    data = simulate(name, text)
    t, v, vbias = vector(data, "time"), differential(data), vector(data, "v(xdut.vbias)")
    stop = STEADY_STOP
    start = stop - STEADY_WINDOW
    figures = {"frequency": measure.frequency(t, v, start, stop), "amplitude": measure.amplitude(t, v, start, stop),
               "current": measure.average(t, -vector(data, "i(vrf)"), start, stop),
               "vdd_current": measure.average(t, -vector(data, "i(vdd)"), start, stop), "steps": {}}
    for label, window_start, window_stop in windows:
        half = (window_start + window_stop) / 2
        drift = measure.average(t, vbias, half, window_stop) - measure.average(t, vbias, window_start, half)
        figures["steps"][label] = StepReading(measure.frequency(t, v, window_start, window_stop),
                                          measure.average(t, vbias, window_start, window_stop), drift)
    # Only the pair's current in phase with the tank voltage delivers power: the capacitances on the
    # source nodes add a quadrature part to the coil current.
    drain = (vector(data, SOURCE_COIL[0]) + vector(data, SOURCE_COIL[1])) / 2
    voltage = measure.fundamental(t, v, figures["frequency"], start, stop)
    current = measure.fundamental(t, drain, figures["frequency"], start, stop)
    in_phase = abs((current * voltage.conjugate()).real / abs(voltage))
    figures["resistance"] = figures["amplitude"] / in_phase
    inside = (t >= start) & (t <= stop)
    figures["off_vgs"] = min(float(np.min(vector(data, gate)[inside] - vector(data, source)[inside]))
                             for gate, source in GATES_AND_SOURCES)
    # OUT is read by the wake bench alone: its start-up hold can outlast this window (ss_cold).
    return figures, (t, v, vector(data, "v(out)"))


def rest_bias(at, code, bank):
    control = "op\nwrite run.raw v(xdut.vbias)"
    text = deck("rest bias", at, codes=[(0, code)], bank=bank, vtune=HOLD_VTUNE, stop=0, saves=["v(xdut.vbias)"],
                release=None, control=control)
    return float(vector(simulate(f"rest_bias_{at.name}_{code}_{bank}", text, minutes=5), "v(xdut.vbias)")[0])


def pair_size():
    """W, L and nf of one pair device, from the core's schematic, to which LVS holds the drawn pair."""
    path = spice.ROOT / "build/xschem/kaglo_core.spice"
    for line in path.read_text().split("\n"):
        if line.upper().startswith("XM1 "):
            size = dict(word.split("=", 1) for word in line.split() if word.split("=", 1)[0] in ("W", "L", "nf"))
            if len(size) == 3:
                return float(size["W"]), float(size["L"]), int(size["nf"])
    raise BenchError(f"no pair device M1 with W, L and nf in {path}")


# PAIR GATE RESISTANCE
# The kit's nfet leaves its gate resistance off, so the netlists carry each pair device's as drawn in
# a card of its own in series with the gate.
GATE_RESISTORS = ("RGATE1", "RGATE2")
INCLUDE = re.compile(r"^\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.I | re.M)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE value with its scale suffix and any trailing unit letters, such as 1.5k or 190ohm."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise BenchError(f"{word!r} is not a SPICE value")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def simulated_cells():
    """The text of the cells that the benches' decks include, as spice.cells() gives them."""
    text = ""
    for path in INCLUDE.findall(spice.cells()):
        try:
            text += Path(path).read_text() + "\n"
        except OSError as error:
            raise BenchError(f"cannot read the included netlist {path}: {error.strerror}") from None
    return text


def gate_resistance(text):
    """The pair's gate resistance per device from the RGATE cards of the core subcircuit in a netlist."""
    bodies = re.findall(r"^\.subckt\s+kaglo_core\b[^\n]*\n(.*?)^\.ends", text, re.I | re.M | re.S)
    if len(bodies) != 1:
        raise BenchError(f"the netlist holds {len(bodies)} kaglo_core subcircuits, not one")
    cards = {}
    for line in bodies[0].split("\n"):
        words = line.split()
        if not words or not words[0].upper().startswith("RGATE"):
            continue
        if len(words) != 4:
            raise BenchError(f"gate resistor card {line.strip()!r} is not NAME NODE NODE OHMS")
        name = words[0].upper()
        if name in cards:
            raise BenchError(f"kaglo_core holds {name} twice")
        cards[name] = spice_number(words[3])
    if sorted(cards) != list(GATE_RESISTORS):
        raise BenchError(f"kaglo_core holds gate resistors {sorted(cards) or 'none'}, not {' and '.join(GATE_RESISTORS)}")
    values = [cards[name] for name in GATE_RESISTORS]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"the gate resistors are {values} Ohm")
    if not math.isclose(values[0], values[1], rel_tol=1e-6):
        raise BenchError(f"the gate resistors differ: {values[0]:g} and {values[1]:g} Ohm")
    return values[0]


# PAIR DEVICE NOISE AT REST
def device_noise(at, vbias, gate_ohms):
    """One pair device at its rest bias behind its gate resistance: gamma = S_id / (4kT gm) clear of flicker
    noise at 1 GHz, the flicker corner, where the drain noise is twice that white level, and the drain noise
    spectrum with gm, from which the gate-referred noise is S_id / gm^2."""
    device = "@m.xpair.msky130_fd_pr__nfet_01v8"
    width, length, fingers = pair_size()
    finger = width / fingers
    text = f"""* pair device noise at rest
{spice.header(at)}
VG gate 0 dc {vbias:.6g} ac 1
RGATE gate inner {gate_ohms:.6g}
VD supply 0 {at.vddrf}
VSENSE supply drain 0
XPAIR drain inner 0 0 sky130_fd_pr__nfet_01v8 L={length:g} W={width:g} nf={fingers} ad={(fingers + 1) // 2 * finger * 0.29:.6g} as={(fingers + 2) // 2 * finger * 0.29:.6g} pd={2 * ((fingers + 1) // 2) * (finger + 0.29):.6g} ps={2 * ((fingers + 2) // 2) * (finger + 0.29):.6g} nrd={0.29 / width:.6g} nrs={0.29 / width:.6g} sa=0 sb=0 sd=0
HSENSE sense 0 VSENSE 1
.control
op
let transconductance = {device}[gm]
print transconductance
noise v(sense) VG dec 5 1k 10g
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
"""
    where = spice.folder(f"device_noise_{at.name}")
    output = spice.run(text, where, "device_noise", minutes=2)
    gm = number_after(output, "transconductance")
    data = raw.read(where / "noise.raw")
    frequency, density = np.real(vector(data, "frequency")), np.abs(vector(data, "onoise_spectrum")) ** 2
    white = spectrum_at(frequency, density, 1e9, "drain noise")
    return {"gamma": phase_noise.gamma_from_noise(white, gm, at.temp + 273.15),
            "corner": phase_noise.flicker_corner(frequency, density, 1e9), "gm": gm,
            "frequency": frequency, "gate_noise": np.sqrt(density) / gm}


def estimate(at, figures, slope, gate_ohms):
    device = device_noise(at, figures["vbias"], gate_ohms)
    quality = phase_noise.loaded_quality(figures["frequency"], figures["resistance"], slope)
    value = phase_noise.estimate_dbc_hz(figures["resistance"], figures["amplitude"], figures["current"],
                                        device["gamma"], figures["frequency"], quality, OFFSET, at.temp + 273.15)
    return value, quality, device


def number_after(output, name):
    for line in output.split("\n"):
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0].lower() == name:
            try:
                return float(words[-1])
            except ValueError:
                break
    raise BenchError(f"ngspice printed no number for {name}")


# TANK ADMITTANCE AT REST
def resonance(data):
    """Frequency, conductance and dB/domega where the differential admittance's susceptance rises through zero."""
    frequency = np.real(vector(data, "frequency"))
    admittance = 1 / (data[TANK[0]] - data[TANK[1]])
    susceptance = np.imag(admittance)
    index = np.nonzero(np.diff(np.sign(susceptance)) > 0)[0]
    if len(index) != 1:
        raise BenchError(f"the admittance crosses resonance {len(index)} times between "
                         f"{frequency[0] / 1e9:g} and {frequency[-1] / 1e9:g} GHz")
    i = index[0]
    share = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    slope = (susceptance[i + 1] - susceptance[i]) / (2 * math.pi * (frequency[i + 1] - frequency[i]))
    return (float(frequency[i] + share * (frequency[i + 1] - frequency[i])),
            float(np.real(admittance[i]) + share * np.real(admittance[i + 1] - admittance[i])), float(slope))


def loop_gain(at, code, bank, vtune=HOLD_VTUNE, ground_sources=False):
    """Negative conductance of the pair over the tank's loss, from the differential admittance at rest,
    and the tank's own resonance with PD asserted.

    The tank is driven by a differential AC current with the pair on, then with PD asserted. At each
    resonance the real admittance is the tank loss less the pair's negative conductance."""
    control = (f"op\nac lin 401 1.8g 3.2g\nwrite active.raw {TANK[0]} {TANK[1]}\n"
               f"alter VPD dc = {at.vdd}\nop\nac lin 401 1.8g 3.2g\nwrite passive.raw {TANK[0]} {TANK[1]}")
    text = deck("loop gain at rest", at, codes=[(0, code)], bank=bank, vtune=vtune, stop=0, saves=list(TANK),
                release=None, control=control, ground_sources=ground_sources)
    where = spice.folder(f"loop_gain_{at.name}_{code}_{bank}_{vtune:g}{'_grounded' if ground_sources else ''}")
    spice.run(text, where, "loop_gain", minutes=5)
    active = resonance(raw.read(where / "active.raw"))
    passive = resonance(raw.read(where / "passive.raw"))
    if passive[1] <= 0:
        raise BenchError(f"the tank's conductance with PD asserted is {passive[1]:g} S")
    return 1 - active[1] / passive[1], passive


def bank_resonances(at, code, vtune=HOLD_VTUNE):
    """The tank's own resonance with PD asserted at every bank code, read as loop_gain reads its passive
    sweep: frequency, conductance and dB/domega."""
    control = f"alter VPD dc = {at.vdd}\n"
    for bank in range(16):
        control += "".join(f"alter VBANK{bit} dc = {level * at.vdd:g}\n" for bit, level in enumerate(bits(bank)))
        control += f"op\nac lin 401 1.8g 3.2g\nwrite bank{bank}.raw {TANK[0]} {TANK[1]}\n"
    text = deck("tank resonance with PD asserted at every bank code", at, codes=[(0, code)], bank=0, vtune=vtune,
                stop=0, saves=list(TANK), release=None, control=control.strip())
    where = spice.folder(f"bank_resonance_{at.name}_{vtune:g}")
    spice.run(text, where, "bank_resonance", minutes=10)
    found = {bank: resonance(raw.read(where / f"bank{bank}.raw")) for bank in range(16)}
    for bank, (_, conductance, _) in found.items():
        if conductance <= 0:
            raise BenchError(f"the tank's conductance with PD asserted at bank {bank} is {conductance:g} S")
    return found


# GATE BIAS NOISE AS FREQUENCY NOISE
# In steady state a small current into VBIAS lifts it, then lowers it, and each level is read once it
# has settled, before the bias filter's bypass opens.
BIAS_SHIFT = 2e-6
BIAS_SETTLE = 80e-9
BIAS_WINDOW = 40e-9
SHIFT_EDGE = 1e-9
BIAS_STEPS = (Step("bias_high", BIAS_SETTLE, BIAS_WINDOW, shift=BIAS_SHIFT),
              Step("bias_low", BIAS_SETTLE, BIAS_WINDOW, shift=-BIAS_SHIFT))
GATES = "xdut.xcore.gp", "xdut.xcore.gn"
NOISE_OFFSETS = (1e5, 1e7)


def bias_sensitivity(high, low):
    """The frequency's sensitivity to the pair's common gate level, from the readings at the two shifts."""
    step = high.vbias - low.vbias
    if step < 1e-3:
        raise BenchError(f"the bias moved by only {step * 1e3:.3g} mV")
    if max(abs(high.drift), abs(low.drift)) > 0.1 * step:
        raise BenchError("the bias had not settled inside its windows")
    return (high.frequency - low.frequency) / step, step


def bias_noise(at, code, bank):
    """Common-mode noise density of the pair's gates at rest, from .noise over the plotted offsets: the bias
    cell and the gate resistors. Common mode is what moves the frequency; the two gates' own noise differs
    in sign."""
    control = (f"op\nnoise v(gate_mean) INOISE dec 10 {NOISE_OFFSETS[0]:g} {NOISE_OFFSETS[1]:g}\nsetplot noise1\n"
               "write run.raw onoise_spectrum")
    text = deck("gate noise at rest", at, codes=[(0, code)], bank=bank, vtune=HOLD_VTUNE, stop=0,
                saves=list(TANK), release=None, control=control)
    mean = f"EMEANP gate_mean gate_half {GATES[0]} 0 0.5\nEMEANN gate_half 0 {GATES[1]} 0 0.5\n"
    text = text.replace("\n.control", "\n" + mean + ".control", 1)
    data = simulate(f"bias_noise_{at.name}_{code}_{bank}", text, minutes=5)
    frequency, density = np.real(vector(data, "frequency")), np.abs(vector(data, "onoise_spectrum"))
    return frequency, density, spectrum_at(frequency, density, OFFSET, "gate noise")


def spectrum_at(frequency, density, offset, name):
    """A noise spectrum's density at offset, interpolated in log-log."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BenchError(f"the {name} spectrum is not two equal lists")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(frequency <= 0) \
            or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"the {name} spectrum holds a value that is not positive, finite and rising")
    if not frequency[0] <= offset <= frequency[-1]:
        raise BenchError(f"the {name} spectrum does not reach {offset:g} Hz")
    return float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(density))))


# BENCHES
def bench_trim(at, codes=None):
    code, readings, _ = run_trim(at)
    check_nearest(at, code)
    if codes:
        rows = trim.read_codes(codes) if Path(codes).exists() else {}
        rows[at.name] = trim.TrimCode(at.name, code, readings[code].current_ma, readings[code].amplitude_mv)
        trim.write_codes(codes, [rows[name] for name in spice.CORNERS if name in rows])
        print(f"wrote code {code} for {at.name} into {codes}")


def bench_corners(at, codes):
    """The written codes rerun at both ends of the temperature range, at their own process and supplies."""
    for name, row in trim.read_codes(codes).items():
        for temperature in (0, 70):
            here = dataclasses.replace(spice.CORNERS[name], temp=temperature)
            figures, _ = steady(here, row.code, TRIM_BANK, name=f"corner_{name}_{temperature}")
            print(f"{name} at {temperature} C, code {row.code}: {figures['frequency'] / 1e9:.4f} GHz, "
                  f"{figures['amplitude'] * 1e3:.0f} mV, {figures['current'] * here.vddrf * 1e3:.3f} mW, "
                  f"off-device VGS down to {figures['off_vgs']:.3f} V")


def report_steady(at, figures, slope, gate_ohms):
    """The steady-state figures and the phase-noise estimate that the typical and phase-noise benches share."""
    say("freq_ghz", figures["frequency"] / 1e9, 6)
    say("core_power_mw", figures["current"] * at.vddrf * 1e3)
    say("core_current_ma", figures["current"] * 1e3)
    say("vdd_current_ua", figures["vdd_current"] * 1e6, 4)
    say("vdd_power_mw", figures["vdd_current"] * at.vdd * 1e3, 4)
    say("amplitude_mv", figures["amplitude"] * 1e3)
    say("tank_resistance_ohm", figures["resistance"])
    say("tank_power_mw", figures["amplitude"] ** 2 / (2 * figures["resistance"]) * 1e3)
    say("off_vgs_min_v", figures["off_vgs"], 3)
    value, quality, device = estimate(at, figures, slope, gate_ohms)
    say("gamma", device["gamma"], 3)
    print("gamma is S_id / (4kT gm) at 1 GHz of one pair device at rest with its gate resistance in series")
    say("loaded_q", quality, 4)
    print("loaded Q is omega0 R dB/domega / 2, with dB/domega from the tank's admittance at rest with PD asserted")
    say("flicker_corner_mhz", device["corner"] / 1e6, 3)
    return value, device


def supply_noise_limit(name, pushing):
    limit = phase_noise.supply_noise_limit(pushing, -108 - NOISE_MARGIN, OFFSET)
    say(f"{name.lower()}_noise_limit_nv_rthz", limit * 1e9, 3)
    print(f"{name} noise at 1 MHz under {limit * 1e9:.3g} nV/rtHz keeps its phase noise {NOISE_MARGIN} dB "
          "under the specification's -108 dBc/Hz")


def pair_gate_resistance():
    value = gate_resistance(simulated_cells())
    say("pair_gate_resistance_ohm", value, 4)
    return value


def bench_typical(at, grounded=False):
    gate_ohms = pair_gate_resistance()
    code, _, _ = run_trim(at)
    # Only the VDD pin steps; the logic inputs, the reference and the prescaler keep their own supplies.
    steps = [Step("tune_high", vtune=HOLD_VTUNE + TUNE_STEP), Step("tune_low", vtune=HOLD_VTUNE - TUNE_STEP),
             Step("vdd_high", VDD_SETTLE, VDD_WINDOW, vdd=at.vdd + SUPPLY_STEP),
             Step("vdd_low", VDD_SETTLE, VDD_WINDOW, vdd=at.vdd - SUPPLY_STEP)]
    figures, _ = steady(at, code, TRIM_BANK, steps=steps)
    figures["vbias"] = rest_bias(at, code, TRIM_BANK)
    _, (_, _, slope) = loop_gain(at, code, TRIM_BANK)
    value, _ = report_steady(at, figures, slope, gate_ohms)
    say("phase_noise_estimate_dbc_hz", value, 4)

    # PUSHING AND TUNING GAIN
    # A step of VDDRF inside the run settles over tens of nanoseconds, so VDDRF pushing takes runs of its own.
    supply = {}
    for label, sign in (("supply_high", 1), ("supply_low", -1)):
        here = dataclasses.replace(at, vddrf=at.vddrf + sign * SUPPLY_STEP)
        supply[label] = steady(here, code, TRIM_BANK, name=label)[0]["frequency"]
    readings = figures["steps"]
    pushing = (supply["supply_high"] - supply["supply_low"]) / (2 * SUPPLY_STEP)
    gain = (readings["tune_high"].frequency - readings["tune_low"].frequency) / (2 * TUNE_STEP)
    vdd_pushing = (readings["vdd_high"].frequency - readings["vdd_low"].frequency) / (2 * SUPPLY_STEP)
    vdd_to_bias = (readings["vdd_high"].vbias - readings["vdd_low"].vbias) / (2 * SUPPLY_STEP)
    say("vddrf_pushing_mhz_v", pushing / 1e6, 4)
    say("kvco_mhz_v", gain / 1e6, 4)
    supply_noise_limit("VDDRF", pushing)
    say("vdd_pushing_mhz_v", vdd_pushing / 1e6, 4)
    supply_noise_limit("VDD", vdd_pushing)
    say("vdd_to_vbias_mv_v", vdd_to_bias * 1e3, 3)
    print(f"VDD pushing is read from steps of {SUPPLY_STEP * 1e3:g} mV inside the steady run, each after "
          f"{VDD_SETTLE * 1e9:g} ns, with the bias filter's bypass closed, so it holds VBIAS's move at DC, which "
          "the filter takes out at 1 MHz")

    # SAME CORE WITH ITS SOURCES GROUNDED
    # make typical asks for it; the sign-off bench leaves it out to keep CI inside its CPU budget.
    if not grounded:
        return
    same, _ = steady(at, code, TRIM_BANK, ground_sources=True, name="grounded")
    same["vbias"] = figures["vbias"]
    say("grounded_freq_ghz", same["frequency"] / 1e9, 6)
    say("grounded_amplitude_mv", same["amplitude"] * 1e3)
    say("grounded_off_vgs_min_v", same["off_vgs"], 3)
    _, (_, _, grounded_slope) = loop_gain(at, code, TRIM_BANK, ground_sources=True)
    say("grounded_phase_noise_estimate_dbc_hz", estimate(at, same, grounded_slope, gate_ohms)[0], 4)


# BANK CODE NEAREST THE CENTRE
CENTRE = 2.44e9
NEIGHBOUR_SETTLE = 25e-9
NEIGHBOUR_WINDOW = 10e-9
BANK_RUNS = 3


def guess_bank(resonances, trim_frequency, trim_bank=TRIM_BANK, centre=CENTRE):
    """The code whose resonance with PD asserted, scaled by the oscillation's ratio to it at the trim's bank,
    lies nearest centre, and that ratio."""
    if trim_bank not in resonances or sorted(resonances) != list(range(len(resonances))):
        raise BenchError(f"the resonances hold codes {sorted(resonances)}, not a run from 0 with {trim_bank}")
    ratio = trim_frequency / resonances[trim_bank][0]
    return min(sorted(resonances), key=lambda bank: abs(ratio * resonances[bank][0] - centre)), ratio


def neighbour_steps(bank, codes=16):
    return tuple(Step(f"bank{other}", NEIGHBOUR_SETTLE, NEIGHBOUR_WINDOW, bank=other)
                 for other in (bank - 1, bank + 1) if 0 <= other < codes)


def nearest_bank(frequencies, centre=CENTRE):
    """Of the codes read, the one nearest centre; a tie goes to the lower code."""
    if not frequencies:
        raise BenchError("no bank code was read")
    return min(sorted(frequencies), key=lambda bank: abs(frequencies[bank] - centre))


def bank_step(frequencies, bank, centre=CENTRE):
    """The step from bank to its neighbour on the centre's side, or to the other neighbour at the end of the
    bank; it fails if the centre lies further from bank than that step."""
    neighbours = [other for other in (bank - 1, bank + 1) if other in frequencies]
    if bank not in frequencies or not neighbours:
        raise BenchError(f"bank {bank} and a neighbour were not both read")
    here = frequencies[bank]
    toward = [other for other in neighbours if (frequencies[other] - here) * (centre - here) > 0]
    step = abs(frequencies[(toward or neighbours)[0]] - here)
    if abs(here - centre) > step:
        raise BenchError(f"bank {bank} at {here / 1e9:.5g} GHz lies {abs(here - centre) / 1e6:.4g} MHz from "
                         f"{centre / 1e9:g} GHz, more than its step of {step / 1e6:.4g} MHz")
    return step


def steady_nearest(at, code, resonances, trim_frequency):
    """The steady run at the code nearest the centre at VTUNE's hold point, with the gate bias steps and the
    neighbouring codes chained after the steady window."""
    bank, ratio = guess_bank(resonances, trim_frequency)
    print(f"resonance with PD asserted at bank {TRIM_BANK}: {resonances[TRIM_BANK][0] / 1e9:.5g} GHz, trim's "
          f"oscillation there at 27 C: {trim_frequency / 1e9:.5g} GHz; bank {bank} is the guess for "
          f"{CENTRE / 1e9:g} GHz")
    for _ in range(BANK_RUNS):
        figures, _ = steady(at, code, bank, steps=BIAS_STEPS + neighbour_steps(bank), name=f"steady_bank{bank}")
        frequencies = {bank: figures["frequency"]}
        frequencies |= {int(label[len("bank"):]): reading.frequency for label, reading in figures["steps"].items()
                        if label.startswith("bank")}
        print("frequency at VTUNE 0.9 V: " + ", ".join(f"bank {other} {frequencies[other] / 1e9:.5g} GHz"
                                                      for other in sorted(frequencies)))
        nearest = nearest_bank(frequencies)
        if nearest == bank:
            return bank, bank_step(frequencies, bank), figures
        bank = nearest
    raise BenchError(f"no bank code proved nearest {CENTRE / 1e9:g} GHz in {BANK_RUNS} runs")


def bench_phase_noise(at):
    print(f"core and tank: {spice.require_extracted(['kaglo_core', 'kaglo_tank'])}")
    gate_ohms = pair_gate_resistance()
    code, _, trim_frequency = run_trim(at)
    resonances = bank_resonances(at, code)
    bank, step, figures = steady_nearest(at, code, resonances, trim_frequency)
    say("bank_code", bank, 3)
    say("bank_step_mhz", step / 1e6, 4)
    print(f"bank {bank} gives {figures['frequency'] / 1e9:.5g} GHz at VTUNE {HOLD_VTUNE} V, the nearest to "
          f"{CENTRE / 1e9:g} GHz, {(figures['frequency'] - CENTRE) / 1e6:+.4g} MHz from it, with a step of "
          f"{step / 1e6:.4g} MHz to its neighbour; every figure below is at that code")
    figures["vbias"] = rest_bias(at, code, bank)
    value, device = report_steady(at, figures, resonances[bank][2], gate_ohms)
    say("estimate_dbc_hz", value, 4)

    # GATE BIAS NOISE AS FREQUENCY NOISE
    sensitivity, shift = bias_sensitivity(figures["steps"]["bias_high"], figures["steps"]["bias_low"])
    offsets, common_mode, density = bias_noise(at, code, bank)
    bias_fm = phase_noise.fm_noise_dbc_hz(sensitivity, density, OFFSET)
    say("bias_sensitivity_mhz_v", sensitivity / 1e6, 4)
    say("bias_step_mv", shift * 1e3, 3)
    say("gate_noise_nv_rthz", density * 1e9, 3)
    say("bias_fm_dbc_hz", bias_fm, 4)
    print("bias_fm_dbc_hz: the gates' common-mode noise at rest (.noise) times the frequency's sensitivity to the "
          "gate bias (steady state), as narrow-band FM")

    # PAIR FLICKER NOISE AS FREQUENCY NOISE
    pair_noise = spectrum_at(device["frequency"], device["gate_noise"], OFFSET, "gate-referred noise")
    flicker_fm = phase_noise.pair_flicker_fm_dbc_hz(sensitivity, [pair_noise, pair_noise], OFFSET)
    say("pair_gate_noise_nv_rthz", pair_noise * 1e9, 3)
    say("pair_flicker_fm_dbc_hz", flicker_fm, 4)
    print("pair_flicker_fm_dbc_hz: each pair device's gate-referred noise at rest (drain noise from .noise over "
          "gm^2, the same for both devices) times the sensitivity to one gate, taken as half of the common-mode "
          "sensitivity, the two devices added as powers")

    # BUDGET
    budget = phase_noise.power_sum_dbc_hz(value, bias_fm, flicker_fm)
    say("budget_dbc_hz", budget, 4)
    print("budget_dbc_hz: equation 4, the gate bias FM and the pair's flicker FM added as powers")
    write_spectra(spice.folder("budget") / "spectra.csv", offsets, common_mode, device["frequency"],
                  device["gate_noise"])


SPECTRA_COLUMNS = ("offset_hz", "pair_gate_noise_v_rthz", "gate_common_mode_noise_v_rthz")


def write_spectra(path, offsets, common_mode, frequency, gate_noise):
    """The budget's noise densities over the offsets for the plot: one pair device's gate-referred noise
    and the gates' common-mode noise, both at rest."""
    lines = [",".join(SPECTRA_COLUMNS)]
    for offset, density in zip(offsets, common_mode):
        pair = spectrum_at(frequency, gate_noise, offset, "gate-referred noise")
        lines.append(f"{offset:.6g},{pair:.6g},{density:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def bench_wake(at):
    code, _, _ = run_trim(at)
    # The wake bench runs at every corner and already carries the trim, so it also checks the written code.
    check_nearest(at, code)
    times, swings, duties, margins, waits = [], [], [], [], []
    for bank in (8, 15):
        density, sigma = noise_sigma(at, code, bank, None)
        say(f"noise_density_bank{bank}_pa_rthz", density * 1e12, 3)
        say(f"noise_sigma_bank{bank}_ua", sigma * 1e6, 3)
        saves = [*TANK, "v(out)", *[node for pair in GATES_AND_SOURCES for node in pair]]
        text = deck(f"wake at bank {bank}", at, codes=[(0, code)], bank=bank, vtune=HOLD_VTUNE, sigma=sigma,
                    stop=WAKE_STOP, saves=saves)
        data = simulate(f"wake{bank}", text)
        t, v, out = vector(data, "time"), differential(data), vector(data, "v(out)")
        release = RELEASE + EDGE / 2
        times.append(measure.settling_time(t, v, release))
        start, stop = t[-1] - STEADY_WINDOW, t[-1]
        inside = t >= start
        swings.append(100 * float(np.ptp(out[inside])) / at.vdd)
        duties.append(measure.duty(t, out, at.vdd / 2, start, stop))
        margins.append(-min(float(np.min(vector(data, gate)[inside] - vector(data, source)[inside]))
                            for gate, source in GATES_AND_SOURCES))
        say(f"time_bank{bank}_ns", times[-1] * 1e9, 4)
        say("duty_pct", duties[-1], 4)
        say("loop_gain", loop_gain(at, code, bank)[0], 3)

        # OUT WHILE THE CORE STARTS
        final = measure.amplitude(t, v, start, stop)
        swing_time = measure.first_reach(t, np.abs(v), final / 2, release)
        waits.append((measure.edges(t, out, at.vdd / 2, release, swing_time),
                      measure.highest(t, out, release, swing_time), measure.average(t, out, release, swing_time)))
        say(f"swing_half_bank{bank}_ns", (swing_time - release) * 1e9, 4)
        say(f"out_edges_bank{bank}", waits[-1][0], 3)
        say(f"out_wait_max_bank{bank}_v", waits[-1][1], 3)
        say(f"out_wait_mean_bank{bank}_v", waits[-1][2], 3)
    say("loop_gain_code0_bank15", loop_gain(at, 0, 15)[0], 3)
    say("time_ns", measure.worst(times, "max") * 1e9, 4)
    say("out_swing_pct", measure.worst(swings, "min"), 4)
    say("off_vgs_below_zero_mv", measure.worst(margins, "min") * 1e3, 3)
    say("out_edges_before_swing", measure.worst([wait[0] for wait in waits], "max"), 3)
    say("out_wait_max_v", measure.worst([wait[1] for wait in waits], "max"), 3)
    say("out_wait_mean_v", measure.worst([wait[2] for wait in waits], "max"), 3)
    print("out_edges_before_swing: OUT's crossings of VDD/2 from PD release until the tank's differential swing "
          "first reaches half of its final amplitude; out_wait_max_v and out_wait_mean_v are OUT's highest and "
          "mean level over that time; each the larger of banks 8 and 15")


# DRAWN CORE AND TANK
WEAKEST_BANKS = (0, 15)
WEAKEST_VTUNE = (0.3, 0.9, 1.5)
RESONANCE_VTUNE = (0.3, 0.9, 1.5)


def bench_core_oscillation(at):
    """PD release at bias code 0, at the bank code and VTUNE of least loop gain at rest."""
    print(f"core: {spice.require_extracted(['kaglo_core'])}; tank, bias and buffers: schematic")
    gains = {(bank, vtune): loop_gain(at, 0, bank, vtune)[0] for bank in WEAKEST_BANKS for vtune in WEAKEST_VTUNE}
    for (bank, vtune), gain in gains.items():
        print(f"loop gain at rest, bias code 0, bank {bank}, VTUNE {vtune} V: {gain:.3f}")
    bank, vtune = min(gains, key=gains.get)
    say("least_loop_gain", gains[bank, vtune], 3)
    _, sigma = noise_sigma(at, 0, bank, None, vtune)
    text = deck(f"core oscillation at bank {bank}, VTUNE {vtune} V", at, codes=[(0, 0)], bank=bank, vtune=vtune,
                sigma=sigma, stop=CORE_STOP, saves=list(TANK))
    data = simulate("core_oscillation", text)
    t, v = vector(data, "time"), differential(data)
    say("time_ns", measure.settling_time(t, v, RELEASE + EDGE / 2) * 1e9, 4)
    say("min_vdiff_mv", measure.amplitude(t, v, t[-1] - STEADY_WINDOW, t[-1]) * 1e3, 4)


def bench_tank_resonance(at):
    """Small-signal resonance of the tank at rest, the core biased, every bank code at VTUNE 0.3 to 1.5 V."""
    print(f"tank: {spice.require_extracted(['kaglo_tank'])}; core, bias and buffers: schematic")
    points = [(bank, vtune) for bank in range(16) for vtune in RESONANCE_VTUNE]
    control = ""
    for index, (bank, vtune) in enumerate(points):
        control += "".join(f"alter VBANK{bit} dc = {level * at.vdd:g}\n" for bit, level in enumerate(bits(bank)))
        control += f"alter VTUNE dc = {vtune:g}\nop\nac lin 141 1.8g 3.2g\nwrite point{index}.raw {TANK[0]} {TANK[1]}\n"
    text = deck("tank resonance", at, codes=[(0, 0)], bank=0, vtune=RESONANCE_VTUNE[0], stop=0, saves=list(TANK),
                release=None, control=control.strip())
    where = spice.folder("tank_resonance")
    spice.run(text, where, "tank_resonance", minutes=15)
    frequencies = {}
    for index, (bank, vtune) in enumerate(points):
        frequencies.setdefault(bank, []).append(resonance(raw.read(where / f"point{index}.raw"))[0])
    for bank in range(16):
        print(f"bank {bank:2d}: " + " ".join(f"{value / 1e9:.4f}" for value in frequencies[bank])
              + " GHz at VTUNE " + " ".join(map(str, RESONANCE_VTUNE)))
    say("coverage_pct", coverage(frequencies), 4)
    low, high = band_margins(frequencies)
    say("low_edge_margin_mhz", low / 1e6, 4)
    say("high_edge_margin_mhz", high / 1e6, 4)


# TUNING SCHEDULE
TUNING_POINTS = (0.3, 0.6, 0.9, 1.2, 1.5)
MID_RANGE = (0.6, 1.2)
TUNING_START = 130e-9
CODE_SETTLE = 20e-9
POINT_SETTLE = 3e-9
POINT_WINDOW = 5e-9
BAND = (2.400e9, 2.4835e9)


def tuning_schedule():
    """Every bank code in turn, each with every VTUNE point, as (start, stop, code, vtune) windows."""
    windows, time = [], TUNING_START
    for code in range(16):
        time += CODE_SETTLE
        for vtune in TUNING_POINTS:
            time += POINT_SETTLE
            windows.append((time, time + POINT_WINDOW, code, vtune))
            time += POINT_WINDOW
    return windows


def coverage(frequencies):
    """Share of the band inside the union of the codes' tuning ranges."""
    ranges = sorted((min(values), max(values)) for values in frequencies.values())
    covered, reach = 0.0, BAND[0]
    for low, high in ranges:
        low, high = max(low, reach), min(high, BAND[1])
        if high > low:
            covered += high - low
            reach = high
    return 100 * covered / (BAND[1] - BAND[0])


def band_margins(frequencies):
    """How far the lowest frequency reached lies under the band, and the highest above it."""
    values = [value for values in frequencies.values() for value in values]
    return BAND[0] - min(values), max(values) - BAND[1]


def bank_steps(frequencies, points=TUNING_POINTS, hold=HOLD_VTUNE, mid_range=MID_RANGE):
    """Largest frequency step between neighbouring codes at the hold point, and the smallest mid-range span."""
    at = {vtune: index for index, vtune in enumerate(points)}
    codes = sorted(frequencies)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise BenchError(f"bank codes {codes} are not a run from 0")
    steps = [abs(frequencies[code + 1][at[hold]] - frequencies[code][at[hold]]) for code in codes[:-1]]
    spans = [abs(frequencies[code][at[mid_range[0]]] - frequencies[code][at[mid_range[1]]]) for code in codes]
    return max(steps), min(spans)


# TUNING GAIN
# The slope of a monotone cubic (PCHIP) through each code's five points. At a point it is a weighted
# harmonic mean of the two neighbouring chords, so it reads a little under the slope where the curve bends.
GAIN_FLOOR = 40e6
GAIN_GRID = 1e-3


def tuning_gain(frequencies, codes, points=TUNING_POINTS, mid_range=MID_RANGE, hold=HOLD_VTUNE, floor=GAIN_FLOOR):
    """KVCO of each code at the hold point and its least and largest magnitude inside mid-range; over the
    codes given, the least magnitude inside mid-range, the largest over the least there, and the widest
    VTUNE range where every code's magnitude is at least floor."""
    from scipy.interpolate import PchipInterpolator

    codes = sorted(codes)
    if not codes or any(code not in frequencies for code in codes):
        raise BenchError(f"codes {codes} are not all in the tuning table")
    points = np.asarray(points, dtype=float)
    if len(points) < 3 or np.any(np.diff(points) <= 0):
        raise BenchError(f"VTUNE points {list(points)} are not three or more rising values")
    grid = np.linspace(points[0], points[-1], round((points[-1] - points[0]) / GAIN_GRID) + 1)
    inside = (grid >= mid_range[0] - GAIN_GRID / 2) & (grid <= mid_range[1] + GAIN_GRID / 2)
    per_code, magnitudes = {}, []
    for code in codes:
        values = np.asarray(frequencies[code], dtype=float)
        if values.shape != points.shape or not np.all(np.isfinite(values)):
            raise BenchError(f"bank {code} has {len(values)} frequencies for {len(points)} VTUNE points")
        slope = PchipInterpolator(points, values).derivative()
        magnitude = np.abs(slope(grid))
        magnitudes.append(magnitude)
        per_code[code] = {"hold": float(slope(hold)), "least": float(np.min(magnitude[inside])),
                          "largest": float(np.max(magnitude[inside]))}
    least = min(values["least"] for values in per_code.values())
    largest = max(values["largest"] for values in per_code.values())

    # Widest run of grid points where every code holds the floor
    held = np.all(np.array(magnitudes) >= floor, axis=0)
    edges = np.diff(np.concatenate(([0], held.astype(int), [0])))
    starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1
    if len(starts) == 0:
        raise BenchError(f"no VTUNE point holds {floor / 1e6:g} MHz/V for every code")
    widest = int(np.argmax(grid[stops] - grid[starts]))
    return {"codes": per_code, "least": least, "spread": largest / least if least > 0 else None,
            "range": (float(grid[starts[widest]]), float(grid[stops[widest]]))}


def bench_tuning(at):
    print(f"core and tank: {spice.require_extracted(['kaglo_core', 'kaglo_tank'])}")
    code, _, _ = run_trim(at)
    windows = tuning_schedule()
    stop = windows[-1][1]
    changes = [start - POINT_SETTLE - (CODE_SETTLE if vtune == TUNING_POINTS[0] else 0) for start, _, _, vtune in windows]
    tune = [(0, TUNING_POINTS[0])] + [(change, vtune) for change, (_, _, _, vtune) in zip(changes, windows)]
    banks = [(0, 0)] + [(change, bank) for change, (_, _, bank, vtune) in zip(changes, windows) if vtune == TUNING_POINTS[0]]
    text = deck("tuning", at, codes=[(0, code)], bank=banks, vtune=tune, sigma=noise_sigma(at, code, 0, None)[1],
                stop=stop, saves=[*TANK, *BANK_NODES, *SWITCH_GATES, *PULLUP_NODES, *INVERTED_BANK, "v(vtune)"])
    data = simulate("tuning", text, minutes=15)
    t, v = vector(data, "time"), differential(data)
    frequencies, amplitudes = {}, {}
    for start, end, bank, vtune in windows:
        frequencies.setdefault(bank, []).append(measure.frequency(t, v, start, end))
        amplitudes.setdefault(bank, []).append(measure.amplitude(t, v, start, end))
    for bank in range(16):
        print(f"bank {bank:2d}: " + " ".join(f"{value / 1e9:.4f}" for value in frequencies[bank]) + " GHz, "
              + " ".join(f"{value * 1e3:.0f}" for value in amplitudes[bank]) + " mV at VTUNE " + " ".join(map(str, TUNING_POINTS)))
    reaching = [bank for bank in range(16) if max(frequencies[bank]) >= BAND[0] and min(frequencies[bank]) <= BAND[1]]
    if not reaching:
        raise BenchError("no bank code reaches the band")
    after = t >= TUNING_START
    steady_windows = np.zeros_like(t, dtype=bool)
    for start, end, _, _ in windows:
        steady_windows |= (t >= start) & (t <= end)
    drains = [vector(data, node)[after] for node in BANK_NODES]
    gate_drain = [vector(data, node)[after] - vector(data, SWITCH_GATES[int(node[-2])])[after] for node in BANK_NODES]
    gate_source = [vector(data, node)[after] for node in SWITCH_GATES]
    settled = [vector(data, node)[steady_windows] for node in BANK_NODES]
    say("min_vdiff_mv", measure.worst([value for bank in reaching for value in amplitudes[bank]], "min") * 1e3, 4)
    say("coverage_pct", coverage(frequencies), 4)
    low, high = band_margins(frequencies)
    say("low_edge_margin_mhz", low / 1e6, 4)
    say("high_edge_margin_mhz", high / 1e6, 4)
    step, span = bank_steps(frequencies)
    say("largest_bank_step_mhz", step / 1e6, 4)
    say("smallest_mid_range_span_mhz", span / 1e6, 4)
    say("span_less_step_mhz", (span - step) / 1e6, 4)

    # TUNING GAIN OF THE CODES THAT REACH THE BAND
    gain = tuning_gain(frequencies, range(16))
    for bank, values in gain["codes"].items():
        print(f"bank {bank:2d} KVCO: {values['hold'] / 1e6:.1f} MHz/V at {HOLD_VTUNE} V, magnitude "
              f"{values['least'] / 1e6:.1f} to {values['largest'] / 1e6:.1f} MHz/V over {MID_RANGE[0]} to "
              f"{MID_RANGE[1]} V{'' if bank in reaching else ', does not reach the band'}")
    reached = tuning_gain(frequencies, reaching)
    say("least_kvco_mhz_v", reached["least"] / 1e6, 4)
    if reached["spread"] is None:
        print("kvco_spread has no value: a code's gain vanishes inside mid-range")
    else:
        say("kvco_spread", reached["spread"], 3)
    say("kvco_floor_low_v", reached["range"][0], 3)
    say("kvco_floor_high_v", reached["range"][1], 3)
    print(f"KVCO is the slope of a monotone cubic (PCHIP) through each code's {len(TUNING_POINTS)} points, read "
          f"every {GAIN_GRID * 1e3:g} mV; least_kvco_mhz_v and kvco_spread are over {MID_RANGE[0]} to "
          f"{MID_RANGE[1]} V and the codes that reach the band, and kvco_floor_low_v to kvco_floor_high_v is the "
          f"widest VTUNE range where every such code has at least {GAIN_FLOOR / 1e6:g} MHz/V")
    pullups = [vector(data, node)[after] for node in PULLUP_NODES]
    pullup_gate = [vector(data, INVERTED_BANK[int(node[-2])])[after] - vector(data, node)[after] for node in PULLUP_NODES]
    varactor = [np.abs(vector(data, "v(vtune)")[after] - vector(data, node)[after]) for node in TANK]
    stresses = {"switch drain": drains, "switch gate-drain": gate_drain, "switch gate-source": gate_source,
                "pull-up drain-source": [at.vddrf - u for u in pullups],
                "pull-up gate-source": pullup_gate, "varactor gate-tank": varactor}
    for name, values in stresses.items():
        print(f"largest {name} voltage: {max(float(np.max(np.abs(value))) for value in values):.3f} V")
    say("switch_voltage_v", max(float(np.max(np.abs(value))) for values in stresses.values() for value in values), 4)
    say("switch_node_min_v", min(float(np.min(d)) for d in settled), 3)
    say("bank_codes_reaching_band", len(reaching), 3)


BENCHES = {"trim": bench_trim, "tuning": bench_tuning, "typical": bench_typical, "phase_noise": bench_phase_noise,
           "wake": bench_wake, "core_oscillation": bench_core_oscillation, "tank_resonance": bench_tank_resonance}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaglo.bench")
    parser.add_argument("bench", choices=sorted([*BENCHES, "corners"]))
    parser.add_argument("--codes", help="trim codes file that trim writes and corners reads")
    parser.add_argument("--grounded", action="store_true", help="typical: also run the core with its sources grounded")
    options = parser.parse_args(arguments)
    name = options.bench
    at = spice.corner()
    print(f"bench {name} at {at.name}: {at.process}, VDD {at.vdd} V, VDDRF {at.vddrf} V, {at.temp} C, transistors")
    try:
        if name == "corners":
            bench_corners(at, options.codes or "trim/codes.csv")
        elif name == "trim":
            bench_trim(at, options.codes)
        elif name == "typical":
            bench_typical(at, options.grounded)
        else:
            BENCHES[name](at)
    except (spice.SimulationError, BenchError, measure.MeasureError, trim.TrimError, raw.RawError, ValueError) as failure:
        print(f"{name} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
