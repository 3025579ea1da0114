Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the locked
limits and the plan. They worked concrete cases by hand on the kit's models. A second reading of the
plan and the specification added cases S1 and S2, which we then showed by simulation. A review of
the remaining plan after the first circuit added L1 to L5, about the drawn core, and the first
circuit itself showed P1 and P2. M1 and M2 came up while the noise-parameter model was built. A
review of the plan for the drawn and matched output network added B1, B2, B5 and B8, and its review
of the plan for the drawn switch, the power-down mode and linearity added B3, B4, B6 and B7. Its
review of the plan for the input pad numbered its findings P1 to P4 afresh; they are listed as pad
P1 to pad P4, apart from the first circuit's P1 and P2. The same review's findings on the bias
reference, R1 to R4, are listed as ref R1 to ref R4, apart from the first review's R1 to R9. A
review of the built pad, reference and switch found D1 to D9, and a review of the plan beyond the
specification found S1 to S10. The table holds those that the breakdown work closes (D1 to D5, S1 to
S4 and S7); D6 to D9, S5, S6 and S8 to S10 belong to the linearity and coil work, not built yet. A
reading of the documents against the built design added U1. Each finding below held, except B2,
whose failing case the simulations did not show, and the plan, the circuit, the bench or the
documents were changed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1 mismatch of one-device mirror
     - The kit draws 10% area sigma for every npn13G2 instance whatever its Nx. One Q1 against one
       Qref gives 11 to 14% sigma of Ic1, and 30 samples fall outside 4.4 to 6.6 mA.
     - serious
     - Q1 and Qref are eight instances each, and Rfeed/beta degenerates the mirror. Sigma is 1.5% at
       tt and 2.0% at fast_hot.
     - Row ic_input, 30 samples at every corner (make signoff). ``make mismatch`` (300 samples at tt
       and fast_hot) and ``make area-step`` (one instance at area 1.1), recorded in the design notes.
   * - R2 one 10-emitter device
     - Nx = 10 gives Zopt near 213 + j131 ohm at 5.5 mA. The match then needs about 2 nH of base coil,
       and NF at slow_hot exceeds 3.5 dB.
     - serious
     - Q1 is 40 emitters (8 x Nx=5), chosen from a Zopt sweep. Lb is 0.8 nH.
     - ``make zopt-sweep``, recorded in the design notes. The sparam bench prints zopt_re_ohm,
       zopt_im_ohm and nfmin_db. Row nf_max at slow_hot (1.92 dB).
   * - R3 Le drop and base currents
     - The DC drop of Le in Q1's emitter is not matched in Qref, and Ic1 falls by 11% at tt before
       mismatch.
     - serious
     - Qref's emitter carries 5.5 ohm, five times Le's DC resistance. Rref is five Rfeed segments.
       Ic1 is within +3.6% and -1.1% of 5.5 mA at every corner, +0.4% at tt.
     - The dc bench at every corner with no mismatch (make signoff). The planted fault
       rref_equal_rfeed fails ic_input.
   * - R4 port loading in .sp
     - A second 50 ohm load at a portnum source turns the port into 25 ohm, so S21 reads 3.5 dB low
       and K is flattered.
     - serious
     - The .sp decks use the port z0 as the termination and add nothing. The noise, dc and tran decks
       use plain sources and resistors.
     - tests/test_sparam.py::test_through, test_series_50_ohm and
       tests/test_stability.py::test_resistive_pad_has_its_known_k.
   * - R5 reference in power-down
     - The reference keeps flowing into the switch in power-down, so the power-down current reads
       Iref, and the switch needs to hold the mirror node low with 1.65 V of drive.
     - minor
     - The bench switches its reference off with pd. The switch is 20 um of sg13_hv_nmos.
     - The tran bench prints pd_current_ua and pd_ic1_ua at every corner (make signoff, extracted
       core: at most 3.4 uA, the keeper of the cascode base clamp, and 0.3 uA).
   * - R6 transient from power-down
     - A transient that starts at zero HBT current stalls in the self-heating model.
     - minor
     - The tran bench starts active from its operating point, then asserts and releases pd.
     - The tran bench at every corner (make signoff). Its log at slow_cold has no transient-op
       note, and the operating point converges by gmin stepping.
   * - R7 model source with series C
     - An ideal series C at the core input leaves the node without a DC path.
     - minor
     - Source points of the model are a noiseless R with an ideal series L.
     - Not built yet: the model bench is listed in signoff/pending.
   * - R8 S21 at slow_hot band edge
     - The wcs capacitance and lower fT hot cost up to 4 dB at the band edge against tt mid-band.
     - minor
     - At least 17.5 dB mid-band at tt in the first cut (17.7 dB). The tank is now tuned on the
       extracted core, which gives 17.4 dB at 11.7 GHz at tt.
     - Row s21_min at slow_hot (14.1 dB, extracted core). ``make crossings`` ran ss with bcs and ff
       with wcs passives, recorded in the design notes.
   * - R9 bias settling and compliance
     - Rfeed Cin is near 20 ns, so the tone must wait for the bias, and the reference source needs
       compliance.
     - minor
     - The tone starts 100 ns after release. The mirror node stays at least 0.70 V below vcc.
     - The tran bench prints wake_ns (at most 79 ns on the extracted core). The dc bench prints vmirror_v and
       mirror_headroom_v (0.70 V at slow_hot and slow_cold).
   * - S1 Qref on wake-up
     - On release of pd, Iref charges the mirror node at about 1 V/ns while Qref's base lags through
       Rref. Qref conducts at up to 2.3 V Vce at fast_cold, against a BVCEO of 1.4 V. The dc bench
       sees only the settled state.
     - serious
     - 0.29 pF of cap_cmim across Rref. Qref's peak is at most 1.04 V.
     - Own row vce_ref_wake (tran.vce_ref_wake_max_v at most 1.4 V at every corner). Own row
       vce1_wake_on for Q1 while it conducts (1.36 V at fast_hot).
   * - S2 tank return through vcc
     - Lc returns to vcc and C2 to gnd with no capacitor between them, so the tank current flows
       through the host's supply wiring. With 0.5 nH in the vcc feed S21 at tt falls to 12.7 dB. The
       decks drove vcc ideally, so no row saw it.
     - serious
     - 9.7 pF of decoupling with 0.6 ohm of rsil in lna_load. The port table allows at most 0.5 nH
       of supply wiring, and every RF and transient deck feeds vcc through 0.5 nH.
     - Rows s21_min, k_min and main on decks with the 0.5 nH feed (make signoff). A scratch copy of
       the sparam deck without the decoupling gave the 12.7 dB, recorded in the design notes.

   * - L1 probes on the extracted core
     - With lna_core drawn, the eight Q1 instances lose their names in the extracted netlist, and
       nested nets such as xamp.c1 are renamed, so every dc and tran probe fails.
     - serious
     - lna_core is one flat subcircuit. Ic1 is read from Le's current (Ic1 + Ib1, 0.13% high), and
       inner nets from labelled metal (b1, c1, eref, bref).
     - Every dc and tran row at every corner on the extracted core (make signoff). The planted fault
       rref_equal_rfeed fails ic_input on the extracted core.
   * - L2 Rref fault on a drawn core
     - A patch to the schematic alone leaves the extracted netlist unchanged, so ic_input passes and
       the fault is not caught.
     - serious
     - The patch makes the slip in circuits/lna_core.spice and layout/lna_core.py, and its entry
       rebuilds the GDS (build = "make gds").
     - The faults check of make signoff. A copy with the patch read Ic1 of 2.90 mA at tt (signoff sim
       dc), with LVS matching.
   * - L3 model fit on one circle
     - Six source points on one circle around Zopt lie on one circle of admittance too, and the
       four-parameter fit has rank 3.
     - serious
     - The fit points sit on two radii (three at 0.2 and three at 0.6 of abs(Zopt), interleaved in
       angle), the columns are scaled to unit norm, and the fit fails when the least singular value is
       under 1e-3 of the greatest (it is 0.031 to 0.033 at every corner). Row model_far_error
       compares the model with the transistors at 50 ohm straight at the core input, far from Zopt.
     - tests/test_noise_model.py (synthetic parameters recovered from six points in any order, a
       ring of points refused, a series resistor and a resistive L-section simulated in ngspice).
       Rows model_nf_error and model_far_error at every corner (make signoff).
   * - L4 tank detuned by col's extracted capacitance
     - The col bus adds 30 to 40 fF, and S21 at slow_hot's band edge could fall below 12 dB.
     - serious
     - Extracted first (col gained 40 fF, S21 fell to 12.3 dB at slow_hot), then Lc and the tap were
       tuned on the extracted core. The extracted core also needed a damped tap for stability.
     - Rows s21_min (14.1 dB at slow_hot) and k_min (2.2 at fast_cold, Q 30) on the extracted core
       (make signoff). Schematic against extracted figures in the design notes.
   * - L5 emitter strap inductance
     - Extraction is capacitance only, so an emitter strap inside the core adds unsimulated
       inductance to Le and raises Re(Zin).
     - serious
     - e1's pin is at the middle of a 7 um wide TopMetal2 bar. The layout script prints each half's
       partial inductance (33.2 pH), 16.6 pH at most for both halves. The port table gives the
       external coil as 0.133 nH.
     - A scratch sparam run with 0.1666 nH: S11 at fast_cold -10.2 dB against -10.9 dB, recorded in the
       design notes.
   * - P1 Q1 above breakdown in power-down
     - In power-down vcb stayed at vcc with Q2 off, and Q1's collector floated to 1.72 V Vce at
       fast_hot. With only a switch on the feed, vcb rose in 4 ns on wake-up while Q1 carried
       microamps, and Q1 reached 1.38 V.
     - serious
     - lna_pd cuts the cascode base feed in power-down and clamps vcb near 2 Vbe with two diodes.
       Rcb is 5 kohm and Ccb 3.9 pF, so vcb rises after Q1 conducts.
     - Own rows vce1_record and vce2_record on the whole tran record at every corner (1.24 and
       1.08 V at worst, extracted core), and vce1_wake_on.
   * - P2 set-up left to CI
     - On a fresh clone with an empty HOME, make test stopped on a missing pytest and make signoff
       voided every post script on a missing scipy, unless .ci/run ran first.
     - minor
     - The Makefile builds build/venv from requirements.txt and puts it on PATH for its recipes, so
       both README commands set themselves up. .ci/run calls the same commands.
     - make test on a fresh clone with an empty HOME, before and apart from .ci/run.
   * - M1 fit points under a lossy emitter coil
     - Under the planted coil-loss fault Zopt at the core input moved to 23.6 + j93.4 ohm, and the
       outer fit points at 0.6 abs(Zopt) reached negative resistance. The model bench stopped with an
       error at every corner, so the fault gave no figure and was not caught.
     - serious
     - Both radii shrink together where needed, so every fit point keeps a quarter of Re(Zopt).
     - The planted fault coil_loss, caught by model_nf_error at every corner (make signoff, faults).
   * - M2 NFmin of ngspice's .sp against the circuit temperature
     - ngspice refers NFmin and Rn of its .sp noise analysis to the circuit's temperature, not to
       290 K. The sparam bench printed 1.32 dB of NFmin at slow_cold against an NF of 1.13 dB at
       50 ohm, and a Touchstone view built from it would be wrong by up to 0.3 dB at 85 C.
     - minor
     - The sparam bench refers NFmin to T0 before it prints it, and writes the temperature beside
       the noise parameters so the views refer them to T0 too. Zopt was not affected.
     - tests/test_views.py::test_bench_lines_give_pad_noise_parameters (the bench's own lines on a
       resistor pad at 400 K). The model bench's Fmin at rfin against the sparam bench's nfmin_db at
       every corner (make signoff), recorded in the design notes.
   * - B1 cost of the output coil Lo
     - The plan costed the shunt output coil at 0.3 dB. A Q-10 coil at a 50 ohm node costs
       10 log10(1 + Qe/Q), and a resonator strong enough to match fast_cold's output would leave S21
       at 13.1 dB at slow_hot on the core as it stood. A lossless network with S22 of -8 dB could give
       at most 14.3 dB there.
     - serious
     - Available gain first: Q2 went from eight to four Nx=5 instances over the middle of the Q1 row,
       with a col bus half as long, so col carries 19.5 fF of wiring instead of 39.8 fF and the core's
       output conductance fell from 0.65 to 0.31 mS. Lc rose from 0.7 to 1.03 nH. Then the
       double-tuned output (C1, C2 and Lo 0.34 nH), tuned for the most S21 with S22 at most -10 dB.
       Worst S21 15.59 dB (slow_hot) with S22 -9.99 dB at worst (slow_cold).
     - Rows s22_max (project) and s21_min at every corner on the extracted core and load (make
       signoff). The trade table and the options table in the design notes, each row with its run.
   * - B2 damping of col above 30 GHz
     - With a resonator at rfout, the 100 ohm arm no longer damps col above 30 GHz, and the plan
       expected K to fall back toward the 0.75 of the undamped single-tuned output (fast_hot, Q 30).
     - serious (not shown)
     - None needed. The output is nearly lossless at 40 GHz (S22 -0.02 dB), as the finding says, but
       the second resonator also cuts S21 there to -23 dB (fast_hot, Q 30), so abs(S12 S21) is small
       and K stays above 2 at every corner. A col
       damper of 100 ohm with a 4 um cap_cmim (about 3 mS at 40 GHz) cost 1.2 dB of worst S21 after
       a retune, and the 13 mS of the old design would cost about half the tank's power in band, so
       no damper was built.
     - Rows k_min and delta_max at every corner with coil Q 10 and 30 on the extracted core and load
       (make signoff: K 2.28 at least, abs(delta) 0.971 at most, both at fast_cold with Q 30). The
       damper runs, recorded in the design notes.
   * - B5 coils after lna_load is drawn
     - coil reached the decks only through lna_load's schematic list. Once lna_load is extracted,
       Lb, Le, Lc and Lo name an undefined subcircuit, and core_noise loses col's DC path with Lc.
     - serious
     - fraku.spice includes coil.spice itself and holds Lc and Lo beside Lb and Le. core_noise holds
       all four. The model bench makes that include absolute, since its decks live in the run folder.
     - Every fraku bench and nf_core at every corner with lna_load extracted (make signoff), and the
       coil_loss fault, caught by model_nf_error through the same include.
   * - B8 lna_load's own row
     - The bench of lna_load alone cannot read the core's output at run time, because its netlist
       holds lna_load only and benches share no results.
     - minor
     - benches/load_s22.sp types in the extracted core's output at tt (3.26 kohm parallel 67.9 fF),
       with a comment that says so.
     - Row s22_load of signoff/lna_load.toml at every corner (make signoff, -9.43 dB at worst).

   * - B3 the output in power-down
     - With pd high the tank, the C1 tap and the Lo and C2 resonator stay at rfout, so the output is
       not an open. A designer who shares rfout's net with another LNA would load it unknowingly.
     - minor
     - The sparam_off bench gives S11, S21, S12 and S22 in power-down over the band, the power-down
       views hold them from 0.1 to 40 GHz, and the datasheet says that the output is not an open
       (S22 about -9 dB in band).
     - Row s21_off_max at every corner (make signoff: -31.2 dB at worst, fast_cold), the power-down
       views (make views), tests/test_views.py::test_power_down_view_holds_the_wide_sweep_alone and
       tests/test_datasheet.py::test_power_down_view_must_hold_this_run_without_noise.
   * - B4 Vce of Q2 under drive
     - Near compression the collector swing drives Q2 past 1.4 V or below the model's 0.4 V, and a
       linearity bench that prints no Vce would give an IP1dB beyond the models' valid range.
     - serious
     - The linearity bench prints the lowest and highest Vce of Q1, Q2 and Qref at every level and
       in both two-tone windows. The usable IP1dB is the lower of the 1 dB point and the level at
       which any Vce leaves 0.4 to 1.4 V, and ip1db_min holds it to -25 dBm.
     - Rows ip1db_min and iip3_min at every corner (make signoff). The finding held more strongly
       than the plan expected: Q2's Vce leaves 0.4 V first, at -28.1 to -21.9 dBm, 6 to 10 dB below
       the 1 dB point, so ip1db_min is open at tt and the fast corners (signoff/pending, three attempts
       in the design notes). tests/test_linearity.py checks the Vce window on known records.
   * - B6 power-down operating point
     - The power-down bench solves its operating point with every HBT at zero current, where vcb is
       held only by the keeper's microamps on 3.9 pF, so the op could differ from the state a circuit
       reaches in time.
     - minor
     - benches/sparam_off.sp also runs 2 us of transient from the active state into power-down and
       prints vcb, the iref node and Ic1 of the op against the transient's last 100 ns.
     - Rows off_op_vcb, off_op_mirror and off_op_ic1 at every corner (make signoff: 0.46 mV,
       0.2 uV and 0.21 nA at most). slow_cold and fast_cold were the cases named.
   * - B7 the planted power-down fault
     - A mirror switch whose gate is tied low leaves isolation near -20 to -30 dB, because only the
       100 kohm across the reference source feeds the mirror, so a fault aimed at s21_off_max is not
       decisive.
     - minor
     - Row pd_current (tran.pd_current_ua at most 10 uA) and the fault pd_gate_low
       (tests/faults/pd_gate_low.patch, in the schematic and the layout of lna_pd) aimed at it.
     - signoff's faults check of make signoff: pd_gate_low caught by pd_current at 66 to 115 uA at
       every corner.
   * - pad P1 the discharge bench's supply
     - The plan held vcc to gnd with 1 nF in the discharge bench. 200 nC from a 2 kV pulse heads for
       about 180 V there, which only dsub_2kv's 10 V breakdown and HBT avalanche would stop, so every
       printed figure would be an artefact.
     - serious
     - benches/esd.sp stands in for the host's supply clamp with a stated I-V (2.2 V holding, 1 ohm)
       beside 1 nF at the far end of the 0.5 nH supply wiring; two pin pairs (rfin against gnd with
       vcc on the clamp, rfin against vcc); peaks of rfin, vcc and the Vce and Vcb of Q1, Q2 and Qref
       printed.
     - The esd bench at every corner in make signoff (vcc at most 3.47 V), its figures in the design
       notes (Discharge protection) and the datasheet.
   * - pad P2 Q1's base under a negative discharge
     - Cin passes about 0.89 of rfin's -8.8 V step to b1, far past the card's 1.6 V of reverse Vbe,
       and the VBIC card models no emitter-base breakdown, so a run shows the voltage and no current.
     - serious
     - A secondary clamp on b1 in lna_core (xqcl, npn13G2 Nx=5, emitter on b1, base and collector on
       gnd), drawn, and the project row q1_reverse_vbe.
     - Row q1_reverse_vbe at every corner (make signoff: 0.98 to 1.15 V against 1.6 V; 7.69 V without
       the clamp in a scratch run at slow_cold); the clamp's in-band cost in the design notes.
   * - pad P3 the model without the pad
     - The model bench listed three cells, so with lna_pad in fraku.spice it would fail, and its
       cascade held only Lb, which would leave the pad out of Zopt and Fmin at rfin, the NF circles
       and the coil-Q table.
     - minor
     - lna_pad among the model bench's cells; benches/model.py runs an ac deck of lna_pad alone and
       cascades its admittance ahead of Lb (NoiseParameters.behind_shunt); the datasheet and plots
       take the pad from model.json.
     - Rows model_nf_error (at most 0.0029 dB) and model_far_error at every corner in make signoff;
       tests/test_noise_model.py (shunt admittance against the noise-factor formula, the pad taken
       out of fraku) and tests/test_datasheet.py (a model without its pad fails).
   * - pad P4 the pad's capacitance
     - The pad was budgeted at 70 fF, leaving out each diode's own metal, about 90 to 95 fF with a
       60 um pad, over a 90 fF row.
     - minor
     - The budget comes from the extracted cell with rfin at 0 V; the pad is 50 um on TopMetal2 alone;
       the row is at most 100 fF.
     - Row pad_cap of signoff/lna_pad.toml at every corner (make signoff: 93.2 to 99.2 fF, slow_hot
       the worst).
   * - ref R1 the self-biased Ic1 as a product
     - Both currents of the reference scale as 1/R of rppd, so iout follows the sheet resistance's
       spread (+11% at the fast corners). With a 1.1 mA nominal, Ic1 at fast_hot would reach 6.25 mA
       before mismatch, and the mirror's own spread would take it past 6.6 mA.
     - serious
     - iout centred at 1.04 mA (tt, schematic); supply sensitivity at most 1%; eight QA and eight QB
       instances; lna_ref's own window (0.896 to 1.202 mA) from the host mirror's Ic1 per iref over
       30 samples at each corner.
     - Row ic_input_sb with 30 samples at each corner and lna_ref.toml's rows iout_window (30 samples
       at each corner) and supply_sensitivity in make signoff; make mismatch-sb (300 samples at
       fast_hot and slow_hot) in the design notes (Bias reference).
   * - ref R2 wake-up order
     - vcb rises in about 20 ns after pd's release. A reference that starts after vcb leaves Q1 off
       while its collector rises.
     - serious
     - The kick start-up gives half of iout within 2.6 ns at every corner (row half_iout). The finding
       held in another form: Q1's base charges through Rfeed for about 20 ns whatever the reference
       does, and from a long power-down Q1 reached 1.447 V (self-biased) and 1.392 V (host mode) at
       fast_cold. Fixed by a 480 kohm bleed from c1 to gnd in lna_core.
     - Rows vce1_record_sb, vce2_record_sb, vce_ref_wake_sb and vce1_wake_on_sb on tran_sb at every
       corner, which starts from the operating point of power-down, and half_iout of lna_ref.toml, in
       make signoff; the three attempts in the design notes (Bias reference).
   * - ref R3 the Vce floor in power-down
     - Qref's Vce is the mirror node, which lna_pd holds at 0.3 V or less in power-down, so a floor of
       0.4 V in every state cannot hold.
     - minor
     - At most 1.4 V in every state; at least 0.4 V only while the device conducts (Ic1 above 1% of
       its final value).
     - Rows vce1_floor_sb and vce2_floor_sb on tran_sb at every corner (make signoff), with
       tests/test_self_biased.py reading the conducting span of a known record.
   * - ref R4 the NF penalty
     - The penalty as planned would have measured the bias shift (iout -9% at the slow corners moves
       NF by about 0.05 dB), not the reference's noise.
     - minor
     - benches/noise_sb.sp runs fraku_sb and a host-mode fraku whose iref is set to give the same Ic1
       (within 0.01%), and prints the largest NF difference over the band.
     - Rows nf_sb_penalty and nf_sb_max at every corner (make signoff); tests/test_self_biased.py.
   * - D1 the cascode in a discharge
     - In the negative discharge against vcc the host holds pd low while its clamp holds vcc at 2.2
       to 3.5 V. vcb followed vcc, and Q1 conducted 20 to 60 mA at Vce 1.57 to 1.89 V, Q2 at 3.1 to
       3.2 V. The esd bench on the design before this change (schematic, 5 us) read Q1 at up to
       2.03 V and Q2 at up to 3.25 V while conducting.
     - serious
     - The cascode split in lna_pd (vcb one Vbe above half of vcc, from a divider referred to gnd)
       and a supply guard (a Delta-Vbe comparator near 2.31 V) that holds the mirror node low and
       powers lna_ref down. The esd bench prints every HBT's Vce while it conducts, Vcb and reverse
       Vbe in six cases and runs until vcc is back under 1.95 V.
     - Rows esd_hbt_vce_on_max, esd_hbt_vcb_max and esd_hbt_reverse_vbe_max at every corner (make
       signoff); the supply sweep's rows; the design notes, Breakdown in every state.
   * - D2 QB held off at full supply
     - In power-down xmpgp pulled QB's collectors to vcc with its base and emitter at gnd, 1.65 to
       1.95 V of Vce for the whole power-down (tran_sb before this change: 1.81 V at tt, schematic).
     - serious
     - An hv nmos (xmsw, gate on pdb) between pgp and QB's collectors inside xmb's diode, and xmcb
       takes the collectors to gnd in power-down.
     - Rows tran_sb_hbt_vce_max, tran_sb_hbt_vcb_max and tran_sb_hbt_reverse_vbe_max over every HBT of
       every cell in every state (make signoff); tests/test_breakdown.py on known records.
   * - D3 BVEBO of Q1
     - The reverse-Vbe row used the card's typical 1.6 V. The npn13G2 clamp gave 0.98 to 1.15 V.
     - serious
     - The row at the Process Specification's 1.0 V minimum. The clamp is a 20-unit Schottky
       (schottky_nbl1), which holds 0.83 to 0.92 V.
     - Row q1_reverse_vbe at every corner and rows nf_budget and nf_budget_tt (make signoff).
   * - D4 start-up current
     - xmk1 stayed on against xmk3 whenever the reference ran, 55 to 106 uA.
     - minor
     - The kick is pd NOR su, so it ends once su rises, and only a 60 um long diode loads su then.
     - The steady current on the schematic at every corner (design notes, Bias reference); no row,
       because extraction renames the MOS devices, whose currents cannot then be probed (pending).
   * - D5 junction areas
     - lna_ref's MOS lines carried no as, ad, ps or pd, so the wake-up timing was optimistic.
     - minor
     - Every MOS line of lna_ref and lna_pd carries them from its drawn fingers (make gds prints
       lna_pd's).
     - Rows half_iout (lna_ref.toml), main_sb, vce1_wake_on_sb and vce_ref_wake_sb rerun (make
       signoff).
   * - S1 the tail of a discharge
     - The bench ended at 1 us with vcc still at 2.14 V, where Q1 conducted 77 uA at 1.43 to 1.51 V.
     - serious
     - The cascode split keeps both HBTs under 1.4 V while conducting up to the guard's trip, and the
       esd bench runs for 3 us and fails unless vcc has fallen under 1.95 V by then.
     - The supply sweep (1.95 to 3.5 V, pd low, both modes) with rows supply_out_points_host,
       supply_out_points_sb and supply_guard_release at every corner (make signoff).
   * - S2 the self-biased mode in a discharge
     - esd.sp ran fraku alone. In fraku_sb lna_ref starts from the vcc edge, QB conducted at 2.17
       to 2.37 V (esd bench before this change, schematic) and Q1 took milliamperes.
     - serious
     - fraku_sb joins the two cases in which the host's clamp holds vcc up. lna_pd's pdi, raised by
       the guard, powers lna_ref down.
     - The esd rows at every corner (make signoff), with every lna_ref device in the figures.
   * - S3 the release of QB
     - A series pmos lacks gate drive at slow_cold and 1.65 V, and grounding pgp turns on the
       mirrors.
     - serious
     - The series hv nmos of D2; QB keeps 0.42 V of Vce at slow_hot and 0.50 V at slow_cold.
     - tran_sb's rows; lna_ref.toml's rows (make signoff).
   * - S4 the clamp's leakage
     - A Schottky's reverse leakage at 85 C flows through Rfeed and takes up to 0.11 mA off Ic1 at
       fast_hot.
     - serious
     - A 4-unit replica (a fifth of the clamp) on Qref's base, so that Rref drops the same leakage
       voltage. Ic1 moves 0.001 mA from the replica's absence at 85 C against 0.06 mA without it.
     - Rows ic_input and ic_input_sb with 30 samples at every corner (make signoff); Ic1 against
       temperature in the design notes.
   * - S7 gate ratings
     - xmcb (lna_pd) and lna_ref's xminp and xmk1, 0.45 um long with their gates on pd, saw 3.47 V of
       gate voltage in the negative discharge against vcc.
     - minor
     - Every MOS is at least 0.6 um (nmos) or 0.5 um (pmos) long. lna_pd's gate lines stop at
       resistor-set fractions of vcc, so no line swings from rail to rail, and lna_ref's gate lines
       are pulled up to pd, which pdi holds under 3.3 V.
     - Row esd_mos_gate_max at every corner (make signoff).
   * - U1 supply ramp and pd edges
     - A supply ramp under 1 us, or self-biased pd edges over 10 ns, drive Q2 or QB past 1.4 V
       while conducting.
     - serious
     - The README states both conditions; circuit unchanged.
     - Scratch tran runs, extracted; no row.

The reviewers also checked and found sound the base-current cancellation with Rref = N Rfeed, the Vce
of every HBT in active mode, the NF definition at T0 with noiseless port resistors, the lossy base-coil
cascade in the model, the power budget and the CI time.
