v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 80 -900 0 0 {name=p1 lab=IN}
C {opin.sym} 160 -900 0 0 {name=p2 lab=OUT}
C {ipin.sym} 80 -860 0 0 {name=p3 lab=PD}
C {iopin.sym} 80 -820 0 0 {name=p4 lab=VDD}
C {iopin.sym} 80 -780 0 0 {name=p5 lab=VSS}
T {INPUT COUPLING AND FEEDBACK} 40 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -400 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -430 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 160 -370 0 0 {name=l2 sig_type=std_logic lab=IN}
T {About 75 fF, so the gate keeps 0.87 of the tank swing} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 -400 0 0 {name=R1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 -430 0 1 {name=l3 sig_type=std_logic lab=gate}
C {lab_pin.sym} 360 -370 0 1 {name=l4 sig_type=std_logic lab=middle}
C {lab_pin.sym} 340 -400 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {About 100 kOhm, so the gate bias settles within 15 ns of wake-up and the tank sees under 50 uS} 40 -280 0 0 0.2 0.2 {}
T {FIRST INVERTER} 640 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -520 0 0 {name=M2
L=0.35
W=3.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -550 0 1 {name=l6 sig_type=std_logic lab=supply}
C {lab_pin.sym} 680 -520 0 0 {name=l7 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -490 0 1 {name=l8 sig_type=std_logic lab=middle}
C {lab_pin.sym} 720 -520 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {Low threshold keeps the gain up at ss_cold} 760 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -320 0 0 {name=M1
L=0.15
W=2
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
C {lab_pin.sym} 720 -350 0 1 {name=l10 sig_type=std_logic lab=middle}
C {lab_pin.sym} 680 -320 0 0 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -290 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -320 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {2 um keeps the Miller loss on the tank under 50 uS} 760 -340 0 0 0.2 0.2 {}
T {OUTPUT COUPLING AND FEEDBACK} 1040 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -400 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 -430 0 0 {name=l14 sig_type=std_logic lab=output_gate}
C {lab_pin.sym} 1160 -370 0 0 {name=l15 sig_type=std_logic lab=middle}
T {About 75 fF, so the output gate keeps over 0.8 of the swing} 1040 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 -400 0 0 {name=R2
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 -430 0 1 {name=l16 sig_type=std_logic lab=output_gate}
C {lab_pin.sym} 1360 -370 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1340 -400 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {About 200 kOhm holds the average of OUT at the trip point and keeps the first loop's margin over 60 degrees} 1040 -280 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 1640 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -520 0 0 {name=M4
L=0.35
W=5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 -550 0 1 {name=l19 sig_type=std_logic lab=supply}
C {lab_pin.sym} 1680 -520 0 0 {name=l20 sig_type=std_logic lab=output_gate}
C {lab_pin.sym} 1720 -490 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1720 -520 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {Low threshold puts the trip point near VDD/2 at ss_cold} 1760 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -320 0 0 {name=M3
L=0.15
W=3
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
C {lab_pin.sym} 1720 -350 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1680 -320 0 0 {name=l24 sig_type=std_logic lab=output_gate}
C {lab_pin.sym} 1720 -290 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -320 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {Drives the prescaler input and its wire} 1760 -340 0 0 0.2 0.2 {}
T {POWER-DOWN} 640 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -760 0 0 {name=M5
L=0.18
W=24
nf=4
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
C {lab_pin.sym} 720 -790 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -760 0 0 {name=l28 sig_type=std_logic lab=PD}
C {lab_pin.sym} 720 -730 0 1 {name=l29 sig_type=std_logic lab=supply}
C {lab_pin.sym} 720 -760 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {L 0.18 cuts its off current about 45 times, 24 um drops under 0.1 V} 760 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -320 0 0 {name=M6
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
C {lab_pin.sym} 2320 -350 0 1 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2280 -320 0 0 {name=l32 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2320 -290 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {Holds OUT low in power-down} 2360 -340 0 0 0.2 0.2 {}
T {START-UP HOLD} 2640 -1040 0 0 0.3 0.3 {}
T {OUT stays low from the fall of PD until R3 has charged C3 to the trip point of M8 and M9, about 143 ns at tt,} 2640 -1000 0 0 0.2 0.2 {}
T {179 ns at ss_cold, 114 ns at ff_hot and 107 ns with slow devices and low passives, after the tank's swing has grown to half of its final value} 2640 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -700 0 0 {name=R3
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2700 -730 0 1 {name=lR3a sig_type=std_logic lab=supply}
C {lab_pin.sym} 2700 -670 0 1 {name=lR3b sig_type=std_logic lab=timer}
C {lab_pin.sym} 2680 -700 0 0 {name=lR3c sig_type=std_logic lab=VSS}
T {About 235 kOhm from the gated supply, so nothing flows in PD} 2640 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -700 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -730 0 0 {name=lC3a sig_type=std_logic lab=timer}
C {lab_pin.sym} 2900 -670 0 0 {name=lC3b sig_type=std_logic lab=VSS}
T {MIM and res_high_po both rise at the slow corner, where the core starts slowest} 2640 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -700 0 0 {name=M7
L=0.15
W=2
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
C {lab_pin.sym} 3120 -730 0 1 {name=lM7d sig_type=std_logic lab=timer}
C {lab_pin.sym} 3080 -700 0 0 {name=lM7g sig_type=std_logic lab=PD}
C {lab_pin.sym} 3120 -670 0 1 {name=lM7s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -700 0 1 {name=lM7b sig_type=std_logic lab=VSS}
T {Empties C3 within about 5 ns of PD} 3140 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -820 0 0 {name=M8
L=0.15
W=0.84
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
C {lab_pin.sym} 3320 -790 0 1 {name=lM8d sig_type=std_logic lab=hold}
C {lab_pin.sym} 3280 -820 0 0 {name=lM8g sig_type=std_logic lab=timer}
C {lab_pin.sym} 3320 -850 0 1 {name=lM8s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 -820 0 1 {name=lM8b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -660 0 0 {name=M9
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
C {lab_pin.sym} 3320 -690 0 1 {name=lM9d sig_type=std_logic lab=hold}
C {lab_pin.sym} 3280 -660 0 0 {name=lM9g sig_type=std_logic lab=timer}
C {lab_pin.sym} 3320 -630 0 1 {name=lM9s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -660 0 1 {name=lM9b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -820 0 0 {name=M10
L=0.15
W=0.84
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
C {lab_pin.sym} 3520 -790 0 1 {name=lM10d sig_type=std_logic lab=ready}
C {lab_pin.sym} 3480 -820 0 0 {name=lM10g sig_type=std_logic lab=hold}
C {lab_pin.sym} 3520 -850 0 1 {name=lM10s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 -820 0 1 {name=lM10b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -660 0 0 {name=M11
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
C {lab_pin.sym} 3520 -690 0 1 {name=lM11d sig_type=std_logic lab=ready}
C {lab_pin.sym} 3480 -660 0 0 {name=lM11g sig_type=std_logic lab=hold}
C {lab_pin.sym} 3520 -630 0 1 {name=lM11s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 -660 0 1 {name=lM11b sig_type=std_logic lab=VSS}
T {On VDD, so that hold is already high in PD} 3260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -820 0 0 {name=M12
L=0.15
W=0.84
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
C {lab_pin.sym} 3720 -790 0 1 {name=lM12d sig_type=std_logic lab=output_gate}
C {lab_pin.sym} 3680 -820 0 0 {name=lM12g sig_type=std_logic lab=ready}
C {lab_pin.sym} 3720 -850 0 1 {name=lM12s sig_type=std_logic lab=supply}
C {lab_pin.sym} 3720 -820 0 1 {name=lM12b sig_type=std_logic lab=VDD}
T {Holds output_gate at the supply, so M4 is off and OUT low without contention} 3740 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -320 0 0 {name=M13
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
C {lab_pin.sym} 2520 -350 0 1 {name=lM13d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2480 -320 0 0 {name=lM13g sig_type=std_logic lab=hold}
C {lab_pin.sym} 2520 -290 0 1 {name=lM13s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -320 0 1 {name=lM13b sig_type=std_logic lab=VSS}
T {Holds OUT low through the supply's rise and until the hold ends} 2540 -340 0 0 0.2 0.2 {}
