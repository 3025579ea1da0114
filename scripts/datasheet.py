#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fraku.constants import CENTER_HZ, Z0_OHM, ZERO_CELSIUS_K  # noqa: E402
from fraku.errors import MeasurementError, read_text  # noqa: E402
from fraku.noise_model import NoiseParameters, figure_through_coil, recorded_pad  # noqa: E402
from fraku.source_pull import without_base_coil  # noqa: E402
from fraku.touchstone import read_network, read_s2p  # noqa: E402
from fraku.views import noise_block, read_touchstone, span_text  # noqa: E402

# signoff/NAME.toml with its run folder build/signoff/NAME, and the cells with a run of their own
RUNS = ("fraku", "lna_core", "lna_load", "lna_pd", "lna_pad", "lna_ref")
DRAWN = ("lna_core", "lna_load", "lna_pd", "lna_pad", "lna_ref")
TEMPLATE = "doc/datasheet.rst.in"
OUTPUT = "doc/datasheet.rst"
BIAS_RANGE = "doc/bias_range.md"  # make bias-range
GAIN_TEMPERATURE = "doc/gain_temperature.md"  # make gain-temperature
TEMPERATURE_HEADING = "Temperature (C)"
GAIN_COLUMNS = {"s21_11g7_db": "S21 at 11.7 GHz (dB)", "s21_min_db": "S21 min (dB)", "s21_max_db": "S21 max (dB)",
                "s21_ripple_db": "Ripple (dB)"}
GAIN_DIGITS = 2
LOGS = ("run.log", "post.log", "command.log")
VERDICTS = ("PASS", "OPEN", "FAIL")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"model": "model", "rules": "drawn layout"}  # benches that report no simulated netlist
VIEW_COIL_Q = 10  # the stability run that the views hold
VIEW_S = 1e-3
COIL_QS = (5, 10, 20, 30, 50)
SAME_DB = 0.02
WIDTH = 100
UNMEASURED = "not measured"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TOKEN = re.compile(r"@@(\w+)@@")
IMAGE = re.compile(r"^\.\. (?:image|figure):: (\S+)\s*$", re.M)
PLOT_RUN = re.compile(r"run folder (\S+)")
PLOT_REPORT = re.compile(r"SIGNOFF (\w+), signoff ([^\s,]+)")
PNG = b"\x89PNG\r\n\x1a\n"


class DatasheetError(Exception):
    pass


@dataclass
class Line:
    label: str
    bench: str
    figure: str
    digits: int
    rows: tuple = ()  # rows that hold the figure
    at: str = ""  # rest of the run folder's name, e.g. qcoil=10
    pick: object = None  # min or max over the mismatch samples


