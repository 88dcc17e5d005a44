* three fingers of one device, two of another, a resistor and a parasitic
.subckt pair A B G S VSS
X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.3 ps=2.7 w=1.5 l=0.15
X1 S G A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.7 as=0.2 ps=1.8 w=1.5 l=0.15
X2 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.0 as=0.3 ps=2.7 w=1.5 l=0.15
X3 B G S VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.3 ps=2.7 w=1.5 l=0.15
X4 B G S VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.3 ps=2.7 w=1.0 l=0.15
X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=20
C0 A B 1.5e-15
.ends pair
