import math
from dataclasses import dataclass

import numpy as np

from .constants import CENTER_HZ, T0_K, Z0_OHM
from .errors import MeasurementError

# The fit fails below this ratio of the least to the greatest singular value
# of the column-scaled matrix, where the source points sit close to one circle.
SINGULAR_RATIO_MIN = 1e-3

# FIT POINTS, fractions of abs(Zopt)
INNER_RADIUS = 0.2
OUTER_RADIUS = 0.6


@dataclass(frozen=True)
class NoiseParameters:
    """Noise of a linear two-port: F = 1 + (Gu + Rn abs(Ys + Yc)^2) / Gs, with Yc = Gc + jBc."""

    rn: float  # ohm
    gu: float  # S
    gc: float  # S
    bc: float  # S

    @property
    def yc(self):
        return complex(self.gc, self.bc)

    def factor(self, ys):
        ys = np.asarray(ys, dtype=complex)
        if np.any(ys.real <= 0):
            raise MeasurementError("a source with no positive conductance has no noise factor")
        return 1.0 + (self.gu + self.rn * np.abs(ys + self.yc) ** 2) / ys.real

    def figure_db(self, zs):
        """NF in dB at source impedance zs (ohm)."""
        return 10.0 * np.log10(self.factor(1.0 / np.asarray(zs, dtype=complex)))

    # OPTIMUM SOURCE
    @property
    def gopt(self):
        square = self.gu / self.rn + self.gc ** 2
        if square <= 0:
            raise MeasurementError(f"Gu = {self.gu:.4g} S and Gc = {self.gc:.4g} S leave no positive Gopt")
        return math.sqrt(square)

    @property
    def yopt(self):
        return complex(self.gopt, -self.bc)

    @property
    def zopt(self):
        return 1.0 / self.yopt

    @property
    def fmin(self):
        return 1.0 + 2.0 * self.rn * (self.gopt + self.gc)

    @property
    def fmin_db(self):
        return 10.0 * math.log10(self.fmin)

    def gamma_opt(self, z0=Z0_OHM):
        return (self.zopt - z0) / (self.zopt + z0)

    def circle(self, nf_db, z0=Z0_OHM):
        """Centre and radius, in the reflection plane of z0, of the sources that give nf_db."""
        factor = 10.0 ** (nf_db / 10.0)
        if factor < self.fmin:
            raise MeasurementError(f"NF {nf_db:.3f} dB lies below NFmin {self.fmin_db:.3f} dB")
        gamma = self.gamma_opt(z0)
        n = (factor - self.fmin) / (4.0 * self.rn / z0) * abs(1.0 + gamma) ** 2
        centre = gamma / (1.0 + n)
        radius = math.sqrt(n * (n + 1.0 - abs(gamma) ** 2)) / (1.0 + n)
        return centre, radius

    # CASCADE
    def correlation(self):
        """Chain-form correlation matrix of (en, in), in units of 4 k T0 per hertz."""
        yc = self.yc
        return np.array([[self.rn, self.rn * yc.conjugate()],
                         [self.rn * yc, self.gu + self.rn * abs(yc) ** 2]])

    @classmethod
    def from_correlation(cls, matrix):
        rn = matrix[0, 0].real
        if rn <= 0:
            raise MeasurementError(f"correlation matrix gives Rn = {rn:.4g} ohm, not positive")
        yc = matrix[1, 0] / rn
        gu = (matrix[1, 1] - rn * abs(yc) ** 2).real
        return cls(rn=float(rn), gu=float(gu), gc=float(yc.real), bc=float(yc.imag))

    def behind_series(self, impedance, temperature_k):
        """The two-port with a series impedance in front, its resistance at temperature_k."""
        chain = np.array([[1.0, impedance], [0.0, 1.0]])
        own = np.array([[impedance.real * temperature_k / T0_K, 0.0], [0.0, 0.0]])
        return NoiseParameters.from_correlation(own + chain @ self.correlation() @ chain.conj().T)

    def behind_shunt(self, admittance, temperature_k):
        """The two-port with a shunt admittance across its input, its conductance at temperature_k."""
        chain = np.array([[1.0, 0.0], [admittance, 1.0]])
        own = np.array([[0.0, 0.0], [0.0, admittance.real * temperature_k / T0_K]])
        return NoiseParameters.from_correlation(own + chain @ self.correlation() @ chain.conj().T)


