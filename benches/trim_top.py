#!/usr/bin/env python3
"""Trim search on the top netlist with the VCO stopped, against the ilfd bench's own choice, and the converters' enables."""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import ilfd  # noqa: E402
import kit  # noqa: E402
import session  # noqa: E402
import spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARENTS = [ROOT / "circuits" / name for name in ("vco.spice", "mmd.spice", "hazel_pll.spice")]
KIT_CELLS = ["sky130_fd_sc_hd__clkinv_16", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1",
             "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__o21bai_1",
             "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_4",
             "sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__buf_1"] + kit.MONITOR_CELLS

# TRIM COUNT
# The logic restarts the MMD on the ref_clk edge that opens its window, so the window starts on a
# div_clk edge and reads floor(f_div x 64 reference periods). A code is kept while that count is
# below 64, that is while div_clk runs slower than 50 MHz (the divide-by-2 below 0.5 GHz).
# Each trial here times a short run of div_clk edges and takes the count from that rate.
REFERENCE_HZ = 50e6
TARGET_COUNT = 64
TOLERANCE = (ilfd.ACCEPT_BELOW, ilfd.ACCEPT_ABOVE)  # verifying count under and over the target, as trim_search.sv
MODULUS = 10
BITS = ilfd.TRIM_BITS

# RUN
# One transient runs the whole search, as the chip does: the divider and scl_to_cmos are enabled
# after 2 ns and the MMD 16 reference cycles later, as seq.sv orders them, and the trim code is
# changed while the divider runs. Each window times RATE_EDGES div_clk edges after CODE_SETTLE,
# and the run then goes on to the next code. After the verifying window mmd_run falls, the
# divider and scl_to_cmos follow three reference cycles later, and mmd_in must park.
ENABLE_AT = 22e-9             # after a quiet 22 ns with only bias_en high, for the standby current
QUIET = (12e-9, 20e-9)        # the standby current is averaged here, after the .ic on the MMD has let go
START_DELAY = 320e-9          # 16 reference cycles from the divider's enables to mmd_run
STOP_DELAY = 60e-9            # three reference cycles from mmd_run to the divider's enables
START_SETTLE = 360e-9         # the divider starts 25 ns (tt) to 160 ns (ss) after its enable
CODE_SETTLE = 160e-9          # the logic's count window waits eight reference cycles after a code change
RATE_EDGES = 2                # one div_clk period, ten fin cycles
STEP = 40e-12                 # 50 steps a cycle of the divide-by-2 at 0.5 GHz
FIRST_PERIOD = 21e-9          # div_clk period expected before the first window
PERIOD_MARGIN = 1.1
MAX_ADVANCES = 12             # advances of one window before it is taken as a stopped divider
PARK_TIME = 10e-9             # after the divider's enables fall
END = 2e-6                    # the transient's nominal end, never reached
MIN_PULSE = 0.35e-9           # high time of 1.405 GHz, the fastest input the MMD divides at ss
FULL_SWING = 0.8              # of vdd, every pulse on mmd_in must pass it, and fall under 1 - FULL_SWING
SENSE = 1 / 3                 # of vdd from a rail, well short of the cells' switching point

WAVES = ["v(div_clk)", "v(xpll.mmd_in)", "v(xpll.xmmd.fin_gated)", "i(vdda)", "i(vddd)"]

# CODES
BAND = 16
ISEL = (0, 1)


# MEASUREMENT

def logic_count(div_hz):
    """The count trim_search reads from a window that opens on a div_clk edge."""
    return ilfd.count_from_rate(div_hz * MODULUS)


def div_rate(rises, start, count=RATE_EDGES):
    """Mean div_clk rate over the first COUNT rising edges after START."""
    inside = numpy.asarray([t for t in rises if t >= start], dtype=float)
    if count < 2 or inside.size < count:
        raise edges.WaveformError(f"{inside.size} div_clk edges after {start:.3e} s, {count} needed")
    inside = inside[:count]
    periods = numpy.diff(inside)
    if numpy.any(periods <= 0) or periods.max() > 1.5 * periods.min():
        raise edges.WaveformError("div_clk periods disagree: the MMD slipped or the divider stopped")
    return (count - 1) / (inside[-1] - inside[0])


def search(count_at, target=TARGET_COUNT):
    """Binary search of trim from the MSB as trim_search.sv runs it, then the verifying count.

    COUNT_AT(code) is the logic's count at that code. Returns the code, the verifying count, the
    ok flag and the (code, count) trials in order.
    """
    return ilfd.search_trim(count_at, BITS, target)


