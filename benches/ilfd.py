#!/usr/bin/env python3
"""Divide-by-2 under its adaptive bias, loaded by scl_to_cmos and the MMD: trim search, lock, drift, boost and supply-step ranges."""

import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import kit  # noqa: E402
import session  # noqa: E402
import spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

# STIMULUS
# The tap stage of circuits/vco.spice, run near 1 GHz: its smallest swing was 1.20 to 1.64 V
# (ff, 125 C, band 31), and its output resistance 2.4 kOhm with the output high (tt). The
# smallest swing is the weakest injection, so it is used at every corner.
TAP_LOW = 1.20
TAP_HIGH = 1.64
SOURCE_OHM = 2400
STEPS_PER_CYCLE = 50

# TRIM COUNT
# The start-up logic counts div_clk at M = 10 over 64 reference cycles, from a div_clk edge, and
# keeps a trim bit while the count is below 64. The bench times the free-running fin edges over a
# short window and takes the count that window would give, so the result does not depend on where
# the count starts.
MODULUS = 10
REFERENCE_HZ = 50e6
COUNT_CYCLES = 64
TARGET_COUNT = 64
FREE_SETTLE = 20e-9           # the ring's swing still grows for 20 ns at ss and 125 C
FREE_WINDOW = 12e-9           # six ring cycles
FREE_STEP = 40e-12            # 50 steps a cycle of the ring at 0.5 GHz

# DIVISION CHECK
# Each case is judged on the converter output fin, which is what the MMD counts: after the settle
# time every fin period must last two input periods. The MMD is replaced there by its input cell,
# because the whole MMD costs five times the simulation time. A case runs first with the short
# settle time, and only a case that fails there runs again with the long one. At ss and 125 C
# the divider takes up to 19 input cycles to start at frequencies it then divides, so once a
# code and temperature has needed the long run, its other cases go straight to it.
SHORT_SETTLE_CYCLES = 5
LONG_SETTLE_CYCLES = 22
FIN_CHECK_PERIODS = 8
STOP_MARGIN_CYCLES = 2.5      # the last edge checked comes within two input cycles of the last period
PERIOD_TOLERANCE = 0.25       # of an input period, for each period checked
PHASE_TOLERANCE = 0.5         # of an input period, for each edge against a fixed grid

# WHOLE-MMD CONFIRMATION
# A lock edge found inside its span is run again through the whole MMD, where each div period must
# last 20 input periods. A span end is not: it is printed as a bound.
DIV_SETTLE_PERIODS = 2        # div periods left out while the MMD leaves its power-up state
DIV_CHECK_PERIODS = 3
CONFIRM_STEPS = 3             # steps inwards when the whole MMD disagrees at an edge
CONFIRM_STEP_GHZ = 0.01

# SEARCHES
# In lock at the run's own temperature the row frequencies are checked first, then each edge is
# searched from there out to the end of its span. The boost range and the drift ranges at the
# other temperature ends start at the span ends. An end that divides is printed as a bound with
# its flag set, so the divider's own edge lies further out.
CENTRE_GHZ = 1.0
RESOLUTION_GHZ = 0.0625      # three bisection steps over a span of 0.5 GHz
LOCK_ROWS_GHZ = (0.90, 1.10)
LOCK_SPAN_GHZ = (0.45, 1.60)  # the MMD sees at most 0.8 GHz
BOOST_ROWS_GHZ = (0.60, 1.60)
BOOST_SPAN_GHZ = (0.45, 1.60)
DRIFT_TEMPS = (-40, 125)
TRIM_TEMP = 27

# SUPPLY STEP
# With the code trimmed at the run's own supply, vdda is moved 5% each way and only the row
# frequencies are run. The tap levels move with vdda, because the VCO's loads hang from it, and
# vddd stays where it is.
SUPPLY_STEPS = (0.95, 1.05)


# MEASUREMENT