# FIGURE TABLES
# A figure comes from its rows' values where they hold it, else from the bench's own log line.
TABLES = {
    "noise_match": ("fraku", [
        Line("NF, worst in band (dB)", "noise", "nf_max_db", 2, ("nf_max", "nf_tt_stretch")),
        Line("NF at 11.7 GHz (dB)", "noise", "nf_11g7_db", 2),
        Line("S11, worst in band (dB)", "sparam", "s11_max_db", 1, ("s11_max", "s11_stretch")),
        Line("S21, least in band (dB)", "sparam", "s21_min_db", 1, ("s21_min",)),
        Line("S22, worst in band (dB)", "sparam", "s22_max_db", 1, ("s22_max",)),
        Line("S12, worst in band (dB)", "sparam", "s12_max_db", 1),
        Line("Gain at 11.7 GHz, transient (dB)", "tran", "gain_db", 1, ("main", "main_tt")),
    ]),
    "stability": ("fraku", [
        Line("K, least, Q 10", "stability", "k_min", 2, ("k_min",), "qcoil=10"),
        Line("K, least, Q 30", "stability", "k_min", 2, ("k_min",), "qcoil=30"),
        Line("abs(delta), greatest, Q 10", "stability", "delta_max", 3, ("delta_max",), "qcoil=10"),
        Line("abs(delta), greatest, Q 30", "stability", "delta_max", 3, ("delta_max",), "qcoil=30"),
    ]),
    "gain_flatness": ("fraku", [
        Line("S21 at 11.7 GHz (dB)", "sparam", "s21_11g7_db", 2),
        Line("S21, least in band (dB)", "sparam", "s21_min_db", 2, ("s21_min",)),
        Line("S21, greatest in band (dB)", "sparam", "s21_max_db", 2),
        Line("Ripple, peak to peak in band (dB)", "sparam", "s21_ripple_db", 2),
    ]),
    "bias": ("fraku", [
        Line("Supply power (mW)", "dc", "power_mw", 1, ("power",)),
        Line("Ic1, no mismatch (mA)", "dc", "ic1_ma", 3, ("ic_input",)),
        Line("Ic1, least of the samples (mA)", "dc", "ic1_ma", 3, ("ic_input",), pick=min),
        Line("Ic1, greatest of the samples (mA)", "dc", "ic1_ma", 3, ("ic_input",), pick=max),
        Line("iref node (V)", "dc", "vmirror_v", 3),
        Line("iref headroom to vcc (V)", "dc", "mirror_headroom_v", 3),
    ]),
    "power_down": ("fraku", [
        Line("Wake-up time (ns)", "tran", "wake_ns", 0),
        Line("vcc current in power-down (uA)", "tran", "pd_current_ua", 2, ("pd_current",)),
        Line("Ic1 in power-down (uA)", "tran", "pd_ic1_ua", 2),
    ]),
    "isolation": ("fraku", [
        Line("S21 in power-down, greatest in band (dB)", "sparam_off", "s21_off_max_db", 1, ("s21_off_max",)),
        Line("S12 in power-down, greatest in band (dB)", "sparam_off", "s12_off_max_db", 1),
        Line("S11 in power-down, greatest in band (dB)", "sparam_off", "s11_off_max_db", 1),
        Line("S22 in power-down, greatest in band (dB)", "sparam_off", "s22_off_max_db", 1),
        Line("vcb at the operating point (V)", "sparam_off", "vcb_op_v", 3),
        Line("vcb, op against settled tran (mV)", "sparam_off", "vcb_delta_mv", 3, ("off_op_vcb",)),
        Line("iref node, op against settled tran (uV)", "sparam_off", "mirror_delta_uv", 3, ("off_op_mirror",)),
        Line("Ic1, op against settled tran (nA)", "sparam_off", "ic1_delta_na", 3, ("off_op_ic1",)),
    ]),
    "linearity": ("fraku", [
        Line("Gain at -40 dBm, 11.7 GHz (dB)", "linearity", "small_signal_gain_db", 2),
        Line("Input 1 dB compression point (dBm)", "linearity", "ip1db_dbm", 1),
        Line("Input level where a Vce leaves 0.4 to 1.4 V (dBm)", "linearity", "ip1db_vce_dbm", 1),
        Line("Usable IP1dB, the lower of the two (dBm)", "linearity", "ip1db_usable_dbm", 1, ("ip1db_min",)),
        Line("Q2 Vce at -27 dBm, lowest (V)", "linearity", "vce2_min_v_m27dbm", 3),
        Line("Q2 Vce at -27 dBm, highest (V)", "linearity", "vce2_max_v_m27dbm", 3),
        Line("Q1 Vce at -27 dBm, lowest (V)", "linearity", "vce1_min_v_m27dbm", 3),
        Line("Q1 Vce at -27 dBm, highest (V)", "linearity", "vce1_max_v_m27dbm", 3),
        Line("IIP3, two tones at 11.65 and 11.75 GHz (dBm)", "linearity", "iip3_dbm", 1, ("iip3_min",)),
        Line("IM3 slope, -40 to -35 dBm (dB/dB)", "linearity", "im3_slope", 2),
        Line("Q2 Vce at -35 dBm a tone, lowest (V)", "linearity", "vce2_min_v_pair_m35dbm", 3),
        Line("Q2 Vce at -35 dBm a tone, highest (V)", "linearity", "vce2_max_v_pair_m35dbm", 3),
    ]),
    "vce": ("fraku", [
        Line("Largest HBT Vce, active (V)", "dc", "vce_max_v", 2, ("vce_max",)),
        Line("Q1, whole tran record (V)", "tran", "vce1_wake_max_v", 2, ("vce1_record",)),
        Line("Q1 on wake-up, conducting (V)", "tran", "vce1_on_wake_max_v", 2, ("vce1_wake_on",)),
        Line("Q2, whole tran record (V)", "tran", "vce2_max_v", 2, ("vce2_record",)),
        Line("Qref on wake-up (V)", "tran", "vce_ref_wake_max_v", 2, ("vce_ref_wake",)),
    ]),
    "modes": ("fraku", [
        Line("Ic1, host reference, no mismatch (mA)", "dc", "ic1_ma", 3, ("ic_input",)),
        Line("Ic1, host reference, least of the samples (mA)", "dc", "ic1_ma", 3, ("ic_input",), pick=min),
        Line("Ic1, host reference, greatest of the samples (mA)", "dc", "ic1_ma", 3, ("ic_input",), pick=max),
        Line("Ic1, on-chip reference, no mismatch (mA)", "dc_sb", "ic1_ma", 3, ("ic_input_sb",)),
        Line("Ic1, on-chip reference, least of the samples (mA)", "dc_sb", "ic1_ma", 3, ("ic_input_sb",), pick=min),
        Line("Ic1, on-chip reference, greatest of the samples (mA)", "dc_sb", "ic1_ma", 3, ("ic_input_sb",),
             pick=max),
        Line("Supply power, host reference (mW)", "dc", "power_mw", 1, ("power",)),
        Line("Supply power, on-chip reference (mW)", "dc_sb", "power_mw", 1, ("power_sb",)),
        Line("NF, worst in band, host reference (dB)", "noise", "nf_max_db", 2, ("nf_max",)),
        Line("NF, worst in band, on-chip reference (dB)", "noise_sb", "nf_sb_max_db", 2, ("nf_sb_max",)),
        Line("NF penalty at the same Ic1 (dB)", "noise_sb", "nf_sb_penalty_db", 4, ("nf_sb_penalty",)),
        Line("Gain at 11.7 GHz after wake-up, on-chip reference (dB)", "tran_sb", "gain_db", 1, ("main_sb",)),
        Line("Wake-up time, host reference (ns)", "tran", "wake_ns", 0),
        Line("Wake-up time, on-chip reference (ns)", "tran_sb", "wake_ns", 0),
        Line("Ic1 at half its final value, on-chip reference (ns)", "tran_sb", "half_ic1_ns", 0),
        Line("vcc current in power-down, host reference (uA)", "tran", "pd_current_ua", 2, ("pd_current",)),
        Line("vcc current in power-down, on-chip reference (uA)", "tran_sb", "pd_current_ua", 2, ("pd_current_sb",)),
    ]),
    "vce_sb": ("fraku", [
        Line("Q1, whole tran record (V)", "tran_sb", "vce1_wake_max_v", 2, ("vce1_record_sb",)),
        Line("Q1 on wake-up, conducting (V)", "tran_sb", "vce1_on_wake_max_v", 2, ("vce1_wake_on_sb",)),
        Line("Q1 while conducting, lowest (V)", "tran_sb", "vce1_on_min_v", 2, ("vce1_floor_sb",)),
        Line("Q2, whole tran record (V)", "tran_sb", "vce2_max_v", 2, ("vce2_record_sb",)),
        Line("Q2 while Q1 conducts, lowest (V)", "tran_sb", "vce2_on_min_v", 2, ("vce2_floor_sb",)),
        Line("Qref on wake-up (V)", "tran_sb", "vce_ref_wake_max_v", 2, ("vce_ref_wake_sb",)),
    ]),
    "ref_iout": ("lna_ref", [
        Line("iout into 0.87 V, no mismatch (mA)", "ref_iout", "iout_ma", 3, ("iout_window",)),
        Line("iout, least of the samples (mA)", "ref_iout", "iout_ma", 3, ("iout_window",), pick=min),
        Line("iout, greatest of the samples (mA)", "ref_iout", "iout_ma", 3, ("iout_window",), pick=max),
        Line("iout change over 1.65 to 1.95 V (%)", "ref_iout", "supply_pct", 2, ("supply_sensitivity",)),
        Line("Half of iout after pd's release (ns)", "ref_iout", "half_ns", 2, ("half_iout",)),
        Line("iout's peak on wake-up (mA)", "ref_iout", "peak_ma", 2),
        Line("vcc current in power-down (uA)", "ref_iout", "pd_ua", 4, ("pd_current_ref",)),
    ]),
    "core_noise": ("lna_core", [Line("NF at 11.7 GHz (dB)", "core_noise", "nf_db", 2, ("nf_core",))]),
    "load_s22": ("lna_load", [Line("S22 at 11.7 GHz (dB)", "load_s22", "s22_11g7_db", 2, ("s22_load",))]),
    "pd_mirror": ("lna_pd", [Line("iref node in power-down at 1.1 mA (V)", "pd_mirror", "mirror_v", 3,
                                  ("pd_mirror_low",))]),
    "esd_row": ("fraku", [
        Line("Q1 reverse Vbe, largest of the six cases (V)", "esd", "q1_reverse_vbe_max_v", 3, ("q1_reverse_vbe",)),
        Line("Any HBT's Vce while it conducts (V)", "esd", "hbt_vce_on_max_v", 3, ("esd_hbt_vce_on_max",)),
        Line("Any HBT's Vcb (V)", "esd", "hbt_vcb_max_v", 3, ("esd_hbt_vcb_max",)),
        Line("Any HBT's reverse Vbe (V)", "esd", "hbt_reverse_vbe_max_v", 3, ("esd_hbt_reverse_vbe_max",)),
        Line("Any MOS's gate voltage (V)", "esd", "mos_gate_max_v", 3, ("esd_mos_gate_max",)),
    ]),
    "hbt_records": ("fraku", [
        Line(f"{label}, {quantity} (V)", bench, f"hbt_{figure}_max_v", 3, (f"{bench}_hbt_{figure}_max",))
        for bench, label in (("tran", "Host-reference mode"), ("tran_sb", "Self-biased mode"))
        for quantity, figure in (("Vce", "vce"), ("Vcb", "vcb"), ("reverse Vbe", "reverse_vbe"))
    ]),
    **{f"esd_{case}": ("fraku", [
        Line("rfin against the zapper's return, peak (V)", "esd", f"rfin_peak_v_{case}", 2),
        Line("vcc, peak (V)", "esd", f"vcc_peak_v_{case}", 2),
        Line("Zapper current, peak (A)", "esd", f"zap_current_a_{case}", 3),
        Line("Primary diodes' current, peak (A)", "esd", f"diode_current_a_{case}", 3),
        Line("Secondary clamp current, peak (A)", "esd", f"clamp_current_a_{case}", 4),
        Line("Q1 forward Vbe, peak (V)", "esd", f"q1_forward_vbe_v_{case}", 3),
        Line("Q1 reverse Vbe, peak (V)", "esd", f"q1_reverse_vbe_v_{case}", 3),
        Line("Q1 Vce, peak (V)", "esd", f"q1_vce_v_{case}", 2),
        Line("Q1 Vcb, peak (V)", "esd", f"q1_vcb_v_{case}", 2),
        Line("Q2 Vce, peak (V)", "esd", f"q2_vce_v_{case}", 2),
        Line("Q2 Vcb, peak (V)", "esd", f"q2_vcb_v_{case}", 2),
        Line("Qref Vce, peak (V)", "esd", f"qref_vce_v_{case}", 2),
        Line("Qref Vcb, peak (V)", "esd", f"qref_vcb_v_{case}", 2),
    ]) for case in ("gnd_pos", "gnd_neg", "vcc_pos", "vcc_neg", "gnd_pos_sb", "vcc_neg_sb")},
    "pad_cap": ("lna_pad", [
        Line("Capacitance at 11.7 GHz, rfin at 0 V (fF)", "pad_cap", "pad_cap_ff", 1, ("pad_cap",)),
        Line("Conductance at 11.7 GHz, rfin at 0 V (mS)", "pad_cap", "pad_g_ms", 3),
    ]),
}


