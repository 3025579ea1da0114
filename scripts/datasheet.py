#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import math
import os
import re
import struct
import sys
import textwrap
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fraku.constants import CENTER_HZ, Z0_OHM, ZERO_CELSIUS_K  # noqa: E402
from fraku.errors import MeasurementError, read_text  # noqa: E402
from fraku.noise_model import NoiseParameters, figure_through_coil  # noqa: E402
from fraku.source_pull import without_base_coil  # noqa: E402
from fraku.touchstone import read_s2p  # noqa: E402
from fraku.views import listed, noise_block, read_touchstone, span_text  # noqa: E402

FRAKU_CONFIG = "signoff/fraku.toml"
CORE_CONFIG = "signoff/lna_core.toml"
LOAD_CONFIG = "signoff/lna_load.toml"
TEMPLATE = "doc/datasheet.rst.in"
OUTPUT = "doc/datasheet.rst"
VIEWS = "views"
VIEW_COIL_Q = 10  # the stability run that the views hold
COIL_QS = (5, 10, 20, 30, 50)
LOGS = ("run.log", "post.log", "command.log")
VERDICTS = ("PASS", "OPEN", "FAIL")

# agreement between figures that two files of one run both give
SAME_RELATIVE = 1e-5
SAME_DB = 0.02
MODEL_FIGURE_DB = 1e-3
VIEW_S = 1e-3

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TOKEN = re.compile(r"@@(\w+)@@")
IMAGE = re.compile(r"^\.\. (?:image|figure):: (\S+)\s*$", re.M)
PLOTS = "plots/"  # images that show run figures, and so must name their run
PLOT_RUN = re.compile(r"run folder (\S+)")
PLOT_REPORT = re.compile(r"SIGNOFF (\w+), signoff ([^\s,]+)")
PNG = b"\x89PNG\r\n\x1a\n"
WIDTH = 100
UNMEASURED = "not measured"


class DatasheetError(Exception):
    """A file or figure that the datasheet needs is missing or cannot be trusted."""


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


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


def close(first, second, relative=SAME_RELATIVE, absolute=1e-9):
    return math.isclose(first, second, rel_tol=relative, abs_tol=absolute)


# FIGURE LOGS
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
            match = FIGURE_LINE.match(line)
            if match:
                found.setdefault(match[1], []).append((match[2], f"{shown(path)}:{number}"))
    return found


def pick_figure(figures, name, folder):
    """The one finite number printed as `name = number`, or a DatasheetError."""
    entries = figures.get(name)
    if not entries:
        raise DatasheetError(f"{shown(folder)}: no line `{name} = number` in its logs")
    values = set()
    for text, place in entries:
        if not NUMBER.fullmatch(text):
            raise DatasheetError(f"{place}: `{name} = {text}` is not a number")
        values.add(float(text))
    if len(values) > 1:
        raise DatasheetError(f"{shown(folder)}: {name} is printed with {len(values)} different values")
    return values.pop()


# CONFIGURATION
def load_config(path, root):
    """Corners, rows and benches of a configuration with its included files."""
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: configuration not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: cannot be read as TOML ({error})") from None
    includes = data.get("include", [])
    corners, rows, benches = [], [], []
    for name in [includes] if isinstance(includes, str) else includes:
        more = load_config(root / name, root)
        corners += more[0]
        rows += more[1]
        benches += more[2]
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    benches += data.get("bench", [])

    unique = {}
    for corner in corners:
        if unique.setdefault(corner["name"], corner) != corner:
            raise DatasheetError(f"{shown(path)}: corner {corner['name']} is defined twice, differently")
    return list(unique.values()), rows, benches


def signoff_limit(row):
    """The limit as signoff's table writes it."""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def limit_text(row, corners, unit=True):
    suffix = f" {row['unit']}" if unit and row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{suffix}"
    elif "min" in row:
        text = f"at least {row['min']:g}{suffix}"
    else:
        text = f"at most {row['max']:g}{suffix}"
    if row.get("corners") and set(row["corners"]) != set(corners):
        text += f" at {', '.join(row['corners'])}"
    if row.get("stretch"):
        text = f"stretch {text}"
    return text


def where_text(where):
    where = re.sub(r"\bqcoil=(\S+)", r"Q \1", where)
    return re.sub(r"^(\S+) ", r"\1, ", where)


def folder_name(where):
    return re.sub(r"[ =]+", "_", where.strip())


# SIGN-OFF RUN
@dataclass
class Row:
    name: str
    config: dict
    limit: str
    worst: str
    where: str
    status: str
    values: list  # (where, value)


