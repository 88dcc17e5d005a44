RC low-pass for the raw file reader cases
* The tests run this deck with ngspice -b in a temporary folder and read the raw files it writes.
V1 a 0 dc 0 ac 1 pulse(0 1 1n 0.1n 0.1n 4n 10n)
R1 a b 1k
C1 b 0 1p

.control
set num_threads=1

* TRANSIENT
tran 0.5n 20n
write rc_tran.raw time v(a) v(b) i(v1)
set filetype=ascii
write rc_tran_ascii.raw time v(a) v(b) i(v1)
unset filetype

* AC
ac dec 2 1e7 1e10
write rc_ac.raw frequency v(b) i(v1)
set filetype=ascii
write rc_ac_ascii.raw frequency v(b) i(v1)
unset filetype

* NOISE
noise v(b) v1 dec 2 1e7 1e10
setplot noise1
write rc_noise.raw frequency onoise_spectrum

* TWO PLOTS
setplot tran1
write rc_two_plots.raw time v(b)
set appendwrite
setplot ac1
write rc_two_plots.raw frequency v(b)
.endc
.end