# FILES
def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_json(path):
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: file not found")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{shown(path)}: cannot be read as JSON ({error})") from None


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{what} is {value!r}, not a finite number")
    return float(value)


def markdown_table(path):
    """Header and body of the Markdown table in a file."""
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    cells = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines]
    if len(cells) < 2:
        raise DatasheetError(f"{shown(path)}: holds no table")
    return cells[0], cells[2:]


def read_figures(folder):
    """Every `name = text` line of a run folder's logs, as name: [(text, place)]."""
    if not folder.is_dir():
        raise DatasheetError(f"{shown(folder)}: run folder not found")
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{shown(folder)}: holds none of {', '.join(LOGS)}")
    found = {}
    for path in logs:
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            if match := FIGURE_LINE.match(line):
                found.setdefault(match[1], []).append((match[2], f"{shown(path)}:{number}"))
    return found


def load_config(path, root):
    """Corners and rows of a configuration with its included files."""
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: configuration not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: cannot be read as TOML ({error})") from None
    corners, rows = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more = load_config(root / name, root)
        corners += more[0]
        rows += more[1]
    return corners + data.get("corner", []), rows + data.get("spec", [])


def limit_text(row, corners=None, unit=True):
    """The limit in words, or as signoff's table writes it without corners."""
    if corners is None:
        return ", ".join(([f"at least {row['min']:g}"] if "min" in row else []) +
                         ([f"at most {row['max']:g}"] if "max" in row else []))
    suffix = f" {row['unit']}" if unit and row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{suffix}"
    else:
        text = f"at least {row['min']:g}{suffix}" if "min" in row else f"at most {row['max']:g}{suffix}"
    if row.get("corners") and set(row["corners"]) != set(corners):
        text += f" at {', '.join(row['corners'])}"
    return f"stretch {text}" if row.get("stretch") else text


def folder_name(where):
    return re.sub(r"[ =]+", "_", where.strip())