class Run:
    """One whole sign-off run: its report, table, values and run folders."""

    def __init__(self, folder, config, root, made_by):
        self.folder = Path(folder)
        self.root = root
        self.name = Path(config).stem
        self.corners, self.row_configs, self.benches = load_config(root / config, root)
        self.report = read_json(self.folder / "report.json")
        self.made_by = made_by
        self._figures = {}

        report = self.report
        if report.get("name") != self.name:
            raise DatasheetError(f"{shown(self.folder)}: report.json is of {report.get('name')!r}, "
                                 f"expected {self.name!r}")
        if report.get("verdict") not in VERDICTS:
            raise DatasheetError(f"{shown(self.folder)}: verdict {report.get('verdict')!r} is not that of "
                                 f"a whole run ({', '.join(VERDICTS)})")
        if report.get("not_run"):
            raise DatasheetError(f"{shown(self.folder)}: checks not run: {', '.join(report['not_run'])}")
        self.rows = self._read_rows()

    @property
    def label(self):
        made_by = self.made_by
        if self.report.get("release") is True and made_by == "make signoff":
            made_by = "signoff run --release"
        return f"{made_by}, signoff {self.report.get('version', '(no version)')}, SIGNOFF {self.report['verdict']}"

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def corner(self, name):
        return next(corner for corner in self.corners if corner["name"] == name)

    # rows, as signoff's table and values give them
    def _read_rows(self):
        table = self.folder / "spec" / "table.md"
        if not table.is_file():
            raise DatasheetError(f"{shown(table)}: file not found")
        lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
        cells = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
                 for line in lines]
        header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
        if not cells or cells[0] != header:
            raise DatasheetError(f"{shown(table)}: header is not {' | '.join(header)}")
        body = cells[2:]
        if len(body) != len(self.row_configs):
            raise DatasheetError(f"{shown(table)}: {len(body)} rows, the configuration has "
                                 f"{len(self.row_configs)}; run make signoff again")

        values = self._read_values()
        rows = []
        for config, line in zip(self.row_configs, body):
            about = config.get("about", config["name"])
            if line[0] != about or line[1] != signoff_limit(config):
                raise DatasheetError(f"{shown(table)}: row {config['name']} reads {line[0]!r}, {line[1]!r}, the "
                                     f"configuration gives {about!r}, {signoff_limit(config)!r}")
            rows.append(Row(name=config["name"], config=config, limit=limit_text(config, self.corner_names),
                            worst=line[2], where=line[4], status=line[7], values=values.get(config["name"], [])))
        known = {row.name for row in rows}
        for name in values:
            if name not in known:
                raise DatasheetError(f"{shown(self.folder)}: values.csv holds row {name}, "
                                     f"which the configuration lacks")
        return rows

    def _read_values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise DatasheetError(f"{shown(path)}: file not found")
        values = {}
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{shown(path)}: header is {reader.fieldnames}")
            for number, entry in enumerate(reader, start=2):
                if not NUMBER.fullmatch(entry["value"] or ""):
                    raise DatasheetError(f"{shown(path)}:{number}: value {entry['value']!r} is not a number")
                values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
        return values

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{self.name}: the configuration has no row {name}")

    def reason(self, row):
        """signoff's own words on a row that is not met."""
        for item in self.report.get("checks", {}).get("spec", {}).get("items", []):
            if item.get("name") == row.name:
                return "; ".join(text for text in (item.get("text"), item.get("pending")) if text)
        for note in self.report.get("checks", {}).get("spec", {}).get("notes", []):
            if note.startswith(f"stretch row {row.name},"):
                return note
        return "signoff's report gives no reason"

    # figures of the run folders
    def figure(self, bench, folder, name):
        path = self.folder / "spec" / bench / folder
        if path not in self._figures:
            self._figures[path] = read_figures(path)
        return pick_figure(self._figures[path], name, path)

    def measured(self, bench, folder, name):
        """A figure, or None where signoff itself left a row of this bench unmeasured in that folder."""
        try:
            return self.figure(bench, folder, name)
        except DatasheetError:
            if self.missed(bench, folder):
                return None
            raise

    def missed(self, bench, folder):
        for row in self.rows:
            if row.config["figure"].split(".", 1)[0] != bench or row.status.startswith("met"):
                continue
            if folder not in {folder_name(where) for where, _ in row.values}:
                return True
        return False

    def changed_inputs(self):
        """Source files that differ from the ones the run read."""
        changed = []
        for name, digest in sorted(self.report.get("inputs", {}).items()):
            if name.startswith("build/"):
                continue  # products of the run's own make, rebuilt with new time stamps
            path = self.root / name
            if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                changed.append(name)
        return changed

    def netlists(self):
        """Cell: 'extracted' or 'schematic', from the netlists the run simulated."""
        folder = self.folder / "netlists"
        if not folder.is_dir():
            raise DatasheetError(f"{shown(folder)}: folder not found")
        kinds = {}
        for path in sorted(folder.glob("*.spice")):
            cell, _, rest = path.name.partition(".")
            kinds[cell] = "schematic" if rest == "schematic.spice" else "extracted"
        if not kinds:
            raise DatasheetError(f"{shown(folder)}: holds no netlist")
        return kinds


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
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def impedance(value, digits=1):
    sign = "-" if value.imag < 0 else "+"
    return f"{number(value.real, digits)} {sign} j{number(abs(value.imag), digits)}"


