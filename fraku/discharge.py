import numpy as np

from .errors import MeasurementError

NODES = ["rfin", "vcc", "sup", "zap", "lb", "b1", "e1", "c1", "col", "vcb", "iref", "eref", "bref", "clamp"]


def peak(values):
    """The sample of largest magnitude, with its sign."""
    return float(values[np.argmax(np.abs(values))])


def discharge_figures(time, nodes, pin, stop, source):
    """Peaks of one discharge record, with the zapper returned to pin ("gnd" or "vcc").

    nodes maps the names in NODES to arrays over time, every voltage against gnd. sup is the
    host's vcc pin, on the far side of the supply wiring. rfin is taken against the pin that
    the zapper returns to. zap is the current that the zapper drives into rfin and lb the part
    of it that goes on through Lb, so their difference is what the pad's diodes carry. clamp is
    the emitter current of the secondary clamp on Q1's base. A record that ends before stop, the
    deck's last time point, is refused, because ngspice leaves a partial file when it aborts.
    """
    missing = [name for name in NODES if name not in nodes]
    if missing:
        raise MeasurementError(f"{source}: no record of {', '.join(missing)}")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{source}: time does not rise")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{source}: ends at {time[-1] * 1e9:.3g} ns, before {stop * 1e9:.3g} ns")
    if pin not in ("gnd", "vcc"):
        raise MeasurementError(f"{source}: no pin {pin!r} to return to")
    n = nodes
    rfin = n["rfin"] - n["sup"] if pin == "vcc" else n["rfin"]
    vbe1 = n["b1"] - n["e1"]
    return {
        "rfin_peak_v": peak(rfin),
        "vcc_peak_v": peak(n["vcc"]),
        "zap_current_a": peak(n["zap"]),
        "diode_current_a": peak(n["zap"] - n["lb"]),
        "clamp_current_a": peak(n["clamp"]),
        "q1_forward_vbe_v": float(vbe1.max()),
        "q1_reverse_vbe_v": float((-vbe1).max()),
        "q1_vce_v": peak(n["c1"] - n["e1"]),
        "q1_vcb_v": peak(n["c1"] - n["b1"]),
        "q2_vce_v": peak(n["col"] - n["c1"]),
        "q2_vcb_v": peak(n["col"] - n["vcb"]),
        "qref_vce_v": peak(n["iref"] - n["eref"]),
        "qref_vcb_v": peak(n["iref"] - n["bref"]),
    }
