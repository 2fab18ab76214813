#!/usr/bin/env python3
"""Multi-modulus divider behind scl_to_cmos and the divide-by-2: highest input frequency at which every modulus divides."""

import bisect
import pathlib
import statistics
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import ilfd_ports  # noqa: E402
import kit  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

# IDEAL INPUT
# The cold-start model's MMD bound drives scl_to_cmos from pulse sources shaped as the divide-by-2
# outputs.
SWING = 0.40          # single-ended swing of the divide-by-2 outputs, down from vdda
SOURCE_OHM = 2700     # divide-by-2 load resistor, 0.4 V over its 0.15 mA tail
EDGE_SHARE = 0.3      # rise and fall each take this share of the input period
STEPS_PER_CYCLE = 50

# DIVIDER INPUT
# The bench itself drives scl_to_cmos from ilfd_core under ilfd_bias, fed at twice the MMD's input
# frequency by a sine with the VCO tap's levels at the corner (band 31 at vmid, where the ilfd
# bench found the smallest swing) through the tap stage's output resistance. The fmax runs set the
# top trim code with boost, the divide-by-2's fastest setting, and the duty run the mid code
# without boost. A run whose divide-by-2 fails counts as a failure at that frequency.
TAP_BAND = 31
TAP_OHM = 2400        # tap stage's output resistance with its output high (tt)
TAP_SETTLE = 0.5      # share of the VCO run left out before the levels are read
FAST_CODE = (1 << ilfd_ports.TRIM_BITS) - 1
MID_CODE = 1 << (ilfd_ports.TRIM_BITS - 1)
HALF_TOLERANCE = 0.25  # of a tap period, for each divide-by-2 output period

# The run gate stays shut from the operating point until run rises, so the cells leave their
# operating-point state only after the release, and the chain can take two short periods to
# reach its running state (2 and then 4 input cycles at M = 8, ff, -40 C, 1.89 V). The divide-by-2
# takes up to 22 tap cycles to start at ss and 125 C, so run stays low for 12 MMD input cycles.
RUN_CYCLES = 12       # input cycles with run low at the start
SKIP_EDGES = 2        # div edges after the release of run before the count starts
SETTLE_CYCLES = 30    # longest wait for those edges, as the operating point leaves any state
END_CYCLES = 4        # after the last counted period, so its closing edge is seen
CODES = range(8)
PROBES = ["v(inp)-v(inn)", "v(outp)-v(outn)", "v(fin)", "v(div)", "v(p_next0)", "v(p_next1)", "v(p_next2)",
          "i(vdda)", "i(vddd)"]
KIT_CELLS = ["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__o21bai_1", "sky130_fd_sc_hd__dfxtp_1",
             "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1",
             "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1",
             "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__and2_1"]

# DUTY AND CURRENTS
# At the slowest divide-by-2 output, with p_next held at 2 (M = 10), as in lock.
LOW_GHZ = 0.40
HELD_CODE = 2
DUTY_BEGIN_CYCLES = RUN_CYCLES + 15  # run low, then the first div edge at most 15 input cycles later
DUTY_PERIODS = 2          # div periods over which the supply currents are averaged

# HELD CODES
# The MASH registers take a code from sources that step from 0 up to 7, each held for two of its
# own div periods, so every modulus runs once with its code unchanged. Keep the registers here:
# with run held low for 16 input cycles, the first div edge came 1 to 8 input cycles after run
# rose, depending on the corner, and at ff the first period was short, so p_next driven straight
# from sources timed in advance changed next to a div edge.

# SEARCH
# The top of the search first: when every modulus divides there, fmax_ghz is printed as a bound
# with fmax_bound = 1. Otherwise the row frequency must divide, and two bisection steps between
# the two put the edge inside a 220 MHz step, whose failing end is printed as fmax_fail_ghz.
# If the row frequency fails, the search moves down to LOW_GHZ.
ROW_GHZ = 0.80
HIGH_GHZ = 1.68       # more than twice the highest input the divider sees
STEPS = 2


# MEASUREMENT

class CountError(ValueError):
    pass


