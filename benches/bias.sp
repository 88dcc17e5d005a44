KAGLO gate bias wake-up, code step, filter bypass and power-down current
.param vdd=1.8 vddrf=0.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/kaglo_bias.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vtank tank 0 {vddrf}
vreference reference 0 {vdd}

* REFERENCE CURRENT
* The chip's reference is a mirror, so the pin current stops when the cell opens its path.
iref reference diode 10u
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink irefpin diode 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL
* PD falls at 200 ns with code 0, and the code steps to 15 at 500 ns, while the filter is still bypassed.
vpd pdsource 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rpd pdsource pd 1k
vbias0 bias0source 0 pwl(0 0 500n 0 500.1n {vdd})
rbias0 bias0source bias0 1k
vbias1 bias1source 0 pwl(0 0 500n 0 500.1n {vdd})
rbias1 bias1source bias1 1k
vbias2 bias2source 0 pwl(0 0 500n 0 500.1n {vdd})
rbias2 bias2source bias2 1k
vbias3 bias3source 0 pwl(0 0 500n 0 500.1n {vdd})
rbias3 bias3source bias3 1k

xbias irefpin bias0 bias1 bias2 bias3 pd vbias vdd 0 kaglo_bias

* CORE GATE NETWORK
* A 20 kOhm resistor to each pair gate, with each pair drain at VDDRF. The core's coupling
* capacitors are left out, because their charge through the resistors belongs to the gate
* network's own settling. The wire is the top's estimate.
xgatep vbias gatep 0 sky130_fd_pr__res_high_po w=0.35 l=19
xgaten vbias gaten 0 sky130_fd_pr__res_high_po w=0.35 l=19
xpairp tank gatep 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=4 ad=2.552 as=3.828 pd=18.76 ps=28.14
xpairn tank gaten 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=4 ad=2.552 as=3.828 pd=18.76 ps=28.14
cwire vbias 0 10f

.tran 0.1n 4u 0 0.1n
.save v(vbias) i(vsupply) v(xbias.replica) v(xbias.bypass)

.control
run

* WINDOWS
* Averages weight each step by its length, so the uneven time steps do not bias them.
let last = length(time) - 1
let t0 = time[0, last - 1]
let t1 = time[1, last]
let step = t1 - t0
let voltage = (v(vbias)[0, last - 1] + v(vbias)[1, last])/2
let current = -(i(vsupply)[0, last - 1] + i(vsupply)[1, last])/2
let sleeping = (t0 ge 100n) and (t1 le 190n)
let code0 = (t0 ge 400n) and (t1 le 490n)
let code15 = (t0 ge 700n) and (t1 le 790n)

* LEVELS AND CURRENTS
let vbias_code0_v = mean(code0*step*voltage)/mean(code0*step)
let vbias_code15_v = mean(code15*step*voltage)/mean(code15*step)
let active_current_ua = 1e6*mean(code15*step*current)/mean(code15*step)
let pd_current_ua = 1e6*mean(sleeping*step*current)/mean(sleeping*step)

* SETTLING
* The last sample outside 1% of the code 0 level, counted from PD release. A node that
* never settles reads 290 ns.
let outside = abs(v(vbias) - vbias_code0_v) gt 0.01*vbias_code0_v
let window = (time ge 200n) and (time le 490n)
let settle_ns = 1e9*(vecmax(window*outside*time) - 200n)
if settle_ns lt 0
  let settle_ns = 0
end

* FILTER BYPASS
* The bypass opens when its gate falls through half of its power-down level, VDD. The step
* is the largest difference between VBIAS and the replica after that, which the filter
* then takes out.
let closed = (v(xbias.bypass) gt v(xbias.bypass)[0]/2) and (time ge 300n)
let bypass_open_ns = 1e9*(vecmax(closed*time) - 200n)
let opened = time ge (vecmax(closed*time) + 20n)
let opening_step_mv = 1e3*vecmax(opened*abs(v(vbias) - v(xbias.replica)))

echo "vbias_code0_v = $&vbias_code0_v"
echo "vbias_code15_v = $&vbias_code15_v"
echo "settle_ns = $&settle_ns"
echo "active_current_ua = $&active_current_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "bypass_open_ns = $&bypass_open_ns"
echo "opening_step_mv = $&opening_step_mv"
.endc
.end
