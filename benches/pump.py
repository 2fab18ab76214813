#!/usr/bin/env python3
"""Reference spur and up/down mismatch of the detector, pump and filter, with the real bias."""

import itertools
import math
import pathlib
import resource
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import kit  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

FREF = 50e6
PERIOD = 1 / FREF
FIRST_EDGE = 5e-9
CLOCK_EDGE = 60e-12
RST_RELEASE = 1e-9  # while ref_clk is low, as the start-up logic releases it
MARGIN = 0.45  # working range of vctl is MARGIN to vdd - MARGIN
ISEL_DEFAULT = (0, 1)  # (isel0, isel1): 50 uA
SETTINGS = ((0, 0), (1, 0), (0, 1), (1, 1))
KVCO_STEP = 0.02  # V either side of vmid
BAND_SPAN = (1.6, 0.35)  # GHz, fastest and slowest a band-search run is sized for

FILTER_CELL = "loop_filter"
FILTER_NODES = ("zero", "vctl")  # C1 and C2 are every capacitor on these nets of the filter
CAP_FREQUENCY = 1e6

SEARCH_PAIR = (0.0, 10e-12)  # skews of the two opening runs, one reference edge each
OPENING_START = 2e-9  # after the reset release
LOCK_RUNS = 3  # long runs allowed before the search gives up
SKEW_TOLERANCE = 1e-12
MAX_OFFSET = 200e-12
RIPPLE_CYCLES = 3  # reference edges in a long run
DFT_CYCLES = 1  # last cycles taken into the DFT
POINTS_PER_CYCLE = 512
MAX_STEP = 500e-12
RUN_TAIL = 100e-12  # keeps the last window inside the run
CHARGE_TOLERANCE = 1e-19  # C, ngspice chgtol


class BenchError(RuntimeError):
    pass


# MEASUREMENTS

