#==============================================================================
# liberty_tables.py      Liberty groups and table lookups for tests
#==============================================================================

from omslope import specify


class TableError(Exception):
    pass


#------------------------------------------------------------------------------
# Groups
#------------------------------------------------------------------------------

def cell_group(library, cell):
    for group in library.children("cell"):
        if group.arguments == [cell]:
            return group
    raise TableError(f"no cell {cell} in the Liberty")


def pin_group(cell, pin):
    for group in cell.children("pin"):
        if group.arguments == [pin]:
            return group
    raise TableError(f"no pin {pin} in cell {cell.arguments[0]}")


def capacitance(library, cell, pin):
    return float(pin_group(cell_group(library, cell), pin).attributes["capacitance"])


def timing_groups(library, cell, pin, related, kind):
    """Timing groups of a pin with this related pin and timing type."""
    return [timing for timing in pin_group(cell_group(library, cell), pin).children("timing")
            if timing.attributes["related_pin"] == related
            and timing.attributes.get("timing_type", "combinational") == kind]


def timing_table(library, cell, pin, related, kind, table):
    for timing in timing_groups(library, cell, pin, related, kind):
        for child in timing.groups:
            if child.kind == table:
                return specify.table(child)
    raise TableError(f"{cell}: no {table} of {kind} from {related} to {pin}")


def energy_groups(library, cell):
    """[(output, related pin, {'rise'/'fall': table})] of a cell."""
    found = []
    for pin in cell_group(library, cell).children("pin"):
        for group in pin.children("internal_power"):
            tables = {child.kind[:-len("_power")]: specify.table(child) for child in group.groups
                      if child.kind in ("rise_power", "fall_power")}
            if set(tables) != {"rise", "fall"}:
                raise TableError(f"{cell}/{pin.arguments[0]}: an energy group lacks a table")
            found.append((pin.arguments[0], group.attributes["related_pin"], tables))
    return found


#------------------------------------------------------------------------------
# Lookup
#------------------------------------------------------------------------------

def bracket(axis, value, what):
    if len(axis) < 2:
        raise TableError(f"{what}: an index of {len(axis)} values")
    if not axis[0] <= value <= axis[-1]:
        raise TableError(f"{what}: {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    for k in range(len(axis) - 1):
        if value <= axis[k + 1]:
            return k, (value - axis[k]) / (axis[k + 1] - axis[k])
    return len(axis) - 2, 1.0


def lookup(entry, slew, load, what="table"):
    """Bilinear value of a Liberty table inside its grid."""
    slews, loads, values = entry
    i, u = bracket(slews, slew, f"{what} slew")
    j, v = bracket(loads, load, f"{what} load")
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
