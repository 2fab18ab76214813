import dataclasses
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import edges  # noqa: E402
import ilfd  # noqa: E402
import kit  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from model import step  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARENTS = [ROOT / "circuits" / name for name in ("vco.spice", "mmd.spice", "hazel_pll.spice")]

REFERENCE_PERIOD = 20e-9
MODULUS = 10                  # spread off
RATIO = 2 * MODULUS           # VCO cycles a reference cycle
START_ERROR = 1.5e-9          # divider lags, so the first pulse is up (R10)
PAUSE_EDGES = 2               # divider edges needed before the pause, both after the move
START_EDGES = 3               # divider edges before release; the first period is left out
GUARD = 0.5e-9                # least time from the pause to the release
LOOP_CYCLES = 70              # compared reference edges after release, past the undershoot
SETTLED_CYCLES = 20           # lock_typical and lock_all judge these last cycles
HOLD = 1.0                    # s, a source edge that never comes in the run
PRESET_RUN = 4.5 * REFERENCE_PERIOD  # open part that measures the loop's own frequency at the lock point, with three edges after the MMD's retimed start
PRESET_LIMIT = 0.05           # V, largest move of the preset from the lock point
MOVE_START = 0.2e-9           # after the open part's stop
MOVE_EDGE = 100e-12
MOVE_CHARGE_TIME = 1e-9       # the move's charge is its current times this
MOVE_SETTLE = 2e-9            # before the first divider edge that places the reference
PAUSE_MARGIN = 2e-9           # after the second such edge, as predicted
STEP_LIMIT = 25e-12           # s, largest time step, 40 a VCO cycle
MONITOR_WINDOW = 5e-9         # lock_detect's pulse window, a quarter reference period

PRESET_WAVE = "loop_preset_wave.txt"
MOVE_SCRIPT = "loop_move.cmd"
PAUSE_WAVE = "loop_pause_wave.txt"
PLACE_SCRIPT = "loop_place.cmd"
WAVE = "loop_wave.txt"
SUPPLY_WAVE = "loop_supply.txt"
MONITOR_WAVE = "loop_monitor.txt"
WAVE_NAMES = ["v(ref_clk)", "v(div_clk)", "v(vctl)"]
SUPPLY_NAMES = ["i(vdda)", "i(vddd)"]
MONITOR_NAMES = ["v(up_mon)", "v(dn_mon)"]


@dataclasses.dataclass
class LoopRun:
    """One closed run. Phase errors are divider edge minus reference edge, so positive means the
    divider lags; the frequency error is the VCO's at release less RATIO / REFERENCE_PERIOD.
    vctl_preset is the searched lock point moved by the open part of the run."""
    reference_edges: numpy.ndarray   # s, the compared reference edges after release
    phase_errors: numpy.ndarray      # s, one for each reference edge
    start_error: float               # s, at the first compared edge
    frequency_error: float           # Hz at the VCO output
    divider_period: float            # s, the last divider period before release
    release: float                   # s
    vctl_preset: float               # V
    vctl_lock_point: float           # V, from the start-up searches
    preset_frequency_error: float    # Hz, at the lock point in the open run
    gain: float                      # Hz/V at the VCO output, from the oscillator bench
    power: float                     # W, over the last SETTLED_CYCLES reference periods
    monitor_up: float                # s, widest up_mon pulse in the last SETTLED_CYCLES cycles
    monitor_dn: float                # s, widest dn_mon pulse there
    monitor_errors: int              # cycles there that lock_detect would mark as errors


def bits(name, code, width, vdd):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(width))