# SIGN-OFF RUN
@dataclass
class Row:
    name: str
    config: dict
    worst: str
    where: str
    status: str
    values: dict  # where: value


class Run:
    def __init__(self, folder, config, root, made_by):
        self.folder, self.root, self.made_by = Path(folder), root, made_by
        self.name = Path(config).stem
        self.corners, configs = load_config(root / config, root)
        self.corner_names = [corner["name"] for corner in self.corners]
        self.logs = {}

        report = self.report = read_json(self.folder / "report.json")
        if report.get("name") != self.name:
            raise DatasheetError(f"{shown(self.folder)}: report.json is of {report.get('name')!r}, "
                                 f"expected {self.name!r}")
        if report.get("verdict") not in VERDICTS:
            raise DatasheetError(f"{shown(self.folder)}: verdict {report.get('verdict')!r} is not that of "
                                 f"a whole run ({', '.join(VERDICTS)})")
        if report.get("not_run"):
            raise DatasheetError(f"{shown(self.folder)}: checks not run: {', '.join(report['not_run'])}")

        # rows, in the configuration's order
        table = self.folder / "spec" / "table.md"
        header, body = markdown_table(table)
        if header != TABLE_HEADER:
            raise DatasheetError(f"{shown(table)}: header is not {' | '.join(TABLE_HEADER)}")
        if len(body) != len(configs):
            raise DatasheetError(f"{shown(table)}: {len(body)} rows, the configuration has {len(configs)}; "
                                 f"run make signoff again")
        values = self.read_values(self.folder / "spec" / "values.csv")
        self.rows = []
        for config, cells in zip(configs, body):
            about = config.get("about", config["name"])
            if cells[:2] != [about, limit_text(config)]:
                raise DatasheetError(f"{shown(table)}: row {config['name']} reads {cells[0]!r}, {cells[1]!r}, the "
                                     f"configuration gives {about!r}, {limit_text(config)!r}")
            self.rows.append(Row(config["name"], config, cells[2], cells[4], cells[7], values.pop(config["name"], {})))
        if values:
            raise DatasheetError(f"{shown(self.folder)}: values.csv holds row {', '.join(values)}, "
                                 f"which the configuration lacks")

    @staticmethod
    def read_values(path):
        if not path.is_file():
            raise DatasheetError(f"{shown(path)}: file not found")
        values = {}
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUES_HEADER:
                raise DatasheetError(f"{shown(path)}: header is {reader.fieldnames}")
            for number, entry in enumerate(reader, start=2):
                if not NUMBER.fullmatch(entry["value"] or ""):
                    raise DatasheetError(f"{shown(path)}:{number}: value {entry['value']!r} is not a number")
                values.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
        return values

    @property
    def label(self):
        made_by = self.made_by
        if self.report.get("release") is True and made_by == "make signoff":
            made_by = "signoff run --release"
        return f"{made_by}, signoff {self.report.get('version', '(no version)')}, SIGNOFF {self.report['verdict']}"

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{self.name}: the configuration has no row {name}")

    def rows_of(self, figure):
        return [row.name for row in self.rows if row.config["figure"] == figure]

    def holders(self, bench, figure, names):
        rows = [self.row(name) for name in names]
        for row in rows:
            if row.config["figure"] != f"{bench}.{figure}":
                raise DatasheetError(f"{self.name}: row {row.name} holds {row.config['figure']}, not {bench}.{figure}")
        return rows

    def value(self, bench, figure, where, rows=()):
        for row in self.holders(bench, figure, rows):
            if where in row.values:
                return row.values[where]

        # no row holds it there, so the bench's own line
        folder = self.folder / "spec" / bench / folder_name(where)
        if folder not in self.logs:
            self.logs[folder] = read_figures(folder)
        entries = self.logs[folder].get(figure)
        if not entries:
            raise DatasheetError(f"{shown(folder)}: no line `{figure} = number` in its logs")
        for text, place in entries:
            if not NUMBER.fullmatch(text):
                raise DatasheetError(f"{place}: `{figure} = {text}` is not a number")
        found = {float(text) for text, _ in entries}
        if len(found) > 1:
            raise DatasheetError(f"{shown(folder)}: {figure} is printed with {len(found)} different values")
        return found.pop()

    def measured(self, bench, figure, where, rows=()):
        """value, or None where signoff itself left a row of this bench unmeasured there."""
        try:
            return self.value(bench, figure, where, rows)
        except DatasheetError:
            if self.missed(bench, where):
                return None
            raise

    def missed(self, bench, where):
        return any(row.config["figure"].startswith(bench + ".") and not row.status.startswith("met")
                   and folder_name(where) not in map(folder_name, row.values) for row in self.rows)

    def reason(self, row):
        spec = self.report.get("checks", {}).get("spec", {})
        for item in spec.get("items", []):
            if item.get("name") == row.name:
                return "; ".join(text for text in (item.get("text"), item.get("pending")) if text)
        notes = [note for note in spec.get("notes", []) if note.startswith(f"stretch row {row.name},")]
        return notes[0] if notes else "signoff's report gives no reason"

    def changed_inputs(self):
        changed = []
        for name, digest in sorted(self.report.get("inputs", {}).items()):
            if name.startswith("build/"):
                continue  # products of the run's own make, rebuilt with new time stamps
            path = self.root / name
            if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                changed.append(name)
        return changed

    def check_netlists(self):
        """The template calls the drawn cells extracted and every other cell a schematic."""
        paths = sorted((self.folder / "netlists").glob("*.spice"))
        names = {path.name for path in paths}

        # a cell that names its own extracted netlist keeps its schematic beside it, for LVS
        def wrong(path):
            cell = path.name.partition(".")[0]
            if path.name.endswith(".schematic.spice"):
                return cell in DRAWN and f"{cell}.spice" not in names
            return cell not in DRAWN

        if not paths or any(wrong(path) for path in paths):
            raise DatasheetError(f"{shown(self.folder / 'netlists')}: holds {', '.join(path.name for path in paths)}, "
                                 f"the datasheet has {', '.join(DRAWN)} extracted and every other cell as a schematic")


