import pathlib
import subprocess
import sys

import numpy

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import edges  # noqa: E402
import ilfd  # noqa: E402
import mmd  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

# ROOT goes ahead of benches/ so that "model" is the package and not the bench script
sys.path.insert(0, str(ROOT))
from model import filter as loop_filter  # noqa: E402
from model import noise  # noqa: E402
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

def icarus(top, sources, image, log, options=(), error=BenchError):
    """Build TOP from SOURCES into IMAGE with Icarus and run it into LOG. A failure raises ERROR."""
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, *options, *map(str, sources)],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise error(f"iverilog failed: {build.stderr.strip()[:400]}")
        with open(log, "w") as out:
            result = subprocess.run(["vvp", "-n", str(image)], stdout=out, stderr=subprocess.STDOUT)
    except OSError as fault:
        raise error(f"Icarus did not run: {fault}") from None
    if result.returncode != 0:
        raise error(f"vvp exited with {result.returncode}; see {log}")


def spread_moduli(corner):
    """Divider modulus M of each div_clk period from the spread RTL in Icarus, spread turned on early."""
    log = corner.workdir / "spread_modulus.log"
    icarus("spread_modulus_tb", [*SPREAD_SOURCES, SPREAD_BENCH], corner.workdir / "spread_modulus.vvp", log)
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


# DIVIDE-BY-2 FREE RATE
# The figures come from the ilfd bench's own calibration, run at this corner: its tap levels and
# source resistance, the chip-timed search with its verifying count, the next code up, and codes
# 0 and 31 each counted after the sequencer's wait.

def divider_figures(found):
    """Code found, free rates at it, at code 0 and at the last code, and the step to the next code, in Hz.

    FOUND is an ilfd.CalibrationResult with its extra counts. A verifying count outside the logic's
    window, a code that does not run or a rate that does not rise with the code fails.
    """
    if found.lowest is None or found.step_counts is None:
        raise BenchError("the calibration ran without the counts at the ends and the next code")
    if not found.ok:
        raise BenchError(f"verifying count {found.count} at trim code {found.code} is outside the logic's window")
    if not found.hz > 0:
        raise BenchError(f"the divider does not run at trim code {found.code}")
    if not found.lowest > 0:
        raise BenchError("the divider does not run at trim code 0, which the cold-start model cannot take")
    if not found.rising():
        rates = ", ".join(f"{code} ({hz / 1e9:.4f})" for code, hz in sorted(found.rates.items()))
        raise BenchError(f"free rate does not rise with the code: {rates}")
    step = found.step_counts * ilfd.MODULUS * ilfd.REFERENCE_HZ / ilfd.WINDOW
    return {"code": found.code, "free": found.hz, "lowest": found.lowest, "highest": found.highest, "step": step}


DIVIDER_COUNTS = frozenset({"step", "lowest", "highest"})


def free_rates(corner):
    """divider_figures from the ilfd bench's taps and calibration at the corner's own temperature."""
    # The calibration's deck reads the tap figures from the ilfd module, so they are set there as its own main does
    ilfd.TAP_LOW, ilfd.TAP_HIGH, ilfd.SOURCE_OHM = ilfd.measure_taps(corner)
    return divider_figures(ilfd.calibrate(corner, corner.temp, DIVIDER_COUNTS))


# MMD BOUND
# The cold-start model asserts that the MMD's input stays under its fmax. The fastest input it
# gives the MMD is band 0 at vmid through the divide-by-2, so the MMD is run at M = 10 a little
# above that, and the frequency it divides at stands as a lower bound on fmax.
FMAX_MARGIN = 1.1


def mmd_bound(corner, fastest_ghz):
    """FMAX_MARGIN x FASTEST_GHZ in GHz when the MMD divides there at M = 10."""
    ghz = FMAX_MARGIN * fastest_ghz
    if not mmd.passes(corner, ghz, "duty")[0]:
        raise BenchError(f"the MMD does not divide by 10 at {ghz:.3f} GHz, the cold start's fastest input")
    return ghz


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


# NOISE
# Every figure below is an estimate. ngspice's devices are silent in a transient, so each source's
# noise comes from .noise at a DC operating point and reaches the output through a sensitivity
# taken from a noiseless transient.