# FIGURE TABLES
@dataclass
class Line:
    label: str
    bench: str
    figure: str
    digits: int
    rows: tuple = ()
    suffix: str = ""
    pick: object = None  # min or max over the mismatch samples


NOISE_MATCH = [
    Line("NF, worst in band (dB)", "noise", "nf_max_db", 2, ("nf_max", "nf_tt_stretch")),
    Line("NF at 11.7 GHz (dB)", "noise", "nf_11g7_db", 2),
    Line("S11, worst in band (dB)", "sparam", "s11_max_db", 1, ("s11_max", "s11_stretch")),
    Line("S21, least in band (dB)", "sparam", "s21_min_db", 1, ("s21_min",)),
    Line("S22, worst in band (dB)", "sparam", "s22_max_db", 1),
    Line("S12, worst in band (dB)", "sparam", "s12_max_db", 1),
    Line("Gain at 11.7 GHz, transient (dB)", "tran", "gain_db", 1, ("main", "main_tt")),
]
STABILITY = [
    Line("K, least, Q 10", "stability", "k_min", 2, ("k_min",), "_qcoil_10"),
    Line("K, least, Q 30", "stability", "k_min", 2, ("k_min",), "_qcoil_30"),
    Line("abs(delta), greatest, Q 10", "stability", "delta_max", 3, ("delta_max",), "_qcoil_10"),
    Line("abs(delta), greatest, Q 30", "stability", "delta_max", 3, ("delta_max",), "_qcoil_30"),
]
BIAS = [
    Line("Supply power (mW)", "dc", "power_mw", 1, ("power",)),
    Line("Ic1, no mismatch (mA)", "dc", "ic1_ma", 3, ("ic_input",)),
    Line("Ic1, least of the samples (mA)", "dc", "ic1_ma", 3, ("ic_input",), pick=min),
    Line("Ic1, greatest of the samples (mA)", "dc", "ic1_ma", 3, ("ic_input",), pick=max),
    Line("iref node (V)", "dc", "vmirror_v", 3),
    Line("iref headroom to vcc (V)", "dc", "mirror_headroom_v", 3),
]
POWER_DOWN = [
    Line("Wake-up time (ns)", "tran", "wake_ns", 0),
    Line("vcc current in power-down (uA)", "tran", "pd_current_ua", 2),
    Line("Ic1 in power-down (uA)", "tran", "pd_ic1_ua", 2),
]
CORE_NOISE = [Line("NF at 11.7 GHz (dB)", "core_noise", "nf_db", 2, ("nf_core",))]
LOAD_S22 = [Line("S22 at 11.7 GHz (dB)", "load_s22", "s22_11g7_db", 2, ("s22_load",))]
VCE = [
    Line("Largest HBT Vce, active (V)", "dc", "vce_max_v", 2, ("vce_max",)),
    Line("Q1, whole tran record (V)", "tran", "vce1_wake_max_v", 2, ("vce1_record",)),
    Line("Q1 on wake-up, conducting (V)", "tran", "vce1_on_wake_max_v", 2, ("vce1_wake_on",)),
    Line("Q2, whole tran record (V)", "tran", "vce2_max_v", 2, ("vce2_record",)),
    Line("Qref on wake-up (V)", "tran", "vce_ref_wake_max_v", 2, ("vce_ref_wake",)),
]


def samples(run, line):
    row = run.row(line.rows[0])
    count = row.config.get("samples")
    if not count:
        raise DatasheetError(f"{run.name}: row {row.name} has no mismatch samples")
    return count


def line_value(run, line, corner):
    if line.pick is None:
        return run.measured(line.bench, corner + line.suffix, line.figure)
    values = [run.measured(line.bench, f"{corner}_sample_{index}", line.figure)
              for index in range(1, samples(run, line) + 1)]
    return None if None in values else line.pick(values)


def line_limits(run, line):
    configs = [run.row(name).config for name in line.rows]

    def bounds(config):
        return config.get("min"), config.get("max"), bool(config.get("stretch"))

    wide = {bounds(config) for config in configs if not config.get("corners")}
    kept = [config for config in configs if not (config.get("corners") and bounds(config) in wide)]
    texts = [limit_text(config, run.corner_names, unit=False) for config in kept]
    return ", ".join(dict.fromkeys(texts)) or "not a row"


