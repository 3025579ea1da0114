fraku_sb noise figure against the host mode at the same Ic1, 10.7 to 12.75 GHz
.include circuits/fraku.spice
.include benches/active_sb.spice
.param qcoil=10

* SELF-BIASED, noiseless source and load so that NF is read against T0
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50 noisy=0
rload rfout 0 50 noisy=0
.nodeset v(xdut.xref.k)=0

* HOST MODE
* A second fraku, fed as in the host-reference mode. Its iref is set below so that its Ic1
* equals the self-biased one, and the two NFs differ only by the reference's own noise.
vsuph suph 0 {vdd}
lsuph suph vcch 0.5n
ihost vcch irefh dc 1.1m
rirefph vcch irefh 100k
xhost rfinh rfouth vcch irefh 0 0 fraku
vsrch emfh 0 dc 0 ac 1
rsrch emfh rfinh 50 noisy=0
rloadh rfouth 0 50 noisy=0

.control
* Ic1 of each mode; Le carries Ic1 + Ib1 in both alike
op
let ic_sb = i(l.xdut.xlna.xle.l1)
let ic_host = i(l.xhost.xlna.xle.l1)
set ic_sb = $&ic_sb

* Ic1 is close to linear in iref, so two scalings bring the host's within 0.01%
let ih = 1.1e-3*$ic_sb/ic_host
set ih = $&ih
alter ihost dc = $ih
op
let ih = $ih*$ic_sb/i(l.xhost.xlna.xle.l1)
set ih = $&ih
alter ihost dc = $ih
op
let ic_match_pct = 100*(i(l.xhost.xlna.xle.l1) - $ic_sb)/$ic_sb
let ic1_sb_ma = $ic_sb*1e3
let iref_host_ma = $ih*1e3
echo "ic1_sb_ma = $&ic1_sb_ma"
echo "iref_host_ma = $&iref_host_ma"
echo "ic_match_pct = $&ic_match_pct"

* each noise run leaves its spectrum in the plot before the integrated one
noise v(rfout) vsrc lin 83 10.7g 12.75g
setplot previous
wrdata noise_sb.dat inoise_spectrum
noise v(rfouth) vsrch lin 83 10.7g 12.75g
setplot previous
wrdata noise_host.dat inoise_spectrum
.endc
.end
