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