def figure_table(run, lines):
    header = ["Figure", "Limit", *run.corner_names]
    rows = []
    for line in lines:
        cells = [line.label, line_limits(run, line)]
        values = [line_value(run, line, corner) for corner in run.corner_names]
        cells += [UNMEASURED if value is None else number(value, line.digits) for value in values]
        rows.append(cells)
    return simple_table(header, rows)


def summary_table(runs, sources):
    header = ["Row", "Limit", "Worst", "Where", "From", "Status"]
    rows = []
    for run in runs:
        for row in run.rows:
            bench = row.config["figure"].split(".", 1)[0]
            measured = bool(row.worst)
            unit = f" {row.config['unit']}" if row.config.get("unit") and measured else ""
            rows.append([f"``{row.name}``", row.limit, row.worst + unit if measured else "not measured",
                         where_text(row.where) if row.where else "none", sources(run, bench), row.status])
    return simple_table(header, rows)


def open_rows(runs):
    lines = []
    for run in runs:
        for row in run.rows:
            if not row.status.startswith("met"):
                text = f"``{row.name}`` ({run.name}), {row.status}: {run.reason(row)}."
                lines.append("- " + paragraph(text, "  ")[2:])
    if not lines:
        return "Every row of both configurations is met."
    return "These rows are not met, with signoff's reason:\n\n" + "\n".join(lines)


# NOISE MODEL
@dataclass
class Model:
    corner: str
    temperature_k: float
    frequency: float
    inductance: float
    core: NoiseParameters
    rfin: NoiseParameters
    nf_model: float
    nf_transistor: float
    nf_error: float
    far_model: float
    far_transistor: float
    far_error: float


def noise_parameters(block, what):
    if not isinstance(block, dict):
        raise DatasheetError(f"{what} is missing")
    keys = ("rn_ohm", "gu_s", "gc_s", "bc_s", "fmin_db")
    values = {key: finite(block.get(key), f"{what}.{key}") for key in keys}
    zopt = block.get("zopt_ohm")
    if not isinstance(zopt, list) or len(zopt) != 2:
        raise DatasheetError(f"{what}.zopt_ohm is {zopt!r}, not [re, im]")
    zopt = complex(finite(zopt[0], f"{what}.zopt_ohm[0]"), finite(zopt[1], f"{what}.zopt_ohm[1]"))

    parameters = NoiseParameters(rn=values["rn_ohm"], gu=values["gu_s"], gc=values["gc_s"], bc=values["bc_s"])
    try:
        fmin_db, own_zopt = parameters.fmin_db, parameters.zopt
    except MeasurementError as error:
        raise DatasheetError(f"{what}: {error}") from None
    if parameters.rn <= 0:
        raise DatasheetError(f"{what}: Rn = {parameters.rn:g} ohm is not positive")
    if abs(fmin_db - values["fmin_db"]) > MODEL_FIGURE_DB * 10:
        raise DatasheetError(f"{what}: fmin_db is {values['fmin_db']:.4f} dB, "
                             f"its Rn, Gu, Gc and Bc give {fmin_db:.4f} dB")
    if abs(own_zopt - zopt) > 0.01 * abs(own_zopt) + 0.05:
        raise DatasheetError(f"{what}: zopt_ohm is {zopt:.4g}, its Rn, Gu, Gc and Bc give {own_zopt:.4g}")
    return parameters


