* drawn core and tank as schematics
.subckt kaglo_core TANKP TANKN SRCP SRCN VBIAS VSS
XM1 TANKP GP SRCP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=4
XM2 TANKN GN SRCN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=4
XC1 TANKN GP sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XC2 TANKP GN sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
.ends
.subckt kaglo_tank TANKP TANKN VTUNE BANK0 BANK1 BANK2 BANK3 VDDRF VDD VSS
XCFP TANKP TANKN sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1 m=1
.ends
