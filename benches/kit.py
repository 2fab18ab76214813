import re

import spice


class KitError(RuntimeError):
    pass


def subcircuits(names):
    """Text of the named standard cells, read from the kit's cell netlist.

    A deck that carries only its own cells runs faster than one that includes the whole library,
    because ngspice then holds far less in memory through the transient.
    """
    path = spice.kit_cells()
    if not path.is_file():
        raise KitError(f"{path}: no cell netlist")
    text = path.read_text(errors="replace")
    found = []
    for name in sorted(set(names)):
        match = re.search(rf"^\.subckt {re.escape(name)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise KitError(f"{path}: no cell {name}")
        found.append(match.group(0))
    return "\n".join(found)


# LOCK DETECTOR LOAD
# What lock_detect presents on each monitor input after synthesis: the xor2 of its toggle flop,
# the first mux4 and the first dlygate4sd3 of its delay line, and about 100 um of wire, as div_clk.
MONITOR_CELLS = ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__mux4_1", "sky130_fd_sc_hd__dlygate4sd3_1"]
MONITOR_WIRE = 12e-15


def monitor_load(net, supply, ground="0"):
    """Lines for the lock detector's input cells and wire on NET, with the cells on SUPPLY."""
    rails = f"{ground} {ground} {supply} {supply}"
    return "\n".join([
        f"X{net}_toggle {ground} {net} {rails} {net}_toggle sky130_fd_sc_hd__xor2_1",
        f"X{net}_group {net} {ground} {ground} {ground} {ground} {ground} {rails} {net}_group sky130_fd_sc_hd__mux4_1",
        f"X{net}_stage {net} {rails} {net}_stage sky130_fd_sc_hd__dlygate4sd3_1",
        f"Cw_{net} {net} {ground} {MONITOR_WIRE:g}",
    ])
