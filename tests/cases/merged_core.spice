* kaglo_core with its fingers merged, the pair's devices in both orientations
.subckt kaglo_core TANKP TANKN SRCP SRCN VBIAS VSS
X11 gp VBIAS VSS sky130_fd_pr__res_high_po_0p35 l=20
Cw0 SRCN SRCP 4.70768e-15
XM0 SRCP gp TANKP VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=8.68 as=4.62 pd=58.48 ps=29.32
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=6.65 as=13.3 pd=43.9 ps=87.8
XM2 TANKN gn SRCN VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=8.68 as=4.62 pd=58.48 ps=29.32
.ends kaglo_core
