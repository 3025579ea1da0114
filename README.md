# fraku

fraku is a Ku-band (10.7 to 12.75 GHz) low-noise amplifier IP for the first stage of a satellite LNB receiver on IHP SG13G2. It is a cascode of two npn13G2 HBTs with inductive emitter degeneration, a 1:5 mirrored bias, a double-tuned output (the collector tank coupled by a cap_cmim tap to a shunt resonator at rfout), rfin's bond pad with the kit's 2 kV ESD diodes designed into the input match, a thick-oxide power-down switch that also splits, cuts and clamps the cascode base, a supply guard that holds every HBT inside its breakdown limits up to 3.5 V of supply, and an on-chip bias reference for a second mode. It drives the 50 ohm input of an image-reject mixer.

fraku runs in one of two modes. In the host-reference mode (top level `fraku`) the host feeds 1.1 mA into iref, and every row of the specification judges this mode. In the self-biased mode (top level `fraku_sb`, ports rfin, rfout, vcc, pd and gnd) the drawn reference lna_ref drives iref on the chip, so the LNA runs from vcc, gnd and pd alone. The project's own rows judge that mode at every corner.

We use power-constrained simultaneous noise and input match. The input device is 40 emitters (eight npn13G2 of Nx=5), which puts Re(Zopt) at 51 ohm at 5.5 mA and 11.7 GHz. A 0.12 nH emitter coil then sets Re(Zin) a little under 50 ohm, and a 0.9 nH base coil, which with the pad's 96 fF forms an L-section, tunes out the reactance of both Zin and Zopt and steps the resistance up to the feed. A single 10-emitter device would need about 2 nH of base coil, whose Q-10 loss alone costs about 1 dB.

## Block diagram

```
  vcc ----------+-------------------+-----------[Lc 1.03n]--+
                |                   |                       |
            +-------+         +-----------+   col     +-----------+
  rfin ---->|lna_pad|--[Lb]-->| lna_core  |---------->| lna_load  |--+--> rfout (50 ohm)
            | ESD   |  0.9n in| Q1, Q2,   |           | C1 C2     |  |
            +-------+         | Qref bias |           | decoupling| [Lo 0.34n]
                |             +-----------+           +-----------+  |
               gnd              | e1  |iref  ^ vcb                  gnd
                           [Le 0.12n] |      |
                                |     |   +--------+
                               gnd    +---| lna_pd |<------------------- pd
                                      |   +--------+
  iref (host, 1.1 mA) ----------------+
       or lna_ref's iout (fraku_sb) --+
```

