fraku supply sweep from 1.95 to 3.5 V with pd held low, host and self-biased modes
.include circuits/fraku.spice
.param qcoil=10

* SWEEP
* The state after a discharge into rfin: the host's clamp holds vcc above its range while the host
* keeps pd low. vcc comes up from 0 to the corner's supply, which lets the reference start from its
* kick and the HBTs leave zero current, settles there and then ramps to 3.5 V and back to 1.95 V.
* 20 us a ramp is slow against every time constant of the part (self-heating about 5 ns, the
* host's 100 kohm on the mirror node 0.1 us), so each point is a settled operating point.
.param vtop=3.5 vlow=1.95 tup=1u tset=3u tramp=20u

* HOST-REFERENCE MODE
* The host is unpowered: its reference source is off, its 100 kohm stays across iref and its
* 1 kohm holds pd low.
vsh suph 0 pwl(0 0 {tup} {vdd} {tset} {vdd} {tset+tramp} {vtop} {tset+2*tramp} {vlow})
lsh suph vcch 0.5n
rirefh vcch irefh 100k
rpdh pdh 0 1k
rsrch rfinh 0 50
rloadh rfouth 0 50
xh rfinh rfouth vcch irefh pdh 0 fraku

* SELF-BIASED MODE
vss sups 0 pwl(0 0 {tup} {vdd} {tset} {vdd} {tset+tramp} {vtop} {tset+2*tramp} {vlow})
lss sups vccs 0.5n
rpds pds 0 1k
rsrcs rfins 0 50
rloads rfouts 0 50
xs rfins rfouts vccs pds 0 fraku_sb

.save v(vcch) v(irefh) v(pdh) v(xh.pdi) v(xh.xlna.xcore.c1) v(xh.xlna.xcore.b1) v(xh.xlna.e1) v(xh.xlna.col) v(xh.xlna.vcb) v(xh.xlna.xcore.eref) v(xh.xlna.xcore.bref) l.xh.xlna.xle.l1#branch l.xh.xlna.xlc.l1#branch
.save v(xh.xlna.xpd.pdp) v(xh.xlna.xpd.cbf) v(xh.xlna.xpd.dv) v(xh.xlna.xpd.dvm) v(xh.xlna.xpd.dvn) v(xh.xlna.xpd.en) v(xh.xlna.xpd.dm) v(xh.xlna.xpd.dn) v(xh.xlna.xpd.gtop) v(xh.xlna.xpd.cas) v(xh.xlna.xpd.sense) v(xh.xlna.xpd.hyst) v(xh.xlna.xpd.tail) v(xh.xlna.xpd.eb) v(xh.xlna.xpd.ca) v(xh.xlna.xpd.cb) v(xh.xlna.xpd.mir) v(xh.xlna.xpd.out) v(xh.xlna.xpd.tripb) v(xh.xlna.xpd.tn) v(xh.xlna.xpd.tp) v(xh.xlna.xpd.trip) v(xh.xlna.xpd.pu) v(xh.xlna.xpd.kick)
.save v(vccs) v(xs.iref) v(pds) v(xs.pdi) v(xs.xlna.xcore.c1) v(xs.xlna.xcore.b1) v(xs.xlna.e1) v(xs.xlna.col) v(xs.xlna.vcb) v(xs.xlna.xcore.eref) v(xs.xlna.xcore.bref) l.xs.xlna.xle.l1#branch l.xs.xlna.xlc.l1#branch
.save v(xs.xlna.xpd.pdp) v(xs.xlna.xpd.cbf) v(xs.xlna.xpd.dv) v(xs.xlna.xpd.dvm) v(xs.xlna.xpd.dvn) v(xs.xlna.xpd.en) v(xs.xlna.xpd.dm) v(xs.xlna.xpd.dn) v(xs.xlna.xpd.gtop) v(xs.xlna.xpd.cas) v(xs.xlna.xpd.sense) v(xs.xlna.xpd.hyst) v(xs.xlna.xpd.tail) v(xs.xlna.xpd.eb) v(xs.xlna.xpd.ca) v(xs.xlna.xpd.cb) v(xs.xlna.xpd.mir) v(xs.xlna.xpd.out) v(xs.xlna.xpd.tripb) v(xs.xlna.xpd.tn) v(xs.xlna.xpd.tp) v(xs.xlna.xpd.trip) v(xs.xlna.xpd.pu) v(xs.xlna.xpd.kick)
.save v(xs.xref.x) v(xs.xref.cb) v(xs.xref.eb) v(xs.xref.g) v(xs.xref.e) v(xs.xref.eg) @q.xs.xref.xqg.qnpn13g2[ic]

* Every node starts at 0 V, the unpowered state, so uic skips an operating point at zero
* current, where the HBTs' self-heating stalls.
.option method=gear reltol=1e-4
.tran 10n {tset+2*tramp} 0 10n uic

.control
run
* Le carries Ic1 + Ib1 and Lc carries Ic2; Q1's and Q2's instances lose their names once extracted
let ic1h = i(l.xh.xlna.xle.l1)
let ic2h = -i(l.xh.xlna.xlc.l1)
wrdata supply_host.dat v(vcch) v(irefh) v(pdh) v(xh.pdi) v(xh.xlna.xcore.c1) v(xh.xlna.xcore.b1) v(xh.xlna.e1) v(xh.xlna.col) v(xh.xlna.vcb) v(xh.xlna.xcore.eref) v(xh.xlna.xcore.bref) ic1h ic2h v(xh.xlna.xpd.pdp) v(xh.xlna.xpd.cbf) v(xh.xlna.xpd.dv) v(xh.xlna.xpd.dvm) v(xh.xlna.xpd.dvn) v(xh.xlna.xpd.en) v(xh.xlna.xpd.dm) v(xh.xlna.xpd.dn) v(xh.xlna.xpd.gtop) v(xh.xlna.xpd.cas) v(xh.xlna.xpd.sense) v(xh.xlna.xpd.hyst) v(xh.xlna.xpd.tail) v(xh.xlna.xpd.eb) v(xh.xlna.xpd.ca) v(xh.xlna.xpd.cb) v(xh.xlna.xpd.mir) v(xh.xlna.xpd.out) v(xh.xlna.xpd.tripb) v(xh.xlna.xpd.tn) v(xh.xlna.xpd.tp) v(xh.xlna.xpd.trip) v(xh.xlna.xpd.pu) v(xh.xlna.xpd.kick)
let ic1s = i(l.xs.xlna.xle.l1)
let ic2s = -i(l.xs.xlna.xlc.l1)
let icqg = @q.xs.xref.xqg.qnpn13g2[ic]
wrdata supply_sb.dat v(vccs) v(xs.iref) v(pds) v(xs.pdi) v(xs.xlna.xcore.c1) v(xs.xlna.xcore.b1) v(xs.xlna.e1) v(xs.xlna.col) v(xs.xlna.vcb) v(xs.xlna.xcore.eref) v(xs.xlna.xcore.bref) ic1s ic2s v(xs.xlna.xpd.pdp) v(xs.xlna.xpd.cbf) v(xs.xlna.xpd.dv) v(xs.xlna.xpd.dvm) v(xs.xlna.xpd.dvn) v(xs.xlna.xpd.en) v(xs.xlna.xpd.dm) v(xs.xlna.xpd.dn) v(xs.xlna.xpd.gtop) v(xs.xlna.xpd.cas) v(xs.xlna.xpd.sense) v(xs.xlna.xpd.hyst) v(xs.xlna.xpd.tail) v(xs.xlna.xpd.eb) v(xs.xlna.xpd.ca) v(xs.xlna.xpd.cb) v(xs.xlna.xpd.mir) v(xs.xlna.xpd.out) v(xs.xlna.xpd.tripb) v(xs.xlna.xpd.tn) v(xs.xlna.xpd.tp) v(xs.xlna.xpd.trip) v(xs.xlna.xpd.pu) v(xs.xlna.xpd.kick) v(xs.xref.x) v(xs.xref.cb) v(xs.xref.eb) v(xs.xref.g) v(xs.xref.e) v(xs.xref.eg) icqg
.endc
.end
