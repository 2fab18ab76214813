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
FIRST_GHZ = 1.4  # code 16 at vmid at either end, for the first step, and a faster ring is rerun
LOCK_GHZ = 1.1  # the picked band at vmid at the other end, for the first steps of the lock search
REACH = 0.1  # V from either rail: how far outside the working range the lock point is looked for


def margin_mv(vctl, vdd):
    """Distance from VCTL to the nearer edge of the pump's working range, negative outside."""
    return 1000 * min(vctl - vco.MARGIN, (vdd - vco.MARGIN) - vctl)


def lock(bench, code, vdd):
    return vco.lock_point(bench, code, vdd, vdd / 2, low=REACH, high=vdd - REACH, steps=4,
                          span=(LOCK_GHZ, SPAN[1]), margin=vco.PREDICTION_MARGIN)


def main():
    corner = spice.Corner.from_environment()
    vdd = corner.vdd
    cold, hot = ENDS
    # The ring's bias settles over tens of cycles after the start, and a band near 1.0 GHz at vmid
    # can fall either side of it by the window alone, so every run keeps the long window of SPAN.
    benches = {temp: vco.Vco(corner, temp=temp, tag=tag, window=vco.span_window(SPAN))
               for temp, tag in zip(ENDS, ("cold", "hot"))}

    # One session is open at a time, so the order is pick cold, lock and pick hot, lock cold.
    with benches[cold] as bench:
        picked = {cold: vco.search_at_vmid(bench, vdd, (FIRST_GHZ, SPAN[1]))}
    with benches[hot] as bench:
        found = {hot: lock(bench, picked[cold], vdd)}
        picked[hot] = vco.search_at_vmid(bench, vdd, (FIRST_GHZ, SPAN[1]))
    with benches[cold] as bench:
        found[cold] = lock(bench, picked[hot], vdd)

    margins = []
    for picked_at, run_at in (ENDS, ENDS[::-1]):
        code = picked[picked_at]
        vctl, reached = found[run_at]
        if abs(reached - vco.TARGET_GHZ) > 5 * vco.LOCK_TOLERANCE_GHZ:
            print(f"vco_drift: band {code} at {run_at} C gives {reached:.3f} GHz at {vctl:.3f} V, the end of "
                  "the search; the margin printed is a bound", file=sys.stderr)
        print(f"vco_drift: band {code} picked at {picked_at} C, 1.0 GHz at {run_at} C needs {vctl:.3f} V",
              file=sys.stderr)
        margins.append(margin_mv(vctl, vdd))
    print(f"drift_margin_mv = {min(margins):.1f}")


if __name__ == "__main__":
    spice.bench_main("vco_drift bench", main, (vco.BenchError, edges.WaveformError))
