v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=BIAS0}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=BIAS1}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=BIAS2}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=BIAS3}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=PD}
C {opin.sym} -320 -400 0 0 {name=p7 lab=VBIAS}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p9 lab=VSS}
T {Every pfet_01v8 unit below is W 1 um, L 1 um and carries 0.5 uA, so a current is retuned by changing a count.} -400 -120 0 0 0.2 0.2 {}
T {REFERENCE} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1[19:0]
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {20 units take the 10 uA of IREF} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Opens IREF in power-down, drops 30 mV at ss_cold} 60 150 0 0 0.2 0.2 {}
T {DAC} 440 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3[65:0]
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l12 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 30 0 1 {name=l13 sig_type=std_logic lab=replica}
C {lab_pin.sym} 520 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {Base, 66 units give 33 uA at code 0, so code 0 has a loop gain at rest of at least 1.5 at bank 15 at every corner,
because the trim writes code 0 or 1} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M4[1:0]
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l16 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 720 30 0 1 {name=l17 sig_type=std_logic lab=replica}
C {lab_pin.sym} 720 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M5[3:0]
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l20 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 920 30 0 1 {name=l21 sig_type=std_logic lab=replica}
C {lab_pin.sym} 920 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M6[7:0]
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l24 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1120 30 0 1 {name=l25 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1120 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M7[15:0]
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l28 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1320 30 0 1 {name=l29 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1320 0 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {2, 4, 8 and 16 units, two units per LSB. Code 15 gives 1.45 times the base, enough to bring the core to 1.0 mA at ss.
A larger step makes the carry into a high bit disturb VBIAS for longer than the trim's settling time.} 640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 170 0 1 {name=l31 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 680 200 0 0 {name=l32 sig_type=std_logic lab=BIAS0}
C {lab_pin.sym} 720 230 0 1 {name=l33 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 720 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 170 0 1 {name=l35 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 880 200 0 0 {name=l36 sig_type=std_logic lab=BIAS1}
C {lab_pin.sym} 920 230 0 1 {name=l37 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 920 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M10
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 170 0 1 {name=l39 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1080 200 0 0 {name=l40 sig_type=std_logic lab=BIAS2}
C {lab_pin.sym} 1120 230 0 1 {name=l41 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1120 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 170 0 1 {name=l43 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1280 200 0 0 {name=l44 sig_type=std_logic lab=BIAS3}
C {lab_pin.sym} 1320 230 0 1 {name=l45 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1320 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=M12
L=0.25
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 370 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 400 0 0 {name=l48 sig_type=std_logic lab=BIAS0}
C {lab_pin.sym} 720 430 0 1 {name=l49 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 720 400 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M13
L=0.25
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l52 sig_type=std_logic lab=BIAS1}
C {lab_pin.sym} 920 430 0 1 {name=l53 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 920 400 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=M14
L=0.25
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 370 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 400 0 0 {name=l56 sig_type=std_logic lab=BIAS2}
C {lab_pin.sym} 1120 430 0 1 {name=l57 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1120 400 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=M15
L=0.25
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 370 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 400 0 0 {name=l60 sig_type=std_logic lab=BIAS3}
C {lab_pin.sym} 1320 430 0 1 {name=l61 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1320 400 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {Each bit switches the gates of its units between mirror and VDD. No switch sits in the output path,
so the units keep over 0.8 V across them at 1.62 V, ss and 0 C. The pfets have L 0.25 for low leakage.} 640 480 0 0 0.2 0.2 {}
T {REPLICA} 1540 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M16
L=0.15
W=4.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l63 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1580 0 0 0 {name=l64 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1620 30 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {1/4 of a pair device, one of its 4.4 um fingers.
The DAC and the replica set the node replica, which reaches VBIAS through the filter} 1660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l67 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1600 230 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {0.5 pF, the filter's capacitor. The pair's gates add about 1.1 pF behind their resistors.
A larger C1 would pass more of the gate resistors' noise onto the gates' common mode} 1640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 1 {name=l69 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1580 400 0 0 {name=l70 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {Holds VBIAS at VSS in power-down} 1660 350 0 0 0.2 0.2 {}
T {WAKE-UP} -60 620 0 0 0.3 0.3 {}
T {At 33 uA into 1.6 pF the DAC alone would take about 40 ns to lift VBIAS. For a short window after PD falls,
M24 and M25 charge VBIAS hard. The replica clamps the overshoot and then takes it back out in about two of its
time constants, so the end point is set by the replica and the DAC only. The filter's bypass stays closed
for a longer window, set by TIMER below, so that the trim's code steps reach VBIAS at once.} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M18
L=0.25
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l74 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 830 0 1 {name=l75 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 800 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M19
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l77 sig_type=std_logic lab=run}
C {lab_pin.sym} -20 1000 0 0 {name=l78 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 1030 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {PD inverter} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=R1
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l89 sig_type=std_logic lab=run}
C {lab_pin.sym} 600 930 0 0 {name=l90 sig_type=std_logic lab=delay}
C {lab_pin.sym} 580 900 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l92 sig_type=std_logic lab=delay}
C {lab_pin.sym} 800 930 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {About 26 kOhm and 0.3 pF, a window of about 7 ns at tt and 10 ns at ss_cold,
long enough to carry VBIAS past its final value there} 540 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=M20
L=0.25
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 770 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 800 0 0 {name=l95 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1120 830 0 1 {name=l96 sig_type=std_logic lab=early}
C {lab_pin.sym} 1120 800 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=M21
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 970 0 1 {name=l98 sig_type=std_logic lab=early}
C {lab_pin.sym} 1080 1000 0 0 {name=l99 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1120 1030 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1000 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {Squares up the slow edge of delay} 1160 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=M22
L=0.25
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 770 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 800 0 0 {name=l103 sig_type=std_logic lab=early}
C {lab_pin.sym} 1420 830 0 1 {name=l104 sig_type=std_logic lab=late}
C {lab_pin.sym} 1420 800 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=M23
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 970 0 1 {name=l106 sig_type=std_logic lab=late}
C {lab_pin.sym} 1380 1000 0 0 {name=l107 sig_type=std_logic lab=early}
C {lab_pin.sym} 1420 1030 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1000 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {late stays low for the window} 1460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=M24
L=0.25
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 770 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 800 0 0 {name=l111 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1720 830 0 1 {name=l112 sig_type=std_logic lab=charge}
C {lab_pin.sym} 1720 800 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1000 0 0 {name=M25
L=0.25
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 970 0 1 {name=l114 sig_type=std_logic lab=charge}
C {lab_pin.sym} 1680 1000 0 0 {name=l115 sig_type=std_logic lab=late}
C {lab_pin.sym} 1720 1030 0 1 {name=l116 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1720 1000 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {8 um, so VBIAS passes its final value inside the window at ss_cold.
M24 keeps the path off in power-down.} 1760 880 0 0 0.2 0.2 {}
T {The inverters use L 0.25 pfets, because at ff and 70 C an L 0.15 pfet
leaks about 30 nA per um with its gate off.} -60 1100 0 0 0.2 0.2 {}
T {FILTER} 2640 -120 0 0 0.3 0.3 {}
T {The replica's and the reference's flicker noise, 50 nV/rtHz at 1 MHz on VBIAS, would set the phase noise through
the pair's gate bias. R2 (6 MOhm), C1 and the gates have their corner near 16 kHz. No DC flows in R2, since VBIAS feeds only gates.} 2640 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 100 0 0 {name=R2
W=0.35
L=6400
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2700 70 0 0 {name=l118 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2700 130 0 0 {name=l119 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 2680 100 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {About 6 MOhm (5.2 to 6.8 over the corners), 18300 squares drawn as a meander. Its own noise current
goes into C1 and the gates, which with the gate resistors' noise leaves 6.0 to 7.4 nV/rtHz of common mode on them at 1 MHz} 2740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=M26
L=0.15
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 270 0 1 {name=l121 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2680 300 0 0 {name=l122 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2720 330 0 1 {name=l123 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 2720 300 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=M27
L=0.15
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 270 0 1 {name=l125 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2980 300 0 0 {name=l126 sig_type=std_logic lab=filtering}
C {lab_pin.sym} 3020 330 0 1 {name=l127 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 3020 300 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {Bypass, closed in power-down and until TIMER ends. 16 um each, so that the replica clamps the precharge's
overshoot on VBIAS through it as fast as before at ss_cold; the pfet conducts above about 0.95 V, where the nfet stops} 2740 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=M28
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 470 0 1 {name=l129 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 2680 500 0 0 {name=l130 sig_type=std_logic lab=filtering}
C {lab_pin.sym} 2720 530 0 1 {name=l131 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 2720 500 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {Dummy, takes back the charge that the bypass leaves on VBIAS as it opens.
2.5 um holds the step under 1.6 mV at tt, ss_cold and ff_hot} 2740 460 0 0 0.2 0.2 {}
T {TIMER} -60 1220 0 0 0.3 0.3 {}
T {One unit charges C3 after PD falls. bypass falls when timer reaches the inverter's threshold, 660 to 990 ns
after PD falls over the corners and two crossings, after the last code step of the production trim at 507 ns.} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M29
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l134 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1430 0 1 {name=l135 sig_type=std_logic lab=timer}
C {lab_pin.sym} 20 1400 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {One unit, 0.5 uA} 60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M30
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 1 {name=l137 sig_type=std_logic lab=timer}
C {lab_pin.sym} -20 1600 0 0 {name=l138 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 1630 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {Empties C3 in power-down} 60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l141 sig_type=std_logic lab=timer}
C {lab_pin.sym} 400 1530 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {About 0.5 pF, 1 V/us} 440 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=M31
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1370 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=l144 sig_type=std_logic lab=timer}
C {lab_pin.sym} 820 1430 0 1 {name=l145 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 820 1400 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M32
L=1
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1570 0 1 {name=l147 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 780 1600 0 0 {name=l148 sig_type=std_logic lab=timer}
C {lab_pin.sym} 820 1630 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1600 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {L 1 um, since its input crosses the threshold slowly.
Its slow output edge lets most of the bypass's channel charge go to replica} 860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=M33
L=0.25
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 1370 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1400 0 0 {name=l152 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1420 1430 0 1 {name=l153 sig_type=std_logic lab=filtering}
C {lab_pin.sym} 1420 1400 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=M34
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 1570 0 1 {name=l155 sig_type=std_logic lab=filtering}
C {lab_pin.sym} 1380 1600 0 0 {name=l156 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1420 1630 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1600 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {filtering, the complement for M27 and M28} 1460 1680 0 0 0.2 0.2 {}