BIAS_NETS = {"vbn": "vbias", "vbp_fix": "vbias", "vcasc": "vcasc", "shift": "follower"}  # VCO bias net: source
RING_CELL = "vco_cell"
VCO_INSTANCE = "xvco"
BIAS_STEP = 0.005  # V on every node of one net
START_PERIODS = 4
STEP_WINDOW = (5, 3)  # ring periods to settle, then to measure
KICKS = 24
KICK_SPACING = 3  # whole ring periods between kicks, plus 1 / KICKS to walk round the cycle
KICK_CURRENT = 20e-6  # A, differential, into vco_p and out of vco_n
KICK_SHAPE = (10e-12, 20e-12)  # s, each ramp and the flat top, so 0.6 fC a kick
KICK_SETTLE = 1.2  # ring periods after a kick left out of the fit
STEADY_CURRENT = 5e-6  # A, differential and held over one window, for the mean of the ISF
RING_STEPS = 60  # time steps a ring period in the transient
BAND_SWEEP = (5e3, 5e7, 10)  # Hz from, Hz to, points a decade
RING_SWEEP = (5e3, 3e9, 10)  # up to the carrier and its second harmonic
# The detector's reset holds both pump halves on for 150 to 300 ps each reference period, and the
# pump's noise reaches vctl only then. The long end is taken, and the gated noise is taken as
# that duty times the pump's own density, which overstates its 1/f part.
PUMP_ON_TIME = 300e-12


def subcircuits(paths):
    """Ports and instances of every .subckt in PATHS: {name: (ports, [(instance, nodes, cell)])}."""
    cells = {}
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text(errors="replace").splitlines():
            text = raw.split("$")[0].strip().lower()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        current = None
        for line in lines:
            fields = line.split()
            if fields[0] == ".subckt":
                current = fields[1]
                cells[current] = ([field for field in fields[2:] if "=" not in field], [])
            elif fields[0] == ".ends":
                current = None
            elif current and fields[0].startswith("x"):
                positional = [field for field in fields[1:] if "=" not in field]
                cells[current][1].append((fields[0], positional[:-1], positional[-1]))
    return cells


def internal_nets(cells, name):
    ports, instances = cells[name]
    return {node for _, nodes, _ in instances for node in nodes} - set(ports)


def bias_nodes(cells, top="vco"):
    """Hierarchical VCO nodes of each net in BIAS_NETS, as {net: [node, ...]}.

    A net of the VCO itself is one node. A net made inside each ring cell is a node in every stage.
    """
    if top not in cells or RING_CELL not in cells:
        raise BenchError(f"no subcircuit {top} or {RING_CELL} in the netlist")
    stages = [instance for instance, _, cell in cells[top][1] if cell == RING_CELL]
    if not stages:
        raise BenchError(f"{top} holds no {RING_CELL}")
    found = {}
    for net in BIAS_NETS:
        if net in internal_nets(cells, top):
            found[net] = [f"{VCO_INSTANCE}.{net}"]
        elif net in internal_nets(cells, RING_CELL):
            found[net] = [f"{VCO_INSTANCE}.{stage}.{net}" for stage in stages]
        else:
            raise BenchError(f"bias net {net} is inside neither {top} nor {RING_CELL}")
    return found


def tap_stage(cells, top="vco"):
    """The ring stage that drives the VCO's own outp and outn, and the number of stages."""
    ports = cells[RING_CELL][0]
    try:
        outputs = ports.index("outp"), ports.index("outn")
    except ValueError:
        raise BenchError(f"{RING_CELL} has no outp and outn ports") from None
    stages = [(instance, nodes) for instance, nodes, cell in cells[top][1] if cell == RING_CELL]
    taps = [instance for instance, nodes in stages
            if len(nodes) == len(ports) and (nodes[outputs[0]], nodes[outputs[1]]) == ("outp", "outn")]
    if len(taps) != 1:
        raise BenchError(f"{len(taps)} stages drive {top}'s outp and outn, one expected")
    return taps[0], len(stages)


def noise_command(output, sweep=BAND_SWEEP, devices=True):
    """A .noise of v(OUTPUT), with each device's share when DEVICES."""
    start, stop, per_decade = sweep
    return f"noise v({output}) vnoise_in dec {per_decade} {start} {stop}" + (" 1" if devices else "")


NOISE_INPUT = "Vnoise_in noise_in 0 dc 0 ac 1\nRnoise_in noise_in 0 1k"  # .noise needs an input source


def weighted_sum(name, weights):
    """A measurement-only E source whose output is the sum of weight x node over WEIGHTS."""
    controls = " ".join(f"{node} 0" for node in weights)
    gains = " ".join(f"{gain:.6e}" for gain in weights.values())
    return f"E{name} {name} 0 poly({len(weights)}) {controls} 0 {gains}"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


