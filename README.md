# fraku

fraku is a Ku-band (10.7 to 12.75 GHz) low-noise amplifier IP for the first stage of a satellite LNB receiver on IHP SG13G2. It is a cascode of two npn13G2 HBTs with inductive emitter degeneration, a 1:5 mirrored bias, a double-tuned output (the collector tank coupled by a cap_cmim tap to a shunt resonator at rfout), and a thick-oxide power-down switch that also cuts and clamps the cascode base. It drives the 50 ohm input of an image-reject mixer.

We use power-constrained simultaneous noise and input match. The input device is 40 emitters (eight npn13G2 of Nx=5), which puts Re(Zopt) at 51 ohm at 5.5 mA and 11.7 GHz. A 0.15 nH emitter coil then sets Re(Zin) near 50 ohm, and a 0.8 nH base coil tunes out the reactance of both Zin and Zopt. A single 10-emitter device would need about 2 nH of base coil, whose Q-10 loss alone costs about 1 dB.

## Block diagram

```
  vcc ---------------------+-----------[Lc 1.03n]--+
                           |                       |
                     +-----------+    col    +-----------+
  rfin --[Lb 0.8n]-->| lna_core  |---------->| lna_load  |--+--> rfout (50 ohm)
                 in  | Q1, Q2,   |           | C1 C2     |  |
                     | Qref bias |           | decoupling| [Lo 0.34n]
                     +-----------+           +-----------+  |
                       | e1  |iref  ^ vcb                  gnd
                  [Le 0.15n] |      |
                       |     |   +--------+
                      gnd    +---| lna_pd |<------------------- pd
                             |   +--------+
  iref (host, 1.1 mA) -------+
```

The coils (Lb, Le, Lc, Lo) are lumped models with Q of 10 at 11.7 GHz in fraku.spice, outside every
drawn cell. lna_core holds the input stage (Q1 as eight npn13G2 of Nx=5, Q2 as four) and its bias,
and is drawn (layout/lna_core.py). lna_load holds the tap C1 from col to rfout, C2 from rfout to gnd
and the local decoupling, and is drawn (layout/lna_load.py). C1 couples the collector tank to the
resonator of Lo and C2 at rfout, which gives the output a second-order match across the band. lna_pd
holds the mirror switch and the cascode base feed, which it cuts and clamps near 2 Vbe in
power-down so that no HBT sees more than 1.4 V. It is still a schematic.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input from the 50 ohm feed, DC-blocked on chip |
| rfout | output | RF output into 50 ohm, at DC ground through Lo (0.34 nH, about 2.5 ohm), so the mixer input must not carry a DC bias of its own |
| vcc | supply | 1.65 to 1.95 V; at most 0.5 nH of wiring to the host's decoupling, since the tank current returns through the local 9.7 pF |
| gnd | supply | ground and substrate |
| iref | input | 1.1 mA (Ic1/5) from vcc, switched off with pd; the node sits at 0.79 to 0.95 V, at least 0.70 V below vcc |
| pd | input | power-down, active high, CMOS levels 0 and vcc |

The drawn core lna_core has the ports in, e1, col, iref, vcb and gnd, and the drawn load lna_load
the ports col, rfout, vcc and gnd. Its emitter strap adds at most
16.6 pH to e1 (printed by `make gds`), so the external emitter coil is 0.133 nH for the 0.15 nH that
the benches simulate as Le.

## Results

Every figure below is from `make signoff` (`signoff run` on signoff/fraku.toml, signoff/lna_core.toml
and signoff/lna_load.toml), with lna_core and lna_load as their extracted layouts (capacitance only)
and lna_pd as a schematic, which is what "extracted" means here. signoff's table marks the fraku rows
"met on the schematic", because lna_pd has no layout, and its note names lna_pd as the cell
simulated from SPICE. The model rows compare the noise-parameter model with .noise runs of the same
netlists. doc/datasheet.rst gives every figure at every corner, with the noise parameters, NF
circles and the Touchstone views.

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| NF, 10.7 to 12.75 GHz | at most 3.5 dB | 2.24 dB | slow_hot | extracted |
| NF at tt (stretch) | at most 2.5 dB | 1.49 dB | tt | extracted |
| NF at 11.7 GHz, lna_core alone with coils and the output network (own row of lna_core.toml) | at most 3.5 dB | 1.97 dB | slow_hot | extracted |
| S11, 10.7 to 12.75 GHz | at most -8 dB | -10.9 dB | slow_hot | extracted |
| S11 (stretch) | at most -10 dB | -10.9 dB | slow_hot | extracted |
| S21 into 50 ohm | at least 12 dB | 15.6 dB | slow_hot | extracted |
| S22, 10.7 to 12.75 GHz (own row) | at most -8 dB | -10.0 dB | slow_cold | extracted |
| S22 at 11.7 GHz, lna_load alone with Lc, Lo and the core's output typed in (own row of lna_load.toml) | at most -8 dB | -9.4 dB | slow_cold | extracted |
| Rollett K, 0.1 to 40 GHz, Q 10 and 30 | above 1 | 2.28 | fast_cold, Q 30 | extracted |
| abs(delta), 0.1 to 40 GHz, Q 10 and 30 | below 1 | 0.971 | fast_cold, Q 30 | extracted |
| Supply power with the bias branch | at most 22 mW | 11.9 mW | tt | extracted |
| Ic1 over corners and 30 mismatch samples | 4.4 to 6.6 mA | 5.88 mA | fast_hot, sample 7 | extracted |
| Largest HBT Vce, active | at most 1.4 V | 1.15 V | fast_hot | extracted |
| 11.7 GHz gain in transient after power-down (main_tt) | at least 12 dB | 18.8 dB | tt | extracted |
| 11.7 GHz gain in transient after power-down (main) | at least 12 dB | 16.9 dB | slow_hot | extracted |
| Qref Vce on wake-up (own row) | at most 1.4 V | 1.10 V | fast_cold | extracted |
| Q1 Vce on wake-up while conducting (own row) | at most 1.4 V | 1.15 V | fast_hot | extracted |
| Q1 Vce over the whole tran record (own row) | at most 1.4 V | 1.25 V | fast_cold | extracted |
| Q2 Vce over the whole tran record (own row) | at most 1.4 V | 1.09 V | fast_hot | extracted |
| LU.b tie distance, own script (own rows) | at most 20 um | lna_core 2.1 um, lna_load 0 um (no N+), 0 violations | | drawn GDS |
| Space beside wide lines, own script (own rows) | 0 violations | 0 in both cells | | drawn GDS |
| DRC, LVS of lna_core and lna_load (their configurations, SIGNOFF PASS) | 0 errors, match | 0, match | | drawn GDS |
| NF of the model against the transistors, 50 ohm through the Q-10 base coil | at most 0.3 dB | 1.2e-6 dB | slow_hot | model against extracted |
| The same, 50 ohm straight at the core input, far from Zopt (own row) | at most 0.3 dB | 2.5e-9 dB | slow_hot | model against extracted |

