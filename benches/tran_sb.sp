fraku_sb wake-up from power-down, 11.7 GHz gain and power-down entry, self-biased mode
.include circuits/fraku.spice
.param qcoil=10

* TIMING
* The run starts in power-down, where the operating point finds the reference at zero current.
* pd is released at trel, the tone starts once the bias has settled, and pd is asserted again
* at tasr, so that the record holds both edges.
.param trel=10n settle=100n
.param ton={trel+settle} tasr={trel+settle+300/11.7g+2n} tend={tasr+20n}
.param vtone=6.325m ; -40 dBm available from 50 ohm

* HOST: the supply and pd alone
vsup sup 0 {vdd}
lsup sup vcc 0.5n
vipin vcc vccip 0
vpdsrc pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0 {tasr} 0 {tasr+100p} {vdd})
rpd pdsrc pd 1k

* SOURCE AND LOAD
vsrc emf 0 sin(0 {vtone} 11.7g {ton})
rsrc emf rfin 50
xdut rfin rfout vccip pd 0 fraku_sb
rload rfout 0 50

.save v(rfout) v(emf) v(pd) v(xdut.iref) v(xdut.xlna.xcore.eref) i(vipin) v(xdut.xlna.e1) v(xdut.xlna.xcore.c1) v(xdut.xlna.col) v(xdut.xlna.vcb) l.xdut.xlna.xle.l1#branch
.save v(vccip) v(xdut.xlna.in) v(xdut.xlna.xcore.b1) v(xdut.xlna.xcore.bref) v(xdut.pdi) v(xdut.xlna.xpd.pdp) v(xdut.xlna.xpd.cbf) v(xdut.xlna.xpd.dv) v(xdut.xlna.xpd.dvm) v(xdut.xlna.xpd.dvn) v(xdut.xlna.xpd.en) v(xdut.xlna.xpd.dm) v(xdut.xlna.xpd.dn) v(xdut.xlna.xpd.gtop) v(xdut.xlna.xpd.cas) v(xdut.xlna.xpd.sense) v(xdut.xlna.xpd.hyst) v(xdut.xlna.xpd.tail) v(xdut.xlna.xpd.eb) v(xdut.xlna.xpd.ca) v(xdut.xlna.xpd.cb) v(xdut.xlna.xpd.mir) v(xdut.xlna.xpd.out) v(xdut.xlna.xpd.tripb) v(xdut.xlna.xpd.tn) v(xdut.xlna.xpd.tp) v(xdut.xlna.xpd.trip) v(xdut.xlna.xpd.pu) v(xdut.xref.x) v(xdut.xref.cb) v(xdut.xref.eb) v(xdut.xref.g) v(xdut.xref.e) v(xdut.xref.eg)

* 4 ps steps, 21 a cycle: the gain reads 0.03 dB under a 2 ps run at tt, in half the time
.tran 4p {tend} 0 4p

.control
run
* Le carries Ic1 + Ib1, about 0.13% above Ic1; Q1's eight instances lose their names once extracted
let ic1 = i(l.xdut.xlna.xle.l1)
let ivcc = i(vipin)
let vce_ref = v(xdut.iref) - v(xdut.xlna.xcore.eref)
let vce1 = v(xdut.xlna.xcore.c1) - v(xdut.xlna.e1)
let vce2 = v(xdut.xlna.col) - v(xdut.xlna.xcore.c1)
wrdata tran.dat v(rfout) v(emf)
wrdata bias.dat ic1 ivcc v(pd) vce_ref vce1 vce2
* every HBT's terminals, by name
set wr_vecnames
set wr_singlescale
wrdata hbt.dat v(pd) v(xdut.iref) v(xdut.xlna.e1) v(xdut.xlna.xcore.c1) v(xdut.xlna.col) v(xdut.xlna.vcb)
+ v(xdut.xlna.xcore.eref) v(vccip) v(xdut.xlna.in) v(xdut.xlna.xcore.b1) v(xdut.xlna.xcore.bref) v(xdut.pdi) v(xdut.xlna.xpd.pdp) v(xdut.xlna.xpd.cbf) v(xdut.xlna.xpd.dv) v(xdut.xlna.xpd.dvm) v(xdut.xlna.xpd.dvn) v(xdut.xlna.xpd.en) v(xdut.xlna.xpd.dm) v(xdut.xlna.xpd.dn) v(xdut.xlna.xpd.gtop) v(xdut.xlna.xpd.cas) v(xdut.xlna.xpd.sense) v(xdut.xlna.xpd.hyst) v(xdut.xlna.xpd.tail) v(xdut.xlna.xpd.eb) v(xdut.xlna.xpd.ca) v(xdut.xlna.xpd.cb) v(xdut.xlna.xpd.mir) v(xdut.xlna.xpd.out) v(xdut.xlna.xpd.tripb) v(xdut.xlna.xpd.tn) v(xdut.xlna.xpd.tp) v(xdut.xlna.xpd.trip) v(xdut.xlna.xpd.pu) v(xdut.xref.x) v(xdut.xref.cb) v(xdut.xref.eb) v(xdut.xref.g) v(xdut.xref.e) v(xdut.xref.eg)
.endc
.end