class VcoNoise:
    """Bias sensitivities, impulse sensitivity and .noise of the VCO at one band and vctl."""

    def __init__(self, corner, band, vctl):
        self.corner = corner
        self.band = band
        self.vctl = vctl
        self.vco_spice = ROOT / "circuits" / "vco.spice"
        self.cells = subcircuits([corner.netlist, self.vco_spice])
        self.nodes = bias_nodes(self.cells)
        self.tap, self.stages = tap_stage(self.cells)
        self.period = 1e-9 / vco.TARGET_GHZ

    def run(self, name, body):
        return spice.run(self.corner, name, body, includes=[self.vco_spice], kit=True)

    def control(self, commands):
        lines = [".control", *vco.setup_commands(), "option noopiter"]
        lines += vco.setting_commands(self.band, self.vctl, self.corner.vdd)
        return "\n".join(lines + commands + [".endc"])

    # OPERATING POINT
    def operating_point(self):
        """Node voltages at the DC point, where the ring sits balanced at its crossing."""
        name = "noise_op"
        self.run(name, "\n".join([vco.circuit(), self.control(["op", "set filetype=ascii", f"write {name}.raw"])]))
        voltages = vco.read_first_point(self.corner.workdir / f"{name}.raw")
        missing = [node for nodes in self.nodes.values() for node in nodes if node not in voltages]
        if missing or "vco_p" not in voltages:
            raise BenchError(f"operating point has no {', '.join(missing) or 'vco_p'}")
        if abs(voltages["vco_p"] - voltages["vco_n"]) > 1e-3:
            raise BenchError("the ring is not balanced at its DC point")
        return voltages

    # SENSITIVITIES
    def schedule(self):
        """Start and end of each measuring window, by net (base first), and the kick times."""
        settle, measure = STEP_WINDOW
        windows = {}
        time = START_PERIODS * self.period
        for net in ["base", *BIAS_NETS, "steady"]:
            windows[net] = (time, time + settle * self.period, time + (settle + measure) * self.period)
            time += (settle + measure) * self.period
        time += STEP_WINDOW[0] * self.period
        spacing = (KICK_SPACING + 1 / KICKS) * self.period
        kicks = time + spacing * numpy.arange(KICKS)
        return windows, kicks, kicks[-1] + (KICK_SPACING + 1) * self.period

    def transient_deck(self, voltages):
        windows, kicks, stop = self.schedule()
        edge = 10e-12
        holds = []
        held = set()
        for net, nodes in self.nodes.items():
            start, _, end = windows[net]
            for index, node in enumerate(nodes):
                value = voltages[node]
                shape = [(0, value), (start, value), (start + edge, value + BIAS_STEP), (end, value + BIAS_STEP),
                         (end + edge, value)]
                holds.append(f"Vhold_{net}{index} {node} 0 {pwl(shape)}")
                held.add(node)
        ramp, top = KICK_SHAPE
        start, _, end = windows["steady"]
        shape = [(0, 0), (start, 0), (start + edge, STEADY_CURRENT), (end, STEADY_CURRENT), (end + edge, 0)]
        for kick in kicks:
            begin = kick - ramp - top / 2
            shape += [(begin, 0), (begin + ramp, KICK_CURRENT), (begin + ramp + top, KICK_CURRENT),
                      (begin + 2 * ramp + top, 0)]
        step = self.period / RING_STEPS
        nodeset = vco.nodeset_line(voltages, vco.driven_nodes(vco.circuit()) | held)
        body = "\n".join([vco.circuit(), nodeset, "* HELD BIAS", *holds, "* KICKS", f"Ikick vco_n vco_p {pwl(shape)}",
                          self.control([f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                                        "wrdata noise_tran.txt v(vco_p) v(vco_n)"])])
        return body, windows, kicks

    def sensitivities(self, voltages):
        """Hz/V of each bias net, the ISF samples (places, s/C), the fit residual in s and the ISF mean.

        The mean comes a second way from the period's stretch under a steady differential current.
        """
        body, windows, kicks = self.transient_deck(voltages)
        self.run("noise_tran", body)
        waves = edges.read_wrdata(self.corner.workdir / "noise_tran.txt", ["v(vco_p)", "v(vco_n)"])
        rising = edges.crossings(waves["time"], waves["v(vco_p)"] - waves["v(vco_n)"], 0.0, rising=True)
        rates = {}
        for net, (_, begin, end) in windows.items():
            inside = rising[(rising >= begin) & (rising < end)]
            if inside.size < STEP_WINDOW[1]:
                raise BenchError(f"{inside.size} crossings in the {net} window: the ring does not run")
            rates[net] = (inside.size - 1) / (inside[-1] - inside[0])
        if abs(rates["base"] * self.period - 1) > 0.05:
            raise BenchError(f"ring runs at {rates['base'] / 1e9:.4f} GHz with its bias held, not near the lock point")
        gains = {net: (rates[net] - rates["base"]) / BIAS_STEP for net in BIAS_NETS}
        after = rising[rising > kicks[0] - 2 * self.period]
        places, shifts, residual = noise.kick_shifts(after, kicks, KICK_SETTLE * self.period)
        charge = KICK_CURRENT * sum(KICK_SHAPE)
        steady = (rates["base"] / rates["steady"] - 1) / STEADY_CURRENT
        return rates["base"], gains, places, shifts / charge, residual, steady

    # NOISE
    def bias_noise(self, gains):
        """Frequency noise (Hz per root Hz) of each bias source and of all of them together.

        Each node of a net gets the net's gain over its number of nodes, because the stages match.
        Returns {source: (frequency, density)} with "total", and the beta_bias devices' share of
        the total.
        """
        sources = {}
        for net, nodes in self.nodes.items():
            for node in nodes:
                sources.setdefault(BIAS_NETS[net], {})[node] = gains[net] / len(nodes)
        sources["total"] = {node: gain for weights in list(sources.values()) for node, gain in weights.items()}
        cards = [weighted_sum(f"sum_{source}", weights) for source, weights in sources.items()]
        commands = ["op"]
        for index, source in enumerate(sources):
            commands += [noise_command(f"sum_{source}", devices=source == "total"), f"setplot noise{2 * index + 1}",
                         f"wrdata noise_{source}.txt onoise_spectrum"]
        commands += ["set filetype=ascii", "write noise_bias.raw"]
        self.run("noise_bias", "\n".join([vco.circuit(), NOISE_INPUT, "* MEASUREMENT ONLY", *cards,
                                          self.control(commands)]))
        spectra = {source: noise.read_spectrum(self.corner.workdir / f"noise_{source}.txt", "onoise_spectrum")
                   for source in sources}
        frequency, _, devices = noise.contributions(*spice.read_raw(self.corner.workdir / "noise_bias.raw"))
        if not numpy.allclose(frequency, spectra["total"][0]):
            raise BenchError("the bias noise runs disagree on their frequencies")
        return spectra, (frequency, noise.contribution(devices, ".xbias."))

    def ring_noise(self, voltages):
        """Differential noise current of the tap stage's own devices, outputs held at the crossing."""
        level = voltages["vco_p"]
        cards = [f"Vheld_p vco_p 0 {level:.6f}", f"Vheld_n vco_n 0 {level:.6f}",
                 "* MEASUREMENT ONLY", "Hdiff diff 0 poly(2) vheld_p vheld_n 0 0.5 -0.5"]
        commands = ["op", noise_command("diff", RING_SWEEP), "setplot noise1", "set filetype=ascii",
                    "write noise_ring.raw"]
        self.run("noise_ring", "\n".join([vco.circuit(), NOISE_INPUT, *cards, self.control(commands)]))
        frequency, _, devices = noise.contributions(*spice.read_raw(self.corner.workdir / "noise_ring.raw"))
        return frequency, noise.contribution(devices, f".{VCO_INSTANCE}.{self.tap}.")


