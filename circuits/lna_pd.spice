* power-down switch and cascode base enable
.subckt lna_pd pd iref vcb vcc gnd pdi

* REFERENCE POWER-DOWN
* pd buffered for lna_ref in the self-biased mode
xmbp pdn pd vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbn pdn pd gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmop pdi pdn vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmon pdi pdn gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MIRROR SWITCH
* 20 um thick-oxide switch, about 120 ohm at slow_cold and 225 ohm at slow_hot
* It holds the mirror node at 0.26 V or less against the full Iref (pd_mirror bench, 0.251 V
* at slow_hot). The junction areas are those of the drawn diffusion, given because some modes
* of the model default them to zero.
xmpd iref pd gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* CASCODE BASE FEED
* The feed is cut in power-down, so the cascode base can leave vcc while Q2 carries no current.
* The pmos carries only Ib2 and the keeper current, so 4 um leaves a few mV across it.
xmcb cbf pd vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Rcb, 5 kohm with the 4 pF bypass in the core: vcb rises with a 20 ns time constant on
* wake-up, so it stays below Q1's breakdown until Q1 conducts. Ib2 drops 40 to 100 mV here.
xrcb cbf vcb gnd rppd w=2u l=37u b=0

* CASCODE BASE CLAMP
* In power-down two diodes hold vcb near 2 Vbe, so Q1's collector sits near mid-supply and
* neither Q1 nor Q2 sees more than 1.1 V. The keeper sets the diode current (0.5 to 3.4 uA),
* without it vcb would drift on leakage alone.
xmcl dn pd gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqd1 vcb vcb dm gnd npn13G2 Nx=1
xqd2 dm dm dn gnd npn13G2 Nx=1
xrkeep vcc vcb gnd rhigh w=0.5u l=100u b=0
.ends lna_pd
