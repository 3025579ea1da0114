#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fraku.breakdown import record_figures  # noqa: E402
from fraku.netlist import circuit_files, read_subckts  # noqa: E402
from fraku.post import main  # noqa: E402
from fraku.tone import tone_start, transducer_gain_db  # noqa: E402
from fraku.wake import pulse_edges, settle_time, window_max, window_mean  # noqa: E402
from fraku.wrdata import read_wrdata  # noqa: E402

SETTLED_SPAN_S = 5e-9  # Ic1 is averaged over this span before the tone for its final value


def measure(folder):
    path = folder / "tran.dat"
    time, data = read_wrdata(path, 2)  # v(rfout) v(emf)
    output, emf = data.T
    figures = {"gain_db": transducer_gain_db(time, output, emf, source=str(path))}

    # every HBT of every cell in every state of the record
    subckts = read_subckts(circuit_files(ROOT))
    figures.update(record_figures(folder / "hbt.dat", subckts, "fraku", ["rfin", "rfout", "vccip", "iref", "pd", "0"]))
    started = tone_start(time, emf, str(path))

    path = folder / "bias.dat"
    time, data = read_wrdata(path, 6)  # ic1 ivcc v(pd) vce_ref vce1 vce2
    source = str(path)
    ic1, ivcc, pd, vce_ref, vce1, vce2 = data.T
    asserted, released = pulse_edges(time, pd, 0.5 * pd.max(), source)

    # power-down figures from the settled second half of the pulse, clear of the release edge
    settled = 0.5 * (asserted + released)
    stop = released - 0.05 * (released - asserted)
    figures["pd_current_ua"] = 1e6 * window_mean(time, ivcc, settled, stop, source)
    figures["pd_ic1_ua"] = 1e6 * window_mean(time, ic1, settled, stop, source)

    # wake-up, before the tone, which modulates Ic1 by more than the 1% band
    before = time <= started
    final = window_mean(time, ic1, started - SETTLED_SPAN_S, started, source)
    figures["wake_ns"] = 1e9 * settle_time(time[before], ic1[before], released, final, source=source)
    end = time[-1]
    figures["vce_ref_wake_max_v"] = window_max(time, vce_ref, released, end, source)

    # the cascode over the whole record, power-down and both edges included
    figures["vce1_wake_max_v"] = window_max(time, vce1, time[0], end, source)
    figures["vce2_max_v"] = window_max(time, vce2, time[0], end, source)

    # Q1 while it conducts; before that its base is held through Rfeed and BVCER applies
    conducting = (time >= released) & (ic1 > 0.01 * final)
    figures["vce1_on_wake_max_v"] = float(vce1[conducting].max())
    return figures


if __name__ == "__main__":
    sys.exit(main("tran_post", measure))
