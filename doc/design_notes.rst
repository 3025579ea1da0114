Design notes
============

Figures here say which run made them. "make signoff" is ``signoff run`` on every configuration in
signoff/. Every cell is drawn now, so make signoff simulates their extracted netlists (capacitance
only), and we call such figures extracted. Sections written before a cell was drawn say so, and
their extracted figures had that cell as a schematic. Figures marked schematic come from the same
benches with ``--schematic`` or from runs made before the core was drawn, with estimated wire loads
on the nets between blocks.

Input device
------------

The emitter count of Q1 sets Re(Zopt) at a given current. We swept the bare npn13G2 model at 5.5 mA,
Vce 1.0 V and 11.7 GHz with ``make zopt-sweep`` (scripts/zopt_sweep.py, kit model, ideal bias feed,
.sp with noise):

========= ========= ============ ================ ========== ========
corner    emitters  array        Zopt (ohm)       NFmin (dB) Rn (ohm)
========= ========= ============ ================ ========== ========
tt        10        1 x Nx=10    213.2 + j130.8   0.57       19.5
tt        20        2 x Nx=10    114.2 + j102.1   0.47       11.4
tt        30        6 x Nx=5     72.1 + j79.6     0.45       8.4
tt        40        4 x Nx=10    51.6 + j65.4     0.44       7.0
tt        40        8 x Nx=5     50.9 + j64.7     0.44       6.9
tt        40        10 x Nx=4    50.7 + j64.5     0.44       6.9
tt        50        10 x Nx=5    38.3 + j54.2     0.45       6.1
slow_hot  40        8 x Nx=5     47.0 + j54.8     0.65       8.5
fast_cold 40        8 x Nx=5     55.6 + j77.8     0.28       5.4
========= ========= ============ ================ ========== ========

NFmin in this table is as ngspice's .sp noise analysis gives it, referred to the circuit's
own temperature rather than to 290 K (see the noise-parameter model below), so the slow_hot row reads
low against the IEEE figure.

We chose 40 emitters as eight instances of Nx=5. Re(Zopt) is 51 ohm at tt and stays within 47 to 56 ohm
over the corners. Eight instances rather than four average the kit's per-instance area mismatch, and the
reference device is eight Nx=1 instances beside them.

Match and load
--------------

- Le is 0.15 nH. With it Re(Zin) at the core input is about 48 ohm, and Zin is near 48 - j66 ohm.
- Lb is 0.8 nH. Zopt at the core input is inductive (about 55 + j53 ohm), so one series coil tunes out
  the reactance of Zin and moves Zopt close to 50 ohm as well.
- The cascode base bypass is a plain 3.9 pF cap_cmim on vcb (2 pF in the first cut, see the power-down
  section).
- The output is double-tuned (see the output network below): the 1.03 nH tank Lc on col, coupled by
  C1 (8.35 um cap_cmim) to a resonator at rfout of Lo (0.34 nH) and C2 (17.65 um cap_cmim). The
  first cut had a single tank of 0.75 nH with a tap of 0.19 and 0.22 pF, tuned on the schematic, and
  the signed-off specification a 0.7 nH tank with a damped tap.
- The local decoupling is 9.7 pF from vcc to gnd in series with 0.6 ohm of rsil. The tank current
  returns through it, so the tank does not depend on the host's supply wiring. Every RF and transient
  deck feeds vcc through 0.5 nH, the largest inductance the port table allows.

In the first cut (make signoff on the schematic) S21 at tt was 16.7 dB at the band edges and 17.7 dB at
11.7 GHz, S11 -16.0 dB or better, and NF 1.23 to 1.30 dB. On the extracted core (make signoff) S21 at tt
is 16.4 dB at worst in band and 17.4 dB at 11.7 GHz (tran main_tt), S11 -14.5 dB and NF 1.33 to
1.44 dB. The noise-parameter model (model bench, make signoff) gives Zopt at rfin of 64.5 - j8.1 ohm and NFmin
of 1.29 dB at 11.7 GHz and tt, so the 50 ohm feed sits 0.04 dB above NFmin.

Bias
----

Qref is eight Nx=1 instances at Q1's current per emitter (N = 5, Iref = 1.1 mA). Rfeed is one rppd
segment of 10 kohm and Rref is five of the same segment in series. Qref's emitter has 5.5 ohm of rppd,
five times the DC resistance of Le. A 0.29 pF cap_cmim across Rref keeps Qref's base with the mirror
node on wake-up. Rcb (5 kohm, in lna_pd) feeds the cascode base from vcc through a pmos switch.

Ic1 is read from the current of Le, which is Ic1 + Ib1 and reads about 0.13% high, because Q1's eight
instances lose their names in the extracted netlist. The first cut summed the eight collector
currents.

From make signoff in the first cut (schematic), dc and tran benches, no mismatch:

=========== ======== ======= ======= ========== ============ ========= ============ ===========
corner      Ic1 (mA) Vce1 V  Vce2 V  mirror (V) headroom (V) wake (ns) Qref Vce     Q1 Vce on
                                                                       on wake (V)  wake (V)
=========== ======== ======= ======= ========== ============ ========= ============ ===========
tt          5.520    0.98    0.78    0.875      0.925        72        0.96         1.12
slow_cold   5.518    0.76    0.85    0.946      0.704        86        1.04         0.87
slow_hot    5.441    0.85    0.76    0.950      0.700        68        0.94         1.04
fast_cold   5.566    1.09    0.83    0.879      1.071        85        1.03         1.19
fast_hot    5.696    1.20    0.71    0.788      1.162        67        0.89         1.36
=========== ======== ======= ======= ========== ============ ========= ============ ===========

The systematic error of Ic1 is within +3.6% and -1.1% of 5.5 mA at every corner and +0.4% at tt. The
fast_hot excess comes from avalanche current in Q1, whose collector-base voltage is the larger, and from
Q1 running about 1 K hotter than Qref. A larger Rfeed did not help (15 kohm gave +4.7% in a scratch run).

``make mismatch`` ran 300 mismatch samples of the dc bench. Ic1 has a sigma of 0.083 mA (1.5%) at tt,
range 5.30 to 5.81 mA, and 0.115 mA (2.0%) at fast_hot, range 5.39 to 6.10 mA. ``make area-step`` moved
one instance's area to 1.1 at tt: one Q1 instance gives +0.36% and one Qref instance -0.36%, which
predicts a sigma of 1.4% for the sixteen instances.

In power-down (tran bench, make signoff, last half of a 100 ns pulse) Ic1 is at most 0.042 uA and the vcc
current of the IP at most 0.23 uA at every corner (both at slow_hot), with the reference switched off. A scratch .noise run
at tt with Rfeed's noise switched off showed that Rfeed costs 0.04 dB of NF at 11.7 GHz.

The same table from make signoff on the extracted core (wake-up and Vce columns from the tran bench,
whose Q1 column is now the peak over the whole record):

=========== ======== ======= ======= ========== ============ ========= ============ =========== ==========
corner      Ic1 (mA) Vce1 V  Vce2 V  mirror (V) headroom (V) wake (ns) Qref Vce on  Q1 Vce,     Q2 Vce,
                                                                       wake (V)     record (V)  record (V)
=========== ======== ======= ======= ========== ============ ========= ============ =========== ==========
tt          5.523    0.95    0.82    0.875      0.925        79        1.03         1.16        0.91
slow_cold   5.523    0.73    0.89    0.946      0.704        75        1.10         1.13        0.94
slow_hot    5.457    0.75    0.87    0.950      0.700        57        0.97         1.08        0.91
fast_cold   5.563    1.08    0.84    0.879      1.071        71        1.11         1.24        1.04
fast_hot    5.662    1.18    0.74    0.788      1.162        57        0.96         1.18        1.08
=========== ======== ======= ======= ========== ============ ========= ============ =========== ==========

The 30-sample mismatch run of make signoff gives Ic1 from 5.32 to 5.92 mA over all corners.

Cascode in power-down
---------------------

In the first cut vcb stayed at vcc in power-down while Q2 carried no current, so Q1's collector
floated to about vcb - 0.2 V. The tran bench showed Q1 at 1.72 V Vce at fast_hot, above the 1.4 V
BVCEO. lna_pd now also owns the cascode base feed:

- A 4 um sg13_hv_pmos with its gate on pd cuts Rcb from vcc in power-down.
- In power-down an sg13_hv_nmos connects two diode-connected npn13G2 (Nx=1) from vcb to ground. They
  hold vcb near 2 Vbe, so c1 sits near mid-supply and neither Q1 nor Q2 sees more than 1.1 V. A keeper
  of rhigh from vcc sets their current at 0.5 to 3.4 uA, because leakage alone would leave vcb undefined.
- On wake-up vcb must stay low until Q1 conducts, or Q1's collector follows vcb up while Q1 carries
  only microamps. Rcb (5 kohm) with Ccb (3.9 pF) gives vcb a time constant of about 20 ns.

lna_core gained the port vcb for this. The tran bench prints the peak Vce of Q1 and of Q2 over the
whole record (vce1_wake_max_v, vce2_max_v), held to 1.4 V by the project rows vce1_record and
vce2_record. The attempts, each on the schematic, tran bench at all five corners (scratch copies of
the signoff deck):

======================== ===================== ======================== ====================
Rcb, Ccb                 peak Q1 Vce (V)       where                    slow_cold active Vce1
======================== ===================== ======================== ====================
2 kohm, 2 pF             1.379                 fast_hot, 15 ns after    0.745 V
                                               release, Ic1 7 uA
5 kohm, 2 pF             1.317                 fast_cold                0.726 V
8 kohm, 2 pF             1.292                 fast_cold                0.705 V
5 kohm, 3.9 pF (chosen)  1.281                 fast_cold                0.726 V
======================== ===================== ======================== ====================

8 kohm with 3.9 pF gave 1.256 V, at 20 mV less of Vce1 headroom at slow_cold. The larger Ccb also
raised the 11.7 GHz gain at tt from 17.8 to 18.5 dB (tran bench, schematic), because 2 pF left 6.8 ohm
at Q2's base.

Before and after, schematic, figures at the worst corner:

========================= ====================== ===================================
figure                    first cut (make        power-down change (signoff sim per
                          signoff)               corner, before the core was drawn)
========================= ====================== ===================================
NF max                    1.92 dB (slow_hot)     1.89 dB (slow_hot)
NF max at tt              1.30 dB                1.28 dB
S21 min                   14.0 dB (slow_hot)     14.8 dB (slow_hot)
power at tt               11.9 mW                11.9 mW
wake-up time              67 to 86 ns            62 to 84 ns
vcc current in pd         0.23 uA at most        0.48 to 3.4 uA
peak Q1 Vce, whole record 1.72 V (fast_hot)      1.28 V (fast_cold)
peak Q2 Vce, whole record not printed            1.07 V (fast_hot)
========================= ====================== ===================================

The same change took the estimated wire loads out of lna_core and raised Ccb, so the NF and S21
columns do not isolate the switch. The power-down current rose by the keeper's current.

The drawn core
--------------

layout/lna_core.py places the kit's PCells and writes build/gds/lna_core.gds (``make gds``). The cell
is 248 x 62 um, 15,377 um2 (lna_core.area_um2 from make signoff). Its floorplan:

- One row holds four Qref, the eight Q1 and four more Qref, all in the same orientation. Qref's
  halves sit symmetric about Q1's centre on Q1's thermal line, so a gradient along the row moves Q1
  and the mean of Qref alike.
- Q2 sits 7.8 um above Q1, eight instances when signed off and four over the middle of the row
  since the output network change. c1 is a Metal2 link under each Q2, and col is a Metal2 and Metal3
  bus over the Q2 collectors.
- Rfeed and the five Rref segments are six copies of one 2 x 77 um rppd, side by side at 3 um pitch.
- Cin lies under the row centre, Cx and Cref beside it, and Ccb at the right end, reached by a
  TopMetal1 strap from the Q2 bases.
- A ring of ptap1 keeps every HBT collector within 11 um of a contacted tie. Every port (in, e1, col,
  iref, vcb, gnd) and the probed nets b1, c1, eref and bref are labelled on metal in the top cell.

The emitters join one TopMetal2 bar, 112 um long and 7 um wide, with e1's pin at its middle. The
script prints the partial inductance of one half (Grover's flat bar, 3.0 um thick from the kit's
stack): 33.2 pH over 56 um. With all the current taken at the far end the two halves in parallel
give 16.6 pH, an upper bound. Extraction is capacitance only, so the simulated Le stays 0.15 nH and
the port table gives the external coil as 0.133 nH. A scratch sparam run (extracted core) with
0.1666 nH in place of 0.15 nH, which is what silicon would see if the external coil were not
reduced, moved S11 from -14.5 to -14.2 dB at tt and from -10.9 to -10.2 dB at fast_cold, and S21
down by 0.4 to 0.5 dB.

Capacitance that each net gained in extraction (``signoff extract``, build/extracted/lna_core.spice),
against the estimated wire loads that the schematic had inside the core:

====== ========== ====================== ========================
net    to gnd fF  every capacitor on it  schematic estimate fF
====== ========== ====================== ========================
col    21.4       39.8                   10 (between blocks, kept)
b1     29.9       57.0                   20
in     3.5        8.7                    10 (between blocks, kept)
e1     13.5       66.0                   5 (between blocks, kept)
c1     10.4       94.2                   8
vcb    34.2       88.0                   5
iref   17.7       53.7                   10
====== ========== ====================== ========================

The largest couplings are c1 to vcb (36 fF), b1 to e1 (20 fF), c1 to e1 (14 fF) and c1 to col
(11 fF).

Extracted against schematic, make signoff and ``signoff sim ... --schematic`` on the same circuit:

========================== ============== ============== =============== ===============
figure                     tt schematic   tt extracted   worst schematic worst extracted
========================== ============== ============== =============== ===============
NF max (dB)                1.28           1.44           1.90 slow_hot   2.15 slow_hot
S11 max (dB)               -13.9          -14.5          -8.8 fast_cold  -10.9 fast_cold
S21 min (dB)               15.8           16.4           15.1 slow_hot   14.1 slow_hot
S22 max (dB)               -3.9           -6.0           -2.6 fast_cold  -3.9 fast_cold
K min, Q 30                3.02           2.79           2.28 fast_cold  2.21 fast_cold
Ic1 (mA)                   5.523          5.523          5.564 fast_cold 5.563 fast_cold
========================== ============== ============== =============== ===============

