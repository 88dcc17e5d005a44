KAGLO buffer duty cycle at the prescaler input
.param vdd=1.8 vddrf=0.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/kaglo_buffer.spice

.param fin=2.44e9 small=0.125 large=0.76
.csparam fin={fin}

* TANK NODE
* Both sines start from zero, so the operating point sees the tank node at its rest level.
* The harmonic starts an eighth of a period late, which puts its peaks on both peaks of the
* fundamental. A positive second harmonic then raises the positive peak and flattens the
* negative one, and a negative second harmonic does the opposite.
.subckt tank_source node amplitude=0.125 second=0
vfundamental fundamental 0 dc {vddrf} sin({vddrf} {amplitude} {fin} 0 0 0)
vharmonic harmonic fundamental dc 0 sin(0 {second*amplitude} {2*fin} {0.125/fin} 0 0)
rsource harmonic node 100
.ends

* PRESCALER INPUT
.subckt prescaler_load node vdd
xinput node 0 0 vdd vdd next sky130_fd_sc_hd__inv_1
cwire node 0 10f
.ends

* SUPPLIES AND CONTROL
* Each copy has its own PD resistor, so no copy hears another through its header's gate.
vload vddload 0 {vdd}
vrun run 0 0
vsleep sleep 0 {vdd}

* RUNNING CASES
vdd1 vdd1 0 {vdd}
xsource1 in1 tank_source amplitude={small} second=0
rrun1 run pd1 1k
xbuffer1 in1 out1 pd1 vdd1 0 kaglo_buffer
xload1 out1 vddload prescaler_load

vdd2 vdd2 0 {vdd}
xsource2 in2 tank_source amplitude={small} second=0.15
rrun2 run pd2 1k
xbuffer2 in2 out2 pd2 vdd2 0 kaglo_buffer
xload2 out2 vddload prescaler_load

vdd3 vdd3 0 {vdd}
xsource3 in3 tank_source amplitude={small} second=-0.15
rrun3 run pd3 1k
xbuffer3 in3 out3 pd3 vdd3 0 kaglo_buffer
xload3 out3 vddload prescaler_load

vdd4 vdd4 0 {vdd}
xsource4 in4 tank_source amplitude={large} second=0
rrun4 run pd4 1k
xbuffer4 in4 out4 pd4 vdd4 0 kaglo_buffer
xload4 out4 vddload prescaler_load

vdd5 vdd5 0 {vdd}
xsource5 in5 tank_source amplitude={large} second=0.15
rrun5 run pd5 1k
xbuffer5 in5 out5 pd5 vdd5 0 kaglo_buffer
xload5 out5 vddload prescaler_load

vdd6 vdd6 0 {vdd}
xsource6 in6 tank_source amplitude={large} second=-0.15
rrun6 run pd6 1k
xbuffer6 in6 out6 pd6 vdd6 0 kaglo_buffer
xload6 out6 vddload prescaler_load

* POWER-DOWN CASE
vdd7 vdd7 0 {vdd}
vidle idle 0 {vddrf}
ridle idle in7 100
rsleep sleep pd7 1k
xbuffer7 in7 out7 pd7 vdd7 0 kaglo_buffer
xload7 out7 vddload prescaler_load

* INPUT ADMITTANCE CASE
* This copy sits at its rest point during the transient, and the small-signal run at the
* end reads the current that it draws from the tank node.
vdd8 vdd8 0 {vdd}
vprobe probe 0 dc {vddrf} ac 1
rprobe probe in8 100
rrun8 run pd8 1k
xbuffer8 in8 out8 pd8 vdd8 0 kaglo_buffer
xload8 out8 vddload prescaler_load

* Under a large input the gate biases move from rest by rectification, with a time constant of
* about 10 ns at ss_cold, so the run lasts 50 ns. Steps of 5 ps gave the same duty cycles within
* 0.02% as 2 ps at tt, with and without mismatch, in under half the CPU time.
.tran 5p 50n
.save v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(vdd1) i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6) i(vdd7) v(in8) i(vprobe)

.control
run

* WINDOWS
let period = 1/fin
let cycles = 12
let last = length(time) - 1
let stop = time[last]
let start = stop - (cycles + 1.5)*period
let t0 = time[0, last - 1]
let t1 = time[1, last]
let inside = t0 ge stop - cycles*period
let span = mean(inside*(t1 - t0))*length(t0)
let supplyvolts = v(vdd1)[0]
let half = supplyvolts/2

* DUTY CYCLE AND POWER
* Crossings of VDD/2 are interpolated within each time step. Counting starts at the first
* rising edge after start and spans twelve periods, so a missing or extra edge fails
* the case. Power is averaged over the last twelve periods.
foreach k 1 2 3 4 5 6
  let y = v(out$k) - half
  let y0 = y[0, last - 1]
  let y1 = y[1, last]
  let rising = (y0 lt 0) and (y1 ge 0)
  let falling = (y0 ge 0) and (y1 lt 0)
  let edge = rising or falling
  let crossing = t0 - y0*(t1 - t0)/((y1 - y0)*edge + 1 - edge)
  let candidate = rising*(crossing ge start)
  let first = vecmin(candidate*crossing + (1 - candidate)*stop)
  let rises = rising*(crossing ge first)*(crossing lt first + (cycles - 0.5)*period)
  let falls = falling*(crossing ge first)*(crossing lt first + cycles*period)
  let risecount = mean(rises)*length(rises)
  let fallcount = mean(falls)*length(falls)
  let high = mean(falls*crossing - rises*crossing)*length(crossing)
  let duty = 100*high/(cycles*period)
  if (abs(risecount - cycles) lt 0.5) and (abs(fallcount - cycles) lt 0.5)
    echo "duty_pct = $&duty"
  else
    echo "duty_pct = failed"
  end
  let supply = i(vdd$k)
  let charge = mean(inside*(supply[0, last - 1] + supply[1, last])/2*(t1 - t0))*length(t0)
  let power = -1000*supplyvolts*charge/span
  echo "power_mw = $&power"
end

* POWER-DOWN CURRENT
let sleepcurrent = i(vdd7)
let charge = mean(inside*(sleepcurrent[0, last - 1] + sleepcurrent[1, last])/2*(t1 - t0))*length(t0)
let leakage = -1e6*charge/span
echo "pd_current_ua = $&leakage"

* INPUT ADMITTANCE
ac lin 1 $&fin $&fin
let admittance = -i(vprobe)/v(in8)
let conductance = real(admittance)*1e6
let capacitance = imag(admittance)/(2*pi*frequency)*1e15
echo "input_conductance_us = $&conductance"
echo "input_capacitance_ff = $&capacitance"
.endc
.end
