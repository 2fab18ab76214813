#!/usr/bin/env python3
"""Reference spur and up/down mismatch of the detector, pump and filter, with the real bias."""

import itertools
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

FREF = 50e6
PERIOD = 1 / FREF
FIRST_EDGE = 5e-9
RST_RELEASE = 1e-9  # while ref_clk is low, as the start-up logic releases it
MARGIN = 0.45  # working range of vctl is MARGIN to vdd - MARGIN
ISEL_DEFAULT = (0, 1)  # (isel0, isel1): 50 uA
SETTINGS = ((0, 0), (1, 0), (0, 1), (1, 1))
KVCO_STEP = 0.02  # V either side of vmid

# filter capacitors at nominal density; only their ratio sets the balance point
C1_NOMINAL = 33 * 2e-15 * 32.15 ** 2
C2_NOMINAL = 2e-15 * 29.15 ** 2

SEARCH_CYCLES = 4  # reference edges in a search run; the first one settles
SEARCH_STEPS = 6  # bisection halvings of the bracket
SEARCH_SPAN = 50e-12  # half-width of the bracket around the linear estimate
RIPPLE_CYCLES = 10  # reference cycles in the ripple run
DFT_CYCLES = 4  # last cycles taken into the DFT
POINTS_PER_CYCLE = 512


class BenchError(RuntimeError):
    pass


# MEASUREMENTS

def bisect(function, low, high, steps, f_low=None, f_high=None):
    """Root of a monotonic FUNCTION in [LOW, HIGH] after STEPS halvings; the ends must differ in sign.

    F_LOW and F_HIGH, when given, are the function's values at the ends.
    """
    if steps < 1:
        raise BenchError("bisection needs at least one step")
    f_low = function(low) if f_low is None else f_low
    f_high = function(high) if f_high is None else f_high
    if not (math.isfinite(f_low) and math.isfinite(f_high)):
        raise BenchError("bracket value is not a number")
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise BenchError(f"no sign change between {low:.4g} ({f_low:.3g}) and {high:.4g} ({f_high:.3g})")
    for _ in range(steps):
        middle = (low + high) / 2
        f_middle = function(middle)
        if not math.isfinite(f_middle):
            raise BenchError("value is not a number")
        if f_middle == 0:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high, f_high = middle, f_middle
    # the last bracket is small; interpolate inside it
    return low - f_low * (high - low) / (f_high - f_low)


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

def circuit(vdd, skew, pump_nodes="up upb dn dnb", vctl_pump="vctl", isel=ISEL_DEFAULT, clocks=True):
    """Bias, detector, pump and filter, listed in the same order in every deck of the bench."""
    up_at = FIRST_EDGE
    div_at = FIRST_EDGE + skew
    edge = 60e-12
    half = PERIOD / 2
    isel0, isel1 = (vdd if bit else 0 for bit in isel)
    ref_wave = f"pulse(0 {vdd} {up_at - edge / 2} {edge} {edge} {half - edge} {PERIOD})" if clocks else "0"
    div_wave = f"pulse(0 {vdd} {div_at - edge / 2} {edge} {edge} {half - edge} {PERIOD})" if clocks else "0"
    return f"""
Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Vsel0 isel0 0 {isel0}
Vsel1 isel1 0 {isel1}
Vpreset preset 0 0

* BLOCKS
xbias en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias
xpfd ref_clk div_clk rst up upb dn dnb vdda 0 pfd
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
"""


def transient(corner, name, skew, cycles, save):
    stop = FIRST_EDGE + (cycles - 0.5) * PERIOD
    mid = corner.vdd / 2
    body = circuit(corner.vdd, skew) + f"""
.ic v(vctl)={mid} v(xfilter.zero)={mid}
.control
set num_threads=1
tran 10p {stop} 0 25p
{save}
.endc
"""
    return spice.run(corner, name, body, kit=True)


def net_charge(corner, skew, tag):
    """Charge into the filter over the last SEARCH_CYCLES - 1 reference edges, per cycle, in coulombs.

    The charge is taken from the capacitor voltages between two mid-cycle points, not from the
    integral of the pump current, because the integral follows the time step by several fC.
    """
    start = FIRST_EDGE + 0.5 * PERIOD
    stop = FIRST_EDGE + (SEARCH_CYCLES - 0.5) * PERIOD
    save = f"""meas tran zero_start find v(xfilter.zero) at={start}
meas tran zero_stop find v(xfilter.zero) at={stop}
meas tran vctl_start find v(vctl) at={start}
meas tran vctl_stop find v(vctl) at={stop}
let zero_step = zero_stop - zero_start
let vctl_step = vctl_stop - vctl_start
echo "zero_step = $&zero_step"
echo "vctl_step = $&vctl_step"
"""
    figures = transient(corner, f"pump_search_{tag}", skew, SEARCH_CYCLES, save)
    if "zero_step" not in figures or "vctl_step" not in figures:
        raise BenchError(f"search run at {skew * 1e12:.2f} ps printed no voltage steps")
    charge = C1_NOMINAL * figures["zero_step"] + C2_NOMINAL * figures["vctl_step"]
    return charge / (SEARCH_CYCLES - 1)