The coils (Lb, Le, Lc, Lo) are lumped models with Q of 10 at 11.7 GHz in fraku.spice, outside every
drawn cell. lna_core holds the input stage (Q1 as eight npn13G2 of Nx=5, Q2 as four) and its bias,
and is drawn (layout/lna_core.py). lna_load holds the tap C1 from col to rfout, C2 from rfout to gnd
and the local decoupling, and is drawn (layout/lna_load.py). C1 couples the collector tank to the
resonator of Lo and C2 at rfout, which gives the output a second-order match across the band. lna_pd
holds the mirror switch, the cascode base divider, which puts vcb one Vbe above half of vcc so that
Q1 and Q2 share the supply, the cascode base clamp for power-down and a supply guard. The guard, a
Delta-Vbe comparator on a divider of vcc with an RC trigger for fast edges, holds Q1 off and powers
lna_ref down while vcc is above about 2.3 V, so that no HBT leaves its breakdown limits when a
discharge or the host lifts vcc up to 3.5 V. lna_pd is drawn (layout/lna_pd.py). lna_pad holds
rfin's 50 um TopMetal2 bond pad with diodevss_2kv to gnd and diodevdd_2kv to vcc, and is drawn
(layout/lna_pad.py). A secondary clamp in lna_core (a 20-unit Schottky, schottky_nbl1, from gnd to
Q1's base, with a 4-unit replica on Qref's base that cancels its leakage) keeps a negative
discharge within 1.0 V of reverse Vbe on Q1, and a 15 ohm, 8 pF leg in lna_load damps the supply
resonance that the pad's diode to vcc would otherwise couple into rfin. lna_ref sums a PTAT current
(eight npn13G2 of Nx=1 against eight of Nx=8) and a Vbe/R current in thick-oxide pmos mirrors, for
1.03 mA at tt that moves 0.6% from -40 to 85 C. Its kick start-up lets go once the loops run (under
1 uA then), and in power-down every branch is cut and QB's collectors are switched to gnd; it is
drawn (layout/lna_ref.py).

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input from the 50 ohm feed: a bond pad with 2 kV ESD diodes to gnd and vcc, DC-blocked on chip. Its DC level is set by the diodes' leakage or by the host's feed (the benches hold it at 0 V, where the pad is largest, 93 to 99 fF). A positive discharge leaves through the host's supply clamp between vcc and gnd |
| rfout | output | RF output into 50 ohm, at DC ground through Lo (0.34 nH, about 2.5 ohm), so the mixer input must not carry a DC bias of its own |
| vcc | supply | 1.65 to 1.95 V; at most 0.5 nH of wiring to the host's decoupling, since the tank current returns through the local 9.7 pF. It must rise from 0 to 1.65 V in 1 us or longer, because a faster ramp drives Q2 past 1.4 V while it conducts |
| gnd | supply | ground and substrate |
| iref | input | host-reference mode (`fraku`): 1.1 mA (Ic1/5) from vcc, switched off with pd; the node sits at 0.79 to 0.95 V, at least 0.70 V below vcc. Self-biased mode (`fraku_sb`): no port, lna_ref drives the node on the chip |
| pd | input | power-down, active high, CMOS levels 0 and vcc. It drives only nmos gates and, through 10 kohm, the reference's power-down line, so while the supply guard holds the part off (vcc above about 2.3 V) the pin's driver must take about 0.3 mA. In the self-biased mode its edges must take 10 ns or less, because slower edges drive lna_ref's QB past 1.4 V while it conducts |