S21 and S22 at each corner, worst in band (make signoff, extracted):

| Corner | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| S21 (dB) | 18.1 | 17.7 | 15.6 | 18.4 | 17.0 |
| S22 (dB) | -10.4 | -10.0 | -10.1 | -10.1 | -10.6 |

Before the output network was redesigned, S22 was -3.9 dB at fast_cold and S21 14.1 dB at slow_hot
(doc/design_notes.rst, section output network, gives the trade table).

lna_core is 248 x 62 um (15,377 um2, lna_core.area_um2) and lna_load 186 x 41 um (7,682 um2,
lna_load.area_um2). Open items, with their reasons, are kept in signoff/pending, which `make signoff`
prints. The list is empty: every row is met, and both planted circuit faults (rref_equal_rfeed,
coil_loss) and the layout fault (qref_strap) are caught.

## Release

`signoff run --release` was run on signoff/fraku.toml, signoff/lna_core.toml and
signoff/lna_load.toml, with signoff/pending empty. All three ended SIGNOFF PASS (signoff 1.6c). For
fraku the lock, spec (17 of 17 items) and faults (2 of 2) checks passed. For lna_core the lock, pex,
lvs, spec (5 of 5), drc and faults (1 of 1) checks passed, and for lna_load the lock, pex, lvs, spec
(5 of 5) and drc checks. The checks that do not apply to a design with no Liberty view or logic
(logic, liberty, arcs, reference, rebuilt, goals, lef) were reported N/A with their reasons, and
lna_load's faults check too, because no planted fault is aimed at it. The committed views, plots and
datasheet were made from that release run (make views, make plots, make datasheet), whose figures
equal those of make signoff above.

![lna_core](doc/lna_core.png)

![lna_load](doc/lna_load.png)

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
`make signoff` also draws build/gds/lna_core.gds and build/gds/lna_load.gds (`make gds`). `.ci/run`
checks the tools, then runs `make test` and `make signoff`.

Longer records are make targets outside CI:

| Target | Record |
|---|---|
| `make zopt-sweep` | noise parameters of the bare input device against emitter count |
| `make mismatch` | 300 mismatch samples of the dc bench at tt and fast_hot |
| `make area-step` | one instance's area moved by 10%, on the schematic |
| `make crossings` | every bench at the corner crossings (scripts/crossings.toml), table in build/crossings/table.md |
| `make layout-plot` | doc/lna_core.png and doc/lna_load.png from the GDS |
| `make views` | views/fraku_CORNER.s2p, S-parameters from 0.1 to 40 GHz from the stability bench at coil Q 10, with the noise-parameter block over the band from the sparam bench, from the last whole sign-off run in build/signoff |
| `make plots` | doc/plots/*.png (NF, S-parameters in band and from 0.1 to 40 GHz, NF circles, NF against base-coil Q), from the same run |
| `make datasheet` | doc/datasheet.rst from the same run, the views and the plots |

## Files

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file: fraku (top level, the four coils, wire loads between blocks), lna_core, lna_load, lna_pd, coil |
| layout/ | draw.py (the shared drawing helpers), lna_core.py and lna_load.py (draw the cells from the kit's PCells), rules.py (own LU.b and wide-line space measurement), plot.py |
| benches/ | ngspice decks on the whole of fraku (noise, sparam, stability, dc, tran) and their post scripts; model.py, the command bench of the noise-parameter model; core_noise on lna_core alone; load_s22 on lna_load alone |
| fraku/ | measurement code: NF from ngspice noise output, Touchstone reading and writing, band worst values, K and delta, tone DFT, wake-up figures; the noise-parameter model (noise_model.py) and its source-pull decks (source_pull.py) |
| tests/ | pytest tests with known answers; tests/cases holds their decks, tests/faults the planted faults |
| signoff/ | fraku.toml (every locked row and the project's own, lna_core and lna_load extracted), lna_core.toml and lna_load.toml (DRC, LVS, own rows of each drawn cell), the locked fraku.limits.toml and the open items in pending |
| scripts/ | the recorded sweeps, the crossings configuration, and the generators of the views, plots and datasheet |
| views/ | Touchstone files per corner, 0.1 to 40 GHz, with noise parameters in band (generated by scripts/views.py) |
| doc/ | datasheet (generated by scripts/datasheet.py from doc/datasheet.rst.in), design notes, design review, the layout plots of both drawn cells (layout/plot.py) and doc/plots (generated by scripts/plots.py) |