def circuit(corner, trim, band, vctl):
    """The PLL with its preset codes, driven by a buffered reference."""
    vdd = corner.vdd
    mmd_state = ".ic " + " ".join(f"v(xpll.xmmd.xcell{cell}.qb)=0 v(xpll.xmmd.xcell{cell}.eb)={vdd}" for cell in range(3))
    return f"""
* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE
* A kit buffer on the bench's own supply gives the reference real edges and keeps its
* current out of the IP's power. The source stays low until the pause places its edges.
vref_source ref_source 0 pulse(0 {vdd} {HOLD} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12} {REFERENCE_PERIOD})
xref_buffer ref_source 0 0 vbench vbench ref_clk sky130_fd_sc_hd__buf_4

* START-UP CODES
ven en 0 {vdd}
vcp_en cp_en 0 {vdd}
vpreset preset 0 0
visel0 isel0 0 0
visel1 isel1 0 {vdd}
{bits("band", band, 5, vdd)}
{bits("trim", trim, ilfd.TRIM_BITS, vdd)}
vboost boost 0 0
{bits("p_next", MODULUS - 8, 3, vdd)}
vmmd_run mmd_run 0 {vdd}
* The detector is held in reset until the pause moves its release to a falling reference
* edge, so the first edges it compares are neighbours.
vpfd_rst pfd_rst 0 pwl(0 {vdd} {HOLD} {vdd})

xpll ref_clk en en en en en pfd_rst cp_en preset isel0 isel1 band0 band1 band2 band3 band4
+ trim0 trim1 trim2 trim3 trim4 boost p_next0 p_next1 p_next2 mmd_run clk_out div_clk up_mon dn_mon vctl vdda vddd 0 hazel_pll
cserializer clk_out 0 150f

* LOCK DETECTOR
* The logic's input cells sit on the bench's supply, so their current stays out of the IP's power.
{kit.monitor_load("up_mon", "vbench")}
{kit.monitor_load("dn_mon", "vbench")}

* PRESET MOVE
* The open part's frequency error is taken out by charge into both filter capacitors at once, so
* vctl and the zero move together and R1 carries no settling current. C1's plate is reached by
* its flattened name. The move script sets both pulses.
ipreset_zero 0 xpll.xfilter.zero pwl(0 0 {HOLD} 0)
ipreset_vctl 0 vctl pwl(0 0 {HOLD} 0)

* PRESET STATE
* The filter holds the lock point. The ring, the divide-by-2 and the 2/3 cells start from
* set states.
.ic v(vctl)={vctl} v(xpll.xfilter.zero)={vctl}
.ic v(xpll.xvco.ring1p)={vdd - 0.3} v(xpll.xvco.ring1n)={vdd - 0.7}
.ic v(xpll.scl_p)={vdd - 0.05} v(xpll.scl_n)={vdd - 0.4} v(xpll.xilfd.mp)={vdd - 0.4} v(xpll.xilfd.mn)={vdd - 0.05}
{mmd_state}
* Without a 1 Tohm shunt on every node (1 pA at 1 V) no stepping method finds the operating
* point of the whole loop at ss, and the transient operating point takes over ten minutes.
.option rshunt=1e12
* KLU takes about a quarter off the run against the default solver, on the same time points.
.option klu
* Looser absolute tolerances (1 nA, 10 uV) take about 4% of the Newton iterations off and move no
* phase error by more than 0.1 ps.
.option abstol=1e-9 vntol=1e-5

.save v(ref_clk) v(div_clk) v(vctl) i(vdda) i(vddd) v(up_mon) v(dn_mon)
"""


def deck(corner, trim, band, vctl, gain, capacitors, limit):
    bench = pathlib.Path(__file__).resolve()
    move = f"{sys.executable} {bench} move {corner.vdd} {gain:.6e} {capacitors[0]:.6e} {capacitors[1]:.6e}"
    place = f"{sys.executable} {bench} place {corner.vdd}"
    return circuit(corner, trim, band, vctl) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPEN PART AND MOVE
* The run stops once the divider has three edges, a script moves the filter by the frequency
* error seen so far and sets the pause, and the same run goes on. ngspice keeps a met stop
* condition, so every stop is deleted before the next is set.
stop when time > {PRESET_RUN}
tran 10p {limit} 0 {STEP_LIMIT}
wrdata {PRESET_WAVE} v(div_clk)
shell {move}
source {MOVE_SCRIPT}
delete all
stop when time > $loop_pause
resume

* PAUSE AND PLACE
* A script places the reference and the release from the divider edges after the move. The end
* of the run is known only then, so the script hands it back in loop_end, rounded up because
* ngspice keeps six digits of a variable. ngspice may print "Too many iterations without
* convergence" at a stop although the run goes on, with no step in any waveform.
wrdata {PAUSE_WAVE} v(div_clk)
shell {place}
source {PLACE_SCRIPT}
delete all
stop when time > $loop_end
resume

