Lossless LC ring for the measurement cases
* The tests run this deck with ngspice -b in a temporary folder and read the raw file it writes.
* 6 nH with 0.71 pF rings at 2.4385 GHz from 0.4 V.
L1 a 0 6n ic=0
C1 a 0 0.71p ic=0.4
.tran 10p 10n uic

.control
set num_threads=1
run
write lc_ring.raw time v(a) i(l1)
.endc
.end
