#!/usr/bin/env python3
"""Band coverage, band overlap and gain of the VCO with its real loads, over every band."""

import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import session  # noqa: E402
import spice  # noqa: E402

TARGET_GHZ = 1.0
MARGIN = 0.45  # the pump works from MARGIN to vdd - MARGIN
BITS = 5
CODES = 2 ** BITS
CONTROL_POINTS = 3  # both ends of the pump's range and vmid; the frequency falls monotonically between them
SETTLE_CYCLES = 1.2  # the operating point sets the bias, and the kicked ring is at full swing at once
MIN_CYCLES = 4
# The ring's bias still drifts for tens of cycles after the kick, by up to 1% at the high end of vctl,
# so a frequency depends on its window. The table takes MIN_CYCLES periods from the second rising
# crossing, and the lock and gain runs keep the windows that their spans give.
STEPS_PER_CYCLE = 50
SAFETY = 1.15  # allowance on the predicted period for step and run length
SLOWEST_GHZ = 0.35
FASTEST_GHZ = 3.0
FIRST_SPAN = (2.4, 1.0)  # GHz, code 0 at the low end of the range, and a slower ring is rerun
BAND_STEP = 0.04  # largest period step between adjacent codes, for sizing runs only
BANK_RATIO = 1.9  # period of code 31 over code 0, for sizing runs only
PREDICTION_MARGIN = 0.05  # share of a frequency predicted from a line through measured codes
TABLE_MARGIN = 0.015  # the same from the code before and the bit weights
RETRY_MARGIN = 0.15  # a rerun sized from every crossing of a short run, start-up cycles included
KVCO_STEP = 0.02  # V either side of the lock point
LOCK_SPAN = (1.3, 0.75)  # GHz, sets the settling time and run length of the lock runs
KVCO_SPAN = (1.2, 0.85)  # GHz, the same for the two gain runs
LOCK_TOLERANCE_GHZ = 0.002
ILFD_TRIM = 16  # mid code; the divider's trim changes its input load only slightly
EXTRA_LOAD_FF = 10  # on every ring node, for the loaded ends of the bank
RING_NODES = ("ring1p", "ring1n", "ring2p", "ring2n", "outp", "outn")
LOADED_SHARE = 0.7  # the loaded ring runs at least this share of its unloaded rate, for sizing runs only
AMPLIFIER_TAILS = {
    "ota_tail_ua": "@m.xvco.xreplica.xotail.msky130_fd_pr__pfet_01v8[id]",
    "bias_tail_ua": "@m.xvco.xreplica.xbtail.msky130_fd_pr__pfet_01v8[id]",
}


class BenchError(RuntimeError):
    pass


class ShortRun(BenchError):
    """The run ended before enough cycles were seen, so it can be sized again and rerun."""


# MEASUREMENTS

def frequency(time, outp, outn, settle, min_cycles=MIN_CYCLES, periods=None):
    """Oscillation frequency in Hz from the rising zero crossings of outp - outn after SETTLE.

    Over every crossing after SETTLE, or over exactly PERIODS periods from the first one.
    """
    time = numpy.asarray(time, dtype=float)
    outp = numpy.asarray(outp, dtype=float)
    outn = numpy.asarray(outn, dtype=float)
    if not time.shape == outp.shape == outn.shape or time.size < 3:
        raise BenchError("waveform is empty or its columns differ in length")
    difference = outp - outn
    if not numpy.all(numpy.isfinite(difference)):
        raise BenchError("waveform holds values that are not numbers")
    rising = edges.crossings(time, difference, 0.0, rising=True)
    rising = rising[rising > settle]
    if periods is not None:
        min_cycles = periods
        rising = rising[:periods + 1]
    if rising.size < min_cycles + 1:
        raise ShortRun(f"{rising.size} rising crossings after {settle:.3g} s, {min_cycles + 1} needed: "
                       "the ring does not oscillate")
    period = (rising[-1] - rising[0]) / (rising.size - 1)
    spread = numpy.max(numpy.abs(numpy.diff(rising) - period))
    if spread > 0.05 * period:
        raise BenchError(f"cycle lengths vary by {spread / period:.1%}: the ring has not settled")
    return 1.0 / period


