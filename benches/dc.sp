fraku DC operating point and supply power
.include circuits/fraku.spice
.include benches/active.spice
.param qcoil=10
rsrc rfin 0 50
rload rfout 0 50

.save i(vsup) v(sup) v(vcc) v(iref) v(xdut.xlna.e1) v(xdut.xlna.col) v(xdut.xlna.xcore.c1) v(xdut.xlna.xcore.b1) v(xdut.xlna.vcb) l.xdut.xlna.xle.l1#branch v(xdut.xlna.xcore.eref)

.control
* a transient, not the operating point alone, so that self-heating has settled
tran 0.1n 200n
linearize
* Le carries Ic1 + Ib1, about 0.13% above Ic1; Q1's eight instances lose their names once extracted
let ic1 = i(l.xdut.xlna.xle.l1)
let psup = -v(sup)*i(vsup)
let vce1 = v(xdut.xlna.xcore.c1) - v(xdut.xlna.e1)
let vce2 = v(xdut.xlna.col) - v(xdut.xlna.xcore.c1)
let vceref = v(iref) - v(xdut.xlna.xcore.eref)
let headroom = v(vcc) - v(iref)

* last 10% of a 0.1 ns grid: points 1800 to 2000
let ic1_a = mean(ic1[1800,2000])
let psup_w = mean(psup[1800,2000])
let vce1_v = vecmax(vce1[1800,2000])
let vce2_v = vecmax(vce2[1800,2000])
let vceref_v = vecmax(vceref[1800,2000])
let vmirror_v = mean(v(iref)[1800,2000])
let headroom_v = vecmin(headroom[1800,2000])

let ic1_ma = ic1_a*1e3
let power_mw = psup_w*1e3
let vce_max_v = max(vce1_v, max(vce2_v, vceref_v))
echo "ic1_ma = $&ic1_ma"
echo "power_mw = $&power_mw"
echo "vce_max_v = $&vce_max_v"
echo "vce1_v = $&vce1_v"
echo "vce2_v = $&vce2_v"
echo "vceref_v = $&vceref_v"
echo "vmirror_v = $&vmirror_v"
echo "mirror_headroom_v = $&headroom_v"
.endc
.end