The worst columns are the worst of tt, slow_hot and fast_cold, the corners run on the schematic. The
tank is tuned for the extracted col, so the schematic now reads detuned. Capacitance-only
extraction leaves Ic1 and every Vce unchanged.

signoff/lna_core.toml judges the drawn core alone: zero DRC errors, an LVS match, and the bench
core_noise, which holds lna_core with the coils, the lna_load tank and an ideal supply. Its NF at
11.7 GHz (make signoff, extracted) is 1.30 dB at tt and 1.90 dB at worst (slow_hot).

Tank and output on the extracted core
-------------------------------------

This section is the single-tuned output of the signed-off specification, with lna_load as a
schematic and Q2 as eight instances. The output network below replaced it.

With the first cut's tank on the extracted core, S21 fell to 15.2 dB at tt and 12.3 dB at slow_hot
(a grid of scratch sparam runs on the extracted netlist), as the 30 to 40 fF on col predicted. A grid
of 588 tunes (Lc, C1 and C2) at tt, slow_hot and fast_cold brought the worst S21 back to 14.5 dB.
The stability bench on that tune then gave K of 0.92 at tt and 0.75 at fast_hot with Q-30 coils,
the minimum at 40 GHz, where both ports are nearly lossless.

We found the cause by taking capacitors out of the extracted netlist in scratch runs at fast_hot with
Q-30 coils. Without the 11 fF from col to c1, which bypasses Q2, K was 1.97. Without the c1 to vcb, b1 to
e1 or c1 to e1 coupling instead, K stayed below 0.9. At half of the col to c1 capacitor K was 1.24.
Moving the col bus 2 um further from the Q2 emitters, in a scratch copy of the layout, only took it
to 8.6 fF, so that change was not made.

The fix is 100 ohm of rppd in series with the tap's shunt capacitor. It loads the output at high
frequency, where C2's reactance falls, and costs 0.3 dB of S21 at slow_hot's band edge. K is at
least 2.2 (make signoff, fast_cold with Q-30 coils). In the same scratch runs a series 5 ohm in the
output gave K of 1.7 and 1.5 kohm across Lc gave 1.4 (fast_hot, Q-30 coils), against 2.9 for the
damped shunt arm.

A second grid of 120 tunes with the damping resistor gave S21 of 14.47 dB at slow_hot for
Lc = 0.65 nH, C1 = 10 um, C2 = 5 um, with S22 at -2.9 dB. At all five corners that tune's worst S21 is
14.20 dB (fast_hot), against 14.15 dB for Lc = 0.7 nH with the same capacitors, whose worst S22 is
-3.9 dB and whose lowest S21 at tt is 1.2 dB higher. We took the 0.7 nH tune: it costs 0.05 dB of the worst S21
for 1.0 dB of the worst S22. A tune with C1 = 11 um and C2 = 6 um gives S22 of -5.4 dB, but S21 of
13.5 dB at slow_hot, so it spends 0.65 dB of the S21 margin and was not taken.

S22 from make signoff (sparam bench, worst in band): tt -6.0 dB, slow_cold -7.7, slow_hot -7.3,
fast_cold -3.9, fast_hot -4.2 dB. The tapped tank matches 50 ohm near its centre only, and the fast
corners, where the tank sits highest, are the worst.

Output network
--------------

The single tapped tank matches 50 ohm near its centre only. Its conductance is set by the Q-10 coil,
so abs(Gamma_out) = Q d / sqrt(1 + (Q d)^2) at a fractional offset d, and S22 was -3.9 dB at
fast_cold. We gave the output a second resonator and recovered available gain first, so that the
match costs no S21 below 13.5 dB.

Topology. C1 couples the collector tank (Lc from vcc to col) to a shunt resonator at rfout, Lo to
gnd with C2. Both coils are lumped Q-10 models in fraku.spice, outside every drawn cell, and rfout
sits at DC ground through Lo. lna_load holds C1, C2 and the decoupling. A tee with C1 and C2 in
series and Lo to gnd between them keeps rfout DC-blocked, but in the same search it gave 11.8 dB of
worst S21 with S22 no better than -7.0 dB, so it was dropped.

Gain recovery. The tank's parallel resistance is Q omega Lc, so less capacitance on col buys a
larger Lc. Q2 needs fewer emitters than Q1 because it only passes the current on. We tried Q2 sizes
in scratch runs of the sparam, noise and operating-point decks on the extracted netlist of the
previous core, with its eight Q2 instances replaced and the col bus as it was. For each size the
double-tuned output was retuned (Nelder-Mead on Lc, C1, C2 and Lo, five corners) for the most worst
S21 with S22 at most -8.5 dB. The col figures are the core's output at tt and 11.7 GHz.

=========== ========= ========= ======= ======= ======== =============== ==============
Q2          col C     col G     S21 min NF max  NF tt    Vce1 range (V)  Vce2 range (V)
            (fF)      (mS)      (dB)    (dB)    (dB)
=========== ========= ========= ======= ======= ======== =============== ==============
8 x Nx=5    134       0.65      14.20   2.17    1.45     0.73 to 1.18    0.74 to 0.89
8 x Nx=3    97        0.31      15.33   2.22    1.48     0.71 to 1.16    0.75 to 0.90
4 x Nx=5    84        0.27      15.69   2.27    1.51     0.71 to 1.15    0.76 to 0.90
2 x Nx=10   79        0.36      15.68   2.27    1.51     0.71 to 1.15    0.76 to 0.90
8 x Nx=2    77        0.15      15.93   2.32    1.54     0.70 to 1.14    0.76 to 0.91
2 x Nx=5    58        0.07      16.32   2.53    1.66     0.67 to 1.12    0.78 to 0.93
=========== ========= ========= ======= ======= ======== =============== ==============

Fewer emitters also lower the output conductance that Q2 adds to the tank. NF rises as Q2 shrinks,
and 2 x Nx=5 took S11 to -9.4 dB at slow_hot, past the stretch row. We
chose four Nx=5 (0.28 mA an emitter), placed over the middle four Q1 columns, which also halves the
col bus. The drawn core then has on col 10.4 fF to gnd and 19.5 fF in all, against 21.4 and
39.8 fF, and col to c1 is 5.6 fF against 11.2 fF (``signoff extract``). The core's output at tt and
11.7 GHz is 3.26 kohm parallel 67.9 fF. The cell keeps its 15,377 um2.

Retune on the extracted cells. lna_load was drawn first with the tune of the search, then extracted,
and Lc, C1, C2 and Lo were tuned again on the extracted core and load at all five corners (the same
Nelder-Mead search on copies of the sparam deck that signoff wrote). We took S22 at most -10 dB as
the target, 2 dB inside the row, because a -8.5 dB tune keeps only 0.5 dB for the error of the
lumped coils and of the extraction.
The result is Lc = 1.03 nH, C1 = 8.35 um, C2 = 17.65 um and Lo = 0.34 nH.

Trade of worst S22 against worst S21, over the five corners:

============================================ ========= ========= ====== ==============================
output                                       S22 max   S21 min   K min  run
                                             (dB)      (dB)
============================================ ========= ========= ====== ==============================
single-tuned, Q2 8 x Nx=5 (as signed off)    -3.9      14.15     2.21   scratch, old core extracted
single-tuned, Q2 4 x Nx=5, tuned for S21     -2.4      16.20     0.49   scratch, old core extracted
double-tuned, Q2 8 x Nx=5                    -8.5      14.20     2.22   scratch, old core extracted
double-tuned, Q2 4 x Nx=5                    -8.5      15.68     2.05   scratch, old core extracted
double-tuned, drawn core, S22 target -8.5    -8.5      16.01     2.30   scratch, both cells extracted
double-tuned, drawn core, S22 target -10     -10.0     15.60     2.28   scratch, both cells extracted
double-tuned, chosen tune                    -9.99     15.59     2.28   make signoff, extracted
============================================ ========= ========= ====== ==============================

"Old core extracted" is the extracted netlist of the signed-off core with its Q2 instances
replaced, and lna_load as a schematic. The single-tuned rows keep the 100 ohm shunt arm. With Q2
shrunk, the search for S21 shrank C2 to 1.8 um, where the arm no longer damps, and K fell to 0.49.

Damping. The plan moved the stability damping to a branch on col, because the resonator's C2 shorts
rfout above 30 GHz. The output is indeed nearly lossless at 40 GHz (S22 -0.02 dB), but the second
resonator also cuts S21 there to -23 dB (fast_hot, Q 30, make signoff), so K stays above 2 without
damping. A col damper costs in band because an R with a series C admits at 11.7 GHz at least
(11.7/40)^2 of its 40 GHz conductance, and the tank's own is only about 1.4 mS. In the scratch
search on the old core (Q2 4 x Nx=5), 100 ohm of rppd in series with a 4 um cap_cmim (about 3 mS at
40 GHz) cost 1.2 dB of worst S21 after a retune (14.47 against 15.68 dB), with K of 3.02 against
2.05. Holding the 13 mS of the old design would take about 2 mS in band, near half the tank's
power. No damper was built, and rows k_min and delta_max hold K and delta at every corner with Q 10
and 30.

Extracted against schematic lna_load, both with the extracted core and the chosen tune (copies of
make signoff's sparam and stability decks with lna_load's subcircuit swapped for the schematic):

========== ============= ============= ============= ============= ============ ============
corner     S21 min sch.  S21 min ext.  S22 max sch.  S22 max ext.  K Q 30 sch.  K Q 30 ext.
========== ============= ============= ============= ============= ============ ============
tt         18.05         18.08         -10.42        -10.40        2.71         2.73
slow_hot   15.69         15.59         -10.25        -10.13        3.12         3.14
fast_cold  18.14         18.36         -9.68         -10.12        2.27         2.28
========== ============= ============= ============= ============= ============ ============

The drawn load adds little, because C1's col side is its top plate and nothing else is on col.
Capacitance each net gained in lna_load's extraction (build/extracted/lna_load.spice):

====== ========== ======================
net    to gnd fF  every capacitor on it
====== ========== ======================
col    0.58       2.13 (1.14 to rfout)
rfout  5.67       8.93
vcc    13.44      23.25
dec    69.43      79.15
====== ========== ======================

Results of make signoff, extracted core and load:

========== ======= ======= ======= ======== ========= ========= =========
corner     S21 min S22 max S11 max NF max   Ic1 (mA)  Vce1 (V)  Vce2 (V)
           (dB)    (dB)    (dB)    (dB)
========== ======= ======= ======= ======== ========= ========= =========
tt         18.08   -10.40  -14.74  1.49     5.521     0.92      0.83
slow_cold  17.65   -9.99   -14.42  1.32     5.523     0.71      0.90
slow_hot   15.59   -10.13  -10.85  2.24     5.456     0.72      0.89
fast_cold  18.36   -10.12  -11.24  0.93     5.555     1.06      0.84
fast_hot   16.99   -10.57  -13.22  1.56     5.628     1.15      0.75
========== ======= ======= ======= ======== ========= ========= =========

K is at least 2.28 and abs(delta) at most 0.971 (fast_cold, Q 30). The 11.7 GHz gain in transient is
16.9 dB at worst (slow_hot). Against the signed-off single-tuned design, worst S21 rose from 14.1 to
15.6 dB and worst S22 from -3.9 to -10.0 dB, while NF at slow_hot rose from 2.15 to 2.24 dB. Every
Vce row and the wake-up rows still hold (make signoff). The gain peaks at 18.8 dB near 11.6 GHz at tt, and
at 20.5 dB near 12.2 GHz at fast_cold (stability bench, Q 10). The corner crossings of the next section were recorded again after the input pad.

signoff/lna_load.toml judges the drawn load alone: zero DRC errors, an LVS match, the own rule
script and the row s22_load. Its bench (benches/load_s22.sp) holds lna_load with Lc, Lo, an ideal
supply and the core's output typed in as 3.26 kohm parallel 67.9 fF, read from the extracted core at
tt. It reads -9.48 dB at 11.7 GHz at tt and -9.43 dB at worst (make signoff). The whole LNA reads
-10.40 dB there at tt, and the 0.5 nH supply wiring of the fraku benches makes the difference: a
scratch run of the whole core with an ideal supply gave -9.52 dB.

The cell was 186.3 x 41.2 um (7,682 um2, lna_load.area_um2) until the supply damping leg was added
(see Supply damping). Cdec, 80 x 80 um in the first schematic, is two 80 x 40 um halves, because the
kit allows at most 5,625 um2 in one MIM (MIM.g).

Corner crossings
----------------

``make crossings`` runs every bench (dc, sparam, tran, noise, stability) at five crossings of the
specification's ranges, through scripts/crossings.toml, which adds these corners to
signoff/fraku.toml. Every drawn cell is its extracted layout. slow_cold is already a CI corner.

============== ======= ======== ===== ====== ======
corner         process res, cap HBT   vdd    temp
============== ======= ======== ===== ====== ======
fast_hot_1v65  ff      bcs      bcs   1.65 V 85 C
slow_bcs_cold  ss      bcs      wcs   1.65 V -40 C
slow_bcs_hot   ss      bcs      wcs   1.65 V 85 C
fast_wcs_cold  ff      wcs      bcs   1.95 V -40 C
fast_wcs_hot   ff      wcs      bcs   1.95 V 85 C
============== ======= ======== ===== ====== ======

============== ====== ====== ======= ====== ====== ====== ===== ===== ===== ======== ======== ====== =====
corner         Ic1    power  Vce     S11    S21    NF     K min delta gain  Q1 Vce   Q2 Vce   pd     wake
               (mA)   (mW)   max (V) (dB)   (dB)   (dB)         max   (dB)  tran (V) tran (V) (uA)   (ns)
