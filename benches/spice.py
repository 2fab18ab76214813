import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAULT = re.compile(r"error|failed!|timestep too small|singular matrix|aborted|fatal|cannot|could not|unknown|non-existent",
                   re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, name, vdd, temp, header, netlist, workdir, seed=""):
        self.name = name
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.workdir = pathlib.Path(workdir)
        self.seed = seed

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + " ".join(missing) + " unset")
        env = os.environ
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"], env["SIGNOFF_HEADER"],
                   env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], env.get("SIGNOFF_SEED", ""))


def kit_cells():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS


def write_deck(corner, name, body, includes=(), temp=None, kit=False):
    """Write NAME.sp in the corner's folder: the corner's models and netlist, INCLUDES, then BODY.

    TEMP overrides the corner's temperature (a temperature-end run inside one corner), and KIT adds
    the kit's standard cells. Returns the deck's path.
    """
    lines = [f"{name}", f".include {corner.header}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append(f".include {corner.netlist}")
    if kit:
        lines.append(f".include {kit_cells()}")
    lines += [f".include {pathlib.Path(path).resolve()}" for path in includes]
    lines.append(body)
    lines.append(".end")
    deck = corner.workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(corner, name, body, includes=(), temp=None, kit=False):
    """Write NAME.sp around BODY with write_deck, run it and return the printed figures.

    BODY holds the circuit, the sources and a .control block that prints figures as 'name = value'.
    Any ngspice error, failed measure or missing figure raises SimulationError.
    """
    deck = write_deck(corner, name, body, includes, temp, kit)
    log = corner.workdir / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.workdir, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    faults = [line for line in text.splitlines() if FAULT.search(line) and "compatibility" not in line]
    if result.returncode != 0 or faults:
        raise SimulationError(f"{deck}: exit {result.returncode}; " + "; ".join(faults[:5]))
    return figures(text)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_raw(path):
    """Variable names and values (points by variables) of an ngspice ASCII rawfile of real data."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no rawfile")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: not an ASCII rawfile") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise SimulationError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])

    # every point is its index followed by one value a variable
    tokens = " ".join(lines[values_at:]).split()
    if count < 1 or points < 1 or len(names) != count or len(tokens) != points * (count + 1):
        raise SimulationError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    try:
        values = numpy.array([float(token) for token in tokens]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise SimulationError(f"{path}: unreadable value") from None
    if not numpy.all(numpy.isfinite(values)):
        raise SimulationError(f"{path}: values that are not numbers")
    return names, values


def cpu_seconds():
    """CPU seconds of this bench and of every simulation it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu():
    """Print the CPU seconds so far, for the run-time record."""
    print(f"cpu_s = {cpu_seconds():.1f}")


def bench_main(name, main, errors):
    """Run a command bench's MAIN and print its CPU time; any of ERRORS ends it with one line and exit 1."""
    try:
        main()
        print_cpu()
    except (SimulationError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