def code_at(times, bits, when, low, high):
    """Value of the bus BITS (bit 0 first) at time WHEN; a bit between LOW and HIGH is an error."""
    index = bisect.bisect_left(times, when)
    if index <= 0 or index >= len(times):
        raise CountError(f"no sample at {when:.4g} s")
    code = 0
    for weight, bit in enumerate(bits):
        level = bit[index]
        if low < level < high:
            raise CountError(f"p_next bit {weight} at {level:.3f} V at {when:.4g} s")
        code |= int(level >= high) << weight
    return code


def count_cycles(fin_edges, div_edges, codes):
    """Input cycles in each div period, with the modulus expected from CODES.

    CODES[k] is the p_next code that the divider takes on div edge k, so period k (edge k to
    edge k+1) must last 8 + CODES[k] input cycles. The period boundaries are moved back by the
    median delay from input edge to div edge, less half an input period, so that they fall
    between input edges. Returns (start time, expected, counted, previous code) for each period.
    """
    if len(fin_edges) < 3 or len(div_edges) < 3:
        raise CountError("too few edges to count")
    if len(codes) != len(div_edges):
        raise CountError("one code is needed for each div edge")
    period = statistics.median(b - a for a, b in zip(fin_edges, fin_edges[1:]))
    delays = []
    for edge in div_edges:
        index = bisect.bisect_right(fin_edges, edge) - 1
        if index < 0:
            raise CountError("div edge before the first input edge")
        delays.append(edge - fin_edges[index])
    shift = statistics.median(delays) - period / 2
    bounds = [edge - shift for edge in div_edges]
    result = []
    for k in range(len(bounds) - 1):
        counted = bisect.bisect_left(fin_edges, bounds[k + 1]) - bisect.bisect_left(fin_edges, bounds[k])
        previous = codes[k - 1] if k else None
        result.append((div_edges[k], 8 + codes[k], counted, previous))
    return result


def verdict(periods, held):
    """True when every period lasted its modulus and every code from 0 to 7 was covered.

    With HELD, each code must appear in a period whose code was also that of the period before.
    Otherwise p_next must differ from one period to the next throughout.
    """
    if not periods:
        return False
    if held:
        covered = {expected - 8 for start, expected, counted, previous in periods if previous == expected - 8}
    else:
        if any(previous is not None and previous == expected - 8 for _, expected, _, previous in periods):
            return False
        covered = {expected - 8 for start, expected, counted, previous in periods}
    if covered != set(CODES):
        return False
    return all(expected == counted for start, expected, counted, previous in periods)


def duty_percent(times, values, level, begin):
    rises = [t for t in edges.crossings(times, values, level) if t > begin]
    falls = edges.crossings(times, values, level, rising=False)
    if len(rises) < 3:
        raise CountError("too few edges for the duty cycle")
    high = 0.0
    for rise in rises[:-1]:
        index = bisect.bisect_right(falls, rise)
        if index >= len(falls) or falls[index] > rises[-1]:
            raise CountError("missing falling edge")
        high += falls[index] - rise
    return 100 * high / (rises[-1] - rises[0])


def halves(tap_edges, out_edges, begin):
    """True when every divide-by-2 output period after BEGIN lasts two tap periods."""
    taps = [t for t in tap_edges if t > begin]
    outs = [t for t in out_edges if t > begin]
    if len(taps) < 5 or len(outs) < 3:
        return False
    period = statistics.median(b - a for a, b in zip(taps, taps[1:]))
    return all(abs(b - a - 2 * period) <= HALF_TOLERANCE * period for a, b in zip(outs, outs[1:]))


def tap_levels(time, value, settle_share=TAP_SETTLE):
    """Lowest and highest level of a tap waveform after SETTLE_SHARE of the run."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise CountError("no tap waveform")
    inside = value[time >= time[0] + settle_share * (time[-1] - time[0])]
    low, high = float(inside.min()), float(inside.max())
    if not high - low > 0.05:
        raise CountError(f"the tap swings {high - low:.3f} V: the VCO does not run")
    return low, high


def corner_taps(corner):
    """The VCO tap's levels at this corner, band TAP_BAND at vmid."""
    oscillator = vco.Vco(corner, tag="mmd_vco")
    oscillator.measure([(TAP_BAND, corner.vdd / 2)])
    waves = edges.read_wrdata(corner.workdir / "mmd_vco1_0.txt", ["v(vco_p)", "v(vco_n)"])
    return tap_levels(waves["time"], waves["v(vco_p)"])


