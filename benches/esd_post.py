#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fraku.breakdown import Record, device_figures, read_named  # noqa: E402
from fraku.discharge import NODES, discharge_figures  # noqa: E402
from fraku.errors import MeasurementError  # noqa: E402
from fraku.netlist import circuit_files, read_subckts  # noqa: E402
from fraku.post import main  # noqa: E402

# instance in the deck: (case name, pin that the zapper returns to, top level)
CASES = {
    "gp": ("gnd_pos", "gnd", "fraku"),
    "gn": ("gnd_neg", "gnd", "fraku"),
    "vp": ("vcc_pos", "vcc", "fraku"),
    "vn": ("vcc_neg", "vcc", "fraku"),
    "sp": ("gnd_pos_sb", "gnd", "fraku_sb"),
    "sn": ("vcc_neg_sb", "vcc", "fraku_sb"),
}
STOP_S = 3e-6  # end of the deck's .tran
VCC_MAX_V = 1.95  # the record must end with vcc back inside the supply range

# active currents in operation, for the 1% that counts as conducting
IC1_A = 5.5e-3
IREF_A = 1.1e-3
RER_OHM = 5.5  # Qref's emitter resistor
IPTAT_A = 100e-6
R1_OHM = 552  # lna_ref's PTAT resistor


def record(folder, case):
    columns = {}
    for part in ("", "_bias"):
        path = folder / f"esd_{case}{part}.dat"
        for name, values in read_named(path).items():
            if name in columns and name != "time":
                raise MeasurementError(f"{path}: {name} is recorded twice")
            if name == "time" and "time" in columns and len(values) != len(columns["time"]):
                raise MeasurementError(f"{path}: {len(values)} points against {len(columns['time'])}")
            columns[name] = values
    return Record(columns, str(folder / f"esd_{case}.dat"))


def measure(folder):
    subckts = read_subckts(circuit_files(ROOT))
    figures = {}
    reverse = []
    worst = {}
    for case, (label, pin, top) in CASES.items():
        data = record(folder, case)
        x = f"x{case}"
        iref = f"{x}.iref" if top == "fraku_sb" else f"iref_{case}"
        probes = {
            "rfin": f"rfin_{case}", "vcc": f"vcc_{case}", "sup": f"sup_{case}",
            "b1": f"{x}.xlna.xcore.b1", "e1": f"{x}.xlna.e1", "c1": f"{x}.xlna.xcore.c1",
            "col": f"{x}.xlna.col", "vcb": f"{x}.xlna.vcb", "iref": iref,
            "eref": f"{x}.xlna.xcore.eref", "bref": f"{x}.xlna.xcore.bref",
        }
        nodes = {name: data(net) for name, net in probes.items()}
        nodes["zap"] = data.vector("zap")
        nodes["lb"] = data.vector(f"i(l.{x}.xlna.xlb.l1)")
        nodes["clamp"] = data.vector("clamp")
        missing = set(NODES) - set(nodes)
        if missing:
            raise MeasurementError(f"esd_{case}: no probe for {', '.join(sorted(missing))}")

        if nodes["vcc"][-1] >= VCC_MAX_V:
            raise MeasurementError(f"esd_{case}: vcc is still {nodes['vcc'][-1]:.3f} V when the record ends")
        found = discharge_figures(data.time, nodes, pin, STOP_S, source=data.source)
        reverse.append(found["q1_reverse_vbe_v"])
        figures.update({f"{name}_{label}": value for name, value in found.items()})

        # Q2's current is at most Q1's emitter current (Le) and at most what Lc feeds into col, and
        # on a fast edge each of them carries displacement current of its own, so the smaller
        # stands for Q2's
        ie1 = data.vector(f"i(l.{x}.xlna.xle.l1)")
        ic2 = np.minimum(np.abs(ie1), np.abs(data.vector(f"i(l.{x}.xlna.xlc.l1)")))
        currents = {
            "xcore_xq1a": (ie1, IC1_A),
            "xcore_xq2a": (ic2, IC1_A),
            "xcore_xqra": (nodes["eref"] / RER_OHM, IREF_A),
        }
        if top == "fraku_sb":
            currents["xref_xqb1"] = (data(f"{x}.xref.eb") / R1_OHM, IPTAT_A)
        nets = [f"rfin_{case}", f"rfout_{case}", f"vcc_{case}", iref, f"pd_{case}", "0"]
        if top == "fraku_sb":
            nets.remove(iref)
        devices, case_worst = device_figures(data, subckts, top, x, nets, currents)
        figures.update({f"{name}_{label}": value for name, value in devices.items()})
        for quantity, value in case_worst.items():
            worst[quantity] = max(worst.get(quantity, value), value)

    # the row holds a magnitude; a base that never fell below its emitter gives no figure
    if max(reverse) <= 0:
        raise MeasurementError(f"{folder}: Q1's base never fell below its emitter")
    figures["q1_reverse_vbe_max_v"] = max(reverse)
    figures["hbt_vce_on_max_v"] = worst["vce_on_v"]
    figures["hbt_vcb_max_v"] = worst["vcb_v"]
    figures["hbt_reverse_vbe_max_v"] = worst["reverse_vbe_v"]
    figures["mos_gate_max_v"] = worst["gate_v"]
    return figures


if __name__ == "__main__":
    sys.exit(main("esd_post", measure))
