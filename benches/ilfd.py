#!/usr/bin/env python3
"""Divide-by-2 under its adaptive bias, loaded by scl_to_cmos and the MMD: trim search, lock, drift, boost and supply-step ranges."""

import math
import os
import pathlib
import re
import sys
import tomllib

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import ilfd_ports  # noqa: E402
import kit  # noqa: E402
import session  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

# STIMULUS
# The taps are driven as the VCO's tap stage drives them at the corner. A short run of the VCO
# with its loads (band TAP_BAND at vdd/2, 0.8 to 1.26 GHz over the corners) gives the tap
# levels, and the source resistance is the swing over the tap stage's tail current. The levels
# below only stand until that run replaces them.
TAP_LOW = 1.20
TAP_HIGH = 1.64
SOURCE_OHM = 2400
TAP_BAND = 16
TAP_RUN = 12e-9
TAP_SETTLED = 6e-9            # the levels are taken after this, once the kicked ring is at full swing
TAP_TAIL = "@m.xvco.xstage3.xtail.msky130_fd_pr__nfet_01v8[id]"
STEPS_PER_CYCLE = 50

# TRIM COUNT
# The calibration runs as the chip does, in one transient with the codes changed on the fly.
# beta_bias is settled at the operating point and ilfd_en rises at ENABLE_AT with the search's
# first code set. The search starts DIVIDER_START reference cycles later, and each trial then
# waits SETTLE cycles for the new code and HOLD cycles with the MMD stopped before the count
# window of WINDOW cycles opens. The MMD restarts as the window opens, so the logic reads the fin
# rising edges inside the window divided by the modulus, rounded down.
MODULUS = 10
REFERENCE_HZ = 50e6
TRIM_BITS = ilfd_ports.TRIM_BITS
CODES = 1 << TRIM_BITS
TARGET_COUNT = 64
ACCEPT_BELOW = 5              # one trim step of at most 4 counts, and one count of window phase
ACCEPT_ABOVE = 1              # window phase
DIVIDER_START = 16
SETTLE = 8
HOLD = 6
WINDOW = 64
ENABLE_AT = 2e-9
CAL_STEP = 40e-12             # 50 steps a cycle of the ring at 0.5 GHz

# Only the start of a window is simulated when the ring is already running steadily as it opens:
# there must be an edge within two periods before the opening, TIMED_EDGES edges after it at
# periods within PERIOD_SPREAD of their mean, and the count is then taken from that rate. Any
# other trial is simulated to the end of its window and its edges are counted, so a ring that
# starts late or stops reads exactly as the logic would read it.
TIMED_EDGES = 25
PERIOD_SPREAD = 0.03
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

# WEAK INPUT
# With the code held, the row frequencies are run again at a quarter of the tap swing.
QUARTER_SWING = 0.25

# RUN PLAN
# signoff runs the bench once at each corner, once at each temperature end of the rows that have
# an at list, and once for each mismatch sample, and judges other rows in each. A run simulates
# only the groups that the rows judged in it need. The corner run keeps the step, the end codes
# and the lock range because benches/corner_table.py reads them from that run. A corner run at a
# corner whose own temperature is a temperature end looks exactly like that end's run, so it runs
# both sets. A sample run keeps the lock range although the lock rows over samples name only the
# typical corner, because signoff sim --corner puts those rows at the corner it is given.
CORNER_FILES = (ROOT / "signoff" / "hazel.limits.toml", ROOT / "benches" / "crossings.toml")
TEMPERATURE_ENDS = DRIFT_TEMPS
CORNER_GROUPS = ("search", "step", "lowest", "highest", "lock", "boost", "drift", "supply")
TEMPERATURE_GROUPS = ("search", "step", "lowest", "highest", "running", "lock", "quarter", "steer")
SAMPLE_GROUPS = ("search", "step", "lowest", "lock")
SEED = re.compile(r"^\d+$")


# MEASUREMENT

