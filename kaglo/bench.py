import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from kaglo import measure, phase_noise, raw, spice, trim

# BENCH CONDITIONS
HOLD_VTUNE = 0.9
TRIM_BANK = 8
TRIM_TEMPERATURE = 27
TANK_INDUCTANCE = 16e-9
OFFSET = 1e6
EDGE = 100e-12
SOURCE_RESISTANCE = "1k"
STEP = 10e-12
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# TRIM SCHEDULE
RELEASE = 2e-9
FIRST_WINDOW = 130e-9
CODE_WINDOW = 25e-9
SETTLE = 12.5e-9

# STEADY STATE
STEADY_STOP = 160e-9
STEADY_WINDOW = 50e-9
WAKE_STOP = 300e-9

TANK = "v(xdut.tankp)", "v(xdut.tankn)"
DRAINS = "@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]", "@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]"
GATES_AND_SOURCES = ("v(xdut.xcore.gp)", "v(xdut.srcp)"), ("v(xdut.xcore.gn)", "v(xdut.srcn)")
BANK_NODES = [f"v(xdut.xtank.x{side}{bit})" for side in "pn" for bit in range(4)]
PULLUP_NODES = [f"v(xdut.xtank.u{side}{bit})" for side in "pn" for bit in range(4)]
INVERTED_BANK = [f"v(xdut.xtank.bankb{bit})" for bit in range(4)]


class BenchError(RuntimeError):
    pass