# RST
def paragraph(text, indent=""):
    return textwrap.fill(text, WIDTH, initial_indent=indent, subsequent_indent=indent,
                         break_long_words=False, break_on_hyphens=False)


def simple_table(header, rows):
    for row in rows:
        if len(row) != len(header) or any(not cell for cell in row):
            raise DatasheetError(f"table {header[0]!r} has an empty or missing cell in {row}")
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def number(value, digits):
    if value is None:
        return UNMEASURED
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def impedance(value):
    return f"{number(value.real, 1)} {'-' if value.imag < 0 else '+'} j{number(abs(value.imag), 1)}"


def corner_rows(header, models, cells):
    """A table with a row a corner, from cells(corner, model), or `not measured` without a model."""
    return simple_table(header, [[corner, *(cells(corner, model) if model else [UNMEASURED] * (len(header) - 1))]
                                 for corner, model in models])


# TABLES FROM ROWS AND FIGURES
def line_value(run, line, corner):
    where = f"{corner} {line.at}".strip()
    if line.pick is None:
        return run.measured(line.bench, line.figure, where, line.rows)
    count = line.rows and run.row(line.rows[0]).config.get("samples")
    if not count:
        raise DatasheetError(f"{run.name}: {line.label} has no row with mismatch samples")
    values = [run.measured(line.bench, line.figure, f"{where} sample {index}", line.rows)
              for index in range(1, count + 1)]
    return None if None in values else line.pick(values)


def line_limits(run, line):
    configs = [row.config for row in run.holders(line.bench, line.figure, line.rows)]

    def bounds(config):
        return config.get("min"), config.get("max"), bool(config.get("stretch"))

    # a row at some corners says nothing more than one at every corner with the same bounds
    wide = {bounds(config) for config in configs if not config.get("corners")}
    texts = [limit_text(config, run.corner_names, unit=False) for config in configs
             if not (config.get("corners") and bounds(config) in wide)]
    return ", ".join(dict.fromkeys(texts)) or "not a row"


def figure_table(run, lines):
    rows = [[line.label, line_limits(run, line),
             *(number(line_value(run, line, corner), line.digits) for corner in run.corner_names)] for line in lines]
    return simple_table(["Figure", "Limit", *run.corner_names], rows)


def summary_table(runs, sources):
    rows = []
    for run in runs:
        for row in run.rows:
            unit = f" {row.config['unit']}" if row.config.get("unit") else ""
            where = re.sub(r"^(\S+) ", r"\1, ", re.sub(r"\bqcoil=(\S+)", r"Q \1", row.where))
            rows.append([f"``{row.name}``", limit_text(row.config, run.corner_names),
                         row.worst + unit if row.worst else UNMEASURED, where or "none",
                         sources(run, row.config["figure"].split(".")[0]), row.status])
    return simple_table(["Row", "Limit", "Worst", "Where", "From", "Status"], rows)


def open_rows(runs):
    lines = ["- " + paragraph(f"``{row.name}`` ({run.name}), {row.status}: {run.reason(row)}.", "  ")[2:]
             for run in runs for row in run.rows if not row.status.startswith("met")]
    if not lines:
        return "Every row of every configuration is met."
    return "These rows are not met, with signoff's reason:\n\n" + "\n".join(lines)


# GAIN AGAINST TEMPERATURE
def read_gain_temperature(path):
    """Temperature and figures of each row of the make gain-temperature table, as (temp, {figure: value})."""
    header, body = markdown_table(path)
    wanted = [TEMPERATURE_HEADING, *GAIN_COLUMNS.values()]
    if header[:len(wanted)] != wanted:
        raise DatasheetError(f"{shown(path)}: header is not {' | '.join(wanted)}")
    rows = []
    for cells in body:
        if not all(NUMBER.fullmatch(cell) for cell in cells[:len(wanted)]):
            raise DatasheetError(f"{shown(path)}: row {' | '.join(cells)} is not all numbers")
        temperature, *values = (float(cell) for cell in cells[:len(wanted)])
        rows.append((temperature, dict(zip(GAIN_COLUMNS, values))))
    if len({temperature for temperature, _ in rows}) < 2:
        raise DatasheetError(f"{shown(path)}: fewer than two temperatures, so no slope")
    return rows


def slope_per_10c(temperatures, values):
    """Least-squares slope of values against temperatures (C), in units per 10 C."""
    return 10.0 * float(np.polyfit(np.asarray(temperatures, float), np.asarray(values, float), 1)[0])


def typical_corner(run):
    for corner in run.corners:
        if (corner["process"], corner["vdd"], corner["temp"]) == ("tt", 1.8, 27) and \
                all(corner.get(key, "typ") == "typ" for key in ("res", "cap", "hbt")):
            return corner["name"]
    raise DatasheetError(f"{run.name}: no corner at tt, 1.8 V and 27 C to check the temperature table against")


def gain_temperature(run, path):
    """The table, and the slope of S21 at 11.7 GHz and of the least S21, in dB per 10 C.

    The 27 C row must give the run's own figures at its typical corner, so a table left from an
    earlier design fails here rather than being printed beside the new one.
    """
    rows = read_gain_temperature(path)
    same = [(temperature, values) for temperature, values in rows if temperature == 27]
    if len(same) != 1:
        raise DatasheetError(f"{shown(path)}: holds {len(same)} rows at 27 C, expected one")
    corner = typical_corner(run)
    for figure, value in same[0][1].items():
        expected = run.value("sparam", figure, corner, run.rows_of(f"sparam.{figure}"))
        if abs(value - expected) > 0.5 * 10 ** -GAIN_DIGITS + 1e-9:
            raise DatasheetError(f"{shown(path)}: {GAIN_COLUMNS[figure]} at 27 C reads {value:g}, the sparam "
                                 f"bench of {run.name} at {corner} gives {expected:.4f}; "
                                 f"run make gain-temperature again")
    temperatures = [temperature for temperature, _ in rows]
    slopes = {figure: slope_per_10c(temperatures, [values[figure] for _, values in rows])
              for figure in ("s21_11g7_db", "s21_min_db")}
    return simple_table(*markdown_table(path)), slopes


