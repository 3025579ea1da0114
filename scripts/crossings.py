#!/usr/bin/env python3
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("scripts/crossings.toml")
OUT = Path("build/crossings")
BENCHES = ["dc", "sparam", "tran", "noise", "stability", "supply"]

# table columns: heading, bench, figure, worst over the bench's combinations
COLUMNS = [
    ("Ic1 (mA)", "dc", "ic1_ma", None),
    ("power (mW)", "dc", "power_mw", None),
    ("Vce max (V)", "dc", "vce_max_v", None),
    ("S11 max (dB)", "sparam", "s11_max_db", None),
    ("S21 min (dB)", "sparam", "s21_min_db", None),
    ("NF max (dB)", "noise", "nf_max_db", None),
    ("K min", "stability", "k_min", min),
    ("delta max", "stability", "delta_max", max),
    ("gain (dB)", "tran", "gain_db", None),
    ("Vce Q1 tran (V)", "tran", "vce1_wake_max_v", None),
    ("Vce Q2 tran (V)", "tran", "vce2_max_v", None),
    ("pd current (uA)", "tran", "pd_current_ua", None),
    ("wake (ns)", "tran", "wake_ns", None),
    ("guard trip (V)", "supply", "host_guard_rise_v", None),
    ("guard release (V)", "supply", "host_guard_fall_v", None),
    ("sweep points out, host", "supply", "host_out_points", None),
    ("sweep points out, self-biased", "supply", "sb_out_points", None),
]

FIGURE_LINE = re.compile(r"^(\w+) ([^\s:]+)(?: ([^:]+))?: (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (\w+)(?:[^:]*: (\S+))?")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in ")


# CONFIGURATION
def load(path):
    """Corners and rows of a configuration, with the rows of every included file."""
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for name in includes:
        rows += load(Path(name))[1]
    locked = path.name.endswith(".limits.toml")
    rows += [dict(row, locked=locked) for row in data.get("spec", [])]
    return data.get("corner", []), rows


# ONE RUN
def simulate(bench, corner):
    """Figures and row verdicts that signoff sim prints for a bench at a corner."""
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        done = subprocess.CompletedProcess(command, 127, "", f"{error}\n")
    (OUT / "logs" / f"{bench}.{corner}.txt").write_text(done.stdout + done.stderr)

    # signoff empties its folder on the next run, so the deck and logs are kept here
    folder = Path(f"build/signoff/crossings.sim.{bench}/spec/{bench}/{corner}")
    target = OUT / "runs" / bench / corner
    shutil.rmtree(target, ignore_errors=True)
    if folder.is_dir():
        shutil.copytree(folder, target, ignore=shutil.ignore_patterns("*.dat"))

    combinations, verdicts, errors, netlists = {}, {}, [], None
    for line in done.stdout.splitlines():
        found = NETLIST_LINE.match(line)
        if found:
            netlists = found.group(1)
            continue
        found = ROW_LINE.match(line)
        if found:
            verdicts[found.group(1)] = (found.group(2), found.group(3), line[len("row "):])
            continue
        found = FIGURE_LINE.match(line)
        if not found or found.group(1) != bench or found.group(2) != corner:
            continue
        if found.group(3) == "mismatch":
            continue
        figures = {}
        for item in found.group(4).split(", "):
            pair = re.fullmatch(r"(\w+)=(\S+)", item)
            try:
                figures[pair.group(1)] = float(pair.group(2))
            except (AttributeError, ValueError):
                errors.append(found.group(4))
                break
        else:
            combinations[found.group(3) or ""] = figures

    # signoff sim exits 1 for a missed row as well, which is a result and not a failed run
    missed = any(state == "missed" for state, _, _ in verdicts.values())
    if done.returncode not in (0, 1) or (done.returncode == 1 and not missed and not errors):
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or [""]
        errors.append(f"signoff sim exited with {done.returncode}: {last[0]}")
    if not combinations and not errors:
        errors.append("no figures printed")
    return combinations, verdicts, errors, netlists


def worst(combinations, figure, pick):
    values = [figures.get(figure) for figures in combinations.values()]
    if not values or None in values:
        return None
    if pick is None:
        return values[0] if len(values) == 1 else None
    return pick(values)


