* COILS
* Each coil is two coupled halves with series resistance for its Q at f0. The source coil lies under the
* tank coil and shares kx of each tank half's flux with each of its halves, so only differential flux
* couples: the common-mode currents of the two centre-tapped coils cancel in the other. The source
* winding runs under the tank winding on metal 4, 3 um wide, and overlaps it by about 1 um over 250 um of
* each half; with fringe that is about 10 fF between the windings on each side, lumped at the ports.
.subckt kaglo_coils TANKP TANKN VDDRF SRCP SRCN VSS lt=7.9n kt=0.3 qt=10 ls=3n ks=0 qs=8 kx=0.34 f0=2.44e9 ctank=30f csource=10f cwinding=10f
.param rt={2*3.14159265*f0*lt*(1+kt)/qt} rs={2*3.14159265*f0*ls*(1+ks)/qs}
* tank coil, 20.5 nH differential
L1 TANKP 1 {lt}
R1 1 VDDRF {rt}
L2 2 TANKN {lt}
R2 VDDRF 2 {rt}
* source coil, 6 nH differential
L3 SRCP 3 {ls}
R3 3 VSS {rs}
L4 4 SRCN {ls}
R4 VSS 4 {rs}
K12 L1 L2 {kt}
K34 L3 L4 {ks}
K13 L1 L3 {kx}
K24 L2 L4 {kx}
K14 L1 L4 {kx}
K23 L2 L3 {kx}
* winding capacitance
C1 TANKP VSS {ctank}
C2 TANKN VSS {ctank}
C3 SRCP VSS {csource}
C4 SRCN VSS {csource}
C5 TANKP SRCP {cwinding}
C6 TANKN SRCN {cwinding}
.ends kaglo_coils

* MACRO
.subckt kaglo VDDRF VDD VSS VTUNE BANK0 BANK1 BANK2 BANK3 BIAS0 BIAS1 BIAS2 BIAS3 PD IREF OUT core_wires=1 tank_wires=1
XCOILS TANKP TANKN VDDRF SRCP SRCN VSS kaglo_coils
XCORE TANKP TANKN SRCP SRCN VBIAS VSS kaglo_core
XTANK TANKP TANKN VTUNE BANK0 BANK1 BANK2 BANK3 VDDRF VDD VSS kaglo_tank
XBIAS IREF BIAS0 BIAS1 BIAS2 BIAS3 PD VBIAS VDD VSS kaglo_bias
XBUFFER TANKP OUT PD VDD VSS kaglo_buffer
* input stage alone balances the tank
XDUMMY TANKN PD VDD VSS kaglo_dummy
* estimated wire loads
* A bench sets core_wires or tank_wires to 0 where it simulates that cell's extracted layout, which
* carries its own wiring.
CWTPC TANKP VSS {7.5f*core_wires}
CWTNC TANKN VSS {7.5f*core_wires}
CWTPT TANKP VSS {7.5f*tank_wires}
CWTNT TANKN VSS {7.5f*tank_wires}
CWSP SRCP VSS {10f*core_wires}
CWSN SRCN VSS {10f*core_wires}
CWB VBIAS VSS 10f
CWO OUT VSS 5f
.ends kaglo
