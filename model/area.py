import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
CELL_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
LOGIC_TOP = "hazel_logic"

# Footprint over the drawn w x l. A MOS device adds its source and drain with contacts and the
# spacing to its neighbours, and a resistor its heads. A MIM plate adds the plate spacing (0.84 um)
# and the metal 3 enclosure (0.14 um a side) on each axis.
MOS_FACTOR = 2.0
RESISTOR_FACTOR = 1.5
MIM_MARGIN = 1.12  # um
PNP_UM2 = 3.98 * 3.98  # the kit's fixed layout of the only PNP with a model


class AreaError(RuntimeError):
    pass


# NETLIST

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    """Instances of each .subckt as (model, parameters), from the SPICE files in PATHS."""
    subcircuits = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise AreaError(f"{path}: no such netlist")
        current = None
        for line in logical_lines(path.read_text(errors="replace")):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if current is not None or len(fields) < 2:
                    raise AreaError(f"{path}: .subckt not understood: {line!r}")
                current = fields[1]
                subcircuits[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"{path}: .ends outside a subcircuit")
                current = None
            elif current is None:
                raise AreaError(f"{path}: line outside a subcircuit: {line!r}")
            elif keyword[0] == "x":
                subcircuits[current].append(instance(path, line))
            elif keyword[0] == "c":
                continue  # wire estimates, not devices
            else:
                raise AreaError(f"{path}: element not understood: {line!r}")
        if current is not None:
            raise AreaError(f"{path}: {current} has no .ends")
    return subcircuits


def instance(path, line):
    fields = line.split()
    nodes = [field for field in fields[1:] if "=" not in field]
    if not nodes:
        raise AreaError(f"{path}: instance without a model: {line!r}")
    parameters = {}
    for field in fields[1:]:
        if "=" not in field:
            continue
        key, value = field.split("=", 1)
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise AreaError(f"{path}: parameter not a number: {field!r}") from None
    return nodes[-1], parameters


# KIT CELLS

def cell_areas(lef_path):
    """Area of every standard cell in the kit's LEF, in um2."""
    lef_path = pathlib.Path(lef_path)
    if not lef_path.is_file():
        raise AreaError(f"{lef_path}: no cell library")
    areas = {}
    macro = None
    for line in lef_path.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "MACRO":
            macro = fields[1]
        elif macro and len(fields) >= 4 and fields[0] == "SIZE" and fields[2] == "BY":
            areas[macro] = float(fields[1]) * float(fields[3])
            macro = None
    if not areas:
        raise AreaError(f"{lef_path}: no cell sizes")
    return areas


def default_lef():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_LEF


def default_liberty():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_LIBERTY


# LOGIC
# Until the logic goes through the stock flow, its area is the cells of a plain yosys synthesis,
# without placement, as the analog devices are counted without routing.

def read_chip_area(text, top):
    """Cell area in um2 that yosys's stat -liberty printed for module TOP."""
    found = re.findall(rf"Chip area for (?:top )?module '\\?{re.escape(top)}': *([0-9.eE+-]+)", text)
    if len(found) != 1:
        raise AreaError(f"yosys printed {len(found)} chip areas for {top}")
    try:
        area = float(found[0])
    except ValueError:
        raise AreaError(f"chip area {found[0]!r} is not a number") from None
    if not area > 0:
        raise AreaError(f"chip area of {top} is {area}")
    return area


def logic_um2(sources=None, liberty=None, top=LOGIC_TOP):
    """Standard-cell area of the logic TOP in um2, synthesised from SOURCES to the kit's cells."""
    sources = sorted(sources or (ROOT / "rtl").glob("*.sv"))
    liberty = pathlib.Path(liberty or default_liberty())
    if not sources or not all(pathlib.Path(source).is_file() for source in sources):
        raise AreaError("no logic sources")
    if not liberty.is_file():
        raise AreaError(f"{liberty}: no cell library")
    script = "; ".join([f"read_liberty -lib {liberty}", "read_verilog -sv " + " ".join(map(str, sources)),
                        f"synth -top {top} -flatten", f"dfflibmap -liberty {liberty}", f"abc -liberty {liberty}",
                        "opt_clean", f"stat -liberty {liberty}"])
    try:
        result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    except OSError as error:
        raise AreaError(f"yosys did not run: {error}") from None
    if result.returncode != 0:
        raise AreaError(f"yosys failed: {(result.stderr or result.stdout).strip()[-400:]}")
    return read_chip_area(result.stdout, top)


# AREA

def device_area(model, parameters):
    """Footprint of one kit device in um2, or None when MODEL is not a kit device."""
    count = parameters.get("mult", parameters.get("m", 1.0))

    def drawn(margin=0.0):
        try:
            return (parameters["w"] + margin) * (parameters["l"] + margin) * count
        except KeyError:
            raise AreaError(f"{model} without w or l") from None

    if re.match(r"sky130_fd_pr__[np]fet_", model):
        return MOS_FACTOR * drawn()
    if model.startswith("sky130_fd_pr__cap_mim"):
        return drawn(MIM_MARGIN)
    if model.startswith("sky130_fd_pr__res_"):
        return RESISTOR_FACTOR * drawn()
    if model.startswith("sky130_fd_pr__pnp_"):
        return PNP_UM2 * count
    return None


def area_um2(top, subcircuits, cells):
    """Active area of TOP and everything under it, in um2."""
    totals = {}

    def total(name, path):
        if name in path:
            raise AreaError("subcircuits instantiate each other: " + " > ".join(path + (name,)))
        if name in totals:
            return totals[name]
        area = 0.0
        for model, parameters in subcircuits[name]:
            device = device_area(model, parameters)
            if device is not None:
                area += device
            elif model in subcircuits:
                area += total(model, path + (name,))
            elif model in cells:
                area += cells[model]
            else:
                raise AreaError(f"{name}: no area for {model}")
        totals[name] = area
        return area

    if top not in subcircuits:
        raise AreaError(f"no subcircuit {top}")
    return total(top, ())


def analog_mm2(top="hazel_pll", circuits=None, lef=None):
    paths = sorted((circuits or ROOT / "circuits").glob("*.spice"))
    if not paths:
        raise AreaError("no netlists")
    return area_um2(top, read_subcircuits(paths), cell_areas(lef or default_lef())) / 1e6


def estimate_mm2():
    """Analog devices of hazel_pll and the cells of the logic, in mm2, and each part."""
    parts = {"analog": analog_mm2(), "logic": logic_um2() / 1e6}
    return sum(parts.values()), parts
