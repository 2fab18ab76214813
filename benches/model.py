#!/usr/bin/env python3
import dataclasses
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import cold_start  # noqa: E402
import edges  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from model import area, loop, spread, step  # noqa: E402

SPREAD_MODULUS = 9.975  # mean modulus with spread on
PROFILE_EDGES = 1600  # reference periods in one profile period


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
    print(f"area_mm2 = {area.estimate_mm2():.4f}")
    before = spice.cpu_seconds()
    try:
        print(f"start_us = {cold_start.start_us(corner, measured):.2f}")
    except (cold_start.BenchError, vco.BenchError, spice.SimulationError) as error:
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


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (blocks.BenchError, area.AreaError, loop.ModelError, spice.SimulationError, edges.WaveformError,
            vco.BenchError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