def tap_levels(time, tap, settled):
    """Lowest and highest tap voltage after SETTLED, which must hold at least two cycles."""
    time = numpy.asarray(time, dtype=float)
    tap = numpy.asarray(tap, dtype=float)
    later = tap[time >= settled]
    if later.size < 2 or not numpy.all(numpy.isfinite(later)):
        raise edges.WaveformError("no tap samples after the settle time")
    low, high = float(later.min()), float(later.max())
    middle = 0.5 * (low + high)
    if high - low < 0.05 or edges.crossings(time[time >= settled], later, middle).size < 2:
        raise edges.WaveformError(f"the tap does not swing: {low:.3f} to {high:.3f} V")
    return low, high


def source_ohm(low, high, tail_amps):
    """Large-signal source resistance of the tap: its swing over the tap stage's tail current."""
    if not (math.isfinite(tail_amps) and tail_amps > 0) or high <= low:
        raise edges.WaveformError(f"tap swing {low}..{high} V with tail current {tail_amps} A")
    return (high - low) / tail_amps



def window_count(rises, opened):
    """The logic's count from a window that opens at OPENED: whole div periods, so fin edges over M."""
    window = WINDOW / REFERENCE_HZ
    rises = numpy.asarray(rises, dtype=float)
    return int(numpy.count_nonzero((rises >= opened) & (rises < opened + window))) // MODULUS


def count_from_rate(hz):
    """The count of a window over a ring that runs at HZ throughout."""
    if hz < 0 or not math.isfinite(hz):
        raise edges.WaveformError(f"fin rate {hz} Hz")
    return math.floor(hz * WINDOW / REFERENCE_HZ / MODULUS + 1e-9)


def steady_rate(rises, opened, edges_needed=TIMED_EDGES):
    """The fin rate over EDGES_NEEDED rising edges from OPENED, or None.

    None means the ring was not running steadily through the opening: no edge before it, too
    few after it, or a period (the one across the opening included) more than PERIOD_SPREAD
    from the mean.
    """
    rises = numpy.asarray(rises, dtype=float)
    before = rises[rises < opened]
    after = rises[rises >= opened][:edges_needed]
    if before.size == 0 or after.size < max(edges_needed, 2):
        return None
    periods = numpy.diff(numpy.concatenate([before[-1:], after]))
    mean = periods[1:].mean()
    if mean <= 0 or numpy.any(numpy.abs(periods - mean) > PERIOD_SPREAD * mean):
        return None
    return 1 / mean


def ring_start(rises, enabled, until, period):
    """Time from ENABLED to the first fin rise of the train that runs on, each gap under 1.5
    PERIOD, to the last rise before UNTIL. Infinite when no such train reaches UNTIL.

    A single edge that the converter gives as it is enabled is not a start.
    """
    rises = numpy.asarray(rises, dtype=float)
    rises = rises[(rises > enabled) & (rises <= until)]
    if rises.size < 2 or not (period > 0 and math.isfinite(period)) or until - rises[-1] > 1.5 * period:
        return math.inf
    first = rises.size - 1
    while first > 0 and rises[first] - rises[first - 1] < 1.5 * period:
        first -= 1
    return float(rises[first] - enabled)


def accepted(count, target=TARGET_COUNT):
    """The logic's verdict on the verifying count."""
    return target - ACCEPT_BELOW <= count <= target + ACCEPT_ABOVE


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


def search_trim(count_at, bits=TRIM_BITS, target=TARGET_COUNT):
    """Binary search of the trim from its MSB as the start-up logic runs it, then the verifying count.

    COUNT_AT(code) is the logic's count at that code. A bit is kept while the count is below
    TARGET, because a higher code runs the divider faster. Returns the code, the verifying
    count, the logic's verdict on it and the (code, count) trials in order.
    """
    mask = 1 << (bits - 1)
    code = mask
    trials = []
    while mask:
        count = count_at(code)
        trials.append((code, count))
        kept = code if count < target else code & ~mask
        mask >>= 1
        code = kept | mask
    count = count_at(code)
    trials.append((code, count))
    return code, count, accepted(count, target), trials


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


class PlanError(ValueError):
    pass


