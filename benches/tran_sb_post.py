#!/usr/bin/env python3
"""Figures of the self-biased mode's tran bench: the run starts in power-down, wakes at pd's
release and goes back to power-down at the end."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fraku.breakdown import record_figures  # noqa: E402
from fraku.errors import MeasurementError  # noqa: E402
from fraku.netlist import circuit_files, read_subckts  # noqa: E402
from fraku.post import main  # noqa: E402
from fraku.tone import tone_start, transducer_gain_db  # noqa: E402
from fraku.wake import crossings, settle_time, window_max, window_mean  # noqa: E402
from fraku.wrdata import read_wrdata  # noqa: E402

SETTLED_SPAN_S = 5e-9  # Ic1 is averaged over this span before the tone for its final value
CONDUCTING = 0.01  # a device conducts once its current passes this fraction of its final value
AWAKE_A = 1e-3  # Ic1 before the tone that counts as a bias that woke, far under the 4.4 mA row


def edges(time, pd, source):
    """Release and assertion of pd in a record that starts in power-down."""
    rising, falling = crossings(time, pd, 0.5 * pd.max(), source)
    if len(falling) != 1 or len(rising) != 1 or rising[0] <= falling[0] or pd[0] < 0.5 * pd.max():
        raise MeasurementError(f"{source}: expected pd high at the start, one release and one "
                               f"assertion after it; found {len(falling)} falling and {len(rising)} rising edges")
    return falling[0], rising[0]


def measure(folder):
    path = folder / "bias.dat"
    time, data = read_wrdata(path, 6)  # ic1 ivcc v(pd) vce_ref vce1 vce2
    source = str(path)
    ic1, ivcc, pd, vce_ref, vce1, vce2 = data.T
    released, asserted = edges(time, pd, source)

    # power-down current from the second half of the opening power-down, clear of the release
    figures = {"pd_current_ua": 1e6 * window_mean(time, ivcc, 0.5 * released, 0.95 * released, source),
               "pd_ic1_ua": 1e6 * window_mean(time, ic1, 0.5 * released, 0.95 * released, source)}

    tran_path = folder / "tran.dat"
    tone_time, tone_data = read_wrdata(tran_path, 2)  # v(rfout) v(emf)
    output, emf = tone_data.T
    started = tone_start(tone_time, emf, str(tran_path))
    # the tone's last whole cycles end before pd is asserted again
    before_assert = tone_time <= asserted
    figures["gain_db"] = transducer_gain_db(tone_time[before_assert], output[before_assert],
                                            emf[before_assert], source=str(tran_path))

    # every HBT of every cell in every state of the record
    subckts = read_subckts(circuit_files(ROOT))
    figures.update(record_figures(folder / "hbt.dat", subckts, "fraku_sb", ["rfin", "rfout", "vccip", "pd", "0"]))

    # the whole record, power-down and both edges included
    end = time[-1]
    figures["vce_ref_wake_max_v"] = window_max(time, vce_ref, released, end, source)
    figures["vce1_wake_max_v"] = window_max(time, vce1, time[0], end, source)
    figures["vce2_max_v"] = window_max(time, vce2, time[0], end, source)

    # wake-up, from pd's release to Ic1 within 1% of the value it holds before the tone
    before = time <= started
    final = window_mean(time, ic1, started - SETTLED_SPAN_S, started, source)
    if final <= AWAKE_A:
        # the figures of a wake-up that never came are left out, so their rows read unmeasured
        print(f"tran_sb_post: {source}: Ic1 is {final * 1e3:.4g} mA before the tone, the bias never woke",
              file=sys.stderr)
        return figures
    figures["wake_ns"] = 1e9 * settle_time(time[before], ic1[before], released, final, source=source)
    half = (time >= released) & before & (ic1 >= 0.5 * final)
    figures["half_ic1_ns"] = 1e9 * (time[np.argmax(half)] - released)

    # Q1 while it conducts after the release, up to pd's assertion
    conducting = (time >= released) & (time <= asserted) & (ic1 > CONDUCTING * final)
    figures["vce1_on_wake_max_v"] = float(vce1[conducting].max())
    figures["vce1_on_min_v"] = float(vce1[conducting].min())
    figures["vce2_on_min_v"] = float(vce2[conducting].min())
    return figures


if __name__ == "__main__":
    sys.exit(main("tran_sb_post", measure))
