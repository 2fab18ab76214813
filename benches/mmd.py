#!/usr/bin/env python3
"""Multi-modulus divider behind scl_to_cmos: highest input frequency at which every modulus divides."""

import bisect
import pathlib
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

SWING = 0.40          # single-ended swing of the divide-by-2 outputs, down from vdda
SOURCE_OHM = 2700     # divide-by-2 load resistor, 0.4 V over its 0.15 mA tail
EDGE_SHARE = 0.3      # rise and fall each take this share of the input period
STEPS_PER_CYCLE = 50

RUN_CYCLES = 3        # input cycles with run low at the start
SKIP_EDGES = 1        # div edges after the release of run before the count starts
SETTLE_CYCLES = 30    # longest wait for those edges, as the operating point leaves any state
CODES = range(8)
PROBES = ["v(src_p)-v(src_n)", "v(fin)", "v(div)", "v(p_next0)", "v(p_next1)", "v(p_next2)", "i(vdda)", "i(vddd)"]

LOW_GHZ = 0.40        # slowest divide-by-2 output; duty cycle and supply currents are measured here
HIGH_GHZ = 1.68       # more than twice the highest input the divider sees
STEPS = 7             # bisection steps, (1.68 - 0.40) / 2**7 = 10 MHz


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


def mean_current(times, values, begin, end):
    charge = 0.0
    for i in range(1, len(times)):
        if begin <= times[i - 1] and times[i] <= end:
            charge += 0.5 * (values[i] + values[i - 1]) * (times[i] - times[i - 1])
    return charge / (end - begin)


def search(trial, low, high, steps, low_known=False):
    """Highest frequency that passes TRIAL, by a fixed count of bisection steps from LOW to HIGH.

    LOW must pass. When HIGH passes too the search stops there, so the answer is capped at HIGH.
    LOW_KNOWN skips the trial at LOW when the caller has run it.
    """
    if not low_known and not trial(low):
        raise CountError(f"fails at {low} GHz, the bottom of the search")
    if trial(high):
        return high
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if trial(middle):
            low = middle
        else:
            high = middle
    return low


# DECK

def pwl(changes, vdd, edge):
    """PWL text for a logic level that takes the listed (time, 0 or 1) values, starting at 0."""
    text = ["0 0"]
    last = 0
    for time, level in changes:
        if level != last:
            text.append(f"{time:.6e} {last * vdd} {time + edge:.6e} {level * vdd}")
            last = level
    return "pwl(" + " ".join(text) + ")"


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


def modulator(held, period, vdd):
    """p_next registers clocked by div, as the MASH drives them, with a held or a counting code."""
    registers = "\n".join(f"Xmod{b} div d{b} 0 0 vaux vaux p_next{b} sky130_fd_sc_hd__dfxtp_1" for b in range(3))
    if held:
        changes, stop = held_schedule(period)
        sources = "\n".join(f"Vheld{b} d{b} 0 {pwl([(t, (c >> b) & 1) for t, c in changes], vdd, 100e-12)}"
                            for b in range(3))
        return sources + "\n" + registers, stop
    stop = (RUN_CYCLES + SETTLE_CYCLES + 8 * 11.5 + 16) * period
    counter = """Xnext0 p_next0 0 0 vaux vaux d0 sky130_fd_sc_hd__inv_1
Xnext1 p_next1 p_next0 0 0 vaux vaux d1 sky130_fd_sc_hd__xor2_1
Xcarry p_next1 p_next0 0 0 vaux vaux carry sky130_fd_sc_hd__and2_1
Xnext2 p_next2 carry 0 0 vaux vaux d2 sky130_fd_sc_hd__xor2_1"""
    return counter + "\n" + registers, stop