def rough_frequency(time, outp, outn):
    """Frequency in Hz from every rising crossing of the run, settled or not, or None under two.

    Only sizes a rerun, so the start-up cycles may be in it.
    """
    time = numpy.asarray(time, dtype=float)
    difference = numpy.asarray(outp, dtype=float) - numpy.asarray(outn, dtype=float)
    if time.shape != difference.shape or time.size < 3 or not numpy.all(numpy.isfinite(difference)):
        raise BenchError("waveform is empty, ragged or holds values that are not numbers")
    rising = edges.crossings(time, difference, 0.0, rising=True)
    if rising.size < 2:
        return None
    return (rising.size - 1) / (rising[-1] - rising[0])


def steps_per_cycle(time, hz, settle):
    """Fewest simulator steps in one period after SETTLE."""
    time = numpy.asarray(time, dtype=float)
    step = numpy.max(numpy.diff(time[time > settle]))
    return 1.0 / (hz * step)


def band_search(frequency_at, target=TARGET_GHZ, bits=BITS):
    """Successive approximation from the top bit, as the start-up logic runs it at vmid.

    A bit is kept when the VCO is faster than TARGET with it set. FREQUENCY_AT maps a code to GHz.
    Returns the code and the codes visited.
    """
    code = 0
    visited = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        visited.append(trial)
        hz = frequency_at(trial)
        if not math.isfinite(hz):
            raise BenchError(f"code {trial}: frequency is not a number")
        if hz > target:
            code = trial
    return code, visited


def check_falling(table):
    """Every band must run slower at each higher control point. TABLE is codes x control points."""
    table = numpy.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 2 or not numpy.all(numpy.isfinite(table)):
        raise BenchError("band table must hold numbers at two or more control points")
    rising = numpy.nonzero(numpy.any(numpy.diff(table, axis=1) >= 0, axis=1))[0]
    if rising.size:
        raise BenchError(f"code {int(rising[0])}: frequency does not fall as the control voltage rises")


def band_ranges(table):
    """Low and high end of each band over the control points; TABLE is codes x control points."""
    table = numpy.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise BenchError("band table must hold at least two bands at two control points")
    if not numpy.all(numpy.isfinite(table)) or numpy.any(table <= 0):
        raise BenchError("band table holds frequencies that are not positive numbers")
    return table.min(axis=1), table.max(axis=1)


def coverage(table, target=TARGET_GHZ):
    """Ends of the union of band ranges that contains TARGET."""
    lows, highs = band_ranges(table)
    order = numpy.argsort(lows)
    spans = []
    for index in order:
        if spans and lows[index] <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], highs[index])
        else:
            spans.append([lows[index], highs[index]])
    for low, high in spans:
        if low <= target <= high:
            return float(low), float(high)
    raise BenchError(f"no band reaches {target} GHz over the working range")


def overlap_pct(table, centre):
    """Smallest overlap of adjacent bands as a share of the band step, in percent.

    Codes run from fast to slow. The step between codes b and b + 1 is their difference at control
    point CENTRE (vmid); the overlap is the top of the slower band less the bottom of the faster one.
    """
    table = numpy.asarray(table, dtype=float)
    lows, highs = band_ranges(table)
    if not 0 <= centre < table.shape[1]:
        raise BenchError("centre is not one of the control points")
    steps = table[:-1, centre] - table[1:, centre]
    if numpy.any(steps <= 0):
        code = int(numpy.nonzero(steps <= 0)[0][0])
        raise BenchError(f"code {code + 1} is not slower than code {code} at vmid")
    overlaps = highs[1:] - lows[:-1]
    return float(numpy.min(overlaps / steps) * 100)


def step_pct(table, centre):
    """Largest step between adjacent bands at CENTRE, as a share of the faster band's frequency."""
    table = numpy.asarray(table, dtype=float)
    return float(numpy.max((table[:-1, centre] - table[1:, centre]) / table[:-1, centre]) * 100)


