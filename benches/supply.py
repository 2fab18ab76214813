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
SETTLE = 20e-9  # the filter capacitors start charged, so only the ring and converter need settling
RIPPLE_PERIODS = 2
DUTY_RUN = 25e-9
DUTY_SETTLE = 10e-9
SEARCH_SPAN = (2.4, 0.4)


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
    trim = [(vco.ILFD_TRIM >> bit) & 1 for bit in range(4)]
    lines += [f"Vtrim{bit} trim{bit} 0 {{vdd*{trim[bit]}}}" for bit in range(4)]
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
        "xilfd_bias en trim0 trim1 trim2 trim3 boost iref_ilfd vref vtail vdda 0 ilfd_bias",
        "xilfd vco_p vco_n scl_p scl_n vtail vdda 0 ilfd_core",
        "xout vco_p vco_n clk_int vdda 0 diff_to_cmos",
        "xbuf clk_int 0 0 vddd vddd clk_out sky130_fd_sc_hd__clkbuf_16",
        "Cload clk_out 0 150f",
        "Cw_vco_p vco_p 0 6f $ wire estimate",
        "Cw_vco_n vco_n 0 6f $ wire estimate",
        "Cw_clk_int clk_int 0 3f $ wire estimate",
        f".ic v(vctl)={vlock:.6f} v(xfilter.zero)={vlock:.6f} v(xvco.ring1p)={{vdd-0.3}} v(xvco.ring1n)={{vdd-0.7}}",
    ]
    return "\n".join(lines)


def band_lines(code, vdd):
    return "\n".join(f"Vband{bit} band{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(vco.BITS))


def run_clock(corner, name, code, vlock, ripple, stop, ghz):
    step = 1e-9 / (ghz * 1.2 * STEPS_PER_CYCLE)
    control = "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "option noopiter",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {name}.txt v(clk_out)",
        ".endc",
    ])
    body = "\n".join([circuit(vlock, ripple), band_lines(code, corner.vdd), control])
    spice.run(corner, name, body, includes=[pathlib.Path(__file__).resolve().parent.parent / "circuits" / "vco.spice"],
              kit=True)
    waves = edges.read_wrdata(corner.workdir / f"{name}.txt", ["v(clk_out)"])
    return waves["time"], waves["v(clk_out)"]


def main():
    corner = spice.Corner.from_environment()
    vdd = corner.vdd
    level = edges.level(vdd)

    search = vco.Vco(corner, tag="search")
    code = vco.band_search(lambda trial: search.measure([(trial, vdd / 2)], span=SEARCH_SPAN)[0])[0]
    vlock, reached = vco.lock_point(search, code, vdd, vdd / 2, steps=4, span=SEARCH_SPAN)
    if abs(reached - vco.TARGET_GHZ) > 5 * vco.LOCK_TOLERANCE_GHZ:
        raise BenchError(f"band {code}: no control voltage in the working range gives 1.0 GHz")

    length = RIPPLE_PERIODS / RIPPLE_HZ
    time, clock = run_clock(corner, "ripple", code, vlock, True, SETTLE + length + 2e-9, reached)
    edge_times = window(rising_edges(time, clock, level), SETTLE, length)
    jitter = tie_pp(edge_times)

    time, clock = run_clock(corner, "quiet", code, vlock, False, DUTY_RUN, reached)
    duty_cycle = duty(time, clock, level, DUTY_SETTLE)

    print(f"supply: band {code}, vctl {vlock:.4f} V, {len(edge_times)} edges", file=sys.stderr)
    print(f"tie_pp_ps = {jitter * 1e12:.2f}")
    print(f"duty_pct = {duty_cycle:.2f}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (BenchError, vco.BenchError, spice.SimulationError, edges.WaveformError) as error:
        print(f"supply bench: {error}", file=sys.stderr)
        sys.exit(1)
