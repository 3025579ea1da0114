Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the locked
limits and the plan. They worked concrete cases by hand on the kit's models. A second reading of the
plan and the specification added cases S1 and S2, which we then showed by simulation. Each finding
below held for the plan, and the plan or the circuit was changed. No limit was eased.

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
     - The tran bench prints pd_current_ua and pd_ic1_ua at every corner (at most 0.23 and 0.042 uA).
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
     - At least 17.5 dB mid-band at tt (17.7 dB), tank tuned on the full circuit.
     - Row s21_min at slow_hot (14.0 dB). The crossing of ss with wcs passives is not run yet and is
       listed in signoff/pending.
   * - R9 bias settling and compliance
     - Rfeed Cin is near 20 ns, so the tone must wait for the bias, and the reference source needs
       compliance.
     - minor
     - The tone starts 100 ns after release. The mirror node stays at least 0.70 V below vcc.
     - The tran bench prints wake_ns (at most 86 ns). The dc bench prints vmirror_v and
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

The reviewers also checked and found sound the base-current cancellation with Rref = N Rfeed, the Vce
of every HBT in active mode, the NF definition at T0 with noiseless port resistors, the lossy base-coil
cascade in the model, the power budget and the CI time.