def subcircuit_lines(text, name):
    """Element lines of subcircuit NAME in netlist TEXT, with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError("netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    body = None
    for line in joined:
        fields = line.split()
        if body is None:
            if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
                body = []
        elif fields[0].lower() == ".ends":
            return body
        else:
            body.append(line)
    raise BenchError(f"netlist holds no whole subcircuit {name}")


def capacitors_on(lines, net):
    """Fields of every capacitor among element LINES with a terminal on NET.

    A capacitor is a C element or an instance of a kit capacitor (sky130_fd_pr__cap_*), each with
    two terminals.
    """
    found = []
    for line in lines:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "c":
            terminals = fields[1:3] if len(fields) > 3 else fields[1:-1]
        elif kind == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            if not positional[-1].lower().startswith("sky130_fd_pr__cap_"):
                continue
            terminals = positional[:-1]
        else:
            continue
        if len(terminals) != 2:
            raise BenchError(f"capacitor line {line!r} does not have two terminals")
        if net in terminals:
            found.append(fields)
    if not found:
        raise BenchError(f"no capacitor on {net}")
    return found


def probe_copies(capacitors, net, probe):
    """CAPACITORS copied with NET on PROBE and their other terminal on ground."""
    copies = []
    for fields in capacitors:
        copy = [f"{fields[0]}_{probe}"]
        for field in fields[1:3]:
            copy.append(probe if field == net else "0")
        copies.append(" ".join(copy + fields[3:]))
    return copies


def filter_capacitors(corner):
    """C1 and C2 of the filter in the corner's netlist, in farads, at the corner.

    Each capacitor is copied out of the netlist onto a probe source of its own. A copy draws its own
    mismatch, which for capacitors of this area is under 0.1% of their value.
    """
    lines = subcircuit_lines(corner.netlist.read_text(errors="replace"), FILTER_CELL)
    body = []
    for index, net in enumerate(FILTER_NODES, start=1):
        body.append(f"Vc{index} c{index}_probe 0 dc {corner.vdd / 2} ac 1")
        body += probe_copies(capacitors_on(lines, net), net, f"c{index}_probe")
    body += [".control", "set num_threads=1", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}"]
    for index in (1, 2):
        body += [f"let c{index}_farad = abs(imag(i(vc{index}))) / (2 * pi * {CAP_FREQUENCY:g})",
                 f'echo "c{index}_farad = $&c{index}_farad"']
    body.append(".endc")
    figures = spice.run(corner, "pump_filter_caps", "\n".join(body) + "\n")
    return tuple(capacitance(figures, f"c{index}_farad") for index in (1, 2))


def capacitance(figures, name):
    value = figures.get(name)
    if value is None or not math.isfinite(value) or not 1e-15 < value < 1e-9:
        raise BenchError(f"capacitor figure {name} is {value}")
    return value


def filter_charge(time, vctl, zero, start, stop, capacitors):
    """Charge into the filter between START and STOP, from its two capacitor voltages, in coulombs.

    CAPACITORS is (C1, C2) in farads, C1 on the R1-C1 node and C2 on vctl.

    The integral of the pump current would follow the time step; the capacitor voltages do not.
    """
    time, vctl, zero = (numpy.asarray(array, dtype=float) for array in (time, vctl, zero))
    if time.size < 2 or not time.shape == vctl.shape == zero.shape:
        raise BenchError("waveform is empty or ragged")
    if not (numpy.all(numpy.isfinite(vctl)) and numpy.all(numpy.isfinite(zero))):
        raise BenchError("waveform holds values that are not numbers")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"waveform {time[0]:.3e} to {time[-1]:.3e} s does not cover {start:.3e} to {stop:.3e} s")
    zero_step = numpy.interp(stop, time, zero) - numpy.interp(start, time, zero)
    vctl_step = numpy.interp(stop, time, vctl) - numpy.interp(start, time, vctl)
    c1, c2 = capacitors
    return float(c1 * zero_step + c2 * vctl_step)


def balance_skew(pair, pair_charges, charge_at, runs=LOCK_RUNS, tolerance=SKEW_TOLERANCE, limit=MAX_OFFSET):
    """Skew of zero net charge, by Newton steps on the slope between the two skews of PAIR.

    PAIR_CHARGES are the charges per cycle at PAIR. CHARGE_AT(skew) returns the charge per cycle at
    a skew and anything the caller wants back from that run. Returns the skew and what CHARGE_AT
    returned with the last charge.
    """
    charges = [float(charge) for charge in pair_charges]
    if not all(math.isfinite(charge) for charge in charges):
        raise BenchError("opening charge is not a number")
    # the divider lagging further always takes charge out of the filter
    slope = (charges[1] - charges[0]) / (pair[1] - pair[0])
    if not slope < 0:
        raise BenchError(f"charge does not fall with skew between {pair[0] * 1e12:.1f} and {pair[1] * 1e12:.1f} ps")
    nearer = min((0, 1), key=lambda index: abs(charges[index]))
    skew = pair[nearer] - charges[nearer] / slope
    for _ in range(runs):
        if abs(skew) > limit:
            raise BenchError(f"no balance point within {limit * 1e12:.0f} ps (next try {skew * 1e12:.0f} ps)")
        charge, kept = charge_at(skew)
        if not math.isfinite(charge):
            raise BenchError("charge is not a number")
        following = skew - charge / slope
        if abs(following - skew) < tolerance:
            return following, kept
        skew = following
    raise BenchError(f"balance skew not settled after {runs} runs")


def periodic_part(time, value, start, period, cycles, points=POINTS_PER_CYCLE):
    """VALUE resampled over CYCLES whole periods from START, with the straight drift between the ends removed."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise BenchError("waveform is empty or ragged")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"waveform {time[0]:.3e} to {time[-1]:.3e} s does not cover {start:.3e} to {stop:.3e} s")
    grid = start + numpy.arange(cycles * points + 1) * (period / points)
    sampled = numpy.interp(grid, time, value)
    drift = (sampled[-1] - sampled[0]) * (grid - start) / (stop - start)
    return (sampled - drift)[:-1]


