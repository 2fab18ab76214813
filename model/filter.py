import math

import numpy
from scipy import optimize

from . import loop
from .loop import ModelError

FIT_TOLERANCE = 0.02  # largest relative misfit of |Z| accepted at any frequency


def impedance(r1, c1, c2, f):
    return loop.impedance(r1, c1, c2, 2j * math.pi * numpy.asarray(f, dtype=float))


def fit(f, z):
    """R1, C1 and C2 of the series R1-C1 branch with C2 across it, from impedance Z at frequencies F.

    Returns (r1, c1, c2, misfit), the misfit being the largest |Z_fit - Z| / |Z|.
    """
    f = numpy.asarray(f, dtype=float)
    z = numpy.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 6:
        raise ModelError("filter impedance needs at least six frequencies, one value each")
    if not (numpy.all(numpy.isfinite(f)) and numpy.all(numpy.isfinite(z))):
        raise ModelError("filter impedance holds values that are not numbers")
    if numpy.any(f <= 0) or numpy.any(numpy.diff(f) <= 0):
        raise ModelError("frequencies must be positive and rise")
    if numpy.any(numpy.abs(z) == 0):
        raise ModelError("filter impedance is zero")

    # starting point from both ends of the sweep
    omega = 2 * math.pi * f
    total = -1 / (omega[0] * z[0].imag) if z[0].imag < 0 else 0
    c2 = (1 / z[-1]).imag / omega[-1]
    if not 0 < c2 < total:
        raise ModelError("impedance is not capacitive at both ends of the sweep")
    c1 = total - c2
    r1 = max(z[0].real * (total / c1) ** 2, 1e-3 * abs(z[-1]))

    def misfit(log_values):
        model = impedance(*numpy.exp(log_values), f)
        error = (model - z) / numpy.abs(z)
        return numpy.concatenate([error.real, error.imag])

    found = optimize.least_squares(misfit, numpy.log([r1, c1, c2]), x_scale=1.0, xtol=1e-12, ftol=1e-12,
                                   gtol=1e-12, max_nfev=2000)
    r1, c1, c2 = numpy.exp(found.x)
    worst = float(numpy.max(numpy.abs(impedance(r1, c1, c2, f) - z) / numpy.abs(z)))
    if worst > FIT_TOLERANCE:
        raise ModelError(f"filter impedance is {worst:.1%} off the R1-C1 || C2 form")
    return float(r1), float(c1), float(c2), worst