def read_model(run, corner, base_coil_h):
    folder = run.folder / "spec" / "model" / corner
    path = folder / "model.json"
    data = read_json(path)
    what = shown(path)
    if data.get("corner") != corner:
        raise DatasheetError(f"{what}: corner is {data.get('corner')!r}, expected {corner!r}")
    temperature = finite(data.get("temperature_c"), f"{what}: temperature_c")
    if not close(temperature, float(run.corner(corner)["temp"])):
        raise DatasheetError(f"{what}: temperature_c is {temperature:g}, the corner's is {run.corner(corner)['temp']}")
    frequency = finite(data.get("frequency_hz"), f"{what}: frequency_hz")
    if not close(frequency, CENTER_HZ):
        raise DatasheetError(f"{what}: frequency_hz is {frequency:g}, expected {CENTER_HZ:g}")

    coil = data.get("base_coil") or {}
    inductance = finite(coil.get("inductance_h"), f"{what}: base_coil.inductance_h")
    if not close(inductance, base_coil_h, absolute=0):
        raise DatasheetError(f"{what}: the base coil is {inductance:g} H, circuits/fraku.spice has {base_coil_h:g} H")
    if not close(finite(coil.get("q"), f"{what}: base_coil.q"), 10.0):
        raise DatasheetError(f"{what}: the base coil's Q is {coil.get('q')}, the benches use 10")

    core = noise_parameters(data.get("core_input"), f"{what}: core_input")
    rfin = noise_parameters(data.get("rfin"), f"{what}: rfin")
    checks = data.get("checks") or {}
    stored = {key: finite(checks.get(key), f"{what}: checks.{key}")
              for key in ("nf_transistor_db", "nf_model_db", "far_transistor_db", "far_model_db")}

    # the bench's printed figures
    figures = {name: run.figure("model", corner, name)
               for name in ("nf_error_db", "nf_model_db", "nf_transistor_db", "far_error_db")}
    for name in ("nf_model_db", "nf_transistor_db"):
        if abs(figures[name] - stored[name]) > MODEL_FIGURE_DB:
            raise DatasheetError(f"{what}: checks.{name} is {stored[name]:.4f} dB, "
                                 f"command.log prints {figures[name]:.4f} dB")
    if abs(figures["nf_error_db"] - abs(stored["nf_model_db"] - stored["nf_transistor_db"])) > MODEL_FIGURE_DB:
        raise DatasheetError(f"{what}: nf_error_db {figures['nf_error_db']:.4f} dB is not abs(model - transistors)")
    if abs(figures["far_error_db"] - abs(stored["far_model_db"] - stored["far_transistor_db"])) > MODEL_FIGURE_DB:
        raise DatasheetError(f"{what}: far_error_db {figures['far_error_db']:.4f} dB is not abs(model - transistors)")

    # the coil cascade here must reproduce the bench's own 50 ohm figure
    temperature_k = temperature + ZERO_CELSIUS_K
    through = figure_through_coil(core, inductance, 10.0, temperature_k, Z0_OHM, frequency)
    expected = {"checks.nf_model_db": stored["nf_model_db"], "rfin at 50 ohm": float(rfin.figure_db(Z0_OHM))}
    for name, value in expected.items():
        if abs(through - value) > SAME_DB:
            raise DatasheetError(f"{what}: core_input through the Q-10 base coil gives {through:.3f} dB, "
                                 f"{name} is {value:.3f} dB")

    return Model(corner=corner, temperature_k=temperature_k, frequency=frequency, inductance=inductance,
                 core=core, rfin=rfin, nf_model=stored["nf_model_db"], nf_transistor=stored["nf_transistor_db"],
                 nf_error=figures["nf_error_db"], far_model=stored["far_model_db"],
                 far_transistor=stored["far_transistor_db"], far_error=figures["far_error_db"])


def base_coil(root):
    """Lb of the top level, in henry."""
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
            if run.missed("model", corner):
                models.append((corner, None))
            else:
                problems.append(str(error))
    if problems:
        raise DatasheetError("\n".join(problems))
    return models


def parameter_table(run, models, plane, transistor_zopt=False):
    header = ["Corner", "Fmin (dB)", "Zopt (ohm)", "abs(Gopt)", "angle(Gopt) (deg)", "Rn (ohm)"]
    if transistor_zopt:
        header.append("Zopt, sparam bench (ohm)")
    rows = []
    for corner, model in models:
        if model is None:
            rows.append([corner, *[UNMEASURED] * (len(header) - 1)])
            continue
        parameters = getattr(model, plane)
        gamma = parameters.gamma_opt(Z0_OHM)
        cells = [corner, number(parameters.fmin_db, 2), impedance(parameters.zopt), number(abs(gamma), 3),
                 number(math.degrees(math.atan2(gamma.imag, gamma.real)), 0), number(parameters.rn, 1)]
        if transistor_zopt:
            parts = [run.measured("sparam", corner, name) for name in ("zopt_re_ohm", "zopt_im_ohm")]
            cells.append(UNMEASURED if None in parts else impedance(complex(*parts)))
        rows.append(cells)
    return simple_table(header, rows)


def model_table(run, models):
    error = [row for row in run.rows if row.config["figure"] == "model.nf_error_db"]
    far = [row for row in run.rows if row.config["figure"] == "model.far_error_db"]
    header = ["Corner", "NF model (dB)", "NF transistors (dB)", "Error (dB)",
              "Far NF model (dB)", "Far NF transistors (dB)", "Far error (dB)"]
    rows = []
    for corner, model in models:
        if model is None:
            rows.append([corner, *[UNMEASURED] * (len(header) - 1)])
            continue
        rows.append([corner, number(model.nf_model, 3), number(model.nf_transistor, 3), number(model.nf_error, 3),
                     number(model.far_model, 3), number(model.far_transistor, 3), number(model.far_error, 3)])
    limits = []
    for name, found in (("Error", error), ("Far error", far)):
        if found:
            limits.append(f"{name} is row ``{found[0].name}`` ({found[0].limit}, {found[0].status}).")
        else:
            limits.append(f"{name} is not a row.")
    return simple_table(header, rows) + "\n\n" + paragraph(" ".join(limits))


