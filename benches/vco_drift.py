#!/usr/bin/env python3
"""Lock margin when the die heats or cools after the band search: band picked at one temperature end,
control voltage for 1.0 GHz found in that band at the other end."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

ENDS = (-40, 125)
SPAN = (2.4, 0.4)  # GHz, fastest and slowest that a search or lock run may meet
REACH = 0.1  # V from either rail: how far outside the working range the lock point is looked for


def margin_mv(vctl, vdd):
    """Distance from VCTL to the nearer edge of the pump's working range, negative outside."""
    return 1000 * min(vctl - vco.MARGIN, (vdd - vco.MARGIN) - vctl)


def search(bench, vdd):
    vmid = vdd / 2
    return vco.band_search(lambda code: bench.measure([(code, vmid)], span=SPAN)[0])[0]


def main():
    corner = spice.Corner.from_environment()
    vdd = corner.vdd
    margins = []
    for picked_at, run_at in (ENDS, ENDS[::-1]):
        code = search(vco.Vco(corner, temp=picked_at, tag=f"pick{picked_at}_".replace("-", "m")), vdd)
        bench = vco.Vco(corner, temp=run_at, tag=f"run{run_at}_".replace("-", "m"))
        vctl, reached = vco.lock_point(bench, code, vdd, vdd / 2, low=REACH, high=vdd - REACH, steps=4,
                                        span=SPAN)
        if abs(reached - vco.TARGET_GHZ) > 5 * vco.LOCK_TOLERANCE_GHZ:
            print(f"vco_drift: band {code} at {run_at} C gives {reached:.3f} GHz at {vctl:.3f} V, the end of "
                  "the search; the margin printed is a bound", file=sys.stderr)
        print(f"vco_drift: band {code} picked at {picked_at} C, 1.0 GHz at {run_at} C needs {vctl:.3f} V",
              file=sys.stderr)
        margins.append(margin_mv(vctl, vdd))
    print(f"drift_margin_mv = {min(margins):.1f}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (vco.BenchError, spice.SimulationError, edges.WaveformError) as error:
        print(f"vco_drift bench: {error}", file=sys.stderr)
        sys.exit(1)
