import os
import pathlib
import re
import resource
import subprocess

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


def run(corner, name, body, includes=(), temp=None, kit=False):
    """Write NAME.sp in the corner's folder around BODY, run it and return the printed figures.

    BODY holds the circuit, the sources and a .control block that prints figures as 'name = value'.
    TEMP overrides the corner's temperature (a temperature-end run inside one corner). Any ngspice
    error, failed measure or missing figure raises SimulationError.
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


def cpu_seconds():
    """CPU seconds of this bench and of every simulation it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu():
    """Print the CPU seconds so far, for the run-time record."""
    print(f"cpu_s = {cpu_seconds():.1f}")
