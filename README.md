# fraku

fraku is a Ku-band (10.7 to 12.75 GHz) low-noise amplifier IP for the first stage of a satellite LNB receiver on IHP SG13G2. It is a cascode of two npn13G2 HBTs with inductive emitter degeneration, a 1:5 mirrored bias, a tuned collector load with a cap_cmim tap to 50 ohm, and a thick-oxide power-down switch. It drives the 50 ohm input of an image-reject mixer.

We use power-constrained simultaneous noise and input match. The input device is 40 emitters (eight npn13G2 of Nx=5), which puts Re(Zopt) at 51 ohm at 5.5 mA and 11.7 GHz. A 0.15 nH emitter coil then sets Re(Zin) near 50 ohm, and a 0.8 nH base coil tunes out the reactance of both Zin and Zopt. A single 10-emitter device would need about 2 nH of base coil, whose Q-10 loss alone costs about 1 dB.

## Block diagram

```
  vcc ---------------------+-----------------------+
                           |                       |
                     +-----------+           +-----------+
  rfin --[Lb 0.8n]-->| lna_core  |--- col -->| lna_load  |--> rfout (50 ohm)
                 in  | Q1, Q2,   |           | Lc C1 C2  |
                     | Qref bias |           | decoupling|
                     +-----------+           +-----------+
                       | e1   | iref
                  [Le 0.15n]  +------------------------- iref (host, 1.1 mA)
                       |      |
                      gnd  +--------+
                           | lna_pd |<------------------- pd
                           +--------+
```

The coils (Lb, Le, Lc) are lumped models with Q of 10 at 11.7 GHz and stay outside the drawn core. lna_core holds the input stage (lna_amp) and its bias (lna_bias).

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input from the 50 ohm feed, DC-blocked on chip |
| rfout | output | RF output into 50 ohm, DC-blocked |
| vcc | supply | 1.65 to 1.95 V; at most 0.5 nH of wiring to the host's decoupling, since the tank current returns through the local 9.7 pF |
| gnd | supply | ground and substrate |
| iref | input | 1.1 mA (Ic1/5) from vcc, switched off with pd; the node sits at 0.79 to 0.95 V, at least 0.70 V below vcc |
| pd | input | power-down, active high, CMOS levels 0 and vcc |

## Results

Every figure below is from `signoff run signoff/fraku.toml` (`make signoff`) on the schematic with estimated wire loads, with transistors at every corner. The core is not drawn yet, so no figure is from an extracted layout, and the noise-parameter model is not built.

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| NF, 10.7 to 12.75 GHz | at most 3.5 dB | 1.92 dB | slow_hot | schematic |
| NF at tt (stretch) | at most 2.5 dB | 1.30 dB | tt | schematic |
| S11, 10.7 to 12.75 GHz | at most -8 dB | -11.0 dB | fast_cold | schematic |
| S11 (stretch) | at most -10 dB | -11.0 dB | fast_cold | schematic |
| S21 into 50 ohm | at least 12 dB | 14.0 dB | slow_hot | schematic |
| Rollett K, 0.1 to 40 GHz, Q 10 and 30 | above 1 | 1.50 | fast_cold, Q 30 | schematic |
| abs(delta), 0.1 to 40 GHz, Q 10 and 30 | below 1 | 0.987 | fast_cold, Q 10 | schematic |
| Supply power with the bias branch | at most 22 mW | 11.9 mW | tt | schematic |
| Ic1 over corners and 30 mismatch samples | 4.4 to 6.6 mA | 6.01 mA | fast_hot, sample 28 | schematic |
| Largest HBT Vce, active | at most 1.4 V | 1.20 V | fast_hot | schematic |
| 11.7 GHz gain in transient after power-down (main_tt) | at least 12 dB | 17.7 dB | tt | schematic |
| 11.7 GHz gain in transient after power-down (main) | at least 12 dB | 15.8 dB | slow_hot | schematic |
| Qref Vce on wake-up (own row) | at most 1.4 V | 1.04 V | slow_cold | schematic |
| Q1 Vce on wake-up while conducting (own row) | at most 1.4 V | 1.36 V | fast_hot | schematic |
| NF of the model against the transistors | at most 0.3 dB | not measured | | model not built |

Open items, with their reasons, are in signoff/pending, which `make signoff` prints.

## Running it

The sign-off tool `signoff` is needed, with ngspice and the IHP SG13G2 kit under $PDK_ROOT, and Python 3 with the packages of requirements.txt (numpy, scipy, scikit-rf, pytest). signoff's last line is its verdict, and only SIGNOFF PASS is signed off. While open items remain it ends SIGNOFF OPEN.

```
make signoff    # every bench at every corner through signoff, the table, then signoff/pending
make test       # the measurement code's tests (pytest)
```

`.ci/run` installs the packages, runs `make test`, then `make signoff`. Longer records are make targets outside CI: `make zopt-sweep` (noise parameters of the bare input device against emitter count), `make mismatch` (300 mismatch samples of the dc bench at tt and fast_hot) and `make area-step` (one instance's area moved by 10%).

## Files

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file: fraku (top level, coils, wire loads), lna_core, lna_amp, lna_bias, lna_load, lna_pd, coil |
| benches/ | ngspice decks on the whole of fraku (noise, sparam, stability, dc, tran) and their post scripts |
| fraku/ | measurement code: NF from ngspice noise output, Touchstone reading, band worst values, K and delta, tone DFT, wake-up figures |
| tests/ | pytest tests with known answers; tests/cases holds their decks, tests/faults the planted faults |
| signoff/ | fraku.toml, the locked fraku.limits.toml and the open items in pending |
| scripts/ | the recorded sweeps |
| doc/ | design notes and the design review |
