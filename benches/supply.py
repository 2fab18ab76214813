#!/usr/bin/env python3
"""Supply-induced jitter at the clock buffer output, with vctl held by the loop filter, and duty cycle."""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

RIPPLE_HZ = 20e6
RIPPLE_PEAK = 0.010
STEPS_PER_CYCLE = 200
DUTY_STEPS_PER_CYCLE = 50  # the duty is a mean over 15 quiet cycles, so frequency-grade steps serve
STEP_MARGIN = 1.02  # on the clock rate found by the lock search
SETTLE = 20e-9  # the filter capacitors start charged, so only the ring and converter need settling
RIPPLE_PERIODS = 2
DUTY_RUN = 25e-9
DUTY_SETTLE = 10e-9
SEARCH_SPAN = (2.4, 0.4)  # GHz, sets the settling time and run length of the search runs
FIRST_GHZ = 1.6  # code 16 at vmid, for the first step, and a faster ring is rerun
LOCK_GHZ = 1.2  # the picked band at vmid, for the first steps of the lock search


class BenchError(RuntimeError):
    pass


# MEASUREMENTS

def rising_edges(time, value, level):
    return edges.crossings(time, value, level, rising=True)


def tie_pp(edge_times):
    """Peak-to-peak time-interval error of EDGE_TIMES against a least-squares ideal clock."""
    edge_times = numpy.asarray(edge_times, dtype=float)
    if edge_times.size < 3 or not numpy.all(numpy.isfinite(edge_times)):
        raise BenchError("fewer than three usable edges")
    if numpy.any(numpy.diff(edge_times) <= 0):
        raise BenchError("edge times do not rise")
    index = numpy.arange(edge_times.size)
    slope, offset = numpy.polyfit(index, edge_times, 1)
    error = edge_times - (offset + slope * index)
    return float(error.max() - error.min())


def window(edge_times, start, length):
    """Edges in [START, START + LENGTH)."""
    edge_times = numpy.asarray(edge_times, dtype=float)
    if edge_times.size == 0 or edge_times[-1] < start + 0.95 * length:
        raise BenchError("the run ends before the measurement window does")
    return edge_times[(edge_times >= start) & (edge_times < start + length)]


def duty(time, value, level, settle):
    """High time over period in percent, over the whole cycles after SETTLE."""
    up = rising_edges(time, value, level)
    down = edges.crossings(time, value, level, rising=False)
    up = up[up > settle]
    if up.size < 3:
        raise BenchError("fewer than three rising edges to judge the duty cycle")
    highs = []
    for start, end in zip(up[:-1], up[1:]):
        falls = down[(down > start) & (down < end)]
        if falls.size != 1:
            raise BenchError("a clock cycle without exactly one falling edge")
        highs.append((falls[0] - start) / (end - start))
    return float(numpy.mean(highs) * 100)


# DECK

def circuit(vlock, ripple):
    amplitude = RIPPLE_PEAK if ripple else 0
    lines = [
        f"Vdda vdda 0 SIN({{vdd}} {amplitude} {RIPPLE_HZ:.6g} 0 0 0)",
        f"Vddd vddd 0 SIN({{vdd}} {amplitude} {RIPPLE_HZ:.6g} 0 0 0)",
        "Ven en 0 {vdd}",
        "Vzero zero_level 0 0",
    ]
    trim = [(vco.ILFD_TRIM >> bit) & 1 for bit in range(5)]
    lines += [f"Vtrim{bit} trim{bit} 0 {{vdd*{trim[bit]}}}" for bit in range(5)]
    lines += [
        "Vboost boost 0 0",
        "* BIAS",
        "xbias en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias",
        "* PUMP OFF, FILTER HOLDING VCTL",
        "xpump zero_level vdda zero_level vdda zero_level zero_level zero_level iref_cp vctl vdda 0 charge_pump",
        "xfilter vctl zero_level vmid vdda 0 loop_filter",
        "Cw_vctl vctl 0 8f $ wire estimate, pump to filter and VCO",
        "* OSCILLATOR, DIVIDER LOAD, CONVERTER AND BUFFER",
        "xvco vctl en band0 band1 band2 band3 band4 iref_vco vco_p vco_n vdda 0 vco",
        "xilfd_bias en trim0 trim1 trim2 trim3 trim4 boost iref_ilfd vref vtail vdda 0 ilfd_bias",
        "xilfd vco_p vco_n scl_p scl_n vtail vdda 0 ilfd_core",
        "xout vco_p vco_n en clk_int vdda 0 diff_to_cmos",
        "xbuf clk_int 0 0 vddd vddd clk_out sky130_fd_sc_hd__clkinv_16",
        "Cload clk_out 0 150f",
        "Cw_vco_p vco_p 0 6f $ wire estimate",
        "Cw_vco_n vco_n 0 6f $ wire estimate",
        "Cw_clk_int clk_int 0 3f $ wire estimate",
        f".ic v(vctl)={vlock:.6f} v(xfilter.zero)={vlock:.6f} v(xvco.ring1p)={{vdd-0.3}} v(xvco.ring1n)={{vdd-0.7}}",
    ]
    return "\n".join(lines)