def harmonic_amplitude(samples, cycles, harmonic=1):
    """Peak amplitude of the HARMONIC-th multiple of the base frequency in SAMPLES covering CYCLES periods."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.size < 4 * cycles * harmonic:
        raise BenchError("too few samples for the harmonic")
    if not numpy.all(numpy.isfinite(samples)):
        raise BenchError("samples that are not numbers")
    bin_index = cycles * harmonic
    phase = numpy.exp(-2j * math.pi * bin_index * numpy.arange(samples.size) / samples.size)
    return float(2 * abs(numpy.sum(samples * phase)) / samples.size)


def spur_dbc(kvco, amplitude, fref):
    """Reference spur of narrow-band FM: a tone of AMPLITUDE volts at FREF on a gain of KVCO Hz/V."""
    if amplitude <= 0 or fref <= 0 or kvco == 0:
        raise BenchError("spur needs a ripple, a reference and a gain")
    return 20 * math.log10(abs(kvco) * amplitude / (2 * fref))


def mismatch_pct(vctl, sink, source, low, high):
    """Largest |source - sink| over their mean, in percent, for vctl in [LOW, HIGH]."""
    vctl, sink, source = (numpy.asarray(array, dtype=float) for array in (vctl, sink, source))
    if not (vctl.shape == sink.shape == source.shape) or vctl.size == 0:
        raise BenchError("currents and vctl differ in length")
    inside = (vctl >= low - 1e-9) & (vctl <= high + 1e-9)
    if not numpy.any(inside):
        raise BenchError("no point inside the working range")
    sink, source = numpy.abs(sink[inside]), numpy.abs(source[inside])
    mean = (sink + source) / 2
    if numpy.any(mean <= 0):
        raise BenchError("pump current is zero")
    return float(numpy.max(numpy.abs(source - sink) / mean) * 100)


def ramp_samples(time, vctl, current, start, stop, points):
    """CURRENT against VCTL at POINTS, from the ramp between START and STOP.

    Each sample is the mean of two neighbouring time points, which takes out the point-to-point
    ringing of trapezoidal integration on a node forced by a source.
    """
    time, vctl, current = (numpy.asarray(array, dtype=float) for array in (time, vctl, current))
    inside = (time > start) & (time < stop)
    if numpy.count_nonzero(inside) < 20:
        raise BenchError("ramp holds too few points")
    vctl = (vctl[inside][1:] + vctl[inside][:-1]) / 2
    current = (current[inside][1:] + current[inside][:-1]) / 2
    order = numpy.argsort(vctl)
    vctl, current = vctl[order], current[order]
    if points.min() < vctl[0] or points.max() > vctl[-1]:
        raise BenchError("ramp does not cover the working range")
    return numpy.interp(points, vctl, current)


# DECKS

def clock_wave(vdd, at):
    """PULSE arguments of a reference-rate clock whose rising edge is centred on AT."""
    values = (0, vdd, at - CLOCK_EDGE / 2, CLOCK_EDGE, CLOCK_EDGE, PERIOD / 2 - CLOCK_EDGE, PERIOD)
    return " ".join(f"{value:.12g}" for value in values)


def circuit(vdd, skew, pump_nodes="up upb dn dnb", vctl_pump="vctl", isel=ISEL_DEFAULT, clocks=True):
    """Bias, detector, pump and filter, listed in the same order in every deck of the bench."""
    isel0, isel1 = (vdd if bit else 0 for bit in isel)
    ref_wave = f"pulse({clock_wave(vdd, FIRST_EDGE)})" if clocks else "0"
    div_wave = f"pulse({clock_wave(vdd, FIRST_EDGE + skew)})" if clocks else "0"
    edge = CLOCK_EDGE
    return f"""
Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Vsel0 isel0 0 {isel0}
Vsel1 isel1 0 {isel1}
Vpreset preset 0 0
Vlogic vlogic 0 {vdd}

* BLOCKS
xbias en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias
xpfd ref_clk div_clk rst up upb dn dnb up_mon dn_mon vdda 0 pfd
xpump {pump_nodes} en isel0 isel1 iref_cp {vctl_pump} vdda 0 charge_pump
xfilter vctl preset vmid vdda 0 loop_filter

* LOADS OF THE OTHER BIAS OUTPUTS
Xvco_load iref_vco iref_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xilfd_load iref_ilfd iref_ilfd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CLOCK DRIVERS
Vref_src ref_src 0 {ref_wave}
Vdiv_src div_src 0 {div_wave}
Xref_buf ref_src 0 0 vdda vdda ref_clk sky130_fd_sc_hd__buf_4
Xdiv_buf div_src 0 0 vdda vdda div_clk sky130_fd_sc_hd__buf_4
Vrst rst 0 pwl(0 {vdd} {RST_RELEASE} {vdd} {RST_RELEASE + edge} 0)

