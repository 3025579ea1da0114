fraku 2 kV human-body-model discharge into rfin, unpowered, two pin pairs and both signs
.include circuits/fraku.spice
.param qcoil=10

* ZAPPER
* 100 pF charged to 2 kV behind 1.5 kohm, with the tester's 10 Mohm bleed across its output. The
* charged capacitor is written as an empty one in series with a step, which is the same circuit
* and starts from zero. The step's 2.5 ns ramp gives the current into a short
* a 2 ns rise from 10 to 90%, the fastest that HBM allows, because the current that Cin couples into
* Q1's base grows with the edge rate.
.param vhbm=2k chbm=100p rhbm=1.5k
.param tzap=1n trise=2.5n

* HOST SUPPLY CLAMP
* The host's rail clamp as a stated I-V. It holds at 2.2 V, above the 1.95 V supply maximum, so it
* never conducts in operation, and has 1 ohm above that, a clamp sized for 2 kV, which keeps vcc
* near 3.5 V at the full 1.33 A. Current from gnd to vcc takes its body diode (0.7 V, 1 ohm). The
* knees are rounded over 25 mV for the solver.
.param vhold=2.2 ron=1 vbody=0.7 vknee=25m
.subckt supply_clamp vcc gnd
bclamp vcc gnd i = (vknee*ln(1 + exp((v(vcc, gnd) - vhold)/vknee))
+ - vknee*ln(1 + exp((v(gnd, vcc) - vbody)/vknee)))/ron
.ends supply_clamp

* HOST, UNPOWERED
* No supply and the reference source off. The host's 1 nF decoupling and the clamp sit at the
* far end of the 0.5 nH supply wiring, pd is held low and 100 kohm stays across the reference.
.subckt host sup vcc iref pd gnd
lsup sup vcc 0.5n
cdec sup gnd 1n
xclamp sup gnd supply_clamp
rirefp vcc iref 100k
rpd pd gnd 1k
.ends host

* RFIN AGAINST GND
* gnd is the tester's return and vcc is held only by the clamp.
vzgp zgp 0 pwl(0 0 {tzap} 0 {tzap+trise} {vhbm})
cgp zgp hgp {chbm}
rgp hgp rfin_gp {rhbm}
rbgp rfin_gp 0 10meg
xhgp sup_gp vcc_gp iref_gp pd_gp 0 host
xgp rfin_gp rfout_gp vcc_gp iref_gp pd_gp 0 fraku

vzgn zgn 0 pwl(0 0 {tzap} 0 {tzap+trise} {-vhbm})
cgn zgn hgn {chbm}
rgn hgn rfin_gn {rhbm}
rbgn rfin_gn 0 10meg
xhgn sup_gn vcc_gn iref_gn pd_gn 0 host
xgn rfin_gn rfout_gn vcc_gn iref_gn pd_gn 0 fraku

* RFIN AGAINST VCC
* The zapper returns to the host's vcc pin and nothing ties gnd to it. ngspice takes every node
* named gnd for node 0, so the tester's side floats instead.
vzvp zvp sup_vp pwl(0 0 {tzap} 0 {tzap+trise} {vhbm})
cvp zvp hvp {chbm}
rvp hvp rfin_vp {rhbm}
rbvp rfin_vp sup_vp 10meg
xhvp sup_vp vcc_vp iref_vp pd_vp 0 host
xvp rfin_vp rfout_vp vcc_vp iref_vp pd_vp 0 fraku

vzvn zvn sup_vn pwl(0 0 {tzap} 0 {tzap+trise} {-vhbm})
cvn zvn hvn {chbm}
rvn hvn rfin_vn {rhbm}
rbvn rfin_vn sup_vn 10meg
xhvn sup_vn vcc_vn iref_vn pd_vn 0 host
xvn rfin_vn rfout_vn vcc_vn iref_vn pd_vn 0 fraku