The drawn core lna_core has the ports in, e1, col, iref, vcb and gnd, the drawn load lna_load
the ports col, rfout, vcc and gnd, the drawn switch lna_pd the ports pd, iref, vcb, vcc, gnd and pdi (the reference's power-down line), and
the drawn pad lna_pad the ports rfin, vcc and gnd, and the drawn reference lna_ref the ports vcc, gnd,
pd and iout. The external coils are Lb 0.9 nH from rfin to in,
Le from e1 to gnd, Lc 1.03 nH from vcc to col and Lo 0.34 nH from rfout to gnd, each with Q 10 in the
benches. The core's emitter strap adds at most 16.6 pH to e1 (printed by `make gds`), so the
external emitter coil is 0.103 nH for the 0.12 nH that the benches simulate as Le.

## Absolute maximum ratings

The rows of signoff/fraku.toml hold every device to the limits of the kit's SG13G2 Process
Specification, and the supply guard keeps them there while vcc is above its range with pd low:

| Limit | Value | Source | Rows |
|---|---|---|---|
| npn13G2 Vce while it conducts | 1.4 V | BVCEO minimum, section 3.1 | esd_hbt_vce_on_max, supply_out_points_host, supply_out_points_sb |
| npn13G2 Vce in operation, power-down and on both pd edges (pd edges of 10 ns or less in the self-biased mode), conducting or not | 1.4 V | BVCEO minimum, section 3.1 | tran_hbt_vce_max, tran_sb_hbt_vce_max and the Vce rows of each mode |
| npn13G2 Vcb | 3.8 V | BVCBO minimum, section 3.1 | esd_hbt_vcb_max, tran_hbt_vcb_max, tran_sb_hbt_vcb_max, the supply sweep |
| npn13G2 reverse Vbe | 1.0 V | BVEBO minimum, section 3.1 | q1_reverse_vbe, esd_hbt_reverse_vbe_max, tran_hbt_reverse_vbe_max, tran_sb_hbt_reverse_vbe_max, the supply sweep |
| Thick-oxide MOS gate voltage (larger of Vgs and Vgd), nmos at least 0.6 um and pmos at least 0.5 um long | 3.3 V | sections 2.4 and 2.5 | esd_mos_gate_max |
| vcc with pd low | 3.5 V | the host's stated clamp at 1.33 A (2.2 V holding, 1 ohm) | the supply sweep, 1.95 to 3.5 V |
| Discharge into rfin | 2 kV human-body model, both signs, against gnd and against vcc | the host's supply clamp as stated | the esd rows |

Operation is specified for vcc from 1.65 to 1.95 V. Above about 2.3 V the guard holds Q1 off and
lna_ref powered down, and it lets go again above 1.95 V at every corner (row
supply_guard_release).

## Results

Every figure below is from `make signoff` (`signoff run` on signoff/fraku.toml, signoff/lna_core.toml,
signoff/lna_load.toml, signoff/lna_pad.toml, signoff/lna_pd.toml and signoff/lna_ref.toml), with
lna_core, lna_load, lna_pd, lna_pad and lna_ref as their extracted layouts (capacitance only), which is what "extracted" means
here. lna_pad's extracted netlist is Magic's capacitance of its GDS with the schematic's two ESD
diodes put back (`make gds`), because Magic cannot extract the kit's ESD devices. The model rows
compare the noise-parameter model with .noise runs of the same netlists. doc/datasheet.rst gives
every figure at every corner, with the noise parameters, NF circles, the gain ripple, the discharge
figures, the Touchstone views, the bias range and the gain against temperature.

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| NF, 10.7 to 12.75 GHz | at most 3.5 dB | 2.51 dB | slow_hot | extracted |
| NF at tt (stretch) | at most 2.5 dB | 1.79 dB | tt | extracted |
| NF budget with the Schottky clamp (own rows nf_budget, nf_budget_tt, **open**) | at most 2.45 dB, 1.65 dB at tt | 2.51 dB, 1.79 dB | slow_hot, tt | extracted |
| NF at 11.7 GHz, lna_core alone with coils and the output network (own row of lna_core.toml) | at most 3.5 dB | 2.02 dB | slow_hot | extracted |
| S11, 10.7 to 12.75 GHz | at most -8 dB | -10.5 dB | fast_cold | extracted |
| S11 (stretch) | at most -10 dB | -10.5 dB | fast_cold | extracted |
| S21 into 50 ohm | at least 12 dB | 15.95 dB | slow_hot | extracted |
| S22, 10.7 to 12.75 GHz (own row) | at most -8 dB | -9.3 dB | slow_cold | extracted |
| S22 at 11.7 GHz, lna_load alone with Lc, Lo and the core's output typed in (own row of lna_load.toml) | at most -8 dB | -9.4 dB | slow_cold | extracted |
| Rollett K, 0.1 to 40 GHz, Q 10 and 30 | above 1 | 2.08 | fast_cold, Q 30 | extracted |
| abs(delta), 0.1 to 40 GHz, Q 10 and 30 | below 1 | 0.964 | fast_cold, Q 30 | extracted |
| Supply power with the bias branch | at most 22 mW | 12.1 mW | tt | extracted |
| Ic1 over 30 mismatch samples at each of the five corners | 4.4 to 6.6 mA | 5.86 mA (least 5.41 mA) | fast_cold, sample 24 | extracted |
| Largest HBT Vce, active | at most 1.4 V | 1.06 V | fast_hot | extracted |
| 11.7 GHz gain in transient after power-down (main_tt) | at least 12 dB | 19.4 dB | tt | extracted |
| 11.7 GHz gain in transient after power-down (main) | at least 12 dB | 17.3 dB | slow_hot | extracted |
| Qref Vce on wake-up (own row) | at most 1.4 V | 1.14 V | fast_cold | extracted |
| Q1 Vce on wake-up while conducting (own row) | at most 1.4 V | 0.94 V | fast_cold | extracted |
| Q1 Vce over the whole tran record (own row) | at most 1.4 V | 1.00 V | fast_cold | extracted |
| Q2 Vce over the whole tran record (own row) | at most 1.4 V | 1.21 V | fast_hot | extracted |
| Every HBT of every cell over the tran record, Vce conducting or not, Vcb, reverse Vbe (own rows tran_hbt_*) | at most 1.4, 3.8, 1.0 V | 1.21, 0.84, 0.08 V | fast_hot, fast_cold | extracted |
| Usable IP1dB at 11.7 GHz, the lower of the 1 dB point and the level where an HBT's Vce leaves 0.4 to 1.4 V (own row, **open**) | at least -25 dBm | -29.9 dBm | fast_cold | extracted |
| IIP3, two tones at 11.65 and 11.75 GHz (own row) | at least -15 dBm | -4.0 dBm | fast_cold | extracted |
| Supply current in power-down, reference off (own row) | at most 10 uA | 5.85 uA | fast_hot | extracted |
| S21 in power-down, 10.7 to 12.75 GHz (own row) | at most -25 dB | -32.1 dB | fast_cold | extracted |
| Power-down operating point against a 2 us transient: vcb, iref node, Ic1 (own rows) | at most 10 mV, 100 uV, 10 nA | 0.40 mV, 0.009 uV, 0.016 nA | slow_cold | extracted |
| Q1 reverse Vbe under a 2 kV human-body-model discharge into rfin, both pin pairs and signs, both modes (own row) | at most 1.0 V | 0.92 V | slow_cold | extracted |
| Any HBT's Vce while it conducts in that discharge (esd_hbt_vce_on_max, **open**) | at most 1.4 V | 3.00 V (Q2, at the positive edge against gnd) | slow_hot | extracted |
| Any HBT's Vcb, any HBT's reverse Vbe in that discharge (esd_hbt_vcb_max, esd_hbt_reverse_vbe_max) | at most 3.8 V, 1.0 V | 3.19 V, 0.92 V | slow_cold | extracted |
| Any MOS's gate voltage in that discharge (esd_mos_gate_max) | at most 3.3 V | 3.07 V | fast_cold | extracted |
| iref node in power-down with the full 1.1 mA flowing, lna_pd alone (own row of lna_pd.toml) | at most 0.3 V | 0.209 V | slow_hot | extracted |
| lna_pad's capacitance at 11.7 GHz, rfin at 0 V, lna_pad alone (own row of lna_pad.toml) | at most 100 fF | 99.2 fF | slow_hot | extracted |
| LU.b tie distance, own script (own rows) | at most 20 um | lna_core 2.1 um, lna_load 0 um (no N+), lna_pd 13.0 um, lna_pad 1.6 um, lna_ref 11.7 um, 0 violations | | drawn GDS |
| Space beside wide lines, own script (own rows) | 0 violations | 0 in all five cells | | drawn GDS |
| DRC, LVS of lna_core, lna_load, lna_pd, lna_pad and lna_ref (their configurations, SIGNOFF PASS) | 0 errors, match | 0, match | | drawn GDS |
| NF of the model against the transistors, 50 ohm through the pad and the Q-10 base coil | at most 0.3 dB | 0.003 dB | slow_hot | model against extracted |
| The same, 50 ohm straight at the core input, far from Zopt (own row) | at most 0.3 dB | 1.4e-9 dB | slow_hot | model against extracted |

The self-biased mode, fraku_sb, is judged by the project's own rows at every corner (make signoff,
extracted, lna_ref included):

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| Ic1 over 30 mismatch samples at each of the five corners (ic_input_sb) | 4.4 to 6.6 mA | 4.51 mA (greatest 6.13 mA) | slow_hot, sample 30 | extracted |
| Supply power, lna_ref included (power_sb) | at most 22 mW | 14.7 mW | fast_hot | extracted |
| NF, 10.7 to 12.75 GHz (nf_sb_max) | at most 3.5 dB | 2.59 dB | slow_hot | extracted |
| NF against the host mode at the same Ic1, largest difference in band (nf_sb_penalty) | at most 0.05 dB | 0.0002 dB | fast_hot | extracted |
| Supply current in power-down (pd_current_sb) | at most 10 uA | 5.68 uA | fast_hot | extracted |
| 11.7 GHz gain in transient after waking from a power-down at zero current (main_sb) | at least 12 dB | 16.6 dB | slow_hot | extracted |
| Qref Vce on wake-up (vce_ref_wake_sb) | at most 1.4 V | 1.19 V | fast_cold | extracted |
| Q1 Vce on wake-up while conducting (vce1_wake_on_sb) | at most 1.4 V | 0.96 V | fast_cold | extracted |
| Q1 and Q2 Vce over the whole tran record (vce1_record_sb, vce2_record_sb) | at most 1.4 V | 1.04 V, 1.23 V | fast_cold, fast_hot | extracted |
| Every HBT of every cell over the tran record, lna_ref's included, Vce conducting or not, Vcb, reverse Vbe (tran_sb_hbt_*) | at most 1.4, 3.8, 1.0 V | 1.25, 0.92, 0.12 V | fast_cold | extracted |
| Q1 and Q2 Vce while Q1 conducts, least (vce1_floor_sb, vce2_floor_sb) | at least 0.4 V | 0.63 V, 0.84 V | slow_hot, slow_cold | extracted |
| lna_ref's iout into 0.87 V, 30 samples at each corner (own row of lna_ref.toml) | 0.896 to 1.202 mA | 0.913 mA (greatest 1.187 mA) | slow_hot | extracted |
| lna_ref's iout over 1.65 to 1.95 V (own row) | at most 1% | 0.60% | slow_hot | extracted |
| lna_ref's supply current in power-down (own row) | at most 1 uA | 0.0013 uA | fast_hot | extracted |
| Half of iout after pd's release (own row) | at most 3 ns | 2.40 ns | slow_hot | extracted |