def mean_current(times, values, begin, end):
    charge = 0.0
    for i in range(1, len(times)):
        if begin <= times[i - 1] and times[i] <= end:
            charge += 0.5 * (values[i] + values[i - 1]) * (times[i] - times[i - 1])
    return charge / (end - begin)


def search(trial, low, high, steps):
    """(highest frequency that passes TRIAL, lowest that fails, bound), by STEPS bisection steps.

    HIGH is tried first, and when it passes the search stops there with bound True and no failing
    frequency: the edge lies above. Otherwise LOW must pass, and the bisection closes in on the edge.
    """
    if trial(high):
        return high, None, True
    if not trial(low):
        raise CountError(f"fails at {low} GHz, the bottom of the search")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if trial(middle):
            low = middle
        else:
            high = middle
    return low, high, False


def held_schedule(period):
    """Times at which the held code steps from 0 up to 7, and the stop time.

    The bench's register passes a new code to p_next on the next div edge and the divider takes
    it on the one after. Each code is held for two of its own div periods, so the divider runs
    it twice, and the second of those periods follows one of the same code.
    """
    release = RUN_CYCLES * period
    time = release + (SETTLE_CYCLES + 2 * 8 + 8) * period
    changes = []
    for code in CODES[1:]:
        changes.append((time, code))
        time += 2 * (8 + code) * period
    stop = changes[-1][0] + (15 + 3 * 15 + 4) * period
    return changes, stop


# DECK

def pwl(changes, vdd, edge):
    """PWL text for a logic level that takes the listed (time, 0 or 1) values, starting at 0."""
    text = ["0 0"]
    last = 0
    for time, level in changes:
        if level != last:
            text.append(f"{time:.6e} {last * vdd:g} {time + edge:.6e} {level * vdd:g}")
            last = level
    return "pwl(" + " ".join(text) + ")"


def modulator(held, period, vdd):
    """p_next registers clocked by div, as the MASH drives them, with a held or a counting code."""
    registers = "\n".join(f"Xmod{b} div d{b} 0 0 vaux vaux p_next{b} sky130_fd_sc_hd__dfxtp_1" for b in range(3))
    if held:
        changes, stop = held_schedule(period)
        sources = "\n".join(f"Vheld{b} d{b} 0 {pwl([(t, (c >> b) & 1) for t, c in changes], vdd, 100e-12)}"
                            for b in range(3))
        return sources + "\n" + registers, stop
    stop = (RUN_CYCLES + SETTLE_CYCLES + (len(CODES) + SKIP_EDGES - 1) * 11.5 + END_CYCLES) * period
    counter = """Xnext0 p_next0 0 0 vaux vaux d0 sky130_fd_sc_hd__inv_1
Xnext1 p_next1 p_next0 0 0 vaux vaux d1 sky130_fd_sc_hd__xor2_1
Xcarry p_next1 p_next0 0 0 vaux vaux carry sky130_fd_sc_hd__and2_1
Xnext2 p_next2 carry 0 0 vaux vaux d2 sky130_fd_sc_hd__xor2_1"""
    return counter + "\n" + registers, stop


def code_sources(vdd, code):
    """p_next sources held at CODE."""
    return "\n".join(f"Vnext{b} p_next{b} 0 {vdd if (code >> b) & 1 else 0}" for b in range(3))


def ideal_source(vdd, period):
    rise = EDGE_SHARE * period
    width = 0.5 * period - rise
    return f"""* DIVIDE-BY-2 OUTPUTS
Vsrc_p src_p 0 pulse({vdd - SWING} {vdd} 0 {rise:.4e} {rise:.4e} {width:.4e} {period:.4e})
Vsrc_n src_n 0 pulse({vdd} {vdd - SWING} 0 {rise:.4e} {rise:.4e} {width:.4e} {period:.4e})
Rsrc_p src_p outp {SOURCE_OHM}
Rsrc_n src_n outn {SOURCE_OHM}
Vinp inp 0 0
Vinn inn 0 0"""


