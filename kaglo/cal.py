import argparse
import concurrent.futures
import dataclasses
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from kaglo import bench, measure, model, raw, spice, trim

# CHANNELS
# Channel n of Bluetooth LE lies at 2402 + 2n MHz.
CHANNELS = 40
FIRST_CHANNEL = 2402e6
CHANNEL_SPACING = 2e6
HOLD_VTUNE = bench.HOLD_VTUNE
MID_RANGE = (0.6, 1.2)
LOOP_VTUNE = 0.3

# R4 CASE
# The design review's case R4: the channel nearest 0.9% below some code's frequency at the hold point.
R4_OFFSET = 0.009

# LOGIC
RTL = [spice.ROOT / "rtl/band_select.sv", spice.ROOT / "tb/band_select_cosim.sv"]
WRAPPER = "band_select_cosim"
OUTPUTS = ("bank3", "bank2", "bank1", "bank0", "hold", "busy", "done", "error_out")

# SEARCH SCHEDULE
# Icarus takes one d_cosim instance in an ngspice process, so the channels are split over a fixed
# number of processes, each of which runs its searches one after the other, all four at once. A search
# takes about 86.8 us from start to done, so each gets a slot of 90 us and is read 89.5 us after its start.
PROCESSES = 4
SIDE_BY_SIDE = 4
RESET_RELEASE = 0.2e-6
FIRST_START = 1.0e-6
SLOT = 90e-6
READ = 89.5e-6
CHANNEL_LEAD = 0.5e-6
START_WIDTH = 0.5e-6
EDGE = 1e-9
REFERENCE_PERIOD = 31.25e-9
PROCESS_MINUTES = 20

# TIME STEP
# Sixteen points per divided cycle, the model's least, chose the same code for every channel as its
# default of 64 on the tt card, in less than half the run time.
DIVIDED_POINTS = 16

# TUNING CURVES
SWEEP_START, SWEEP_STOP, SWEEP_STEP = 0.3, 1.5, 0.001


class CalError(RuntimeError):
    pass


@dataclasses.dataclass
class Search:
    channel: int
    code: int
    error: bool
    search_us: float


@dataclasses.dataclass
class Landing:
    channel: int
    frequency: float
    code: int
    vtune: float | None  # the VTUNE where the code's curve meets the channel, nearest the hold point
    error: bool

    @property
    def missed(self):
        return self.error or self.vtune is None or not MID_RANGE[0] <= self.vtune <= MID_RANGE[1]


def channel_frequency(channel):
    return FIRST_CHANNEL + CHANNEL_SPACING * channel


def split(channels, processes=PROCESSES):
    """Channels in order, dealt into runs of nearly equal length."""
    channels = list(channels)
    size = -(-len(channels) // processes)
    return [channels[index:index + size] for index in range(0, len(channels), size)]


# PARAMETER CARD
def read_card(path):
    """The .model name and parameters of a card written by kaglo.model.write_parameters."""
    lines = Path(path).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if re.fullmatch(rf"\.model\s+\S+\s+{model.MODULE}\s*", line)]
    if len(found) != 1:
        raise CalError(f"{path} holds {len(found)} .model cards of {model.MODULE}, not one")
    name, values = lines[found[0]].split()[1], {}
    for line in lines[found[0] + 1:]:
        if not line.startswith("+"):
            break
        for key, value in re.findall(r"(\w+)=(\S+)", line):
            try:
                values[key] = float(value)
            except ValueError:
                raise CalError(f"{path} gives {key} as {value!r}") from None
    return name, values


def hold_frequencies(values):
    """Each code's table frequency at the hold point, which must be one of the table's VTUNE points."""
    points = [values.get(f"vtune_{point}") for point in range(len(bench.TUNING_POINTS))]
    if HOLD_VTUNE not in points:
        raise CalError(f"the card's VTUNE points {points} do not hold the hold point {HOLD_VTUNE} V")
    point = points.index(HOLD_VTUNE)
    missing = [code for code in range(model.CODES) if f"freq_{code}_{point}" not in values]
    if missing:
        raise CalError(f"the card has no frequency at the hold point for codes {missing}")
    return np.array([values[f"freq_{code}_{point}"] for code in range(model.CODES)])