def margin(row, value):
    """Distance to the nearer bound, negative where the row is missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


# TABLE
def main():
    corners, rows = load(CONFIG)
    if not corners:
        sys.exit(f"crossings: {CONFIG} defines no corner")
    (OUT / "logs").mkdir(parents=True, exist_ok=True)

    results = {}
    for corner in (entry["name"] for entry in corners):
        for bench in BENCHES:
            print(f"crossings: {bench} at {corner}", flush=True)
            results[corner, bench] = simulate(bench, corner)

    # a record is only worth keeping if every run saw the same netlists
    failures = []
    seen = {}
    for (corner, bench), result in results.items():
        if result[3]:
            seen.setdefault(result[3], []).append(f"{bench} {corner}")
    if len(seen) > 1:
        for netlists, runs in seen.items():
            failures.append(f"the netlists changed during the record: {netlists} for {', '.join(runs)}")

    lines = ["# Corner crossings", ""]
    lines += [f"Netlists: {' / '.join(str(netlists) for netlists in seen)}.", ""]
    lines.append("| corner | process | res, cap | hbt | vdd (V) | temp (C) |")
    lines.append("|---|---|---|---|---|---|")
    for entry in corners:
        passives = f"{entry.get('res', '')}, {entry.get('cap', '')}"
        lines.append(
            f"| {entry['name']} | {entry['process']} | {passives} | {entry.get('hbt', '')} "
            f"| {entry['vdd']} | {entry['temp']} |"
        )

    # figures
    lines += ["", "## Figures", ""]
    lines.append("| corner | " + " | ".join(heading for heading, _, _, _ in COLUMNS) + " |")
    lines.append("|---" * (len(COLUMNS) + 1) + "|")
    for entry in corners:
        corner = entry["name"]
        cells = []
        for heading, bench, figure, pick in COLUMNS:
            combinations, _, errors, _ = results[corner, bench]
            value = worst(combinations, figure, pick)
            if errors:
                cells.append("**FAILED**")
                failures.append(f"{corner}: {bench} failed, " + "; ".join(errors))
            elif value is None:
                cells.append("**FAILED**")
                failures.append(f"{corner}: {bench}.{figure} is missing")
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    # rows as signoff judges them
    lines += ["", "## Rows", ""]
    lines.append("| corner | row | locked | margin | verdict |")
    lines.append("|---|---|---|---|---|")
    missed = []
    for entry in corners:
        corner = entry["name"]
        for row in rows:
            bench = row["figure"].split(".")[0]
            locked = "yes" if row["locked"] else "no"
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            unit = f" {row['unit']}" if "unit" in row else ""
            if bench not in BENCHES:
                lines.append(f"| {corner} | {name} | {locked} | | not run: no bench {bench} here |")
                continue
            verdict = results[corner, bench][1].get(row["name"])
            if verdict is None:
                lines.append(f"| {corner} | {name} | {locked} | | **FAILED**: no verdict printed |")
                failures.append(f"{corner}: row {row['name']} has no verdict")
                continue
            state, value, text = verdict
            if state not in ("met", "missed"):
                lines.append(f"| {corner} | {name} | {locked} | | **FAILED**: {text.split(':')[0]} |")
                if not results[corner, bench][2]:
                    failures.append(f"{corner}: row {row['name']} was not judged")
                continue
            distance = margin(row, float(value))
            lines.append(f"| {corner} | {name} | {locked} | {distance:+.4g}{unit} | {text} |")
            if state == "missed":
                missed.append(f"{corner}: row {name} missed by {-distance:.4g}{unit}")

    lines += ["", "## Failures and missed rows", ""]
    failures = list(dict.fromkeys(failures))
    lines += [f"- failed, {item}" for item in failures]
    lines += [f"- {item}" for item in missed]
    if not failures and not missed:
        lines.append("None.")
    lines += ["", f"Printed output of each run is in {OUT}/logs, its deck and logs in {OUT}/runs."]

    (OUT / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        sys.exit(f"crossings: {len(failures)} failures, see {OUT}/table.md")


if __name__ == "__main__":
    main()