wrdata {WAVE} {" ".join(WAVE_NAMES)}
wrdata {SUPPLY_WAVE} {" ".join(SUPPLY_NAMES)}
wrdata {MONITOR_WAVE} {" ".join(MONITOR_NAMES)}

* time points, Newton iterations and load time, for the run-time record
rusage all
.endc
"""


def last_edges(divider, before, needed, where, period=REFERENCE_PERIOD):
    """Divider edges before BEFORE and the last period between them, checked against the reference."""
    divider = numpy.asarray(divider, dtype=float)
    divider = divider[divider < before]
    if divider.size < needed:
        raise edges.WaveformError(f"{divider.size} divider edges {where}, {needed} needed")
    cycle = divider[-1] - divider[-2]
    if not 0.8 * period < cycle < 1.2 * period:
        raise edges.WaveformError(f"divider period {cycle * 1e9:.3f} ns, reference {period * 1e9:.3f} ns")
    return divider, cycle


def placement(divider, pause, start_error=START_ERROR, period=REFERENCE_PERIOD):
    """Release and first reference edge, placed START_ERROR ahead of a predicted divider edge.

    The divider edges before PAUSE give the last divider period. The target is the first predicted
    edge whose release falls at least GUARD after the pause, with START_EDGES edges before it.
    """
    divider, cycle = last_edges(divider, pause, PAUSE_EDGES, "before the pause", period)
    count = max(math.ceil((pause + GUARD + start_error + period / 2 - divider[-1]) / cycle),
                START_EDGES + 1 - divider.size)
    first = divider[-1] + count * cycle - start_error
    return first - period / 2, first


def end_of_run(first, period=REFERENCE_PERIOD):
    """A quarter period past the last compared reference edge, so its divider edge is in."""
    return first + (LOOP_CYCLES - 0.75) * period


def rounded_up(value, digits=6):
    """VALUE rounded up to DIGITS significant digits, as many as an ngspice variable keeps."""
    unit = 10.0 ** (math.floor(math.log10(abs(value))) - digits + 1)
    return math.ceil(value / unit - 1e-9) * unit


def place_script(release, first, vdd):
    stop = rounded_up(end_of_run(first))
    return "\n".join([
        "*ng_script",
        f"alter @vref_source[pulse] = [ 0 {vdd} {first - 50e-12:.6e} 100p 100p "
        f"{REFERENCE_PERIOD / 2 - 100e-12:.6e} {REFERENCE_PERIOD:.6e} ]",
        f"alter @vpfd_rst[pwl] = [ 0 {vdd} {release:.6e} {vdd} {release + 100e-12:.6e} 0 ]",
        f"set loop_end = {stop:.5e}",
        "",
    ])


def place(vdd, folder="."):
    """Run by the deck at the pause, in the run's folder."""
    folder = pathlib.Path(folder)
    release, first = paused_placement(vdd, folder)
    (folder / PLACE_SCRIPT).write_text(place_script(release, first, vdd))


def paused_placement(vdd, folder):
    """Release and first reference edge from the divider edges up to the pause, which is set by the
    open part. The two edges that give the period must both come after the move has settled."""
    _, pause = preset_move(vdd, folder)
    waves = edges.read_wrdata(pathlib.Path(folder) / PAUSE_WAVE, ["v(div_clk)"])
    divider = edges.crossings(waves["time"], waves["v(div_clk)"], edges.level(vdd))
    settled = after_move(divider[divider < pause])
    if settled.size < PAUSE_EDGES:
        raise edges.WaveformError(f"{settled.size} divider edges between the move and the pause, {PAUSE_EDGES} needed")
    return placement(divider, pause)


# PRESET MOVE

def pause_after_move(divider, start=PRESET_RUN, period=REFERENCE_PERIOD):
    """The pause, a margin after the second divider edge predicted once the move has settled.

    The edges come on from the open part's last one at its last period. Returns the pause rounded
    up to the six digits an ngspice variable keeps.
    """
    divider, cycle = last_edges(divider, start, START_EDGES, "in the open part", period)
    settled = start + MOVE_START + 2 * MOVE_EDGE + MOVE_CHARGE_TIME + MOVE_SETTLE
    count = math.ceil((settled - divider[-1]) / cycle)
    return rounded_up(divider[-1] + (count + 1) * cycle + PAUSE_MARGIN)