def divider_source(vdd, period, taps, code, boost):
    """The divide-by-2 under its bias, fed at twice 1 / PERIOD by a sine between the TAPS levels."""
    low, high = taps
    middle, amplitude = 0.5 * (high + low), 0.5 * (high - low)
    nets = {"iref": "iref_ilfd", "vdda": "vdda_bias", "vss": "0"}
    return f"""* VCO TAP
Vtap_p tap_p 0 sin({middle:.4f} {amplitude:.4f} {2 / period:.6e})
Vtap_n tap_n 0 sin({middle:.4f} {-amplitude:.4f} {2 / period:.6e})
Rtap_p tap_p inp {TAP_OHM}
Rtap_n tap_n inn {TAP_OHM}

* DIVIDE-BY-2 AND ITS BIAS
Vcore vdda_core 0 {vdd}
Vbias vdda_bias 0 {vdd}
Ven en 0 {vdd}
Vboost boost 0 {vdd if boost else 0}
{ilfd_ports.trim_sources(code, vdd)}
Xbeta en iref_cp iref_vco iref_ilfd vref vdda_bias 0 beta_bias
Xload_cp iref_cp iref_cp vdda_bias vdda_bias sky130_fd_pr__pfet_01v8 w=1 l=1 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_vco iref_vco iref_vco vdda_bias vdda_bias sky130_fd_pr__pfet_01v8 w=1 l=1 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
{ilfd_ports.bias_instance("bias", nets)}
Xcore inp inn outp outn vtail vdda_core 0 ilfd_core"""


def deck(corner, ghz, mode, taps=None):
    """MODE "counting" or "held" runs the MASH registers with that code, "duty" holds M = 10.

    With TAPS (low, high) the divide-by-2 drives the converter, otherwise the ideal source does.
    """
    period = 1e-9 / ghz
    vdd = corner.vdd
    step = period / STEPS_PER_CYCLE
    release = RUN_CYCLES * period
    if mode == "duty":
        logic = code_sources(vdd, HELD_CODE)
        # The run also holds the div edges that the count skips, because the first div edge can come
        # 7 input cycles after run rises (tt), and the last counted edge then fell past a shorter end.
        stop = (DUTY_BEGIN_CYCLES + (SKIP_EDGES + DUTY_PERIODS) * (8 + HELD_CODE) + 2) * period
    else:
        logic, stop = modulator(mode == "held", period, vdd)
    if taps is None:
        source = ideal_source(vdd, period)
    elif mode == "duty":
        source = divider_source(vdd, period, taps, MID_CODE, False)
    else:
        source = divider_source(vdd, period, taps, FAST_CODE, True)
    return f"""
* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vaux vaux 0 {vdd}

{source}

* DEVICES UNDER TEST
Xconv outp outn vdda fin vdda 0 scl_to_cmos
Xmmd fin p_next0 p_next1 p_next2 run div vddd 0 mmd
Cpfd div 0 4f  $ the detector's two dfrtp_1 clock pins

* RUN
Vrun run_src 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {vdd})
Xrun run_src 0 0 vaux vaux run sky130_fd_sc_hd__buf_1

* MODULATOR
{logic}

* KIT CELLS
{kit.subcircuits(KIT_CELLS)}

* 10 GOhm from every node to ground lets the operating point converge with the divide-by-2 boosted
* at ff and -40 C. Without it ngspice falls back to a transient operating point that ran for over
* 20 CPU-minutes.
.option rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata waves.dat {' '.join(PROBES)}
.endc
"""


class DividerError(CountError):
    pass


def simulate(corner, ghz, mode, taps=None):
    """Run one input frequency; return the periods counted and the waveforms.

    With TAPS, a divide-by-2 output that does not last two tap periods raises DividerError.
    """
    name = f"mmd_{mode}_{ghz * 1000:.0f}mhz"
    spice.run(corner, name, deck(corner, ghz, mode, taps), includes=[ROOT / "circuits" / "mmd.spice"])
    waves = edges.read_wrdata(corner.workdir / "waves.dat", PROBES)
    times = waves["time"]
    bits = [waves[f"v(p_next{bit})"] for bit in range(3)]
    period = 1e-9 / ghz
    fin_edges = edges.crossings(times, waves["v(outp)-v(outn)"], 0.0)
    if taps is not None:
        tap_edges = edges.crossings(times, waves["v(inp)-v(inn)"], 0.0)
        if not halves(tap_edges, fin_edges, RUN_CYCLES * period):
            raise DividerError(f"the divide-by-2 does not divide {2 * ghz:.3f} GHz")
    rises = edges.crossings(times, waves["v(div)"], edges.level(corner.vdd))
    # the operating point leaves the cells in any state, so the first periods are not counted
    div_edges = [t for t in rises if t > RUN_CYCLES * period]
    div_edges = div_edges[SKIP_EDGES:]
    # p_next settles within a few hundred ps of a div edge and is taken on the next one
    codes = [code_at(times, bits, edge - 2 * period, 0.2 * corner.vdd, 0.8 * corner.vdd) for edge in div_edges]
    return count_cycles(fin_edges, div_edges, codes), waves