.save v(rfin_gp) v(vcc_gp) v(sup_gp) i(vzgp) i(l.xgp.xlb.l1) v(xgp.xcore.b1) v(xgp.e1) v(xgp.xcore.c1) v(xgp.col) v(xgp.vcb) v(iref_gp) v(xgp.xcore.eref) v(xgp.xcore.bref) @d.xgp.xcore.xdcl.dmain[id]
.save v(rfin_gn) v(vcc_gn) v(sup_gn) i(vzgn) i(l.xgn.xlb.l1) v(xgn.xcore.b1) v(xgn.e1) v(xgn.xcore.c1) v(xgn.col) v(xgn.vcb) v(iref_gn) v(xgn.xcore.eref) v(xgn.xcore.bref) @d.xgn.xcore.xdcl.dmain[id]
.save v(rfin_vp) v(vcc_vp) v(sup_vp) i(vzvp) i(l.xvp.xlb.l1) v(xvp.xcore.b1) v(xvp.e1) v(xvp.xcore.c1) v(xvp.col) v(xvp.vcb) v(iref_vp) v(xvp.xcore.eref) v(xvp.xcore.bref) @d.xvp.xcore.xdcl.dmain[id]
.save v(rfin_vn) v(vcc_vn) v(sup_vn) i(vzvn) i(l.xvn.xlb.l1) v(xvn.xcore.b1) v(xvn.e1) v(xvn.xcore.c1) v(xvn.col) v(xvn.vcb) v(iref_vn) v(xvn.xcore.eref) v(xvn.xcore.bref) @d.xvn.xcore.xdcl.dmain[id]

.option method=gear reltol=1e-4
* Every node starts at 0 V, which is the unpowered state, so uic skips the operating point. Solved,
* it sent NaN into the HBTs' self-heating and needed gmin stepping.
.tran 0.1n 1u 0 0.1n uic

.control
run
* the zapper's current into rfin, and the emitter current of the clamp on Q1's base, negative
* while it conducts
let zap_gp = -i(vzgp)
let clamp_gp = -@d.xgp.xcore.xdcl.dmain[id]
wrdata esd_gnd_pos.dat v(rfin_gp) v(vcc_gp) v(sup_gp) zap_gp i(l.xgp.xlb.l1) v(xgp.xcore.b1) v(xgp.e1) v(xgp.xcore.c1) v(xgp.col) v(xgp.vcb) v(iref_gp) v(xgp.xcore.eref) v(xgp.xcore.bref) clamp_gp
let zap_gn = -i(vzgn)
let clamp_gn = -@d.xgn.xcore.xdcl.dmain[id]
wrdata esd_gnd_neg.dat v(rfin_gn) v(vcc_gn) v(sup_gn) zap_gn i(l.xgn.xlb.l1) v(xgn.xcore.b1) v(xgn.e1) v(xgn.xcore.c1) v(xgn.col) v(xgn.vcb) v(iref_gn) v(xgn.xcore.eref) v(xgn.xcore.bref) clamp_gn
let zap_vp = -i(vzvp)
let clamp_vp = -@d.xvp.xcore.xdcl.dmain[id]
wrdata esd_vcc_pos.dat v(rfin_vp) v(vcc_vp) v(sup_vp) zap_vp i(l.xvp.xlb.l1) v(xvp.xcore.b1) v(xvp.e1) v(xvp.xcore.c1) v(xvp.col) v(xvp.vcb) v(iref_vp) v(xvp.xcore.eref) v(xvp.xcore.bref) clamp_vp
let zap_vn = -i(vzvn)
let clamp_vn = -@d.xvn.xcore.xdcl.dmain[id]
wrdata esd_vcc_neg.dat v(rfin_vn) v(vcc_vn) v(sup_vn) zap_vn i(l.xvn.xlb.l1) v(xvn.xcore.b1) v(xvn.e1) v(xvn.xcore.c1) v(xvn.col) v(xvn.vcb) v(iref_vn) v(xvn.xcore.eref) v(xvn.xcore.bref) clamp_vn
.endc
.end
