from pathlib import Path

import numpy as np

from .errors import MeasurementError, read_text
from .netlist import HBT_MODELS, MOS_MODELS, groups, leaf_devices

# SG13G2 Process Specification, section 3.1 (npn13G2, minimum values) and sections 2.4 and 2.5
# (thick-oxide MOS, maximum gate voltage)
BVCEO_V = 1.4
BVCBO_V = 3.8
BVEBO_V = 1.0
GATE_MAX_V = 3.3
CONDUCTING = 0.01  # a device conducts above 1% of its active current


def read_named(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, as {name: array}."""
    text = read_text(Path(path))
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: {max(len(lines) - 1, 0)} data lines, at least 2 are needed")
    names = lines[0]
    if names[0] != "time":
        raise MeasurementError(f"{path}: the first line names no time column: {' '.join(names[:3])!r}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a vector is named twice")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} columns against {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a non-finite number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return {name: table[:, column] for column, name in enumerate(names)}


class Record:
    """Node voltages of one run by the deck's node names, ground included."""

    def __init__(self, columns, source):
        self.columns = columns
        self.source = source
        self.time = columns["time"]

    def __call__(self, name):
        if name == "0":
            return np.zeros_like(self.time)
        key = f"v({name})"
        if key not in self.columns:
            raise MeasurementError(f"{self.source}: no record of {key}")
        return self.columns[key]

    def vector(self, key):
        if key not in self.columns:
            raise MeasurementError(f"{self.source}: no record of {key}")
        return self.columns[key]


def hbt_figures(record, collector, base, emitter, current=None, active=None):
    """Largest Vce (every state), Vce while conducting, Vcb and reverse Vbe of one HBT.

    current is the device's current over the record and active its current in operation; without
    them the device counts as conducting throughout, which is the stricter reading.
    """
    vc, vb, ve = record(collector), record(base), record(emitter)
    vce = vc - ve
    on = np.ones_like(vce, dtype=bool) if current is None else np.abs(current) > CONDUCTING * active
    return {
        "vce_v": float(vce.max()),
        "vce_on_v": float(vce[on].max()) if on.any() else 0.0,
        "vcb_v": float((vc - vb).max()),
        "reverse_vbe_v": float((ve - vb).max()),
    }


def gate_voltage(record, drain, gate, source):
    """Largest of |Vgs| and |Vgd| over the record."""
    vg = record(gate)
    return float(max(np.abs(vg - record(source)).max(), np.abs(vg - record(drain)).max()))


def device_figures(record, subckts, top, path, nets, currents, kinds=HBT_MODELS + MOS_MODELS):
    """Figures of every HBT and MOS under one instance of top.

    kinds are the models looked at. Devices that share every net are one group, named by its first device. currents maps a group's
    name (its path below path, dots as underscores) to (current over the record, active current).
    Returns {figure name: value} and the largest of each quantity over every group.
    """
    devices = leaf_devices(subckts, top, path, nets, kinds)
    if not devices:
        raise MeasurementError(f"{record.source}: no {' or '.join(kinds)} under {path}")
    figures = {}
    worst = {"vce_v": 0.0, "vce_on_v": 0.0, "vcb_v": 0.0, "reverse_vbe_v": 0.0, "gate_v": 0.0}
    unused = set(currents)
    for device, (model, terminals) in groups(devices).items():
        name = device[len(path) + 1:].replace("xlna.", "").replace(".", "_")
        if model in HBT_MODELS:
            current, active = currents.get(name, (None, None))
            unused.discard(name)
            found = hbt_figures(record, *terminals[:3], current=current, active=active)
        else:
            found = {"gate_v": gate_voltage(record, *terminals[:3])}
        for quantity, value in found.items():
            figures[f"{name}_{quantity}"] = value
            worst[quantity] = max(worst[quantity], value)
    if unused:
        raise MeasurementError(f"{record.source}: no HBT group {', '.join(sorted(unused))} under {path}")
    return figures, worst


def record_figures(path, subckts, top, nets):
    """Every HBT under the deck's xdut, an instance of top on nets, over a whole record.

    Vce counts in every state, conducting or not. Returns the figures of each group and the
    largest Vce, Vcb and reverse Vbe of all.
    """
    record = Record(read_named(path), str(path))
    devices, worst = device_figures(record, subckts, top, "xdut", nets, {}, kinds=HBT_MODELS)
    figures = {name: value for name, value in devices.items() if not name.endswith("_vce_on_v")}
    figures["hbt_vce_max_v"] = worst["vce_v"]
    figures["hbt_vcb_max_v"] = worst["vcb_v"]
    figures["hbt_reverse_vbe_max_v"] = worst["reverse_vbe_v"]
    return figures
