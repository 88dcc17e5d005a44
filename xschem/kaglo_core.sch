v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED PAIR} -40 -330 0 0 0.4 0.4 {}
T {17.6 um in 4 fingers of 4.4 um. The frequency's sensitivity to the gate level
grows with the pair's width, and the pair's flicker noise reaches the frequency
through it, so the pair is as narrow as the loop gain at rest and the off device's
VGS at ss_cold allow, with the coils' coupling raised to 0.34 to pay for the higher bias.} 380 -40 0 0 0.2 0.2 {}
T {16 x 16 um MIM, 0.52 pF, over ten times the gate, so the gate carries
about 0.92 of the opposite drain swing} 380 -230 0 0 0.2 0.2 {}
T {20 kOhm with the coupling capacitor sets a 11 ns gate time constant,
short enough for code 0 to start inside the trim's first window at ss} 380 170 0 0 0.2 0.2 {}
T {Sources go to the centre-tapped source coil outside the core, which shares
differential flux with the tank coil.} -40 300 0 0 0.2 0.2 {}
C {iopin.sym} -240 -280 0 0 {name=p1 lab=TANKP}
C {iopin.sym} -240 -250 0 0 {name=p2 lab=TANKN}
C {iopin.sym} -240 -220 0 0 {name=p3 lab=SRCP}
C {iopin.sym} -240 -190 0 0 {name=p4 lab=SRCN}
C {ipin.sym} -240 -160 0 0 {name=p5 lab=VBIAS}
C {iopin.sym} -240 -130 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=17.6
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TANKP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SRCP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2
W=17.6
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
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=TANKN}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=SRCN}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l9 lab=TANKN}
C {lab_pin.sym} 0 -170 0 0 {name=l10 lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -200 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -230 0 0 {name=l11 lab=TANKP}
C {lab_pin.sym} 240 -170 0 0 {name=l12 lab=GN}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=GP}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=VBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 200 0 0 {name=R2
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 170 0 0 {name=l16 lab=GN}
C {lab_pin.sym} 240 230 0 0 {name=l17 lab=VBIAS}
C {lab_pin.sym} 220 200 0 0 {name=l18 lab=VSS}