def coil_table(models):
    header = ["Corner", *(f"Q {q} (dB)" for q in COIL_QS)]
    rows = []
    for corner, model in models:
        if model is None:
            rows.append([corner, *[UNMEASURED] * len(COIL_QS)])
            continue
        rows.append([corner, *(number(figure_through_coil(model.core, model.inductance, q, model.temperature_k,
                                                           Z0_OHM, model.frequency), 2) for q in COIL_QS)])
    return simple_table(header, rows)


# AREA
def cell_area(run, cell):
    figures = run.report.get("figures", {})
    area = finite(figures.get(f"{cell}.area_um2"), f"{shown(run.folder)}: report figure {cell}.area_um2")
    wiring = finite(figures.get(f"{cell}.wiring_fF"), f"{shown(run.folder)}: report figure {cell}.wiring_fF")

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
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{shown(path)}: {len(tops)} top cells")
    box = tops[0].dbbox()
    width, height = box.width(), box.height()
    if not close(width * height, area, relative=1e-3):
        raise DatasheetError(f"{shown(path)}: {width:.2f} x {height:.2f} um is not the report's {area:.0f} um2")

    checks = run.report.get("checks", {})
    words = []
    for check in ("drc", "lvs"):
        items = checks.get(check, {}).get("items", [])
        if not items:
            raise DatasheetError(f"{shown(run.folder)}: report has no {check} item")
        words.append(f"{items[0]['status']}, {items[0]['text']}")

    rows = [["Drawn size", f"{width:.1f} x {height:.1f} um"],
            ["Area", f"{area:,.0f} um2"],
            ["Wiring capacitance, extracted", f"{wiring:.0f} fF"],
            ["DRC", words[0]],
            ["LVS", words[1]]]
    return simple_table([cell, "Value"], rows)


# VIEWS AND PLOTS
def view_row(run, root, corner):
    path = root / VIEWS / f"fraku_{corner}.s2p"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: file not found")
    try:
        view = read_touchstone(path)
        noise = noise_block(view)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if not np.allclose(view.z0, Z0_OHM):
        raise DatasheetError(f"{shown(path)}: not referred to {Z0_OHM:g} ohm")

    # the view must hold this run's stability sweep at coil Q 10 point for point, and its sparam
    # sweep wherever the two share a frequency
    wide_source = run.folder / "spec" / "stability" / f"{corner}_qcoil_{VIEW_COIL_Q}" / "stability.s2p"
    band_source = run.folder / "spec" / "sparam" / corner / "sparam.s2p"
    try:
        wide, band = read_s2p(wide_source), read_s2p(band_source)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if len(view.f) != len(wide.f) or not np.allclose(view.f, wide.f, rtol=1e-9, atol=0):
        raise DatasheetError(f"{shown(path)}: holds {span_text(view.f)} in {len(view.f)} points, "
                             f"{shown(wide_source)} {span_text(wide.f)} in {len(wide.f)} points, "
                             f"so it is not from this run")
    worst = np.max(np.abs(view.s - wide.s))
    if worst > VIEW_S:
        raise DatasheetError(f"{shown(path)}: differs from {shown(wide_source)} by {worst:.2g} in S, "
                             f"so it is not from this run")
    common = [(i, j) for i, f in enumerate(view.f) for j in np.flatnonzero(np.abs(band.f - f) < 1e3)]
    if not common:
        raise DatasheetError(f"{shown(path)}: shares no frequency with {shown(band_source)}, "
                             f"so it cannot be tied to the run")
    worst = max(np.max(np.abs(view.s[i] - band.s[j])) for i, j in common)
    if worst > VIEW_S:
        raise DatasheetError(f"{shown(path)}: differs from {shown(band_source)} by {worst:.2g} in S, "
                             f"so it is not from this run")

    return [corner, f"``{VIEWS}/{path.name}``", f"{span_text(view.f)}, {len(view.f)} points",
            f"{span_text(noise.freq)}, {len(noise.freq)} points"]


def view_table(run, root):
    rows, problems = [], []
    for corner in run.corner_names:
        try:
            rows.append(view_row(run, root, corner))
        except DatasheetError as error:
            problems.append(str(error))
    if problems:
        raise DatasheetError("\n".join(problems))
    return simple_table(["Corner", "File", "S-parameters", "Noise parameters"], rows)