def after_move(divider, start=PRESET_RUN):
    """Divider edges that come after the move has settled."""
    divider = numpy.asarray(divider, dtype=float)
    return divider[divider > start + MOVE_START + 2 * MOVE_EDGE + MOVE_CHARGE_TIME + MOVE_SETTLE]


def move_script(move, capacitors, pause, start=PRESET_RUN):
    """ngspice lines that put MOVE (V) on both filter capacitors (C1, C2 in F) and set the pause."""
    begin = start + MOVE_START
    lines = ["*ng_script"]
    for source, capacitor in zip(("ipreset_zero", "ipreset_vctl"), capacitors):
        current = capacitor * move / MOVE_CHARGE_TIME
        points = [(0, 0), (begin, 0), (begin + MOVE_EDGE, current),
                  (begin + MOVE_CHARGE_TIME, current), (begin + MOVE_CHARGE_TIME + MOVE_EDGE, 0)]
        lines.append(f"alter @{source}[pwl] = [ " + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + " ]")
    lines += [f"set loop_pause = {pause:.5e}", ""]
    return "\n".join(lines)


def preset_move(vdd, folder, gain=None, lock_point=0.0):
    """The frequency error of the open part and the pause after it, from its divider wave in FOLDER.

    With GAIN (Hz/V) it also returns the preset that takes the error out, LOCK_POINT moved.
    """
    opened = edges.read_wrdata(pathlib.Path(folder) / PRESET_WAVE, ["v(div_clk)"])
    divider = edges.crossings(opened["time"], opened["v(div_clk)"], edges.level(vdd))
    error, _ = start_frequency_error(divider, PRESET_RUN)
    pause = pause_after_move(divider)
    if gain is None:
        return error, pause
    return error, pause, corrected_preset(lock_point, error, gain)


def move(vdd, gain, capacitors, folder="."):
    """Run by the deck at the end of the open part, in the run's folder."""
    folder = pathlib.Path(folder)
    _, pause, shift = preset_move(vdd, folder, gain, lock_point=0.0)
    (folder / MOVE_SCRIPT).write_text(move_script(shift, capacitors, pause))


# MONITORS

def monitor_pulses(time, value, level):
    """Rise time and width of every pulse on VALUE. A pulse still high at the end has a width of
    None, and its rise is kept with the end of the record as a second entry."""
    rises = edges.crossings(time, value, level)
    falls = edges.crossings(time, value, level, rising=False)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        pulses.append((float(rise), float(later[0] - rise) if later.size else None))
    return pulses


def monitor_check(time, up, dn, level, reference, period=REFERENCE_PERIOD, window=MONITOR_WINDOW):
    """Widest up and dn monitor pulse, and the count of cycles of REFERENCE (edges) with a pulse
    that lock_detect would find still high WINDOW after its rising edge.

    A cycle owns the pulses that rise within half a period of its reference edge, and must hold at
    least one of each, since the detector resets both outputs together every cycle. A pulse still
    high when the record ends is an error once it has lasted WINDOW, and undecided before.
    """
    time = numpy.asarray(time, dtype=float)
    reference = numpy.asarray(reference, dtype=float)
    if reference.size == 0:
        raise edges.WaveformError("no reference edges to judge the monitors on")
    end = time[-1]
    widest = {}
    flagged = set()
    for name, value in (("up", up), ("dn", dn)):
        pulses = monitor_pulses(time, value, level)
        widest[name] = 0.0
        for cycle, edge in enumerate(reference):
            owned = [(rise, width) for rise, width in pulses if edge - period / 2 <= rise < edge + period / 2]
            if not owned:
                raise edges.WaveformError(f"no {name} monitor pulse at the reference edge {edge:.4e} s")
            for rise, width in owned:
                if width is None:
                    if end - rise < window:
                        raise edges.WaveformError(f"{name} monitor still high at the end, {(end - rise) * 1e9:.2f} ns "
                                                  "after its rise, so the window is undecided")
                    width = end - rise
                widest[name] = max(widest[name], width)
                if width >= window:
                    flagged.add(cycle)
    return widest["up"], widest["dn"], len(flagged)


