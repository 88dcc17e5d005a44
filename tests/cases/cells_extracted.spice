* drawn core and tank extracted with capacitance only, bias as schematic
.subckt kaglo_core TANKP TANKN SRCP SRCN VBIAS VSS
Cw0 SRCN SRCP 4.70768e-15
Cw1 SRCN TANKN 5.38145e-15
XM1 TANKP gp SRCP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=1
XM2 TANKN gn SRCN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=1
.ends
.subckt kaglo_tank TANKP TANKN VTUNE BANK0 BANK1 BANK2 BANK3 VDDRF VDD VSS
Cw0 TANKP VSS 1.2e-15
XCFP TANKP TANKN sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1 m=1
.ends
.subckt kaglo_bias IREF BIAS0 BIAS1 BIAS2 BIAS3 PD VBIAS VDD VSS
XM1 VBIAS VBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1
.ends
