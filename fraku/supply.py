from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

# npn13G2 minimum ratings, SG13G2 Process Specification, section 3.1
BVCEO_V = 1.4
BVCBO_V = 3.8
BVEBO_V = 1.0
CONDUCTING = 0.01  # a device conducts above this fraction of its active collector current


@dataclass
class Device:
    """One HBT's record. current is None where the netlist gives no probe, and the device is
    then judged as conducting at every point, which is never kinder than the truth."""
    vce: np.ndarray
    vcb: np.ndarray
    vbe: np.ndarray
    current: np.ndarray = None
    active: float = None


def ramp(time, vcc, start, low, high, source):
    """Indices of the rising and falling passes of a sweep that starts at start (s), climbs
    from below low to high and comes back to low. Refuses a record that does not."""
    time = np.asarray(time, dtype=float)
    vcc = np.asarray(vcc, dtype=float)
    if time.ndim != 1 or time.shape != vcc.shape or time.size < 10:
        raise MeasurementError(f"{source}: time and vcc must be two equal records")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(vcc)):
        raise MeasurementError(f"{source}: time does not rise or vcc is not finite")
    swept = np.flatnonzero(time >= start)
    if swept.size < 10:
        raise MeasurementError(f"{source}: the record ends before the sweep starts at {start:.3g} s")
    top = swept[np.argmax(vcc[swept])]
    if vcc[top] < high * (1 - 1e-3):
        raise MeasurementError(f"{source}: vcc reaches {vcc[top]:.4g} V, not {high:.4g} V")
    if vcc[swept[0]] > low + 1e-3 or vcc[-1] > low + 1e-3:
        raise MeasurementError(f"{source}: the sweep must start and end at or below {low:.4g} V")
    return swept[swept <= top], swept[swept >= top]


def grid(low, high, count):
    if count < 2 or high <= low:
        raise MeasurementError(f"a sweep of {count} points from {low} to {high} V has no grid")
    return np.linspace(low, high, count)


def at_points(vcc, indices, points, rising):
    """Indices of the first samples of one pass, in time, at which vcc has reached each point.
    Samples are taken as they are, so that no point mixes states from either side of a trip."""
    run = vcc[indices]
    reached = run[:, None] >= points[None, :] - 1e-3 if rising else run[:, None] <= points[None, :] + 1e-3
    if not reached.any(axis=0).all():
        raise MeasurementError("a pass of the sweep misses some of its points")
    return indices[np.argmax(reached, axis=0)]


def outside(device):
    """Boolean record of the points where a device leaves its ratings."""
    conducting = (np.ones_like(device.vce, dtype=bool) if device.current is None
                  else device.current > CONDUCTING * device.active)
    return (conducting & (device.vce > BVCEO_V)) | (device.vcb > BVCBO_V) | (-device.vbe > BVEBO_V)


def device_figures(device, indices, name, source):
    """Largest Vce while conducting over the sweep, the current there, the largest Vcb and the
    largest reverse Vbe. A device that never conducts gives no Vce figure, so it is refused."""
    record = np.asarray(indices)
    conducting = (np.ones(record.size, dtype=bool) if device.current is None
                  else device.current[record] > CONDUCTING * device.active)
    if not conducting.any():
        raise MeasurementError(f"{source}: {name} never conducts over the sweep")
    inside = record[conducting]
    peak = inside[np.argmax(device.vce[inside])]
    figures = {"vce_on_max_v": float(device.vce[peak]),
               "vcb_max_v": float(device.vcb[record].max()),
               "vbe_reverse_max_v": float(max(0.0, (-device.vbe[record]).max()))}
    if device.current is not None:
        figures["ic_at_vce_max_ma"] = 1e3 * float(device.current[peak])
    return figures


def sweep_figures(time, vcc, devices, start, low, high, count, source):
    """Figures of one supply sweep. devices maps names to Device records over time.

    safe_vcc_v is the highest vcc up to which no device left its ratings on either pass (high
    when none did), and out_points the number of vcc points (count from low to high, on each
    pass) at which any device is outside its ratings.
    """
    rising, falling = ramp(time, vcc, start, low, high, source)
    swept = np.concatenate([rising, falling[1:]])
    points = grid(low, high, count)
    sampled = (at_points(vcc, rising, points, True), at_points(vcc, falling, points, False))
    figures = {}
    bad = np.zeros(time.size, dtype=bool)
    bad_points = np.zeros(2 * count, dtype=bool)
    for name, device in devices.items():
        for key, value in device_figures(device, swept, name, source).items():
            figures[f"{name}_{key}"] = value
        flags = outside(device)
        bad |= flags
        for number, samples in enumerate(sampled):
            bad_points[number * count:(number + 1) * count] |= flags[samples]
    above = swept[vcc[swept] >= low]
    failed = above[bad[above]]
    figures["safe_vcc_v"] = float(vcc[failed].min()) if failed.size else float(high)
    figures["out_points"] = int(bad_points.sum())
    return figures


def thresholds(time, vcc, line, start, low, high, source):
    """vcc where line (pdi) crosses half of vcc on the rising pass and where it falls back on
    the falling one, each the first crossing of its pass."""
    rising, falling = ramp(time, vcc, start, low, high, source)
    found = []
    for indices, upward in ((rising, True), (falling, False)):
        above = line[indices] > 0.5 * vcc[indices]
        edges = np.flatnonzero(above[1:] != above[:-1])
        edges = [edge for edge in edges if above[edge + 1] == upward]
        if not edges:
            word = "rises above" if upward else "falls below"
            raise MeasurementError(f"{source}: pdi never {word} half of vcc on the "
                                   f"{'rising' if upward else 'falling'} pass")
        edge = indices[edges[0]]
        difference = line - 0.5 * vcc
        fraction = difference[edge] / (difference[edge] - difference[edge + 1])
        found.append(float(vcc[edge] + fraction * (vcc[edge + 1] - vcc[edge])))
    return found


def gate_voltage(drain, gate, source):
    """The larger of |Vgs| and |Vgd| over the record."""
    return float(np.maximum(np.abs(gate - source), np.abs(gate - drain)).max())
