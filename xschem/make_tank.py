#!/usr/bin/env python3
from pathlib import Path

# SIZES
VARACTOR = dict(W=20, L=0.5, nf=10)
CENTRING_SIDE = 3.55
UNIT_SIDE = 1.9
SWITCH_UNIT_WIDTH = 2.5
PULLUP = dict(W=0.42, L=0.15, nf=1)
PULLUP_RESISTOR_LENGTH = 160
INVERTER_N = dict(W=0.42, L=0.15, nf=1)
INVERTER_P = dict(W=0.84, L=0.15, nf=1)
RAIL_RESISTOR_LENGTH = 160  # 160 kOhm, so the rail recovers from a switch turning on within 0.5 us
RAIL_SINK = dict(W=0.42, L=16, nf=1)  # four in series, 0.6 to 1.1 uA, for a drop of 0.1 to 0.2 V
RAIL_SINK_COUNT = 4
RAIL_CAPACITOR_SIDE = 16  # 0.52 pF, so bit 3 turning on pulls the rail down by under 0.1 V

FET_TAIL = """mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
labels = 0


def label(x, y, net):
    global labels
    labels += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} lab={net}}}")


def text(x, y, words):
    lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")


def fet(kind, name, x, y, drain, gate, source, body, size):
    lines.append(f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name}\nW={size['W']}\nL={size['L']}\n"
                 f"nf={size['nf']}\n{FET_TAIL}\nmodel={kind}_01v8\nspiceprefix=X\n}}")
    top, bottom = (drain, source) if kind == "nfet" else (source, drain)
    label(x + 20, y - 30, top)
    label(x - 20, y, gate)
    label(x + 20, y + 30, bottom)
    label(x + 20, y, body)


def resistor(name, x, y, top, bottom, length):
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW=0.35\nL={length}\nmodel=res_high_po\n"
                 f"spiceprefix=X\nmult=1}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    label(x - 20, y, "VSS")


def mim(name, x, y, top, bottom, side, count=1):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={side} L={side} MF={count} spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)


# PORTS
for row, (kind, net) in enumerate([("iopin", "TANKP"), ("iopin", "TANKN"), ("ipin", "VTUNE"), ("ipin", "BANK0"),
                                   ("ipin", "BANK1"), ("ipin", "BANK2"), ("ipin", "BANK3"), ("iopin", "VDDRF"),
                                   ("iopin", "VDD"), ("iopin", "VSS")]):
    lines.append(f"C {{{kind}.sym}} -400 {row * 30 - 400} 0 0 {{name=p{row + 1} lab={net}}}")

text(-400, -560, "Typed out by xschem/make_tank.py. Edit the script and rerun it, not this file.")

# VARACTORS AND CENTRING CAPACITOR
text(-160, -520, "VARACTORS AND CENTRING CAPACITOR")
fet("nfet", "MVP", -200, -300, "TANKP", "VTUNE", "TANKP", "VSS", VARACTOR)
fet("nfet", "MVN", -200, -150, "TANKN", "VTUNE", "TANKN", "VSS", VARACTOR)
text(-120, -330, "Inversion-mode varactor, 20 x 0.5 um in 10 fingers: about 5% of tuning\n"
     "over VTUNE 0.3 to 1.5 V at typical, some seven bank steps. L of 0.5 um\n"
     "keeps the fixed overlap share small and the channel resistance low.")
mim("CFP", -200, 0, "TANKP", "TANKN", CENTRING_SIDE)
mim("CFN", -200, 100, "TANKN", "TANKP", CENTRING_SIDE)
text(-120, -10, "Two 3.55 um squares across the tank, about 52 fF in all, centre the band on the extracted cells. They are\n"
     "drawn top plate to opposite nodes, so each tank node carries one bottom plate.")

# BANK
text(200, -520, "BANK, BIT i IS 2^i UNITS ON EACH SIDE")
text(200, -490, "Unit 1.9 um square MIM, about 8.5 fF, a 0.5% step. Each switch is 2.5 um a unit in two fingers,\n"
     "so its drain junction scales with the bit, for a switched-capacitor Q near 30. The pull-up holds an off switch node at VDDRF\n"
     "with no static current. Its 160 kOhm resistor keeps the tank unloaded and hides the small switch's channel from the node.\n"
     "The switch gate GATEi is driven from RAIL by a minimum inverter on BANKBi, the same size as the one that makes BANKBi.")
for bit in range(4):
    count = 2 ** bit
    x = 300 + bit * 500
    switch = dict(W=SWITCH_UNIT_WIDTH * count, L=0.15, nf=2 * count)
    fet("nfet", f"MIN{bit}", x, -380, f"BANKB{bit}", f"BANK{bit}", "VSS", "VSS", INVERTER_N)
    fet("pfet", f"MIP{bit}", x, -260, f"BANKB{bit}", f"BANK{bit}", "VDD", "VDD", INVERTER_P)
    fet("nfet", f"MDN{bit}", x + 200, -380, f"GATE{bit}", f"BANKB{bit}", "VSS", "VSS", INVERTER_N)
    fet("pfet", f"MDP{bit}", x + 200, -260, f"GATE{bit}", f"BANKB{bit}", "RAIL", "VDD", INVERTER_P)
    for row, (side, tank) in enumerate([("P", "TANKP"), ("N", "TANKN")]):
        y = row * 400
        mim(f"C{side}{bit}", x, y - 100, tank, f"X{side}{bit}", UNIT_SIDE, count)
        fet("nfet", f"MS{side}{bit}", x, y + 20, f"X{side}{bit}", f"GATE{bit}", "VSS", "VSS", switch)
        fet("nfet", f"MU{side}{bit}", x + 200, y - 100, "VDDRF", f"BANKB{bit}", f"U{side}{bit}", "VSS", PULLUP)
        resistor(f"RU{side}{bit}", x + 200, y + 40, f"U{side}{bit}", f"X{side}{bit}", PULLUP_RESISTOR_LENGTH)

# SWITCH GATE RAIL
text(2300, -520, "SWITCH GATE RAIL")
text(2300, -490, "An on switch's drain ripples up to 80 mV below ground, so its gate must sit under VDD to keep\n"
     "gate-drain within 1.98 V. The drivers above each switch run from RAIL, which the resistor RRT drops\n"
     "below VDD by the current of the sink MRS1 to MRS4, four long nfets in series with their gates on VDD.\n"
     "The sink's current rises with process speed and VDD, so the drop is largest at ff_hot, where the stress is,\n"
     "and smallest at ss_cold, where the switches need gate drive. The sink draws 0.6 to 1.1 uA, also in power-down.\n"
     "Through RRT the rail recovers from a switch turning on with a time constant of about 80 ns with CR.")
resistor("RRT", 2400, -380, "VDD", "RAIL", RAIL_RESISTOR_LENGTH)
sink_nodes = ["RAIL"] + [f"SINK{index}" for index in range(1, RAIL_SINK_COUNT)] + ["VSS"]
for index in range(RAIL_SINK_COUNT):
    fet("nfet", f"MRS{index + 1}", 2600, -380 + 120 * index, sink_nodes[index], "VDD", sink_nodes[index + 1], "VSS",
        RAIL_SINK)
mim("CR", 2400, -100, "RAIL", "VSS", RAIL_CAPACITOR_SIDE)

Path(__file__).with_name("kaglo_tank.sch").write_text("\n".join(lines) + "\n")
