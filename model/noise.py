import math
import pathlib

import numpy

from . import loop
from .loop import ModelError

BAND = (10e3, 25e6)  # Hz, integration band of the jitter rows
GRID_POINTS = 2000
SIDES = ("vco", "vctl", "reference")


class NoiseError(ModelError):
    pass


# SPECTRA

def read_spectrum(path, column):
    """Frequency and noise density per root hertz from an ngspice wrdata file of frequency and COLUMN."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise spectrum")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", column]:
        raise NoiseError(f"{path}: header is not frequency {column}")
    try:
        data = numpy.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2:
        raise NoiseError(f"{path}: ragged or short")
    frequency, density = data[:, 0], data[:, 1]
    if not numpy.all(numpy.isfinite(data)) or numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies must be positive numbers that rise")
    if numpy.any(density <= 0):
        raise NoiseError(f"{path}: a density that is not a positive number")
    return frequency, density


def band_grid(band=BAND, points=GRID_POINTS):
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"band {band} is not two rising frequencies")
    return numpy.logspace(math.log10(low), math.log10(high), points)


def power_on_grid(frequency, density, grid):
    """Power density (the square of DENSITY) at GRID, interpolated log-log. F must span GRID."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("a spectrum needs two or more points, one density each")
    if numpy.any(density <= 0) or not numpy.all(numpy.isfinite(density)):
        raise NoiseError("a spectrum holds a density that is not a positive number")
    if frequency[0] > grid[0] * (1 + 1e-9) or frequency[-1] < grid[-1] * (1 - 1e-9):
        raise NoiseError(f"spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, short of the band")
    power = numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(density ** 2))
    return numpy.exp(power)


# SHAPING

def vco_shaping(model, f):
    """|1 / (1 + G)|^2, which passes the oscillator's own noise above the loop bandwidth."""
    return numpy.abs(1 / (1 + loop.open_loop(model, f))) ** 2


def reference_shaping(model, f):
    """|N G / (1 + G)|^2 from the phase at the detector's input to the output phase."""
    return numpy.abs(model.n * loop.closed_loop(model, f)) ** 2


def vctl_shaping(model, f):
    """|(2 pi N / Icp) G / (1 + G)|^2 from a current into vctl to the output phase.

    The current meets Z 2 pi |Kvco| / s directly, without the detector's lag, but the lag only turns
    the phase, so the magnitude is that of the reference path over the detector's gain.
    """
    return numpy.abs(2 * math.pi * model.n / model.icp * loop.closed_loop(model, f)) ** 2


def output_phase(model, f, side, power):
    """Output phase noise in rad^2/Hz from a source's POWER density at F.

    On the "vco" side POWER is frequency noise in Hz^2/Hz, on the "vctl" side current noise into the
    filter in A^2/Hz, and on the "reference" side phase noise at the detector in rad^2/Hz.
    """
    f = numpy.asarray(f, dtype=float)
    power = numpy.asarray(power, dtype=float)
    if side == "vco":
        return power / f ** 2 * vco_shaping(model, f)
    if side == "vctl":
        return power * vctl_shaping(model, f)
    if side == "reference":
        return power * reference_shaping(model, f)
    raise NoiseError(f"side {side!r} is none of {', '.join(SIDES)}")


def jitter_ps(f, phase, carrier):
    """Rms jitter in ps of a CARRIER in Hz with one-sided phase noise PHASE (rad^2/Hz) over F."""
    f = numpy.asarray(f, dtype=float)
    phase = numpy.asarray(phase, dtype=float)
    if f.shape != phase.shape or f.size < 2 or numpy.any(numpy.diff(f) <= 0):
        raise NoiseError("phase noise needs two or more rising frequencies, one value each")
    if numpy.any(phase < 0) or not numpy.all(numpy.isfinite(phase)):
        raise NoiseError("phase noise holds a value that is not a number of zero or more")
    area = float(numpy.sum((phase[1:] + phase[:-1]) / 2 * numpy.diff(f)))
    return math.sqrt(area) / (2 * math.pi * carrier) * 1e12


# RING

def kick_shifts(crossings, kicks, settle):
    """Place in the cycle (0 to 1) of each kick and the shift in s it left on the later crossings.

    CROSSINGS are the rising crossings of the output over a run with KICKS at the given times and
    the bias held. They are fitted as a line plus one step a kick, leaving out the crossings that
    fall within SETTLE seconds after a kick, while the ring's swing recovers.
    """
    crossings = numpy.asarray(crossings, dtype=float)
    kicks = numpy.asarray(kicks, dtype=float)
    if kicks.size < 2 or crossings.size < 2 * kicks.size + 2:
        raise NoiseError(f"{crossings.size} crossings for {kicks.size} kicks")
    if numpy.any(numpy.diff(kicks) <= 0) or kicks[0] <= crossings[0] or kicks[-1] >= crossings[-2]:
        raise NoiseError("kicks must rise and fall between the first and the second-last crossing")
    before = numpy.searchsorted(crossings, kicks) - 1
    period = float(numpy.median(numpy.diff(crossings)))
    places = (kicks - crossings[before]) / period
    if numpy.any(places >= 1.5):
        raise NoiseError("a kick falls more than a period after its crossing: crossings are missing")
    recovering = numpy.zeros(crossings.size, dtype=bool)
    for kick in kicks:
        recovering |= (crossings > kick) & (crossings <= kick + settle)
    index = numpy.arange(crossings.size, dtype=float)
    steps = (crossings[:, None] > kicks[None, :]).astype(float)
    design = numpy.column_stack([numpy.ones(crossings.size), index, steps])[~recovering]
    if numpy.linalg.matrix_rank(design) < design.shape[1]:
        raise NoiseError("a kick leaves no clean crossing before the next one")
    solution, *_ = numpy.linalg.lstsq(design, crossings[~recovering], rcond=None)
    residual = crossings[~recovering] - design @ solution
    return numpy.mod(places, 1.0), solution[2:], float(numpy.sqrt(numpy.mean(residual ** 2)))