def band_lines(code, vdd):
    return "\n".join(f"Vband{bit} band{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(vco.BITS))


def ripple_vector(vdd, amplitude):
    return f"[ {vdd:.6g} {amplitude:.6g} {RIPPLE_HZ:.6g} 0 0 0 ]"


def run_clocks(corner, code, vlock, ghz, nodeset):
    """Clock at the buffer output with ripple and without, in one ngspice run.

    Returns (time, clock) for each, in that order.
    """
    cycle = 1e-9 / (ghz * STEP_MARGIN)
    runs = [("ripple", RIPPLE_PEAK, SETTLE + RIPPLE_PERIODS / RIPPLE_HZ + 2e-9, cycle / STEPS_PER_CYCLE),
            ("quiet", 0, DUTY_RUN, cycle / DUTY_STEPS_PER_CYCLE)]
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for name, amplitude, stop, step in runs:
        lines += [f"alter @vdda[sin] = {ripple_vector(corner.vdd, amplitude)}",
                  f"alter @vddd[sin] = {ripple_vector(corner.vdd, amplitude)}",
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {name}.txt v(clk_out)", "destroy all"]
    lines.append(".endc")
    body = "\n".join([circuit(vlock, True), band_lines(code, corner.vdd), nodeset, "\n".join(lines)])
    vco_spice = pathlib.Path(__file__).resolve().parent.parent / "circuits" / "vco.spice"
    spice.run(corner, "clocks", body, includes=[vco_spice], kit=True)
    waves = []
    for name, _, _, _ in runs:
        wave = edges.read_wrdata(corner.workdir / f"{name}.txt", ["v(clk_out)"])
        waves.append((wave["time"], wave["v(clk_out)"]))
    return waves


def check_steps(time, edge_times, start):
    """The run must hold STEPS_PER_CYCLE steps in every clock period after START."""
    time = numpy.asarray(time, dtype=float)
    period = numpy.min(numpy.diff(edge_times))
    step = numpy.max(numpy.diff(time[time > start]))
    if period / step < 0.98 * STEPS_PER_CYCLE:
        raise BenchError(f"{period / step:.0f} steps a clock period, {STEPS_PER_CYCLE} needed")


def main():
    corner = spice.Corner.from_environment()
    vdd = corner.vdd
    level = edges.level(vdd)

    # Search runs keep the long window of SEARCH_SPAN, because a band near 1.0 GHz at vmid can fall
    # either side of it by the window alone.
    with vco.Vco(corner, tag="search", window=vco.span_window(SEARCH_SPAN)) as search:
        code = vco.search_at_vmid(search, vdd, (FIRST_GHZ, SEARCH_SPAN[1]))
        vlock, reached = vco.lock_point(search, code, vdd, vdd / 2, steps=4, span=(LOCK_GHZ, SEARCH_SPAN[1]),
                                        margin=vco.PREDICTION_MARGIN)
    if abs(reached - vco.TARGET_GHZ) > 5 * vco.LOCK_TOLERANCE_GHZ:
        raise BenchError(f"band {code}: no control voltage in the working range gives 1.0 GHz")

    # Newton starts from the search deck's operating point, with the pump and filter nodes left free.
    fixed = vco.driven_nodes(vco.circuit()) | vco.driven_nodes(circuit(vlock, True) + "\n" + band_lines(code, vdd))
    nodeset = vco.nodeset_line(search.voltages, fixed)
    (time, clock), (quiet_time, quiet_clock) = run_clocks(corner, code, vlock, reached, nodeset)

    length = RIPPLE_PERIODS / RIPPLE_HZ
    rising = rising_edges(time, clock, level)
    edge_times = window(rising, SETTLE, length)
    check_steps(time, edge_times, SETTLE)
    jitter = tie_pp(edge_times)
    duty_cycle = duty(quiet_time, quiet_clock, level, DUTY_SETTLE)

    print(f"supply: band {code}, vctl {vlock:.4f} V, {len(edge_times)} edges", file=sys.stderr)
    print(f"tie_pp_ps = {jitter * 1e12:.2f}")
    print(f"duty_pct = {duty_cycle:.2f}")


if __name__ == "__main__":
    spice.bench_main("supply bench", main, (BenchError, vco.BenchError, edges.WaveformError))