def window_mean(time, value, start, stop):
    """Time average of VALUE from START to STOP, trapezoidal, with the ends interpolated."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise edges.WaveformError("time and value differ in length or are empty")
    if not (stop > start and time[0] <= start and time[-1] >= stop):
        raise edges.WaveformError(f"window {start:.4e} to {stop:.4e} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate([[start], time[inside], [stop]])
    samples = numpy.concatenate([[numpy.interp(start, time, value)], value[inside],
                                 [numpy.interp(stop, time, value)]])
    return float(numpy.sum(numpy.diff(points) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def start_frequency_error(divider, release, period=REFERENCE_PERIOD, ratio=RATIO):
    """VCO frequency less its locked value, and the divider period behind it, at release.

    The first divider period is still pulled by the start-up (about 10 ps short at tt), so at least
    START_EDGES edges must come before the release.
    """
    divider = numpy.asarray(divider, dtype=float)
    before = divider[divider < release]
    if before.size < START_EDGES:
        raise edges.WaveformError(f"{before.size} divider edges before release, {START_EDGES} needed")
    cycle = before[-1] - before[-2]
    return ratio / cycle - ratio / period, cycle


def corrected_preset(vctl, frequency_error, gain, limit=PRESET_LIMIT):
    """The vctl that takes FREQUENCY_ERROR (Hz) out at GAIN (Hz/V), within LIMIT of VCTL."""
    if not (math.isfinite(gain) and gain < 0):
        raise edges.WaveformError(f"VCO gain {gain * 1e-9:.3f} GHz/V, a falling gain is expected")
    move = -frequency_error / gain
    if abs(move) > limit:
        raise edges.WaveformError(f"preset would move {move * 1e3:.1f} mV from the lock point")
    return vctl + move


def oscillator_gain(corner, band, vctl):
    """Hz/V at the VCO output, from the oscillator bench's deck at VCTL in BAND."""
    oscillator = vco.Vco(corner, tag="gain")
    low, high = oscillator.measure([(band, vctl - vco.KVCO_STEP), (band, vctl + vco.KVCO_STEP)],
                                   expected=[vco.TARGET_GHZ, vco.TARGET_GHZ])
    return (high - low) * 1e9 / (2 * vco.KVCO_STEP)


def closed_run(corner, trim, band, vctl, capacitors, gain=None):
    """The whole transistor loop from the preset codes, through the step response.

    VCTL is the lock point that the searches found on the oscillator bench. The loop's oscillator
    runs a few MHz away from it, so the run starts open at VCTL, measures that error, moves the
    filter by it at the oscillator bench's gain, and closes from there. CAPACITORS is the filter's
    (C1, C2) in farads.
    """
    for name in (PRESET_WAVE, MOVE_SCRIPT, PAUSE_WAVE, PLACE_SCRIPT, WAVE, SUPPLY_WAVE, MONITOR_WAVE):
        (corner.workdir / name).unlink(missing_ok=True)
    half = edges.level(corner.vdd)
    if gain is None:
        gain = oscillator_gain(corner, band, vctl)

    limit = PRESET_RUN + 4 * REFERENCE_PERIOD + end_of_run(0.0) + 4 * REFERENCE_PERIOD
    spice.run(corner, "loop", deck(corner, trim, band, vctl, gain, capacitors, limit), includes=PARENTS, kit=True)

    # the deck's own move and placement, again from the same edges
    preset_error, _, preset = preset_move(corner.vdd, corner.workdir, gain, vctl)
    release, first = paused_placement(corner.vdd, corner.workdir)
    stop = end_of_run(first)

    waves = edges.read_wrdata(corner.workdir / WAVE, WAVE_NAMES)
    if waves["time"][-1] < stop or waves["time"][-1] > stop + REFERENCE_PERIOD / 4:
        raise edges.WaveformError(f"run ends at {waves['time'][-1]:.4e} s, placed end {stop:.4e} s")
    reference = edges.crossings(waves["time"], waves["v(ref_clk)"], half)
    reference = reference[reference > release]
    if reference.size != LOOP_CYCLES:
        raise edges.WaveformError(f"{reference.size} reference edges after release, {LOOP_CYCLES} placed")
    divider = edges.crossings(waves["time"], waves["v(div_clk)"], half)
    frequency_error, divider_period = start_frequency_error(divider, release)
    errors = edges.phase_errors(reference, divider[divider > release], REFERENCE_PERIOD)

    supply = edges.read_wrdata(corner.workdir / SUPPLY_WAVE, SUPPLY_NAMES)
    current = supply["i(vdda)"] + supply["i(vddd)"]
    power = -corner.vdd * window_mean(supply["time"], current, stop - SETTLED_CYCLES * REFERENCE_PERIOD, stop)

    monitors = edges.read_wrdata(corner.workdir / MONITOR_WAVE, MONITOR_NAMES)
    monitor_up, monitor_dn, monitor_errors = monitor_check(monitors["time"], monitors["v(up_mon)"],
                                                           monitors["v(dn_mon)"], half, reference[-SETTLED_CYCLES:])

    return LoopRun(reference, errors, float(errors[0]), frequency_error, divider_period, release, preset, vctl,
                   preset_error, gain, power, monitor_up, monitor_dn, monitor_errors)