# NOISE MODEL
@dataclass
class Model:
    temperature_k: float
    frequency: float
    inductance: float
    pad: complex
    core: NoiseParameters
    rfin: NoiseParameters
    nf_model: float
    nf_transistor: float
    nf_error: float
    far_model: float
    far_transistor: float
    far_error: float


def noise_parameters(block, what):
    try:
        keys = ("rn_ohm", "gu_s", "gc_s", "bc_s")
        parameters = NoiseParameters(*(finite(block[key], f"{what}.{key}") for key in keys))
        fmin_db, zopt = finite(block["fmin_db"], f"{what}.fmin_db"), complex(*block["zopt_ohm"])
        own_fmin_db, own_zopt = parameters.fmin_db, parameters.zopt
    except (KeyError, TypeError, ValueError, MeasurementError) as error:
        raise DatasheetError(f"{what} is not a noise-parameter block ({error})") from None
    if parameters.rn <= 0:
        raise DatasheetError(f"{what}: Rn = {parameters.rn:g} ohm is not positive")
    if abs(own_fmin_db - fmin_db) > 0.01:
        raise DatasheetError(f"{what}: fmin_db is {fmin_db:.4f} dB, its Rn, Gu, Gc and Bc give {own_fmin_db:.4f} dB")
    if not abs(own_zopt - zopt) <= 0.01 * abs(own_zopt) + 0.05:
        raise DatasheetError(f"{what}: zopt_ohm is {zopt:.4g}, its Rn, Gu, Gc and Bc give {own_zopt:.4g}")
    return parameters


def read_model(run, corner, base_coil_h):
    path = run.folder / "spec" / "model" / corner / "model.json"
    data, what = read_json(path), shown(path)
    if data.get("corner") != corner:
        raise DatasheetError(f"{what}: corner is {data.get('corner')!r}, expected {corner!r}")
    temperature = finite(data.get("temperature_c"), f"{what}: temperature_c")
    expected = run.corners[run.corner_names.index(corner)]["temp"]
    if not math.isclose(temperature, expected, abs_tol=1e-9):
        raise DatasheetError(f"{what}: temperature_c is {temperature:g}, the corner's is {expected}")
    frequency = finite(data.get("frequency_hz"), f"{what}: frequency_hz")
    if not math.isclose(frequency, CENTER_HZ, rel_tol=1e-5):
        raise DatasheetError(f"{what}: frequency_hz is {frequency:g}, expected {CENTER_HZ:g}")
    coil = data.get("base_coil") or {}
    inductance = finite(coil.get("inductance_h"), f"{what}: base_coil.inductance_h")
    if not math.isclose(inductance, base_coil_h, rel_tol=1e-5):
        raise DatasheetError(f"{what}: the base coil is {inductance:g} H, circuits/fraku.spice has {base_coil_h:g} H")
    if not math.isclose(finite(coil.get("q"), f"{what}: base_coil.q"), 10.0):
        raise DatasheetError(f"{what}: the base coil's Q is {coil.get('q')}, the benches use 10")

    def figure(name):
        return run.value("model", name, corner, run.rows_of(f"model.{name}"))

    try:
        pad = recorded_pad(data)
    except MeasurementError as error:
        raise DatasheetError(f"{what}: {error}") from None

    model = Model(temperature + ZERO_CELSIUS_K, frequency, inductance, pad,
                  noise_parameters(data.get("core_input"), f"{what}: core_input"),
                  noise_parameters(data.get("rfin"), f"{what}: rfin"),
                  figure("nf_model_db"), figure("nf_transistor_db"), figure("nf_error_db"),
                  figure("far_model_db"), figure("far_transistor_db"), figure("far_error_db"))

    # the coil-Q table cascades the core's parameters with the pad, so they must give the bench's own 50 ohm figure
    through = figure_through_coil(model.core, inductance, 10.0, model.temperature_k, Z0_OHM, frequency, pad)
    for name, value in (("nf_model_db", model.nf_model), ("rfin at 50 ohm", float(model.rfin.figure_db(Z0_OHM)))):
        if abs(through - value) > SAME_DB:
            raise DatasheetError(f"{what}: core_input through the pad and the Q-10 base coil gives {through:.3f} dB, "
                                 f"{name} is {value:.3f} dB")
    return model


def base_coil(root):
    path = root / "circuits" / "fraku.spice"
    try:
        return without_base_coil(read_text(path))[1]
    except MeasurementError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None


def read_models(run, base_coil_h):
    """Corner and Model, or None where signoff left the model bench unmeasured."""
    models, problems = [], []
    for corner in run.corner_names:
        try:
            models.append((corner, read_model(run, corner, base_coil_h)))
        except DatasheetError as error:
            if not run.missed("model", corner):
                problems.append(str(error))
            models.append((corner, None))
    if problems:
        raise DatasheetError("\n".join(problems))
    return models


def parameter_table(run, models, plane, transistor_zopt=False):
    header = ["Corner", "Fmin (dB)", "Zopt (ohm)", "abs(Gopt)", "angle(Gopt) (deg)", "Rn (ohm)"]

    def cells(corner, model):
        parameters = getattr(model, plane)
        gamma = parameters.gamma_opt(Z0_OHM)
        found = [number(parameters.fmin_db, 2), impedance(parameters.zopt), number(abs(gamma), 3),
                 number(math.degrees(math.atan2(gamma.imag, gamma.real)), 0), number(parameters.rn, 1)]
        if transistor_zopt:
            parts = [run.measured("sparam", name, corner) for name in ("zopt_re_ohm", "zopt_im_ohm")]
            found.append(UNMEASURED if None in parts else impedance(complex(*parts)))
        return found

    return corner_rows(header + ["Zopt, sparam bench (ohm)"] * transistor_zopt, models, cells)


