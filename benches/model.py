#!/usr/bin/env python3
import dataclasses
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import edges  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from model import loop  # noqa: E402

SPREAD_MODULUS = 9.975  # mean modulus with spread on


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

    # LOOP FIGURES
    # Both modes use the default pump setting, so the rows take it. The other settings are printed
    # under their own names.
    for setting, modelled in measured["loops"].items():
        figures = loop.figures(modelled)
        suffix = "" if setting == blocks.DEFAULT_SETTING else "_" + blocks.setting_name(setting)
        for key, value in figures.items():
            print(f"{key}{suffix} = {value:.4f}")
    spread = loop.figures(dataclasses.replace(measured["loops"][blocks.DEFAULT_SETTING], n=2 * SPREAD_MODULUS))
    for key, value in spread.items():
        print(f"{key}_spread = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (blocks.BenchError, loop.ModelError, spice.SimulationError, edges.WaveformError, vco.BenchError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
