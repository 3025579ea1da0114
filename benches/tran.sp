fraku power-down, wake-up and 11.7 GHz gain in transient
.include circuits/fraku.spice
.param qcoil=10

* TIMING
.param tpd=5n trel=105n settle=100n
.param ton={trel+settle} tend={trel+settle+300/11.7g}
.param vtone=6.325m ; -40 dBm available from 50 ohm

* HOST
* The reference source follows pd with the same edges, as the host's bias generator would.
vsup sup 0 {vdd}
lsup sup vcc 0.5n
vipin vcc vccip 0
iref vcc iref pwl(0 1.1m {tpd} 1.1m {tpd+100p} 0 {trel} 0 {trel+100p} 1.1m)
rirefp vcc iref 100k
vpdsrc pdsrc 0 pwl(0 0 {tpd} 0 {tpd+100p} {vdd} {trel} {vdd} {trel+100p} 0)
rpd pdsrc pd 1k

* SOURCE AND LOAD
vsrc emf 0 sin(0 {vtone} 11.7g {ton})
rsrc emf rfin 50
xdut rfin rfout vccip iref pd 0 fraku
rload rfout 0 50

.save v(rfout) v(emf) v(pd) v(iref) v(xdut.xlna.xcore.eref) i(vipin) v(xdut.xlna.e1) v(xdut.xlna.xcore.c1) v(xdut.xlna.col) v(xdut.xlna.vcb) l.xdut.xlna.xle.l1#branch
.save v(vccip) v(xdut.xlna.in) v(xdut.xlna.xcore.b1) v(xdut.xlna.xcore.bref) v(xdut.pdi) v(xdut.xlna.xpd.pdp) v(xdut.xlna.xpd.cbf) v(xdut.xlna.xpd.dv) v(xdut.xlna.xpd.dvm) v(xdut.xlna.xpd.dvn) v(xdut.xlna.xpd.en) v(xdut.xlna.xpd.dm) v(xdut.xlna.xpd.dn) v(xdut.xlna.xpd.gtop) v(xdut.xlna.xpd.cas) v(xdut.xlna.xpd.sense) v(xdut.xlna.xpd.hyst) v(xdut.xlna.xpd.tail) v(xdut.xlna.xpd.eb) v(xdut.xlna.xpd.ca) v(xdut.xlna.xpd.cb) v(xdut.xlna.xpd.mir) v(xdut.xlna.xpd.out) v(xdut.xlna.xpd.tripb) v(xdut.xlna.xpd.tn) v(xdut.xlna.xpd.tp) v(xdut.xlna.xpd.trip) v(xdut.xlna.xpd.pu)

* starts from the active operating point, so the HBTs never sit at zero current
.tran 2p {tend} 0 2p

.control
run
* Le carries Ic1 + Ib1, about 0.13% above Ic1; Q1's eight instances lose their names once extracted
let ic1 = i(l.xdut.xlna.xle.l1)
let ivcc = i(vipin)
let vce_ref = v(iref) - v(xdut.xlna.xcore.eref)
let vce1 = v(xdut.xlna.xcore.c1) - v(xdut.xlna.e1)
let vce2 = v(xdut.xlna.col) - v(xdut.xlna.xcore.c1)
wrdata tran.dat v(rfout) v(emf)
wrdata bias.dat ic1 ivcc v(pd) vce_ref vce1 vce2
* every HBT's terminals, by name
set wr_vecnames
set wr_singlescale
wrdata hbt.dat v(pd) v(iref) v(xdut.xlna.e1) v(xdut.xlna.xcore.c1) v(xdut.xlna.col) v(xdut.xlna.vcb)
+ v(xdut.xlna.xcore.eref) v(vccip) v(xdut.xlna.in) v(xdut.xlna.xcore.b1) v(xdut.xlna.xcore.bref) v(xdut.pdi) v(xdut.xlna.xpd.pdp) v(xdut.xlna.xpd.cbf) v(xdut.xlna.xpd.dv) v(xdut.xlna.xpd.dvm) v(xdut.xlna.xpd.dvn) v(xdut.xlna.xpd.en) v(xdut.xlna.xpd.dm) v(xdut.xlna.xpd.dn) v(xdut.xlna.xpd.gtop) v(xdut.xlna.xpd.cas) v(xdut.xlna.xpd.sense) v(xdut.xlna.xpd.hyst) v(xdut.xlna.xpd.tail) v(xdut.xlna.xpd.eb) v(xdut.xlna.xpd.ca) v(xdut.xlna.xpd.cb) v(xdut.xlna.xpd.mir) v(xdut.xlna.xpd.out) v(xdut.xlna.xpd.tripb) v(xdut.xlna.xpd.tn) v(xdut.xlna.xpd.tp) v(xdut.xlna.xpd.trip) v(xdut.xlna.xpd.pu)
.endc
.end