============== ====== ====== ======= ====== ====== ====== ===== ===== ===== ======== ======== ====== =====
fast_hot_1v65  5.577  11.0   0.849   -12.9  17.9   1.72   2.03  0.956 19.7  1.09     0.86     2.01   69.6
slow_bcs_cold  5.537  10.9   0.926   -14.7  18.6   1.40   2.12  0.954 19.8  1.18     0.99     0.53   75.7
slow_bcs_hot   5.465  10.8   0.909   -11.9  16.8   2.31   2.16  0.947 17.9  1.09     0.95     1.91   53.0
fast_wcs_cold  5.809  13.5   1.057   -12.3  21.0   1.02   2.46  0.959 21.6  1.24     1.05     1.03   95.0
fast_wcs_hot   5.752  13.4   1.143   -13.6  19.1   1.69   2.42  0.953 19.9  1.14     1.10     2.10   83.9
============== ====== ====== ======= ====== ====== ====== ===== ===== ===== ======== ======== ====== =====

The record is from ``make crossings`` on the final design, with every cell extracted, lna_pad, the
secondary clamp, the damping leg and the input retuned for the pad (Lb 0.9 nH, Le 0.12 nH). Every
locked row is met at every crossing, the stretch rows too. One project row is missed: s22_max reads
-7.74 dB at fast_wcs_cold and -7.95 dB at fast_wcs_hot against -8 dB. The design before the pad
(a scratch checkout of it, sparam bench at these two crossings) read -8.39 and -8.67 dB there. Fast HBTs with +10%
capacitors detune the output network, and the new input match reaches the output through S12 S21,
about -23 dB: with the xpad line taken out these two corners read -8.70 and -8.89 dB (scratch runs
of the sparam bench at the crossings). A re-tune of the drawn output network is needed to hold it,
which is not done here, so the miss stands in signoff/pending. The thinnest locked margins are the
wake-up at fast_wcs_cold, where Ic1 settles 95.0 ns after release against the bench's 100 ns before
the tone, and delta (0.041 below 1 at fast_wcs_cold). In a first record on the schematic core,
that corner did not settle within 1% before the tone and the tran post script failed there.

Own rule script
---------------

layout/rules.py measures LU.b and the space beside wide lines on the GDS, and runs in CI as the
command bench rules of signoff/lna_core.toml. It takes the cell to measure from $SIGNOFF_NETLIST, so
the GDS must hold the cell that signoff extracted. On the drawn core (make signoff) it prints
lub_max_distance_um = 2.1, lub_violations = 0, wide_space_min_um = 1000 (no space beside a wide line
within twice its rule) and wide_space_violations = 0. The 2.1 um counts the HBTs' own pSD rings as
ties, as the kit's deck does. Against contacted ties alone the farthest collector is 11 um away.

Two differences from the kit's deck were found while writing it, with test layouts:

- The kit's LU.b passes an N+ bar that reaches from 10 to 24 um of a tie, because it flags only N+
  polygons that no grown tie touches. Our script measures every point and flags the far part.
- The kit's wide-space rules miss the space between two wide lines, because the wide copy of each line
  hides its own gap. Our script turns that shielding off.

Noise-parameter model
---------------------

fraku/noise_model.py holds the model of a linear noisy two-port, F = 1 + (Gu + Rn abs(Ys + Yc)^2) / Gs
with Yc = Gc + jBc. The command bench model (benches/model.py) fits it at 11.7 GHz at each corner on
the netlists that signoff gives it, so lna_core is the extracted layout:

- The two-port is fraku with its base coil taken out (the xlb line of circuits/fraku.spice is removed
  when the deck is written), so the source is presented at the core's input (in).
- Each source is a noiseless resistor in series with an ideal inductor, one .noise run per source.
  A first pass around 50 + j60 ohm finds Zopt, and the second pass fits around it.
- The six fit points lie on two radii, three at 0.2 and three at 0.6 of abs(Zopt), interleaved in
  angle. The columns are scaled to unit norm, and the fit fails when the least singular value is
  under 1e-3 of the greatest.
- The model then puts the 0.8 nH base coil in front, with R = 2 pi f L / Q from its own equation and
  its noise at the corner's temperature, and is compared with a .noise run of the whole fraku from a
  50 ohm source (row model_nf_error). Row model_far_error compares it at 50 ohm straight at the core
  input, far from Zopt, where neither the fit nor the feed point lies.

Results of the model bench (make signoff, extracted core, 11.7 GHz):

=================== ============ ============ ============ ============ ============
figure              tt           slow_cold    slow_hot     fast_cold    fast_hot
=================== ============ ============ ============ ============ ============
Rn (ohm)            8.98         7.37         12.73        5.72         10.46
Gu (mS)             0.775        0.717        1.468        0.375        0.725
Gc (mS)             1.405        1.362        2.096        0.925        1.290
Bc (mS)             12.83        12.78        13.83        11.81        12.55
Fmin at in (dB)     0.770        0.670        1.245        0.429        0.804
Zopt at in (ohm)    37.2 + j50.7 37.9 + j48.7 35.2 + j44.5 39.6 + j57.4 36.9 + j54.9
Fmin at rfin (dB)   1.287        1.095        1.894        0.798        1.386
Zopt at rfin (ohm)  64.5 - j8.1  63.1 - j10.1 56.5 - j14.3 75.3 - j1.4  67.1 - j3.9
NF model (dB)       1.3270       1.1305       1.9487       0.8528       1.4316
NF transistors (dB) 1.3270       1.1305       1.9487       0.8528       1.4316
error (dB)          1.0e-06      8.5e-07      1.2e-06      8.1e-07      1.2e-06
far error (dB)      7.3e-10      1.3e-09      1.8e-09      1.4e-10      3.6e-10
=================== ============ ============ ============ ============ ============

The error is 1e-6 dB or less at every corner, and the fit reproduces its own six points to 3e-9 dB,
as it must for a linear two-port. The singular value ratio is 0.031 to 0.033.

Zopt at rfin from the model equals the one that ngspice's .sp noise analysis gives for the whole
LNA to four digits at every corner. Its NFmin does not: ngspice refers NFmin and Rn of .sp to the
circuit's own temperature rather than to 290 K, so at slow_cold it printed 1.32 dB of NFmin against
an NF of 1.13 dB at 50 ohm. Referred to T0 (F - 1 scaled by T/T0) the two agree to 1e-4 dB. The
sparam bench now prints nfmin_db against T0, and the Touchstone views carry the T0 figures.

