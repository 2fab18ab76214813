import math

import numpy
from scipy import optimize

from .loop import ModelError


def vctl(loop, state):
    charge, difference, _ = state
    return (charge + loop.c1 * difference) / (loop.c1 + loop.c2)


def advance(loop, state, current, time):
    """STATE after TIME seconds with CURRENT into vctl.

    The state is (charge, difference, cycles): the charge on both capacitors, vctl less the zero node,
    and the VCO cycles counted. Voltages are deviations from the lock point, where the VCO runs at
    N / Tref, and the difference relaxes with the time constant of r1 and the series capacitors.
    """
    charge, difference, cycles = state
    total = loop.c1 + loop.c2
    tau = loop.r1 * loop.c1 * loop.c2 / total
    settled = current * loop.r1 * loop.c1 / total
    decay = math.exp(-time / tau)
    area = (charge * time + current * time ** 2 / 2
            + loop.c1 * (settled * time + (difference - settled) * tau * (1 - decay))) / total
    return (charge + current * time, settled + (difference - settled) * decay,
            cycles + loop.n / loop.tref * time + loop.kvco * area)


def edge_time(loop, state, current, cycles):
    """Time from STATE until the VCO has counted up to CYCLES, with CURRENT held."""
    def short(time):
        return advance(loop, state, current, time)[2] - cycles

    if short(0.0) >= 0:
        return 0.0
    high = loop.tref
    for _ in range(8):
        if short(high) >= 0:
            return optimize.brentq(short, 0.0, high, xtol=1e-18, rtol=4 * numpy.finfo(float).eps)
        high *= 2
    raise ModelError("divider edge not reached within 128 reference periods: the VCO has stopped")


def step_response(loop, phase_error, frequency_error, edges):
    """Phase error at each of EDGES reference edges, from PHASE_ERROR at the first one.

    A phase error is the divider edge's time less the reference edge's, in seconds, positive when the
    divider lags and the pump sinks from vctl (up). FREQUENCY_ERROR is the VCO's frequency at release
    less its locked value, in Hz, held by both filter capacitors. The detector acts only at the edges,
    so its half-period lag is part of the sampling.
    """
    if edges < 2:
        raise ModelError("a step response needs at least two edges")
    errors, _ = run(loop, phase_error, frequency_error, numpy.full(edges - 1, float(loop.n)))
    return errors


def run(loop, phase_error, frequency_error, moduli):
    """Phase errors at the reference edges and the VCO cycles counted up to each edge after the first.

    The divider's periods are MODULI VCO cycles in turn, and the run starts as step_response does.
    """
    moduli = numpy.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or moduli.size < 1 or not numpy.all(numpy.isfinite(moduli)) or numpy.any(moduli <= 0):
        raise ModelError("divider periods must be positive numbers of VCO cycles")
    if not (math.isfinite(phase_error) and math.isfinite(frequency_error)):
        raise ModelError("start errors are not numbers")
    if abs(phase_error) >= loop.tref / 2:
        raise ModelError(f"start error {phase_error:.3g} s is not within half a reference period")
    if loop.c2 <= 0:
        raise ModelError("the time-domain model needs c2 above zero")
    preset = (loop.c1 + loop.c2) * frequency_error / loop.kvco

    # FIRST EDGE
    if phase_error >= 0:
        # up pulse from the reference edge to the divider edge, where the count starts
        charge, difference, _ = advance(loop, (preset, 0.0, 0.0), -loop.icp, phase_error)
        state = (charge, difference, 0.0)
        now = phase_error
    else:
        state = advance(loop, (preset, 0.0, 0.0), loop.icp, -phase_error)
        now = 0.0
    errors = [phase_error]
    counts = []

    # LATER EDGES
    targets = numpy.cumsum(moduli)
    for index, target in enumerate(targets, start=1):
        reference = index * loop.tref
        ahead = edge_time(loop, state, 0.0, target)
        if now + ahead <= reference:
            # divider first: dn pulse until the reference edge
            divider = now + ahead
            state = advance(loop, state, 0.0, ahead)
            state = advance(loop, state, loop.icp, reference - divider)
            counts.append(state[2])
            now = reference
        else:
            state = advance(loop, state, 0.0, reference - now)
            counts.append(state[2])
            wait = edge_time(loop, state, -loop.icp, target)
            state = advance(loop, state, -loop.icp, wait)
            divider = reference + wait
            now = divider
        if abs(divider - reference) >= loop.tref / 2:
            raise ModelError(f"edge {index}: the divider is {divider - reference:.3g} s off the reference, a slipped cycle")
        errors.append(divider - reference)
    return numpy.array(errors), numpy.array(counts)


def agreement_pct(model, measured, step):
    """Largest |model - measured| over the edges after the first, as a percentage of STEP."""
    model = numpy.asarray(model, dtype=float)
    measured = numpy.asarray(measured, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape or model.size < 2:
        raise ModelError("model and transistor errors must cover the same edges, two at least")
    if not (numpy.all(numpy.isfinite(model)) and numpy.all(numpy.isfinite(measured))):
        raise ModelError("phase errors that are not numbers")
    if not math.isfinite(step) or step == 0:
        raise ModelError("the step is zero or not a number")
    return float(numpy.max(numpy.abs(model[1:] - measured[1:])) / abs(step) * 100)


def agreement(loop, measured, frequency_error):
    """agreement_pct of the model against MEASURED phase errors, run from the first of them."""
    measured = numpy.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 2 or not math.isfinite(measured[0]):
        raise ModelError("the transistor run gives fewer than two phase errors")
    model = step_response(loop, float(measured[0]), frequency_error, measured.size)
    return agreement_pct(model, measured, measured[0])
