* power-down switch, cascode base divider and supply guard
.subckt lna_pd pd iref vcb vcc gnd pdi

* GATE LEVELS
* A discharge into rfin holds vcc at up to 3.5 V while the host keeps pd low, and every MOS here
* may see only 3.3 V of gate voltage. So no internal line swings from rail to rail: pmos gate lines
* stop 12 to 15% of vcc above gnd and nmos gate lines 12% below vcc, set by resistor ratios that
* track over the corners. pd itself drives only nmos gates.

* MIRROR SWITCH
* 32 um at 0.6 um holds the mirror node at 0.21 V against the full Iref (pd_mirror bench, slow_hot).
xmpd iref pd gnd gnd sg13_hv_nmos w=32u l=0.6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* PMOS GATE LINE
* pdp: vcc in power-down, with no current, and 12% of vcc when active
xrpg1a vcc pg1 gnd rhigh w=0.5u l=20u b=0
xrpg1b pg1 pg2 gnd rhigh w=0.5u l=20u b=0
xrpg1c pg2 pg3 gnd rhigh w=0.5u l=20u b=0
xrpg1d pg3 pdp gnd rhigh w=0.5u l=20u b=0
xrpg2 pdp pd gnd rhigh w=0.5u l=11u b=0 ; pdp follows pd within about 1 ns

* CASCODE BASE DIVIDER
* Two equal resistors above two diodes put vcb one Vbe above half of vcc, so that Q1 and Q2 share
* the supply. The diodes run near 10 uA an emitter, between Q2's density in operation and its
* density on the host's 100 kohm alone, which keeps both below 1.4 V up to about 2.7 V in either
* mode. Each resistor is 4 kohm, which leaves 2 kohm for Ib2 and lets vcb rise in about 8 ns
* with Ccb on wake-up.
xmcb cbf pdp vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrcba cbf cbm gnd rppd w=2u l=15u b=0
xrcbb cbm vcb gnd rppd w=2u l=15u b=0
xrcda vcb cdm gnd rppd w=2u l=15u b=0
xrcdb cdm dv gnd rppd w=2u l=15u b=0
xqv1 dv dv dvm gnd npn13G2 Nx=5
xqv2 dvm dvm dvn gnd npn13G2 Nx=5
xmcd dvn en gnd gnd sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; opens the lower leg in power-down

* CASCODE BASE CLAMP
* In power-down two diodes hold vcb near 2 Vbe, so Q1's collector sits near mid-supply. The
* keeper sets the diode current (0.5 to 3.4 uA), without it vcb would drift on leakage alone.
xmcl dn pd gnd gnd sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqd1 vcb vcb dm gnd npn13G2 Nx=1
xqd2 dm dm dn gnd npn13G2 Nx=1
xrkeepa vcc keep1 gnd rhigh w=0.5u l=25u b=0
xrkeepb keep1 keep2 gnd rhigh w=0.5u l=25u b=0
xrkeepc keep2 keep3 gnd rhigh w=0.5u l=25u b=0
xrkeepd keep3 vcb gnd rhigh w=0.5u l=25u b=0

* GUARD DIVIDER
* Taps at 0.88 (en, the nmos gate line), 0.80 (cas) and 0.46 of vcc (sense). Once the guard has
* tripped, xmgh lets go of the foot and sense rises 3%, which is the hysteresis.
xmgd gtop pdp vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrga gtop en gnd rhigh w=0.5u l=12u b=0
xrgb en cas gnd rhigh w=0.5u l=9u b=0
xrgca cas gcm gnd rhigh w=0.5u l=16.5u b=0
xrgcb gcm sense gnd rhigh w=0.5u l=16.5u b=0
xrgda sense gdm gnd rhigh w=0.5u l=23u b=0
xrgdb gdm hyst gnd rhigh w=0.5u l=23u b=0
xrgh hyst gnd gnd rhigh w=0.5u l=3u b=0
xmgh hyst tripb gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GUARD COMPARATOR
* A Brokaw pair on sense: its currents cross where sense is Vbe plus 6.5 times the Delta-Vbe of an
* area ratio of 8, which is nearly flat in temperature. The guard trips at 2.32 to 2.35 V of vcc
* and lets go at 2.17 to 2.23 V. Each side is two instances, because the kit draws every
* instance's area on its own.
xqga1 ca sense tail gnd npn13G2 Nx=1
xqga2 ca sense tail gnd npn13G2 Nx=1
xqgb1 cb sense eb gnd npn13G2 Nx=8
xqgb2 cb sense eb gnd npn13G2 Nx=8
xrg1 eb tail gnd rhigh w=0.5u l=4u b=0 ; about 4 uA a side at the trip point
xrg2 tail gnd gnd rhigh w=0.5u l=13u b=0

