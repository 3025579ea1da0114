fraku in power-down: S-parameters, 0.1 to 40 GHz, and the operating point against a transient
.include circuits/fraku.spice
.param qcoil=10
.param tpd=5n

* HOST IN POWER-DOWN
* Each source's DC value is the power-down state, which op and sp use. Its waveform starts
* active and asserts pd at tpd with the edges of the tran bench, so the transient reaches
* power-down as that bench does and shows whether the cold operating point is the same state.
vsup sup 0 {vdd}
lsup sup vcc 0.5n
iref vcc iref dc 0 pwl(0 1.1m {tpd} 1.1m {tpd+100p} 0)
rirefp vcc iref 100k
vpdsrc pdsrc 0 dc {vdd} pwl(0 0 {tpd} 0 {tpd+100p} {vdd})
rpd pdsrc pd 1k
xdut rfin rfout vcc iref pd 0 fraku

* PORTS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let vcb_op = v(xdut.xlna.vcb)
let mirror_op = v(iref)
let ic1_op = i(l.xdut.xlna.xle.l1)
let ic1_op_na = 1e9*ic1_op
echo "vcb_op_v = $&vcb_op"
echo "mirror_op_v = $&mirror_op"
echo "ic1_op_na = $&ic1_op_na"
* kept as variables, because each analysis below starts a new plot
set vcb_op = $&vcb_op
set mirror_op = $&mirror_op
set ic1_op = $&ic1_op

* band for the isolation row, 25 MHz steps as in the sparam bench
sp lin 83 10.7g 12.75g 1
let Rbase = 50
wrs2p sparam_off.s2p

* the views' span
sp lin 400 0.1g 40g
let Rbase = 50
wrs2p sparam_off_wide.s2p

* POWER-DOWN FROM THE ACTIVE STATE
* The pulse runs on past the 100 ns of the tran bench, because vcb falls onto its clamp
* diodes with a logarithmic tail and is still 20 to 75 mV high at 100 ns.
tran 1n 2u
meas tran vcb_100n find v(xdut.xlna.vcb) at=100n
meas tran vcb_tran avg v(xdut.xlna.vcb) from=1.9u to=2u
meas tran mirror_tran avg v(iref) from=1.9u to=2u
meas tran ic1_tran avg i(l.xdut.xlna.xle.l1) from=1.9u to=2u
let vcb_delta = 1000*abs($vcb_op - vcb_tran)
let mirror_delta = 1e6*abs($mirror_op - mirror_tran)
let ic1_delta = 1e9*abs($ic1_op - ic1_tran)
echo "vcb_delta_mv = $&vcb_delta"
echo "mirror_delta_uv = $&mirror_delta"
echo "ic1_delta_na = $&ic1_delta"
.endc
.end