def model_table(run, models):
    header = ["Corner", "NF model (dB)", "NF transistors (dB)", "Error (dB)",
              "Far NF model (dB)", "Far NF transistors (dB)", "Far error (dB)"]
    table = corner_rows(header, models, lambda corner, model: [
        number(value, 3) for value in (model.nf_model, model.nf_transistor, model.nf_error,
                                       model.far_model, model.far_transistor, model.far_error)])
    limits = []
    for label, figure in (("Error", "model.nf_error_db"), ("Far error", "model.far_error_db")):
        rows = [run.row(name) for name in run.rows_of(figure)]
        if not rows:
            limits.append(f"{label} is not a row.")
        else:
            text = limit_text(rows[0].config, run.corner_names)
            limits.append(f"{label} is row ``{rows[0].name}`` ({text}, {rows[0].status}).")
    return table + "\n\n" + paragraph(" ".join(limits))


def coil_table(models):
    return corner_rows(["Corner", *(f"Q {q} (dB)" for q in COIL_QS)], models, lambda corner, model: [
        number(figure_through_coil(model.core, model.inductance, q, model.temperature_k, Z0_OHM, model.frequency,
                                  model.pad), 2)
        for q in COIL_QS])


# CELLS, VIEWS AND PLOTS
def cell_area(run, cell):
    figures = {name: finite(run.report.get("figures", {}).get(f"{cell}.{name}"),
                            f"{shown(run.folder)}: report figure {cell}.{name}") for name in ("area_um2", "wiring_fF")}

    # the run's own copy of the GDS, since make gds rewrites build/gds with new time stamps
    path = run.folder / "cells" / cell / "flat.gds"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: file not found")
    try:
        import klayout.db as db
    except ImportError:
        raise DatasheetError("the klayout Python module is missing, so the drawn size cannot be read") from None
    layout = db.Layout()
    layout.read(str(path))
    if len(layout.top_cells()) != 1:
        raise DatasheetError(f"{shown(path)}: {len(layout.top_cells())} top cells")
    box = layout.top_cells()[0].dbbox()

    rows = [["Drawn size", f"{box.width():.1f} x {box.height():.1f} um"], ["Area", f"{figures['area_um2']:,.0f} um2"],
            ["Wiring capacitance, extracted", f"{figures['wiring_fF']:.0f} fF"]]
    for check in ("drc", "lvs"):
        items = run.report.get("checks", {}).get(check, {}).get("items")
        if not items:
            raise DatasheetError(f"{shown(run.folder)}: report has no {check} item")
        rows.append([check.upper(), f"{items[0]['status']}, {items[0]['text']}"])
    return simple_table([cell, "Value"], rows)


def view_row(run, root, corner, off=False):
    """A view must hold this run's wide sweep point for point, and its band sweep where they meet.

    The active view's wide sweep is the stability bench's and it carries the noise block; the
    power-down view (off) holds the sparam_off bench's two sweeps and S-parameters alone.
    """
    if off:
        path = root / "views" / f"fraku_off_{corner}.s2p"
        folder = run.folder / "spec" / "sparam_off" / corner
        wide_path, band_path = folder / "sparam_off_wide.s2p", folder / "sparam_off.s2p"
    else:
        path = root / "views" / f"fraku_{corner}.s2p"
        wide_path = run.folder / "spec" / "stability" / f"{corner}_qcoil_{VIEW_COIL_Q}" / "stability.s2p"
        band_path = run.folder / "spec" / "sparam" / corner / "sparam.s2p"
    try:
        view = read_network(path) if off else read_touchstone(path)
        wide, band = read_s2p(wide_path), read_s2p(band_path)
        noise = None if off else noise_block(view)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if off and view.noisy:
        raise DatasheetError(f"{shown(path)}: holds a noise block, which the power-down view does not give")
    if not np.allclose(view.z0, Z0_OHM):
        raise DatasheetError(f"{shown(path)}: not referred to {Z0_OHM:g} ohm")
    if len(view.f) != len(wide.f) or not np.allclose(view.f, wide.f, rtol=1e-9, atol=0):
        raise DatasheetError(f"{shown(path)}: holds {span_text(view.f)} in {len(view.f)} points, {shown(wide_path)} "
                             f"{span_text(wide.f)} in {len(wide.f)} points, so it is not from this run")
    shared = [(i, j) for i, f in enumerate(view.f) for j in np.flatnonzero(np.abs(band.f - f) < 1e3)]
    worst = {wide_path: np.max(np.abs(view.s - wide.s)),
             band_path: max((np.max(np.abs(view.s[i] - band.s[j])) for i, j in shared), default=math.inf)}
    for source_path, difference in worst.items():
        if difference > VIEW_S:
            raise DatasheetError(f"{shown(path)}: differs from {shown(source_path)} by {difference:.2g} in S "
                                 f"at the frequencies they share, so it is not from this run")
    return [corner, f"``views/{path.name}``", f"{span_text(view.f)}, {len(view.f)} points",
            "none" if off else f"{span_text(noise.freq)}, {len(noise.freq)} points"]


def view_table(run, root, off=False):
    rows, problems = [], []
    for corner in run.corner_names:
        try:
            rows.append(view_row(run, root, corner, off))
        except DatasheetError as error:
            problems.append(str(error))
    if problems:
        raise DatasheetError("\n".join(problems))
    return simple_table(["Corner", "File", "S-parameters", "Noise parameters"], rows)


def check_images(text, folder):
    missing = []
    for name in IMAGE.findall(text):
        path = folder / name
        if not path.is_file():
            missing.append(f"{shown(path)}: file not found")
        elif path.read_bytes()[:8] != PNG:
            missing.append(f"{shown(path)}: not a PNG file")
    if missing:
        raise DatasheetError("; ".join(missing))


def check_plots(text, folder, run):
    """Every plot under plots/ must name this run's folder, and its verdict where it gives one."""
    problems = []
    for name in IMAGE.findall(text):
        path = folder / name
        if not name.startswith("plots/") or not path.is_file():
            continue
        try:
            with Image.open(path) as image:
                description = image.text.get("Description", "")
        except (OSError, SyntaxError, ValueError) as error:
            raise DatasheetError(f"{shown(path)}: its text cannot be read ({error})") from None
        found, report = PLOT_RUN.search(description), PLOT_REPORT.search(description)
        if not found:
            problems.append(f"{shown(path)}: its Description names no run folder")
        elif (run.root / found[1]).resolve() != (run.folder / "spec").resolve():
            problems.append(f"{shown(path)}: made from {found[1]}, not from {shown(run.folder / 'spec')}")
        elif report and (report[1], report[2]) != (run.report["verdict"], run.report.get("version")):
            problems.append(f"{shown(path)}: names SIGNOFF {report[1]}, signoff {report[2]}, the run is {run.label}")
    if problems:
        raise DatasheetError("\n".join(problems))


