KAGLO power-down current, whole macro with PD asserted at bank codes 0 and 15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/kaglo_core.spice
.include ../build/xschem/kaglo_tank.spice
.include ../build/xschem/kaglo_bias.spice
.include ../build/xschem/kaglo_buffer.spice
.include ../build/xschem/kaglo_dummy.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/kaglo.spice
.param vdd=1.8 vddrf=0.5

* REFERENCE OUTPUT OF THE CHIP, ON ITS OWN SUPPLY
VREFERENCE reference_supply 0 {vdd}
IREFIN reference_supply referenced 10u
XREFD referenced referenced 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XREF0 iref0 referenced 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XREF15 iref15 referenced 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* PRESCALERS ON THEIR OWN SUPPLY
VPRESCALER prescaler_supply 0 {vdd}
CPRESCALER0 prescaler0 0 5f
CPRESCALER15 prescaler15 0 5f

* LOGIC INPUTS THROUGH THEIR SOURCE RESISTANCE
* PD is asserted from the start; BIAS sits at code 15 and VTUNE at its top.
VHIGH high_source 0 {vdd}
RPD high_source pd 1k
RBIAS high_source bias 1k
RBANK high_source bank_high 1k
VLOW low_source 0 0
RBANKLOW low_source bank_low 1k
VTUNE vtune_source 0 1.5
RTUNE vtune_source vtune 1k

* BANK CODE 0
VRF0 vddrf0 0 {vddrf}
VDD0 vdd0 0 {vdd}
XDUT0 vddrf0 vdd0 0 vtune bank_low bank_low bank_low bank_low bias bias bias bias pd iref0 out0 kaglo
XPRESCALER0 out0 0 0 prescaler_supply prescaler_supply prescaler0 sky130_fd_sc_hd__inv_1
CWIRE0 out0 0 10f

* BANK CODE 15
VRF15 vddrf15 0 {vddrf}
VDD15 vdd15 0 {vdd}
XDUT15 vddrf15 vdd15 0 vtune bank_high bank_high bank_high bank_high bias bias bias bias pd iref15 out15 kaglo
XPRESCALER15 out15 0 0 prescaler_supply prescaler_supply prescaler15 sky130_fd_sc_hd__inv_1
CWIRE15 out15 0 10f

.tran 1n 2u
.meas tran rf0 avg i(VRF0) from=1.5u to=2u
.meas tran dd0 avg i(VDD0) from=1.5u to=2u
.meas tran rf15 avg i(VRF15) from=1.5u to=2u
.meas tran dd15 avg i(VDD15) from=1.5u to=2u
.meas tran current_ua param='-(rf0+dd0)*1e6'
.meas tran current_ua param='-(rf15+dd15)*1e6'
.end
