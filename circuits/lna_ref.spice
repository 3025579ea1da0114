* on-chip bias reference for the self-biased mode
.subckt lna_ref vcc gnd pd iout

* PD INVERTER
xminp pdb pd vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the gate pull-ups and xmsw
xminn pdb pd gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PTAT LOOP
* Delta-Vbe over R1: Vt ln(8) / 552 ohm, about 100 uA a branch at 27 C.
* The 1 um pmos keep the branch currents within 0.3% over 1.65 to 1.95 V.
xma x pgp vcc vcc sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 32 um2 a side, 0.5% sigma of Vth against Vov
xmb cb pgp vcc vcc sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* xmb is a diode through xmsw, which carries only gate current, so QB keeps the full
* vcc - Vsg of collector voltage (0.42 V at slow_hot, 0.50 V at slow_cold). In power-down
* xmsw opens and xmcb takes QB's collectors to gnd while pgp goes high.
xmsw pgp pdb cb gnd sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; keeps cb on pgp through the kick
xmcb cb pd gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* QA, eight Nx=1 instances. The kit draws each instance's area on its own (10% sigma), so eight
* a side hold the pair's ratio to 5% and Delta-Vbe to 1.3 mV sigma.
xqa1 x x gnd gnd npn13G2 Nx=1
xqa2 x x gnd gnd npn13G2 Nx=1
xqa3 x x gnd gnd npn13G2 Nx=1
xqa4 x x gnd gnd npn13G2 Nx=1
xqa5 x x gnd gnd npn13G2 Nx=1
xqa6 x x gnd gnd npn13G2 Nx=1
xqa7 x x gnd gnd npn13G2 Nx=1
xqa8 x x gnd gnd npn13G2 Nx=1

* QB, eight Nx=8 instances: an area ratio of 8 gives 54 mV of Delta-Vbe at 27 C
xqb1 cb x eb gnd npn13G2 Nx=8
xqb2 cb x eb gnd npn13G2 Nx=8
xqb3 cb x eb gnd npn13G2 Nx=8
xqb4 cb x eb gnd npn13G2 Nx=8
xqb5 cb x eb gnd npn13G2 Nx=8
xqb6 cb x eb gnd npn13G2 Nx=8
xqb7 cb x eb gnd npn13G2 Nx=8
xqb8 cb x eb gnd npn13G2 Nx=8

* R1, four unit segments as two in parallel twice in series, 552 ohm
xr1a eb r1m gnd rppd w=2u l=4u b=0
xr1b eb r1m gnd rppd w=2u l=4u b=0
xr1c r1m gnd gnd rppd w=2u l=4u b=0
xr1d r1m gnd gnd rppd w=2u l=4u b=0

* VBE LOOP
* QG's Vbe, with the drop on R3, across R2 sets about 190 uA in xme. QG pulls g down as e rises,
* which turns xmh and the pgv mirror down, so the loop's feedback is negative. QG's current only
* moves its Vbe logarithmically, so xmpu comes from the PTAT line.
xmpu g pgp vcc vcc sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 50 uA into g, shared by QG and xmhd
xqg g e eg gnd npn13G2 Nx=1
xmhd g g gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a diode on g keeps g low and the loop gain down
xmh pgv g gnd gnd sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmd pgv pgv vcc vcc sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xme e pgv vcc vcc sg13_hv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; four times xmd, 64 um2 for 0.3% of iout sigma

* R3, five unit segments in series, 2.76 kohm
* QG's emitter resistor holds the loop gain near 8 (17 to 19 dB). Without it the gain was 31 dB with
* no phase margin left, and the extracted cell rang near 33 MHz at slow_hot.
xr3a eg r3a gnd rppd w=2u l=4u b=0
xr3b r3a r3b gnd rppd w=2u l=4u b=0
xr3c r3b r3c gnd rppd w=2u l=4u b=0
xr3d r3c r3d gnd rppd w=2u l=4u b=0
xr3e r3d gnd gnd rppd w=2u l=4u b=0

* R2, eight unit segments in series, 4.4 kohm
xr2a e r2a gnd rppd w=2u l=4u b=0
xr2b r2a r2b gnd rppd w=2u l=4u b=0
xr2c r2b r2c gnd rppd w=2u l=4u b=0
xr2d r2c r2d gnd rppd w=2u l=4u b=0
xr2e r2d r2e gnd rppd w=2u l=4u b=0
xr2f r2e r2f gnd rppd w=2u l=4u b=0
xr2g r2f r2g gnd rppd w=2u l=4u b=0
xr2h r2g gnd gnd rppd w=2u l=4u b=0

* OUTPUT
* The PTAT share (6 fingers, 15% of iout) cancels the slope of the Vbe share (38 fingers), so
* iout moves 0.6% over -40 to 85 C. Both scale as 1/R of rppd, so iout follows its corners
* (-9%, +10%). The fingers put iout at 1.04 mA at tt, centred in the window that Ic1's spread
* leaves.
xmop iout pgp vcc vcc sg13_hv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xmov iout pgv vcc vcc sg13_hv_pmos w=304u l=1u ng=38 as=60.16p ad=57.76p ps=335u pd=318.4u

* START-UP
* k is pd NOR su. On pd's release k rises and the kick pulls both gate lines down, so half of
* iout arrives within 2.5 ns. As pgp falls, xmsus lifts su against xmsq and k falls; once k is
* low only the long diode xmsk loads su, which sets the steady current (0.2 to 0.6 uA). If
* the loops ever sit at zero current, xmsk drains su and the kick repeats.
xmsus su pgp vcc vcc sg13_hv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u ; lifts su as soon as the kick has pulled pgp down
xmsq su k gnd gnd sg13_hv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds su low against coupling while k rises
xmsk su su gnd gnd sg13_hv_nmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsr su pd gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk1 kn pd vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; with xmk4, sets how fast k rises
xmk4 k su kn vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmk2 k pd gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk3 k su gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkp pgp k gnd gnd sg13_hv_nmos w=3.5u l=0.6u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u ; a stronger pgp kick lifts g, and QG's Vce, before e rises
xmkv pgv k gnd gnd sg13_hv_nmos w=7u l=0.6u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; half of iout by 2.4 ns at slow_hot, a 3.6 mA peak at fast_cold

* POWER-DOWN
* The gate lines are pulled up to pd, not to vcc. The pmos drains sit near gnd in power-down,
* and pd stays within 3.3 V when a supply guard holds it high at up to 3.5 V of vcc, so no
* gate sees more than 3.3 V. Both loops' npn bases go to gnd, so no branch conducts.
xmpgp pgp pdb pd vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpgv pgv pdb pd vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmx x pd gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xme0 e pd gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lna_ref