def passes(corner, ghz, mode="counting", taps=None):
    """(verdict, waveforms, True when a failure lies in the divide-by-2 and not in the MMD)."""
    try:
        periods, data = simulate(corner, ghz, mode, taps)
    except CountError as fault:
        print(f"{ghz:.3f} GHz {mode}: {fault}", file=sys.stderr)
        return False, None, isinstance(fault, DividerError)
    if mode == "duty":
        good = bool(periods) and all(expected == counted for _, expected, counted, _ in periods)
    else:
        good = verdict(periods, mode == "held")
    wrong = [(expected, counted) for _, expected, counted, _ in periods if expected != counted]
    print(f"{ghz:.3f} GHz {mode}: {'divides' if good else 'fails'}, "
          f"{len(periods)} periods, {len(wrong)} wrong {wrong[:4]}", file=sys.stderr)
    return good, data, False


def main():
    corner = spice.Corner.from_environment()
    taps = corner_taps(corner)
    print(f"tap_low_v = {taps[0]:.4f}")
    print(f"tap_high_v = {taps[1]:.4f}")

    # DUTY AND CURRENTS
    good, waves, _ = passes(corner, LOW_GHZ, "duty", taps)
    if not good:
        raise SystemExit(f"mmd does not divide by {8 + HELD_CODE} at {LOW_GHZ} GHz")
    times = waves["time"]
    begin = DUTY_BEGIN_CYCLES / LOW_GHZ * 1e-9
    duty = duty_percent(times, waves["v(fin)"], edges.level(corner.vdd), begin)
    div_edges = [t for t in edges.crossings(times, waves["v(div)"], edges.level(corner.vdd)) if t > begin]
    if len(div_edges) < DUTY_PERIODS + 1:
        raise SystemExit(f"{len(div_edges)} div edges after {begin:.3g} s, {DUTY_PERIODS + 1} needed for the currents")
    window = (div_edges[0], div_edges[DUTY_PERIODS])
    converter_ua = -1e6 * mean_current(times, waves["i(vdda)"], *window)
    divider_ua = -1e6 * mean_current(times, waves["i(vddd)"], *window)

    # FMAX
    verdicts = {}
    in_divider = set()

    def trial(ghz):
        if ghz not in verdicts:
            verdicts[ghz], _, divider_failed = passes(corner, ghz, taps=taps)
            if divider_failed:
                in_divider.add(ghz)
        return verdicts[ghz]

    try:
        fmax, failing, bound = search(trial, ROW_GHZ, HIGH_GHZ, STEPS)
    except CountError:
        fmax, failing, bound = search(trial, LOW_GHZ, ROW_GHZ, STEPS)
    if bound:
        print(f"fmax_ghz is a bound: every modulus divides at {HIGH_GHZ} GHz, the top of the search, "
              f"and the divider's own edge lies above", file=sys.stderr)
    else:
        print(f"fmax_ghz is a lower bound: the edge lies between {fmax:.3f} and {failing:.3f} GHz", file=sys.stderr)
    if failing in in_divider:
        print(f"at {failing:.3f} GHz the divide-by-2 failed before the MMD could be judged", file=sys.stderr)
    if not passes(corner, fmax, "held", taps)[0]:
        raise SystemExit(f"a held modulus fails at {fmax:.3f} GHz, where the counting case divides")

    print(f"fmax_ghz = {fmax:.4f}")
    print(f"fmax_bound = {int(bound)}")
    if not bound:
        print(f"fmax_fail_ghz = {failing:.4f}")
        print(f"fmax_fail_divider = {int(failing in in_divider)}")
    print(f"duty_pct = {duty:.2f}")
    print(f"converter_ua = {converter_ua:.1f}")
    print(f"divider_ua = {divider_ua:.1f}")


if __name__ == "__main__":
    spice.bench_main("mmd bench", main, (edges.WaveformError, CountError, kit.KitError, vco.BenchError))
