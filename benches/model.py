#!/usr/bin/env python3
import dataclasses
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import cold_start  # noqa: E402
import edges  # noqa: E402
import kit  # noqa: E402
import mmd  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from model import area, loop, noise, spread, step  # noqa: E402

SPREAD_MODULUS = 9.975  # mean modulus with spread on
PROFILE_EDGES = 1600  # reference periods in one profile period
MASH_STEP = 2  # oscillator cycles a unit of modulus, because N = 2 M


def main():
    corner = spice.Corner.from_environment()
    measured = blocks.measure(corner)

    # BLOCK FIGURES
    print(f"band_code = {measured['band']}")
    print(f"lock_vctl_v = {measured['vctl']:.4f}")
    print(f"kvco_ghz_per_v = {measured['kvco'] / 1e9:.4f}")
    for setting, (sink, source) in measured["currents"].items():
        name = blocks.setting_name(setting)
        print(f"icp_up_ua_{name} = {sink * 1e6:.3f}")
        print(f"icp_dn_ua_{name} = {source * 1e6:.3f}")
    print(f"r1_kohm = {measured['r1'] / 1e3:.4f}")
    print(f"c1_pf = {measured['c1'] * 1e12:.4f}")
    print(f"c2_pf = {measured['c2'] * 1e12:.4f}")
    print(f"filter_misfit_pct = {measured['misfit'] * 100:.5f}")

    # AREA AND COLD START
    total, parts = area.estimate_mm2()
    print(f"area_mm2 = {total:.4f}")
    for name, value in parts.items():
        print(f"area_{name}_mm2 = {value:.4f}")
    before = spice.cpu_seconds()
    try:
        lock_us, values, divider = cold_start.start_us(corner, measured)
        print(f"start_fast_ghz = {values['FAST_GHZ']:.4f}")
        print(f"start_slow_ghz = {values['SLOW_GHZ']:.4f}")
        print(f"start_trim_code = {values['FREE_CODE']}")
        print(f"start_free_ghz = {values['FREE_GHZ']:.4f}")
        print(f"start_free_lowest_ghz = {values['FREE_LOWEST_GHZ']:.4f}")
        print(f"start_free_highest_ghz = {values['FREE_HIGHEST_GHZ']:.4f}")
        print(f"start_trim_step_ghz = {divider['step'] / 1e9:.4f}")
        print(f"start_fmax_ghz = {values['FMAX_GHZ']:.4f}")
        print(f"start_us = {lock_us:.2f}")
    except (cold_start.BenchError, blocks.BenchError, mmd.CountError, edges.WaveformError, kit.KitError,
            vco.BenchError, spice.SimulationError) as error:
        # Leave the stretch row without a figure, so it fails, and go on to the loop rows.
        print(f"model bench: no cold start ({error})", file=sys.stderr)
    print(f"start_cpu_s = {spice.cpu_seconds() - before:.1f}")

    # LOOP FIGURES
    # Both modes use the default pump setting, so the rows take it. The other settings are printed
    # under their own names.
    for setting, modelled in measured["loops"].items():
        figures = loop.figures(modelled)
        suffix = "" if setting == blocks.DEFAULT_SETTING else "_" + blocks.setting_name(setting)
        for key, value in figures.items():
            print(f"{key}{suffix} = {value:.4f}")
    spread_figures = loop.figures(dataclasses.replace(measured["loops"][blocks.DEFAULT_SETTING], n=2 * SPREAD_MODULUS))
    for key, value in spread_figures.items():
        print(f"{key}_spread = {value:.4f}")

    # RANDOM JITTER
    spread_loop = dataclasses.replace(measured["loops"][blocks.DEFAULT_SETTING], n=2 * SPREAD_MODULUS)
    try:
        random_jitter(corner, measured, spread_loop)
    except (blocks.BenchError, loop.ModelError, spice.SimulationError, edges.WaveformError, vco.BenchError) as error:
        # The jitter rows then have no figure and fail, and the other rows are still judged.
        print(f"model bench: no noise budget ({error})", file=sys.stderr)

    # SPREAD PROFILE
    # The RTL's moduli drive the time-domain loop from lock. The window is the second whole profile
    # period after the first modulus other than 10, clear of the start and of the filter's ends.
    default = measured["loops"][blocks.DEFAULT_SETTING]
    moduli = blocks.spread_moduli(corner)
    spreading = numpy.nonzero(moduli != blocks.MODULUS)[0]
    if spreading.size == 0:
        raise blocks.BenchError("the spread logic never left M = 10")
    try:
        errors, counts = step.run(default, 0.0, 0.0, 2 * moduli)
    except loop.ModelError as error:
        # Leave the spread rows without figures, so they fail, and let the loop rows be judged.
        print(f"model bench: the loop does not follow the profile ({error})", file=sys.stderr)
        return
    time, frequency = spread.output_frequency(counts, default.tref)
    start = (spreading[0] + PROFILE_EDGES) * default.tref
    time, frequency = spread.window(time, frequency, start)
    carrier = default.n / default.tref
    print(f"spread_pct = {spread.depth_pct(frequency, carrier):.4f}")
    print(f"profile_err_pct = {spread.profile_error_pct(time, frequency, carrier):.4f}")
    print(f"spread_phase_err_ps = {numpy.max(numpy.abs(errors)) * 1e12:.1f}")


