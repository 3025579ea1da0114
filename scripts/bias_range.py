#!/usr/bin/env python3
"""make bias-range: the figures a host can choose by its reference current, at tt.

Runs the dc, sparam, noise and linearity benches of scripts/bias_range.toml (fraku with the
reference current set per corner) through signoff sim, reads the figures each run printed,
and writes a Markdown table to build/bias_range/table.md. Any run that fails or leaves a
figure out shows FAILED in the table and makes the script exit non-zero.
"""
import subprocess
import sys
import tomllib
from pathlib import Path

from datasheet import NUMBER, DatasheetError, read_figures

CONFIG = Path("scripts/bias_range.toml")
OUT = Path("build/bias_range")
BENCHES = ["dc", "sparam", "noise", "linearity"]

# Q2 is 4 x Nx=5 and carries about Ic1 on 20 emitters; the model card covers 3 mA an emitter
Q2_EMITTERS = 20
EMITTER_MAX_MA = 3.0
VCE_LOW_V, VCE_HIGH_V = 0.4, 1.4

# table columns: heading, bench, figure, digits
COLUMNS = [
    ("Ic1 (mA)", "dc", "ic1_ma", 3),
    ("power (mW)", "dc", "power_mw", 2),
    ("Vce1 (V)", "dc", "vce1_v", 3),
    ("Vce2 (V)", "dc", "vce2_v", 3),
    ("NF max (dB)", "noise", "nf_max_db", 2),
    ("S21 min (dB)", "sparam", "s21_min_db", 2),
    ("S11 max (dB)", "sparam", "s11_max_db", 2),
    ("S22 max (dB)", "sparam", "s22_max_db", 2),
    ("1 dB point (dBm)", "linearity", "ip1db_dbm", 1),
    ("Vce limit (dBm)", "linearity", "ip1db_vce_dbm", 1),
    ("usable IP1dB (dBm)", "linearity", "ip1db_usable_dbm", 1),
    ("IIP3 (dBm)", "linearity", "iip3_dbm", 1),
]


def figures_of(folder):
    """Every figure that a run printed once as a number, read as the datasheet reads a run's logs.

    A figure printed with a garbled or a second, different value is left out, so its cell reads
    FAILED; a missing folder or log gives no figures at all.
    """
    try:
        found = read_figures(folder)
    except DatasheetError:
        return {}
    values = {}
    for name, entries in found.items():
        texts = {text for text, _ in entries}
        if len(texts) == 1 and NUMBER.fullmatch(next(iter(texts))):
            values[name] = float(texts.pop())
    return values


def run(bench, corners, config=CONFIG, out=OUT, jobs=None, cwd=None):
    """One signoff sim of a bench at every corner, from the project at cwd; figures per corner and the failures."""
    sim = out / "sim" / bench
    command = ["signoff", "sim", str(config), bench, "--corner", ",".join(corners), "-j", str(jobs or len(corners)),
               "--out", str(sim)]
    print(f"{out.name.replace('_', '-')}:", " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    (out / "logs").mkdir(parents=True, exist_ok=True)
    (out / "logs" / f"{bench}.txt").write_text(done.stdout + done.stderr)
    # every row of fraku is judged at these corners too, so a missed row (exit 1) is a result
    failures = []
    if done.returncode not in (0, 1):
        failures.append(f"{bench}: signoff sim exited with {done.returncode}")
    return {corner: figures_of(sim / "spec" / bench / corner) for corner in corners}, failures


def main():
    corners = tomllib.loads(CONFIG.read_text())["corner"]
    names = [corner["name"] for corner in corners]
    results, failures = {}, []
    for bench in BENCHES:
        results[bench], failed = run(bench, names)
        failures += failed

    lines = ["# Bias range at tt", "", "Written by scripts/bias_range.py (make bias-range); do not edit.", "",
             f"From make bias-range ({CONFIG}): fraku with every cell as signoff configures it, "
             "tt, 1.8 V, 27 C, coil Q 10. Each row is one reference current; Ic1 is about five times it.", ""]
    lines.append("| Iref (mA) | " + " | ".join(heading for heading, _, _, _ in COLUMNS)
                 + " | Q2 mA an emitter |")
    lines.append("|---" * (len(COLUMNS) + 2) + "|")
    for corner in corners:
        name = corner["name"]
        cells = []
        for heading, bench, figure, digits in COLUMNS:
            value = results[bench][name].get(figure)
            if value is None:
                cells.append("**FAILED**")
                failures.append(f"{name}: {bench}.{figure} was not printed")
            else:
                cells.append(f"{value:.{digits}f}")
        ic1 = results["dc"][name].get("ic1_ma")
        if ic1 is None:
            cells.append("**FAILED**")
        else:
            per_emitter = ic1 / Q2_EMITTERS
            cells.append(f"{per_emitter:.3f}")
            if per_emitter > EMITTER_MAX_MA:
                failures.append(f"{name}: Q2 carries {per_emitter:.3f} mA an emitter, above the model's "
                                f"{EMITTER_MAX_MA} mA")
        for figure in ("vce1_v", "vce2_v"):
            value = results["dc"][name].get(figure)
            if value is not None and not VCE_LOW_V <= value <= VCE_HIGH_V:
                failures.append(f"{name}: dc {figure} is {value:.3f} V, outside {VCE_LOW_V} to {VCE_HIGH_V} V")
        lines.append(f"| {corner['params']['iref_ma']:g} | " + " | ".join(cells) + " |")

    finish("bias-range", OUT, lines, failures, "Failures and figures out of range")


def finish(target, out, lines, failures, heading="Failures", logs=True):
    """The table with its failures into out/table.md, printed; exits non-zero on any failure."""
    lines = lines + ["", f"## {heading}", ""]
    lines += [f"- {item}" for item in failures] or ["None."]
    if logs:
        lines += ["", f"signoff sim's output is in {out}/logs, each run's deck and logs in {out}/sim."]
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        sys.exit(f"{target}: {len(failures)} failures, see {out}/table.md")


if __name__ == "__main__":
    main()