def trim_step(rates):
    """Free-rate change per trim code, from a straight-line fit over the {code: hz} RATES."""
    codes = sorted(rates)
    if len(codes) < 2:
        raise edges.WaveformError("a trim step needs rates at two codes")
    slope = numpy.polyfit(codes, [rates[code] for code in codes], 1)[0]
    if slope <= 0:
        raise edges.WaveformError(f"free rate falls with the trim code ({slope:.3e} Hz a code)")
    return slope


def pulses(time, value, vdd, start, stop):
    """Widths of the high and low intervals between mid-rail crossings inside START..STOP.

    The intervals before the first and after the last crossing are left out.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise edges.WaveformError("no samples in the pulse window")
    time, value = time[inside], value[inside]
    marks = sorted([(t, 1) for t in edges.crossings(time, value, vdd / 2)]
                   + [(t, 0) for t in edges.crossings(time, value, vdd / 2, rising=False)])
    highs = numpy.array([b[0] - a[0] for a, b in zip(marks, marks[1:]) if a[1] == 1])
    lows = numpy.array([b[0] - a[0] for a, b in zip(marks, marks[1:]) if a[1] == 0])
    return highs, lows


def partial_excursions(value, vdd):
    """Excursions that pass SENSE of the swing from one rail band and fall back into it short of
    FULL_SWING on the other side. Also returns the deepest such excursion from either rail, in V."""
    rest, reach = (1 - FULL_SWING) * vdd, FULL_SWING * vdd
    count = 0
    deepest = 0.0
    side = None
    away = False
    extreme = 0.0
    for sample in value:
        if sample <= rest or sample >= reach:
            here = "low" if sample <= rest else "high"
            if side == here and away:
                depth = extreme if here == "low" else vdd - extreme
                count += depth > SENSE * vdd
                deepest = max(deepest, depth)
            side = here
            away = False
            extreme = sample
        elif side is not None:
            away = True
            extreme = max(extreme, sample) if side == "low" else min(extreme, sample)
    return int(count), deepest


def runts(time, value, vdd, start, stop, min_pulse=MIN_PULSE):
    """Pulses on mmd_in that a 2/3 cell may take as a clock edge, but that are not whole ones.

    A runt is a high or low interval narrower than MIN_PULSE, or an excursion past SENSE of vdd
    that turns back before it passes FULL_SWING. Also returns the deepest excursion that turned
    back, counted or not.
    """
    highs, lows = pulses(time, value, vdd, start, stop)
    narrow = int(numpy.count_nonzero(highs < min_pulse) + numpy.count_nonzero(lows < min_pulse))
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    partial, deepest = partial_excursions(value[inside], vdd)
    return narrow + partial, deepest


def quiet_current(time, current, window=QUIET):
    """Mean of CURRENT over WINDOW, by the trapezoid rule on the solver's own points."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    inside = (time >= window[0]) & (time <= window[1])
    if numpy.count_nonzero(inside) < 2:
        raise edges.WaveformError("no samples in the quiet window")
    return float(numpy.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def divider_start(time, fin, vdd):
    """Time from the divider's enables to the first rising edge on mmd_in."""
    rises = edges.crossings(time, fin, vdd / 2)
    rises = rises[rises > ENABLE_AT]
    if rises.size == 0:
        raise edges.WaveformError("mmd_in never rose after the enables")
    return float(rises[0] - ENABLE_AT)


# DECK

def bits(name, code, width, vdd):
    return "\n".join(f"V{name}{bit} {name}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(width))


def top_deck(corner):
    """hazel_pll in the trim state: VCO stopped, bias, divider and scl_to_cmos on, MMD at M = 10."""
    vdd = corner.vdd
    enable = enable_wave(vdd, ENABLE_AT, END)
    run = enable_wave(vdd, ENABLE_AT + START_DELAY, END)
    mmd_state = ".ic " + " ".join(f"v(xpll.xmmd.xcell{cell}.qb)=0 v(xpll.xmmd.xcell{cell}.eb)={vdd}"
                                  for cell in range(3))
    return f"""
* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vlogic vlogic 0 {vdd}

* CONTROLS
* The fall of the three enables is moved by alter once the search is done.
Vref ref_clk 0 0
Vbias_en bias_en 0 {vdd}
Vvco_en vco_en 0 0
Vilfd_en ilfd_en 0 pwl({enable})
Vscl_en scl_en 0 pwl({enable})
Vout_en out_en 0 0
Vmmd_run mmd_run 0 pwl({run})
Vpfd_rst pfd_rst 0 {vdd}
Vcp_en cp_en 0 0
Vpreset preset 0 {vdd}
Visel0 isel0 0 {vdd if ISEL[0] else 0}
Visel1 isel1 0 {vdd if ISEL[1] else 0}
Vboost boost 0 0
{bits("band", BAND, 5, vdd)}
{bits("trim", 1 << (BITS - 1), BITS, vdd)}
{bits("p_next", MODULUS - 8, 3, vdd)}

xpll ref_clk bias_en vco_en ilfd_en scl_en out_en pfd_rst cp_en preset isel0 isel1 band0 band1 band2 band3 band4
+ {' '.join(f'trim{bit}' for bit in range(BITS))} boost p_next0 p_next1 p_next2 mmd_run clk_out div_clk up_mon dn_mon vctl vdda vddd 0 hazel_pll
Cserializer clk_out 0 150f

* LOCK DETECTOR
{kit.monitor_load("up_mon", "vlogic")}
{kit.monitor_load("dn_mon", "vlogic")}

{mmd_state}

* Without a shunt on every node the MMD's dynamic nodes keep the operating point from settling.
.option rshunt=1e10
.option klu

* KIT CELLS
{kit.subcircuits(KIT_CELLS)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
.endc
"""


def enable_wave(vdd, rise, fall):
    ramp = 100e-12
    return f"0 0 {rise:.4e} 0 {rise + ramp:.4e} {vdd} {fall:.6e} {vdd} {fall + ramp:.6e} 0"


def converter_deck(corner):
    """Both converters with their enables low, then high, inputs held at vdd as the stopped blocks leave them."""
    vdd = corner.vdd
    return f"""
Vscl_supply scl_supply 0 {vdd}
Vout_supply out_supply 0 {vdd}
Ven en 0 0
Vin in 0 {vdd}
Xscl in in en scl_out scl_supply 0 scl_to_cmos
Xout in in en out_out out_supply 0 diff_to_cmos
Cscl scl_out 0 5f
Cout out_out 0 10f

.control
set num_threads=1
op
let scl_off_a = -i(vscl_supply)
let out_off_a = -i(vout_supply)
let scl_off_v = v(scl_out)
let out_off_v = v(out_out)
print scl_off_a out_off_a scl_off_v out_off_v
alter ven = {vdd}
op
let scl_on_a = -i(vscl_supply)
let out_on_a = -i(vout_supply)
print scl_on_a out_on_a
.endc
"""


# RUNS

class Top:
    """The search as one transient in an ngspice session, paused at the end of each window."""

    def __init__(self, corner):
        self.corner = corner
        self.session = session.Session(corner, "trim_top", top_deck(corner), includes=PARENTS)
        self.standby = None
        self.now = 0.0
        self.code = 1 << (BITS - 1)
        self.rates = {}
        self.period = FIRST_PERIOD
        self.waves = None

    def close(self):
        self.session.close()

    def advance(self, to):
        """Run on to TO and read mmd_in and div_clk so far."""
        lines = ["delete all", f"stop when time > {to:.6e}"]
        if self.now == 0:
            lines.append(f"tran {STEP:.4e} {END:.4e} 0 {STEP:.4e}")
        else:
            lines.append("resume")
        lines.append("wrdata trim_top_wave.dat " + " ".join(WAVES))
        self.session.command(lines)
        self.waves = edges.read_wrdata(self.corner.workdir / "trim_top_wave.dat", WAVES)
        self.now = float(self.waves["time"][-1])
        if self.now < to:
            raise spice.SimulationError(f"the run stopped at {self.now:.4e} s, short of {to:.4e} s")

    def standby_current(self):
        """Supply current with only bias_en high, averaged over QUIET before the enables rise.

        An operating point of its own is no use here: without the .ic the MMD's latches leave
        ngspice stepping gmin for minutes at ss, and the transient's first point still carries
        the .ic's current.
        """
        return quiet_current(self.waves["time"], -(self.waves["i(vdda)"] + self.waves["i(vddd)"]))

    def div_edges(self, start):
        rises = edges.crossings(self.waves["time"], self.waves["v(div_clk)"], edges.level(self.corner.vdd))
        return rises[rises >= start]

    def count(self, code):
        """The logic's count at CODE, from a window opened CODE_SETTLE after the code is set."""
        vdd = self.corner.vdd
        if code != self.code or self.now == 0:
            self.session.command([f"alter vtrim{bit} = {vdd if code >> bit & 1 else 0}" for bit in range(BITS)])
            self.code = code
        settle = START_SETTLE + ENABLE_AT if self.now == 0 else CODE_SETTLE
        start = self.now + settle
        target = start + PERIOD_MARGIN * self.period
        for _ in range(MAX_ADVANCES):
            self.advance(target)
            found = self.div_edges(start)
            if found.size >= RATE_EDGES:
                break
            last = found[-1] if found.size else start
            target = max(last + PERIOD_MARGIN * self.period, self.now + 0.2 * self.period)
        rate = div_rate(self.div_edges(start), start)
        self.rates[code] = rate
        self.period = max(self.period, 1 / rate)
        print(f"trim {code:2d}: div_clk {rate / 1e6:.3f} MHz, count {logic_count(rate)}, "
              f"window from {start * 1e9:.1f} ns", file=sys.stderr)
        return logic_count(rate)

    def park(self):
        """Stop the MMD, then the divider and scl_to_cmos, and return mmd_in's highest level with
        them off, the runt count and deepest turned-back excursion (of mmd_in while mmd_run is
        high or the MMD may still finish its cycle, and of the MMD's gated clock over the whole
        run), and the mmd_in edges."""
        vdd = self.corner.vdd
        fall = self.now + 0.5e-9
        stopped = fall + STOP_DELAY
        commands = [f"alter @vmmd_run[pwl] = [ {enable_wave(vdd, ENABLE_AT + START_DELAY, fall)} ]"]
        commands += [f"alter @v{name}[pwl] = [ {enable_wave(vdd, ENABLE_AT, stopped)} ]" for name in ("ilfd_en", "scl_en")]
        self.session.command(commands)
        self.advance(stopped + PARK_TIME)
        time, fin = self.waves["time"], self.waves["v(xpll.mmd_in)"]
        before = fin[time < ENABLE_AT]
        after = fin[time > stopped + PARK_TIME / 2]
        if before.size == 0 or after.size == 0:
            raise edges.WaveformError("no samples with the enables low")
        running = runts(time, fin, vdd, ENABLE_AT + START_DELAY, stopped)
        gated = runts(time, self.waves["v(xpll.xmmd.fin_gated)"], vdd, 0, self.now)
        count, deepest = running[0] + gated[0], max(running[1], gated[1])
        self.standby = self.standby_current()
        return max(before.max(), after.max()), count, deepest, edges.crossings(time, fin, vdd / 2).size


def main():
    corner = spice.Corner.from_environment()

    converters = spice.run(corner, "trim_top_converters", converter_deck(corner))
    missing = [key for key in ("scl_off_a", "out_off_a", "scl_off_v", "out_off_v", "scl_on_a", "out_on_a")
               if key not in converters]
    if missing:
        raise spice.SimulationError("converter operating point: no " + " ".join(missing))

    reference = ilfd.Bench(corner)
    try:
        ilfd_code, ilfd_hz = reference.trim(corner.temp)
    finally:
        reference.close()
    print(f"ilfd bench's trim search done, cpu {spice.cpu_seconds():.0f} s", file=sys.stderr)

    top = Top(corner)
    try:
        code, count, ok, trials = search(top.count)
        parked, runt_count, deepest, fin_edges = top.park()
        start = divider_start(top.waves["time"], top.waves["v(xpll.mmd_in)"], top.corner.vdd)
    finally:
        top.close()

    fin_rates = {trial: MODULUS * top.rates[trial] for trial in top.rates}
    step = trim_step(fin_rates)
    gap = abs(fin_rates[code] - ilfd_hz) / step

    print("trials: " + ", ".join(f"{trial} ({trial_count})" for trial, trial_count in trials), file=sys.stderr)
    print(f"trim_code = {code}")
    print(f"trim_count = {count}")
    print(f"trim_ok = {int(ok)}")
    print(f"free_ghz = {fin_rates[code] / 1e9:.4f}")
    print(f"ilfd_trim_code = {ilfd_code}")
    print(f"ilfd_free_ghz = {ilfd_hz / 1e9:.4f}")
    print(f"step_mhz = {step / 1e6:.2f}")
    print(f"rate_gap_steps = {gap:.3f}")
    print(f"code_gap = {abs(code - ilfd_code)}")
    print(f"scl_off_ua = {converters['scl_off_a'] * 1e6:.4f}")
    print(f"out_off_ua = {converters['out_off_a'] * 1e6:.4f}")
    print(f"scl_off_v = {converters['scl_off_v']:.4f}")
    print(f"out_off_v = {converters['out_off_v']:.4f}")
    print(f"scl_idle_ua = {converters['scl_on_a'] * 1e6:.1f}")
    print(f"out_idle_ua = {converters['out_on_a'] * 1e6:.1f}")
    print(f"parked_v = {parked:.4f}")
    print(f"runt_pulses = {runt_count}")
    print(f"turned_back_v = {deepest:.3f}")
    print(f"enable_edges = {fin_edges}")
    print(f"divider_start_ns = {start * 1e9:.1f}")
    print(f"standby_ua = {top.standby * 1e6:.2f}")


if __name__ == "__main__":
    spice.bench_main("trim_top bench", main, (edges.WaveformError, kit.KitError))
