import math
import pathlib

import numpy


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with 'time' and one array for each of NAMES, in the order given.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: too short")
    header = lines[0].split()
    if header != ["time", *names]:
        raise WaveformError(f"{path}: header {header[:4]} does not match time {' '.join(names)}")
    try:
        data = numpy.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise WaveformError(f"{path}: ragged columns")
    if not numpy.all(numpy.isfinite(data)):
        raise WaveformError(f"{path}: values that are not numbers")
    # repeated time points are legal: ngspice writes them at event breakpoints
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time goes back")
    waves = {"time": data[:, 0]}
    for column, name in enumerate(names, start=1):
        waves[name] = data[:, column]
    return waves


def crossings(time, value, level, rising=True):
    """Times at which VALUE crosses LEVEL in one direction, by linear interpolation."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value differ in length or are empty")
    below, above = value[:-1] < 0, value[1:] >= 0
    if not rising:
        below, above = value[:-1] >= 0, value[1:] < 0
    index = numpy.nonzero(below & above)[0]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def phase_errors(reference, divider, period):
    """Divider edge time minus reference edge time, for each reference edge.

    Each reference edge is paired with the divider edge nearest to it. A positive error means the
    divider lags (the reference leads, so the detector raises up). A reference edge with no divider
    edge within half a period, or a divider edge left unpaired between two reference edges, is a
    slipped cycle and raises WaveformError.
    """
    reference = numpy.asarray(reference, dtype=float)
    divider = numpy.asarray(divider, dtype=float)
    if reference.size == 0 or divider.size == 0:
        raise WaveformError("no edges")
    errors = []
    used = set()
    for edge in reference:
        nearest = int(numpy.argmin(numpy.abs(divider - edge)))
        error = divider[nearest] - edge
        if abs(error) >= period / 2:
            raise WaveformError(f"reference edge at {edge:.4e} s has no divider edge within half a period")
        if nearest in used:
            raise WaveformError(f"divider edge at {divider[nearest]:.4e} s paired twice")
        used.add(nearest)
        errors.append(error)
    first, last = min(used), max(used)
    if len(used) != last - first + 1:
        raise WaveformError("a divider edge between paired edges has no reference edge")
    return numpy.array(errors)


def settled_error(errors, count):
    """Largest magnitude of the last COUNT phase errors."""
    errors = numpy.asarray(errors, dtype=float)
    if errors.size < count:
        raise WaveformError(f"{errors.size} reference cycles, {count} needed")
    return float(numpy.max(numpy.abs(errors[-count:])))


def slope_per_cycle(errors, count):
    """Least-squares drift of the last COUNT phase errors, per reference cycle."""
    errors = numpy.asarray(errors, dtype=float)
    if errors.size < count or count < 2:
        raise WaveformError(f"{errors.size} reference cycles, {count} needed")
    tail = errors[-count:]
    return float(numpy.polyfit(numpy.arange(count), tail, 1)[0])


def level(vdd):
    if not (vdd > 0 and math.isfinite(vdd)):
        raise WaveformError(f"supply {vdd} is no voltage")
    return vdd / 2
