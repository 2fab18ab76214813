#!/usr/bin/env python3
"""Divide-by-2 under its adaptive bias, loaded by scl_to_cmos and the MMD: trim search, lock, drift and boost ranges."""

import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

# STIMULUS
# The tap stage of circuits/vco.spice, run near 1 GHz: its smallest swing was 1.20 to 1.64 V
# (ff, 125 C, band 31), and its output resistance 2.4 kOhm with the output high (tt). The
# smallest swing is the weakest injection, so it is used at every corner.
TAP_LOW = 1.20
TAP_HIGH = 1.64
SOURCE_OHM = 2400

MODULUS = 10                  # MMD at p_next = 2
TARGET_DIV_HZ = 50e6          # the trim search's target, 64 counts in 64 reference cycles
STEPS_PER_CYCLE = 50

# FREE-RUNNING COUNT
# The logic counts div over 64 reference cycles (1.28 us). The bench times the div edges in an
# 80 ns window after FREE_SETTLE and takes the same decision from the mean period. That is finer
# than a count of 64, and the window holds at least three edges whenever div reaches 40 MHz.
FREE_SETTLE = 20e-9
FREE_WINDOW = 4.0 / TARGET_DIV_HZ
FREE_STEP = 40e-12            # 50 steps a cycle of the divider at 0.5 GHz

# DIVISION CHECK
# The sweeps judge the converter output fin, which is what the MMD counts: each fin period must
# last two input periods. The MMD is replaced there by its input cell, because the whole MMD costs
# seven times the simulation time. The centre and the two reported edges of the lock range are then
# run again through the whole MMD, where each div period must last 20 input periods. The boost and
# drift ranges are judged on fin alone.
FIN_SETTLE_CYCLES = 30        # input cycles left out while the divider pulls in
FIN_CHECK_PERIODS = 40
DIV_SETTLE_PERIODS = 2        # div periods left out while the MMD leaves its power-up state
DIV_CHECK_PERIODS = 3
PERIOD_TOLERANCE = 0.25       # of an input period, for each period checked
PHASE_TOLERANCE = 0.5         # of an input period, for each edge against a fixed grid
CONFIRM_STEPS = 3             # 10 MHz steps inwards when the whole MMD disagrees at an edge

# SWEEPS
# From the centre out to each end of a span. An end that divides is reported as the edge, so a
# figure at a span end means the divider's own edge lies further out.
CENTRE_GHZ = 1.0
RESOLUTION_GHZ = 0.01
LOCK_SPAN_GHZ = (0.45, 1.60)  # the MMD sees at most 0.8 GHz
BOOST_SPAN_GHZ = (0.45, 1.60)
DRIFT_TEMPS = (-40, 125)
TRIM_TEMP = 27


# MEASUREMENT

def free_running_hz(rises, start, stop):
    """Mean div frequency from the rising edges between START and STOP.

    With fewer than three edges the divider is stopped or too slow to time, and the count over
    the window is returned, as the logic's counter would see it.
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

    OUTSIDE is tried first and returned if it divides; the edge then lies beyond the span.
    Otherwise a bisection with a fixed step count, set by the span and RESOLUTION, closes in on
    the edge, and the last frequency that divided is returned. INSIDE must divide.
    """
    if resolution <= 0 or inside == outside:
        raise ValueError("the search needs a span and a positive resolution")
    if divides_at(outside):
        return outside
    steps = math.ceil(math.log2(abs(outside - inside) / resolution))
    good, bad = inside, outside
    for _ in range(steps):
        middle = 0.5 * (good + bad)
        if divides_at(middle):
            good = middle
        else:
            bad = middle
    return good


def confirm_edge(divides_at, edge, inside, resolution=RESOLUTION_GHZ, steps=CONFIRM_STEPS):
    """EDGE, or the first of up to STEPS points inwards by RESOLUTION at which DIVIDES_AT holds."""
    direction = 1 if inside > edge else -1
    for step in range(steps + 1):
        ghz = edge + direction * step * resolution
        if direction * (inside - ghz) < 0:
            break
        if divides_at(ghz):
            return ghz
    raise edges.WaveformError(f"the whole MMD does not divide near {edge:.3f} GHz, where the converter output did")


def worst_range(ranges):
    """The range held at every one of RANGES: the highest low edge and the lowest high edge."""
    if not ranges:
        raise ValueError("no range to combine")
    return max(low for low, _ in ranges), min(high for _, high in ranges)


# DECK

