import pathlib
import subprocess
import sys

import numpy

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import spice  # noqa: E402
import vco  # noqa: E402

# ROOT goes ahead of benches/ so that "model" is the package and not the bench script
sys.path.insert(0, str(ROOT))
from model import filter as loop_filter  # noqa: E402
from model.loop import Loop  # noqa: E402

SETTINGS = ((0, 0), (1, 0), (0, 1), (1, 1))  # (isel0, isel1): 25, 37.5, 50 and 62.5 uA
DEFAULT_SETTING = (0, 1)
SEARCH_SPAN = (2.4, 0.4)  # GHz, fastest and slowest a band-search run is sized for
KVCO_STEP = 0.02  # V either side of the lock point
FILTER_SWEEP = (1e3, 1e9, 20)  # Hz from, Hz to, points a decade
MODULUS = 10
REFERENCE_PERIOD = 20e-9
SPREAD_SOURCES = [ROOT / "rtl" / name for name in ("mash.sv", "profile.sv", "spread.sv")]
SPREAD_BENCH = BENCHES / "spread_modulus_tb.sv"
SPREAD_PERIODS = 4840  # divider periods the RTL bench prints


class BenchError(RuntimeError):
    pass


def setting_name(setting):
    return f"isel{setting[0]}{setting[1]}"


# OSCILLATOR

def vco_gain(corner):
    """Band the search picks, the vctl of 1.0 GHz in it, and Kvco there in Hz/V."""
    oscillator = vco.Vco(corner, tag="model_vco")
    vmid = corner.vdd / 2
    band, _ = vco.band_search(lambda code: oscillator.measure([(code, vmid)], span=SEARCH_SPAN)[0])
    vctl, reached = vco.lock_point(oscillator, band, corner.vdd, vmid)
    if abs(reached - vco.TARGET_GHZ) > 5 * vco.LOCK_TOLERANCE_GHZ:
        raise BenchError(f"band {band}: no vctl gives {vco.TARGET_GHZ} GHz ({reached:.4f} GHz at {vctl:.3f} V)")
    below, above = oscillator.measure([(band, vctl - KVCO_STEP), (band, vctl + KVCO_STEP)], span=(1.2, 0.85))
    return band, vctl, (above - below) * 1e9 / (2 * KVCO_STEP)


# CHARGE PUMP

def pump_deck(vdd, vctl):
    states = []
    for setting in SETTINGS:
        name = setting_name(setting)
        for direction, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            states.append(f"""alter visel0 dc = {vdd * setting[0]}
alter visel1 dc = {vdd * setting[1]}
alter vup dc = {vdd * up}
alter vupb dc = {vdd * (1 - up)}
alter vdn dc = {vdd * dn}
alter vdnb dc = {vdd * (1 - dn)}
op
let current = i(vforce) * 1e6
echo "{name}_{direction}_ua = $&current"
destroy all""")
    return f"""
Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Visel0 isel0 0 0
Visel1 isel1 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vforce vctl 0 {vctl}

* BIAS, OUTPUTS LOADED AS THE USERS LOAD THEM
xbias en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias
Xvco_load iref_vco iref_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xilfd_load iref_ilfd iref_ilfd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xpump up upb dn dnb en isel0 isel1 iref_cp vctl vdda 0 charge_pump

.control
set num_threads=1
{chr(10).join(states)}
.endc
"""


def pump_currents(corner, vctl):
    """Sink (up) and source (dn) current of the pump at VCTL for every setting, in A."""
    figures = spice.run(corner, "model_pump", pump_deck(corner.vdd, vctl))
    currents = {}
    for setting in SETTINGS:
        name = setting_name(setting)
        try:
            # i(vforce) is negative while the pump sinks from vctl
            sink, source = -figures[f"{name}_up_ua"] * 1e-6, figures[f"{name}_dn_ua"] * 1e-6
        except KeyError:
            raise BenchError(f"pump run printed no current for {name}") from None
        if sink <= 0 or source <= 0:
            raise BenchError(f"{name}: pump sinks {sink:.3g} A and sources {source:.3g} A")
        currents[setting] = (sink, source)
    return currents


# LOOP FILTER

def filter_deck(vdd, vctl, wave):
    start, stop, per_decade = FILTER_SWEEP
    return f"""
Vdd vdda 0 {vdd}
Vpreset preset 0 0
Vdrive vctl 0 dc {vctl} ac 1
xfilter vctl preset vmid vdda 0 loop_filter

.control
set num_threads=1
ac dec {per_decade} {start} {stop}
let zr = real(-1 / i(vdrive))
let zi = imag(-1 / i(vdrive))
set wr_singlescale
set wr_vecnames
wrdata {wave} zr zi
.endc
"""


def filter_impedance(corner, vctl):
    """Frequencies and the filter's impedance from vctl to its AC-grounded supply at VCTL."""
    wave = "model_filter.txt"
    spice.run(corner, "model_filter", filter_deck(corner.vdd, vctl, wave))
    return read_impedance(corner.workdir / wave)


def read_impedance(path):
    """Frequency and complex impedance from a wrdata file of the columns frequency, zr and zi."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no impedance sweep")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "zr", "zi"]:
        raise BenchError(f"{path}: header is not frequency zr zi")
    try:
        data = numpy.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3:
        raise BenchError(f"{path}: ragged or short")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# SPREAD LOGIC

def spread_moduli(corner):
    """Divider modulus M of each div_clk period from the spread RTL in Icarus, spread turned on early."""
    image = corner.workdir / "spread_modulus.vvp"
    log = corner.workdir / "spread_modulus.log"
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "spread_modulus_tb",
                                *map(str, SPREAD_SOURCES), str(SPREAD_BENCH)], capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"iverilog failed: {build.stderr.strip()[:400]}")
        with open(log, "w") as out:
            result = subprocess.run(["vvp", "-n", str(image)], stdout=out, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"Icarus did not run: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}; see {log}")
    return read_moduli(log)


def read_moduli(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no moduli")
    moduli = []
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if not fields or fields[0] != "modulus":
            continue
        if len(fields) != 2 or not fields[1].isdigit() or not 8 <= int(fields[1]) <= 15:
            raise BenchError(f"{path}: modulus line {line.strip()!r} is not a modulus from 8 to 15")
        moduli.append(int(fields[1]))
    if len(moduli) != SPREAD_PERIODS:
        raise BenchError(f"{path}: {len(moduli)} moduli, {SPREAD_PERIODS} expected")
    return numpy.array(moduli)


# ALL BLOCKS

def measure(corner):
    """Every block figure the loop model needs at this corner, and one Loop for each pump setting."""
    band, vctl, kvco = vco_gain(corner)
    currents = pump_currents(corner, vctl)
    f, z = filter_impedance(corner, vctl)
    r1, c1, c2, misfit = loop_filter.fit(f, z)
    loops = {setting: Loop(icp=sum(pair) / 2, kvco=kvco, r1=r1, c1=c1, c2=c2, n=2 * MODULUS,
                           tref=REFERENCE_PERIOD) for setting, pair in currents.items()}
    return {"band": band, "vctl": vctl, "kvco": kvco, "currents": currents, "r1": r1, "c1": c1, "c2": c2,
            "misfit": misfit, "loops": loops}
