* on-chip bias reference for the self-biased mode
.subckt lna_ref vcc gnd pd iout

* PD INVERTER
xminp pdb pd vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; drives only the two gate pull-ups
xminn pdb pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* PTAT LOOP
* Delta-Vbe over R1: Vt ln(8) / 552 ohm, about 100 uA a branch at 27 C.
* The 1 um pmos keep the branch currents within 0.3% over 1.65 to 1.95 V.
xma x pgp vcc vcc sg13_hv_pmos w=32u l=1u ng=4 ; 32 um2 a side, 0.5% sigma of Vth against Vov
xmb pgp pgp vcc vcc sg13_hv_pmos w=32u l=1u ng=4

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
xqb1 pgp x eb gnd npn13G2 Nx=8
xqb2 pgp x eb gnd npn13G2 Nx=8
xqb3 pgp x eb gnd npn13G2 Nx=8
xqb4 pgp x eb gnd npn13G2 Nx=8
xqb5 pgp x eb gnd npn13G2 Nx=8
xqb6 pgp x eb gnd npn13G2 Nx=8
xqb7 pgp x eb gnd npn13G2 Nx=8
xqb8 pgp x eb gnd npn13G2 Nx=8

* R1, four unit segments as two in parallel twice in series, 552 ohm
xr1a eb r1m gnd rppd w=2u l=4u b=0
xr1b eb r1m gnd rppd w=2u l=4u b=0
xr1c r1m gnd gnd rppd w=2u l=4u b=0
xr1d r1m gnd gnd rppd w=2u l=4u b=0

* VBE LOOP
* QG's Vbe across R2 sets about 170 uA in xme. QG pulls g down as e rises, which turns xmh
* and the pgv mirror down, so the loop's feedback is negative. QG's current only moves its
* Vbe logarithmically, so xmpu comes from the PTAT line.
xmpu g pgp vcc vcc sg13_hv_pmos w=16u l=1u ng=2 ; 50 uA into g, half to QG and half to xmhd
xqg g e gnd gnd npn13G2 Nx=1
xmhd g g gnd gnd sg13_hv_nmos w=4u l=1u ng=1 ; a diode on g keeps the loop gain near 10
xmh pgv g gnd gnd sg13_hv_nmos w=8u l=1u ng=1
xmd pgv pgv vcc vcc sg13_hv_pmos w=16u l=1u ng=2
xme e pgv vcc vcc sg13_hv_pmos w=64u l=1u ng=8 ; four times xmd, 64 um2 for 0.3% of iout sigma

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
* The PTAT share (11 fingers, 27% of iout) cancels the Vbe share's slope (36 fingers), so iout
* moves 0.6% over -40 to 85 C. Both scale as 1/R of rppd, so iout follows its corners (-9%, +10%).
* The fingers put iout at 1.04 mA at tt, centred in the window that Ic1's spread leaves.
xmop iout pgp vcc vcc sg13_hv_pmos w=88u l=1u ng=11
xmov iout pgv vcc vcc sg13_hv_pmos w=288u l=1u ng=36

* START-UP
* On pd's release k rises and the kick pulls both gate lines down, so half of iout arrives
* within 2.6 ns. Once the PTAT loop runs, xmsus lifts su and xmk3 takes k back down. The kick
* also lifts the loops off their zero-current state after power-up.
xmsus su pgp vcc vcc sg13_hv_pmos w=4u l=1u ng=1 ; near 12 uA when saturated, twice what rsu draws at vcc
xrsu su gnd gnd rhigh w=0.5u l=100u b=0 ; holds su low in power-down
xmk1 k pd vcc vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 ; sets how fast k rises, 2.6 ns at slow_hot
xmk2 k pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmk3 k su gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; holds k at 0.1 V against xmk1 when running
xmkp pgp k gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 ; a stronger pgp kick ends the kick sooner
xmkv pgv k gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 ; larger overshoots iout past 4 mA at fast_cold

* POWER-DOWN
* Both gate lines go to vcc and both loops' npn bases to gnd, so no branch conducts.
xmpgp pgp pdb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xmpgv pgv pdb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xmx x pd gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xme0 e pd gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
.ends lna_ref