def trim_count(rises, start, stop):
    """The count of the trim logic, from the fin rising edges between START and STOP.

    The count window opens on a div_clk edge, so it holds the whole div periods that fit in
    COUNT_CYCLES reference cycles. With fewer than three fin edges the divider is stopped or too
    slow to time, and the count is scaled from the edges seen in the window.
    """
    if stop <= start:
        raise edges.WaveformError("empty counting window")
    inside = [t for t in rises if start <= t <= stop]
    window = COUNT_CYCLES / REFERENCE_HZ
    if len(inside) < 3:
        return math.floor(len(inside) / MODULUS * window / (stop - start))
    fin_period = (inside[-1] - inside[0]) / (len(inside) - 1)
    return math.floor(window / (MODULUS * fin_period))


def free_running_hz(rises, start, stop):
    """Mean fin frequency from the rising edges between START and STOP.

    With fewer than three edges the rate is the count over the window, as for trim_count.
    """
    if stop <= start:
        raise edges.WaveformError("empty counting window")
    inside = [t for t in rises if start <= t <= stop]
    if len(inside) < 3:
        return len(inside) / (stop - start)
    return (len(inside) - 1) / (inside[-1] - inside[0])


def divides(rises, input_period, start, ratio, periods):
    """True when the first PERIODS periods after START each last RATIO input periods.

    Each period must be within PERIOD_TOLERANCE of an input period, and each edge within
    PHASE_TOLERANCE of a grid through the first edge, so a slow slip is caught as well as a
    missing or an extra edge. Too few edges is a failure to divide.
    """
    if input_period <= 0 or ratio <= 0 or periods < 1:
        raise edges.WaveformError("input period, ratio and period count must be positive")
    inside = numpy.array([t for t in rises if t >= start])
    if len(inside) < periods + 1:
        return False
    inside = inside[:periods + 1]
    expected = ratio * input_period
    if numpy.any(numpy.abs(numpy.diff(inside) - expected) > PERIOD_TOLERANCE * input_period):
        return False
    grid = inside[0] + expected * numpy.arange(len(inside))
    return bool(numpy.all(numpy.abs(inside - grid) <= PHASE_TOLERANCE * input_period))


def steer_percent(ref_amps, rep_amps):
    """The share of the comparison pair's current that reaches the unit current, in percent.

    REF_AMPS and REP_AMPS are the drain currents of the pair's vref and vrep sides, either sign
    as long as both have the same one. A pair with no current, or with its sides of opposite sign
    or not numbers, fails.
    """
    values = (ref_amps, rep_amps)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise edges.WaveformError(f"pair currents {ref_amps!r} and {rep_amps!r} are not numbers")
    if ref_amps * rep_amps < 0:
        raise edges.WaveformError("the pair's two sides carry current of opposite signs")
    total = abs(ref_amps) + abs(rep_amps)
    if total == 0:
        raise edges.WaveformError("the pair carries no current")
    return 100 * abs(ref_amps) / total


def search_trim(too_slow):
    """Successive approximation over trim bits 3 to 0, as the start-up logic runs it.

    TOO_SLOW(code) is the counter's verdict at that code. Each bit is set, and kept while the
    divider is still too slow. Returns the final code and the codes tried, in order.
    """
    code = 0
    tried = []
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        tried.append(trial)
        if too_slow(trial):
            code = trial
    return code, tried


def edge_search(divides_at, inside, outside, resolution=RESOLUTION_GHZ):
    """The frequency furthest from INSIDE, towards OUTSIDE, at which the divider divides.

    Returns (edge, bound). OUTSIDE is tried first, and when it divides it is returned with bound
    True: the edge lies beyond the span. Otherwise a bisection with a fixed step count, set by
    the span and RESOLUTION, closes in on the edge, and the last frequency that divided is
    returned with bound False. INSIDE must divide.
    """
    if resolution <= 0 or inside == outside:
        raise ValueError("the search needs a span and a positive resolution")
    if divides_at(outside):
        return outside, True
    steps = math.ceil(math.log2(abs(outside - inside) / resolution))
    good, bad = inside, outside
    for _ in range(steps):
        middle = 0.5 * (good + bad)
        if divides_at(middle):
            good = middle
        else:
            bad = middle
    return good, False


