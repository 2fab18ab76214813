import math

import numpy
from scipy import optimize, signal

from .loop import ModelError

DEPTH = 0.005  # down-spread of the ideal triangle, as a share of the carrier
PROFILE_HZ = 31.25e3
MEASUREMENT_HZ = 1e6  # low-pass corner of the frequency measurement
MEASUREMENT_ORDER = 2  # run forward and back, so four poles and no delay


def triangle(time, carrier, depth=DEPTH, profile_hz=PROFILE_HZ):
    """Ideal down-spread: CARRIER at time 0, falling linearly to CARRIER (1 - DEPTH) half a period later."""
    share = numpy.mod(numpy.asarray(time, dtype=float) * profile_hz, 1.0)
    return carrier * (1 - depth * (1 - numpy.abs(1 - 2 * share)))


def output_frequency(counts, tref, bandwidth=MEASUREMENT_HZ):
    """Times and low-passed frequency of the output from the VCO cycles counted at successive reference edges.

    Each raw sample is the cycles counted over one reference period, placed at the period's middle.
    """
    counts = numpy.asarray(counts, dtype=float)
    if counts.ndim != 1 or counts.size < 64:
        raise ModelError("the frequency measurement needs 64 reference edges at least")
    if not numpy.all(numpy.isfinite(counts)) or numpy.any(numpy.diff(counts) <= 0):
        raise ModelError("VCO counts must be numbers that rise")
    raw = numpy.diff(counts) / tref
    numerator, denominator = signal.butter(MEASUREMENT_ORDER, bandwidth, fs=1 / tref)
    time = (numpy.arange(raw.size) + 0.5) * tref
    return time, signal.filtfilt(numerator, denominator, raw)


def window(time, frequency, start, profile_hz=PROFILE_HZ):
    """The samples of one whole profile period from START."""
    time = numpy.asarray(time, dtype=float)
    stop = start + 1 / profile_hz
    inside = (time >= start) & (time < stop)
    if time.size == 0 or time[0] > start or time[-1] < stop - 2 * (time[1] - time[0]):
        raise ModelError("the run does not cover a whole profile period from the window's start")
    return time[inside], numpy.asarray(frequency, dtype=float)[inside]


def depth_pct(frequency, carrier):
    """Peak-to-peak frequency swing as a percentage of the carrier."""
    frequency = numpy.asarray(frequency, dtype=float)
    if frequency.size < 2 or not numpy.all(numpy.isfinite(frequency)) or carrier <= 0:
        raise ModelError("no frequencies to take a depth from")
    return float((frequency.max() - frequency.min()) / carrier * 100)


def profile_error_pct(time, frequency, carrier, depth=DEPTH, profile_hz=PROFILE_HZ):
    """Largest deviation from the ideal triangle, as a percentage of the carrier.

    The triangle's timing is fitted by least squares, since the loop and the logic delay it. Its top
    and depth are the ideal ones, not fitted.
    """
    time = numpy.asarray(time, dtype=float)
    frequency = numpy.asarray(frequency, dtype=float)
    if time.shape != frequency.shape or time.size < 16:
        raise ModelError("times and frequencies differ in length or are too few")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(frequency))):
        raise ModelError("frequencies that are not numbers")
    period = 1 / profile_hz
    if time[-1] - time[0] < 0.95 * period:
        raise ModelError("the frequencies cover less than one profile period")

    def spread(offset):
        return numpy.sum((frequency - triangle(time - offset, carrier, depth, profile_hz)) ** 2)

    # coarse grid over one period, then refined near the best point
    offsets = numpy.linspace(0, period, 257)
    best = offsets[int(numpy.argmin([spread(offset) for offset in offsets]))]
    step = offsets[1] - offsets[0]
    found = optimize.minimize_scalar(spread, bounds=(best - step, best + step), method="bounded",
                                     options={"xatol": 1e-12})
    ideal = triangle(time - found.x, carrier, depth, profile_hz)
    return float(numpy.max(numpy.abs(frequency - ideal)) / carrier * 100)