* WIRES BETWEEN BLOCKS
Cw_vctl vctl 0 8f
Cw_ref ref_clk 0 12f
Cw_div div_clk 0 12f
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f

* LOCK DETECTOR
{kit.monitor_load("up_mon", "vlogic")}
{kit.monitor_load("dn_mon", "vlogic")}
"""


def locked_runs(corner, name, skews, cycles):
    """One transient of CYCLES reference cycles for each ref-to-div skew in SKEWS, all in one deck.

    Returns the time, vctl and R1-C1 node of each run.
    """
    stop = FIRST_EDGE + (cycles - 0.5) * PERIOD + RUN_TAIL
    mid = corner.vdd / 2
    # chgtol comes down from its 10 fC default so that the step follows the switching edges. At the
    # default the step stays at its maximum through them, and the balance skew and the ripple
    # moved with the place of the edges on that grid.
    lines = [f".ic v(vctl)={mid} v(xfilter.zero)={mid}", ".control", "set num_threads=1", "set numdgt=10",
             "set wr_singlescale", "set wr_vecnames", f"option chgtol={CHARGE_TOLERANCE}"]
    for index, skew in enumerate(skews):
        lines += [f"alter @vdiv_src[pulse] = [ {clock_wave(corner.vdd, FIRST_EDGE + skew)} ]",
                  f"tran 10p {stop} 0 {MAX_STEP}",
                  f"wrdata {name}_{index}.txt v(vctl) v(xfilter.zero)",
                  "destroy all"]
    lines.append(".endc")
    spice.run(corner, name, circuit(corner.vdd, skews[0]) + "\n".join(lines) + "\n", kit=True)
    return [edges.read_wrdata(corner.workdir / f"{name}_{index}.txt", ["v(vctl)", "v(xfilter.zero)"])
            for index in range(len(skews))]


def cycle_charge(waves, cycles, capacitors):
    """Net charge per reference cycle in a run of CYCLES reference edges.

    A run of one edge is taken from after the reset release to mid-cycle. A longer run leaves its
    first cycle out and is taken from mid-cycle to mid-cycle.
    """
    if cycles < 1:
        raise BenchError("a run needs at least one reference edge")
    start = FIRST_EDGE + 0.5 * PERIOD if cycles > 1 else OPENING_START
    stop = FIRST_EDGE + (cycles - 0.5) * PERIOD
    charge = filter_charge(waves["time"], waves["v(vctl)"], waves["v(xfilter.zero)"], start, stop, capacitors)
    return charge / max(cycles - 1, 1)


def locked_skew(corner, capacitors):
    """Ref-to-div skew at which the net charge per reference cycle is zero, and the long run there."""
    opening = locked_runs(corner, "pump_search", SEARCH_PAIR, 1)
    attempts = itertools.count()

    def long_run(skew):
        waves = locked_runs(corner, f"pump_lock{next(attempts)}", [skew], RIPPLE_CYCLES)[0]
        return cycle_charge(waves, RIPPLE_CYCLES, capacitors), waves

    return balance_skew(SEARCH_PAIR, [cycle_charge(waves, 1, capacitors) for waves in opening], long_run)


def ripple_amplitude(waves):
    """Fundamental and peak-to-peak of the vctl ripple over the last cycles of a long run."""
    start = FIRST_EDGE + (RIPPLE_CYCLES - DFT_CYCLES - 0.5) * PERIOD
    samples = periodic_part(waves["time"], waves["v(vctl)"], start, PERIOD, DFT_CYCLES)
    return harmonic_amplitude(samples, DFT_CYCLES), float(numpy.ptp(samples))


def pump_mismatch(corner):
    """Largest up/down mismatch over the working range, over every current setting.

    vctl is forced by a slow ramp in a transient, up with the pump sinking and back down with it
    sourcing, so the pump's own capacitance adds equal and opposite currents that cancel in the
    difference. A .dc sweep would do, but the bias needs gmin stepping at every point in the
    project's compatibility mode and takes a minute a sweep.
    """
    vdd = corner.vdd
    low, high = MARGIN, vdd - MARGIN
    # the ramps overrun the working range so that their turning points stay outside it
    ramp_low, ramp_high = low - 0.05, high + 0.05
    ramp = 2e-6
    turn = 500e-9  # lets the idle branch recover from the other state
    edge = 1e-9
    up_end = turn + ramp
    down_start = up_end + turn
    down_end = down_start + ramp
    # sink (up high) while vctl rises, source (dn high) while it falls
    sink_on = f"pwl(0 {vdd} {up_end} {vdd} {up_end + edge} 0)"
    sink_off = f"pwl(0 0 {up_end} 0 {up_end + edge} {vdd})"
    body = circuit(vdd, 0.0, pump_nodes="pup pupb pdn pdnb", vctl_pump="vforced", isel=SETTINGS[0], clocks=False)
    body += f"""
