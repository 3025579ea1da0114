* power-down switch, cascode base divider and supply guard
.subckt lna_pd pd iref vcb vcc gnd pdi

* GATE LEVELS
* Every MOS here is thick-oxide and may see at most 3.3 V from gate to source or drain. A discharge
* into rfin holds vcc at up to 3.5 V while the host keeps pd low, so no line swings from rail to
* rail: pmos gate lines stop 12% of vcc above gnd and nmos gate lines 12% below vcc, set by
* resistor ratios that track over the corners. Only pd itself, at most 1.95 V, drives gates
* directly, and only nmos gates. Junction areas are those of the drawn diffusion.

* MIRROR SWITCH
* 32 um at 0.6 um holds the mirror node at 0.26 V or less against the full Iref (pd_mirror bench).
xmpd iref pd gnd gnd sg13_hv_nmos w=32u l=0.6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* PMOS GATE LINE
* pdp is pd for pmos gates: vcc in power-down with no current, 12% of vcc when active.
* The 11 um leg sets how fast pdp follows pd, about 1 ns.
xrpg1a vcc pg1 gnd rhigh w=0.5u l=20u b=0
xrpg1b pg1 pg2 gnd rhigh w=0.5u l=20u b=0
xrpg1c pg2 pg3 gnd rhigh w=0.5u l=20u b=0
xrpg1d pg3 pdp gnd rhigh w=0.5u l=20u b=0
xrpg2 pdp pd gnd rhigh w=0.5u l=11u b=0

* CASCODE BASE DIVIDER
* Two equal resistors above two diodes put vcb one Vbe above half of vcc, so Q1 and Q2 share the
* supply. The diodes run at about 10 uA an emitter, between Q2's density in operation and with the
* host's 100 kohm alone, which balances Q1 in the host mode against Q2 in the self-biased mode on
* the way up to about 2.7 V. 4 kohm each leaves 2 kohm for Ib2 and sets vcb's rise on wake-up
* with Ccb, about 8 ns. The feed is cut and the lower leg opened in power-down.
xmcb cbf pdp vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrcba cbf cbm gnd rppd w=2u l=15u b=0
xrcbb cbm vcb gnd rppd w=2u l=15u b=0
xrcda vcb cdm gnd rppd w=2u l=15u b=0
xrcdb cdm dv gnd rppd w=2u l=15u b=0
xqv1 dv dv dvm gnd npn13G2 Nx=5
xqv2 dvm dvm dvn gnd npn13G2 Nx=5
xmcd dvn en gnd gnd sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
* Taps at 0.88 (en, the nmos gate line), 0.8 (cas) and 0.46 of vcc (sense). Once the guard trips,
* xmgh lets go of the 4 um foot and sense rises 4%, which is the hysteresis, about 0.1 V.
xmgd gtop pdp vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrga gtop en gnd rhigh w=0.5u l=12u b=0
xrgb en cas gnd rhigh w=0.5u l=9u b=0
xrgca cas gcm gnd rhigh w=0.5u l=16.5u b=0
xrgcb gcm sense gnd rhigh w=0.5u l=16.5u b=0
xrgda sense gdm gnd rhigh w=0.5u l=23u b=0
xrgdb gdm hyst gnd rhigh w=0.5u l=23u b=0
xrgh hyst gnd gnd rhigh w=0.5u l=4u b=0
xmgh hyst tripb gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GUARD COMPARATOR
* A Brokaw pair on sense: the currents cross where sense is Vbe plus 6.5 times the Delta-Vbe of
* an area ratio of 8, which is flat over temperature, so the guard trips at 2.31 to 2.33 V of vcc.
* Two instances a side average the kit's per-instance area spread.
xqga1 ca sense tail gnd npn13G2 Nx=1
xqga2 ca sense tail gnd npn13G2 Nx=1
xqgb1 cb sense eb gnd npn13G2 Nx=8
xqgb2 cb sense eb gnd npn13G2 Nx=8
xrg1 eb tail gnd rhigh w=0.5u l=4u b=0 ; about 4 uA a side at the trip point
xrg2 tail gnd gnd rhigh w=0.5u l=13u b=0

* The cascodes hold both collectors near cas less a threshold, so neither HBT sees more than
* 1.1 V at 3.5 V of vcc.
xmna mir cas ca gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnb out cas cb gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpa mir mir vcc vcc sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb out mir vcc vcc sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcr cb pd gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the stage off in power-down

* TRIP LINES
* tripb (pmos gate line) falls to 15% of vcc when the guard trips. xmhp pulls it up hard until
* then. cb, the QB side, rises only to cas less a threshold, so xmhn is wide.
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
xmct vcc tripb vcc vcc sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 50 fF to vcc, a low-pass against supply ripple

* trip (nmos gate line), 88% of vcc while the guard holds the mirror node down
xmtp tp tripb vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt1 tp trip gnd rhigh w=0.5u l=4u b=0
xrt2a trip t2m gnd rhigh w=0.5u l=15u b=0
xrt2b t2m gnd gnd rhigh w=0.5u l=15u b=0
xmgi iref trip gnd gnd sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REFERENCE POWER-DOWN
* pdi follows pd through 10 kohm (0.8 ns into 100 fF with the host's 1 kohm). When the guard
* trips, xmip lifts it against that resistor to about 0.89 of vcc, 3.13 V at 3.5 V.
xrpdia pd s1 gnd rppd w=2u l=19.25u b=0
xrpdib s1 s2 gnd rppd w=2u l=19.25u b=0
xrpdic s2 s3 gnd rppd w=2u l=19.25u b=0
xrpdid s3 pdi gnd rppd w=2u l=19.25u b=0
xmip pu tripb vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrpu pu pdi gnd rppd w=2u l=8u b=0
.ends lna_pd