def deck(corner, ghz, held):
    period = 1e-9 / ghz
    vdd = corner.vdd
    rise = EDGE_SHARE * period
    width = 0.5 * period - rise
    step = period / STEPS_PER_CYCLE
    release = RUN_CYCLES * period
    logic, stop = modulator(held, period, vdd)
    return f"""
* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vaux vaux 0 {vdd}

* DIVIDE-BY-2 OUTPUTS
Vsrc_p src_p 0 pulse({vdd - SWING} {vdd} 0 {rise:.4e} {rise:.4e} {width:.4e} {period:.4e})
Vsrc_n src_n 0 pulse({vdd} {vdd - SWING} 0 {rise:.4e} {rise:.4e} {width:.4e} {period:.4e})
Rsrc_p src_p inp {SOURCE_OHM}
Rsrc_n src_n inn {SOURCE_OHM}

* DEVICES UNDER TEST
Xconv inp inn fin vdda 0 scl_to_cmos
Xmmd fin p_next0 p_next1 p_next2 run div vddd 0 mmd

* DETECTOR CLOCK PINS
Xref0 div vaux vaux 0 0 vaux vaux ref_q0 sky130_fd_sc_hd__dfrtp_1
Xref1 div vaux vaux 0 0 vaux vaux ref_q1 sky130_fd_sc_hd__dfrtp_1

* RUN
Vrun run_src 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {vdd})
Xrun run_src 0 0 vaux vaux run sky130_fd_sc_hd__buf_1

* MODULATOR
{logic}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata waves.dat {' '.join(PROBES)}
.endc
"""


def simulate(corner, ghz, held):
    """Run one input frequency; return the periods counted and the waveforms."""
    name = f"mmd_{'held' if held else 'counting'}_{ghz * 1000:.0f}mhz"
    spice.run(corner, name, deck(corner, ghz, held), includes=[ROOT / "circuits" / "mmd.spice"], kit=True)
    waves = edges.read_wrdata(corner.workdir / "waves.dat", PROBES)
    times = waves["time"]
    bits = [waves[f"v(p_next{bit})"] for bit in range(3)]
    period = 1e-9 / ghz
    fin_edges = edges.crossings(times, waves["v(src_p)-v(src_n)"], 0.0)
    # the operating point leaves the cells in any state, so the first periods are not counted
    rises = edges.crossings(times, waves["v(div)"], edges.level(corner.vdd))
    div_edges = [t for t in rises if t > RUN_CYCLES * period]
    div_edges = div_edges[SKIP_EDGES:]
    # p_next settles within a few hundred ps of a div edge and is taken on the next one
    codes = [code_at(times, bits, edge - 2 * period, 0.2 * corner.vdd, 0.8 * corner.vdd) for edge in div_edges]
    return count_cycles(fin_edges, div_edges, codes), waves


def passes(corner, ghz, held=False):
    try:
        periods, data = simulate(corner, ghz, held)
    except CountError as fault:
        print(f"{ghz:.3f} GHz: {fault}", file=sys.stderr)
        return False, None
    good = verdict(periods, held)
    wrong = [(expected, counted) for _, expected, counted, _ in periods if expected != counted]
    print(f"{ghz:.3f} GHz {'held' if held else 'counting'}: {'divides' if good else 'fails'}, "
          f"{len(periods)} periods, {len(wrong)} wrong {wrong[:4]}", file=sys.stderr)
    return good, data


def main():
    corner = spice.Corner.from_environment()

    good, waves = passes(corner, LOW_GHZ)
    if not good:
        raise SystemExit(f"mmd fails at {LOW_GHZ} GHz, the bottom of the search")
    times = waves["time"]
    begin = (RUN_CYCLES + SETTLE_CYCLES) / LOW_GHZ * 1e-9
    duty = duty_percent(times, waves["v(fin)"], edges.level(corner.vdd), begin)
    converter_ua = -1e6 * mean_current(times, waves["i(vdda)"], begin, times[-1])
    divider_ua = -1e6 * mean_current(times, waves["i(vddd)"], begin, times[-1])

    low = search(lambda ghz: passes(corner, ghz)[0], LOW_GHZ, HIGH_GHZ, STEPS, low_known=True)
    if low == HIGH_GHZ:
        print(f"divides at the top of the search, so fmax_ghz is capped at {HIGH_GHZ} GHz", file=sys.stderr)
    if not passes(corner, low, held=True)[0]:
        raise SystemExit(f"a held modulus fails at {low:.3f} GHz, where the counting case divides")

    print(f"fmax_ghz = {low:.4f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"converter_ua = {converter_ua:.1f}")
    print(f"divider_ua = {divider_ua:.1f}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (spice.SimulationError, edges.WaveformError, CountError) as fault:
        raise SystemExit(str(fault))