The planted fault coil_loss writes the coil's loss as 2 pi f L q. It is caught by model_nf_error
at every corner (make signoff, signoff's faults check): the transistors read 24.4 dB at tt through
a 588 ohm base coil, against 6.9 dB from the model, which keeps its own equation for Lb.

The drawn switch
----------------

lna_pd is drawn by layout/lna_pd.py with the shared helpers of layout/draw.py, in one row about
102 x 9 um (926 um2, lna_pd.area_um2): the 20 um mirror switch xmpd and the clamp switch xmcl under
one ThickGateOx box, the 4 um feed pmos xmcb, the two clamp npn13G2, Rcb (rppd) and the rhigh keeper,
with two ptap substrate ties and a label on every port. Its MOS junction areas and perimeters are
those of the schematic, which layout/lna_pd.py prints on each ``make gds``. make signoff on
signoff/lna_pd.toml: DRC 0, LVS match (7 devices and 5 ports, as signoff reports them), 50.6 fF of
extracted wiring, own LU.b distance 4.1 um. Its own row, pd_mirror_low, holds the iref node in
power-down while the host's full 1.1 mA still flows into it, on the extracted lna_pd alone
(benches/pd_mirror.sp): 0.086 (fast_cold) to 0.251 V (slow_hot) against at most 0.3 V.

With lna_pd's layout key and ``parasitics = "c"`` in signoff/fraku.toml every fraku row is judged on
the three extracted cells. No row of the README's table moved in its printed digits against the
release run with lna_pd as a schematic. The power-down current (row pd_current) is 0.47 (slow_cold)
to 3.35 uA (fast_hot), about the keeper's current through the clamp.

Power-down mode
---------------

benches/sparam_off.sp holds fraku with pd high and the host's reference off. Its sources take their
power-down value at DC, so the .sp analyses run from the operating point of that state, and a PWL
from the active state into power-down at 5 ns drives a 2 us transient from the same deck. The post
script (benches/sparam_off_post.py) gives the greatest S11, S21, S12 and S22 in band. make signoff,
extracted cells, Q-10 coils:

=========== ============ ============ ============ ============ ========== ==============
corner      S21 off (dB) S12 off (dB) S11 off (dB) S22 off (dB) vcb op (V) vcb op - tran
=========== ============ ============ ============ ============ ========== ==============
tt          -32.4        -32.4        -2.3         -9.3         1.349      0.027 mV
slow_cold   -33.4        -33.4        -2.6         -9.0         1.484      0.463 mV
slow_hot    -33.5        -33.5        -2.6         -9.4         1.199      0.046 mV
fast_cold   -31.2        -31.2        -2.0         -9.2         1.522      0.016 mV
fast_hot    -31.3        -31.3        -2.1         -9.5         1.229      0.013 mV
=========== ============ ============ ============ ============ ========== ==============

The iref node and Ic1 of the op agree with the transient's last 100 ns within 0.2 uV and 0.21 nA.
vcb comes down slowly: 100 ns after pd it is still 20 to 75 mV above its final value, because the
last of Ccb's charge leaves through the clamp diodes on a logarithmic tail, so the comparison takes
the average of 1.9 to 2 us. signoff flagged the op rows as "seems not to be printed in mV", because
their values lie three to four decades under the rows' limits; the bench lists them in as_printed,
since they are printed in the units named.

The output is not an open in power-down: S22 stays near -9 dB in band, because the tank, the C1 tap
and the Lo and C2 resonator stay in place. The datasheet says so, and views/fraku_off_CORNER.s2p
hold these S-parameters from 0.1 to 40 GHz (400 points, checked against the band file at the 21
frequencies they share).

The planted fault pd_gate_low ties xmpd's gate to gnd in lna_pd's schematic and layout alike, so LVS
still matches. With the reference off only the 100 kohm across the host's source feeds the mirror,
and make signoff's faults check caught it by pd_current at 66 to 115 uA (slow_hot the largest)
against at most 10 uA. On a patched copy, lna_pd's own configuration passed DRC and LVS and its
pd_mirror bench read 25.7 to 31 V at the open mirror node.

Linearity
---------

benches/linearity.sp drives fraku from a 50 ohm EMF at 11.7 GHz into a 50 ohm load, from the active
operating point. Each of the levels -40, -30, -27, -24, -21, -18 and -15 dBm (available power) is
held for 100 ns, then 10 ns (117 whole cycles) are written at a fixed 2 ps step, and the tone's
output, the EMF and the Vce of Q1, Q2 and Qref are read there. The two-tone runs at -40 and -35 dBm
each tone write 20 ns, whole cycles of both tones and both IM3 products. fraku/linearity.py does the
arithmetic (tests/test_linearity.py checks it on a cubic y = a1 x - a3 x^3 with known IP1dB and IIP3,
as synthetic samples and as a small ngspice deck through the post script). make signoff, extracted,
before lna_pad was added (Lb 0.8 nH, Le 0.15 nH):

=========== ========= ========== =============== ============ ========== =========
corner      gain (dB) 1 dB (dBm) Vce limit (dBm) usable (dBm) IIP3 (dBm) IM3 slope
=========== ========= ========== =============== ============ ========== =========
tt          18.81     -17.7      -25.6           -25.6        -4.6       3.09
slow_cold   18.80     -17.0      -23.8           -23.8        -3.3       3.00
slow_hot    16.87     -15.7      -21.9           -21.9        -3.6       2.93
fast_cold   20.37     -19.0      -27.7           -27.7        -4.7       3.13
fast_hot    18.87     -18.8      -28.1           -28.1        -7.8       3.34
=========== ========= ========== =============== ============ ========== =========

iip3_min is met everywhere. ip1db_min is missed at tt, fast_cold and fast_hot. At every corner Q2's
Vce falls below 0.4 V first, 6 to 10 dB below the 1 dB point. Q2 idles at Vbe2 plus Ib2 Rcb, 0.75
(fast_hot) to 0.90 V (slow_cold), well below the window's centre of 0.9 V at the fast corners, where
Vbe is low and beta high, and its Vce swings 10 to 17 times the source EMF (col to c1, ac at 11.7 GHz).
The plan expected about -20 dBm, Vce-limited at slow_cold on the high side, from 220 ohm at col; the
collector swing is about three times the output's, and the low side leaves first.

A small-signal estimate, the op's Vce2 and its 11.7 GHz swing per volt of EMF from an ac run on
copies of the linearity deck that signoff wrote (build/scratch, not committed), gives the level at
which Vce2 leaves the window within 0.2 dB of the transient bench at every corner. With the swing as
it is, even a Vce2 centred at 0.9 V leaves -26.7 dBm at fast_cold, so the row needs about 1.7 dB less
voltage gain from rfin to col there as well as a centred Q2. The attempts, each on that estimate at
all five corners with the extracted cells:

==================================== ====== ========= ======== ========= ======== ====================
attempt                              tt     slow_cold slow_hot fast_cold fast_hot S21 at 11.7 GHz, tt
==================================== ====== ========= ======== ========= ======== ====================
as built (Rcb 5 kohm)                -25.6  -24.0     -22.1    -27.8     -28.2    18.8 dB
1: Rcb 8 kohm (rppd l=59u)           -25.3  -24.2     -22.6    -27.7     -27.8    18.8 dB
2: Rcb 10 kohm (rppd l=74u)          -25.0  -24.4     -23.3    -27.6     -27.6    18.8 dB
3: 1.5 kohm from col to vcc          -24.3  -22.7     -20.9    -26.4     -26.7    17.5 dB
   800 ohm from col to vcc           -23.3  -21.7     -19.9    -25.3     -25.6    16.5 dB
==================================== ====== ========= ======== ========= ======== ====================

Rcb raises Vce2 by Ib2 Rcb, which is largest where beta is lowest, so it helps the slow corners and
barely moves the fast ones (Vce2 at fast_hot 0.752 to 0.774 V). A shunt resistor on the tank lowers
the swing and the gain together, 1 dB of input level for about 1 dB of gain, and leaves Q2 off
centre at fast_hot; even 800 ohm, which would take S21 at slow_hot toward the 12 dB row and change
S22, misses at fast_hot. A supply-tracking drop (a divider from vcb to ground) would centre Q2 at the
fast corners, but its lower leg would load vcb in power-down, where only the keeper's microamps
hold it. Meeting the row needs a lower impedance at col with the tap re-matched to 50 ohm, about
2 dB of input level for each dB of gain, which is a redesign of the drawn output network. None of
the attempts is built; ip1db_min stays open in signoff/pending.

With lna_pad and the input retuned for it (Lb 0.9 nH, Le 0.12 nH, see Input match with the pad),
make signoff reads:

=========== ========= ========== =============== ============ ========== =========
corner      gain (dB) 1 dB (dBm) Vce limit (dBm) usable (dBm) IIP3 (dBm) IM3 slope
=========== ========= ========== =============== ============ ========== =========
tt          19.72     -18.8      -26.5           -26.5        -5.8       3.12
slow_cold   19.64     -17.9      -24.7           -24.7        -4.2       3.02
slow_hot    17.62     -16.6      -22.7           -22.7        -4.3       2.97
fast_cold   21.55     -20.5      -28.9           -28.9        -6.3       3.19
fast_hot    19.89     -20.0      -29.1           -29.1        -9.5       3.46
=========== ========= ========== =============== ============ ========== =========

The gain rose by about 0.8 dB and the usable IP1dB fell by about 1 dB with it, as the estimate
above predicts; slow_cold now misses the row as well.

Bias range
----------

make bias-range runs the dc, sparam, noise and linearity benches at tt on the extracted cells for
five reference currents (scripts/bias_range.toml sets iref_ma, which benches/active.spice reads) and
writes doc/bias_range.md, which the datasheet prints. From that run:

========= ======== ========== ====== ======= ======= ======= =========== ========== ===========
Iref (mA) Ic1 (mA) power (mW) NF max S21 min S11 max S22 max usable      IIP3 (dBm) Q2 mA an
                              (dB)   (dB)    (dB)    (dB)    IP1dB (dBm)            emitter
========= ======== ========== ====== ======= ======= ======= =========== ========== ===========
0.55      2.79     6.03       1.79   15.39   -10.00  -9.85   -23.2       -4.2       0.140
0.8       4.03     8.71       1.60   16.98   -12.33  -10.15  -24.6       -4.4       0.202
1.1       5.52     11.92      1.49   18.08   -14.74  -10.40  -25.6       -4.6       0.276
1.4       7.01     15.13      1.44   18.77   -14.50  -10.58  -26.1       -4.9       0.350
1.65      8.24     17.80      1.42   19.17   -14.01  -10.70  -26.3       -5.2       0.412
========= ======== ========== ====== ======= ======= ======= =========== ========== ===========

Vce1 stays within 0.88 to 0.97 V and Vce2 within 0.80 to 0.85 V, and Q2 carries at most 0.41 mA an
emitter, inside the model card's 3 mA. NF, S11, S21, S22 and power meet their rows at tt over the
whole range (the Ic1 row is about the 1.1 mA setting), with S11 at 0.55 mA at -10.0 dB, on the edge
of its -10 dB stretch goal. Linearity goes the other way from the plan's
"high-linearity setting": the usable IP1dB is Vce-limited, and the lower current lowers the gain and
with it the collector swing, so 0.55 mA gives the best usable IP1dB (-23.2 dBm) and IIP3 (-4.2 dBm),
and the 1 dB point too (-16.6 against -18.4 dBm at 1.65 mA).

The input pad
-------------

lna_pad puts rfin on a bond pad with the kit's 2 kV diode pair, diodevss_2kv to gnd and
diodevdd_2kv to vcc (circuits/lna_pad.spice). layout/lna_pad.py draws it from the kit's bondpad and
esd PCells, 106.05 x 50 um (5,302.5 um2, lna_pad.area_um2 from ``signoff run signoff/lna_pad.toml``).

- The pad is the bondpad PCell, square, 50 um, with stack 'nil', so it is TopMetal2 alone. That is
  above the kit's recommended minimum pad width (Pad.aR, 30 um) and leaves a 45.8 um passivation
  opening. Magic reads the bare pad at 14.3 fF to gnd, a 45 um pad at 12.2 fF and a 40 um one at
  10.2 fF (scratch runs of layout/lna_pad_pex.py on the pad alone). We kept 50 um for the bond,
  since the row is met with it.
- The two diodes lie along x to the right of the pad, one above the other, with their PAD combs
  facing each other across a 4 um gap between the outlines. Their PAD pins then overlap, and rfin
  needs no Metal2 of its own.
- rfin is a 4 um TopMetal2 strap over that gap, 23 um beyond the pad edge, and one stack of 4 x 4 um
  down to Metal2 at the near end of the pins (16 TopVia1, 4 TopVia2). The diodes' Activ is 11.4 um
  from the pad, beyond the recommended Pad.d1R of 11.2 um.
- The far Metal2 pins go to a Metal2 and Metal3 strap each, gnd under the lower diode (with a ptap
  row below it) and vcc over the upper one. The guard rings reach the other supply through risers
  past the right end, gnd on Metal3 and vcc on Metal4, so that nothing but rfin lies near the strap.
- rfin is labelled on the pad (TopMetal2), vcc and gnd on their straps (Metal3).

signoff's LVS matches the diodes through the kit's KLayout deck, but its Magic extraction can't
hold them, so the cell names its own netlist as ``extracted``. ``make gds`` runs
layout/lna_pad_pex.py after the drawing. It flattens build/gds/lna_pad.gds, runs Magic's
capacitance-only extraction with the commands that signoff uses, refuses any device that Magic
finds, and writes build/gds/lna_pad_extracted.spice with the schematic's two diodes on rfin, vcc and
gnd and Magic's capacitors as they are. signoff accepted it on the first run. Its own Magic run
found the same three capacitors, 81.9 fF of wiring (lna_pad.wiring_fF):

============= ==========
capacitor     fF
============= ==========
rfin to gnd   30.58
rfin to vcc   13.08
vcc to gnd    38.26
============= ==========

So Magic puts 43.66 fF on rfin, 51.33 fF on vcc and 68.84 fF on gnd. Of rfin's figure, each diode
alone with its pins reads 13.5 fF (diodevss_2kv) and 14.4 fF (diodevdd_2kv), and the pad 14.3 fF
(scratch runs of the same script), which leaves about 1.5 fF for the strap and the stack.

The row pad_cap holds the capacitance at 11.7 GHz of the extracted cell with rfin at 0 V, where the
diodes are largest, to at most 100 fF (benches/pad_cap.sp, a 0 V source with the AC stimulus on
rfin, vcc at {vdd}). ``signoff run signoff/lna_pad.toml``, extracted, against the diodes alone
(``signoff sim signoff/lna_pad.toml pad_cap --schematic``):

=========== ============== ============= ===================
corner      pad_cap_ff     pad_g_ms      diodes alone (fF)
=========== ============== ============= ===================
tt          96.41          0.0511        52.75
slow_cold   93.89          0.0462        50.24
slow_hot    99.17          0.0566        55.51
fast_cold   93.17          0.0449        49.51
fast_hot    98.32          0.0551        54.66
=========== ============== ============= ===================

The margin is 0.83 fF at slow_hot. The same run ended SIGNOFF PASS: DRC 0, LVS match, pex, LU.b
distance 1.6 um with no violation and no wide-line space violation (own script).

With the extracted pad in place of the schematic one, fraku at tt reads S11 -11.38 dB (was
-12.96 dB), S21 18.24 dB (was 18.24 dB) and NF max 1.478 dB (was 1.466 dB), from ``signoff sim
signoff/fraku.toml sparam --corner tt`` and the same for noise, with the other cells extracted too.
Lb was still 0.8 nH there, and the next section retunes it.

The stack carries the whole discharge current of both diodes (about 1.3 A at 2 kV) through its four
TopVia2. Its size is set by the capacitance. An 8 um stack with eight TopVia2 read 44.59 fF on
rfin, which with the diodes' 55.51 fF at slow_hot comes to 100.1 fF, over the row. No run here checks
the vias' current in a discharge.

Failures met on the way:

- **Off-grid vias.** The first drawing took box edges straight from the PCell's pins, which lie on
  a 5 nm grid, so the centred via arrays fell between grid points (via1 and via2 off-grid, V2.a).
  Fix: the pins' edges are rounded to 10 nm before use.
- **TopVia1 enclosure.** The stack helper insets TopVia1 by Metal5's 0.1 um, while TopMetal1 needs
  0.42 um (TV1.d). Fix: TopMetal1 and its vias are drawn by hand in the rfin stack.
- **No extraction.** With only the layout key, signoff's pex and every row ended in "Magic can't
  extract the diodevdd_2kv, diodevss_2kv of lna_pad". Fix: the cell's own netlist, as above.
- **rfin over budget.** The first drawing, with a 7 um strap to the far end of the pins, a stack
  over their whole length and the vcc riser under the strap, read 49.2 fF on rfin, which with the
  diodes' 55.51 fF at slow_hot comes to about 104.7 fF. Fix: the short stack at the near end, the narrow strap and the vcc riser
  moved to the right end on Metal4 (43.66 fF).

Input match with the pad
------------------------

The pad puts 93 to 99 fF (pad_cap) across the 50 ohm feed, 150 ohm at 11.7 GHz, ahead of Lb. With
the old coils (Lb 0.8 nH, Le 0.15 nH) S11 read -8.3 dB at fast_cold, past the -10 dB stretch row.
The shunt capacitance turns Lb into an L-section, which steps a core input below 50 ohm up to the
feed, so Le came down to lower Re(Zin) and Lb went up. We swept both on the extracted cells with
the secondary clamp in place (scratch sweep, ``signoff sim`` of the sparam and noise benches at the
five corners on copies of circuits/fraku.spice with the two coils edited):

=========== ======== ======== ======== ========= ======== ======== ====== ========
Lb, Le (nH) S11 tt   S11      S11      S11       S11      S21 min  NF tt  NF worst
            (dB)     slow_c.  slow_h.  fast_c.   fast_h.  (dB)     (dB)   (dB)
=========== ======== ======== ======== ========= ======== ======== ====== ========
0.875, 0.11 -13.64   -14.74   -11.34   -11.74    -12.13   16.50    1.567  2.292
0.875, 0.12 -13.88   -15.01   -12.27   -11.22    -12.24   16.30    1.569  2.292
0.9, 0.11   -14.18   -14.26   -10.83   -12.40    -12.70   16.43    1.594  2.333
0.9, 0.12   -14.55   -15.57   -11.69   -11.85    -12.87   16.23    1.596  2.332
0.925, 0.11 -14.03   -13.53   -10.32   -13.12    -13.27   16.35    1.622  2.375
0.925, 0.12 -15.19   -14.76   -11.12   -12.54    -13.52   16.16    1.624  2.374
=========== ======== ======== ======== ========= ======== ======== ====== ========

More Lb helps fast_cold and costs NF (about 0.1 dB per 0.1 nH from its Q-10 loss), more Le helps
slow_hot and hurts fast_cold. We took Lb 0.9 nH and Le 0.12 nH, which leaves the most S11 margin
at both ends within the NF budgets (1.65 dB at tt, 2.45 dB at worst). The external emitter coil
is then 0.103 nH beside the 16.6 pH strap.

With and without the pad, from ``make pad-compare`` (the same sparam and noise decks, once as
built and once with the xpad line taken out of circuits/fraku.spice, the new coils and every other
cell extracted):

=========== ======= ======== =========== ======== =========
corner      lna_pad NF max   NF 11.7 GHz S11 max  S21 min
                    (dB)     (dB)        (dB)     (dB)
=========== ======= ======== =========== ======== =========
tt          with    1.596    1.479       -14.55   18.87
tt          without 1.669    1.493       -9.17    18.28
slow_cold   with    1.404    1.286       -15.57   18.36
slow_cold   without 1.491    1.319       -8.94    17.83
slow_hot    with    2.332    2.127       -11.69   16.23
slow_hot    without 2.519    2.222       -7.06    15.52
fast_cold   with    1.026    0.971       -11.85   19.54
fast_cold   without 1.030    0.945       -12.77   19.36
fast_hot    with    1.690    1.592       -12.87   17.97
fast_hot    without 1.729    1.571       -9.83    17.72
=========== ======= ======== =========== ======== =========

The coils now belong to the pad: without it the match falls apart. Against the design before the
pad (Lb 0.8 nH, Le 0.15 nH, no clamp, make signoff of that design), NF at tt rose from 1.49 to
1.60 dB and at slow_hot from 2.24 to 2.33 dB, worst S11 went from -10.9 to -11.7 dB and worst S21
from 15.6 to 16.2 dB (make signoff). Of the NF, the clamp takes about 0.04 dB at tt and the longer
Lb most of the rest. Every budget holds: NF 1.60 dB at tt and 2.33 dB at worst, S11 -11.7 dB at
worst, S21 16.2 dB at worst.

Two side effects of the lower Le, both from make signoff:

- The gain rose by about 0.8 dB (19.7 dB at 11.7 GHz at tt in the linearity bench), and Q2's swing
  with it, so the usable IP1dB fell by about 1 dB (-26.5 dBm at tt, -29.1 dBm at fast_hot) and
  slow_cold now misses the row too (-24.7 dBm). The row was already open (see Linearity), and
  IIP3 stays met at -9.5 dBm at worst.
- Qref's emitter resistor is 5.5 ohm, five times the model's 1.1 ohm for a 0.15 nH Le. Le's model
  resistance is now 0.88 ohm, so the mirror gives Q1 about 1.1% more current (5.58 against
  5.52 mA at tt, dc bench). We kept the resistor, because the coil model's resistance is its loss
  at 11.7 GHz and a drawn coil's DC resistance is lower than that. Ic1 reads 5.40 to 6.04 mA over
  the corners and their 30 samples.

Supply damping
--------------

With lna_pad on rfin, the stability bench failed at every corner. The benches' 0.5 nH of host
supply wiring (benches/active.spice) resonates with lna_load's 9.7 pF near 2.3 GHz, and only the
0.62 ohm rsil under Cdec (0.17 ohm of body, the rest its contacts) damped it. Q1's collector current
drives vcc through Lc, and diodevdd_2kv, about 26 fF of junction and 13 fF of wiring from rfin to
vcc, couples vcc back into rfin. K fell to -1091 at 2.0 GHz and abs(S11) reached 1.14 at 2.2 GHz
(fast_cold). A larger series resistor under
Cdec is no cure, because the tank current returns through it (see Design failures).

lna_load now holds a series leg from vcc to gnd beside the decoupling:

- Cdamp is one cap_cmim of 161.2 x 33 um (5,320 um2, 8.0 pF at tt), under the MIM.g limit of
  5,625 um2.
- Rdamp is an rppd of 13.3 x 0.5 um. Its body is 9.8 ohm and each contact row adds 2.6 ohm, so it
  reads 15.0 ohm at tt and 13.9 to 16.2 ohm over the corners (a DC run of the kit's model).
  A 15 ohm rsil (2 x 3 um) reads 10.7 to 19.3 ohm in the same run, because of its 3100 ppm/K and
  its sheet spread of 6.02 to 7.98 ohm/sq, so it was not used.
- At 11.7 GHz the leg lies across the 1.4 ohm of Cdec and Cdamp's 1.7 ohm, so it takes little of
  the tank current.

The values come from scratch runs of the stability bench at the five corners with Q 10 and 30, on
copies of the decks that ``signoff sim`` wrote with the extracted cells, with Rdamp's width and
Cdamp's length changed in the extracted netlist. At 8 pF, K stays above 1 from 8 to 35 ohm and is
negative at 7 and 50 ohm. At 15 ohm it holds down to 6 pF and fails at 4 pF. Every leg from 11 to
19 ohm and from 0.8 to 1.2 times Cdamp passed, with K at least 2.43, so the leg keeps its margin
over the resistor's spread and the cap corners.

Results from ``signoff sim signoff/fraku.toml BENCH --corner tt,slow_cold,slow_hot,fast_cold,fast_hot``
for the stability, sparam and noise benches, extracted cells, the older tune of the input (Lb 0.8 nH,
Le 0.15 nH). K and delta are the worst of Q 10 and 30. "Before" is the same run with the leg taken
out of lna_load's schematic and layout.

========== ========= ======= ======== ====== ======= ======= ======= =======
corner     K min     K min   delta    delta  S11 max S21 min S22 max NF max
           before            before          (dB)    (dB)    (dB)    (dB)
========== ========= ======= ======== ====== ======= ======= ======= =======
tt         -587      2.78    1.036    0.947  -11.41  18.23   -9.32   1.478
slow_cold  -524      2.89    1.038    0.949  -12.21  17.85   -9.09   1.285
slow_hot   -72.9     3.02    0.977    0.941  -14.13  16.00   -9.32   2.140
fast_cold  -1091     2.45    1.103    0.955  -8.25   18.26   -9.37   0.960
fast_hot   -729      2.56    1.041    0.951  -10.03  16.97   -9.40   1.584
========== ========= ======= ======== ====== ======= ======= ======= =======

Against the runs without the leg, S11 moved by at most 0.08 dB, S21 fell by at most 0.02 dB, S22
improved by 0.06 to 0.10 dB and NF moved by under 0.001 dB. With the leg, K's minimum lies just
above the band with Q-30 coils (2.45 at 13.3 GHz, fast_cold), and the largest abs(S11) from 0.1 to
40 GHz is 0.988. S11 at fast_cold misses the -10 dB stretch row with and without the leg, because Lb
is not yet retuned for the pad. sparam_off at the five corners and tran at tt, run the same way,
still meet every row.

Cdamp lies under both Cdec halves, and the vcc TopMetal1 sheet runs on over its top plate. Its
bottom plate meets Rdamp under the tap column on a strap of Metal1 to Metal5, 13.3 um wide, and
Rdamp's gnd row rises on a 2 um stack of the same metals to the substrate tie and the gnd strap.
The damp net extracts to 67.5 fF to gnd. The cell is 186.3 x 76.0 um (14,161 um2,
lna_load.area_um2), and ``signoff run signoff/lna_load.toml`` ends SIGNOFF PASS with DRC 0, an LVS
match, no wide-line space violation and s22_load at -9.43 dB at worst (slow_cold). That bench holds
vcc with an ideal source, so the leg does not move it.

Discharge protection
--------------------

rfin is a chip pad, and lna_pad puts the kit's diodevss_2kv (rfin to gnd) and diodevdd_2kv (rfin to
vcc) on it. Cin (1.84 pF) is not a protection but the path to Q1's base. A negative discharge takes
rfin to about -8.7 V while diodevss_2kv carries it, and Cin passes most of that step to b1. The
VBIC card of npn13G2 has no emitter-base breakdown, so without a clamp the bench shows the voltage
and no current: Q1's base fell 7.69 V below its emitter at slow_cold (esd bench on the schematic,
scratch copy with the clamp taken out), against the card's 1.6 V.

