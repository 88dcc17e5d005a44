* pair with computed gate resistors, and a second cell with a card of the same name
.subckt kaglo_tank TANKP TANKN VTUNE BANK0 BANK1 BANK2 BANK3 VDDRF VDD VSS
RGATE1 TANKP TANKN 1k
.ends kaglo_tank
.subckt kaglo_core TANKP TANKN SRCP SRCN VBIAS VSS
X11 gp VBIAS VSS sky130_fd_pr__res_high_po_0p35 l=20
X15 gn VBIAS VSS sky130_fd_pr__res_high_po_0p35 l=20
Cw0 SRCN SRCP 4.70768e-15
* gate resistance of each pair device, computed from the drawn fingers
RGATE1 gp gp_inner 46.85
rgate2 gn gn_inner 46.85
XM0 SRCP gp_inner TANKP VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4
XM2 SRCN gn_inner TANKN VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4
.ends kaglo_core
