KAGLO buffer feedback loop gain
.param vdd=1.8 vddrf=0.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/kaglo_buffer.spice

* PRESCALER INPUT
.subckt prescaler_load node vdd
xinput node 0 0 vdd vdd next sky130_fd_sc_hd__inv_1
cwire node 0 10f
.ends

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vrun run 0 0
vidle idle 0 {vddrf}

* LOOP INJECTION
* Each loop closes inside the cell, so it stays closed and each copy takes an AC current at
* one of the loop's two nodes. The copy fed at an inverter's gate gives its forward gain with
* its real load, and the copy fed at that inverter's output gives the return through its
* feedback resistor with the gate's real load. Minus their product is the gain around the
* two-node loop, since each ratio is taken with the other node undriven.

* FIRST INVERTER, R1 FROM MIDDLE TO GATE
rforward1 idle inforward1 100
rpdforward1 run pdforward1 1k
xforward1 inforward1 outforward1 pdforward1 vdd 0 kaglo_buffer
xloadforward1 outforward1 vdd prescaler_load
iforward1 0 xforward1.gate dc 0 ac 1

rreturn1 idle inreturn1 100
rpdreturn1 run pdreturn1 1k
xreturn1 inreturn1 outreturn1 pdreturn1 vdd 0 kaglo_buffer
xloadreturn1 outreturn1 vdd prescaler_load
ireturn1 0 xreturn1.middle dc 0 ac 1

* OUTPUT INVERTER, R2 FROM OUT TO OUTPUT_GATE
rforward2 idle inforward2 100
rpdforward2 run pdforward2 1k
xforward2 inforward2 outforward2 pdforward2 vdd 0 kaglo_buffer
xloadforward2 outforward2 vdd prescaler_load
iforward2 0 xforward2.output_gate dc 0 ac 1

rreturn2 idle inreturn2 100
rpdreturn2 run pdreturn2 1k
xreturn2 inreturn2 outreturn2 pdreturn2 vdd 0 kaglo_buffer
xloadreturn2 outreturn2 vdd prescaler_load
ireturn2 0 outreturn2 dc 0 ac 1

.ac dec 100 1e6 1e11

.control
run

* MARGINS
* A loop whose gain hovers near unity can cross it more than once, so the margin printed is
* the worst over every crossing and the count of crossings is printed beside it. A loop that
* never reaches unity prints failed.
foreach k 1 2
  unlet forward feedback loop loopmag loopdeg last above edge crossings margin unity unitymhz
  if $k eq 1
    let forward = v(xforward1.middle)/v(xforward1.gate)
    let feedback = v(xreturn1.gate)/v(xreturn1.middle)
  else
    let forward = v(outforward2)/v(xforward2.output_gate)
    let feedback = v(xreturn2.output_gate)/v(outreturn2)
  end
  let loop = -forward*feedback
  let loopmag = mag(loop)
  let loopdeg = 180/pi*cph(loop)
  let last = length(loopmag) - 1
  let above = loopmag gt 1
  let edge = abs(above[1, last] - above[0, last - 1])
  let crossings = mean(edge)*last
  let margin = vecmin(edge*(180 + loopdeg[1, last]) + (1 - edge)*1e6)
  let unity = vecmax(edge*(1 - above[1, last])*frequency[1, last])
  let unitymhz = unity/1e6
  if crossings gt 0.5
    echo "phase_margin_deg = $&margin"
    echo "unity_gain_mhz = $&unitymhz"
  else
    echo "phase_margin_deg = failed"
  end
  echo "unity_crossings = $&crossings"
end
.endc
.end