def noise_sources(corner, measured):
    """Each source's noise as (side, frequency, density per root hertz), sides as in noise.output_phase.

    The reference is taken as ideal, so it adds nothing. Also returns the figures the sources were
    built from, for printing.
    """
    oscillator = blocks.VcoNoise(corner, measured["band"], measured["vctl"])
    voltages = oscillator.operating_point()
    rate, gains, places, sensitivity, residual, steady = oscillator.sensitivities(voltages)
    bias, beta_vco = oscillator.bias_noise(gains)
    ring_frequency, ring_current = oscillator.ring_noise(voltages)
    pump_frequency, pump_current, beta_pump = blocks.pump_noise(corner, measured["vctl"])
    filter_frequency, filter_current = blocks.filter_noise(corner, measured["vctl"])

    # RING
    # The kicks and the steady current give the ISF's mean two ways, and the two differ in sign at
    # some corners. Both are small beside the rms, so the larger magnitude is taken.
    kicked, square = noise.cycle_moments(places, sensitivity)
    mean = max(abs(kicked), abs(steady))
    carrier_power = noise.power_on_grid(ring_frequency, ring_current, numpy.array([rate]))[0]
    grid = noise.band_grid()
    ring_power = noise.ring_frequency_power(mean, square, noise.power_on_grid(ring_frequency, ring_current, grid),
                                            carrier_power, rate, oscillator.stages)
    duty = blocks.PUMP_ON_TIME / blocks.REFERENCE_PERIOD

    sources = {name: ("vco", *bias[name]) for name in ("vbias", "vcasc", "follower", "total")}
    sources["bias_total"] = sources.pop("total")
    sources["ring"] = ("vco", grid, numpy.sqrt(ring_power))
    sources["pump"] = ("vctl", pump_frequency, pump_current * numpy.sqrt(duty))
    sources["r1"] = ("vctl", filter_frequency, filter_current)
    sources["beta_vco"] = ("vco", *beta_vco)
    sources["beta_pump"] = ("vctl", pump_frequency, beta_pump * numpy.sqrt(duty))
    figures = {f"k_{net}_ghz_per_v": gain / 1e9 for net, gain in gains.items()}
    figures.update({"held_rate_ghz": rate / 1e9, "isf_kick_mean_ps_per_fc": kicked * 1e-3,
                    "isf_rms_ps_per_fc": square ** 0.5 * 1e-3,
                    "isf_steady_ps_per_fc": steady * 1e-3, "isf_mean_ps_per_fc": mean * 1e-3,
                    "isf_fit_residual_ps": residual * 1e12,
                    "ring_stages": oscillator.stages})
    return sources, figures


def output_spectra(model, sources, grid):
    """Output phase noise (rad^2/Hz) of each source on GRID."""
    return {name: noise.output_phase(model, grid, side, noise.power_on_grid(frequency, density, grid))
            for name, (side, frequency, density) in sources.items()}


def random_jitter(corner, measured, spread_loop):
    default = measured["loops"][blocks.DEFAULT_SETTING]
    before = spice.cpu_seconds()
    sources, figures = noise_sources(corner, measured)
    figures["noise_cpu_s"] = spice.cpu_seconds() - before
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")

    # SPREAD OFF
    grid = noise.band_grid()
    carrier = default.n / default.tref
    phases = output_spectra(default, sources, grid)
    phases["beta"] = phases.pop("beta_vco") + phases.pop("beta_pump")
    total = phases["bias_total"] + phases["ring"] + phases["pump"] + phases["r1"]
    for name, phase in phases.items():
        print(f"rj_{name}_ps = {noise.jitter_ps(grid, phase, carrier):.3f}")
    print(f"rj_ps = {noise.jitter_ps(grid, total, carrier):.3f}")
    columns = ["total", *phases]
    numpy.savetxt(corner.workdir / "phase_noise.txt", numpy.column_stack([grid, total, *phases.values()]),
                  fmt="%.6e", header="frequency " + " ".join(columns), comments="")

    # SPREAD ON
    # The triangle is left out, and the MASH's error moves the divider edge two cycles a step.
    spread_phases = output_spectra(spread_loop, sources, grid)
    spread_total = sum(spread_phases[name] for name in ("bias_total", "ring", "pump", "r1"))
    mash = noise.output_phase(spread_loop, grid, "reference", noise.mash_reference_power(spread_loop, grid, MASH_STEP))
    spread_carrier = spread_loop.n / spread_loop.tref
    print(f"rj_mash_ps = {noise.jitter_ps(grid, mash, spread_carrier):.3f}")
    print(f"rj_spread_ps = {noise.jitter_ps(grid, spread_total + mash, spread_carrier):.3f}")


if __name__ == "__main__":
    spice.bench_main("model bench", main,
                     (blocks.BenchError, area.AreaError, loop.ModelError, edges.WaveformError, vco.BenchError))
