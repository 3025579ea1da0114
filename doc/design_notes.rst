Design notes
============

Figures here say which run made them. "make signoff" is ``signoff run signoff/fraku.toml`` on the
schematic with estimated wire loads. Nothing is drawn or extracted yet.

Input device
------------

The emitter count of Q1 sets Re(Zopt) at a given current. We swept the bare npn13G2 model at 5.5 mA,
Vce 1.0 V and 11.7 GHz with ``make zopt-sweep`` (scripts/zopt_sweep.py, kit model, ideal bias feed,
.sp with noise):

======== ========= ============ ================ ========== ========
corner   emitters  array        Zopt (ohm)       NFmin (dB) Rn (ohm)
======== ========= ============ ================ ========== ========
tt       10        1 x Nx=10    213.2 + j130.8   0.57       19.5
tt       20        2 x Nx=10    114.2 + j102.1   0.47       11.4
tt       30        6 x Nx=5     72.1 + j79.6     0.45       8.4
tt       40        4 x Nx=10    51.6 + j65.4     0.44       7.0
tt       40        8 x Nx=5     50.9 + j64.7     0.44       6.9
tt       40        10 x Nx=4    50.7 + j64.5     0.44       6.9
tt       50        10 x Nx=5    38.3 + j54.2     0.45       6.1
slow_hot 40        8 x Nx=5     47.0 + j54.8     0.65       8.5
fast_cold 40       8 x Nx=5     55.6 + j77.8     0.28       5.4
======== ========= ============ ================ ========== ========

We chose 40 emitters as eight instances of Nx=5. Re(Zopt) is 51 ohm at tt and stays within 47 to 56 ohm
over the corners. Eight instances rather than four average the kit's per-instance area mismatch, and the
reference device is eight Nx=1 instances beside them.

Match and load
--------------

- Le is 0.15 nH. With it Re(Zin) at the core input is about 48 ohm, and Zin is near 48 - j66 ohm.
- Lb is 0.8 nH. Zopt at the core input is inductive (about 55 + j53 ohm), so one series coil tunes out
  the reactance of Zin and moves Zopt close to 50 ohm as well.
- The cascode base bypass is a plain 2 pF cap_cmim on vcb.
- The tank is Lc = 0.75 nH with a tap of 0.19 pF series and 0.22 pF shunt. We picked it from a grid of
  ``signoff sim ... sparam`` runs at tt, slow_hot and fast_cold, for at least 17.5 dB mid-band at tt and
  the most S21 at the slow_hot band edge.
- The local decoupling is 9.7 pF from vcc to gnd in series with 0.6 ohm of rsil. The tank current
  returns through it, so the tank does not depend on the host's supply wiring. Every RF and transient
  deck feeds vcc through 0.5 nH, the largest inductance the port table allows.

At tt, make signoff gives S21 of 16.7 dB at the band edges and 17.7 dB at 11.7 GHz, S11 at -16.0 dB or better,
and NF from 1.23 dB (11.7 GHz) to 1.30 dB. The sparam bench gives Zopt at rfin of 76 - j5 ohm and NFmin
of 1.12 dB at 11.7 GHz, so the 50 ohm feed sits 0.1 dB above NFmin.

Bias
----

Qref is eight Nx=1 instances at Q1's current per emitter (N = 5, Iref = 1.1 mA). Rfeed is one rppd
segment of 10 kohm and Rref is five of the same segment in series. Qref's emitter has 5.5 ohm of rppd,
five times the DC resistance of Le. A 0.29 pF cap_cmim across Rref keeps Qref's base with the mirror
node on wake-up. Rcb (2 kohm) feeds the cascode base from vcc.

From make signoff, dc and tran benches, no mismatch:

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

Q1 in power-down
----------------

In power-down vcb stays at vcc and Q2 carries no current, so Q1's collector floats up to about
vcb - 0.35 V. The tran bench shows Q1 at up to 1.72 V Vce at fast_hot before the bias wakes, with no
current and its base held to ground through Rfeed. Once Ic1 exceeds 1% of its final value, Vce1 is at
most 1.36 V (fast_hot). We hold the conducting case to 1.4 V in a row of our own. The off case is
listed in signoff/pending, because the kit gives no BVCER to judge it by. Switching the cascode base
off with pd would remove it, at the cost of a second switch in lna_bias.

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
- **No decoupling in the load.** Without the decoupling capacitor, 0.5 nH in the vcc feed detunes the
  tank and S21 at tt falls to 12.7 dB (scratch copy of the sparam deck at tt with xcdec removed), against
  16.7 dB with it.
- **Qref on wake-up.** Without the cap across Rref, Qref's base lagged the mirror node on release of pd,
  and Qref's Vce reached 2.3 V at fast_cold (scratch run of the bias block). Fix: 0.29 pF across Rref.
  The tran bench now shows at most 1.04 V (slow_cold).
- **Emitter resistor for the wrong Le.** Qref's emitter resistor was first sized for a 0.1 nH Le while Le
  became 0.15 nH, and Ic1 read 5.417 mA (-1.5%) at tt. Fix: 5.5 ohm, and Ic1 reads 5.520 mA.

Bench and measurement traps
---------------------------

- ngspice's wrs2p writes nothing unless a vector Rbase exists in the current plot, so the decks set
  ``let Rbase = 50`` after the .sp analysis.
- The transient tone modulates Ic1 by more than 1%, so the wake time is read before the tone starts.
- The power-down current is read clear of the release edge, where the gate drive couples into vcc.
- A 20 ns power-down pulse left Cin still discharging through Rfeed, and Ic1 read 1.2 uA at slow_hot.
  The pulse is now 100 ns, and Ic1 reads 0.04 uA.
