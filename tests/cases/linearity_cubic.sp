cubic amplifier y = a1 x - a3 x^3 through the linearity bench's levels and files
.func emf_peak(dbm) {sqrt(400*pow(10, (dbm - 30)/10))}
.param tone_dbm=-40 pair_dbm=-40 two_tone=0
.param vtone={(1 - two_tone)*emf_peak(tone_dbm)} vpair={two_tone*emf_peak(pair_dbm)}
.param a1=8 a3=518

* At the default reltol the B-source output carries Newton errors of a few uV, which move IM3
* 90 dB down by 0.2 dB.
.option reltol=1e-6 vntol=1e-9

* SOURCE, CUBIC AND LOAD
vtone emf lower sin(0 {vtone} 11.7g)
vlower lower upper sin(0 {vpair} 11.65g)
vupper upper 0 sin(0 {vpair} 11.75g)
rsrc emf rfin 50
rin rfin 0 50
bamp rfout 0 v = a1*v(rfin) - a3*v(rfin)*v(rfin)*v(rfin)
rload rfout 0 50

.control
set num_threads=1
* memoryless, so 2 ns of hold stands in for the bench's 100 ns
foreach level -40 -30 -27 -24 -21 -18 -15
  alterparam tone_dbm = $level
  reset
  tran 2p 12n 1.99n 2p
  let vce1 = 0.7 + 0*v(rfin)
  let vce2 = 1.0 - 30*v(rfin)
  let vce_ref = 0.85 + 0.5*v(rfin)
  wrdata tone{$level}.dat v(rfout) v(emf) vce1 vce2 vce_ref
end
alterparam two_tone = 1
foreach level -40 -35
  alterparam pair_dbm = $level
  reset
  tran 2p 22n 1.99n 2p
  let vce1 = 0.7 + 0*v(rfin)
  let vce2 = 1.0 - 30*v(rfin)
  let vce_ref = 0.85 + 0.5*v(rfin)
  wrdata pair{$level}.dat v(rfout) v(emf) vce1 vce2 vce_ref
end
.endc
.end
