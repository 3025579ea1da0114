* input stage bias, 1:5 mirror into the base of Q1
.subckt lna_bias b1 iref vcb vcc gnd

* QREF
* Eight Nx=1 instances against the eight Nx=5 of Q1, at the same current per emitter,
* so N = 5 and Iref = Ic1/5 = 1.1 mA.
xqra iref bref eref gnd npn13G2 Nx=1
xqrb iref bref eref gnd npn13G2 Nx=1
xqrc iref bref eref gnd npn13G2 Nx=1
xqrd iref bref eref gnd npn13G2 Nx=1
xqre iref bref eref gnd npn13G2 Nx=1
xqrf iref bref eref gnd npn13G2 Nx=1
xqrg iref bref eref gnd npn13G2 Nx=1
xqrh iref bref eref gnd npn13G2 Nx=1

* EMITTER RESISTOR
* 5.5 ohm, five times the 1.1 ohm DC resistance of the 0.15 nH Le. A wide rppd is used
* instead of rsil because its TC is close to that of the coil model, which has none.
xrer eref gnd gnd rppd w=100u l=1.85u b=0

* RFEED
* One 10 kohm segment. Rfeed/beta (13 ohm at tt) degenerates the mirror, and its
* noise costs about 0.04 dB of NF.
xrfeed iref b1 gnd rppd w=2u l=77u b=0

* RREF
* Five Rfeed segments in series. Qref carries Ib1/5 of base current, so both IR drops
* stay equal at any beta.
xrref1 iref bref1 gnd rppd w=2u l=77u b=0
xrref2 bref1 bref2 gnd rppd w=2u l=77u b=0
xrref3 bref2 bref3 gnd rppd w=2u l=77u b=0
xrref4 bref3 bref4 gnd rppd w=2u l=77u b=0
xrref5 bref4 bref gnd rppd w=2u l=77u b=0

* Qref base speed-up, 0.29 pF
* Without it the base lags the mirror node on wake-up and Qref sits off at 2.3 V Vce
* while Iref charges Cx.
xcref iref bref cap_cmim w=14u l=14u

* mirror node decoupling, 1.0 pF
* 14 ohm at 11.7 GHz holds the far end of Rfeed at RF ground. Iref slews it at 1 V/ns.
xcx iref gnd cap_cmim w=26u l=26u

* cascode base feed, 2 kohm
* Ib2 drops 15 to 40 mV here, which leaves Vce1 at 0.76 V at slow_cold.
xrcb vcc vcb gnd rppd w=2u l=15u b=0

* wire loads
xwiref iref gnd cparasitic c=10f
xwb1 b1 gnd cparasitic c=5f
xwvcb vcb gnd cparasitic c=5f
.ends lna_bias