def locked_skew(corner):
    """Ref-to-div skew at which the net charge per reference cycle is zero."""
    runs = itertools.count()
    at_zero = net_charge(corner, 0.0, next(runs))
    # a charge Q against a pump of about 50 uA moves the balance by Q / 50 uA
    estimate = at_zero / 50e-6
    low, high = estimate - SEARCH_SPAN, estimate + SEARCH_SPAN
    # widen the bracket, by count, until it holds the balance point
    for _ in range(4):
        f_low, f_high = net_charge(corner, low, next(runs)), net_charge(corner, high, next(runs))
        if (f_low > 0) != (f_high > 0):
            return bisect(lambda skew: net_charge(corner, skew, next(runs)), low, high, SEARCH_STEPS, f_low, f_high)
        low, high = estimate - 4 * (estimate - low), estimate + 4 * (high - estimate)
    raise BenchError(f"no balance point within {(high - low) / 8 * 1e12:.0f} ps of {estimate * 1e12:.0f} ps")


def ripple_amplitude(corner, skew):
    start = FIRST_EDGE + (RIPPLE_CYCLES - DFT_CYCLES - 0.5) * PERIOD
    wave = corner.workdir / "pump_ripple.txt"
    save = f"""set wr_singlescale
set wr_vecnames
wrdata {wave.name} v(vctl)
"""
    transient(corner, "pump_ripple", skew, RIPPLE_CYCLES, save)
    waves = edges.read_wrdata(wave, ["v(vctl)"])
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
    worst = 0.0
    for isel in SETTINGS:
        tag = f"{isel[0]}{isel[1]}"
        wave = corner.workdir / f"pump_dc_{tag}.txt"
        # sink (up high) while vctl rises, source (dn high) while it falls
        sink_on = f"pwl(0 {vdd} {up_end} {vdd} {up_end + edge} 0)"
        sink_off = f"pwl(0 0 {up_end} 0 {up_end + edge} {vdd})"
        body = circuit(vdd, 0.0, pump_nodes="pup pupb pdn pdnb", vctl_pump="vforced", isel=isel, clocks=False) + f"""
Vup_dc pup 0 {sink_on}
Vupb_dc pupb 0 {sink_off}
Vdn_dc pdn 0 {sink_off}
Vdnb_dc pdnb 0 {sink_on}
Vforce vforced 0 pwl(0 {ramp_low} {turn} {ramp_low} {up_end} {ramp_high} {down_start} {ramp_high} {down_end} {ramp_low})
.control
set num_threads=1
tran 2n {down_end} 0 10n
set wr_singlescale
set wr_vecnames
wrdata {wave.name} v(vforced) i(vforce)
.endc
"""
        spice.run(corner, f"pump_dc_{tag}", body, kit=True)
        waves = edges.read_wrdata(wave, ["v(vforced)", "i(vforce)"])
        points = numpy.linspace(low, high, 91)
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


def vco_gain(corner):
    """Kvco in Hz/V at vmid, in the band that the start-up search picks at this corner."""
    mid = corner.vdd / 2
    oscillator = vco.Vco(corner, tag="pump_vco")
    code, _ = vco.band_search(lambda trial: oscillator.measure([(trial, mid)])[0])
    below, above = oscillator.measure([(code, mid - KVCO_STEP), (code, mid + KVCO_STEP)])
    return (above - below) * 1e9 / (2 * KVCO_STEP), code


def main():
    corner = spice.Corner.from_environment()
    static = bias_and_filter(corner)
    mismatch = pump_mismatch(corner)
    skew = locked_skew(corner)
    amplitude, peak_to_peak = ripple_amplitude(corner, skew)
    kvco, code = vco_gain(corner)
    print(f"vref_v = {static['vref_v']:.4f}")
    print(f"vref_cold_v = {static['vref_cold_v']:.4f}")
    print(f"vref_hot_v = {static['vref_hot_v']:.4f}")
    print(f"iref_ua = {static['iref_ua']:.3f}")
    print(f"iref_cold_ua = {static['iref_cold_ua']:.3f}")
    print(f"iref_hot_ua = {static['iref_hot_ua']:.3f}")
    print(f"filter_leak_pa = {max(static['leak_low_pa'], static['leak_high_pa']):.2f}")
    # pump and filter as measured, plus the 8 fF wire between the blocks
    print(f"vctl_cap_ff = {static['filter_cap_ff'] + static['pump_cap_ff'] + 8:.1f}")
    print(f"mismatch_pct = {mismatch:.3f}")
    print(f"offset_ps = {skew * 1e12:.3f}")
    print(f"ripple_uv = {amplitude * 1e6:.3f}")
    print(f"ripple_pp_uv = {peak_to_peak * 1e6:.3f}")
    print(f"band_code = {code}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"spur_dbc = {spur_dbc(kvco, amplitude, FREF):.2f}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (spice.SimulationError, edges.WaveformError, BenchError, vco.BenchError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
