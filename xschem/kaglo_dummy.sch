v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 80 -900 0 0 {name=p1 lab=IN}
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
C {lab_pin.sym} 1340 -400 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -550 0 1 {name=l19 sig_type=std_logic lab=supply}
C {lab_pin.sym} 1720 -520 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -290 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -320 0 1 {name=l26 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 2280 -320 0 0 {name=l32 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2320 -290 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {LOAD} 1040 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -400 0 0 {name=C2 model=cap_mim_m3_1 W=2.75 L=2.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 -430 0 0 {name=l14 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1160 -370 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {2.75 um square, about 17 fF, the output stage's input capacitance at 2.44 GHz and tt.
No output stage, so no second full-swing clock beside the tank} 1040 -320 0 0 0.2 0.2 {}
