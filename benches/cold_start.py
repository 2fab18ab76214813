import pathlib
import re
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import blocks  # noqa: E402
import vco  # noqa: E402

BENCH = BENCHES / "cold_start_tb.sv"
CORNER_TABLE = ROOT / "tests" / "cases" / "model_corners.txt"
TABLE_COLUMNS = ("vdd_v", "kvco_ghz_per_v", "cover_low_ghz", "cover_high_ghz", "free_ghz", "trim_code",
                 "trim_step_ghz", "mmd_fmax_ghz", "mismatch_pct")
NOMINAL_ICP = 50e-6  # default setting
LAST_BAND = 31
RESULT = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class BenchError(RuntimeError):
    pass


# INPUTS

def read_table(path=CORNER_TABLE):
    """Rows of the logic bench's corner table by corner name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no corner table")
    rows = {}
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != len(TABLE_COLUMNS) + 1:
            raise BenchError(f"{path}: line not understood: {line.strip()!r}")
        try:
            rows[fields[0]] = {name: float(value) for name, value in zip(TABLE_COLUMNS, fields[1:])}
        except ValueError:
            raise BenchError(f"{path}: line not understood: {line.strip()!r}") from None
    if not rows:
        raise BenchError(f"{path}: no corners")
    return rows


def table_row(rows, corner_name):
    """The corner's own row, or for a crossing (ss_cold) the row of its process."""
    for name in (corner_name, corner_name.split("_")[0]):
        if name in rows:
            return rows[name]
    raise BenchError(f"no divider figures for corner {corner_name}")


def band_ends(corner):
    """Band 0 and band 31 at vmid, in GHz."""
    oscillator = vco.Vco(corner, tag="start_vco")
    mid = corner.vdd / 2
    fast, slow = oscillator.measure([(0, mid), (LAST_BAND, mid)], span=blocks.SEARCH_SPAN)
    if not fast > slow > 0:
        raise BenchError(f"band 0 at {fast:.4f} GHz is not faster than band {LAST_BAND} at {slow:.4f} GHz")
    return fast, slow


def parameters(vdd, ends, measured, row):
    """Top-level parameters of the cold-start bench from the corner's figures."""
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
        "FREE_GHZ": row["free_ghz"],
        "FREE_CODE": int(row["trim_code"]),
        "TRIM_STEP": row["trim_step_ghz"],
        "FMAX_GHZ": row["mmd_fmax_ghz"],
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
    """Cold start to lock of the model at this corner, in us."""
    row = table_row(read_table(), corner.name)
    values = parameters(corner.vdd, band_ends(corner), measured, row)
    return read_result(run(corner.workdir, values))
