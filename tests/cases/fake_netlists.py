#==============================================================================
# fake_netlists.py       empty subcircuits of every library cell
#==============================================================================

from omslope.cells import CELLS
from omslope.liberty import LIBRARY


def write(folder):
    """One netlist a cell, with the cell table's ports and no devices."""
    for name in LIBRARY:
        ports = " ".join(pin.name for pin in CELLS[name].pins)
        (folder / f"{name}.spice").write_text(f"* {name}\n.subckt {name} {ports}\n.ends {name}\n")