def say(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


# DECK
def logic(name, node, steps, vdd):
    """A VDD logic input from a PWL source with real edges behind the source resistance."""
    points, level = [f"0 {steps[0][1] * vdd:g}"], steps[0][1]
    for time, new in steps[1:]:
        if new != level:
            points += [f"{time:.6g} {level * vdd:g}", f"{time + EDGE:.6g} {new * vdd:g}"]
            level = new
    return f"V{name} {node}_source 0 PWL({' '.join(points)})\nR{name} {node}_source {node} {SOURCE_RESISTANCE}\n"


def deck(title, at, *, codes, bank, vtune, stop, saves, sigma=0.0, temperature=None, release=RELEASE,
         ground_sources=False, control=None):
    """The whole macro with its bench: supplies, reference, logic inputs, prescaler load and seeded noise.

    With release None, PD stays low for operating-point, AC and noise analyses, and the noise source
    carries the AC drive instead of the seeded samples."""
    text = f"* {title}\n" + spice.header(at)
    if temperature is not None:
        text += f".temp {temperature}\n"
    text += spice.cells() + spice.macro() + f'.include "{STANDARD_CELLS}"\n'
    text += f"""
* SUPPLIES
VRF vddrf 0 {at.vddrf}
VDD vdd 0 {at.vdd}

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
    if isinstance(vtune, (int, float)):
        text += f"VTUNE vtune_source 0 {vtune:g}\n"
    else:
        points, level = [f"0 {vtune[0][1]:g}"], vtune[0][1]
        for time, new in vtune[1:]:
            points += [f"{time:.6g} {level:g}", f"{time + EDGE:.6g} {new:g}"]
            level = new
        text += f"VTUNE vtune_source 0 PWL({' '.join(points)})\n"
    text += "RTUNE vtune_source vtune 100\nCTUNE vtune 0 2p\n"
    text += f"""
* PRESCALER INPUT AND ITS WIRE
XPRESCALER out 0 0 vdd vdd prescaler sky130_fd_sc_hd__inv_1
CWIRE out 0 10f
CPRESCALER prescaler 0 5f

* MACRO
XDUT vddrf vdd 0 vtune bank0 bank1 bank2 bank3 bias0 bias1 bias2 bias3 pd iref out kaglo

* SEEDED THERMAL NOISE ACROSS THE TANK
INOISE xdut.tankn xdut.tankp dc 0 {"ac 1" if release is None else f"trrandom(2 {STEP:g} 0 {sigma:.4g} 0)"}
"""
    if ground_sources:
        text += "VGROUNDP xdut.srcp 0 0\nVGROUNDN xdut.srcn 0 0\n"
    if control is None:
        text += f".save {' '.join(saves)}\n"
        control = f"tran {STEP:g} {stop:g} 0 {STEP:g}\nwrite run.raw {' '.join(saves)}"
    text += f".control\nset filetype=binary\n{control}\n.endc\n.end\n"
    return text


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
def noise_sigma(at, code, bank, temperature):
    """Seeded noise sized from .noise: the tank's input-referred noise current at the rest point near f0."""
    control = "op\nnoise v(xdut.tankp,xdut.tankn) INOISE lin 5 2.2g 2.7g\nsetplot noise1\nwrite run.raw inoise_spectrum"
    text = deck("noise level at rest", at, codes=[(0, code)], bank=bank, vtune=HOLD_VTUNE, stop=0,
                saves=list(TANK), temperature=temperature, release=None, control=control)
    data = simulate(f"noise_level_{at.name}_{code}_{bank}_{temperature}", text, minutes=5)
    density = float(np.max(np.abs(vector(data, "inoise_spectrum"))))
    if not math.isfinite(density) or density <= 0:
        raise BenchError(f"the noise run gave an input noise of {density}")
    # A held random sample every STEP has a one-sided density of 2 sigma^2 STEP at low frequency.
    return density, density / math.sqrt(2 * STEP)


# TRIM
def window_end(code):
    return RELEASE + FIRST_WINDOW + code * CODE_WINDOW


def run_trim(at):
    """The production trim at 27 C: release at code 0 with seeded noise, then step every code upward."""
    print(f"trim at {TRIM_TEMPERATURE} C, bank {TRIM_BANK}, VTUNE {HOLD_VTUNE} V")
    density, sigma = noise_sigma(at, 0, TRIM_BANK, TRIM_TEMPERATURE)
    schedule = [(0, 0)] + [(window_end(code - 1), code) for code in range(1, 16)]
    text = deck("production trim", at, codes=schedule, bank=TRIM_BANK, vtune=HOLD_VTUNE, sigma=sigma,
                stop=window_end(15), saves=[*TANK, "i(vrf)"], temperature=TRIM_TEMPERATURE)
    data = simulate("trim", text)
    t, v, current = vector(data, "time"), differential(data), -vector(data, "i(vrf)")
    readings = []
    for code in range(16):
        stop = window_end(code)
        start = stop - (CODE_WINDOW - SETTLE)
        middle = (start + stop) / 2
        first, second = swing(t, v, start, middle), swing(t, v, middle, stop)
        readings.append(trim.Reading(code, measure.average(t, current, start, stop) * 1e3, second * 1e3,
                                     100 * (second - first) / max(first, 1e-6)))
    code = trim.choose_code(readings)
    say("trim_code", code)
    say("trim_current_ma", readings[code].current_ma)
    say("trim_noise_ua", sigma * 1e6, 3)
    return code, readings


def swing(t, v, start, stop):
    """Half the peak-to-peak over a window: a dead code reads its noise, so no cycle count is needed."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 100:
        raise BenchError(f"window {start:g} to {stop:g} holds too few points")
    return float(np.ptp(v[inside]) / 2)


# STEADY STATE
def steady(at, code, bank, vtune=HOLD_VTUNE, ground_sources=False, name="steady"):
    density, sigma = noise_sigma(at, code, bank, None)
    saves = [*TANK, "i(vrf)", "i(vdd)", "v(out)", *DRAINS, *[node for pair in GATES_AND_SOURCES for node in pair]]
    text = deck(name, at, codes=[(0, code)], bank=bank, vtune=vtune, sigma=sigma, stop=STEADY_STOP, saves=saves,
                ground_sources=ground_sources)
    if ground_sources:
        # Without the source coil the pair may start too slowly from noise alone, so it gets a small kick.
        text = text.replace(".save", ".ic v(xdut.tankp)={0} v(xdut.tankn)={1}\n.save".format(at.vddrf + 0.02, at.vddrf - 0.02))
    data = simulate(name, text)
    t, v = vector(data, "time"), differential(data)
    stop = t[-1]
    start = stop - STEADY_WINDOW
    figures = {"frequency": measure.frequency(t, v, start, stop), "amplitude": measure.amplitude(t, v, start, stop),
               "current": measure.average(t, -vector(data, "i(vrf)"), start, stop),
               "vdd_current": measure.average(t, -vector(data, "i(vdd)"), start, stop)}
    drain = (vector(data, f"i({DRAINS[0]})") - vector(data, f"i({DRAINS[1]})")) / 2
    fundamental = abs(measure.fundamental(t, drain, figures["frequency"], start, stop))
    figures["resistance"] = figures["amplitude"] / fundamental
    inside = (t >= start) & (t <= stop)
    figures["off_vgs"] = min(float(np.min(vector(data, gate)[inside] - vector(data, source)[inside]))
                             for gate, source in GATES_AND_SOURCES)
    out = vector(data, "v(out)")
    figures["swing"] = float(np.ptp(out[inside]))
    figures["duty"] = measure.duty(t, out, at.vdd / 2, start, stop)
    return figures, (t, v, out)


def estimate(at, figures):
    gamma = device_gamma(at, figures["vbias"])
    value = phase_noise.estimate_dbc_hz(figures["resistance"], figures["amplitude"], figures["current"], gamma,
                                        figures["frequency"], TANK_INDUCTANCE, OFFSET, at.temp + 273.15)
    return value, gamma


def rest_bias(at, code, bank):
    control = "op\nwrite run.raw v(xdut.vbias)"
    text = deck("rest bias", at, codes=[(0, code)], bank=bank, vtune=HOLD_VTUNE, stop=0, saves=["v(xdut.vbias)"],
                release=None, control=control)
    return float(vector(simulate(f"rest_bias_{at.name}_{code}_{bank}", text, minutes=5), "v(xdut.vbias)")[0])


def device_gamma(at, vbias):
    """gamma = S_id / (4kT gm) of one pair device at its rest bias, from .noise at 1 GHz, clear of flicker noise."""
    device = "@m.xpair.msky130_fd_pr__nfet_01v8"
    text = f"""* pair device noise at rest
{spice.header(at)}
VG gate 0 dc {vbias:.6g} ac 1
VD supply 0 {at.vddrf}
VSENSE supply drain 0
XPAIR drain gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=40 ad=8.7 as=9.135 pd=71.6 ps=75.18 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0
HSENSE sense 0 VSENSE 1
.control
op
let transconductance = {device}[gm]
print transconductance
noise v(sense) VG lin 1 1g 1g
setplot noise1
print onoise_spectrum
.endc
.end
"""
    output = spice.run(text, spice.folder(f"gamma_{at.name}"), "gamma", minutes=2)
    gm = number_after(output, "transconductance")
    density = number_after(output, "onoise_spectrum")
    return phase_noise.gamma_from_noise(density ** 2, gm, at.temp + 273.15)


def number_after(output, name):
    for line in output.split("\n"):
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0].lower() == name:
            try:
                return float(words[-1])
            except ValueError:
                break
    raise BenchError(f"ngspice printed no number for {name}")


# LOOP GAIN AT REST
def loop_gain(at, code, bank):
    """Negative conductance of the pair over the tank's loss, from the differential admittance at rest.

    The tank is driven by a differential AC current with the pair on, then with PD asserted. At each
    resonance the real admittance is the tank loss less the pair's negative conductance."""
    control = (f"op\nac lin 401 1.8g 3.2g\nwrite active.raw {TANK[0]} {TANK[1]}\n"
               f"alter VPD dc = {at.vdd}\nop\nac lin 401 1.8g 3.2g\nwrite passive.raw {TANK[0]} {TANK[1]}")
    text = deck("loop gain at rest", at, codes=[(0, code)], bank=bank, vtune=HOLD_VTUNE, stop=0, saves=list(TANK),
                release=None, control=control)
    where = spice.folder(f"loop_gain_{at.name}_{code}_{bank}")
    spice.run(text, where, "loop_gain", minutes=5)
    conductances = []
    for data in (raw.read(where / "active.raw"), raw.read(where / "passive.raw")):
        frequency = np.real(vector(data, "frequency"))
        admittance = 1 / (data[TANK[0]] - data[TANK[1]])
        susceptance = np.imag(admittance)
        index = np.nonzero(np.diff(np.sign(susceptance)) > 0)[0]
        if len(index) != 1:
            raise BenchError(f"the admittance crosses resonance {len(index)} times between 1.8 and 3.2 GHz")
        i = index[0]
        share = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
        conductances.append(float(np.real(admittance[i]) + share * np.real(admittance[i + 1] - admittance[i])))
    active, passive = conductances
    if passive <= 0:
        raise BenchError(f"the tank's conductance with PD asserted is {passive:g} S")
    return 1 - active / passive


# BENCHES
def bench_trim(at, codes=None):
    code, readings = run_trim(at)
    for reading in readings:
        print(f"code {reading.code:2d}: {reading.current_ma:.3f} mA, {reading.amplitude_mv:.0f} mV, "
              f"change {reading.amplitude_change_pct:+.1f}%")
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


def bench_typical(at):
    code, _ = run_trim(at)
    figures, _ = steady(at, code, TRIM_BANK)
    figures["vbias"] = rest_bias(at, code, TRIM_BANK)
    say("freq_ghz", figures["frequency"] / 1e9, 6)
    say("core_power_mw", figures["current"] * at.vddrf * 1e3)
    say("core_current_ma", figures["current"] * 1e3)
    say("amplitude_mv", figures["amplitude"] * 1e3)
    say("tank_resistance_ohm", figures["resistance"])
    say("tank_power_mw", figures["amplitude"] ** 2 / (2 * figures["resistance"]) * 1e3)
    say("off_vgs_min_v", figures["off_vgs"], 3)
    value, gamma = estimate(at, figures)
    say("gamma", gamma, 3)
    say("phase_noise_estimate_dbc_hz", value, 4)
    grounded, _ = steady(at, code, TRIM_BANK, ground_sources=True, name="grounded")
    grounded["vbias"] = figures["vbias"]
    say("grounded_freq_ghz", grounded["frequency"] / 1e9, 6)
    say("grounded_amplitude_mv", grounded["amplitude"] * 1e3)
    say("grounded_off_vgs_min_v", grounded["off_vgs"], 3)
    say("grounded_phase_noise_estimate_dbc_hz", estimate(at, grounded)[0], 4)


def bench_phase_noise(at):
    code, _ = run_trim(at)
    figures, _ = steady(at, code, TRIM_BANK)
    figures["vbias"] = rest_bias(at, code, TRIM_BANK)
    value, gamma = estimate(at, figures)
    say("freq_ghz", figures["frequency"] / 1e9, 6)
    say("amplitude_mv", figures["amplitude"] * 1e3)
    say("tank_resistance_ohm", figures["resistance"])
    say("core_current_ma", figures["current"] * 1e3)
    say("gamma", gamma, 3)
    say("estimate_dbc_hz", value, 4)


def bench_wake(at):
    code, _ = run_trim(at)
    times, swings, duties, margins = [], [], [], []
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
        say("loop_gain", loop_gain(at, code, bank), 3)
    say("loop_gain_code0_bank15", loop_gain(at, 0, 15), 3)
    say("time_ns", measure.worst(times, "max") * 1e9, 4)
    say("out_swing_pct", measure.worst(swings, "min"), 4)
    say("off_vgs_below_zero_mv", measure.worst(margins, "min") * 1e3, 3)


# TUNING SCHEDULE
TUNING_POINTS = (0.3, 0.6, 0.9, 1.2, 1.5)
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


def bench_tuning(at):
    code, _ = run_trim(at)
    windows = tuning_schedule()
    stop = windows[-1][1]
    changes = [start - POINT_SETTLE - (CODE_SETTLE if vtune == TUNING_POINTS[0] else 0) for start, _, _, vtune in windows]
    tune = [(0, TUNING_POINTS[0])] + [(change, vtune) for change, (_, _, _, vtune) in zip(changes, windows)]
    banks = [(0, 0)] + [(change, bank) for change, (_, _, bank, vtune) in zip(changes, windows) if vtune == TUNING_POINTS[0]]
    gates = [f"v(bank{bit})" for bit in range(4)]
    text = deck("tuning", at, codes=[(0, code)], bank=banks, vtune=tune, sigma=noise_sigma(at, code, 0, None)[1],
                stop=stop, saves=[*TANK, *BANK_NODES, *gates, *PULLUP_NODES, *INVERTED_BANK, "v(vtune)"])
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
    gate_drain = [vector(data, node)[after] - vector(data, gates[int(node[-2])])[after] for node in BANK_NODES]
    settled = [vector(data, node)[steady_windows] for node in BANK_NODES]
    say("min_vdiff_mv", measure.worst([value for bank in reaching for value in amplitudes[bank]], "min") * 1e3, 4)
    say("coverage_pct", coverage(frequencies), 4)
    pullups = [vector(data, node)[after] for node in PULLUP_NODES]
    pullup_gate = [vector(data, INVERTED_BANK[int(node[-2])])[after] - vector(data, node)[after] for node in PULLUP_NODES]
    varactor = [np.abs(vector(data, "v(vtune)")[after] - vector(data, node)[after]) for node in TANK]
    stresses = {"switch drain": drains, "switch gate-drain": gate_drain, "pull-up drain-source": [at.vddrf - u for u in pullups],
                "pull-up gate-source": pullup_gate, "varactor gate-tank": varactor}
    for name, values in stresses.items():
        print(f"largest {name} voltage: {max(float(np.max(np.abs(value))) for value in values):.3f} V")
    say("switch_voltage_v", max(float(np.max(np.abs(value))) for values in stresses.values() for value in values), 4)
    say("switch_node_min_v", min(float(np.min(d)) for d in settled), 3)
    say("bank_codes_reaching_band", len(reaching), 3)


BENCHES = {"trim": bench_trim, "tuning": bench_tuning, "typical": bench_typical, "phase_noise": bench_phase_noise, "wake": bench_wake}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaglo.bench")
    parser.add_argument("bench", choices=sorted([*BENCHES, "corners"]))
    parser.add_argument("--codes", help="trim codes file that trim writes and corners reads")
    options = parser.parse_args(arguments)
    name = options.bench
    at = spice.corner()
    print(f"bench {name} at {at.name}: {at.process}, VDD {at.vdd} V, VDDRF {at.vddrf} V, {at.temp} C, transistors")
    try:
        if name == "corners":
            bench_corners(at, options.codes or "trim/codes.csv")
        elif name == "trim":
            bench_trim(at, options.codes)
        else:
            BENCHES[name](at)
    except (spice.SimulationError, BenchError, measure.MeasureError, trim.TrimError, raw.RawError) as failure:
        print(f"{name} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