def deck(corner, code, boost, ghz, whole_mmd, stop, step):
    """The divider chain with its bias. GHZ None holds both inputs at vdd, as the stopped VCO does."""
    vdd = corner.vdd
    levels = [(f"trim{b}", (code >> b) & 1) for b in range(4)] + [("boost", boost)]
    controls = "\n".join(f"V{name} {name} 0 {vdd if on else 0}" for name, on in levels)
    if ghz is None:
        source = f"Vtap_p tap_p 0 {vdd}\nVtap_n tap_n 0 {vdd}"
    else:
        middle = 0.5 * (TAP_HIGH + TAP_LOW)
        amplitude = 0.5 * (TAP_HIGH - TAP_LOW)
        source = (f"Vtap_p tap_p 0 sin({middle} {amplitude} {ghz * 1e9:.6e})\n"
                  f"Vtap_n tap_n 0 sin({middle} {-amplitude} {ghz * 1e9:.6e})")
    if whole_mmd:
        load = """Xmmd fin p_next0 p_next1 p_next2 run div vddd 0 mmd
Cpfd div 0 4f  $ the detector's two dfrtp_1 clock pins"""
        probe = "v(div)"
    else:
        load = """* the MMD's input cell, its clock gate, open as with run high
Xclock fin vddd 0 0 vddd vddd fin_gated sky130_fd_sc_hd__dlclkp_1
Cgated fin_gated 0 15f  $ clock pins of the first 2/3 cell and its wire"""
        probe = "v(fin)"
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
{source}
Rtap_p tap_p inp {SOURCE_OHM}
Rtap_n tap_n inn {SOURCE_OHM}

* DIVIDER
Xbias en trim0 trim1 trim2 trim3 boost iref_ilfd vref vtail vdda_bias 0 ilfd_bias
Xcore inp inn outp outn vtail vdda_core 0 ilfd_core
Xconv outp outn fin vdda 0 scl_to_cmos
{load}

* START KICK
* A current into one master output, present at the operating point and removed after 300 ps,
* starts the ring from one side. An .ic on the latch instead stops the operating point from
* converging at -40 C.
Ikick vdda xcore.mp pwl(0 30u 300p 30u 310p 0)

* 10 GOhm from every node to ground lets the operating point settle the MMD's dynamic nodes;
* without it some cases fall back to a transient operating point. That fallback is cut to
* 20 ns below, where the default 10 us runs the free ring for minutes.
.option rshunt=1e10