Both of lna_ref's currents scale as 1/R of rppd, so iout follows the resistor corners (about -9% at
the slow corners and +10% at the fast ones), and Ic1 in this mode is the mirror's ratio times iout.
Over 300 samples Ic1 spans 5.42 to 6.28 mA at fast_hot and 4.44 to 4.97 mA at slow_hot (`make
mismatch-sb`). signoff's extraction merges QA's eight npn13G2 instances into one device, so the
extracted reference loses their mismatch averaging: iout reads 1.4 to 1.9% sigma there against 0.9 to
1.1% on the schematic (30 samples a corner), and the extracted spreads above are the wider ones. The
wake-up time of both modes is set by Q1's base charging through the 10 kohm feed, and a 480 kohm
bleed on Q1's collector holds every Vce below 1.4 V while Q1 waits.

S21, its ripple and S22 at each corner, in band (make signoff, extracted):

| Corner | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| S21, least (dB) | 18.6 | 18.1 | 16.0 | 19.0 | 17.3 |
| S21 ripple, peak to peak (dB) | 0.82 | 1.47 | 1.58 | 2.19 | 2.14 |
| S22, worst (dB) | -9.5 | -9.3 | -9.4 | -9.7 | -9.6 |

S21 at 11.7 GHz falls by about 0.14 dB per 10 C at tt and 1.8 V (`make gain-temperature`,
doc/gain_temperature.md).

