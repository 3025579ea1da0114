* drawn core, cascode input stage and its bias
.subckt lna_core in e1 col iref vcb gnd

* INPUT
* DC block, 1.18 pF, 11.5 ohm at 11.7 GHz, absorbed by Lb
* With the clamp's loss on b1, a smaller Cin helps S11 at slow_hot and a larger one at the fast
* corners. 28 um puts the worst in-band S11 at -10.4 dB (fast_cold) and -11.1 dB (slow_hot).
xcin in b1 cap_cmim w=28u l=28u

* SECONDARY CLAMP
* A negative discharge at rfin passes Cin, and without a clamp Q1's base fell 7.7 V below its
* emitter (esd bench, slow_cold). BVEBO is 1.0 V at minimum, which an npn13G2 clamp would meet only
* at about 100 times the area of Nx=5, so the clamp is the kit's Schottky, anode at gnd. 20 units
* hold Q1's reverse Vbe to 0.92 V with an 8.4 mA peak (slow_cold); the model's 1360 ohm a unit in
* series sets the size. In operation Q1's Vbe, 0.73 to 0.87 V, reverse biases it, and the Process
* Specification (section 2.10) gives it no breakdown voltage but measures its reverse current at
* 2.5 V.
* It is drawn as one device of 5 x 4 units. The LVS compares the count of units alone and reads it
* from Nx, so the schematic writes 20 x 1, which the model takes for a strip with about 15% more
* substrate junction than the square. One device rather than several, because the model adds a
* 10 kohm substrate leg and a parasitic pnp once a device: five devices of four units each cost
* 0.36 dB more NF at tt than one of 20 (noise bench, schematic).
xdcl gnd b1 gnd schottky_nbl1 Nx=20

* Q1, 8 x Nx=5: 40 emitters put Re(Zopt) at 51 ohm at 5.5 mA and 11.7 GHz
xq1a c1 b1 e1 gnd npn13G2 Nx=5
xq1b c1 b1 e1 gnd npn13G2 Nx=5
xq1c c1 b1 e1 gnd npn13G2 Nx=5
xq1d c1 b1 e1 gnd npn13G2 Nx=5
xq1e c1 b1 e1 gnd npn13G2 Nx=5
xq1f c1 b1 e1 gnd npn13G2 Nx=5
xq1g c1 b1 e1 gnd npn13G2 Nx=5
xq1h c1 b1 e1 gnd npn13G2 Nx=5

* CASCODE
* Q2, 4 x Nx=5, over the middle of the Q1 row: half of Q1's emitters at twice its current
* density (0.28 mA an emitter, within the model's 3 mA) halves the capacitance on col, so
* the tank takes a larger Lc and more gain.
xq2a col vcb c1 gnd npn13G2 Nx=5
xq2b col vcb c1 gnd npn13G2 Nx=5
xq2c col vcb c1 gnd npn13G2 Nx=5
xq2d col vcb c1 gnd npn13G2 Nx=5

* Q1 COLLECTOR BLEED
* 480 kohm as four 37 um segments, which fold into the layout above the Q1 row. With Q1 off,
* c1 floats up to vcb less Q2's Vbe at leakage current, 0.3 V at -40 C, and Q1 reached 1.45 V
* on wake-up from a long power-down. About 2 uA holds Q2's Vbe near 0.75 V while Q1 waits for
* its base, and costs 2 uA in power-down.
xrbl1 c1 bleed1 gnd rhigh w=0.5u l=37u b=0
xrbl2 bleed1 bleed2 gnd rhigh w=0.5u l=37u b=0
xrbl3 bleed2 bleed3 gnd rhigh w=0.5u l=37u b=0
xrbl4 bleed3 gnd gnd rhigh w=0.5u l=37u b=0

* cascode base bypass, 3.9 pF (3.5 ohm at 11.7 GHz)
* With Rcb it also sets how fast vcb rises on wake-up. No series damping resistor: 65 ohm
* there raised NFmin from 0.7 to 1.3 dB and loaded the tank.
xccb vcb gnd cap_cmim w=51u l=51u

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

* 5.5 ohm, five times the 1.1 ohm DC resistance of the 0.15 nH Le. A wide rppd is used
* instead of rsil because its TC is close to that of the coil model, which has none.
xrer eref gnd gnd rppd w=100u l=1.85u b=0

* CLAMP REPLICA
* A fifth of the clamp on bref. Qref's Vbe reverse biases it as Q1's does the clamp, so its leakage
* drops the same voltage in Rref as the clamp's does in Rfeed. Without it the clamp's leakage,
* 0.12 to 0.19 uA at 85 C, took 0.03 mA off Ic1 at slow_hot and 0.11 mA at fast_hot (dc bench).
xdrep gnd bref gnd schottky_nbl1 Nx=4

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
.ends lna_core