.control
set num_threads=1
optran 1 1 1 10p 20n 0
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {step:.4e} {stop:.6e} 0 {step:.4e}
meas tran core_a avg i(vcore) from={0.5 * stop:.6e} to={stop:.6e}
meas tran bias_a avg i(vbias) from={0.5 * stop:.6e} to={stop:.6e}
print core_a bias_a
wrdata waves.dat {probe}
.endc
"""


class Bench:
    """The runs of one corner and sample. Each deck gets its own name, so every log is kept."""

    def __init__(self, corner):
        self.corner = corner
        self.runs = 0
        self.currents = {}

    def simulate(self, code, boost, ghz, temp, whole_mmd, stop, step, label):
        self.runs += 1
        name = f"ilfd_{self.runs:02d}_{temp:g}c_trim{code}{'_boost' if boost else ''}_{label}"
        text = deck(self.corner, code, boost, ghz, whole_mmd, stop, step)
        found = spice.run(self.corner, name, text, temp=temp, kit=True,
                          includes=[ROOT / "circuits" / "mmd.spice"] if whole_mmd else [])
        missing = [key for key in ("core_a", "bias_a") if key not in found]
        if missing:
            raise spice.SimulationError(f"{name}: no {' '.join(missing)}")
        probe = "v(div)" if whole_mmd else "v(fin)"
        waves = edges.read_wrdata(self.corner.workdir / "waves.dat", [probe])
        return edges.crossings(waves["time"], waves[probe], edges.level(self.corner.vdd)), found

    def free_hz(self, code, temp):
        stop = FREE_SETTLE + FREE_WINDOW
        rises, _ = self.simulate(code, False, None, temp, True, stop, FREE_STEP, "free")
        hz = free_running_hz(rises, FREE_SETTLE, stop)
        print(f"trim {code:2d} at {temp:g} C: div {hz / 1e6:.2f} MHz", file=sys.stderr)
        return hz

    def trim(self, temp):
        """The start-up search, then the verifying count at the code found.

        A code the search has already counted is not run again, since its count would repeat.
        """
        counts = {}

        def too_slow(code):
            counts[code] = self.free_hz(code, temp)
            return counts[code] < TARGET_DIV_HZ

        code, _ = search_trim(too_slow)
        if code not in counts:
            counts[code] = self.free_hz(code, temp)
        return code, counts[code]

    def fin_divides(self, ghz, code, boost, temp):
        period = 1e-9 / ghz
        stop = (FIN_SETTLE_CYCLES + 2 * FIN_CHECK_PERIODS + 3) * period
        rises, _ = self.simulate(code, boost, ghz, temp, False, stop, period / STEPS_PER_CYCLE,
                                 f"{ghz * 1000:.0f}mhz_fin")
        good = divides(rises, period, FIN_SETTLE_CYCLES * period, 2, FIN_CHECK_PERIODS)
        print(f"{ghz:.4f} GHz trim {code} {'boost ' if boost else ''}at {temp:g} C: "
              f"fin {'divides' if good else 'fails'}", file=sys.stderr)
        return good

    def div_divides(self, ghz, code, temp):
        period = 1e-9 / ghz
        ratio = 2 * MODULUS
        stop = (DIV_SETTLE_PERIODS + DIV_CHECK_PERIODS + 1.5) * ratio * period
        rises, found = self.simulate(code, False, ghz, temp, True, stop, period / STEPS_PER_CYCLE,
                                     f"{ghz * 1000:.0f}mhz_div")
        good = divides(rises, period, DIV_SETTLE_PERIODS * ratio * period, ratio, DIV_CHECK_PERIODS)
        if ghz == CENTRE_GHZ:
            self.currents[temp] = (-found["core_a"], -found["bias_a"])
        print(f"{ghz:.4f} GHz trim {code} at {temp:g} C: div {'divides' if good else 'fails'}",
              file=sys.stderr)
        return good

    def lock_range(self, code, boost, temp, span):
        def test(ghz):
            return self.fin_divides(ghz, code, boost, temp)

        if not test(CENTRE_GHZ):
            raise edges.WaveformError(f"trim {code} at {temp:g} C does not divide at {CENTRE_GHZ} GHz")
        return edge_search(test, CENTRE_GHZ, span[0]), edge_search(test, CENTRE_GHZ, span[1])

    def confirmed_range(self, code, temp, span):
        """The lock range, with its centre and edges run again through the whole MMD."""
        low, high = self.lock_range(code, False, temp, span)

        def test(ghz):
            return self.div_divides(ghz, code, temp)

        if not test(CENTRE_GHZ):
            raise edges.WaveformError(f"trim {code} at {temp:g} C: the MMD output fails at {CENTRE_GHZ} GHz")
        return confirm_edge(test, low, CENTRE_GHZ), confirm_edge(test, high, CENTRE_GHZ)


def main():
    corner = spice.Corner.from_environment()
    bench = Bench(corner)
    temp = corner.temp

    code, free_hz = bench.trim(temp)
    low, high = bench.confirmed_range(code, temp, LOCK_SPAN_GHZ)
    boost_low, boost_high = bench.lock_range(code, True, temp, BOOST_SPAN_GHZ)

    # drift: the code found at 27 C, run at both temperature ends
    drift_code = code if temp == TRIM_TEMP else bench.trim(TRIM_TEMP)[0]
    ends = []
    for end in DRIFT_TEMPS:
        if end == temp and drift_code == code:
            ends.append((low, high))
        else:
            ends.append(bench.lock_range(drift_code, False, end, LOCK_SPAN_GHZ))
    drift_low, drift_high = worst_range(ends)

    core_a, bias_a = bench.currents[temp]
    print(f"lock_low_ghz = {low:.4f}")
    print(f"lock_high_ghz = {high:.4f}")
    print(f"drift_low_ghz = {drift_low:.4f}")
    print(f"drift_high_ghz = {drift_high:.4f}")
    print(f"trim_code = {code}")
    print(f"drift_trim_code = {drift_code}")
    print(f"free_ghz = {free_hz * MODULUS / 1e9:.4f}")
    print(f"boost_low_ghz = {boost_low:.4f}")
    print(f"boost_high_ghz = {boost_high:.4f}")
    print(f"core_ua = {core_a * 1e6:.1f}")
    print(f"bias_ua = {bias_a * 1e6:.1f}")
    print(f"{bench.runs} simulations", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (spice.SimulationError, edges.WaveformError) as fault:
        raise SystemExit(str(fault))