def range_search(divides_at, rows, span, rows_first=True, centre=CENTRE_GHZ, resolution=RESOLUTION_GHZ):
    """Low and high edges as (edge, bound) pairs, between the row frequencies ROWS and SPAN.

    With ROWS_FIRST each row frequency is run and, when it divides, is the inside point of the
    search towards its span end. Without it each span end is run first, and a span end that
    divides is taken as a bound with no run at the row: the lock range is one interval, so a
    divider that divides at both span ends divides at every frequency between them. A row
    frequency at its span end is a bound at once. A row frequency that fails moves the search
    inwards, between CENTRE and the row, and CENTRE must then divide.
    """
    found = []
    for row, end in zip(rows, span):
        if not rows_first and divides_at(end):
            found.append((end, True))
        elif divides_at(row):
            found.append((row, True) if row == end else edge_search(divides_at, row, end, resolution))
        elif divides_at(centre):
            found.append(edge_search(divides_at, centre, row, resolution))
        else:
            raise edges.WaveformError(f"no division at {centre} GHz")
    return tuple(found)


def confirm_edge(divides_at, edge, inside, step=CONFIRM_STEP_GHZ, steps=CONFIRM_STEPS):
    """EDGE, or the first of up to STEPS points inwards by STEP at which DIVIDES_AT holds."""
    direction = 1 if inside > edge else -1
    for count in range(steps + 1):
        ghz = edge + direction * count * step
        if direction * (inside - ghz) < 0:
            break
        if divides_at(ghz):
            return ghz
    raise edges.WaveformError(f"the whole MMD does not divide near {edge:.3f} GHz, where the converter output did")


def worst_range(ranges):
    """The range held at every one of RANGES: the highest low edge and the lowest high edge.

    Each range is ((low, bound), (high, bound)). A worst edge keeps its bound flag only when every
    range that reaches it is bounded there.
    """
    if not ranges:
        raise ValueError("no range to combine")
    low = max(low for low, _ in ranges)[0]
    high = min(high for _, high in ranges)[0]
    low_bound = all(bound for (value, bound), _ in ranges if value == low)
    high_bound = all(bound for _, (value, bound) in ranges if value == high)
    return (low, low_bound), (high, high_bound)


# DECK

INPUT_CELLS = ["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1"]
MMD_CELLS = INPUT_CELLS + ["sky130_fd_sc_hd__o21bai_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__clkbuf_4",
                           "sky130_fd_sc_hd__inv_1"]
CONTROLS = ["trim0", "trim1", "trim2", "trim3", "boost"]


def deck(corner, whole_mmd):
    """The divider chain with its bias, for a session. Codes, input and temperature are set per run."""
    vdd = corner.vdd
    controls = "\n".join(f"V{name} {name} 0 0" for name in CONTROLS)
    if whole_mmd:
        load = """Xmmd fin p_next0 p_next1 p_next2 run div vddd 0 mmd
Cpfd div 0 4f  $ the detector's two dfrtp_1 clock pins"""
    else:
        load = """* the MMD's input cell: its clock gate, open as with run high, and the two flops that retime run
Xclock fin vddd 0 0 vddd vddd fin_gated sky130_fd_sc_hd__dlclkp_1
Xrun_s fin vddd vddd 0 0 vddd vddd run_s sky130_fd_sc_hd__dfrtp_1
Xarmed_s fin 0 vddd 0 0 vddd vddd armed_b sky130_fd_sc_hd__dfstp_1
Cgated fin_gated 0 15f  $ clock pins of the first 2/3 cell and its wire"""
    cells = kit.subcircuits(MMD_CELLS if whole_mmd else INPUT_CELLS)
    # The whole-MMD deck falls back at ss, 125 C with low passives, and 20 ns leaves beta_bias
    # off there, so the MMD never toggles. 2 us lets it start, at about a minute a run.
    settle = "2u" if whole_mmd else "20n"
    return f"""
* SUPPLIES
Vdda vdda 0 {vdd}
Vcore vdda_core 0 {vdd}
Vbias vdda_bias 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 {vdd}
Vrun run 0 {vdd}
Vp0 p_next0 0 0
Vp1 p_next1 0 {vdd}
Vp2 p_next2 0 0
{controls}

* BIAS
Xbeta en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias
* the pump's and the VCO's mirror inputs, as PMOS diodes
Xload_cp iref_cp iref_cp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_vco iref_vco iref_vco vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCO TAP STAGE
* A sine with no amplitude holds both inputs at vdd, as the stopped VCO does.
Vtap_p tap_p 0 sin({vdd} 0 1e9)
Vtap_n tap_n 0 sin({vdd} 0 1e9)
Rtap_p tap_p inp {SOURCE_OHM}
Rtap_n tap_n inn {SOURCE_OHM}

* DIVIDER
Xbias en trim0 trim1 trim2 trim3 boost iref_ilfd vref vtail vdda_bias 0 ilfd_bias
Xcore inp inn outp outn vtail vdda_core 0 ilfd_core
Xconv outp outn en fin vdda 0 scl_to_cmos
{load}

* START KICK
* A current into one master output, present at the operating point and removed after 300 ps,
* starts the ring from one side. An .ic on the latch instead stops the operating point from
* converging at -40 C.
Ikick vdda xcore.mp pwl(0 30u 300p 30u 310p 0)

* 10 GOhm from every node to ground lets the operating point settle the MMD's dynamic nodes;
* without it some cases fall back to a transient operating point. That fallback is cut to
* {settle} below, where the default 10 us runs the free ring for minutes.
.option rshunt=1e10

* KIT CELLS
{cells}

.control
set num_threads=1
optran 1 1 1 10p {settle} 0
set wr_singlescale
set wr_vecnames
option numdgt=7
.endc
"""