# DOCUMENT
def changed_text(changed):
    if not changed:
        return ""
    return paragraph("These inputs of the run have changed since it was made, so the figures may not match them: "
                     + ", ".join(changed) + ".")


def corner_table(run):
    rows = [[corner["name"], corner["process"], ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt")),
             f"{corner['vdd']:g} V", f"{corner['temp']:g} C"] for corner in run.corners]
    return simple_table(["Corner", "MOS", "Resistor, capacitor, HBT", "vcc", "Temperature"], rows)


def fill(template, blocks):
    used = set(TOKEN.findall(template))
    if unknown := used - blocks.keys():
        raise DatasheetError(f"the template names unknown blocks: {', '.join(sorted(unknown))}")
    if unused := blocks.keys() - used:
        raise DatasheetError(f"the template leaves out blocks: {', '.join(sorted(unused))}")

    def substitute(text):
        return TOKEN.sub(lambda match: blocks[match[1]], text)

    # prose that holds an inline block is filled again, so its lines stay short
    parts = []
    for part in template.split("\n\n"):
        lines = part.strip("\n").splitlines()
        indent = re.match(r"\s*", lines[0])[0] if lines else ""
        prose = (TOKEN.search(part) and not TOKEN.fullmatch(part.strip())
                 and all(line.startswith(indent) and not re.match(r"\s*(\.\.|[-=~*|:])", line) for line in lines))
        parts.append(paragraph(substitute(" ".join(line.strip() for line in lines)), indent) if prose
                     else substitute(part))
    return "\n\n".join(part for part in parts if part)


def build(arguments):
    root = Path(arguments.root).resolve()
    output = Path(arguments.output) if arguments.output else root / OUTPUT
    problems = []

    def attempt(step, *args):
        try:
            return step(*args)
        except DatasheetError as error:
            problems.append(str(error))

    # runs
    runs = {}
    for name, folder in zip(RUNS, arguments.folders + [None] * len(RUNS)):
        default = root / "build" / "signoff" / name
        made_by = "make signoff" if folder is None or Path(folder).resolve() == default else \
            f"the sign-off run in {shown(folder)}"
        runs[name] = attempt(Run, folder or default, f"signoff/{name}.toml", root, made_by)
    if None in runs.values():
        raise DatasheetError("\n".join(problems))
    fraku = runs["fraku"]
    changed = list(dict.fromkeys(name for run in runs.values() for name in run.changed_inputs()))
    if changed and not arguments.allow_changed_inputs:
        problems.append("inputs changed since the sign-off run: " + ", ".join(changed) +
                        "; run make signoff again (or pass --allow-changed-inputs to print them as a caveat)")

    template = (root / TEMPLATE).read_text() if (root / TEMPLATE).is_file() else ""
    if not template:
        problems.append(f"{shown(root / TEMPLATE)}: file not found or empty")
    attempt(check_images, template, output.parent)
    attempt(check_plots, template, output.parent, fraku)

    # blocks
    blocks = {
        "generated": paragraph(f"This file is generated by scripts/datasheet.py (make datasheet) from {TEMPLATE} and "
                               f"the sign-off run. Edit those, not this file.", "   ")[3:],
        "corners": attempt(corner_table, fraku),
        "changed": changed_text(changed),
        "rows": attempt(summary_table, list(runs.values()), lambda run, bench: SOURCES.get(bench, "extracted")),
        "open_rows": attempt(open_rows, list(runs.values())),
        "views": attempt(view_table, fraku, root),
        "off_views": attempt(view_table, fraku, root, True),
        "bias_range": attempt(lambda path: simple_table(*markdown_table(path)), root / BIAS_RANGE),
    }
    drift = attempt(gain_temperature, fraku, root / GAIN_TEMPERATURE)
    if drift:
        blocks["gain_temperature"] = drift[0]
        blocks.update({f"slope_{figure}": f"{drift[1][figure]:+.2f}" for figure in ("s21_11g7_db", "s21_min_db")})
    blocks.update({f"run_{name}": run.label for name, run in runs.items()})
    for run in runs.values():
        attempt(run.check_netlists)
    blocks.update({f"area_{cell}": attempt(cell_area, runs[cell], cell) for cell in DRAWN})
    blocks.update({block: attempt(figure_table, runs[name], lines) for block, (name, lines) in TABLES.items()})
    coil = attempt(base_coil, root)
    models = attempt(read_models, fraku, coil) if coil else None
    if models:
        blocks["noise_rfin"] = attempt(parameter_table, fraku, models, "rfin", True)
        blocks["noise_core"] = attempt(parameter_table, fraku, models, "core")
        blocks["model_check"] = attempt(model_table, fraku, models)
        blocks["coil_q"] = attempt(coil_table, models)

    if problems:
        raise DatasheetError("\n".join(problems))
    temporary = output.with_suffix(output.suffix + ".part")
    temporary.write_text(fill(template, blocks))
    os.replace(temporary, output)
    return output


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from the last whole sign-off run.")
    parser.add_argument("folders", nargs="*", help=f"run folders of {', '.join(RUNS)} (build/signoff/NAME)")
    parser.add_argument("--root", default=str(ROOT), help="project root, for configurations, views, plots and template")
    parser.add_argument("--output", help=f"document to write ({OUTPUT} under the root)")
    parser.add_argument("--allow-changed-inputs", action="store_true",
                        help="write the datasheet although inputs changed since the run, and list them in it")
    arguments = parser.parse_args()
    if len(arguments.folders) > len(RUNS):
        parser.error(f"at most {len(RUNS)} run folders")
    try:
        output = build(arguments)
    except DatasheetError as error:
        for line in str(error).splitlines():
            print(f"datasheet: {line}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