def main():
    corner = spice.Corner.from_environment()

    # START CODES AND MODEL
    # The band search, lock point and gain are the model bench's own measurements, so the model's
    # step response below uses the same Kvco, Icp and filter at this corner.
    measured = blocks.measure(corner)
    trim, _ = ilfd.Bench(corner).trim(corner.temp)
    band, vctl = measured["band"], measured["vctl"]
    print(f"trim_code = {trim}")
    print(f"band_code = {band}")
    print(f"vctl_lock_point_v = {vctl:.4f}")
    print(f"kvco_ghz_per_v = {measured['kvco'] / 1e9:.4f}")
    print(f"codes_cpu_s = {spice.cpu_seconds():.1f}")

    # TRANSISTOR LOOP
    run = closed_run(corner, trim, band, vctl, (measured["c1"], measured["c2"]), gain=measured["kvco"])
    print(f"vctl_preset_v = {run.vctl_preset:.4f}")
    print(f"preset_freq_err_mhz = {run.preset_frequency_error * 1e-6:.3f}")
    numpy.savetxt(corner.workdir / "phase_error.txt", numpy.column_stack([run.reference_edges, run.phase_errors]),
                  header="reference_edge_s phase_error_s")
    settled = run.phase_errors[-SETTLED_CYCLES:]
    print(f"start_err_ps = {run.start_error * 1e12:.1f}")
    print(f"lock_err_ps = {edges.settled_error(run.phase_errors, SETTLED_CYCLES) * 1e12:.1f}")
    print(f"offset_ps = {numpy.mean(settled) * 1e12:.1f}")
    print(f"drift_ps_per_cycle = {edges.slope_per_cycle(run.phase_errors, SETTLED_CYCLES) * 1e12:.3f}")
    print(f"start_freq_err_mhz = {run.frequency_error * 1e-6:.3f}")
    print(f"power_mw = {run.power * 1e3:.3f}")
    print(f"monitor_up_ps = {run.monitor_up * 1e12:.1f}")
    print(f"monitor_dn_ps = {run.monitor_dn * 1e12:.1f}")
    print(f"monitor_pulse_ps = {max(run.monitor_up, run.monitor_dn) * 1e12:.1f}")
    print(f"monitor_errors = {run.monitor_errors}")

    # AGREEMENT
    # The model starts from the transistor run's own phase and frequency error at release.
    model = measured["loops"][blocks.DEFAULT_SETTING]
    print(f"agree_pct = {step.agreement(model, run.phase_errors, run.frequency_error):.2f}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["move"]:
        move(float(sys.argv[2]), float(sys.argv[3]), (float(sys.argv[4]), float(sys.argv[5])))
    elif sys.argv[1:2] == ["place"]:
        place(float(sys.argv[2]))
    else:
        main()
        spice.print_cpu()