def crossing_control(controls, ghz, target=TARGET_GHZ):
    """Control voltage at which a band's measured curve crosses TARGET, by linear interpolation.

    The curve must fall with the control voltage. Returns None when TARGET is outside the curve.
    """
    controls = numpy.asarray(controls, dtype=float)
    ghz = numpy.asarray(ghz, dtype=float)
    if controls.shape != ghz.shape or controls.size < 2:
        raise BenchError("control points and frequencies differ in length")
    if numpy.any(numpy.diff(controls) <= 0):
        raise BenchError("control points must rise")
    if numpy.any(numpy.diff(ghz) >= 0):
        raise BenchError("frequency does not fall as the control voltage rises")
    for index in range(controls.size - 1):
        high, low = ghz[index], ghz[index + 1]
        if low <= target <= high:
            share = (high - target) / (high - low)
            return float(controls[index] + share * (controls[index + 1] - controls[index]))
    return None


def expected_ghz(measured, code):
    """Frequency of CODE at one control voltage from the codes MEASURED there, and its margin.

    MEASURED maps codes to GHz. The period grows about linearly with the code: two or more codes give
    a fitted line, one code gives a line of the bank's nominal slope. Only sizes runs.
    """
    codes = numpy.array(sorted(measured), dtype=float)
    if codes.size == 0:
        raise BenchError("no measured code to predict from")
    periods = numpy.array([1 / measured[int(known)] for known in codes])
    if not numpy.all(numpy.isfinite(periods)) or numpy.any(periods <= 0):
        raise BenchError("measured frequencies must be positive numbers")
    if codes.size == 1:
        slope = (BANK_RATIO - 1) / (CODES - 1)
        period = periods[0] * (1 + slope * code) / (1 + slope * codes[0])
        return 1 / period, 2 * PREDICTION_MARGIN
    fit = numpy.polyfit(codes, periods, 1)
    return 1 / numpy.polyval(fit, code), PREDICTION_MARGIN


# OPERATING POINT

def read_point(path):
    """Every variable at the first point of an ASCII rawfile, as a dict by variable name."""
    names, values = spice.read_raw(path)
    return dict(zip(names, values[0]))


def read_first_point(path):
    """Node voltages at the first point of an ASCII rawfile, as a dict by node name."""
    return {name[2:-1]: value for name, value in read_point(path).items()
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def amplifier_tails(point):
    """Tail currents of the two replica amplifiers in uA, by figure name, from a captured POINT."""
    currents = {}
    for figure, vector in AMPLIFIER_TAILS.items():
        name = f"i({vector})"
        if name not in point:
            raise BenchError(f"{name} is not in the operating point")
        currents[figure] = abs(point[name]) * 1e6
    return currents


def nodeset_line(voltages, driven):
    """A .nodeset card for every node in VOLTAGES except those in DRIVEN (sources and .ic nodes)."""
    kept = {name: value for name, value in voltages.items() if name not in driven}
    if not kept:
        raise BenchError("no node left for the nodeset")
    return ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(kept.items()))


def driven_nodes(text):
    """Nodes that a netlist's sources or .ic cards fix; internal .ic nodes keep their dotted names."""
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Vv":
            nodes.add(fields[1].lower())
        elif fields[0].lower() == ".ic":
            nodes.update(field.split(")")[0][2:].lower() for field in fields[1:] if field.startswith("v("))
    return nodes


# DECK

def control_points(vdd):
    return numpy.linspace(MARGIN, vdd - MARGIN, CONTROL_POINTS)


def run_settings(fast_ghz, slow_ghz=None, cycles=MIN_CYCLES):
    """Time step, run length and settling time for a point between SLOW_GHZ and FAST_GHZ."""
    slow_ghz = fast_ghz / SAFETY ** 2 if slow_ghz is None else slow_ghz
    step = 1e-9 / (fast_ghz * STEPS_PER_CYCLE * SAFETY)
    settle = SETTLE_CYCLES * 1e-9 / slow_ghz
    run = settle + (cycles + 1) * 1e-9 / slow_ghz
    return step, run, settle


def span_window(span):
    """Settling time and run length that run_settings gives for SPAN (fastest, slowest)."""
    _, run, settle = run_settings(*span)
    return settle, run


def tight_settings(fast_ghz, slow_ghz, cycles=MIN_CYCLES):
    """Time step, run length and settling time with exactly STEPS_PER_CYCLE steps at FAST_GHZ."""
    step = 1e-9 / (fast_ghz * STEPS_PER_CYCLE)
    settle = SETTLE_CYCLES * 1e-9 / slow_ghz
    run = settle + (cycles + 1) * 1e-9 / slow_ghz
    return step, run, settle