def check_images(text, folder):
    """Every image that the document shows must exist as a PNG."""
    missing = []
    for name in IMAGE.findall(text):
        path = folder / name
        if not path.is_file():
            missing.append(f"{shown(path)}: file not found")
        elif path.read_bytes()[:8] != PNG:
            missing.append(f"{shown(path)}: not a PNG file")
    if missing:
        raise DatasheetError("; ".join(missing))


def png_texts(path):
    """Key and text of every tEXt, zTXt and iTXt chunk of a PNG file."""
    data = path.read_bytes()
    texts, position = {}, len(PNG)
    try:
        while position + 8 <= len(data):
            length, kind = struct.unpack(">I4s", data[position:position + 8])
            body = data[position + 8:position + 8 + length]
            position += 12 + length
            if kind == b"tEXt":
                key, text = body.split(b"\0", 1)
            elif kind == b"zTXt":
                key, text = body.split(b"\0", 1)
                text = zlib.decompress(text[1:])
            elif kind == b"iTXt":
                key, rest = body.split(b"\0", 1)
                compressed, rest = rest[0], rest[2:]
                text = rest.split(b"\0", 2)[2]
                text = zlib.decompress(text) if compressed else text
            else:
                continue
            texts[key.decode("latin-1")] = text.decode("utf-8", errors="replace")
    except (ValueError, IndexError, zlib.error) as error:
        raise DatasheetError(f"{shown(path)}: a text chunk cannot be read ({error})") from None
    return texts


def check_plots(text, folder, run):
    """Every plot must name this run's folder, and its verdict where it gives one."""
    problems = []
    spec = (run.folder / "spec").resolve()
    for name in IMAGE.findall(text):
        path = folder / name
        if not name.startswith(PLOTS) or not path.is_file():
            continue
        description = png_texts(path).get("Description", "")
        found = PLOT_RUN.search(description)
        if not found:
            problems.append(f"{shown(path)}: its Description names no run folder")
            continue
        named = Path(found[1]) if Path(found[1]).is_absolute() else run.root / found[1]
        if named.resolve() != spec:
            problems.append(f"{shown(path)}: made from {found[1]}, not from {shown(spec)}")
        report = PLOT_REPORT.search(description)
        if report and (report[1], report[2]) != (run.report["verdict"], run.report.get("version")):
            problems.append(f"{shown(path)}: names SIGNOFF {report[1]}, signoff {report[2]}, "
                            f"the run is {run.label}")
    if problems:
        raise DatasheetError("\n".join(problems))


# DOCUMENT
def sources(run, bench):
    if bench == "model":
        return "model"
    if bench == "rules":
        return "drawn layout"
    kinds = run.netlists()
    return "extracted" if "extracted" in kinds.values() else "schematic"


def signoff_text(fraku, core, load, changed):
    kinds = fraku.netlists()
    extracted = sorted(cell for cell, kind in kinds.items() if kind == "extracted")
    schematic = sorted(cell for cell, kind in kinds.items() if kind == "schematic")
    texts = [
        f"Every table below is filled from one whole sign-off run of the three configurations. The fraku tables "
        f"come from {fraku.label} on signoff/fraku.toml, the lna_core tables from {core.label} on "
        f"signoff/lna_core.toml, and the lna_load tables from {load.label} on signoff/lna_load.toml.",
    ]
    if extracted:
        many = len(schematic) > 1
        texts.append(
            f"In the fraku run {listed(extracted)} "
            + ("are simulated from their extracted layouts" if len(extracted) > 1 else "is simulated from its extracted layout")
            + " (capacitance only)"
            + (f" and {listed(schematic)} from {'their schematics' if many else 'its schematic'}"
               if schematic else "")
            + ". We call such figures extracted."
            + (f" Because {listed(schematic)} {'have' if many else 'has'} no layout, signoff's table writes "
               f"\"met on the schematic\" for every fraku row, and its note names the cells simulated from SPICE."
               if schematic else "")
            + " The noise-parameter figures are from the model, fitted to the transistors of the same "
              "netlists, and the rule figures are measured on the drawn GDS.")
    else:
        texts.append("In the fraku run every cell is simulated from its schematic, so its figures are schematic.")
    if changed:
        texts.append("These inputs of the run have changed since it was made, so the figures may not match "
                     "them: " + ", ".join(changed) + ".")
    return "\n\n".join(paragraph(text) for text in texts)


def corner_table(run):
    rows = []
    for corner in run.corners:
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        rows.append([corner["name"], corner["process"], passives, f"{corner['vdd']:g} V", f"{corner['temp']:g} C"])
    return simple_table(["Corner", "MOS", "Resistor, capacitor, HBT", "vcc", "Temperature"], rows)