Vup_dc pup 0 {sink_on}
Vupb_dc pupb 0 {sink_off}
Vdn_dc pdn 0 {sink_off}
Vdnb_dc pdnb 0 {sink_on}
Vforce vforced 0 pwl(0 {ramp_low} {turn} {ramp_low} {up_end} {ramp_high} {down_start} {ramp_high} {down_end} {ramp_low})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""
    for isel in SETTINGS:
        body += f"""alter vsel0 dc={vdd if isel[0] else 0}
alter vsel1 dc={vdd if isel[1] else 0}
tran 2n {down_end} 0 20n
wrdata pump_dc_{isel[0]}{isel[1]}.txt v(vforced) i(vforce)
destroy all
"""
    body += ".endc\n"
    spice.run(corner, "pump_dc", body, kit=True)

    worst = 0.0
    points = numpy.linspace(low, high, 91)
    for isel in SETTINGS:
        waves = edges.read_wrdata(corner.workdir / f"pump_dc_{isel[0]}{isel[1]}.txt", ["v(vforced)", "i(vforce)"])
        # i(vforce) flows into the forcing source from the pump: negative while up sinks
        sink = -ramp_samples(waves["time"], waves["v(vforced)"], waves["i(vforce)"], turn, up_end, points)
        source = ramp_samples(waves["time"], waves["v(vforced)"], waves["i(vforce)"], down_start, down_end, points)
        worst = max(worst, mismatch_pct(points, sink, source, low, high))
    return worst