def circuit():
    lines = [
        "Vdd vdda 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vctl vctl 0 {vdd/2}",
    ]
    lines += [f"Vband{bit} band{bit} 0 0" for bit in range(BITS)]
    trim = [(ILFD_TRIM >> bit) & 1 for bit in range(5)]
    lines += [f"Vtrim{bit} trim{bit} 0 {{vdd*{trim[bit]}}}" for bit in range(5)]
    lines += [
        "Vboost boost 0 0",
        "* BIAS",
        "xbias en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias",
        "* stands in for the charge pump's input mirror",
        "Xcp_load iref_cp iref_cp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "* OSCILLATOR AND ITS LOADS",
        "xvco vctl en band0 band1 band2 band3 band4 iref_vco vco_p vco_n vdda 0 vco",
        "xilfd_bias en trim0 trim1 trim2 trim3 trim4 boost iref_ilfd vref vtail vdda 0 ilfd_bias",
        "xilfd vco_p vco_n scl_p scl_n vtail vdda 0 ilfd_core",
        "xout vco_p vco_n en clk_int vdda 0 diff_to_cmos",
        "xbuf clk_int 0 0 vdda vdda clk_out sky130_fd_sc_hd__clkinv_16",
        "Cload clk_out 0 150f",
        "Cw_vco_p vco_p 0 6f $ wire estimate, tap to divider and converter",
        "Cw_vco_n vco_n 0 6f $ wire estimate",
        "Cw_clk_int clk_int 0 3f $ wire estimate",
        "* a symmetric ring can sit balanced in a noiseless run",
        ".ic v(xvco.ring1p)={vdd-0.3} v(xvco.ring1n)={vdd-0.7}",
    ]
    return "\n".join(lines)


def setting_commands(code, vctl, vdd):
    lines = [f"alter vband{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(BITS)]
    lines.append(f"alter vctl dc = {vctl:.6f}")
    return lines


def run_commands(name, code, vctl, step, run, vdd):
    return setting_commands(code, vctl, vdd) + [f"tran {step:.4g} {run:.4g} 0 {step:.4g}",
                                                f"wrdata {name}.txt v(vco_p) v(vco_n)", "destroy all"]


def setup_commands():
    return ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]


def control_block(points, vdd):
    """ngspice commands for (name, code, vctl, step, run) runs, each written to NAME.txt."""
    lines = [".control"] + setup_commands()
    for name, code, vctl, step, run in points:
        lines += run_commands(name, code, vctl, step, run, vdd)
    lines.append(".endc")
    return "\n".join(lines)


def capture_block(name, code, vctl, vdd):
    """ngspice commands that solve the transient's operating point once and write it to NAME.raw."""
    # Newton from zero fails on this circuit and only gmin stepping converges, so go straight to it.
    lines = [".control"] + setup_commands() + ["option noopiter", "set filetype=ascii"]
    lines += setting_commands(code, vctl, vdd)
    lines.append("save all " + " ".join(AMPLIFIER_TAILS.values()))
    lines += ["tran 1e-12 2e-12 0 1e-12", f"write {name}.raw", ".endc"]
    return "\n".join(lines)