def pump_noise(corner, vctl, setting=DEFAULT_SETTING):
    """Output current noise (A per root Hz) of the pump with both halves on, and beta_bias's share."""
    vdd = corner.vdd
    body = f"""
Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Visel0 isel0 0 {vdd * setting[0]}
Visel1 isel1 0 {vdd * setting[1]}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vforce vctl 0 {vctl}
{NOISE_INPUT}

* BIAS, OUTPUTS LOADED AS THE USERS LOAD THEM
xbias en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias
Xvco_load iref_vco iref_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xilfd_load iref_ilfd iref_ilfd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xpump up upb dn dnb en isel0 isel1 iref_cp vctl vdda 0 charge_pump

* MEASUREMENT ONLY
Hsense sense 0 vforce 1

.control
set num_threads=1
{noise_command("sense")}
setplot noise1
set filetype=ascii
write noise_pump.raw
.endc
"""
    spice.run(corner, "noise_pump", body)
    frequency, total, devices = noise.contributions(*spice.read_raw(corner.workdir / "noise_pump.raw"))
    return frequency, total, noise.contribution(devices, ".xbias.")


def filter_noise(corner, vctl):
    """Short-circuit noise current (A per root Hz) of the filter at vctl, R1's thermal noise above all."""
    body = f"""
Vdd vdda 0 {corner.vdd}
Vpreset preset 0 0
Vdrive vctl 0 {vctl}
xfilter vctl preset vmid vdda 0 loop_filter
{NOISE_INPUT}

* MEASUREMENT ONLY
Hsense sense 0 vdrive 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{noise_command("sense")}
setplot noise1
wrdata noise_filter.txt onoise_spectrum
.endc
"""
    spice.run(corner, "noise_filter", body)
    return noise.read_spectrum(corner.workdir / "noise_filter.txt", "onoise_spectrum")