def bias_and_filter(corner):
    """vref and iref_cp at the corner and both temperature ends, filter leakage at 125 C, and the
    capacitance from vctl to ground of pump, filter and wire at 20 MHz."""
    vdd = corner.vdd
    low, high = MARGIN, vdd - MARGIN
    body = f"""
Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Vlow pdown 0 0
Vhigh pup 0 {vdd}
Vgnd gnd_ac 0 dc 0 ac 1

* BIAS, OUTPUTS LOADED AS THE USERS LOAD THEM
xbias en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias
Vprobe_cp vdda cp_load 0
Xcp_load iref_cp iref_cp cp_load vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvco_load iref_vco iref_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xilfd_load iref_ilfd iref_ilfd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FILTER WITH PRESET LOW, ITS GROUND DRIVEN FOR THE CAPACITANCE
xfilter vctl_filter pdown vmid vdda gnd_ac loop_filter
Vfilter vctl_filter 0 {vdd / 2}

* PUMP IDLE, A SECOND BIAS FOR ITS REFERENCE
xbias_pump en iref_pump iref_pump_vco iref_pump_ilfd vref_pump vdda 0 beta_bias
xpump pdown pup pdown pup en pdown pup iref_pump vctl_pump vdda 0 charge_pump
Vpump vctl_pump 0 dc {vdd / 2} ac 1
"""
    body += f"""
.control
set num_threads=1
op
let iref_now = i(vprobe_cp) * 1e6
echo "vref_v = $&v(vref)"
echo "iref_ua = $&iref_now"
option temp=-40
op
let iref_now = i(vprobe_cp) * 1e6
echo "vref_cold_v = $&v(vref)"
echo "iref_cold_ua = $&iref_now"
option temp=125
op
let iref_now = i(vprobe_cp) * 1e6
echo "vref_hot_v = $&v(vref)"
echo "iref_hot_ua = $&iref_now"
alter vfilter dc={low}
op
let leak_low = abs(i(vfilter)) * 1e12
echo "leak_low_pa = $&leak_low"
alter vfilter dc={high}
op
let leak_high = abs(i(vfilter)) * 1e12
echo "leak_high_pa = $&leak_high"
option temp={corner.temp}
alter vfilter dc={vdd / 2}
ac lin 1 20meg 20meg
let filter_ff = abs(imag(i(vfilter))) / (2 * pi * 20e6) * 1e15
let pump_ff = abs(imag(i(vpump))) / (2 * pi * 20e6) * 1e15
echo "filter_cap_ff = $&filter_ff"
echo "pump_cap_ff = $&pump_ff"
.endc
"""
    figures = spice.run(corner, "pump_bias_filter", body, kit=True)
    names = ("vref_v", "vref_cold_v", "vref_hot_v", "iref_ua", "iref_cold_ua", "iref_hot_ua",
             "leak_low_pa", "leak_high_pa", "filter_cap_ff", "pump_cap_ff")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("bias and filter run printed no " + " ".join(missing))
    return figures


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def vco_gain(corner):
    """Kvco in Hz/V at vmid, in the band that the start-up search picks at this corner."""
    mid = corner.vdd / 2
    oscillator = vco.Vco(corner, tag="pump_vco")
    found = {}

    # The search runs keep the module's settling time and run length, because the ring is still
    # speeding up in its first 20 ns and shorter runs read a band up to 0.3% slow, which moves the
    # pick at tt from band 9 to 8. Only their step is sized for a lower top frequency.
    def trial(code):
        found[code] = oscillator.measure([(code, mid)], span=BAND_SPAN)[0]
        return found[code]

    code, _ = vco.band_search(trial)
    expected = [found[code]] * 2 if code in found else None
    below, above = oscillator.measure([(code, mid - KVCO_STEP), (code, mid + KVCO_STEP)], expected=expected)
    return (above - below) * 1e9 / (2 * KVCO_STEP), code


def main():
    corner = spice.Corner.from_environment()
    static = bias_and_filter(corner)
    mismatch = pump_mismatch(corner)
    capacitors = filter_capacitors(corner)
    skew, locked = locked_skew(corner, capacitors)
    amplitude, peak_to_peak = ripple_amplitude(locked)
    before = children_cpu()
    kvco, code = vco_gain(corner)
    vco_seconds = children_cpu() - before
    print(f"vref_v = {static['vref_v']:.4f}")
    print(f"vref_cold_v = {static['vref_cold_v']:.4f}")
    print(f"vref_hot_v = {static['vref_hot_v']:.4f}")
    print(f"iref_ua = {static['iref_ua']:.3f}")
    print(f"iref_cold_ua = {static['iref_cold_ua']:.3f}")
    print(f"iref_hot_ua = {static['iref_hot_ua']:.3f}")
    print(f"filter_leak_pa = {max(static['leak_low_pa'], static['leak_high_pa']):.2f}")
    # pump and filter as measured, plus the 8 fF wire between the blocks
    print(f"vctl_cap_ff = {static['filter_cap_ff'] + static['pump_cap_ff'] + 8:.1f}")
    print(f"c1_pf = {capacitors[0] * 1e12:.3f}")
    print(f"c2_pf = {capacitors[1] * 1e12:.4f}")
    print(f"mismatch_pct = {mismatch:.3f}")
    print(f"offset_ps = {skew * 1e12:.3f}")
    print(f"ripple_uv = {amplitude * 1e6:.3f}")
    print(f"ripple_pp_uv = {peak_to_peak * 1e6:.3f}")
    print(f"band_code = {code}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"spur_dbc = {spur_dbc(kvco, amplitude, FREF):.2f}")
    print(f"vco_cpu_s = {vco_seconds:.1f}")


if __name__ == "__main__":
    spice.bench_main("pump bench", main, (edges.WaveformError, BenchError, vco.BenchError))
