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
.param tzap=1n trise=2.5n tstop=3u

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
* far end of the 0.5 nH supply wiring, and pd is held low. In the host-reference mode 100 kohm
* stays across the reference.
.subckt host sup vcc pd gnd
lsup sup vcc 0.5n
cdec sup gnd 1n
xclamp sup gnd supply_clamp
rpd pd gnd 1k
.ends host

* RFIN AGAINST GND
* gnd is the tester's return and vcc is held only by the clamp.
vzgp zgp 0 pwl(0 0 {tzap} 0 {tzap+trise} {vhbm})
cgp zgp hgp {chbm}
rgp hgp rfin_gp {rhbm}
rbgp rfin_gp 0 10meg
xhgp sup_gp vcc_gp pd_gp 0 host
rigp vcc_gp iref_gp 100k
xgp rfin_gp rfout_gp vcc_gp iref_gp pd_gp 0 fraku

vzgn zgn 0 pwl(0 0 {tzap} 0 {tzap+trise} {-vhbm})
cgn zgn hgn {chbm}
rgn hgn rfin_gn {rhbm}
rbgn rfin_gn 0 10meg
xhgn sup_gn vcc_gn pd_gn 0 host
rign vcc_gn iref_gn 100k
xgn rfin_gn rfout_gn vcc_gn iref_gn pd_gn 0 fraku

* RFIN AGAINST VCC
* The zapper returns to the host's vcc pin and nothing ties gnd to it. ngspice takes every node
* named gnd for node 0, so the tester's side floats instead.
vzvp zvp sup_vp pwl(0 0 {tzap} 0 {tzap+trise} {vhbm})
cvp zvp hvp {chbm}
rvp hvp rfin_vp {rhbm}
rbvp rfin_vp sup_vp 10meg
xhvp sup_vp vcc_vp pd_vp 0 host
rivp vcc_vp iref_vp 100k
xvp rfin_vp rfout_vp vcc_vp iref_vp pd_vp 0 fraku

vzvn zvn sup_vn pwl(0 0 {tzap} 0 {tzap+trise} {-vhbm})
cvn zvn hvn {chbm}
rvn hvn rfin_vn {rhbm}
rbvn rfin_vn sup_vn 10meg
xhvn sup_vn vcc_vn pd_vn 0 host
rivn vcc_vn iref_vn 100k
xvn rfin_vn rfout_vn vcc_vn iref_vn pd_vn 0 fraku

* SELF-BIASED MODE
* The two cases in which the host's clamp holds vcc up, so that lna_ref can start from the edge
vzsp zsp 0 pwl(0 0 {tzap} 0 {tzap+trise} {vhbm})
csp zsp hsp {chbm}
rsp hsp rfin_sp {rhbm}
rbsp rfin_sp 0 10meg
xhsp sup_sp vcc_sp pd_sp 0 host
xsp rfin_sp rfout_sp vcc_sp pd_sp 0 fraku_sb

vzsn zsn sup_sn pwl(0 0 {tzap} 0 {tzap+trise} {-vhbm})
csn zsn hsn {chbm}
rsn hsn rfin_sn {rhbm}
rbsn rfin_sn sup_sn 10meg
xhsn sup_sn vcc_sn pd_sn 0 host
xsn rfin_sn rfout_sn vcc_sn pd_sn 0 fraku_sb

.option method=gear reltol=1e-4
* Every node starts at 0 V, which is the unpowered state, so uic skips the operating point. Solved,
* it sent NaN into the HBTs' self-heating and needed gmin stepping.
* The record runs until the host's 1 nF has let vcc fall below the supply's 1.95 V maximum.
.tran 0.1n {tstop} 0 0.1n uic

.control
run
set wr_vecnames
set wr_singlescale
* zap is the zapper's current into rfin and clamp the Schottky's current on Q1's base, negative while it conducts
foreach case gp gn vp vn sp sn
  let zap = -i(vz{$case})
  let clamp = -@d.x{$case}.xlna.xcore.xdcl.dmain[id]
  wrdata esd_{$case}.dat v(rfin_{$case}) v(vcc_{$case}) v(sup_{$case}) zap i(l.x{$case}.xlna.xlb.l1) clamp
  + i(l.x{$case}.xlna.xle.l1) i(l.x{$case}.xlna.xlc.l1) v(x{$case}.xlna.in) v(x{$case}.xlna.e1) v(x{$case}.xlna.col) v(x{$case}.xlna.vcb)
  + v(pd_{$case}) v(x{$case}.xlna.xcore.b1) v(x{$case}.xlna.xcore.c1) v(x{$case}.xlna.xcore.eref)
  + v(x{$case}.xlna.xcore.bref) v(x{$case}.pdi)
  + v(x{$case}.xlna.xpd.pdp) v(x{$case}.xlna.xpd.cbf) v(x{$case}.xlna.xpd.dv) v(x{$case}.xlna.xpd.dvm) v(x{$case}.xlna.xpd.dvn)
  + v(x{$case}.xlna.xpd.en) v(x{$case}.xlna.xpd.dm) v(x{$case}.xlna.xpd.dn) v(x{$case}.xlna.xpd.gtop) v(x{$case}.xlna.xpd.cas)
  + v(x{$case}.xlna.xpd.sense) v(x{$case}.xlna.xpd.hyst) v(x{$case}.xlna.xpd.tail) v(x{$case}.xlna.xpd.eb) v(x{$case}.xlna.xpd.ca)
  + v(x{$case}.xlna.xpd.cb) v(x{$case}.xlna.xpd.mir) v(x{$case}.xlna.xpd.out) v(x{$case}.xlna.xpd.tripb) v(x{$case}.xlna.xpd.tn)
  + v(x{$case}.xlna.xpd.tp) v(x{$case}.xlna.xpd.trip) v(x{$case}.xlna.xpd.pu) v(x{$case}.xlna.xpd.kick)
end
* the mirror node is the host's iref pin in one mode and lna_ref's output in the other
foreach case gp gn vp vn
  wrdata esd_{$case}_bias.dat v(iref_{$case})
end
foreach case sp sn
  wrdata esd_{$case}_bias.dat v(x{$case}.iref)
  + v(x{$case}.xref.pdb) v(x{$case}.xref.x) v(x{$case}.xref.pgp) v(x{$case}.xref.cb) v(x{$case}.xref.eb)
  + v(x{$case}.xref.g) v(x{$case}.xref.e) v(x{$case}.xref.eg) v(x{$case}.xref.pgv) v(x{$case}.xref.su) v(x{$case}.xref.k)
  + v(x{$case}.xref.kn)
end
.endc
.end