Secondary clamp
~~~~~~~~~~~~~~~

lna_core holds one npn13G2 of Nx=5 (xqcl) as a diode on b1, with its emitter on b1 and its base and
collector on gnd. In operation its emitter junction is reverse biased by Q1's Vbe, 0.74 V at
fast_hot to 0.88 V at slow_cold (scratch copies of the dc bench's deck, extracted core), under the
card's 1.6 V. At 11.7 GHz and 0.85 V it loads b1 with 10.7 fF and 16 uS (an ac run of the device
alone at tt).

The current that the clamp must carry is set by the discharge's edge through Lb and Cin, not by
the clamp, so a larger clamp takes a little more of it. It peaks about 50 ps into a negative
discharge, when rfin reaches the diode's knee, then carries about 6 mA (Cin times rfin's slope)
while the zapper's current ramps up, and nothing once rfin stops falling. We sized the clamp so
that the peak stays inside the card's 3 mA an emitter, where the model is valid. Sweep at
slow_cold, the corner of the largest current and reverse Vbe (copies of the esd deck with the
clamp's Nx edited, lna_core as its schematic):

=========== ============== ================== ======================
Nx          peak (mA)      peak an emitter    Q1 reverse Vbe (V)
=========== ============== ================== ======================
none        \-             \-                 7.69
1           7.19           7.19               1.319
2           9.72           4.86               1.245
4           11.74          2.94               1.189
5           12.27          2.45               1.174
6           12.67          2.11               1.162
8           13.22          1.65               1.145
10          13.58          1.36               1.132
=========== ============== ================== ======================

Every size keeps the row q1_reverse_vbe, so the model's current range sets Nx. Four emitters sit
at 2.94 mA on the schematic and read 3.08 mA with the drawn wiring, so we took five, which read
2.58 mA extracted (12.90 mA at slow_cold). The drawn clamp sits under the right end of the b1 bar,
between Cx and Cref, with its own ptap1, and its base and collector join Cx's grounded bottom
plate. Its wiring adds 2.8 fF to b1 (59.8 against 57.0 fF in all, ``signoff run
signoff/lna_core.toml``, which passes DRC, LVS and its rows).

In-band cost
~~~~~~~~~~~~

``signoff sim signoff/fraku.toml sparam`` and ``... noise``, extracted lna_core and lna_pad as its
schematic. "Without" is the same command before the clamp was added, and "device out" is a copy of
the run with the clamp's line deleted from the extracted netlist, which keeps its wiring:

=================== ============ ============ ============ ============ ================
run                 NF max (dB)  NF 11.7 GHz  S11 max (dB) S21 min (dB) corner
                                 (dB)
=================== ============ ============ ============ ============ ================
without             1.466        1.369        -12.96       18.24        tt
device out          1.472        1.373        -12.86       18.21        tt
with the clamp      1.503        1.398        -12.47       18.11        tt
device out          2.167        1.990        -14.29       15.84        slow_hot
with the clamp      2.220        2.033        -13.08       15.70        slow_hot
device out          \-           \-           -9.51        18.33        fast_cold
with the clamp      \-           \-           -9.55        18.27        fast_cold
=================== ============ ============ ============ ============ ================

The device costs 0.032 dB of NF at tt and 0.052 dB at slow_hot, and its wiring 0.006 dB at tt.
Its 16 uS is a 62 kohm loss on Q1's base, and NFmin at tt rose from 1.330 to 1.373 dB (sparam
bench, without and with the clamp), so the cost is noise rather than match. Scratch copies of the
tt noise run with the clamp's Nx edited gave 1.484 dB at Nx=2 and 1.490 dB at Nx=3, so the cost
grows with Nx as the junction does. S11 at fast_cold is past the -10 dB stretch goal with the pad alone, and the clamp moves it
by 0.04 dB.

Discharge bench
~~~~~~~~~~~~~~~

benches/esd.sp discharges 100 pF charged to 2 kV through 1.5 kohm into rfin, with the LNA
unpowered: no supply, the host's reference source off and pd held low through 1 kohm. The charged
capacitor is an empty one in series with a step, which is the same circuit and leaves the
operating point at zero. The step's 2.5 ns ramp gives the current into a short a 2 ns rise from 10
to 90%, the fastest edge of the human-body model, because the current that Cin couples into b1
grows with the edge rate. A 10 Mohm bleed sits across the zapper's output, as in a tester.

The host's supply clamp sits with its 1 nF decoupling at the far end of the 0.5 nH supply wiring.
A bare capacitor holds nothing, since 200 nC into 1 nF heads for 180 V, so the clamp is a stated
I-V:

- Holding voltage 2.2 V, above the 1.95 V supply maximum, so it never conducts in operation.
- 1 ohm above it, a clamp sized for 2 kV, which keeps vcc near 3.5 V at the full 1.33 A.
- A body diode from gnd to vcc at 0.7 V with 1 ohm.
- Knees rounded over 25 mV, so the solver sees a smooth curve.

The deck runs six copies of the circuit (four of fraku and two of fraku_sb, in the two cases in which
the host's clamp holds vcc up) in one transient of 3 us at a 0.1 ns step limit, with gear
integration at reltol 1e-4, from every node at 0 V (uic). The post refuses a record whose vcc is
not back under 1.95 V at its end. The first cut ran four copies for 1 us. A scratch run at slow_cold with a 0.02 ns limit agreed within
0.1 mV on Q1's reverse Vbe and 0.1% on the base clamp's peak current. The two pin pairs are rfin against gnd, with vcc held only by the host's
clamp, and rfin against vcc, where the zapper returns to the host's vcc pin and gnd is left to
float. rfin is printed against the pin that the zapper returns to, every other voltage against
gnd. The diodes' current is the zapper's current less the part that goes on through Lb, and the
base clamp's current is its emitter current, negative while it conducts. The bench took about
30 s a corner on one thread in its first cut and takes about 2 minutes now.

The project row q1_reverse_vbe held Q1's peak reverse Vbe, over both pin pairs and signs, to at
most 1.6 V at every corner when this section was written; it is 1.0 V now, and the tables below are
of the design before the breakdown work (section Breakdown in every state has the present one). Its reason says that the corners' supply does not reach an unpowered
bench. The figures below are from ``signoff sim signoff/fraku.toml esd --corner CORNER`` at each
corner, extracted lna_core and lna_pad as its schematic. The row reads 1.177 V at worst
(slow_cold). In make signoff, with every cell extracted, the pad included, and the input retuned for the
pad, the row reads 0.98 to 1.15 V (slow_cold the worst), and the datasheet prints that run's tables.

rfin against gnd, positive discharge:

==================== ========= ========= ========= ========= =========
figure               tt        slow_cold slow_hot  fast_cold fast_hot
==================== ========= ========= ========= ========= =========
rfin (V)             13.16     13.08     13.23     13.08     13.23
vcc (V)              3.26      3.24      3.27      3.24      3.27
zapper (A)           1.314     1.314     1.314     1.314     1.314
diodes (A)           1.314     1.314     1.313     1.314     1.314
base clamp (mA)      0.52      0.64      0.51      0.50      0.40
Q1 forward Vbe (V)   0.993     1.033     0.965     1.024     0.954
Q1 reverse Vbe (V)   0.715     0.803     0.663     0.777     0.632
Q1 Vce (V)           2.58      2.49      2.59      2.50      2.67
Q1 Vcb (V)           3.07      3.00      3.08      2.95      3.14
Q2 Vce (V)           3.25      3.24      3.26      3.24      3.25
Q2 Vcb (V)           2.88      2.91      2.95      2.79      2.83
Qref Vce (V)         0.72      0.77      0.64      0.83      0.67
Qref Vcb (V)         0.10      0.10      0.09      0.12      0.10
==================== ========= ========= ========= ========= =========

rfin against gnd, negative discharge:

==================== ========= ========= ========= ========= =========
figure               tt        slow_cold slow_hot  fast_cold fast_hot
==================== ========= ========= ========= ========= =========
rfin (V)             -8.68     -8.69     -8.66     -8.70     -8.66
vcc (V)              0.00      0.01      0.00      0.01      0.00
zapper (A)           -1.317    -1.317    -1.317    -1.317    -1.317
diodes (A)           -1.315    -1.315    -1.315    -1.316    -1.315
base clamp (mA)      -11.95    -12.90    -10.98    -12.72    -10.88
Q1 forward Vbe (V)   0.828     0.898     0.761     0.901     0.761
Q1 reverse Vbe (V)   1.090     1.177     1.041     1.140     1.007
Q1 Vce (V)           -0.45     -0.49     -0.42     -0.48     -0.41
Q1 Vcb (V)           -0.82     -0.89     -0.75     -0.89     -0.75
Q2 Vce (V)           0.31      0.34      0.30      0.32      0.28
Q2 Vcb (V)           0.01      0.01      0.01      0.01      0.01
Qref Vce (V)         0.70      0.78      0.63      0.78      0.62
Qref Vcb (V)         0.08      0.08      0.08      0.07      0.07
==================== ========= ========= ========= ========= =========

rfin against vcc, positive discharge:

==================== ========= ========= ========= ========= =========
figure               tt        slow_cold slow_hot  fast_cold fast_hot
==================== ========= ========= ========= ========= =========
rfin (V)             11.98     11.91     12.03     11.92     12.04
vcc (V)              0.46      0.46      0.45      0.47      0.46
zapper (A)           1.314     1.314     1.314     1.314     1.314
diodes (A)           1.317     1.316     1.318     1.316     1.318
base clamp (mA)      0.52      0.64      0.51      0.50      0.40
Q1 forward Vbe (V)   0.987     1.027     0.964     1.019     0.947
Q1 reverse Vbe (V)   0.738     0.820     0.684     0.801     0.657
Q1 Vce (V)           -0.45     -0.55     -0.34     -0.54     -0.34
Q1 Vcb (V)           -0.97     -1.01     -0.94     -1.01     -0.94
Q2 Vce (V)           0.48      0.49      0.45      0.50      0.49
Q2 Vcb (V)           0.47      0.47      0.45      0.48      0.47
Qref Vce (V)         -0.50     -0.59     -0.43     0.53      -0.41
Qref Vcb (V)         -0.09     -0.09     -0.07     -0.09     -0.08
==================== ========= ========= ========= ========= =========

rfin against vcc, negative discharge:

==================== ========= ========= ========= ========= =========
figure               tt        slow_cold slow_hot  fast_cold fast_hot
==================== ========= ========= ========= ========= =========
rfin (V)             -11.93    -11.94    -11.91    -11.95    -11.91
vcc (V)              3.47      3.47      3.47      3.47      3.47
zapper (A)           -1.315    -1.315    -1.316    -1.315    -1.315
diodes (A)           -1.314    -1.314    -1.314    -1.314    -1.314
base clamp (mA)      -11.95    -12.90    -10.98    -12.72    -10.88
Q1 forward Vbe (V)   0.878     0.942     0.808     0.951     0.837
Q1 reverse Vbe (V)   1.090     1.177     1.041     1.140     1.007
Q1 Vce (V)           1.74      1.58      1.61      2.06      1.89
Q1 Vcb (V)           1.11      0.86      0.90      1.37      1.34
Q2 Vce (V)           3.41      3.45      3.42      3.39      3.36
Q2 Vcb (V)           3.06      3.11      3.13      2.98      3.00
Qref Vce (V)         0.79      0.89      0.72      0.88      0.71
Qref Vcb (V)         0.09      0.10      0.09      0.10      0.09
==================== ========= ========= ========= ========= =========

The figures on the primary diodes (rfin, the diodes' current, and vcc as far as the diodes feed
it) are indicative only, because the kit's compact models of diodevss_2kv and diodevdd_2kv have no
snapback and no failure current. The base side runs at milliamperes, inside the models' range.

Q2 sees 3.2 to 3.5 V from collector to emitter whenever the host's clamp holds vcc up (rfin
positive against gnd, and negative against vcc), and Q1 2.5 to 2.7 V and 1.6 to 2.1 V in those
cases, far above the 1.4 V BVCEO. The pad does not set these. They follow from the host's clamp
voltage, since col sits on vcc through Lc and the cascode base follows vcc through Rcb while pd is
low. They are printed and held to no row.

