#!/usr/bin/env python3
"""Band coverage, band overlap and gain of the VCO with its real loads, over every band."""

import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import spice  # noqa: E402

TARGET_GHZ = 1.0
MARGIN = 0.45  # the pump works from MARGIN to vdd - MARGIN
BITS = 5
CODES = 2 ** BITS
CONTROL_POINTS = 5
SETTLE_CYCLES = 1.2  # the operating point sets the bias, and the kicked ring is at full swing at once
MIN_CYCLES = 4
STEPS_PER_CYCLE = 50
SAFETY = 1.15  # allowance on the predicted period for step and run length
SLOWEST_GHZ = 0.35
FASTEST_GHZ = 3.0
KVCO_STEP = 0.02  # V either side of the lock point
LOCK_TOLERANCE_GHZ = 0.002
ILFD_TRIM = 8  # mid code; the divider's trim changes its clock-pair bias only slightly


class BenchError(RuntimeError):
    pass


# MEASUREMENTS

def frequency(time, outp, outn, settle, min_cycles=MIN_CYCLES):
    """Oscillation frequency in Hz from the rising zero crossings of outp - outn after SETTLE."""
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
    if rising.size < min_cycles + 1:
        raise BenchError(f"{rising.size} rising crossings after {settle:.3g} s, {min_cycles + 1} needed: "
                         "the ring does not oscillate")
    period = (rising[-1] - rising[0]) / (rising.size - 1)
    spread = numpy.max(numpy.abs(numpy.diff(rising) - period))
    if spread > 0.05 * period:
        raise BenchError(f"cycle lengths vary by {spread / period:.1%}: the ring has not settled")
    return 1.0 / period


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


# DECK

def control_points(vdd):
    return numpy.linspace(MARGIN, vdd - MARGIN, CONTROL_POINTS)


def run_settings(fast_ghz, slow_ghz=None):
    """Time step, run length and settling time for a point between SLOW_GHZ and FAST_GHZ."""
    slow_ghz = fast_ghz / SAFETY ** 2 if slow_ghz is None else slow_ghz
    step = 1e-9 / (fast_ghz * STEPS_PER_CYCLE * SAFETY)
    settle = SETTLE_CYCLES * 1e-9 / slow_ghz
    run = settle + (MIN_CYCLES + 1) * 1e-9 / slow_ghz
    return step, run, settle


def predict(corners, code, vctl, controls):
    """Expected GHz at CODE and VCTL from the four corner points of the bank.

    CORNERS maps (code, control index) for codes 0 and 31 at the two ends of CONTROLS to GHz. The
    period grows linearly with the band capacitance, so with the code; between the ends of the
    control range it is taken linearly too.
    """
    share = (vctl - controls[0]) / (controls[-1] - controls[0])
    periods = []
    for end in (0, len(controls) - 1):
        fast, slow = 1 / corners[(0, end)], 1 / corners[(CODES - 1, end)]
        periods.append(fast + (slow - fast) * code / (CODES - 1))
    return 1 / (periods[0] + (periods[1] - periods[0]) * share)


def circuit():
    lines = [
        "Vdd vdda 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vctl vctl 0 {vdd/2}",
    ]
    lines += [f"Vband{bit} band{bit} 0 0" for bit in range(BITS)]
    trim = [(ILFD_TRIM >> bit) & 1 for bit in range(4)]
    lines += [f"Vtrim{bit} trim{bit} 0 {{vdd*{trim[bit]}}}" for bit in range(4)]
    lines += [
        "Vboost boost 0 0",
        "* BIAS",
        "xbias en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias",
        "* stands in for the charge pump's input mirror",
        "Xcp_load iref_cp iref_cp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "* OSCILLATOR AND ITS LOADS",
        "xvco vctl en band0 band1 band2 band3 band4 iref_vco vco_p vco_n vdda 0 vco",
        "xilfd_bias en trim0 trim1 trim2 trim3 boost iref_ilfd vref vtail vdda 0 ilfd_bias",
        "xilfd vco_p vco_n scl_p scl_n vtail vdda 0 ilfd_core",
        "xout vco_p vco_n clk_int vdda 0 diff_to_cmos",
        "xbuf clk_int 0 0 vdda vdda clk_out sky130_fd_sc_hd__clkbuf_16",
        "Cload clk_out 0 150f",
        "Cw_vco_p vco_p 0 6f $ wire estimate, tap to divider and converter",
        "Cw_vco_n vco_n 0 6f $ wire estimate",
        "Cw_clk_int clk_int 0 3f $ wire estimate",
        "* a symmetric ring can sit balanced in a noiseless run",
        ".ic v(xvco.ring1p)={vdd-0.3} v(xvco.ring1n)={vdd-0.7}",
    ]
    return "\n".join(lines)