The coils are tuned with the pad in place: with the same coils and the pad taken out (`make
pad-compare`), S11 would read -7.1 dB at slow_hot and NF at tt 1.67 dB. Against
the design before the pad (Lb 0.8 nH, Le 0.15 nH, no clamp), NF at tt rose from 1.49 to 1.60 dB, of
which about 0.04 dB was the npn13G2 secondary clamp. The Schottky clamp that replaced it, so that
Q1's reverse Vbe stays under BVEBO, costs about 0.2 dB more at tt (1.79 dB, make signoff, extracted),
over the project's own budget (doc/design_notes.rst, section Breakdown in every state).
doc/design_notes.rst, section Input match with the pad, gives the sweep and the table.

Linearity at each corner (linearity bench, make signoff, extracted). The 1 dB point is the gain's;
the Vce limit is the input level at which Q2's Vce first leaves 0.4 to 1.4 V, which comes first
everywhere:

| Corner | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 1 dB point (dBm) | -17.4 | -17.6 | -15.9 | -18.8 | -17.1 |
| Vce limit = usable IP1dB (dBm) | -26.6 | -25.0 | -23.9 | -29.9 | -28.9 |
| IIP3 (dBm) | -3.6 | -3.7 | -3.0 | -4.0 | -3.7 |

In power-down the output is not an open: the tank and tap stay at rfout, whose S22 is about -9 dB in
band (sparam_off bench), and the power-down views (views/fraku_off_CORNER.s2p) hold the S-parameters
of that state from 0.1 to 40 GHz.

