import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import ilfd  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARENTS = [ROOT / "circuits" / name for name in ("vco.spice", "mmd.spice", "hazel_pll.spice")]

REFERENCE_PERIOD = 20e-9
START_ERROR = 3e-9            # divider lags, so the first pulse is up (R10)
PRE_CYCLES = 4                # divider edges seen before the detector is released
LOOP_CYCLES = 110             # reference cycles after release; about 30 CPU minutes a corner at ff
SETTLED_CYCLES = 20           # lock_typical and lock_all judge these last cycles
MODULUS = 10                  # spread off


def bits(name, code, width, vdd):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(width))


def deck(corner, trim, band, vctl, reference_delay, release, stop, waves):
    """Body of the loop deck: the PLL with its preset codes, driven by a buffered reference."""
    vdd = corner.vdd
    mmd_state = ".ic " + " ".join(f"v(xpll.xmmd.xcell{cell}.qb)=0 v(xpll.xmmd.xcell{cell}.eb)={vdd}" for cell in range(3))
    return f"""
* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE
* A kit buffer on the bench's own supply gives the reference real edges and keeps its
* current out of the IP's power.
vref_source ref_source 0 pulse(0 {vdd} {reference_delay} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12} {REFERENCE_PERIOD})
xref_buffer ref_source 0 0 vbench vbench ref_clk sky130_fd_sc_hd__buf_4

* START-UP CODES
ven en 0 {vdd}
vcp_en cp_en 0 {vdd}
vpreset preset 0 0
visel0 isel0 0 0
visel1 isel1 0 {vdd}
{bits("band", band, 5, vdd)}
{bits("trim", trim, 4, vdd)}
vboost boost 0 0
{bits("p_next", MODULUS - 8, 3, vdd)}
vmmd_run mmd_run 0 {vdd}
* The detector is held in reset until a falling reference edge, so the first edges it
* compares are neighbours.
vpfd_rst pfd_rst 0 pwl(0 {vdd} {release} {vdd} {release + 100e-12} 0)

xpll ref_clk en pfd_rst cp_en preset isel0 isel1 band0 band1 band2 band3 band4
+ trim0 trim1 trim2 trim3 boost p_next0 p_next1 p_next2 mmd_run clk_out div_clk vctl vdda vddd 0 hazel_pll
cserializer clk_out 0 150f

* PRESET STATE
* The filter holds the preset vctl. The ring, the divide-by-2 and the 2/3 cells start from set
* states, so the divider's phase is the same in the open and the closed run.
.ic v(vctl)={vctl} v(xpll.xfilter.zero)={vctl}
.ic v(xpll.xvco.ring1p)={vdd - 0.3} v(xpll.xvco.ring1n)={vdd - 0.7}
.ic v(xpll.scl_p)={vdd - 0.05} v(xpll.scl_n)={vdd - 0.4} v(xpll.xilfd.mp)={vdd - 0.4} v(xpll.xilfd.mn)={vdd - 0.05}
{mmd_state}
* Without a 1 Tohm shunt on every node (1 pA at 1 V) no stepping method finds the operating
* point of the whole loop at ss, and the transient operating point takes over ten minutes.
.option rshunt=1e12

.save v(ref_clk) v(div_clk) v(vctl) i(vdda) i(vddd)
.control
set num_threads=1
tran 10p {stop} 0 20p
set wr_singlescale
set wr_vecnames
wrdata {waves} v(ref_clk) v(div_clk) v(vctl)
meas tran current_analog avg i(vdda) from={stop - SETTLED_CYCLES * REFERENCE_PERIOD} to={stop}
meas tran current_digital avg i(vddd) from={stop - SETTLED_CYCLES * REFERENCE_PERIOD} to={stop}
print current_analog current_digital
.endc
"""


def start_codes(corner):
    """The trim and band codes that the start-up searches pick at this corner, and the vctl of 1.0 GHz."""
    trim, _ = ilfd.Bench(corner).trim(corner.temp)
    oscillator = vco.Vco(corner, tag="band")
    vmid = corner.vdd / 2
    band, _ = vco.band_search(lambda code: oscillator.measure([(code, vmid)])[0])
    vctl, reached = vco.lock_point(oscillator, band, corner.vdd, vmid)
    if abs(reached - vco.TARGET_GHZ) > 5 * vco.LOCK_TOLERANCE_GHZ:
        raise edges.WaveformError(f"band {band}: no vctl gives {vco.TARGET_GHZ} GHz ({reached:.4f} GHz at {vctl:.3f} V)")
    return trim, band, vctl


def main():
    corner = spice.Corner.from_environment()
    trim, band, vctl = start_codes(corner)
    print(f"trim_code = {trim}")
    print(f"band_code = {band}")
    print(f"vctl_preset_v = {vctl:.4f}")

    # Open run: where the divider's edges fall from this preset state. It is the closed run up to
    # the detector's release, which it never reaches.
    stop = (PRE_CYCLES + 2) * REFERENCE_PERIOD
    spice.run(corner, "loop_open", deck(corner, trim, band, vctl, 0.0, stop, stop, "loop_open_wave.txt"),
              includes=PARENTS, kit=True)
    waves = edges.read_wrdata(corner.workdir / "loop_open_wave.txt", ["v(ref_clk)", "v(div_clk)", "v(vctl)"])
    half = edges.level(corner.vdd)
    buffer_delay = edges.crossings(waves["time"], waves["v(ref_clk)"], half)[0]
    divider = edges.crossings(waves["time"], waves["v(div_clk)"], half)
    if divider.size < PRE_CYCLES:
        raise edges.WaveformError(f"{divider.size} divider edges in the open run, {PRE_CYCLES} needed")

    # Closed run: the first reference edge after release leads that divider edge by START_ERROR
    target = divider[PRE_CYCLES - 1]
    first = target - START_ERROR
    reference_delay = numpy.mod(first - buffer_delay, REFERENCE_PERIOD)
    release = first - REFERENCE_PERIOD / 2
    stop = first + LOOP_CYCLES * REFERENCE_PERIOD
    figures = spice.run(corner, "loop", deck(corner, trim, band, vctl, reference_delay, release, stop,
                                             "loop_wave.txt"), includes=PARENTS, kit=True)
    waves = edges.read_wrdata(corner.workdir / "loop_wave.txt", ["v(ref_clk)", "v(div_clk)", "v(vctl)"])
    reference = edges.crossings(waves["time"], waves["v(ref_clk)"], half)
    reference = reference[(reference > release) & (reference < stop - REFERENCE_PERIOD / 2)]
    divider = edges.crossings(waves["time"], waves["v(div_clk)"], half)
    divider = divider[divider > release]
    errors = edges.phase_errors(reference, divider, REFERENCE_PERIOD)
    numpy.savetxt(corner.workdir / "phase_error.txt", numpy.column_stack([reference, errors]),
                  header="reference_edge_s phase_error_s")

    power = -corner.vdd * (figures["current_analog"] + figures["current_digital"])
    print(f"start_err_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_err_ps = {edges.settled_error(errors, SETTLED_CYCLES) * 1e12:.1f}")
    print(f"drift_ps_per_cycle = {edges.slope_per_cycle(errors, SETTLED_CYCLES) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    main()
    spice.print_cpu()
