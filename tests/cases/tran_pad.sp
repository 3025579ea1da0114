3 dB pi pad in the transient bench
.param ton=20n
vsrc emf 0 dc 0 sin(0.2 0.1 11.7e9 {ton})
rsrc emf rfin 50
rpad1 rfin 0 292.4022
rpad2 rfin rfout 17.61479
rpad3 rfout 0 292.4022
rload rfout 0 50

* POWER-DOWN PULSE AND A WAKE-UP OF 1 NS TIME CONSTANT
vpdsrc pdsrc 0 pwl(0 0 2n 0 2.1n 1.8 6n 1.8 6.1n 0)
rpd pdsrc pd 1k
cpd pd 0 1f
vwake wake 0 pwl(0 1 2n 1 2.1n 0 6n 0 6.1n 1)
rwake wake bias 1k
cwake bias 0 1p

* CASCODE PEAK INSIDE POWER-DOWN, seen only by a maximum over the whole record
vbump bump 0 pwl(0 0 3n 0 3.1n 0.1 4n 0.1 4.1n 0)

.tran 1p 46n
.control
set num_threads=1
run
let ic1 = 5.5m*v(bias)
let ivcc = 2u + 0*v(bias)
let vce_ref = v(bias)
let vce1 = 1.2 - 0.2*v(bias) + v(bump)
let vce2 = 0.6 + 3*v(bump)
wrdata tran.dat v(rfout) v(emf)
wrdata bias.dat ic1 ivcc v(pd) vce_ref vce1 vce2
.endc
.end