Failures met:

- **Q1's base without a clamp.** Cin passed a negative discharge to b1, and Q1's reverse Vbe
  reached 7.69 V at slow_cold. Fix: the npn13G2 diode on b1 above.
- **Clamp current past the model's range.** At Nx=4 the drawn clamp peaked at 3.08 mA an
  emitter (slow_cold). Fix: Nx=5, 2.58 mA.
- **Magic stalled on a notch.** The first drawing left 0.05 um of Metal1 between the clamp's
  collector link and the PCell's collector, which failed M1.b, and Magic's ext2spice then ran for
  over 20 minutes without finishing. Fix: both links overlap the PCell's pins.
- **gnd is node 0.** ngspice reads every node named gnd as ground, inside subcircuits too, so the
  IP's gnd cannot be left floating for the pair against vcc. Fix: the zapper returns to the host's
  vcc pin and the tester's side floats instead.
- **Aborted run read as a result.** At reltol 1e-5 a scratch run stopped at 3.5 ns with "timestep
  too small" in Q1, and wrdata still left files that gave figures. Fix: the deck runs at reltol
  1e-4, and the post script refuses a record that ends before 1 us.
- **Operating point of an unpowered circuit.** With rfin and the host's vcc floating at DC, the
  operating point reported a singular matrix, sent NaN into the HBTs' self-heating and needed gmin
  stepping. Fix: the tester's 10 Mohm bleed on rfin, and uic, since every node of the unpowered
  circuit starts at 0 V. The figures moved by at most 20 uV.

Breakdown in every state
------------------------

The SG13G2 Process Specification (section 3.1) gives the minimum npn13G2 BVCEO 1.4 V, BVCBO 3.8 V
and BVEBO 1.0 V, and sections 2.4 and 2.5 allow thick-oxide MOS 3.3 V of gate voltage at lengths
of at least 0.6 um (nmos) and 0.5 um (pmos). The rows of the esd bench, the supply sweep and both
tran records now hold every HBT and MOS of every cell to these figures. The posts read each
device's terminals from the circuits (fraku/netlist.py flattens the subcircuits to the deck's node
names), so a device added to a cell is in the figures at once, and a terminal net that the deck
does not record fails the run. Gate voltage is the larger of abs(Vgs) and abs(Vgd). A device
counts as conducting above 1% of its current in operation, read from Le for Q1, from the smaller of
Le and Lc for Q2, across Qref's 5.5 ohm emitter resistor and across lna_ref's 552 ohm R1 for QB.
Every other HBT counts as conducting throughout, which is the stricter reading.

Before. The esd bench with these figures on the design as it stood (``signoff sim
signoff/fraku.toml esd --corner CORNER --schematic``, a 5 us record, lna_pd with a plain buffer on
pdi) gave, as the worst of the six cases:

============================== ======= ========= ======== ========= ========
figure (V)                     tt      slow_cold slow_hot fast_cold fast_hot
============================== ======= ========= ======== ========= ========
Q1 Vce while conducting        1.72    1.56      1.80     2.03      1.87
Q2 Vce while conducting        3.25    3.22      3.25     3.24      3.25
QB Vce while conducting        2.26    2.27      2.17     2.37      2.25
QG Vce                         1.58    1.60      1.68     1.49      1.52
Q1 reverse Vbe                 1.06    1.14      1.01     1.11      0.97
clamp (npn) reverse Vbe        1.10    1.17      1.04     1.17      1.04
largest Vcb (Q2)               3.06    3.11      3.13     2.97      3.06
largest MOS gate voltage       3.47    3.47      3.47     3.47      3.47
============================== ======= ========= ======== ========= ========

The npn clamp's own emitter junction is reverse biased by Q1's forward Vbe when a positive
discharge lifts b1, so it too stood above BVEBO. The gate figure was xmcb in lna_pd and xminp and
xmk1 in lna_ref, pmos with their gates on pd while vcc stood at 3.47 V. In the tran_sb record QB
held 1.81 V of Vce for the whole power-down at tt (schematic).

Cascode split. vcb comes from two 4 kohm rppd above two Nx=5 diodes, which puts it one Vbe above
half of vcc, so Q1 and Q2 share the supply. Q1 idles at 0.61 to 0.88 V and Q2 at 0.93 to 1.06 V over
the corners (dc bench, extracted, 30 samples). The diodes run near 10 uA an emitter, between Q2's
density in operation and its density with the host's 100 kohm alone, which balances Q1 in the host
mode against Q2 in the self-biased mode on the way up. Without a guard the split alone keeps every
HBT inside its limits up to 2.72 to 2.79 V of vcc in the host mode and 2.46 to 2.58 V in the
self-biased mode, where lna_ref's QB sets the point (scratch sweeps on the schematic); the design
before it held only up to 2.02 to 2.19 V.

Supply guard. A Brokaw pair (two Nx=1 against two Nx=8, a gain of 6.5 on Delta-Vbe) on a tap at
0.46 of vcc trips at 2.31 to 2.35 V and lets go at 2.17 to 2.23 V over the five corners (supply
bench, extracted), flat in temperature within 30 mV, and at 2.29 to 2.38 V rising and 2.15 to
2.28 V falling at the crossings (scratch sweeps). Once tripped it pulls the mirror node under 40 mV
through xmgi and lifts pdi to about 0.88 of vcc, which powers lna_ref down. No gate line swings
from rail to rail: pmos gate lines stop at 12 to 15% of vcc and nmos gate lines at 88%, set by
resistor ratios, and pd drives only nmos gates. A supply edge of a few nanoseconds trips the guard
at once through an RC trigger (18 um cap_cmim into kick, 110 ns to gnd, kick held to about 0.77 of
vcc by a gate capacitor), which holds the trip lines until the comparator holds them. In the
discharge pdi passes half of vcc 0.2 to 0.6 ns after vcc crosses 1 V and the mirror node is under
37 mV from 3 ns on (esd bench, schematic). A power-up of the supply faster than 1 us drives Q2
past 1.4 V while it conducts, because vcb lags Q1's base (Failures met, below). The guard's
mismatch was run on the schematic with 20 samples a corner: sigma 52 to 77 mV, the lowest release
2.08 V and the highest trip 2.46 V.

Q1's reverse Vbe. The secondary clamp is a 20-unit Schottky (schottky_nbl1) from gnd to b1, which
holds Q1's reverse Vbe to 0.83 to 0.92 V (esd bench, extracted), with 8.4 mA at its peak. The
Process Specification gives the Schottky no breakdown voltage (section 2.10 measures its reverse
current at -2.5 V), so Q1's Vbe of 0.73 to 0.87 V across it in operation is inside the measured
range. Its leakage at 85 C (120 to 194 nA in the kit's model) flows through Rfeed, so a 4-unit
replica sits on Qref's base, where Rref drops the same leakage voltage. Ic1 at tt against
temperature (dc bench, extracted, mA):

======================= ======== ======== ======== ======== ========
clamp                   -40 C    0 C      27 C     55 C     85 C
======================= ======== ======== ======== ======== ========
npn13G2, before         5.6383   5.6024   5.5844   5.5695   5.5568
Schottky with replica   5.6383   5.6024   5.5843   5.5692   5.5558
Schottky without        5.6380   5.6005   5.5784   5.5508   5.4977
======================= ======== ======== ======== ======== ========

Without the replica the leakage takes 0.03 mA off Ic1 at slow_hot and 0.11 mA at fast_hot. The
Schottky costs noise rather than capacitance: in the kit's model its substrate diode's series
resistance and a 10 kohm substrate leg load b1, and the flicker noise of the model's parasitic
pnp, driven by ngspice's gmin current, adds about 0.07 dB (it goes away at a gmin of 1e-15, but
signoff runs at the default). The capacitance alone costs about 0.03 dB at tt. Attempts on the NF
budget (2.45 dB worst, 1.65 dB at tt), noise and sparam benches, extracted:

============================== ======== ======== ==================
clamp units, Cin               NF tt    NF worst S11 worst
============================== ======== ======== ==================
npn Nx=5, 35 um (before)       1.597    2.33     -11.7
25, 35 um                      1.865    2.614    -9.44 (slow_hot)
20, 24 um                      1.750    2.450    -9.20 (fast_cold)
20, 28 um (kept)               1.775    2.489    -10.41
25, 28 um                      1.816    2.545    -10.28
============================== ======== ======== ==================

A smaller Cin lowers NF and helps S11 at slow_hot but costs S11 at the fast corners, so Cin alone
cannot meet both. One 20-unit device beats five of four units by 0.36 dB at tt (schematic). 15
units would leave only about 0.05 V to BVEBO. Both NF budget rows stay on signoff/pending.

With the Schottky, ic_input reads 5.41 to 5.91 mA and ic_input_sb 4.51 to 6.53 mA over 30 samples at
each corner (dc and dc_sb benches, extracted, scratch runs of the cell before the guard was added).
The 300-sample records of make mismatch and make mismatch-sb were not rerun with the Schottky
clamp; the figures of the section Bias reference are those of the npn clamp.

lna_ref. QB's collectors (cb) sit on xmb's drain, and xmb is a diode only through an hv nmos
switch (xmsw, gate on pdb) that carries only gate current, so QB keeps 0.50 V of Vce at slow_cold
and 0.42 V at slow_hot. In power-down xmsw opens and xmcb takes cb to gnd. The gate lines are
pulled up to pd rather than to vcc, because in power-down the pmos drains sit near gnd and pd is
at most 3.3 V (pdi reads 3.06 to 3.11 V with the guard tripped at 3.5 V). The start-up's kick is
pd NOR su, so it ends once su rises, and a 60 um long diode on su is then its only load: 0.20 to
0.54 uA at the corners' supply (schematic, a scratch copy of tran_sb with the devices' currents
probed), against 55 to 106 uA before. Every nmos is at least 0.6 um long and every pmos 0.5 um, and
every MOS line of lna_ref and lna_pd carries its drawn junction areas. The kit's model computes
junction areas from the finger geometry when as is 0, so the old lines did have junction
capacitance; the drawn values agree with Magic finger by finger.

After. The same figures from make signoff on the final design (esd bench, extracted, 3 us):

============================== ======= ========= ======== ========= ========
figure (V)                     tt      slow_cold slow_hot fast_cold fast_hot
============================== ======= ========= ======== ========= ========
Q1 Vce while conducting        1.11    1.08      1.13     1.09      1.15
Q2 Vce while conducting        2.96    2.97      3.00     2.92      2.94
QB Vce while conducting        1.84    1.94      1.75     1.91      1.77
QG Vce                         1.15    1.12      1.16     1.14      1.13
Q1 reverse Vbe                 0.88    0.92      0.86     0.89      0.83
largest Vcb (Q2)               3.14    3.19      3.19     3.06      3.06
largest MOS gate voltage       3.05    3.05      3.04     3.07      3.05
============================== ======= ========= ======== ========= ========