def fill(template, blocks):
    used = set(TOKEN.findall(template))
    unknown = used - blocks.keys()
    unused = blocks.keys() - used
    if unknown:
        raise DatasheetError(f"the template names unknown blocks: {', '.join(sorted(unknown))}")
    if unused:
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
    return "\n\n".join(parts)


def build(arguments):
    root = Path(arguments.root).resolve()
    output = Path(arguments.output) if arguments.output else root / OUTPUT
    problems = []

    def attempt(step, *args):
        try:
            return step(*args)
        except DatasheetError as error:
            problems.append(str(error))
            return None

    default_fraku = root / "build/signoff/fraku"
    default_core = root / "build/signoff/lna_core"
    default_load = root / "build/signoff/lna_load"
    fraku_folder = Path(arguments.fraku) if arguments.fraku else default_fraku
    core_folder = Path(arguments.lna_core) if arguments.lna_core else default_core
    load_folder = Path(arguments.lna_load) if arguments.lna_load else default_load

    def made_by(folder, default):
        if folder.resolve() == default.resolve():
            return "make signoff"
        return f"the sign-off run in {shown(folder)}"

    fraku = attempt(Run, fraku_folder, FRAKU_CONFIG, root, made_by(fraku_folder, default_fraku))
    core = attempt(Run, core_folder, CORE_CONFIG, root, made_by(core_folder, default_core))
    load = attempt(Run, load_folder, LOAD_CONFIG, root, made_by(load_folder, default_load))
    if fraku is None or core is None or load is None:
        raise DatasheetError("\n".join(problems))

    changed = []
    for run in (fraku, core, load):
        changed += [name for name in run.changed_inputs() if name not in changed]
    if changed and not arguments.allow_changed_inputs:
        problems.append("inputs changed since the sign-off run: " + ", ".join(changed) +
                        "; run make signoff again (or pass --allow-changed-inputs to print them as a caveat)")

    coil = attempt(base_coil, root)
    models = attempt(read_models, fraku, coil) if coil is not None else None

    template_path = root / TEMPLATE
    if not template_path.is_file():
        problems.append(f"{shown(template_path)}: file not found")
        template = ""
    else:
        template = template_path.read_text()
        attempt(check_images, template, output.parent)
        attempt(check_plots, template, output.parent, fraku)

    blocks = {
        "generated": paragraph(f"This file is generated by scripts/datasheet.py (make datasheet) from "
                               f"{TEMPLATE} and the sign-off run. Edit those, not this file.", "   ")[3:],
        "run_fraku": fraku.label,
        "run_core": core.label,
        "run_load": load.label,
        "corners": attempt(corner_table, fraku),
        "signoff": attempt(signoff_text, fraku, core, load, changed),
        "rows": attempt(summary_table, [fraku, core, load], sources),
        "open_rows": attempt(open_rows, [fraku, core, load]),
        "noise_match": attempt(figure_table, fraku, NOISE_MATCH),
        "stability": attempt(figure_table, fraku, STABILITY),
        "bias": attempt(figure_table, fraku, BIAS),
        "power_down": attempt(figure_table, fraku, POWER_DOWN),
        "vce": attempt(figure_table, fraku, VCE),
        "core_noise": attempt(figure_table, core, CORE_NOISE),
        "area": attempt(cell_area, core, "lna_core"),
        "load_area": attempt(cell_area, load, "lna_load"),
        "load_s22": attempt(figure_table, load, LOAD_S22),
        "views": attempt(view_table, fraku, root),
    }
    if models is not None:
        blocks["noise_rfin"] = attempt(parameter_table, fraku, models, "rfin", True)
        blocks["noise_core"] = attempt(parameter_table, fraku, models, "core")
        blocks["model_check"] = attempt(model_table, fraku, models)
        blocks["coil_q"] = attempt(coil_table, models)

    if problems:
        raise DatasheetError("\n".join(problems))
    text = fill(template, blocks)

    temporary = output.with_suffix(output.suffix + ".part")
    temporary.write_text(text)
    os.replace(temporary, output)
    return output


# MAIN
def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from the last whole sign-off run.")
    parser.add_argument("fraku", nargs="?", help="run folder of signoff/fraku.toml (build/signoff/fraku)")
    parser.add_argument("lna_core", nargs="?", help="run folder of signoff/lna_core.toml (build/signoff/lna_core)")
    parser.add_argument("lna_load", nargs="?", help="run folder of signoff/lna_load.toml (build/signoff/lna_load)")
    parser.add_argument("--root", default=str(ROOT), help="project root, for configurations, views, plots and template")
    parser.add_argument("--output", help=f"document to write ({OUTPUT} under the root)")
    parser.add_argument("--allow-changed-inputs", action="store_true",
                        help="write the datasheet although inputs changed since the run, and list them in it")
    arguments = parser.parse_args()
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
