#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fraku.discharge import NODES, discharge_figures  # noqa: E402
from fraku.errors import MeasurementError  # noqa: E402
from fraku.post import main  # noqa: E402
from fraku.wrdata import read_wrdata  # noqa: E402

CASES = ["gnd_pos", "gnd_neg", "vcc_pos", "vcc_neg"]  # the pin that the zapper returns to, then the sign
STOP_S = 1e-6  # end of the deck's .tran


def measure(folder):
    figures = {}
    reverse = []
    for case in CASES:
        path = folder / f"esd_{case}.dat"
        time, data = read_wrdata(path, len(NODES))
        nodes = dict(zip(NODES, data.T))
        found = discharge_figures(time, nodes, case.split("_")[0], STOP_S, source=str(path))
        reverse.append(found["q1_reverse_vbe_v"])
        figures.update({f"{name}_{case}": value for name, value in found.items()})
    # the row holds a magnitude; a base that never fell below its emitter gives no figure
    if max(reverse) <= 0:
        raise MeasurementError(f"{folder}: Q1's base never fell below its emitter")
    figures["q1_reverse_vbe_max_v"] = max(reverse)
    return figures


if __name__ == "__main__":
    sys.exit(main("esd_post", measure))