A 2 kV discharge into rfin (benches/esd.sp) leaves through diodevss_2kv to gnd, or through
diodevdd_2kv into vcc and then through the host's supply clamp between vcc and gnd, which the bench
stands in for with a 2.2 V, 1 ohm I-V. The figures on the primary diodes are indicative, because the
kit's compact models have no snapback and no failure current. With that stand-in, vcc reaches
3.47 V. The supply guard trips within the edge and holds Q1 off and lna_ref powered down, the
cascode divider shares the supply between Q1 and Q2, and the Schottky clamp holds Q1's reverse Vbe
under 1.0 V. The esd rows judge every HBT and MOS of every cell in six cases (both pin pairs and
signs in the host-reference mode, and the two cases in which the host's clamp holds vcc up in the
self-biased mode), over a record that runs until vcc is back under 1.95 V.

lna_core is 248 x 62 um (15,377 um2, lna_core.area_um2), lna_load 186 x 76 um (14,161 um2,
lna_load.area_um2), lna_pd 23,012 um2 (lna_pd.area_um2, with the divider and the guard), lna_pad 106 x 50 um
(5,303 um2, lna_pad.area_um2) and lna_ref 221 x 35 um (7,768 um2, lna_ref.area_um2). Open items, with their reasons, are kept in signoff/pending, which
`make signoff` prints, so fraku ends SIGNOFF OPEN. ip1db_min is missed at every corner but slow_hot,
after three recorded attempts (doc/design_notes.rst, section Linearity). The project's NF budget for
the Schottky clamp (nf_budget, nf_budget_tt) is missed by 0.06 dB at slow_hot and 0.14 dB at tt, and
esd_hbt_vce_on_max by Q2 at the first nanoseconds of the positive discharge against gnd (section
Breakdown in every state). Two rows are outside CI: s22_max at two corner crossings (`make
crossings`, -7.74 dB at worst before this change), and the self-biased supply sweep's safe supply,
which stops where the guard lets go. The start-up's steady current is measured on the schematic only
(a 'tool:' row). The circuit faults rref_equal_rfeed and coil_loss, the layout fault qref_strap and
the power-down fault pd_gate_low (mirror switch gate tied low in lna_pd's schematic and layout,
caught by pd_current) are caught. The start-up fault no_startup (lna_ref's start-up removed from
its schematic and layout) is no longer caught by main_sb, because the new gate-line pull-ups wake
the reference without it at tt; it stays in as a listed miss on signoff/pending.

## Release

No release run was made in this state: `signoff run --release` admits no open item, and
signoff/pending holds ip1db_min, the NF budget rows and esd_hbt_vce_on_max. `make signoff` on a fresh
clone ended with spec 48 of 52 items (those four open) and faults 3 of 4 for fraku, and SIGNOFF
PASS for lna_core, lna_load, lna_pad, lna_pd and lna_ref. no_startup, the fault not caught, was
then listed on signoff/pending, and tran_sb stopped recording lna_ref's MOS-only nets, which the
fault's copy does not have; the whole run was not repeated after that. The checks that do not
apply to a design with no Liberty view or logic were reported N/A with their reasons. The committed
views and layout plots were made from that run (make views, make layout-plot). make plots refused
it (NF at 50 ohm from the sparam bench's noise parameters differs from the noise bench by 0.058 dB
at tt), so doc/plots and doc/datasheet.rst are still those of the run before the breakdown work
(pending row datasheet).

![lna_core](doc/lna_core.png)

![lna_load](doc/lna_load.png)

![lna_pd](doc/lna_pd.png)

![lna_pad](doc/lna_pad.png)

![lna_ref](doc/lna_ref.png)

## Running it