def corner_temperatures(paths=CORNER_FILES):
    """Each corner's own temperature, by name, from the [[corner]] tables of PATHS."""
    temperatures = {}
    for path in paths:
        try:
            table = tomllib.loads(pathlib.Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise PlanError(f"{path}: {error}") from None
        for corner in table.get("corner", []):
            name, temp = corner.get("name"), corner.get("temp")
            if not isinstance(name, str) or isinstance(temp, bool) or not isinstance(temp, (int, float)):
                raise PlanError(f"{path}: a corner without a name and a temperature")
            temperatures[name] = float(temp)
    if not temperatures:
        raise PlanError("no corners found")
    return temperatures


def run_plan(environ, temperatures):
    """The groups this run needs, and the reason, from the environment that signoff gives the bench.

    A seed makes a sample run. Otherwise a temperature other than the corner's own makes a
    temperature-end run, and the corner's own makes a corner run. Any other run (a designer's
    sweep) gets every group. An unknown corner, a temperature that is not a number or a seed that
    is not a whole number fails.
    """
    corner = environ.get("SIGNOFF_CORNER", "")
    if corner not in temperatures:
        raise PlanError(f"SIGNOFF_CORNER {corner!r} is not a known corner")
    try:
        temp = float(environ.get("SIGNOFF_TEMP", ""))
    except ValueError:
        raise PlanError(f"SIGNOFF_TEMP {environ.get('SIGNOFF_TEMP')!r} is not a temperature") from None
    if not math.isfinite(temp):
        raise PlanError(f"SIGNOFF_TEMP {temp} is not a temperature")
    seed = environ.get("SIGNOFF_SEED", "").strip()
    if seed and not SEED.match(seed):
        raise PlanError(f"SIGNOFF_SEED {seed!r} is not a whole number")
    own = temperatures[corner]

    every = frozenset(CORNER_GROUPS + TEMPERATURE_GROUPS)
    if seed and temp == own:
        return frozenset(SAMPLE_GROUPS), f"sample run (seed {seed}) at {corner}, {temp:g} C"
    if seed or temp not in TEMPERATURE_ENDS + (own,):
        return every, f"run at {corner}, {temp:g} C{' with a seed' if seed else ''}, which no row judges alone"
    if temp != own:
        return frozenset(TEMPERATURE_GROUPS), f"temperature-end run at {corner}, {temp:g} C"
    if own in TEMPERATURE_ENDS:
        return every, f"corner run at {corner}, {temp:g} C, which is also a temperature end"
    return frozenset(CORNER_GROUPS), f"corner run at {corner}, {temp:g} C"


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
TRIMS = [f"trim{bit}" for bit in range(TRIM_BITS)]
CONTROLS = TRIMS + ["boost"]


def deck(corner, whole_mmd, counted=False):
    """The divider chain with its bias, for a session. Codes, input and temperature are set per run.

    COUNTED replaces the MMD's input cell by the capacitance of its clock pins, for the long
    calibration runs: fin does not act back on the divider, and the cells cost half the run time.
    """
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
    if counted:
        load = "Cinput fin 0 7f  $ clock pins of the MMD's input cell"
    cells = "" if counted else kit.subcircuits(MMD_CELLS if whole_mmd else INPUT_CELLS)
    # The whole-MMD deck falls back at ss, 125 C with low passives, and 20 ns leaves beta_bias
    # off there, so the MMD never toggles. 2 us lets it start, at about a minute a run.
    settle = "2u" if whole_mmd else "20n"
    return f"""
* SUPPLIES
Vdda vdda 0 {vdd}
Vcore vdda_core 0 {vdd}
Vbias vdda_bias 0 {vdd}
Vddd vddd 0 {vdd}
Vbias_en bias_en 0 {vdd}
Ven en 0 pwl(0 {vdd} 1 {vdd})
Vrun run 0 {vdd}
Vp0 p_next0 0 0
Vp1 p_next1 0 {vdd}
Vp2 p_next2 0 0
{controls}

* BIAS
Xbeta bias_en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias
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
Xbias en {' '.join(TRIMS)} boost iref_ilfd vref vtail vdda_bias 0 ilfd_bias
Xcore inp inn outp outn vtail vdda_core 0 ilfd_core
Xconv outp outn en fin vdda 0 scl_to_cmos
{load}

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


def set_commands(vdd, code, boost, ghz, temp, supply=None, swing=1.0):
    """Commands that set the codes, supplies, input and temperature of one case in a session.

    SUPPLY is the vdda of the case, vdd when not given. GHZ None holds both taps at vdda.
    """
    supply = vdd if supply is None else supply
    levels = [(code >> b) & 1 for b in range(TRIM_BITS)] + [int(boost)]
    lines = [f"option temp={temp:g}"]
    lines += [f"alter v{name} = {vdd if on else 0}" for name, on in zip(CONTROLS, levels)]
    lines += [f"alter {source} = {supply:g}" for source in ("vdda", "vcore", "vbias")]
    if ghz is None:
        middle, amplitude, hz = supply, 0.0, 1e9
    else:
        middle, amplitude, hz = 0.5 * (TAP_HIGH + TAP_LOW) + supply - vdd, 0.5 * swing * (TAP_HIGH - TAP_LOW), ghz * 1e9
    lines += [f"alter @vtap_p[sin] = [ {middle:g} {amplitude:g} {hz:.6e} ]",
              f"alter @vtap_n[sin] = [ {middle:g} {-amplitude:g} {hz:.6e} ]"]
    return lines


def run_commands(vdd, code, boost, ghz, temp, stop, step, probe, supply=None, swing=1.0):
    """Commands that set one case in a session, run it and write its waveform."""
    lines = set_commands(vdd, code, boost, ghz, temp, supply, swing)
    lines += [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              f"meas tran core_a avg i(vcore) from={0.5 * stop:.6e} to={stop:.6e}",
              f"meas tran bias_a avg i(vbias) from={0.5 * stop:.6e} to={stop:.6e}",
              "print core_a bias_a",
              f"wrdata waves.dat {probe}",
              "destroy all"]
    return lines


class Calibration:
    """The start-up search as one transient from the divider's enable edge, in a session of its own."""

    def __init__(self, corner, temp, name):
        self.corner = corner
        self.temp = temp
        self.session = session.Session(corner, f"ilfd_{name}_{temp:g}", deck(corner, False, counted=True),
                                       temp=corner.temp)
        self.now = 0.0
        self.code = None
        self.period = 2e-9
        self.rises = numpy.array([])
        self.rates = {}
        self.start = math.inf

    def close(self):
        self.session.close()

    def advance(self, to):
        lines = ["delete all", f"stop when time > {to:.6e}"]
        lines.append(f"tran {CAL_STEP:.4e} 1e-4 0 {CAL_STEP:.4e}" if self.now == 0 else "resume")
        lines.append("wrdata ilfd_cal.dat v(fin)")
        self.session.command(lines)
        waves = edges.read_wrdata(self.corner.workdir / "ilfd_cal.dat", ["v(fin)"])
        self.now = float(waves["time"][-1])
        # wrdata rounds the time to seven digits
        if self.now < to * (1 - 1e-6):
            raise spice.SimulationError(f"the calibration run stopped at {self.now:.4e} s, short of {to:.4e} s")
        self.rises = edges.crossings(waves["time"], waves["v(fin)"], edges.level(self.corner.vdd))

    def set_code(self, code):
        vdd = self.corner.vdd
        if self.now == 0:
            ramp = ENABLE_AT + 100e-12
            lines = set_commands(vdd, code, False, None, self.temp)
            lines.append(f"alter @ven[pwl] = [ 0 0 {ENABLE_AT:.4e} 0 {ramp:.4e} {vdd:g} 1 {vdd:g} ]")
        else:
            lines = [f"alter v{name} = {vdd if code >> bit & 1 else 0}" for bit, name in enumerate(TRIMS)]
        self.session.command(lines)
        self.code = code

    def count(self, code, first_wait=DIVIDER_START + SETTLE + HOLD, running=False, wait=SETTLE + HOLD):
        """The logic's count at CODE, with the logic's waits before the window.

        FIRST_WAIT is the wait in reference cycles from the enable edge when CODE is the run's
        first code, and WAIT the wait after a change. RUNNING moves the taps from vdda to the
        running VCO's common mode with the code.
        """
        first = self.now == 0
        if first:
            self.set_code(code)
            opened = ENABLE_AT + first_wait / REFERENCE_HZ
        else:
            if code != self.code:
                self.set_code(code)
            if running:
                middle = 0.5 * (TAP_HIGH + TAP_LOW)
                self.session.command([f"alter @vtap_{side}[sin] = [ {middle:g} 0 1e9 ]" for side in "pn"])
            opened = self.now + wait / REFERENCE_HZ
        closed = opened + WINDOW / REFERENCE_HZ
        target = opened + 1.2 * TIMED_EDGES * self.period
        while True:
            self.advance(min(target, closed))
            if numpy.count_nonzero(self.rises >= opened) >= TIMED_EDGES or self.now >= closed:
                break
            target = self.now + 0.5 * (self.now - opened)
        hz = steady_rate(self.rises, opened)
        if hz is None:
            if self.now < closed:
                self.advance(closed)
            count = window_count(self.rises, opened)
            hz = count * MODULUS * REFERENCE_HZ / WINDOW
            how = "whole window"
        else:
            count = count_from_rate(hz)
            self.period = 1 / hz
            how = f"{TIMED_EDGES} edges"
        self.rates[code] = hz
        if first:
            self.start = ring_start(self.rises, ENABLE_AT, self.now, 1 / hz) if hz > 0 else math.inf
        print(f"trim {code:2d} at {self.temp:g} C{', running input bias' if running else ''}: fin {hz / 1e6:.1f} MHz, "
              f"count {count} ({how}, window from {opened * 1e9:.0f} ns)", file=sys.stderr)
        return count

class CalibrationResult:

    def __init__(self, code, count, ok, trials, hz, start):
        self.code = code
        self.count = count
        self.ok = ok
        self.trials = trials
        self.hz = hz
        self.start = start
        self.step_counts = None
        self.running_hz = None
        self.lowest = None
        self.highest = None
        self.lowest_start = None
        self.rates = {}
        self.extras = frozenset()

    def rising(self):
        """True when every rate measured rises with the code."""
        codes = sorted(self.rates)
        return all(self.rates[low] < self.rates[high] for low, high in zip(codes, codes[1:]))


def calibrate(corner, temp, extras=frozenset()):
    """The chip's search at TEMP, with the bench's own counts in EXTRAS.

    "step" counts the next code up and "running" the picked code with the taps at the running
    common mode, both in the search's transient. "lowest" starts a second run from the enable
    edge at the lowest code, and "highest" counts the highest code after it. These extra counts
    wait SETTLE only.
    """
    run = Calibration(corner, temp, "cal")
    try:
        code, count, ok, trials = search_trim(run.count)
        found = CalibrationResult(code, count, ok, trials, run.rates[code], run.start)
        if "step" in extras:
            neighbour = code + 1 if code < CODES - 1 else code - 1
            run.count(neighbour, wait=SETTLE)
            found.step_counts = abs(run.rates[neighbour] - run.rates[code]) * WINDOW / REFERENCE_HZ / MODULUS
        found.rates = dict(run.rates)
        if "running" in extras:
            run.count(code, running=True, wait=SETTLE)
            found.running_hz = run.rates[code]
    finally:
        run.close()
    found.extras = frozenset(extras)
    if not {"lowest", "highest"} & extras:
        return found

    ends = Calibration(corner, temp, "ends")
    try:
        ends.count(0, first_wait=DIVIDER_START)
        found.lowest, found.lowest_start = ends.rates[0], ends.start
        if "highest" in extras:
            ends.count(CODES - 1, wait=SETTLE)
            found.highest = ends.rates[CODES - 1]
    finally:
        ends.close()
    found.rates.update(ends.rates)
    found.extras |= {"lowest"}
    return found


class Bench:
    """The runs of one corner and sample, in one ngspice session for each circuit.

    A verdict is kept for each frequency, code, boost and temperature, so a point that two
    searches share is run once.
    """

    def __init__(self, corner):
        self.corner = corner
        self.runs = 0
        self.sessions = {}
        self.calibrations = {}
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

    def simulate(self, code, boost, ghz, temp, whole_mmd, stop, step, label, supply=None, swing=1.0):
        running = self.session(whole_mmd)
        self.runs += 1
        probe = "v(div)" if whole_mmd else "v(fin)"
        lines = [f"echo run {self.runs}: {temp:g} C, trim {code}{', boost' if boost else ''}, {label}"]
        lines += run_commands(self.corner.vdd, code, boost, ghz, temp, stop, step, probe, supply, swing)
        found = running.figures(lines)
        missing = [key for key in ("core_a", "bias_a") if key not in found]
        if missing:
            raise spice.SimulationError(f"run {self.runs} ({label}): no {' '.join(missing)}")
        waves = edges.read_wrdata(self.corner.workdir / "waves.dat", [probe])
        return edges.crossings(waves["time"], waves[probe], edges.level(self.corner.vdd)), found

    def calibrate(self, temp, extras=frozenset()):
        """The start-up search at TEMP as the chip runs it, kept for the other figures."""
        extras = frozenset(extras)
        if temp not in self.calibrations or not extras <= self.calibrations[temp].extras:
            self.calibrations[temp] = calibrate(self.corner, temp, extras)
        return self.calibrations[temp]

    def trim(self, temp, keep=False):
        """The code the start-up search picks at TEMP and the fin rate there.

        The sessions are closed afterwards unless KEEP.
        """
        try:
            found = self.calibrate(temp)
        finally:
            if not keep:
                self.close()
        return found.code, found.hz

    def fin_divides(self, ghz, code, boost, temp, supply=None, swing=1.0):
        key = (round(ghz, 6), code, boost, temp, supply, swing)
        if key not in self.verdicts:
            condition = (code, boost, temp, supply, swing)
            good = False
            if condition not in self.late:
                good = self.fin_run(ghz, code, boost, temp, SHORT_SETTLE_CYCLES, supply, swing)
            if not good:
                self.late.add(condition)
                good = self.fin_run(ghz, code, boost, temp, LONG_SETTLE_CYCLES, supply, swing)
            self.verdicts[key] = good
        return self.verdicts[key]

    def fin_run(self, ghz, code, boost, temp, settle, supply=None, swing=1.0):
        period = 1e-9 / ghz
        stop = (settle + 2 * FIN_CHECK_PERIODS + STOP_MARGIN_CYCLES) * period
        rises, found = self.simulate(code, boost, ghz, temp, False, stop, period / STEPS_PER_CYCLE,
                                     f"{ghz * 1000:.0f}mhz_fin{settle}", supply, swing)
        good = divides(rises, period, settle * period, 2, FIN_CHECK_PERIODS)
        self.currents[(round(ghz, 6), code, boost, temp, supply, swing)] = (-found["core_a"], -found["bias_a"])
        vdda = f", vdda {supply:.3f} V" if supply is not None else ""
        vdda += f", {swing:g} of the tap swing" if swing != 1.0 else ""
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

    def quarter_range(self, code, temp):
        """The row frequencies at CODE with a quarter of the tap swing."""
        return range_search(lambda ghz: self.fin_divides(ghz, code, False, temp, swing=QUARTER_SWING),
                            LOCK_ROWS_GHZ, LOCK_ROWS_GHZ)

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


def print_calibration(found):
    print("trials: " + ", ".join(f"{code} ({count})" for code, count in found.trials), file=sys.stderr)
    print(f"trim_code = {found.code}")
    print(f"trim_count = {found.count}")
    print(f"trim_ok = {int(found.ok)}")
    print(f"free_ghz = {found.hz / 1e9:.4f}")
    print(f"search_start_ns = {found.start * 1e9:.1f}")
    if found.step_counts is not None:
        print(f"step_counts = {found.step_counts:.2f}")
    if found.lowest is not None:
        print(f"start_ns = {found.lowest_start * 1e9:.1f}")
        print(f"free_lowest_ghz = {found.lowest / 1e9:.4f}")
    if found.highest is not None:
        print(f"free_highest_ghz = {found.highest / 1e9:.4f}")
        print(f"rate_rises = {int(found.rising())}")
    if found.running_hz is not None:
        print(f"running_free_ghz = {found.running_hz / 1e9:.4f}")
        print(f"running_gap_pct = {100 * abs(found.running_hz - found.hz) / found.hz:.2f}")


def measure_taps(corner):
    """Tap levels and source resistance from a short run of the VCO and its loads at the corner."""
    body = vco.circuit()
    for bit in range(vco.BITS):
        if TAP_BAND >> bit & 1:
            body = body.replace(f"Vband{bit} band{bit} 0 0", f"Vband{bit} band{bit} 0 {{vdd}}")
    body += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let tap_tail_a = {TAP_TAIL}
print tap_tail_a
tran 10p {TAP_RUN:.3e} 0 10p
wrdata ilfd_taps.dat v(vco_p)
.endc
"""
    found = spice.run(corner, "ilfd_taps", body, includes=[ROOT / "circuits" / "vco.spice"], kit=True)
    if "tap_tail_a" not in found:
        raise spice.SimulationError("the tap run printed no tail current")
    waves = edges.read_wrdata(corner.workdir / "ilfd_taps.dat", ["v(vco_p)"])
    low, high = tap_levels(waves["time"], waves["v(vco_p)"], TAP_SETTLED)
    return low, high, source_ohm(low, high, abs(found["tap_tail_a"]))


def main():
    global TAP_LOW, TAP_HIGH, SOURCE_OHM
    corner = spice.Corner.from_environment()

    # ILFD_CALIBRATION=only runs the start-up search alone, for the mismatch sweep outside CI
    if os.environ.get("ILFD_CALIBRATION") == "only":
        print_calibration(calibrate(corner, corner.temp))
        return

    try:
        groups, reason = run_plan(os.environ, corner_temperatures())
    except PlanError as error:
        raise spice.SimulationError(f"run plan: {error}") from None
    given = " ".join(f"{key}={os.environ.get(key, '')}" for key in sorted(os.environ)
                     if key.startswith("SIGNOFF_") and key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    print(f"{given}: {reason}, so the groups run are {', '.join(sorted(groups))}", file=sys.stderr)

    TAP_LOW, TAP_HIGH, SOURCE_OHM = measure_taps(corner)
    print(f"tap_low_v = {TAP_LOW:.4f}")
    print(f"tap_high_v = {TAP_HIGH:.4f}")
    print(f"tap_source_kohm = {SOURCE_OHM / 1e3:.3f}")
    bench = Bench(corner)
    try:
        report(bench, corner.temp, groups)
    finally:
        bench.close()


def report(bench, temp, groups):
    found = bench.calibrate(temp, groups & {"step", "running", "lowest", "highest"})
    code = found.code
    print_calibration(found)

    # LOCK AT THE RUN'S TEMPERATURE
    if "lock" in groups:
        low, high = bench.confirmed_range(code, temp)
        print_edge("lock_low", low)
        print_edge("lock_high", high)
        core_a, bias_a = bench.currents[(LOCK_ROWS_GHZ[1], code, False, temp, None, 1.0)]
        print(f"core_ua = {core_a * 1e6:.1f}")
        print(f"bias_ua = {bias_a * 1e6:.1f}")

    if "boost" in groups:
        boost_low, boost_high = bench.lock_range(code, True, temp, BOOST_ROWS_GHZ, BOOST_SPAN_GHZ, rows_first=False)
        print_edge("boost_low", boost_low)
        print_edge("boost_high", boost_high)

    # DRIFT WITH THE CODE FROM 27 C
    if "drift" in groups:
        drift_code = code if temp == TRIM_TEMP else bench.trim(TRIM_TEMP, keep=True)[0]
        ends = [bench.lock_range(drift_code, False, end, LOCK_ROWS_GHZ, LOCK_SPAN_GHZ, rows_first=False)
                for end in DRIFT_TEMPS]
        drift_low, drift_high = worst_range(ends)
        print_edge("drift_low", drift_low)
        print_edge("drift_high", drift_high)
        print(f"drift_trim_code = {drift_code}")

    if "supply" in groups:
        supply_low, supply_high = bench.supply_range(code, temp)
        print_edge("supply_low", supply_low)
        print_edge("supply_high", supply_high)

    if "quarter" in groups:
        quarter_low, quarter_high = bench.quarter_range(code, temp)
        print_edge("quarter_low", quarter_low)
        print_edge("quarter_high", quarter_high)

    if "steer" in groups:
        shares = [bench.steer(code, temp, supply) for supply in [None] + bench.supplies()]
        print(f"steer_pct = {shares[0]:.1f}")
        print(f"steer_min_pct = {min(shares):.1f}")
        print(f"steer_max_pct = {max(shares):.1f}")
    print(f"{bench.runs} simulations", file=sys.stderr)


if __name__ == "__main__":
    spice.bench_main("ilfd bench", main, (edges.WaveformError, kit.KitError))
