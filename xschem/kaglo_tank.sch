v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=TANKP}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=TANKN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=VTUNE}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=BANK0}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=BANK1}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=BANK2}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=BANK3}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VDDRF}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VSS}
T {Typed out by xschem/make_tank.py. Edit the script and rerun it, not this file.} -400 -560 0 0 0.2 0.2 {}
T {VARACTORS AND CENTRING CAPACITOR} -160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MVP
W=20
L=0.5
nf=10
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
C {lab_pin.sym} -180 -330 0 0 {name=l1 lab=TANKP}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=VTUNE}
C {lab_pin.sym} -180 -270 0 0 {name=l3 lab=TANKP}
C {lab_pin.sym} -180 -300 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=MVN
W=20
L=0.5
nf=10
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
C {lab_pin.sym} -180 -180 0 0 {name=l5 lab=TANKN}
C {lab_pin.sym} -220 -150 0 0 {name=l6 lab=VTUNE}
C {lab_pin.sym} -180 -120 0 0 {name=l7 lab=TANKN}
C {lab_pin.sym} -180 -150 0 0 {name=l8 lab=VSS}
T {Inversion-mode varactor, 20 x 0.5 um in 10 fingers: about 5% of tuning
over VTUNE 0.3 to 1.5 V at typical, some seven bank steps. L of 0.5 um
keeps the fixed overlap share small and the channel resistance low.} -120 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=CFP model=cap_mim_m3_1 W=3.55 L=3.55 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l9 lab=TANKP}
C {lab_pin.sym} -200 30 0 0 {name=l10 lab=TANKN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 100 0 0 {name=CFN model=cap_mim_m3_1 W=3.55 L=3.55 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 70 0 0 {name=l11 lab=TANKN}
C {lab_pin.sym} -200 130 0 0 {name=l12 lab=TANKP}
T {Two 3.55 um squares across the tank, about 52 fF in all, centre the band on the extracted cells. They are
drawn top plate to opposite nodes, so each tank node carries one bottom plate.} -120 -10 0 0 0.2 0.2 {}
T {BANK, BIT i IS 2^i UNITS ON EACH SIDE} 200 -520 0 0 0.2 0.2 {}
T {Unit 1.9 um square MIM, about 8.5 fF, a 0.5% step. Each switch is 2.5 um a unit in two fingers,
so its drain junction scales with the bit, for a switched-capacitor Q near 30. The pull-up holds an off switch node at VDDRF
with no static current. Its 160 kOhm resistor keeps the tank unloaded and hides the small switch's channel from the node.
The switch gate GATEi is driven from RAIL by a minimum inverter on BANKBi, the same size as the one that makes BANKBi.} 200 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MIN0
W=0.42
L=0.15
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
C {lab_pin.sym} 320 -410 0 0 {name=l13 lab=BANKB0}
C {lab_pin.sym} 280 -380 0 0 {name=l14 lab=BANK0}
C {lab_pin.sym} 320 -350 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -380 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=MIP0
W=0.84
L=0.15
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
C {lab_pin.sym} 320 -290 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -260 0 0 {name=l18 lab=BANK0}
C {lab_pin.sym} 320 -230 0 0 {name=l19 lab=BANKB0}
C {lab_pin.sym} 320 -260 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 0 {name=MDN0
W=0.42
L=0.15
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
C {lab_pin.sym} 520 -410 0 0 {name=l21 lab=GATE0}
C {lab_pin.sym} 480 -380 0 0 {name=l22 lab=BANKB0}
C {lab_pin.sym} 520 -350 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -380 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 0 {name=MDP0
W=0.84
L=0.15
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
C {lab_pin.sym} 520 -290 0 0 {name=l25 lab=RAIL}
C {lab_pin.sym} 480 -260 0 0 {name=l26 lab=BANKB0}
C {lab_pin.sym} 520 -230 0 0 {name=l27 lab=GATE0}
C {lab_pin.sym} 520 -260 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CP0 model=cap_mim_m3_1 W=1.9 L=1.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l29 lab=TANKP}
C {lab_pin.sym} 300 -70 0 0 {name=l30 lab=XP0}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=MSP0
W=2.5
L=0.15
nf=2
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
C {lab_pin.sym} 320 -10 0 0 {name=l31 lab=XP0}
C {lab_pin.sym} 280 20 0 0 {name=l32 lab=GATE0}
C {lab_pin.sym} 320 50 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 320 20 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MUP0
W=0.42
L=0.15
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
C {lab_pin.sym} 520 -130 0 0 {name=l35 lab=VDDRF}
C {lab_pin.sym} 480 -100 0 0 {name=l36 lab=BANKB0}
C {lab_pin.sym} 520 -70 0 0 {name=l37 lab=UP0}
C {lab_pin.sym} 520 -100 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 40 0 0 {name=RUP0
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 10 0 0 {name=l39 lab=UP0}
C {lab_pin.sym} 500 70 0 0 {name=l40 lab=XP0}
C {lab_pin.sym} 480 40 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CN0 model=cap_mim_m3_1 W=1.9 L=1.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l42 lab=TANKN}
C {lab_pin.sym} 300 330 0 0 {name=l43 lab=XN0}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=MSN0
W=2.5
L=0.15
nf=2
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
C {lab_pin.sym} 320 390 0 0 {name=l44 lab=XN0}
C {lab_pin.sym} 280 420 0 0 {name=l45 lab=GATE0}
C {lab_pin.sym} 320 450 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 320 420 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MUN0
W=0.42
L=0.15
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
C {lab_pin.sym} 520 270 0 0 {name=l48 lab=VDDRF}
C {lab_pin.sym} 480 300 0 0 {name=l49 lab=BANKB0}
C {lab_pin.sym} 520 330 0 0 {name=l50 lab=UN0}
C {lab_pin.sym} 520 300 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 440 0 0 {name=RUN0
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 410 0 0 {name=l52 lab=UN0}
C {lab_pin.sym} 500 470 0 0 {name=l53 lab=XN0}
C {lab_pin.sym} 480 440 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 0 {name=MIN1
W=0.42
L=0.15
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
C {lab_pin.sym} 820 -410 0 0 {name=l55 lab=BANKB1}
C {lab_pin.sym} 780 -380 0 0 {name=l56 lab=BANK1}
C {lab_pin.sym} 820 -350 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 820 -380 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -260 0 0 {name=MIP1
W=0.84
L=0.15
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
C {lab_pin.sym} 820 -290 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 780 -260 0 0 {name=l60 lab=BANK1}
C {lab_pin.sym} 820 -230 0 0 {name=l61 lab=BANKB1}
C {lab_pin.sym} 820 -260 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -380 0 0 {name=MDN1
W=0.42
L=0.15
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
C {lab_pin.sym} 1020 -410 0 0 {name=l63 lab=GATE1}
C {lab_pin.sym} 980 -380 0 0 {name=l64 lab=BANKB1}
C {lab_pin.sym} 1020 -350 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1020 -380 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 0 {name=MDP1
W=0.84
L=0.15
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
C {lab_pin.sym} 1020 -290 0 0 {name=l67 lab=RAIL}
C {lab_pin.sym} 980 -260 0 0 {name=l68 lab=BANKB1}
C {lab_pin.sym} 1020 -230 0 0 {name=l69 lab=GATE1}
C {lab_pin.sym} 1020 -260 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CP1 model=cap_mim_m3_1 W=1.9 L=1.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l71 lab=TANKP}
C {lab_pin.sym} 800 -70 0 0 {name=l72 lab=XP1}
C {sky130_fd_pr/nfet_01v8.sym} 800 20 0 0 {name=MSP1
W=5.0
L=0.15
nf=4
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
C {lab_pin.sym} 820 -10 0 0 {name=l73 lab=XP1}
C {lab_pin.sym} 780 20 0 0 {name=l74 lab=GATE1}
C {lab_pin.sym} 820 50 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 20 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MUP1
W=0.42
L=0.15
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
C {lab_pin.sym} 1020 -130 0 0 {name=l77 lab=VDDRF}
C {lab_pin.sym} 980 -100 0 0 {name=l78 lab=BANKB1}
C {lab_pin.sym} 1020 -70 0 0 {name=l79 lab=UP1}
C {lab_pin.sym} 1020 -100 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 40 0 0 {name=RUP1
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 10 0 0 {name=l81 lab=UP1}
C {lab_pin.sym} 1000 70 0 0 {name=l82 lab=XP1}
C {lab_pin.sym} 980 40 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CN1 model=cap_mim_m3_1 W=1.9 L=1.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l84 lab=TANKN}
C {lab_pin.sym} 800 330 0 0 {name=l85 lab=XN1}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=MSN1
W=5.0
L=0.15
nf=4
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
C {lab_pin.sym} 820 390 0 0 {name=l86 lab=XN1}
C {lab_pin.sym} 780 420 0 0 {name=l87 lab=GATE1}
C {lab_pin.sym} 820 450 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 820 420 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MUN1
W=0.42
L=0.15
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
C {lab_pin.sym} 1020 270 0 0 {name=l90 lab=VDDRF}
C {lab_pin.sym} 980 300 0 0 {name=l91 lab=BANKB1}
C {lab_pin.sym} 1020 330 0 0 {name=l92 lab=UN1}
C {lab_pin.sym} 1020 300 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 440 0 0 {name=RUN1
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 410 0 0 {name=l94 lab=UN1}
C {lab_pin.sym} 1000 470 0 0 {name=l95 lab=XN1}
C {lab_pin.sym} 980 440 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -380 0 0 {name=MIN2
W=0.42
L=0.15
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
C {lab_pin.sym} 1320 -410 0 0 {name=l97 lab=BANKB2}
C {lab_pin.sym} 1280 -380 0 0 {name=l98 lab=BANK2}
C {lab_pin.sym} 1320 -350 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1320 -380 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -260 0 0 {name=MIP2
W=0.84
L=0.15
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
C {lab_pin.sym} 1320 -290 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1280 -260 0 0 {name=l102 lab=BANK2}
C {lab_pin.sym} 1320 -230 0 0 {name=l103 lab=BANKB2}
C {lab_pin.sym} 1320 -260 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -380 0 0 {name=MDN2
W=0.42
L=0.15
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
C {lab_pin.sym} 1520 -410 0 0 {name=l105 lab=GATE2}
C {lab_pin.sym} 1480 -380 0 0 {name=l106 lab=BANKB2}
C {lab_pin.sym} 1520 -350 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1520 -380 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -260 0 0 {name=MDP2
W=0.84
L=0.15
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
C {lab_pin.sym} 1520 -290 0 0 {name=l109 lab=RAIL}
C {lab_pin.sym} 1480 -260 0 0 {name=l110 lab=BANKB2}
C {lab_pin.sym} 1520 -230 0 0 {name=l111 lab=GATE2}
C {lab_pin.sym} 1520 -260 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=CP2 model=cap_mim_m3_1 W=1.9 L=1.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l113 lab=TANKP}
C {lab_pin.sym} 1300 -70 0 0 {name=l114 lab=XP2}
C {sky130_fd_pr/nfet_01v8.sym} 1300 20 0 0 {name=MSP2
W=10.0
L=0.15
nf=8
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
C {lab_pin.sym} 1320 -10 0 0 {name=l115 lab=XP2}
C {lab_pin.sym} 1280 20 0 0 {name=l116 lab=GATE2}
C {lab_pin.sym} 1320 50 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1320 20 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MUP2
W=0.42
L=0.15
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
C {lab_pin.sym} 1520 -130 0 0 {name=l119 lab=VDDRF}
C {lab_pin.sym} 1480 -100 0 0 {name=l120 lab=BANKB2}
C {lab_pin.sym} 1520 -70 0 0 {name=l121 lab=UP2}
C {lab_pin.sym} 1520 -100 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 40 0 0 {name=RUP2
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 10 0 0 {name=l123 lab=UP2}
C {lab_pin.sym} 1500 70 0 0 {name=l124 lab=XP2}
C {lab_pin.sym} 1480 40 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CN2 model=cap_mim_m3_1 W=1.9 L=1.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l126 lab=TANKN}
C {lab_pin.sym} 1300 330 0 0 {name=l127 lab=XN2}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=MSN2
W=10.0
L=0.15
nf=8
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
C {lab_pin.sym} 1320 390 0 0 {name=l128 lab=XN2}
C {lab_pin.sym} 1280 420 0 0 {name=l129 lab=GATE2}
C {lab_pin.sym} 1320 450 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 1320 420 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MUN2
W=0.42
L=0.15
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
C {lab_pin.sym} 1520 270 0 0 {name=l132 lab=VDDRF}
C {lab_pin.sym} 1480 300 0 0 {name=l133 lab=BANKB2}
C {lab_pin.sym} 1520 330 0 0 {name=l134 lab=UN2}
C {lab_pin.sym} 1520 300 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 440 0 0 {name=RUN2
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 410 0 0 {name=l136 lab=UN2}
C {lab_pin.sym} 1500 470 0 0 {name=l137 lab=XN2}
C {lab_pin.sym} 1480 440 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -380 0 0 {name=MIN3
W=0.42
L=0.15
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
C {lab_pin.sym} 1820 -410 0 0 {name=l139 lab=BANKB3}
C {lab_pin.sym} 1780 -380 0 0 {name=l140 lab=BANK3}
C {lab_pin.sym} 1820 -350 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1820 -380 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -260 0 0 {name=MIP3
W=0.84
L=0.15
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
C {lab_pin.sym} 1820 -290 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1780 -260 0 0 {name=l144 lab=BANK3}
C {lab_pin.sym} 1820 -230 0 0 {name=l145 lab=BANKB3}
C {lab_pin.sym} 1820 -260 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -380 0 0 {name=MDN3
W=0.42
L=0.15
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
C {lab_pin.sym} 2020 -410 0 0 {name=l147 lab=GATE3}
C {lab_pin.sym} 1980 -380 0 0 {name=l148 lab=BANKB3}
C {lab_pin.sym} 2020 -350 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 2020 -380 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -260 0 0 {name=MDP3
W=0.84
L=0.15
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
C {lab_pin.sym} 2020 -290 0 0 {name=l151 lab=RAIL}
C {lab_pin.sym} 1980 -260 0 0 {name=l152 lab=BANKB3}
C {lab_pin.sym} 2020 -230 0 0 {name=l153 lab=GATE3}
C {lab_pin.sym} 2020 -260 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=CP3 model=cap_mim_m3_1 W=1.9 L=1.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 0 {name=l155 lab=TANKP}
C {lab_pin.sym} 1800 -70 0 0 {name=l156 lab=XP3}
C {sky130_fd_pr/nfet_01v8.sym} 1800 20 0 0 {name=MSP3
W=20.0
L=0.15
nf=16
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
C {lab_pin.sym} 1820 -10 0 0 {name=l157 lab=XP3}
C {lab_pin.sym} 1780 20 0 0 {name=l158 lab=GATE3}
C {lab_pin.sym} 1820 50 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1820 20 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MUP3
W=0.42
L=0.15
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
C {lab_pin.sym} 2020 -130 0 0 {name=l161 lab=VDDRF}
C {lab_pin.sym} 1980 -100 0 0 {name=l162 lab=BANKB3}
C {lab_pin.sym} 2020 -70 0 0 {name=l163 lab=UP3}
C {lab_pin.sym} 2020 -100 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 40 0 0 {name=RUP3
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 10 0 0 {name=l165 lab=UP3}
C {lab_pin.sym} 2000 70 0 0 {name=l166 lab=XP3}
C {lab_pin.sym} 1980 40 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CN3 model=cap_mim_m3_1 W=1.9 L=1.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l168 lab=TANKN}
C {lab_pin.sym} 1800 330 0 0 {name=l169 lab=XN3}
C {sky130_fd_pr/nfet_01v8.sym} 1800 420 0 0 {name=MSN3
W=20.0
L=0.15
nf=16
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
C {lab_pin.sym} 1820 390 0 0 {name=l170 lab=XN3}
C {lab_pin.sym} 1780 420 0 0 {name=l171 lab=GATE3}
C {lab_pin.sym} 1820 450 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 1820 420 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MUN3
W=0.42
L=0.15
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
C {lab_pin.sym} 2020 270 0 0 {name=l174 lab=VDDRF}
C {lab_pin.sym} 1980 300 0 0 {name=l175 lab=BANKB3}
C {lab_pin.sym} 2020 330 0 0 {name=l176 lab=UN3}
C {lab_pin.sym} 2020 300 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 440 0 0 {name=RUN3
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 410 0 0 {name=l178 lab=UN3}
C {lab_pin.sym} 2000 470 0 0 {name=l179 lab=XN3}
C {lab_pin.sym} 1980 440 0 0 {name=l180 lab=VSS}
T {SWITCH GATE RAIL} 2300 -520 0 0 0.2 0.2 {}
T {An on switch's drain ripples up to 80 mV below ground, so its gate must sit under VDD to keep
gate-drain within 1.98 V. The drivers above each switch run from RAIL, which the resistor RRT drops
below VDD by the current of the sink MRS1 to MRS4, four long nfets in series with their gates on VDD.
The sink's current rises with process speed and VDD, so the drop is largest at ff_hot, where the stress is,
and smallest at ss_cold, where the switches need gate drive. The sink draws 0.6 to 1.1 uA, also in power-down.
Through RRT the rail recovers from a switch turning on with a time constant of about 80 ns with CR.} 2300 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -380 0 0 {name=RRT
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 -410 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 2400 -350 0 0 {name=l182 lab=RAIL}
C {lab_pin.sym} 2380 -380 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -380 0 0 {name=MRS1
W=0.42
L=16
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
C {lab_pin.sym} 2620 -410 0 0 {name=l184 lab=RAIL}
C {lab_pin.sym} 2580 -380 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 2620 -350 0 0 {name=l186 lab=SINK1}
C {lab_pin.sym} 2620 -380 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -260 0 0 {name=MRS2
W=0.42
L=16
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
C {lab_pin.sym} 2620 -290 0 0 {name=l188 lab=SINK1}
C {lab_pin.sym} 2580 -260 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 2620 -230 0 0 {name=l190 lab=SINK2}
C {lab_pin.sym} 2620 -260 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -140 0 0 {name=MRS3
W=0.42
L=16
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
C {lab_pin.sym} 2620 -170 0 0 {name=l192 lab=SINK2}
C {lab_pin.sym} 2580 -140 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 2620 -110 0 0 {name=l194 lab=SINK3}
C {lab_pin.sym} 2620 -140 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -20 0 0 {name=MRS4
W=0.42
L=16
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
C {lab_pin.sym} 2620 -50 0 0 {name=l196 lab=SINK3}
C {lab_pin.sym} 2580 -20 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 2620 10 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 2620 -20 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -100 0 0 {name=CR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 0 {name=l200 lab=RAIL}
C {lab_pin.sym} 2400 -70 0 0 {name=l201 lab=VSS}