def loaded_netlist(text, extra_ff=EXTRA_LOAD_FF):
    """The vco netlist TEXT with EXTRA_FF more capacitance to vss on every ring node."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".ends"]
    if len(ends) != 1 or not lines[0].lower().startswith(".subckt vco "):
        raise BenchError("the vco netlist must hold exactly the one subcircuit vco")
    caps = [f"Cextra_{node} {node} vss {extra_ff}f" for node in RING_NODES]
    return "\n".join(lines[:ends[0]] + caps + lines[ends[0]:]) + "\n"


class Vco:
    """Runs batches of (code, vctl) points at one corner and keeps every result.

    The first batch solves the operating point by gmin stepping and keeps it as a nodeset, so later
    runs start Newton next to the answer. Used in a with block, every batch goes to one ngspice
    session, otherwise each batch is its own ngspice run. With PERIODS every frequency is taken
    over exactly that many periods, and with WINDOW (settle, run) in seconds every run has that
    length and is measured after that settling time. Either way runs get exactly STEPS_PER_CYCLE
    steps at their fast end.
    """

    def __init__(self, corner, temp=None, tag="vco", periods=None, window=None):
        self.corner = corner
        self.temp = temp
        self.tag = tag
        self.periods = periods
        self.window = window
        self.cycles = MIN_CYCLES if periods is None else periods
        self.batches = 0
        self.vco_spice = pathlib.Path(__file__).resolve().parent.parent / "circuits" / "vco.spice"
        self.nodeset = None
        self.voltages = None
        self.tails = None
        self.session = None
        self.sessions = 0
        self.in_block = False

    def __enter__(self):
        self.in_block = True
        return self

    def __exit__(self, kind, *_):
        self.in_block = False
        self.close(quiet=kind is not None)
        return False

    def close(self, quiet=False):
        running, self.session = self.session, None
        if running is not None:
            running.close(quiet=quiet)

    def capture(self, code, vctl):
        name = f"{self.tag}_op"
        body = "\n".join([circuit(), capture_block(name, code, vctl, self.corner.vdd)])
        spice.run(self.corner, name, body, includes=[self.vco_spice], temp=self.temp, kit=True)
        point = read_point(self.corner.workdir / f"{name}.raw")
        self.voltages = read_first_point(self.corner.workdir / f"{name}.raw")
        self.tails = amplifier_tails(point)
        self.nodeset = nodeset_line(self.voltages, driven_nodes(circuit()))

    def simulate(self, points):
        if self.nodeset is None:
            self.capture(points[0][1], points[0][2])
        if self.in_block and self.session is None:
            self.sessions += 1
            self.session = session.Session(self.corner, f"{self.tag}_session{self.sessions}",
                                           "\n".join([circuit(), self.nodeset]), includes=[self.vco_spice],
                                           temp=self.temp, kit=True)
            self.session.command(setup_commands())
        if self.session is not None:
            commands = []
            for point in points:
                commands += run_commands(*point, self.corner.vdd)
            self.session.command(commands)
        else:
            body = "\n".join([circuit(), self.nodeset, control_block(points, self.corner.vdd)])
            spice.run(self.corner, f"{self.tag}{self.batches}", body, includes=[self.vco_spice], temp=self.temp,
                      kit=True)

    def settings(self, fast_ghz, slow_ghz=None):
        if self.window is not None:
            settle, run = self.window
            return 1e-9 / (fast_ghz * STEPS_PER_CYCLE), run, settle
        if self.periods is None:
            return run_settings(fast_ghz, slow_ghz, self.cycles)
        return tight_settings(fast_ghz, fast_ghz / SAFETY ** 2 if slow_ghz is None else slow_ghz, self.cycles)

    def measure(self, requests, expected=None, span=(FASTEST_GHZ, SLOWEST_GHZ), margin=None):
        """Frequency in GHz for each (code, vctl) in REQUESTS, each expected near EXPECTED GHz.

        Without EXPECTED the runs are sized for anything within SPAN (fastest, slowest). EXPECTED is
        taken to hold within MARGIN, or within SAFETY without it. A point that turns out faster or
        slower than its run allows is sized again from what the run saw and rerun once.
        """
        sizes = []
        for index, (code, _) in enumerate(requests):
            if not 0 <= code < CODES:
                raise BenchError(f"code {code} outside the bank")
            if expected is None:
                sizes.append(self.settings(*span))
            elif margin is None:
                sizes.append(self.settings(expected[index] * SAFETY))
            else:
                sizes.append(self.settings(expected[index] * (1 + margin), expected[index] / (1 + margin)))
        return self.measure_sized(requests, sizes)

    def measure_sized(self, requests, sizes):
        """GHz for each request, run with its (step, run, settle) from SIZES, reruns included."""
        result, again = self.run_points(requests, sizes)
        if again:
            retried, failed = self.run_points([requests[index] for index in again],
                                              [self.settings(ghz * (1 + share), ghz / (1 + share))
                                               for ghz, share in again.values()])
            if failed:
                code, vctl = requests[list(again)[0]]
                raise BenchError(f"code {code} at {vctl:.3f} V: the rerun was still too short or too coarse")
            for index, ghz in zip(again, retried):
                result[index] = ghz
        return result

    def run_points(self, requests, sizes):
        """GHz for each request, and the points to rerun as {index: (GHz seen, margin)}."""
        self.batches += 1
        points = [(f"{self.tag}{self.batches}_{index}", code, vctl, step, run)
                  for index, ((code, vctl), (step, run, _)) in enumerate(zip(requests, sizes))]
        self.simulate(points)
        result = []
        again = {}
        for index, ((name, code, vctl, _, _), (_, _, settle)) in enumerate(zip(points, sizes)):
            waves = edges.read_wrdata(self.corner.workdir / f"{name}.txt", ["v(vco_p)", "v(vco_n)"])
            time, outp, outn = waves["time"], waves["v(vco_p)"], waves["v(vco_n)"]
            try:
                hz = frequency(time, outp, outn, settle, periods=self.periods)
            except ShortRun as error:
                rough = rough_frequency(time, outp, outn)
                if rough is None:
                    raise BenchError(f"code {code} at {vctl:.3f} V: {error}") from None
                again[index] = (rough / 1e9, RETRY_MARGIN)
                result.append(None)
                continue
            if steps_per_cycle(time, hz, settle) < STEPS_PER_CYCLE * 0.98:
                again[index] = (hz / 1e9, PREDICTION_MARGIN)
            result.append(hz / 1e9)
        return result, again


def lock_point(vco, code, vdd, guess, low=MARGIN, high=None, steps=3, span=LOCK_SPAN, margin=None, slope=None):
    """Control voltage that gives TARGET in band CODE, by secant steps from GUESS within [LOW, HIGH].

    With MARGIN and SLOPE (GHz/V) the first two runs are sized for TARGET at GUESS on that slope,
    otherwise for SPAN. With MARGIN each later run is sized for the frequency that the secant
    expects there. Returns the voltage and the frequency there.
    """
    high = vdd - MARGIN if high is None else high
    first = min(max(guess, low), high)
    second = min(max(first + 0.05, low), high)
    if second == first:
        second = first - 0.05
    if margin is None or slope is None:
        f_first, f_second = vco.measure([(code, first), (code, second)], span=span)
    else:
        aims = [TARGET_GHZ, TARGET_GHZ + slope * (second - first)]
        f_first, f_second = vco.measure([(code, first), (code, second)], expected=aims, margin=2 * margin)
    for _ in range(steps):
        if abs(f_second - TARGET_GHZ) < LOCK_TOLERANCE_GHZ or f_second == f_first:
            break
        slope = (f_second - f_first) / (second - first)
        if slope >= 0:
            raise BenchError(f"band {code}: frequency does not fall with vctl near {second:.3f} V")
        following = min(max(second + (TARGET_GHZ - f_second) / slope, low), high)
        if following in (first, second):
            break
        first, f_first = second, f_second
        second = following
        if margin is None:
            f_second = vco.measure([(code, second)], span=span)[0]
        else:
            aim = f_first + slope * (second - first)
            f_second = vco.measure([(code, second)], expected=[aim], margin=margin)[0]
    return second, f_second


def search_at_vmid(bench, vdd, span):
    """Band search at vmid on BENCH. The first trial is sized for SPAN and later ones by expected_ghz."""
    vmid = vdd / 2
    measured = {}

    def frequency_at(code):
        if measured:
            ghz, share = expected_ghz(measured, code)
            measured[code] = bench.measure([(code, vmid)], expected=[ghz], margin=share)[0]
        else:
            measured[code] = bench.measure([(code, vmid)], span=span)[0]
        return measured[code]

    return band_search(frequency_at)[0]


def table_guess(column, code):
    """Expected GHz of CODE at one control point from the lower codes in COLUMN, and its margin.

    Each bit adds its own period, taken from the single-bit codes. A code that sets a new top bit
    is only known to be slower than the code before by up to BAND_STEP.
    """
    before = 1 / column[code - 1]
    if code & (code - 1) == 0:
        return 1 / (before * (1 + BAND_STEP / 2)), BAND_STEP / 2
    period = before
    for bit in range(BITS):
        change = ((code >> bit) & 1) - (((code - 1) >> bit) & 1)
        if change:
            period += change * (1 / column[1 << bit] - 1 / column[0])
    if not period > before:
        period = before
    return 1 / period, TABLE_MARGIN


def measure_table(bench, controls):
    """GHz of every code at every control point, codes by row, measured from fast to slow.

    Code 0 at the low end is the fastest point of the bank and is run over FIRST_SPAN. Its other
    control points are slower than the one before, and every later point is sized by table_guess.
    """
    table = numpy.zeros((CODES, len(controls)))
    table[0, 0] = bench.measure([(0, controls[0])], span=FIRST_SPAN)[0]
    for index in range(1, len(controls)):
        before = table[0, index - 1]
        table[0, index] = bench.measure([(0, controls[index])], span=(before, 0.7 * before))[0]
    for code in range(1, CODES):
        guesses = [table_guess(table[:, index], code) for index in range(len(controls))]
        sizes = [bench.settings(ghz * (1 + share), ghz / (1 + share)) for ghz, share in guesses]
        table[code] = bench.measure_sized([(code, vctl) for vctl in controls], sizes)
    return table


def main():
    corner = spice.Corner.from_environment()
    vdd = corner.vdd
    controls = control_points(vdd)
    centre = CONTROL_POINTS // 2

    with Vco(corner, periods=MIN_CYCLES) as bench:
        table = measure_table(bench, controls)
        numpy.savetxt(corner.workdir / "bands.txt", table, fmt="%.5f", header="GHz, code by row, vctl " +
                      " ".join(f"{vctl:.4f}" for vctl in controls))
        check_falling(table)
        low, high = coverage(table)
        overlap = overlap_pct(table, centre)
        code, _ = band_search(lambda trial: table[trial, centre])

        guess = crossing_control(controls, table[code])
        if guess is None:
            raise BenchError(f"band {code} does not reach {TARGET_GHZ} GHz over the working range")
        segment = min(int(numpy.searchsorted(controls, guess)), len(controls) - 1)
        slope = (table[code, segment] - table[code, segment - 1]) / (controls[segment] - controls[segment - 1])
        # The lock and gain runs keep the longer windows that their spans gave in release 0.1.
        bench.periods, bench.window = None, span_window(LOCK_SPAN)
        vctl, reached = lock_point(bench, code, vdd, guess, margin=TABLE_MARGIN * 2, slope=slope)
        if abs(reached - TARGET_GHZ) > 5 * LOCK_TOLERANCE_GHZ:
            raise BenchError(f"band {code}: lock point not found ({reached:.4f} GHz at {vctl:.3f} V)")
        bench.window = span_window(KVCO_SPAN)
        aims = [reached - slope * KVCO_STEP, reached + slope * KVCO_STEP]
        below, above = bench.measure([(code, vctl - KVCO_STEP), (code, vctl + KVCO_STEP)], expected=aims,
                                     margin=TABLE_MARGIN * 2)
        kvco = (above - below) / (2 * KVCO_STEP)

    # The extra load slows every band by about the same share, so bands that overlap unloaded still
    # join, and the fast and slow ends of the bank bound the loaded cover.
    loaded = Vco(corner, tag="loaded", periods=MIN_CYCLES)
    loaded.vco_spice = corner.workdir / "vco_loaded.spice"
    loaded.vco_spice.write_text(loaded_netlist(bench.vco_spice.read_text()))
    loaded.nodeset, loaded.tails = bench.nodeset, bench.tails
    with loaded:
        loaded_high = loaded.measure([(0, controls[0])], span=(table[0, 0], LOADED_SHARE * table[0, 0]))[0]
        loaded_low = loaded.measure([(CODES - 1, controls[-1])],
                                    span=(table[-1, -1], LOADED_SHARE * table[-1, -1]))[0]

    print(f"cover_low_ghz = {low:.4f}")
    print(f"cover_high_ghz = {high:.4f}")
    print(f"overlap_pct = {overlap:.1f}")
    print(f"step_pct = {step_pct(table, centre):.2f}")
    print(f"f16_ghz = {table[16, centre]:.4f}")
    print(f"band_code = {code}")
    print(f"lock_vctl_v = {vctl:.4f}")
    print(f"kvco_ghz_per_v = {kvco:.4f}")
    print(f"loaded_low_ghz = {loaded_low:.4f}")
    print(f"loaded_high_ghz = {loaded_high:.4f}")
    for figure, microamps in bench.tails.items():
        print(f"{figure} = {microamps:.2f}")


if __name__ == "__main__":
    spice.bench_main("vco bench", main, (BenchError, edges.WaveformError))