def cycle_moments(places, values):
    """Mean and mean square over one cycle of VALUES sampled at PLACES (0 to 1), in any order."""
    places = numpy.asarray(places, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if places.shape != values.shape or places.size < 4:
        raise NoiseError("the cycle needs four or more samples, one place each")
    order = numpy.argsort(places)
    x = numpy.append(places[order], places[order][0] + 1)
    y = numpy.append(values[order], values[order][0])
    if numpy.any(numpy.diff(x) <= 0):
        raise NoiseError("two kicks at the same place in the cycle")
    widths = numpy.diff(x)
    mean = float(numpy.sum((y[1:] + y[:-1]) / 2 * widths))
    square = float(numpy.sum((y[1:] ** 2 + y[:-1] ** 2) / 2 * widths))
    return mean, square


def ring_frequency_power(sensitivity_mean, sensitivity_square, current_power, carrier_power, carrier, stages):
    """Frequency noise of the ring in Hz^2/Hz from each stage's own differential noise current.

    SENSITIVITY_MEAN and SENSITIVITY_SQUARE are the cycle mean and mean square of the timing shift a
    unit kick of charge leaves (s/C). Noise near zero frequency (CURRENT_POWER, A^2/Hz, where 1/f
    noise lives) is weighted by the mean, and the white noise around the carrier and its harmonics
    (CARRIER_POWER) by the rest of the mean square.
    """
    current_power = numpy.asarray(current_power, dtype=float)
    rest = sensitivity_square - sensitivity_mean ** 2
    if rest < 0 or stages < 1:
        raise NoiseError("mean square below the squared mean, or no stage")
    return stages * carrier ** 2 * (sensitivity_mean ** 2 * current_power + rest * carrier_power)


# MASH

def mash_reference_power(model, f, step_cycles):
    """Phase noise at the detector in rad^2/Hz from a MASH 1-1 on the divider modulus.

    The divider edge moves by STEP_CYCLES oscillator cycles a unit of modulus, and the MASH's
    quantisation error, uniform over one unit, reaches the edge through one difference.
    """
    f = numpy.asarray(f, dtype=float)
    difference = 4 * numpy.sin(math.pi * f * model.tref) ** 2
    error = model.tref / 6  # one-sided density of a uniform unit error at the reference rate
    return (2 * math.pi * step_cycles / model.n) ** 2 * difference * error


# CONTRIBUTIONS

def contributions(names, values):
    """Frequency and each device's output noise density from the variables of an ngspice noise plot.

    NAMES and VALUES (points by variables) are those of its rawfile. Returns (frequency, total,
    devices), DEVICES mapping a device name to its density. A device's parts (thermal, 1/f and so on)
    are left out, and the devices must add up to the total in power.
    """
    data = numpy.asarray(values, dtype=float)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[1] < 2 or data.shape[0] < 2:
        raise NoiseError(f"values of shape {data.shape} for {len(names)} variables: two points of two are the least")
    if not numpy.all(numpy.isfinite(data)):
        raise NoiseError("values that are not numbers")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError("not a noise spectrum")
    frequency = data[:, 0]
    total = data[:, names.index("onoise_spectrum")]
    known = set(names)
    devices = {}
    for column, name in enumerate(names):
        # ngspice joins the parts with dots for subcircuit devices and with underscores otherwise
        if name[:7] not in ("onoise.", "onoise_") or name == "onoise_spectrum":
            continue
        if any(name.rsplit(sep, 1)[0] in known for sep in "_." if sep in name[7:]):
            continue
        devices[name[7:]] = data[:, column]
    if not devices:
        raise NoiseError("no device contributions")
    summed = numpy.sqrt(sum(density ** 2 for density in devices.values()))
    if numpy.any(numpy.abs(summed - total) > 0.01 * total):
        raise NoiseError("the devices do not add up to the total")
    return frequency, total, devices


def contribution(devices, marker):
    """Density of the devices whose names hold MARKER, added in power."""
    chosen = [density for name, density in devices.items() if marker in name]
    if not chosen:
        raise NoiseError(f"no device under {marker!r}")
    return numpy.sqrt(sum(density ** 2 for density in chosen))