def set_commands(vdd, code, boost, ghz, temp, supply=None):
    """Commands that set the codes, supplies, input and temperature of one case in a session.

    SUPPLY is the vdda of the case, vdd when not given. GHZ None holds both taps at vdda.
    """
    supply = vdd if supply is None else supply
    levels = [(code >> b) & 1 for b in range(4)] + [int(boost)]
    lines = [f"option temp={temp:g}"]
    lines += [f"alter v{name} = {vdd if on else 0}" for name, on in zip(CONTROLS, levels)]
    lines += [f"alter {source} = {supply:g}" for source in ("vdda", "vcore", "vbias")]
    if ghz is None:
        middle, amplitude, hz = supply, 0.0, 1e9
    else:
        middle, amplitude, hz = 0.5 * (TAP_HIGH + TAP_LOW) + supply - vdd, 0.5 * (TAP_HIGH - TAP_LOW), ghz * 1e9
    lines += [f"alter @vtap_p[sin] = [ {middle:g} {amplitude:g} {hz:.6e} ]",
              f"alter @vtap_n[sin] = [ {middle:g} {-amplitude:g} {hz:.6e} ]"]
    return lines


def run_commands(vdd, code, boost, ghz, temp, stop, step, probe, supply=None):
    """Commands that set one case in a session, run it and write its waveform."""
    lines = set_commands(vdd, code, boost, ghz, temp, supply)
    lines += [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              f"meas tran core_a avg i(vcore) from={0.5 * stop:.6e} to={stop:.6e}",
              f"meas tran bias_a avg i(vbias) from={0.5 * stop:.6e} to={stop:.6e}",
              "print core_a bias_a",
              f"wrdata waves.dat {probe}",
              "destroy all"]
    return lines


