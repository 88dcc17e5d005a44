band_select through d_cosim: one search against a fixed divided clock

* SUPPLY AND REFERENCE
* The 32 MHz reference and the other logic inputs come through 200 ohm with 1 ns edges.
vdd vdd 0 1.8
vref ref_source 0 pulse(0 1.8 10n 1n 1n 14.625n 31.25n)
rref ref_source ref 200
cref ref 0 20f

* DIVIDED CLOCK
* A fixed 2440 MHz VCO over 32 counts 1220 in the window, under channel 39's target of 1240, so
* every trial bit is cleared. The fifth count, at code 0, ties with code 1's, and a tie keeps the
* last trial, so the search ends on code 1.
vdiv divided_source 0 pulse(0 1.8 3n 0.5n 0.5n 6.0574n 13.1148n)
rdiv divided_source divided 200
cdiv divided 0 20f

* CONTROL
vreset reset_source 0 pwl(0 0 200n 0 201n 1.8)
rreset reset_source reset_n 200
creset reset_n 0 20f
vstart start_source 0 pwl(0 0 500n 0 501n 1.8 700n 1.8 701n 0)
rstart start_source start 200
cstart start 0 20f
vchannel channel_high 0 1.8

* LOGIC
* The bridge thresholds are equal, because a band between them reaches Icarus as x.
aref [ref reset_n start channel_high 0 0 channel_high channel_high channel_high divided]
+ [d_ref d_reset d_start d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0 d_divided] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

alogic [d_ref d_reset d_start d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0 d_divided]
+ [d_bank3 d_bank2 d_bank1 d_bank0 d_hold d_busy d_done d_error] band_select
.model band_select d_cosim simulation="ivlng" sim_args=["build/cosim/band_select_cosim.vvp"] delay=300p

aout [d_bank3 d_bank2 d_bank1 d_bank0 d_hold d_busy d_done d_error]
+ [bank3 bank2 bank1 bank0 hold busy done error] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.5n t_fall=0.5n

cbank3 bank3 0 10f
cbank2 bank2 0 10f
cbank1 bank1 0 10f
cbank0 bank0 0 10f
chold hold 0 10f
cbusy busy 0 10f
cdone done 0 10f
cerror error 0 10f

.control
set num_threads=1
save ref divided bank3 bank2 bank1 bank0 hold busy done error
tran 2n 90u
meas tran busy_us when v(busy)=0.9 rise=1
meas tran done_us when v(done)=0.9 rise=1
meas tran hold_fall_us when v(hold)=0.9 fall=1
meas tran bank3 find v(bank3) at=89u
meas tran bank2 find v(bank2) at=89u
meas tran bank1 find v(bank1) at=89u
meas tran bank0 find v(bank0) at=89u
meas tran error_level find v(error) at=89u
let bank_code = (bank3 gt 0.9) * 8 + (bank2 gt 0.9) * 4 + (bank1 gt 0.9) * 2 + (bank0 gt 0.9)
let search_us = (done_us - busy_us) * 1e6
let error_flag = error_level gt 0.9
print bank_code search_us error_flag
.endc
.end