def r4_case(frequencies, channels=range(CHANNELS)):
    """The (channel, code) whose channel lies nearest R4_OFFSET below the code's frequency at the hold point."""
    pairs = [(abs(channel_frequency(channel) - (1 - R4_OFFSET) * frequency), channel, code)
             for code, frequency in enumerate(frequencies) for channel in channels]
    _, channel, code = min(pairs)
    return channel, code


def search_card(card, folder):
    """A copy of card in folder that sets DIVIDED_POINTS, for the search runs."""
    lines = Path(card).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\.model\s", line)]
    if len(found) != 1:
        raise CalError(f"{card} holds {len(found)} .model cards, not one")
    end = found[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    lines.insert(end, f"+ div_points={DIVIDED_POINTS}")
    target = Path(folder) / "search_card.inc"
    target.write_text("\n".join(lines) + "\n")
    return target


# LOGIC BUILD
LOCAL_LOGIC = f"{WRAPPER}.vvp"
def compile_logic(folder):
    """Compile the RTL and its d_cosim wrapper with Icarus into folder; raises when Icarus fails."""
    target = Path(folder) / f"{WRAPPER}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-o", str(target), "-s", WRAPPER, *map(str, RTL)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise CalError("iverilog is not on the PATH") from None
    if done.returncode != 0 or not target.exists():
        raise CalError(f"iverilog failed ({done.returncode}): {(done.stdout + done.stderr).strip()[-2000:]}")
    return target


# SEARCH DECK
def start_time(index):
    return FIRST_START + index * SLOT


def pwl(levels, vdd):
    """A PWL source text that holds each (time, level) from its time on, with EDGE between levels."""
    points, level = [f"0 {levels[0][1] * vdd:g}"], levels[0][1]
    for moment, new in levels[1:]:
        if new != level:
            points += [f"{moment:.9g} {level * vdd:g}", f"{moment + EDGE:.9g} {new * vdd:g}"]
            level = new
    return f"pwl({' '.join(points)})"


def search_deck(channels, logic, card, osdi, name, vdd):
    """One ngspice run of the logic and the model through a search for each channel in turn.

    logic is the compiled wrapper's path as the deck gives it to d_cosim: relative to the run folder and in
    lowercase, because ngspice lowercases it."""
    if Path(logic).is_absolute() or logic != logic.lower():
        raise CalError(f"d_cosim's path {logic} would not survive ngspice's lowercasing")
    stop = start_time(len(channels) - 1) + READ
    starts = [start_time(index) for index in range(len(channels))]
    start = [(0, 0)] + [step for moment in starts for step in ((moment, 1), (moment + START_WIDTH, 0))]
    sources = [f"vstart start_source 0 {pwl(start, vdd)}"]
    for bit in range(5, -1, -1):
        levels = [(0, (channels[0] >> bit) & 1)]
        levels += [(moment - CHANNEL_LEAD, (channel >> bit) & 1) for moment, channel in zip(starts[1:], channels[1:])]
        sources.append(f"vchannel{bit} channel{bit}_source 0 {pwl(levels, vdd)}")
    inputs = ["start"] + [f"channel{bit}" for bit in range(5, -1, -1)]
    resistors = "\n".join(f"r{node} {node}_source {node} 200\nc{node} {node} 0 20f" for node in inputs)
    measures = []
    for index, channel in enumerate(channels):
        begin, read = starts[index], starts[index] + READ
        suffix = f"c{channel}"
        measures += [f"meas tran finish_{suffix} when v(done)={vdd / 2:g} rise=1 td={begin:.9g}",
                     f"meas tran error_{suffix} max v(error_out) from={begin:.9g} to={read:.9g}"]
        measures += [f"meas tran {node}_{suffix} find v({node}) at={read:.9g}" for node in ("done", "busy", *OUTPUTS[:4])]
    return f"""* band-select search co-simulated with the VCO model, channels {' '.join(map(str, channels))}

* MODEL
.include "{Path(card).resolve()}"

* REFERENCE
* The 32 MHz reference and the other logic inputs come through 200 ohm with 1 ns edges.
vref ref_source 0 pulse(0 {vdd:g} 10n 1n 1n {REFERENCE_PERIOD / 2 - EDGE:.9g} {REFERENCE_PERIOD:.9g})
rref ref_source ref 200
cref ref 0 20f

* RESET, START AND CHANNEL
vreset reset_source 0 pwl(0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + EDGE:.9g} {vdd:g})
rreset reset_source reset_n 200
creset reset_n 0 20f
{chr(10).join(sources)}
{resistors}

* VTUNE
* While hold is high a switch ties VTUNE to the hold point; otherwise the loop filter's output,
* parked here at the low end of the range, drives it.
vhold hold_point 0 {HOLD_VTUNE:g}
vloop loop_output 0 {LOOP_VTUNE:g}
shold hold_point vtune hold 0 hold_switch
sloop loop_output vtune 0 hold loop_switch
.model hold_switch sw vt={vdd / 2:g} vh=0.1 ron=1k roff=1g
.model loop_switch sw vt={-vdd / 2:g} vh=0.1 ron=1k roff=1g
ctune vtune 0 2p

* VCO MODEL, FULL-RATE OUTPUT OFF SO THAT THE TIME STEP FOLLOWS THE DIVIDED OUTPUT
nvco vtune bank0 bank1 bank2 bank3 outp outn divided freq {name} full_rate=0

* LOGIC
* The bridge thresholds are equal, because a band between them reaches Icarus as x.
aref [ref reset_n start channel5 channel4 channel3 channel2 channel1 channel0 divided]
+ [d_ref d_reset d_start d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0 d_divided] to_digital
.model to_digital adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p

alogic [d_ref d_reset d_start d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0 d_divided]
+ [d_bank3 d_bank2 d_bank1 d_bank0 d_hold d_busy d_done d_error] band_select
.model band_select d_cosim simulation="ivlng" sim_args=["{logic}"] delay=300p

aout [d_bank3 d_bank2 d_bank1 d_bank0 d_hold d_busy d_done d_error]
+ [{' '.join(OUTPUTS)}] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=0.5n t_fall=0.5n
{chr(10).join(f"c{node} {node} 0 10f" for node in OUTPUTS)}

.control
pre_osdi {Path(osdi).resolve()}
set num_threads=1
save {' '.join(OUTPUTS)}
tran 1n {stop:.9g}
{chr(10).join(measures)}
.endc
.end
"""


# SEARCH READINGS
# ngspice prints each measurement as "name = value", a max with "at= time" after it.
MEASURED = re.compile(r"^(\w+)\s+=\s+(\S+)(?:\s+at=\s*\S+)?\s*$", re.M)


def read_searches(output, channels, vdd):
    """The code, error and search time of each channel from a search run's printed measurements.

    Raises CalError when a reading is missing, printed twice, or lies between the logic levels."""
    printed = {}
    for name, value in MEASURED.findall(output):
        printed.setdefault(name.lower(), []).append(value)

    def reading(name):
        values = printed.get(name, [])
        if len(values) != 1:
            raise CalError(f"the search run printed {name} {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise CalError(f"the search run printed {name} as {values[0]!r}") from None
        if not np.isfinite(value):
            raise CalError(f"the search run printed {name} as {value}")
        return value

    def level(name):
        value = reading(name)
        if 0.1 * vdd < value < 0.9 * vdd:
            raise CalError(f"{name} reads {value:g} V, between the logic levels")
        return value > vdd / 2

    searches = []
    for index, channel in enumerate(channels):
        suffix = f"c{channel}"
        begin = start_time(index)
        finish = reading(f"finish_{suffix}")
        if not begin < finish < begin + READ:
            raise CalError(f"channel {channel}: done rose at {finish * 1e6:.3f} us, outside its slot from "
                           f"{begin * 1e6:.3f} us")
        if not level(f"done_{suffix}") or level(f"busy_{suffix}"):
            raise CalError(f"channel {channel}: the search had not ended when it was read")
        code = sum(level(f"bank{bit}_{suffix}") << bit for bit in range(4))
        error = reading(f"error_{suffix}") > vdd / 2
        searches.append(Search(channel, code, error, (finish - begin) * 1e6))
    return searches


def run_searches(folder, logic, card, osdi, name, vdd, channels=range(CHANNELS), side_by_side=SIDE_BY_SIDE):
    """Run the channels' searches in PROCESSES ngspice runs, side_by_side at a time, each in its own folder.

    Returns the searches in channel order and the wall time of each run."""
    groups = split(channels)

    def one(index):
        where = Path(folder) / f"search_{index}"
        where.mkdir(parents=True, exist_ok=True)
        # ngspice lowercases d_cosim's sim_args, so the logic sits beside the deck under a lowercase name.
        local = where / LOCAL_LOGIC
        shutil.copyfile(logic, local)
        began = time.monotonic()
        output = spice.run(search_deck(groups[index], local.name, card, osdi, name, vdd), where, "search",
                           minutes=PROCESS_MINUTES)
        return read_searches(output, groups[index], vdd), time.monotonic() - began

    with concurrent.futures.ThreadPoolExecutor(max_workers=side_by_side) as pool:
        results = list(pool.map(one, range(len(groups))))
    searches = [search for found, _ in results for search in found]
    if [search.channel for search in searches] != list(channels):
        raise CalError("the search runs did not read every channel once")
    return searches, [seconds for _, seconds in results]


# TUNING CURVES
def curve_deck(card, osdi, name, vdd):
    """Every code of the model side by side, VTUNE swept, each code's freq port saved."""
    instances = []
    for code in range(model.CODES):
        banks = " ".join("high" if (code >> bit) & 1 else "0" for bit in range(4))
        instances.append(f"n{code} vtune {banks} outp{code} outn{code} div{code} freq{code} {name} full_rate=0")
    saves = " ".join(f"v(freq{code})" for code in range(model.CODES))
    return f"""* tuning curve of every code of the VCO model
.include "{Path(card).resolve()}"
vtune vtune 0 {HOLD_VTUNE:g}
vhigh high 0 {vdd:g}
{chr(10).join(instances)}
.control
pre_osdi {Path(osdi).resolve()}
set filetype=binary
dc vtune {SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g}
write curves.raw {saves}
.endc
.end
"""


def read_curves(data):
    """The swept VTUNE and each code's frequency (Hz) from the curve run's raw data."""
    vtune = bench.vector(data, "v(v-sweep)")
    frequency = np.array([bench.vector(data, f"v(freq{code})") * 1e9 for code in range(model.CODES)])
    expected = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
    if len(vtune) != expected or not np.all(np.isfinite(frequency)):
        raise CalError(f"the curve run gave {len(vtune)} points of {expected}, or a frequency that is not finite")
    return vtune, frequency


def run_curves(folder, card, osdi, name, vdd):
    where = Path(folder) / "curves"
    where.mkdir(parents=True, exist_ok=True)
    model.run_model(where, curve_deck(card, osdi, name, vdd), "curves")
    return read_curves(raw.read(where / "curves.raw"))


# LANDING
def crossings(vtune, frequency, target):
    """Every VTUNE where a swept curve meets target, by straight lines between sweep points."""
    vtune, offset = np.asarray(vtune, dtype=float), np.asarray(frequency, dtype=float) - target
    found = list(vtune[offset == 0])
    sides = np.nonzero(offset[:-1] * offset[1:] < 0)[0]
    found += [vtune[i] - offset[i] * (vtune[i + 1] - vtune[i]) / (offset[i + 1] - offset[i]) for i in sides]
    return sorted(float(value) for value in found)


def landing_vtune(vtune, frequency, target):
    """The crossing nearest the hold point, or None when the curve never meets target."""
    found = crossings(vtune, frequency, target)
    return min(found, key=lambda value: abs(value - HOLD_VTUNE)) if found else None


def land(searches, vtune, curves):
    return [Landing(search.channel, channel_frequency(search.channel), search.code,
                    landing_vtune(vtune, curves[search.code], channel_frequency(search.channel)), search.error)
            for search in searches]


# REPORT
def describe(landing):
    needs = "none" if landing.vtune is None else f"{landing.vtune:.3f} V"
    return (f"channel {landing.channel} ({landing.frequency / 1e6:.0f} MHz): code {landing.code}, VTUNE {needs}"
            + (", error output rose" if landing.error else ""))


def report(landings, hold, seconds, count):
    for landing in landings:
        print(describe(landing))
    misses = [landing for landing in landings if landing.missed]
    for landing in misses:
        print(f"missed: {describe(landing)}")
    channel, code = r4_case(hold)
    r4 = next(landing for landing in landings if landing.channel == channel)
    print(f"R4 case: channel {channel} ({channel_frequency(channel) / 1e6:.0f} MHz) lies "
          f"{100 * (1 - channel_frequency(channel) / hold[code]):.2f}% below code {code} "
          f"({hold[code] / 1e6:.1f} MHz at {HOLD_VTUNE:g} V); {describe(r4)}")
    bench.say("r4_channel", channel, 3)
    if r4.vtune is not None:
        bench.say("r4_vtune_v", r4.vtune, 4)
    print(f"wall time per search: {sum(seconds) / count:.1f} s ({len(seconds)} ngspice runs of "
          f"{', '.join(f'{value:.0f}' for value in seconds)} s)")
    return misses


def cal(folder, card, osdi, side_by_side=SIDE_BY_SIDE):
    """Search every channel against the compiled model and its card; print the list and the figures."""
    name, values = read_card(card)
    if "vdd" not in values:
        raise CalError(f"{card} gives no vdd")
    vdd = values["vdd"]
    hold = hold_frequencies(values)
    logic = compile_logic(folder)
    vtune, curves = run_curves(folder, card, osdi, name, vdd)
    searches, seconds = run_searches(folder, logic, search_card(card, folder), osdi, name, vdd,
                                     side_by_side=side_by_side)
    landings = land(searches, vtune, curves)
    misses = report(landings, hold, seconds, len(searches))
    times = [search.search_us for search in searches]
    bench.say("search_us_min", min(times), 5)
    bench.say("search_us_max", max(times), 5)
    bench.say("missed_channels", len(misses), 3)


# COMMANDS
def command_bench(at):
    tables = model.transistor_tables(at)
    where = spice.folder("cal")
    card = model.write_parameters(tables, where / f"{model.MODULE}.inc", f"{model.MODULE}_{at.name}",
                                  command="python3 -m kaglo.cal bench")
    cal(where, card, model.compile_model(where))


def command_list(card):
    where = spice.folder("cal")
    cal(where, card, model.compile_model(where))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaglo.cal")
    parser.add_argument("command", choices=["bench", "list"])
    parser.add_argument("--card", help="for list, the model card to search against (default: the committed "
                        "model/kaglo_vco_CORNER.inc)")
    options = parser.parse_args(arguments)
    at = spice.corner()
    try:
        if options.command == "bench":
            print(f"cal bench at {at.name}: {at.process}, VDD {at.vdd} V, VDDRF {at.vddrf} V, {at.temp} C, "
                  "tables from transistors")
            command_bench(at)
        else:
            card = Path(options.card) if options.card else spice.ROOT / "model" / f"{model.MODULE}_{at.name}.inc"
            print(f"cal list at {at.name}, tables from {card}")
            command_list(card)
    except (CalError, model.ModelError, spice.SimulationError, bench.BenchError, measure.MeasureError,
            trim.TrimError, raw.RawError, OSError, ValueError, KeyError) as failure:
        print(f"cal {options.command} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