class Bench:
    """The runs of one corner and sample, in one ngspice session for each circuit.

    A verdict is kept for each frequency, code, boost and temperature, so a point that two
    searches share is run once.
    """

    def __init__(self, corner):
        self.corner = corner
        self.runs = 0
        self.sessions = {}
        self.counts = {}
        self.verdicts = {}
        self.currents = {}
        self.late = set()

    def close(self):
        for running in self.sessions.values():
            running.close()
        self.sessions = {}

    def session(self, whole_mmd):
        if whole_mmd not in self.sessions:
            name = "ilfd_mmd" if whole_mmd else "ilfd_fin"
            self.sessions[whole_mmd] = session.Session(
                self.corner, name, deck(self.corner, whole_mmd), temp=self.corner.temp,
                includes=[ROOT / "circuits" / "mmd.spice"] if whole_mmd else [])
        return self.sessions[whole_mmd]

    def simulate(self, code, boost, ghz, temp, whole_mmd, stop, step, label, supply=None):
        running = self.session(whole_mmd)
        self.runs += 1
        probe = "v(div)" if whole_mmd else "v(fin)"
        lines = [f"echo run {self.runs}: {temp:g} C, trim {code}{', boost' if boost else ''}, {label}"]
        lines += run_commands(self.corner.vdd, code, boost, ghz, temp, stop, step, probe, supply)
        found = running.figures(lines)
        missing = [key for key in ("core_a", "bias_a") if key not in found]
        if missing:
            raise spice.SimulationError(f"run {self.runs} ({label}): no {' '.join(missing)}")
        waves = edges.read_wrdata(self.corner.workdir / "waves.dat", [probe])
        return edges.crossings(waves["time"], waves[probe], edges.level(self.corner.vdd)), found

    def free_count(self, code, temp):
        """The trim logic's count and the free-running fin frequency at CODE."""
        key = (code, temp)
        if key not in self.counts:
            stop = FREE_SETTLE + FREE_WINDOW
            rises, _ = self.simulate(code, False, None, temp, False, stop, FREE_STEP, "free")
            self.counts[key] = (trim_count(rises, FREE_SETTLE, stop), free_running_hz(rises, FREE_SETTLE, stop))
            count, hz = self.counts[key]
            print(f"trim {code:2d} at {temp:g} C: fin {hz / 1e6:.1f} MHz, count {count}", file=sys.stderr)
        return self.counts[key]

    def trim(self, temp, keep=False):
        """The start-up search, then the verifying count at the code found.

        Returns the code and the free-running fin frequency there. The sessions are closed
        afterwards unless KEEP.
        """
        try:
            code, _ = search_trim(lambda trial: self.free_count(trial, temp)[0] < TARGET_COUNT)
            hz = self.free_count(code, temp)[1]
        finally:
            if not keep:
                self.close()
        return code, hz

    def fin_divides(self, ghz, code, boost, temp, supply=None):
        key = (round(ghz, 6), code, boost, temp, supply)
        if key not in self.verdicts:
            condition = (code, boost, temp, supply)
            good = False
            if condition not in self.late:
                good = self.fin_run(ghz, code, boost, temp, SHORT_SETTLE_CYCLES, supply)
            if not good:
                self.late.add(condition)
                good = self.fin_run(ghz, code, boost, temp, LONG_SETTLE_CYCLES, supply)
            self.verdicts[key] = good
        return self.verdicts[key]

    def fin_run(self, ghz, code, boost, temp, settle, supply=None):
        period = 1e-9 / ghz
        stop = (settle + 2 * FIN_CHECK_PERIODS + STOP_MARGIN_CYCLES) * period
        rises, found = self.simulate(code, boost, ghz, temp, False, stop, period / STEPS_PER_CYCLE,
                                     f"{ghz * 1000:.0f}mhz_fin{settle}", supply)
        good = divides(rises, period, settle * period, 2, FIN_CHECK_PERIODS)
        self.currents[(round(ghz, 6), code, boost, temp, supply)] = (-found["core_a"], -found["bias_a"])
        vdda = f", vdda {supply:.3f} V" if supply is not None else ""
        print(f"{ghz:.4f} GHz trim {code} {'boost ' if boost else ''}at {temp:g} C{vdda}, settle {settle}: "
              f"fin {'divides' if good else 'fails'}", file=sys.stderr)
        return good

    def steer(self, code, temp, supply=None):
        """The pair's share into the unit current at CODE, from an operating point with the ring held."""
        names = {side: f"@m.xbias.xpair_{side}.msky130_fd_pr__pfet_01v8_lvt[id]" for side in ("ref", "rep")}
        lines = set_commands(self.corner.vdd, code, False, None, temp, supply)
        lines += ["op"] + [f"let pair_{side} = {name}" for side, name in names.items()]
        lines += ["print pair_ref pair_rep", "destroy all"]
        found = self.session(False).figures(lines)
        missing = [f"pair_{side}" for side in names if f"pair_{side}" not in found]
        if missing:
            raise spice.SimulationError(f"operating point at trim {code}: no {' '.join(missing)}")
        return steer_percent(found["pair_ref"], found["pair_rep"])

    def supplies(self):
        return [round(scale * self.corner.vdd, 4) for scale in SUPPLY_STEPS]

    def supply_range(self, code, temp):
        """The row frequencies at CODE with vdda moved each way, as the worst of the two ranges."""
        ranges = []
        for supply in self.supplies():
            ranges.append(range_search(lambda ghz: self.fin_divides(ghz, code, False, temp, supply),
                                       LOCK_ROWS_GHZ, LOCK_ROWS_GHZ))
        return worst_range(ranges)

    def div_divides(self, ghz, code, temp):
        period = 1e-9 / ghz
        ratio = 2 * MODULUS
        stop = (DIV_SETTLE_PERIODS + DIV_CHECK_PERIODS + 1.5) * ratio * period
        rises, _ = self.simulate(code, False, ghz, temp, True, stop, period / STEPS_PER_CYCLE,
                                 f"{ghz * 1000:.0f}mhz_div")
        good = divides(rises, period, DIV_SETTLE_PERIODS * ratio * period, ratio, DIV_CHECK_PERIODS)
        print(f"{ghz:.4f} GHz trim {code} at {temp:g} C: div {'divides' if good else 'fails'}",
              file=sys.stderr)
        return good

    def lock_range(self, code, boost, temp, rows, span, rows_first=True):
        return range_search(lambda ghz: self.fin_divides(ghz, code, boost, temp), rows, span, rows_first)

    def confirmed_range(self, code, temp):
        """The lock range, with each edge found inside its span run again through the whole MMD."""
        confirmed = []
        for edge, bound in self.lock_range(code, False, temp, LOCK_ROWS_GHZ, LOCK_SPAN_GHZ):
            if not bound:
                edge = confirm_edge(lambda ghz: self.div_divides(ghz, code, temp), edge, CENTRE_GHZ)
            confirmed.append((edge, bound))
        return tuple(confirmed)