* The cascodes hold both collectors near cas less a threshold, so neither HBT sees more than
* 0.7 V at 3.5 V of vcc.
xmna mir cas ca gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnb out cas cb gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpa mir mir vcc vcc sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb out mir vcc vcc sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcr cb pd gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the trip lines off in power-down

* TRIP LINES
* tripb, a pmos gate line, falls to 15% of vcc when the guard trips. cb rises only to cas less a
* threshold, so xmhn is wide and the pull-up above it is long.
xmhp tripb out vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrh1a vcc h1 gnd rhigh w=0.5u l=25u b=0
xrh1b h1 h2 gnd rhigh w=0.5u l=25u b=0
xrh1c h2 h3 gnd rhigh w=0.5u l=25u b=0
xrh1d h3 h4 gnd rhigh w=0.5u l=25u b=0
xrh1e h4 h5 gnd rhigh w=0.5u l=25u b=0
xrh1f h5 tripb gnd rhigh w=0.5u l=25u b=0
xrh2a tripb h2m gnd rhigh w=0.5u l=13.5u b=0
xrh2b h2m tn gnd rhigh w=0.5u l=13.5u b=0
xmhn tn cb gnd gnd sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* About 0.25 pF from tripb to gnd. On a supply edge it keeps tripb near its tripped level before
* any resistor can pull it there, and it keeps the schematic's release edge, which has no wiring
* capacitance, from stalling the solver.
xmct gnd tripb gnd gnd sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* trip, an nmos gate line at 88% of vcc, holds the mirror node down while the guard is tripped.
* xmgi is 16 um wide so that it also sinks lna_ref's output, which runs for a few ns after pdi
* has risen while lna_ref's gate lines are still being pulled up.
xmtp tp tripb vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt1 tp trip gnd rhigh w=0.5u l=4u b=0
xrt2a trip t2m gnd rhigh w=0.5u l=15u b=0
xrt2b t2m gnd gnd rhigh w=0.5u l=15u b=0
xmgi iref trip gnd gnd sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* EDGE TRIGGER
* The comparator's currents take 20 to 50 ns to start from zero, far longer than a discharge takes
* to lift vcc past 3 V. On a fast supply edge Ck lifts kick, which pulls tn down, and pulls mir
* down so that xmpb lifts out and xmhp lets go of tripb. The trip lines are then in their tripped
* state within the edge. Rk lets kick fall again in about 110 ns, by when the comparator holds the trip itself.
* xmkc holds kick to about 0.77 of vcc, so no gate sees more than 3.3 V.
xck vcc kick cap_cmim w=18u l=18u
xmkc gnd kick gnd gnd sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; gate capacitor
xrka kick k1 gnd rhigh w=0.5u l=25u b=0
xrkb k1 k2 gnd rhigh w=0.5u l=25u b=0
xrkc k2 gnd gnd rhigh w=0.5u l=25u b=0
xmkm mir kick gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak against xmpa's diode, so mir stays 0.5 V up
xmkn tn kick gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* REFERENCE POWER-DOWN
* pdi follows pd through 10 kohm. When the guard trips, xmip lifts it against that resistor to
* about 0.88 of vcc, 3.1 V at 3.5 V, and the host's pd pin then takes about 0.3 mA.
xrpdia pd s1 gnd rppd w=2u l=19.25u b=0
xrpdib s1 s2 gnd rppd w=2u l=19.25u b=0
xrpdic s2 s3 gnd rppd w=2u l=19.25u b=0
xrpdid s3 pdi gnd rppd w=2u l=19.25u b=0
xmip pu tripb vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrpu pu pdi gnd rppd w=2u l=8u b=0
.ends lna_pd
