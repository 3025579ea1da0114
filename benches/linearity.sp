fraku compression, intercept and HBT Vce under drive at 11.7 GHz
.include circuits/fraku.spice
.include benches/active.spice
.param qcoil=10

* IM3 lies 60 to 70 dB below the tones. The default reltol leaves Newton errors that move it by
* 3 dB, while 1e-4 agrees with 1 ps and 0.5 ps steps within 0.05 dB.
.option reltol=1e-4

* DRIVE
* Levels are available powers in dBm, a tone's EMF peak is sqrt(8 x 50 ohm x Pav).
.func emf_peak(dbm) {sqrt(400*pow(10, (dbm - 30)/10))}
.param tone_dbm=-40 pair_dbm=-40 two_tone=0
.param vtone={(1 - two_tone)*emf_peak(tone_dbm)} vpair={two_tone*emf_peak(pair_dbm)}

* SOURCE AND LOAD
vtone emf lower sin(0 {vtone} 11.7g)
vlower lower upper sin(0 {vpair} 11.65g)
vupper upper 0 sin(0 {vpair} 11.75g)
rsrc emf rfin 50
rload rfout 0 50

.save v(rfout) v(emf) v(xdut.xlna.e1) v(xdut.xlna.xcore.c1) v(xdut.xlna.col) v(iref) v(xdut.xlna.xcore.eref)

.control
* SINGLE TONE
* Each level is held 100 ns from the operating point, then 117 cycles (10 ns) are written.
* The step stays at 2 ps throughout, because steps chosen by the error control scatter IM3.
foreach level -40 -30 -27 -24 -21 -18 -15
  alterparam tone_dbm = $level
  reset
  tran 2p 110n 99.99n 2p
  let vce1 = v(xdut.xlna.xcore.c1) - v(xdut.xlna.e1)
  let vce2 = v(xdut.xlna.col) - v(xdut.xlna.xcore.c1)
  let vce_ref = v(iref) - v(xdut.xlna.xcore.eref)
  wrdata tone{$level}.dat v(rfout) v(emf) vce1 vce2 vce_ref
end

* TWO TONES
* 100 ns hold, then 20 ns, whole cycles of 11.55, 11.65, 11.75 and 11.85 GHz
alterparam two_tone = 1
foreach level -40 -35
  alterparam pair_dbm = $level
  reset
  tran 2p 120n 99.99n 2p
  let vce1 = v(xdut.xlna.xcore.c1) - v(xdut.xlna.e1)
  let vce2 = v(xdut.xlna.col) - v(xdut.xlna.xcore.c1)
  let vce_ref = v(iref) - v(xdut.xlna.xcore.eref)
  wrdata pair{$level}.dat v(rfout) v(emf) vce1 vce2 vce_ref
end
.endc
.end