Q2's figure comes from the first nanoseconds of the positive discharge against gnd, where Cin's
charge drives Q1's base and Le and Lc both carry more than 1% of Ic1, partly as displacement
current, so it is an upper bound. Counting only the points where Q2's own Vbe is above 0.5 V
(scratch, schematic), Q2 stays at or below 1.20 V at four corners, but at fast_hot it carries 58 to
79 uA at 3.17 to 3.24 V for about 0.5 ns near 8 ns, while Cin's charge still holds Q1's base at
0.6 V and drains through Rfeed. QB's figure comes from the same edge in the self-biased mode, as
lna_ref powers down. Row esd_hbt_vce_on_max stays on signoff/pending with these figures. The other
esd rows, the supply sweep's rows and the tran records' rows are met at every corner (make signoff,
extracted), with one exception that no row catches: in the self-biased mode the sweep's
continuous record (sb_safe_vcc_v) finds a device outside its limits at 2.17 to 2.23 V, where the
guard lets go and lna_ref wakes (QB near 1.47 V for about 0.3 ns at the hot corners), between the
grid points that supply_out_points_sb counts. It stays on signoff/pending. make crossings, which
now runs the supply sweep too, was not rerun on this design; the
guard's thresholds at the crossings above come from scratch sweeps.

Failures met:

- **Guard too slow for the discharge.** The comparator alone tripped 20 to 50 ns after a 3 ns
  supply edge. Meanwhile Q1 conducted 31 mA at 1.02 V and Q2 held 2.07 V (self-biased, negative
  discharge against vcc, tt), and lna_ref's pd-gated devices saw 3.45 V. Attempts (esd bench, tt,
  schematic): a 4/4 um pmos capacitor from the comparator's output to vcc did nothing, since the
  output was pulled back within 10 ns; the RC trigger with tripb's capacitor still to vcc and a
  4 um xmgi tripped pdi by 6 ns, but lna_ref's start-up fired and held the mirror node at 1.0 V
  until 12 ns (Q1 1.9 mA, Q2 at 3.2 V); the kept version takes tripb's capacitor to gnd and
  widens xmgi to 16 um, so that it sinks lna_ref's output while lna_ref powers down.
- **Q2 at fast_hot in the positive discharge.** Near 8 ns Q2 carries 58 to 79 uA at 3.17 to
  3.24 V for about 0.5 ns, because Cin's charge holds Q1's base at 0.6 V and drains through Rfeed
  into a mirror node that the guard already holds near 0 V. The row esd_hbt_vce_on_max stays on
  signoff/pending with that figure. Not fixed.
- **Vbe loop of lna_ref ringing.** With the junction areas in place the old extracted cell rang at
  33 MHz at slow_hot (31 dB of loop gain, about -6 degrees of margin), and supply sensitivity read
  1.67%. Fix: R3 (2.76 kohm) under QG, for 17 to 19 dB of loop gain and 56 to 62 degrees of margin
  (extracted). A wider xmhd gave 44 degrees but 0.91% of supply sensitivity; R3 moved iout, so the
  output fingers went from 11 + 36 to 6 + 38 (1.034 mA at tt).
- **Kick too short.** Without the old 260 kohm pull-down on su, half of iout took 8 to 21 ns,
  because su coupled up at the release and ended the kick after 1 ns. Fix: the diode-connected
  sink on su and xmsq gated by k.
- **vcb sagging at high supply.** With a 4 um feed pmos the divider let vcb fall behind, and Q2
  became the limit at 2.50 to 2.62 V. Fix: an 8 um feed and 4 kohm legs.
- **Slow trip line.** tripb was first pulled down only through cb, whose high level is cas less a
  threshold: at slow_cold pdi rose slowly between 2.25 and 2.30 V and the hysteresis fell to 18 mV.
  Fix: a 150 um pull-up, a 20 um xmhn and 4 um cascodes.
- **Threshold drift.** A comparator gain of 8 left +0.7 mV/K at vcc (2.33 V cold, 2.41 V hot); 6.5
  gives 2.30 to 2.33 V.
- **False Schottky errors.** The kit's deck reads the hole of any closed ptap ring around a
  Schottky as the Schottky's own ring, so every HBT contact inside lna_core's ring failed Sdiod.b,
  d and e. Fix: a 1 um opening in the ring's bottom side, and one more contact on each long side of
  the Schottky's ring for LU.d1.
- **Fast supply ramps.** vcc ramped linearly from 0 through the 0.5 nH of supply wiring, pd low,
  rfin on 50 ohm and rfout into 50 ohm, Q-10 coils (scratch tran runs on the extracted cells,
  outside the benches). With a 10 ns ramp Q2 conducted at up to 1.94 V (host, fast_hot). With a
  100 ns ramp it conducted up to 3.4 mA at 1.64 V for about 15 ns (host, slow_hot), reached 1.88 V
  (host, slow_cold with 1.95 V) and conducted 0.1 to 4.4 mA at 1.45 to 1.64 V in the self-biased
  mode (tt, slow_hot, fast_hot, fast_hot with 1.65 V). Cause: Q1's base is ready within the ramp,
  while vcb rises on Ccb through lna_pd's divider in about 30 ns; once vcb passes a Vbe, Q2
  conducts with c1 near gnd and its collector at vcc. Ramps of 1 us and 10 us held Q1 and Q2
  within 1.26 V while they conducted, in both modes at the five corners and at fast_hot with
  1.65 V and slow_cold with 1.95 V, and 1 ms ramps held 1.06 V in the self-biased mode. No bench
  showed it: every bench starts from an operating point or a settled power-down, and the supply
  bench ramps in 1 us. Not fixed in the circuit; the README's vcc row asks for a rise from 0 to
  1.65 V of 1 us or longer.
- **Slow pd edges in the self-biased mode.** fraku_sb from its power-down operating point, pd driven
  through 100 ohm with linear edges, released, asserted after 1.5 us and released again (scratch
  tran runs on the extracted cells). With 30 ns edges QB conducted up to 164 uA (85 uA in operation)
  at up to 1.71 V for about 1.5 ns on the release at fast_cold, and reached 1.64 V at slow_cold with
  1.95 V. With edges of 100 ns to 1 us the largest Vce while conducting read 1.62 to 1.87 V, and a 1
  us assertion at slow_hot had Q2 conduct up to 4.1 mA at 1.54 V for 155 ns. Cause: lna_ref's gate
  lines are pulled up to its pd line (pdi) itself, so on a slow release pgp and pgv follow pdi down
  and turn the pmos mirrors on hard before the inverter hands the lines to the loops; xmb lifts cb
  while QB conducts, and the start-up's kick does not fire (k stays near 0.1 V). With 10 ns edges
  every HBT stayed within 1.14 V while it conducted, at the five corners, at fast_hot with 1.65 V,
  at slow_cold with 1.95 V and at the two corners with the other passive extreme; the host mode,
  with the reference switched with pd, held with 1 us edges. tran_sb drives pd with 100 ps edges, so
  no bench showed it. Not fixed in the circuit; the README's pd row and its ratings ask for edges of
  10 ns or less in the self-biased mode.
- **Record of a renamed body.** Moving the blocks into fraku_lna left the model bench and noise_sb
  looking for the coils in fraku, and both failed at every corner until the input network was
  looked for in fraku_lna.

Bias reference
--------------

lna_ref gives fraku a second mode that needs no reference from the host. Its output iout drives
the mirror node iref, where the host's 1.1 mA goes in the host mode, so Ic1 in this mode is the
mirror's own ratio times iout.

This section describes the first cut of lna_ref and its runs. The breakdown work changed QB's
release, the start-up, the gate lengths and the output fingers (6 + 38), and added R3 under QG;
section Breakdown in every state gives those changes and their figures.

Core
~~~~

Two loops share nothing but the supply. The Delta-Vbe loop forces equal currents in QA (eight
npn13G2 of Nx=1, diode-connected) and QB (eight of Nx=8 over R1) with a 1:1 pmos mirror, so
about 100 uA flows in each branch at 27 C. The Vbe/R loop holds QG's base-emitter voltage across
R2 (4.4 kohm). QG pulls its collector g down as its base rises, which turns down xmh and the pgv
mirror that feeds R2, so that loop's feedback is negative. Its gain stays near 10 because g is
loaded by the diode xmhd. A loop that fed QG's collector straight into the pgv diode would have a
positive gain of Vbe/Vt, about 30, and latch.

The output sums 11 pmos fingers on the PTAT line and 36 on the Vbe line. We found the ratio from
two runs at tt with one finger each (schematic, 27% PTAT current at 27 C), which put iout within
0.6% from -40 to 85 C. Both terms scale as 1/R of rppd, so iout follows the resistor corners:
-8.6% at the slow corners and +10.1% at the fast ones against tt (schematic, nominal).

The low supply sets the topology. At slow_cold vcc is 1.65 V, a thick-oxide pmos needs about 1.2 V
of Vsg, and an npn13G2 has 0.95 V of Vbe. Neither a Vbe-referenced loop with a follower (two Vbe
stacked) nor a Brokaw cell (1.2 V at the bases) fits, and QB's collector already sits 0.55 V below
its base there. The HBT card lets that pass with under a nanoampere of base-collector current.

Accuracy
~~~~~~~~

The kit draws each npn13G2 instance's area on its own with 10% sigma, whatever its Nx. Eight
instances a side hold the pair's ratio to 5% and Delta-Vbe (54 mV) to 1.3 mV sigma, about 2.4% of
the PTAT share and 0.65% of iout. The pmos mirrors are sized from the kit's 4.5 mV um Vth
mismatch. The ref_iout bench over 30 samples at each corner gave 0.93% to 1.09% sigma of iout
(schematic). Over 1.65 to 1.95 V iout moves at most 0.33% (schematic).

The row's window on lna_ref alone, 0.896 to 1.202 mA, is what the host mode's Ic1 per iref of 4.91
to 5.49 (5.40 to 6.04 mA at 1.1 mA, 30 samples at each corner, make signoff before lna_ref) leaves
inside 4.4 to 6.6 mA. iout's nominal of 1.04 mA at tt puts the slow corners about 6% above the
lower edge and the fast ones about 3% under the upper edge, with 30 samples (schematic). On
fraku_sb the same centring gave Ic1 from 4.54 to 6.27 mA over 30 samples at each corner
(schematic).

Start-up and wake-up
~~~~~~~~~~~~~~~~~~~~

In power-down both gate lines are pulled to vcc, QA, QB and QG's bases to gnd, and su and k to
gnd, so no branch carries current (50 pA at tt, 1.5 nA at fast_hot, schematic). On release k
rises through xmk1 and the kick transistors pull pgp and pgv down. Once the PTAT loop runs, xmsus
lifts su and xmk3 takes k back down. The same kick starts the loops after power-up with pd low.

- First cut without a kick. An injection of current into QA's base started the PTAT loop, but the
  pgv line (1.4 pF of gates) was discharged by xmh alone. Half of iout arrived 32 ns after the
  release (lna_ref alone, tt, schematic).
- Kick sizes. With xmk1 at 1 um and kicks of 2 and 4 um, half of iout came 3.04 ns after the
  release at slow_hot, over the project's 3 ns, and iout overshot to 4.2 mA at fast_cold. A stronger
  pgp kick (4 um) lifts su sooner and so ends the kick sooner: 2.56 ns at slow_hot and a 2.15 mA
  peak at fast_cold (schematic).
- A second sense on pgv killed the start. With a slice of pgv also lifting su, the kick stopped
  before the PTAT loop ran, and a 1 V step on pgp, coupled through QB's collector-base capacitance,
  drove QA's base to -0.4 V. iout settled near 50 uA (fast_cold, scratch run). The sense stays on
  pgp alone, where it proves that the PTAT loop carries current.

Wake-up of the LNA
~~~~~~~~~~~~~~~~~~

The first tran_sb run met every row but one: Q1's Vce reached 1.447 V at fast_cold (schematic). The
reference was not the cause. It gave the mirror node in 2 ns, but Q1's base charges through the
10 kohm Rfeed with about 15 ns, so Q1 conducted only 22 ns after the release, while vcb rose through
Rcb. With Q1 off, c1 floats up to vcb less Q2's Vbe at leakage current, only 0.3 V at -40 C.

The host-mode tran bench had not shown it because its power-down lasts 100 ns. From the operating
point of a long power-down the host mode reached 1.392 V at fast_cold (scratch copy of the tran
deck of the make signoff before lna_ref, extracted), against 1.248 V after 100 ns.

Three attempts, each a tran_sb run at the five corners (schematic):

1. Ccb from 3.9 to 6.2 pF, to slow vcb: 1.426 V at fast_cold.
2. Rcb from 5 to 10 kohm: 1.422 V. vcb starts from the clamp's 1.52 V, so a slower rise only delays
   the same peak.
3. A 480 kohm bleed from c1 to gnd in lna_core (rhigh, about 2 uA). Q2 then carries the bleed while
   Q1 waits, and its Vbe stays near 0.75 V. Q1's record falls to 1.09 V at fast_cold and 1.15 V at
   fast_hot, Q2's peak is 1.23 V, and power-down current rises by about 2 uA. A 200 kohm bleed gave
   1.08 V but 7.9 uA of power-down current at fast_hot. The bleed is drawn in lna_core as four
   37 um segments, and the cell's outline is unchanged.

Operating point
~~~~~~~~~~~~~~~

Over 30 samples at each corner, 1 to 6 runs of 150 found no operating point at slow_cold (a
singular matrix in the rppd's internal nodes, then a failed step in QA's self-heating), and 3 at
fast_hot stopped with "timestep too small" during the kick. The fixes are in the benches:

- ref_iout starts in power-down and reaches its operating point through its own start-up, with
  Gear integration. It runs 240 ns and reads iout after 80 ns.
- dc_sb and noise_sb set ``.nodeset v(xdut.xref.k)=0`` (the kick is off once the reference runs).
  A dc_sb run started in power-down instead took about a minute a sample, too long for 30 samples
  at five corners.

Results
~~~~~~~

From make signoff, extracted, with lna_ref drawn:

=================================================  ========  =========  ========  =========  ========
figure                                             tt        slow_cold  slow_hot  fast_cold  fast_hot
=================================================  ========  =========  ========  =========  ========
lna_ref's iout into 0.87 V (mA)                    1.036     0.954      0.937     1.147      1.126
iout sigma, 30 samples (%)                         1.37      1.43       1.78      1.39       1.85
half of iout after pd's release (ns)               1.61      2.07       2.61      1.04       1.32
fraku_sb Ic1, no mismatch (mA)                     5.25      4.81       4.70      5.89       5.85
fraku_sb Ic1 wake-up time (ns)                     66        88         68        72         57
host mode Ic1 wake-up time (ns)                    76        77         59        72         56
=================================================  ========  =========  ========  =========  ========

Over 30 samples at each corner Ic1 in the self-biased mode spans 4.54 to 6.19 mA, the supply power
10.1 to 14.9 mW and NF at most 2.40 dB (slow_hot, where iout is 9% under tt). Against the host mode
at the same Ic1 the NF differs by at most 0.0002 dB: the reference's noise reaches Q1's base
through Cx and the 10 kohm Rfeed. The power-down current is at most 5.69 uA (fast_hot), of which
the bleed is about 2 uA and lna_ref 1.5 nA. The start-up fault no_startup leaves the gain at -33.3
to -31.9 dB and is caught by main_sb.

make mismatch-sb, 300 samples of dc_sb (extracted):

=========  ===============  ============  ==============
corner     Ic1 (mA)         sigma (mA)    margin to row
=========  ===============  ============  ==============
fast_hot   5.420 to 6.283   0.151         4.8% under 6.6
slow_hot   4.445 to 4.971   0.098         1.0% over 4.4
=========  ===============  ============  ==============

The low end is the tighter one, because the extracted QA is a single device (below) and its draw
widens iout's spread to about 1.8% sigma at slow_hot. Raising iout by 1% would leave 2% at slow_hot
but bring lna_ref's own row within 1% of its upper edge at fast_cold, so the nominal stays.

Drawn cell and extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

layout/lna_ref.py draws the PTAT pair as one row of QA and QB instances in the order ABBA four
times, the twelve rppd segments in one array beside QG, and the pmos in one nwell with the matched
pairs side by side. The cell is 221 x 34 um (7,547 um2). The start-up is one block of the script, so
the planted fault no_startup removes it from the schematic and the layout together.

signoff's extraction writes QA's eight instances, which share all three nets, as one npn13G2 of
nx=8, while QB's eight keep their own devices. The kit draws area mismatch once an instance, so on
the extracted cell QA loses its averaging and iout reads 1.37% sigma at tt and 1.85% at fast_hot
against 1.03% and 1.08% on the schematic (30 samples, ref_iout). No row bounds the sigma, and the
extracted spread is the wider one, so every row judged on it is pessimistic. The schematic run
stands for the reference's own mismatch. The extracted iout is 0.5% (tt) to 1.4% (slow_hot) under the
schematic's, from the drawn junction areas and the split fingers.

Design failures
---------------

- **Damped cascode base bypass.** A 65 ohm rppd in series with the cascode base bypass, meant for
  stability, put its own noise and Q2's base at the cascode node. NFmin at the core rose from 0.66 to
  1.27 dB and the collector output resistance fell to about 200 ohm. Fix: the bypass is a plain 2 pF
  cap_cmim, and stability is held elsewhere.
- **Tank detuned by wire loads.** The 10 fF wire loads on col and rfout moved the gain peak from 11.7 to
  11.2 GHz, and S21 fell to 14.8 dB at 12.75 GHz at tt. Fix: Lc and the tap were tuned again on the full
  circuit, from 0.9 nH to 0.75 nH.
- **Mid-band gain short.** With Lc = 0.9 nH the best tap gave 17.3 dB at 11.7 GHz. A larger Lc with a
  smaller tap lost gain at the band edges. Fix: the 0.75 nH tank with a tap of 0.19 and 0.22 pF gives
  17.7 dB.
- **Supply resonance.** With 0.5 nH of supply wiring and an undamped 3.8 pF decoupling capacitor, K fell
  to 1.00 near 4 GHz at fast_cold with Q-30 coils. A 2 ohm damping resistor fixed K but cost 1.1 dB of
  S21, because the tank current flows through it. Fix: 9.7 pF with 0.6 ohm of rsil. K is at least 1.50.
- **Supply resonance through the input pad.** With lna_pad on rfin, the vcc resonance near 2.3 GHz
  reached rfin through diodevdd_2kv, and K fell to -1091 (fast_cold). Fix: a 15 ohm and 8 pF leg from
  vcc to gnd in lna_load (see Supply damping).
- **No decoupling in the load.** Without the decoupling capacitor, 0.5 nH in the vcc feed detunes the
  tank and S21 at tt falls to 12.7 dB (scratch copy of the sparam deck at tt with xcdec removed), against
  16.7 dB with it.
- **Qref on wake-up.** Without the cap across Rref, Qref's base lagged the mirror node on release of pd,
  and Qref's Vce reached 2.3 V at fast_cold (scratch run of the bias block). Fix: 0.29 pF across Rref.
  The tran bench now shows at most 1.04 V (slow_cold).
- **Q1 above breakdown in power-down.** See the power-down section. Fix: the cascode base is cut from
  vcc and clamped near 2 Vbe in power-down, and rises slowly on wake-up.
- **Cascode base too fast on wake-up.** With the clamp but the first cut's 2 kohm and 2 pF, vcb rose
  in 4 ns on release while Q1 still carried microamps, and Q1 reached 1.38 V at fast_hot. Fix: Rcb
  5 kohm and Ccb 3.9 pF.
- **Tank detuned by extraction.** The extracted core put 40 fF on col, and S21 fell to 12.3 dB at
  slow_hot. Fix: the tank was tuned again on the extracted netlist.
- **Output stability on the extracted core.** The 11 fF from col to c1 across Q2 took K to 0.75 at
  40 GHz (fast_hot, Q-30 coils). Fix: 100 ohm in the tap's shunt arm.
- **S11 at fast_cold on the bare schematic.** Taking the estimated wire loads out of the core took S11
  at fast_cold to -9.2 dB on the schematic. The extracted core puts 57 fF back on b1, and S11 is
  -10.9 dB there.
- **Fit points at negative resistance.** Under the coil_loss fault the emitter coil has 110 ohm of
  loss and Zopt at the core input moved to 23.6 + j93.4 ohm. The outer fit points at 0.6 abs(Zopt)
  then reached negative resistance, and the model bench stopped with an error at every corner, which
  signoff's faults check does not count as a catch. Fix: both radii shrink together when needed, so
  that every point keeps a quarter of Re(Zopt). The design's own points are unchanged.
- **S22 of the single tapped tank.** S22 was -3.9 dB at fast_cold, because a tank whose conductance
  the Q-10 coil sets matches only near its centre. Fix: Q2 in fewer emitters for gain, then the
  double-tuned output (see the output network).
- **Tee output.** C1 and C2 in series with Lo between them gave at best 11.8 dB of worst S21 with S22
  at -7.0 dB in the tuning search. Fix: the shunt resonator at rfout.
- **Usable IP1dB short of -25 dBm.** Q2's Vce leaves 0.4 V first, because it idles at Vbe plus
  Ib2 Rcb and swings 10 to 17 times the EMF. Three attempts (Rcb 8 and 10 kohm, a shunt on the tank)
  did not meet the row at every corner (see Linearity), and the retune for the pad took about 1 dB
  more (-29.1 dBm at fast_hot). Not fixed; open in signoff/pending.
- **Input match detuned by the pad.** With lna_pad's 96 fF on rfin and the old coils, S11 read
  -8.3 dB at fast_cold. Fix: Lb 0.9 nH and Le 0.12 nH (see Input match with the pad).
- **Q1's base driven below its emitter by a discharge.** Cin passes a negative step at rfin to b1,
  7.7 V below e1 without a clamp. Fix: the secondary clamp in lna_core (see Discharge protection).
- **S22 at two crossings.** With the pad, S22 reads -7.74 dB at fast_wcs_cold and -7.95 dB at
  fast_wcs_hot. Not fixed; open in signoff/pending (see Corner crossings).
- **Q1 above 1.4 V on wake-up from a long power-down.** With Q1 still off, c1 followed vcb up and
  Q1 reached 1.447 V at fast_cold in the self-biased mode and 1.392 V in the host mode. Fix: a
  480 kohm bleed from c1 to gnd in lna_core (see Bias reference, three attempts).
- **Reference too slow to wake.** Without a kick on the gate lines, half of iout came 32 ns after
  pd's release. Fix: the kick start-up, 2.6 ns at slow_hot.
- **Start-up killed by its own sense.** A second sense on pgv ended the kick before the PTAT loop ran,
  and QB's collector-base capacitance drove QA's base negative. Fix: the sense stays on pgp.
- **Emitter resistor for the wrong Le.** Qref's emitter resistor was first sized for a 0.1 nH Le while Le
  became 0.15 nH, and Ic1 read 5.417 mA (-1.5%) at tt. Fix: 5.5 ohm, and Ic1 reads 5.520 mA.

Layout failures
---------------

- **Via arrays.** Via1 to Via4 arrays larger than 3 x 3 need 0.29 um spacing (V1.b1 to V4.b1, up to
  2,300 markers each). The via helper widens the spacing for such arrays.
- **TopVia1 enclosure.** The vcb TopMetal1 strap ended 0.17 um past the first TopVia1 (TV1.d). The strap
  was extended.
- **cmim plate inset.** The cmim PCell insets its TopMetal1 plate by an amount that depends on size
  (0.07 um at 14 um, 0.4 um at 26 um, 0.3 um at 51 um). A link drawn to the plate's edge fell short,
  which gave TM1.b and an LVS mismatch with Cx's top plate off iref. Links now overlap the plate by
  1 um or more.
- **Gaps at the ring corners.** Abutting ptap1 tiles left 0.2 um gaps in Metal1, which our own
  wide-space check flagged (M1.e) and the kit's deck did not. Metal1 now runs along each side of the
  ring.
- **Largest MIM.** The 80 x 80 um decoupling capacitor of lna_load's schematic failed MIM.g (at most
  5,625 um2). Fix: two 80 x 40 um halves, in the schematic and the layout alike.
- **Slit rule on TopMetal1.** A vcc TopMetal1 sheet wider than 30 um that left the MIMs failed
  Slt.c.TM1. Fix: the sheet stays over the two halves, with only their 1.2 um gap bare.
- **Fault builds racing in the kit's PCell library.** The library writes each PCell's preprocessed
  code to one fixed name in the temporary folder and deletes it after loading. signoff builds the
  fault copies at the same time, and in one make signoff the rref_equal_rfeed copy's ``make gds``
  stopped with FileNotFoundError for that file, which signoff's faults check counts as no catch. Fix:
  make gds gives its scripts a temporary folder inside the checkout (build/gds/tmp).
- **Open pmos drains in lna_ref.** The first LVS of lna_ref found the drains of xma, xmpu and xme
  open, because their Metal4 risers had no Via3 onto the Metal3 drain plates. The riser helper now
  places the cuts.
- **Blank layout plot.** A headless LayoutView has no viewport to zoom, and the last argument of
  save_image_with_options is monochrome. layout/plot.py passes the cell's box and asks for colour.
- **Thick oxide of neighbouring nmos.** In lna_pd the ThickGateOx areas of xmcl and xmpd, as each
  PCell draws them, were 0.66 um apart and failed TGO.e (0.86 um). One ThickGateOx box now covers
  both devices.
- **HBT diffusion read as a tie.** The pSD-covered Activ of an npn13G2 holds no contact, yet both
  rules.py and the kit's LU.b take it for a substrate tie. With a single ptap beside xmpd, rules.py
  read 4.1 um in lna_pd while the collector contact of qd1 was 19.5 um from the nearest contacted
  tie. A second ptap now stands between qd1 and qd2, and every N+ area is within 7.0 um of a
  contacted tie. By the same measure lna_core's N+ is within 11.0 um of its ring.

Bench and measurement traps
---------------------------

- ngspice's wrs2p writes nothing unless a vector Rbase exists in the current plot, so the decks set
  ``let Rbase = 50`` after the .sp analysis.
- The transient tone modulates Ic1 by more than 1%, so the wake time is read before the tone starts.
- ngspice's .sp needs two ports ("Only one RF Port is found"), so the one-port S22 bench of
  lna_load drives rfout from 1 V behind 50 ohm in an ac analysis and takes 2 v(rfout) - 1.
- In the tuning search the operating point of one tune at slow_hot (Lc 0.67392717 nH) failed after
  gmin and source stepping, and the same tune rounded to 0.674 nH solved. signoff voids a run on any
  such error, so CI would show it.
- The IM3 products lie 60 to 70 dB under the tones. At the default reltol the Newton error moved them
  by 3 dB; the linearity deck runs at reltol 1e-4 and a fixed 2 ps step, which agree with 1 ps and
  0.5 ps steps within 0.05 dB, and the cubic case deck at 1e-6.
- In a deck, a later .param of the same name wins, so make bias-range's corners set iref_ma after
  benches/active.spice's default of 1.1.
- The power-down current is read clear of the release edge, where the gate drive couples into vcc.
- A 20 ns power-down pulse left Cin still discharging through Rfeed, and Ic1 read 1.2 uA at slow_hot.
  The pulse is now 100 ns, and Ic1 reads 0.04 uA.
- After each noise analysis ngspice names the spectrum plot with a counter that the operating points
  before it also advance, so noise_sb finds it with ``setplot previous``, the plot before the
  integrated one.
- A row with samples takes them at tt alone unless it names its corners, so iout_window and
  ic_input_sb list all five.
- A figure that meets a lone max only by being negative fails, so nf_sb_penalty is the largest
  magnitude of the NF difference, and a figure far under its unit (1e-4 dB) needs the bench's
  as_printed.
- The start-up fault leaves Ic1 at 0.7 nA, where no wake time can be read. tran_sb_post then prints
  the gain, the power-down current and the Vce peaks and leaves the wake figures out, because a bench
  that stops with an error does not count as a caught fault.
