#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fraku.post import main  # noqa: E402
from fraku.supply import Device, gate_voltage, sweep_figures, thresholds  # noqa: E402
from fraku.wrdata import read_wrdata  # noqa: E402

# THE DECK'S SWEEP
START_S = 3e-6  # end of the settled start at the corner's supply
LOW_V, HIGH_V = 1.95, 3.5
POINTS = 63  # 25 mV apart, on each pass

# COLUMNS
# as the deck writes them; lna_pd's nets follow the LNA's, lna_ref's close the self-biased file
LNA = ["vcc", "iref", "pd", "pdi", "c1", "b1", "e1", "col", "vcb", "eref", "bref", "ic1", "ic2"]
SWITCH = ["pdp", "cbf", "dv", "dvm", "dvn", "en", "dm", "dn", "gtop", "cas", "sense", "hyst", "tail",
          "eb", "ca", "cb", "mir", "out", "tripb", "tn", "tp", "trip", "pu", "kick"]
REFERENCE = ["ref_x", "ref_cb", "ref_eb", "ref_g", "ref_e", "ref_eg", "ref_icqg"]

# ACTIVE COLLECTOR CURRENTS
# A device conducts above 1% of these. Qref's current is read across its 5.5 ohm emitter resistor
# and QB's across lna_ref's 552 ohm R1, both nominal values.
IC1_A, IREF_A, QB_A, QG_A = 5.5e-3, 1.1e-3, 100e-6, 25e-6
RER_OHM, R1_OHM = 5.5, 552.0

# LNA_PD'S MOS: drain, gate, source
MOS = {
    "xmpd": ("iref", "pd", "gnd"), "xmcb": ("cbf", "pdp", "vcc"), "xmcd": ("dvn", "en", "gnd"),
    "xmcl": ("dn", "pd", "gnd"), "xmgd": ("gtop", "pdp", "vcc"), "xmgh": ("hyst", "tripb", "gnd"),
    "xmna": ("mir", "cas", "ca"), "xmnb": ("out", "cas", "cb"), "xmpa": ("mir", "mir", "vcc"),
    "xmpb": ("out", "mir", "vcc"), "xmcr": ("cb", "pd", "gnd"), "xmhp": ("tripb", "out", "vcc"),
    "xmhn": ("tn", "cb", "gnd"), "xmct": ("gnd", "tripb", "gnd"), "xmtp": ("tp", "tripb", "vcc"),
    "xmgi": ("iref", "trip", "gnd"), "xmip": ("pu", "tripb", "vcc"), "xmkc": ("gnd", "kick", "gnd"),
    "xmkm": ("mir", "kick", "gnd"), "xmkn": ("tn", "kick", "gnd"),
}


def hbt(n, collector, base, emitter, current=None, active=None):
    c, b, e = (n[name] for name in (collector, base, emitter))
    return Device(vce=c - e, vcb=c - b, vbe=b - e, current=current, active=active)


def devices(n, self_biased):
    """Every HBT of the LNA, of lna_pd and, in the self-biased mode, of lna_ref. Those without
    a current probe are judged as conducting everywhere."""
    found = {
        "q1": hbt(n, "c1", "b1", "e1", n["ic1"], IC1_A),
        "q2": hbt(n, "col", "vcb", "c1", n["ic2"], IC1_A),
        "qref": hbt(n, "iref", "bref", "eref", n["eref"] / RER_OHM, IREF_A),
        "clamp": hbt(n, "gnd", "gnd", "b1"),
        "pd_qv1": hbt(n, "dv", "dv", "dvm"),
        "pd_qv2": hbt(n, "dvm", "dvm", "dvn"),
        "pd_qd1": hbt(n, "vcb", "vcb", "dm"),
        "pd_qd2": hbt(n, "dm", "dm", "dn"),
        "pd_qa": hbt(n, "ca", "sense", "tail"),
        "pd_qb": hbt(n, "cb", "sense", "eb"),
    }
    if self_biased:
        found["ref_qa"] = hbt(n, "ref_x", "ref_x", "gnd")
        found["ref_qb"] = hbt(n, "ref_cb", "ref_x", "ref_eb", n["ref_eb"] / R1_OHM, QB_A)
        found["ref_qg"] = hbt(n, "ref_g", "ref_e", "ref_eg", n["ref_icqg"], QG_A)
    return found


def mode_figures(path, self_biased):
    columns = LNA + SWITCH + (REFERENCE if self_biased else [])
    time, data = read_wrdata(path, len(columns))
    source = str(path)
    n = dict(zip(columns, data.T))
    n["gnd"] = np.zeros_like(time)
    vcc = n["vcc"]

    figures = sweep_figures(time, vcc, devices(n, self_biased), START_S, LOW_V, HIGH_V, POINTS, source)

    rise, fall = thresholds(time, vcc, n["pdi"], START_S, LOW_V, HIGH_V, source)
    figures["guard_rise_v"] = rise
    figures["guard_fall_v"] = fall
    top = np.argmax(np.where(time >= START_S, vcc, -np.inf))
    figures["pdi_top_v"] = float(n["pdi"][top])
    figures["mirror_top_mv"] = 1e3 * float(n["iref"][top])

    # gate voltages over the sweep, pd low throughout
    swept = time >= START_S
    gates = {name: gate_voltage(*(n[net][swept] for net in nets)) for name, nets in MOS.items()}
    figures.update({f"gate_{name}_v": value for name, value in gates.items()})
    figures["gate_max_v"] = max(gates.values())
    return figures


def measure(folder):
    figures = {}
    for mode, self_biased in (("host", False), ("sb", True)):
        found = mode_figures(folder / f"supply_{mode}.dat", self_biased)
        figures.update({f"{mode}_{name}": value for name, value in found.items()})
    return figures


if __name__ == "__main__":
    sys.exit(main("supply_post", measure))