The project needs the sign-off tool `signoff`, with ngspice, KLayout (its Python module in
$PYTHON_EXE draws the kit's PCells), Magic and netgen, the IHP SG13G2 kit under $PDK_ROOT, and
Python 3. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. A run with open
items on signoff/pending ends SIGNOFF OPEN.

```
make signoff    # the layout, every bench at every corner through signoff, then signoff/pending
make test       # the measurement code's and the rule script's tests (pytest)
```

Both commands first build a Python venv in build/venv from requirements.txt (numpy, scipy,
scikit-rf, matplotlib, pillow, pytest, klayout), so they work on a fresh clone with an empty HOME.
`make signoff` also draws build/gds/lna_core.gds, build/gds/lna_load.gds, build/gds/lna_pd.gds,
build/gds/lna_pad.gds and build/gds/lna_ref.gds, and writes lna_pad's extracted netlist (`make gds`). `.ci/run`
checks the tools, then runs `make test` and `make signoff`.

Longer records are make targets outside CI:

| Target | Record |
|---|---|
| `make zopt-sweep` | noise parameters of the bare input device against emitter count |
| `make mismatch` | 300 mismatch samples of the dc bench at tt and fast_hot |
| `make mismatch-sb` | 300 mismatch samples of the self-biased dc_sb bench at fast_hot and slow_hot |
| `make area-step` | one instance's area moved by 10%, on the schematic |
| `make bias-range` | NF, S-parameters, linearity and power at tt for a reference current of 0.55, 0.8, 1.1, 1.4 and 1.65 mA (scripts/bias_range.toml), written to doc/bias_range.md, which the datasheet prints |
| `make gain-temperature` | S21 at 11.7 GHz, its least and greatest in band and the ripple at tt and 1.8 V for -40, 0, 27, 55 and 85 C (scripts/gain_temperature.toml), written to doc/gain_temperature.md with a plot of S21 at each temperature (doc/gain_temperature.png), which the datasheet prints with the gain slope |
| `make pad-compare` | NF, S11 and S21 at every corner with lna_pad in place and taken out of fraku, table in build/pad_compare/table.md |
| `make crossings` | every bench at the corner crossings (scripts/crossings.toml), table in build/crossings/table.md |
| `make layout-plot` | doc/lna_core.png, doc/lna_load.png, doc/lna_pd.png, doc/lna_pad.png and doc/lna_ref.png from the GDS |
| `make views` | views/fraku_CORNER.s2p, S-parameters from 0.1 to 40 GHz from the stability bench at coil Q 10, with the noise-parameter block over the band from the sparam bench; views/fraku_off_CORNER.s2p, the power-down S-parameters from 0.1 to 40 GHz from the sparam_off bench; both from the last whole sign-off run in build/signoff |
| `make plots` | doc/plots/*.png (NF, S-parameters in band and from 0.1 to 40 GHz, NF circles, NF against base-coil Q), from the same run |
| `make datasheet` | doc/datasheet.rst from the same run, the views and the plots |

## Files

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file: fraku (the host-reference top level, the four coils, wire loads between blocks, and fraku_sb, the self-biased top level), lna_core, lna_load, lna_pd, lna_pad, lna_ref, coil |
| layout/ | draw.py (the shared drawing helpers), lna_core.py, lna_load.py, lna_pd.py, lna_pad.py and lna_ref.py (draw the cells from the kit's PCells), lna_pad_pex.py (lna_pad's extracted netlist), rules.py (own LU.b and wide-line space measurement), plot.py |
| benches/ | ngspice decks on the whole of fraku (noise, sparam, stability, dc, tran, sparam_off, linearity, esd) and of fraku_sb (dc_sb, tran_sb, noise_sb) and their post scripts; ref_iout on lna_ref alone; model.py, the command bench of the noise-parameter model; core_noise on lna_core alone; load_s22 on lna_load alone; pd_mirror on lna_pd alone; pad_cap on lna_pad alone |
| fraku/ | measurement code: NF from ngspice noise output, Touchstone reading and writing, band worst values, K and delta, tone DFT, wake-up figures, compression, Vce window and intercept (linearity.py); the noise-parameter model (noise_model.py) and its source-pull decks (source_pull.py) |
| tests/ | pytest tests with known answers; tests/cases holds their decks, tests/faults the planted faults |
| signoff/ | fraku.toml (every locked row and the project's own, the five drawn cells extracted), lna_core.toml, lna_load.toml, lna_pad.toml, lna_pd.toml and lna_ref.toml (DRC, LVS, own rows of each drawn cell), the locked fraku.limits.toml and the open items in pending |
| scripts/ | the recorded sweeps, the crossings, bias-range and gain-temperature configurations, and the generators of the views, plots and datasheet |
| views/ | Touchstone files per corner, 0.1 to 40 GHz, active with noise parameters in band and in power-down without (generated by scripts/views.py) |
| doc/ | datasheet (generated by scripts/datasheet.py from doc/datasheet.rst.in), design notes, design review, bias_range.md (generated by scripts/bias_range.py), gain_temperature.md and its plot (generated by scripts/gain_temperature.py), the layout plots of the five drawn cells (layout/plot.py) and doc/plots (generated by scripts/plots.py) |