def control_block(points, vdd):
    """ngspice commands for (name, code, vctl, step, run) runs, each written to NAME.txt."""
    # Newton from zero fails on this circuit and only gmin stepping converges, so go straight to it.
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             "option noopiter"]
    for name, code, vctl, step, run in points:
        for bit in range(BITS):
            lines.append(f"alter vband{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        lines.append(f"alter vctl dc = {vctl:.6f}")
        lines.append(f"tran {step:.4g} {run:.4g} 0 {step:.4g}")
        lines.append(f"wrdata {name}.txt v(vco_p) v(vco_n)")
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


class Vco:
    """Runs batches of (code, vctl) points at one corner and keeps every result."""

    def __init__(self, corner, temp=None, tag="vco"):
        self.corner = corner
        self.temp = temp
        self.tag = tag
        self.batches = 0
        self.vco_spice = pathlib.Path(__file__).resolve().parent.parent / "circuits" / "vco.spice"

    def measure(self, requests, expected=None, span=(FASTEST_GHZ, SLOWEST_GHZ)):
        """Frequency in GHz for each (code, vctl) in REQUESTS, each expected near EXPECTED GHz.

        Without EXPECTED the runs are sized for anything within SPAN (fastest, slowest).
        """
        self.batches += 1
        points = []
        settles = []
        for index, (code, vctl) in enumerate(requests):
            if not 0 <= code < CODES:
                raise BenchError(f"code {code} outside the bank")
            if expected is None:
                step, run, settle = run_settings(*span)
            else:
                step, run, settle = run_settings(expected[index] * SAFETY)
            points.append((f"{self.tag}{self.batches}_{index}", code, vctl, step, run))
            settles.append(settle)
        body = "\n".join([circuit(), control_block(points, self.corner.vdd)])
        spice.run(self.corner, f"{self.tag}{self.batches}", body, includes=[self.vco_spice], temp=self.temp,
                  kit=True)
        result = []
        for (name, code, vctl, step, run), settle in zip(points, settles):
            waves = edges.read_wrdata(self.corner.workdir / f"{name}.txt", ["v(vco_p)", "v(vco_n)"])
            hz = frequency(waves["time"], waves["v(vco_p)"], waves["v(vco_n)"], settle)
            if steps_per_cycle(waves["time"], hz, settle) < STEPS_PER_CYCLE * 0.98:
                raise BenchError(f"code {code} at {vctl:.3f} V: fewer than {STEPS_PER_CYCLE} steps a cycle")
            result.append(hz / 1e9)
        return result


def lock_point(vco, code, vdd, guess, low=MARGIN, high=None, steps=3, span=(1.3, 0.75)):
    """Control voltage that gives TARGET in band CODE, by secant steps from GUESS within [LOW, HIGH].

    Returns the voltage and the frequency there.
    """
    high = vdd - MARGIN if high is None else high
    first = min(max(guess, low), high)
    second = min(max(first + 0.05, low), high)
    if second == first:
        second = first - 0.05
    f_first, f_second = vco.measure([(code, first), (code, second)], span=span)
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
        f_second = vco.measure([(code, second)], span=span)[0]
    return second, f_second


def main():
    corner = spice.Corner.from_environment()
    vdd = corner.vdd
    controls = control_points(vdd)
    centre = CONTROL_POINTS // 2
    vco = Vco(corner)

    ends = [(code, index) for code in (0, CODES - 1) for index in (0, CONTROL_POINTS - 1)]
    corners = dict(zip(ends, vco.measure([(code, controls[index]) for code, index in ends])))
    requests = [(code, vctl) for code in range(CODES) for vctl in controls]
    expected = [predict(corners, code, vctl, controls) for code, vctl in requests]
    table = numpy.array(vco.measure(requests, expected)).reshape(CODES, CONTROL_POINTS)

    numpy.savetxt(corner.workdir / "bands.txt", table, fmt="%.5f", header="GHz, code by row, vctl " +
                  " ".join(f"{vctl:.4f}" for vctl in controls))
    low, high = coverage(table)
    overlap = overlap_pct(table, centre)
    code, _ = band_search(lambda trial: table[trial, centre])

    guess = crossing_control(controls, table[code])
    if guess is None:
        raise BenchError(f"band {code} does not reach {TARGET_GHZ} GHz over the working range")
    vctl, reached = lock_point(vco, code, vdd, guess)
    if abs(reached - TARGET_GHZ) > 5 * LOCK_TOLERANCE_GHZ:
        raise BenchError(f"band {code}: lock point not found ({reached:.4f} GHz at {vctl:.3f} V)")
    below, above = vco.measure([(code, vctl - KVCO_STEP), (code, vctl + KVCO_STEP)], span=(1.2, 0.85))
    kvco = (above - below) / (2 * KVCO_STEP)

    print(f"cover_low_ghz = {low:.4f}")
    print(f"cover_high_ghz = {high:.4f}")
    print(f"overlap_pct = {overlap:.1f}")
    print(f"step_pct = {step_pct(table, centre):.2f}")
    print(f"f16_ghz = {table[16, centre]:.4f}")
    print(f"band_code = {code}")
    print(f"lock_vctl_v = {vctl:.4f}")
    print(f"kvco_ghz_per_v = {kvco:.4f}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (BenchError, spice.SimulationError, edges.WaveformError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