def print_edge(name, edge):
    value, bound = edge
    print(f"{name}_ghz = {value:.4f}")
    print(f"{name}_bound = {int(bound)}")
    if bound:
        print(f"{name}_ghz is a bound: the divider still divides at {value:.2f} GHz, the end of the "
              f"searched span, and its edge lies further out", file=sys.stderr)


def main():
    corner = spice.Corner.from_environment()
    bench = Bench(corner)
    try:
        report(bench, corner.temp)
    finally:
        bench.close()


def report(bench, temp):
    code, free_hz = bench.trim(temp, keep=True)
    count = bench.free_count(code, temp)[0]
    low, high = bench.confirmed_range(code, temp)
    boost_low, boost_high = bench.lock_range(code, True, temp, BOOST_ROWS_GHZ, BOOST_SPAN_GHZ, rows_first=False)

    # drift: the code found at 27 C, run at both temperature ends
    drift_code = code if temp == TRIM_TEMP else bench.trim(TRIM_TEMP, keep=True)[0]
    ends = []
    for end in DRIFT_TEMPS:
        if end == temp and drift_code == code:
            ends.append((low, high))
        else:
            ends.append(bench.lock_range(drift_code, False, end, LOCK_ROWS_GHZ, LOCK_SPAN_GHZ, rows_first=False))
    drift_low, drift_high = worst_range(ends)

    supply_low, supply_high = bench.supply_range(code, temp)
    shares = [bench.steer(code, temp, supply) for supply in [None] + bench.supplies()]

    core_a, bias_a = bench.currents[(LOCK_ROWS_GHZ[1], code, False, temp, None)]
    print_edge("lock_low", low)
    print_edge("lock_high", high)
    print_edge("drift_low", drift_low)
    print_edge("drift_high", drift_high)
    print(f"trim_code = {code}")
    print(f"trim_count = {count}")
    print(f"drift_trim_code = {drift_code}")
    print(f"free_ghz = {free_hz / 1e9:.4f}")
    print_edge("boost_low", boost_low)
    print_edge("boost_high", boost_high)
    print_edge("supply_low", supply_low)
    print_edge("supply_high", supply_high)
    print(f"steer_pct = {shares[0]:.1f}")
    print(f"steer_min_pct = {min(shares):.1f}")
    print(f"steer_max_pct = {max(shares):.1f}")
    print(f"core_ua = {core_a * 1e6:.1f}")
    print(f"bias_ua = {bias_a * 1e6:.1f}")
    print(f"{bench.runs} simulations", file=sys.stderr)


if __name__ == "__main__":
    spice.bench_main("ilfd bench", main, (edges.WaveformError, kit.KitError))
