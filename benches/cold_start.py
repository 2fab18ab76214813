import pathlib
import re
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import blocks  # noqa: E402
import vco  # noqa: E402

BENCH = BENCHES / "cold_start_tb.sv"
NOMINAL_ICP = 50e-6  # default setting
LAST_BAND = 31
RESULT = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class BenchError(RuntimeError):
    pass


# INPUTS

def band_ends(corner):
    """Band 0 and band 31 at vmid, in GHz."""
    oscillator = vco.Vco(corner, tag="start_vco")
    mid = corner.vdd / 2
    fast, slow = oscillator.measure([(0, mid), (LAST_BAND, mid)], span=blocks.SEARCH_SPAN)
    if not fast > slow > 0:
        raise BenchError(f"band 0 at {fast:.4f} GHz is not faster than band {LAST_BAND} at {slow:.4f} GHz")
    return fast, slow


def parameters(vdd, ends, measured, divider, fmax_ghz):
    """Top-level parameters of the cold-start bench, each from a block run of the same model run.

    ENDS are band_ends. MEASURED is blocks.measure: the VCO's gain at the lock point, the pump's
    currents at the default setting and the filter's fitted R1, C1 and C2. DIVIDER is
    blocks.free_rates: the trim code the calibration finds and the free rates at that code, at
    code 0 and at code 31, in Hz. FMAX_GHZ is blocks.mmd_bound.
    """
    sink, source = measured["currents"][blocks.DEFAULT_SETTING]
    return {
        "VDD": vdd,
        "FAST_GHZ": ends[0],
        "SLOW_GHZ": ends[1],
        "KVCO": measured["kvco"] / 1e9,
        "PUMP": (sink + source) / 2 / NOMINAL_ICP,
        "MISMATCH": sink / source - 1,
        "R1": measured["r1"],
        "C1": measured["c1"],
        "C2": measured["c2"],
        "FREE_GHZ": divider["free"] / 1e9,
        "FREE_CODE": int(divider["code"]),
        "FREE_LOWEST_GHZ": divider["lowest"] / 1e9,
        "FREE_HIGHEST_GHZ": divider["highest"] / 1e9,
        "FMAX_GHZ": fmax_ghz,
    }


# RUN

def run(workdir, values):
    """Cold start under Icarus with VALUES as parameters; the log's path."""
    workdir = pathlib.Path(workdir)
    image = workdir / "cold_start.vvp"
    log = workdir / "cold_start.log"
    options = [f"-Pcold_start_tb.{name}={value:.6g}" if isinstance(value, float) else
               f"-Pcold_start_tb.{name}={value}" for name, value in values.items()]
    sources = [BENCH, *sorted((ROOT / "rtl").glob("*.sv")), *sorted((ROOT / "model").glob("*.sv"))]
    blocks.icarus("cold_start_tb", sources, image, log, options, error=BenchError)
    return log


def read_result(path):
    """Lock time in us from a cold-start log. A start that does not lock cleanly in one attempt fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no cold-start log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = RESULT.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in ("attempts", "cal_fail", "assertions") if name not in found]
    if missing:
        raise BenchError(f"{path}: no " + ", ".join(missing))
    if found["cal_fail"] != 0 or found["attempts"] != 1:
        raise BenchError(f"{path}: cal_fail {found['cal_fail']:g} after {found['attempts']:g} attempts")
    if found["assertions"] != 0:
        raise BenchError(f"{path}: {found['assertions']:g} model assertions failed")
    if "lock_us" not in found:
        raise BenchError(f"{path}: no lock")
    return found["lock_us"]


def start_us(corner, measured):
    """Cold start to lock of the model at this corner in us, the parameters it ran on and the divider figures.

    LOCK_LOW_GHZ and LOCK_HIGH_GHZ stay at the testbench's 0.45 and 1.60 GHz. They are the ends of
    the span the ilfd bench searches, where the divider still divided, and not a measurement,
    because the model run does not search the lock range.
    """
    ends = band_ends(corner)
    divider = blocks.free_rates(corner)
    values = parameters(corner.vdd, ends, measured, divider, blocks.mmd_bound(corner, ends[0] / 2))
    return read_result(run(corner.workdir, values)), values, divider
