KAGLO switch gate rail through band-select searches, drawn tank alone
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/kaglo_tank.spice
.param vdd=1.8 vddrf=0.5

* SUPPLIES AND TUNING
VDD vdd 0 {vdd}
VRF vddrf 0 {vddrf}
VTUNE vtune_source 0 0.9
RTUNE vtune_source vtune 1k

* TANK COIL AT DC
LP tankp vddrf 10n
LN tankn vddrf 10n

* BANK CODES OF THREE SEARCHES, ONE STEP EVERY 16 US
* A search for code 15, one for code 0 with its neighbour, then code 15 again, as the band-select
* logic steps them with its count windows.
VBANK0 bank0_source 0 PWL(0 0 64u {0*vdd} 64.0001u {1*vdd} 80u {1*vdd} 80.0001u {0*vdd} 128u {0*vdd} 128.0001u {1*vdd} 144u {1*vdd} 144.0001u {0*vdd} 160u {0*vdd} 160.0001u {1*vdd} 176u {1*vdd} 176.0001u {0*vdd} 240u {0*vdd} 240.0001u {1*vdd})
RBANK0 bank0_source bank0 1k
VBANK1 bank1_source 0 PWL(0 0 48u {0*vdd} 48.0001u {1*vdd} 80u {1*vdd} 80.0001u {0*vdd} 112u {0*vdd} 112.0001u {1*vdd} 128u {1*vdd} 128.0001u {0*vdd} 224u {0*vdd} 224.0001u {1*vdd})
RBANK1 bank1_source bank1 1k
VBANK2 bank2_source 0 PWL(0 0 32u {0*vdd} 32.0001u {1*vdd} 80u {1*vdd} 80.0001u {0*vdd} 96u {0*vdd} 96.0001u {1*vdd} 112u {1*vdd} 112.0001u {0*vdd} 208u {0*vdd} 208.0001u {1*vdd})
RBANK2 bank2_source bank2 1k
VBANK3 bank3_source 0 PWL(0 0 16u {0*vdd} 16.0001u {1*vdd} 96u {1*vdd} 96.0001u {0*vdd} 192u {0*vdd} 192.0001u {1*vdd})
RBANK3 bank3_source bank3 1k

X1 tankp tankn vtune bank0 bank1 bank2 bank3 vddrf vdd 0 kaglo_tank

.save v(x1.rail)
.control
set num_threads=1
tran 2n 256u 0 50n
meas tran rail_rest find v(x1.rail) at=15u

* LOWEST RAIL FROM 1 US AFTER EACH CHANGE, AS A SHARE OF ITS REST LEVEL
meas tran low1 min v(x1.rail) from=17u to=32u
let settled_rail_pct = low1 / rail_rest * 100
print settled_rail_pct
meas tran low2 min v(x1.rail) from=33u to=48u
let settled_rail_pct = low2 / rail_rest * 100
print settled_rail_pct
meas tran low3 min v(x1.rail) from=49u to=64u
let settled_rail_pct = low3 / rail_rest * 100
print settled_rail_pct
meas tran low4 min v(x1.rail) from=65u to=80u
let settled_rail_pct = low4 / rail_rest * 100
print settled_rail_pct
meas tran low5 min v(x1.rail) from=81u to=96u
let settled_rail_pct = low5 / rail_rest * 100
print settled_rail_pct
meas tran low6 min v(x1.rail) from=97u to=112u
let settled_rail_pct = low6 / rail_rest * 100
print settled_rail_pct
meas tran low7 min v(x1.rail) from=113u to=128u
let settled_rail_pct = low7 / rail_rest * 100
print settled_rail_pct
meas tran low8 min v(x1.rail) from=129u to=144u
let settled_rail_pct = low8 / rail_rest * 100
print settled_rail_pct
meas tran low9 min v(x1.rail) from=145u to=160u
let settled_rail_pct = low9 / rail_rest * 100
print settled_rail_pct
meas tran low10 min v(x1.rail) from=161u to=176u
let settled_rail_pct = low10 / rail_rest * 100
print settled_rail_pct
meas tran low11 min v(x1.rail) from=177u to=192u
let settled_rail_pct = low11 / rail_rest * 100
print settled_rail_pct
meas tran low12 min v(x1.rail) from=193u to=208u
let settled_rail_pct = low12 / rail_rest * 100
print settled_rail_pct
meas tran low13 min v(x1.rail) from=209u to=224u
let settled_rail_pct = low13 / rail_rest * 100
print settled_rail_pct
meas tran low14 min v(x1.rail) from=225u to=240u
let settled_rail_pct = low14 / rail_rest * 100
print settled_rail_pct
meas tran low15 min v(x1.rail) from=241u to=256u
let settled_rail_pct = low15 / rail_rest * 100
print settled_rail_pct
.endc
.end