# COIL AND PAD
def coil_impedance(inductance, q, frequency=CENTER_HZ):
    """Lumped coil at frequency: L in series with R = 2 pi f L / Q."""
    reactance = 2.0 * math.pi * frequency * inductance
    return complex(reactance / q, reactance)


def input_network(core, inductance, q, temperature_k, pad=0j, frequency=CENTER_HZ):
    """The two-port at rfin: the pad's admittance across the source, then the lossy base coil."""
    coil = coil_impedance(inductance, q, frequency)
    return core.behind_series(coil, temperature_k).behind_shunt(complex(pad), temperature_k)


def recorded_pad(record):
    """The pad's admittance (S) from a model record, which must hold a lossy capacitance."""
    try:
        admittance = complex(*(float(part) for part in record["pad"]["admittance_s"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"the model record gives no pad admittance ({error})") from None
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)) or admittance.real < 0 \
            or admittance.imag <= 0:
        raise MeasurementError(f"the recorded pad admittance {admittance:.4g} S is not a lossy capacitance")
    return admittance


def figure_through_coil(parameters, inductance, q, temperature_k, zs=Z0_OHM, frequency=CENTER_HZ, pad=0j):
    """NF in dB from source zs through the pad and a lossy series coil in front of the two-port."""
    return float(input_network(parameters, inductance, q, temperature_k, pad, frequency).figure_db(zs))


# FIT
def fit_sources(zopt, inner=INNER_RADIUS, outer=OUTER_RADIUS):
    """Six source impedances around zopt, three on each of two radii, interleaved in angle."""
    # A high-Q Zopt (a lossy emitter coil) would put outer points at negative resistance, so both
    # radii shrink together until every point keeps a quarter of Re(Zopt).
    scale = min(abs(zopt), 1.5 * zopt.real / outer)
    points = []
    for index in range(3):
        points.append(zopt + outer * scale * np.exp(2j * math.pi * index / 3))
        points.append(zopt + inner * scale * np.exp(2j * math.pi * (index + 0.5) / 3))
    points = np.array(points)
    if np.any(points.real <= 0):
        raise MeasurementError(f"fit points around Zopt = {zopt:.4g} ohm reach a resistance at or below zero")
    return points


def fit(sources, factors):
    """Rn, Gu, Gc and Bc by linear least squares from noise factors at source impedances (ohm).

    Gs (F - 1) = (Gu + Rn abs(Yc)^2) + Rn abs(Ys)^2 + 2 Rn Gc Gs + 2 Rn Bc Bs is linear in four
    unknowns. Returns the parameters and the least over the greatest singular value of the
    column-scaled matrix.
    """
    sources = np.asarray(sources, dtype=complex).ravel()
    factors = np.asarray(factors, dtype=float).ravel()
    if sources.size != factors.size:
        raise MeasurementError(f"{sources.size} sources against {factors.size} noise factors")
    if sources.size < 4:
        raise MeasurementError(f"{sources.size} source points, the four noise parameters need at least 4")
    if not (np.all(np.isfinite(sources)) and np.all(np.isfinite(factors))):
        raise MeasurementError("a source impedance or noise factor is not a finite number")
    if np.any(sources.real <= 0):
        raise MeasurementError("a source impedance has no positive resistance")
    if np.any(factors < 1):
        raise MeasurementError(f"a noise factor below 1 ({factors.min():.6g}), not a passive-source reading")

    ys = 1.0 / sources
    gs, bs = ys.real, ys.imag
    matrix = np.column_stack([np.ones_like(gs), np.abs(ys) ** 2, gs, bs])
    target = gs * (factors - 1.0)

    scale = np.linalg.norm(matrix, axis=0)
    scaled = matrix / scale
    singular = np.linalg.svd(scaled, compute_uv=False)
    ratio = singular[-1] / singular[0]
    if ratio < SINGULAR_RATIO_MIN:
        raise MeasurementError(f"source points leave the fit singular (singular value ratio {ratio:.2e}, "
                               f"under {SINGULAR_RATIO_MIN:g}), as points on one circle do")

    solution, *_ = np.linalg.lstsq(scaled, target, rcond=None)
    constant, rn, twice_gc, twice_bc = solution / scale
    if rn <= 0:
        raise MeasurementError(f"fit gives Rn = {rn:.4g} ohm, not positive")
    gc = twice_gc / (2.0 * rn)
    bc = twice_bc / (2.0 * rn)
    gu = constant - rn * (gc ** 2 + bc ** 2)
    return NoiseParameters(rn=float(rn), gu=float(gu), gc=float(gc), bc=float(bc)), float(ratio)
