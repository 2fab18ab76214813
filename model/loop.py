import math
from dataclasses import dataclass

import numpy
from scipy import optimize

F_LOW = 1e3  # Hz, where the closed loop is taken at its low-frequency value
F_HIGH = 1e9
POINTS_PER_DECADE = 400


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    icp: float  # A, mean of the up and down currents
    kvco: float  # Hz/V, signed
    r1: float  # ohm
    c1: float  # F, in series with r1
    c2: float  # F, across the pair
    n: float = 20.0
    tref: float = 20e-9

    def __post_init__(self):
        values = {"icp": self.icp, "kvco": self.kvco, "r1": self.r1, "c1": self.c1, "c2": self.c2,
                  "n": self.n, "tref": self.tref}
        for name, value in values.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} = {value!r} is not a number")
        for name in ("icp", "r1", "c1", "n", "tref"):
            if values[name] <= 0:
                raise ModelError(f"{name} = {values[name]} must be positive")
        if self.c2 < 0:
            raise ModelError(f"c2 = {self.c2} is negative")
        # An up pulse sinks from vctl, so only a falling frequency with vctl gives negative feedback.
        if self.kvco >= 0:
            raise ModelError(f"kvco = {self.kvco} Hz/V: the pump's polarity needs a negative gain")


# TRANSFERS

def impedance(r1, c1, c2, s):
    """Filter impedance from vctl to vdda: r1 and c1 in series, c2 across them."""
    return (1 + s * r1 * c1) / (s * (c1 + c2 + s * r1 * c1 * c2))


def open_loop(loop, f, lag=True):
    """Loop gain G at frequency F in Hz, with the detector's sampling lag of half a reference period.

    The detector and pump give icp / 2 pi amperes a radian, and the VCO 2 pi |kvco| / s radians a volt.
    """
    s = 2j * math.pi * numpy.asarray(f, dtype=float)
    detector = loop.icp / (2 * math.pi)
    oscillator = 2 * math.pi * abs(loop.kvco) / s
    gain = detector * impedance(loop.r1, loop.c1, loop.c2, s) * oscillator / loop.n
    if lag:
        gain = gain * numpy.exp(-s * loop.tref / 2)
    return gain


def open_loop_phase(loop, f, lag=True):
    """Phase of G in degrees, unwrapped: two integrators, the zero, the pole and the lag."""
    omega = 2 * math.pi * numpy.asarray(f, dtype=float)
    zero = loop.r1 * loop.c1
    pole = loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    radians = -math.pi + numpy.arctan(omega * zero) - numpy.arctan(omega * pole)
    if lag:
        radians = radians - omega * loop.tref / 2
    return numpy.degrees(radians)


def closed_loop(loop, f):
    """Reference-to-output transfer over N, T / N = G / (1 + G)."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


# FIGURES

def crossover(loop):
    """Frequency in Hz where |G| is one. |G| falls at every frequency, so the root is unique."""
    def excess(log_f):
        return math.log(abs(open_loop(loop, 10 ** log_f, lag=False)))

    low, high = math.log10(F_LOW) - 3, math.log10(F_HIGH) + 3
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError("loop gain does not cross unity between 1 Hz and 1 THz")
    return 10 ** optimize.brentq(excess, low, high, xtol=1e-12)


def phase_margin(loop, lag=True):
    """180 degrees plus the phase of G at the unity crossover."""
    return float(180 + open_loop_phase(loop, crossover(loop), lag))


def grid():
    decades = math.log10(F_HIGH / F_LOW)
    return numpy.logspace(math.log10(F_LOW), math.log10(F_HIGH), int(decades * POINTS_PER_DECADE) + 1)


def magnitude_db(loop, f):
    return 20 * numpy.log10(numpy.abs(closed_loop(loop, f)))


def peaking(loop):
    """Largest rise of |T / N| over its low-frequency value, in dB."""
    f = grid()
    level = magnitude_db(loop, f)
    top = int(numpy.argmax(level))
    if top in (0, f.size - 1):
        return float(max(level[top] - level[0], 0.0))
    found = optimize.minimize_scalar(lambda log_f: -magnitude_db(loop, 10 ** log_f),
                                     bounds=(math.log10(f[top - 1]), math.log10(f[top + 1])), method="bounded",
                                     options={"xatol": 1e-9})
    return float(max(-found.fun, level[top]) - level[0])


def bandwidth(loop):
    """Lowest frequency above the peak at which |T / N| is 3 dB under its low-frequency value, in Hz."""
    f = grid()
    level = magnitude_db(loop, f)
    target = level[0] - 10 * math.log10(2)
    top = int(numpy.argmax(level))
    below = numpy.nonzero(level[top:] < target)[0]
    if below.size == 0:
        raise ModelError(f"|T/N| stays within 3 dB up to {F_HIGH:.3g} Hz")
    index = top + int(below[0])
    log_f = optimize.brentq(lambda log_f: magnitude_db(loop, 10 ** log_f) - target,
                            math.log10(f[index - 1]), math.log10(f[index]), xtol=1e-12)
    return 10 ** log_f

def figures(loop):
    """Bandwidth in MHz, peaking in dB, phase margin in degrees and crossover in MHz."""
    return {"bw_mhz": bandwidth(loop) / 1e6, "peaking_db": peaking(loop), "pm_deg": phase_margin(loop),
            "crossover_mhz": crossover(loop) / 1e6}
