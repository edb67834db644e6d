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


def energy_table(group):
    """A power table as (slews, loads, values); an input's own table has no
    load axis, and its loads are None."""
    if "index_2" in group.attributes:
        return specify.table(group)
    slews = specify.numbers(group.attributes["index_1"][0])
    rows = [specify.numbers(row) for row in group.attributes["values"]]
    if len(rows) != 1 or len(rows[0]) != len(slews):
        raise TableError(f"a one-axis {group.kind} table of {len(rows)} rows")
    return slews, None, [[value] for value in rows[0]]


def energy_groups(library, cell):
    """[(pin, related pin, {'rise'/'fall': table})] of a cell; an input's own
    energy is related to the input itself."""
    found = []
    for pin in cell_group(library, cell).children("pin"):
        name = pin.arguments[0]
        for group in pin.children("internal_power"):
            tables = {child.kind[:-len("_power")]: energy_table(child) for child in group.groups
                      if child.kind in ("rise_power", "fall_power")}
            if set(tables) != {"rise", "fall"}:
                raise TableError(f"{cell}/{name}: an energy group lacks a table")
            related = group.attributes.get("related_pin")
            if related is None and pin.attributes.get("direction") != "input":
                raise TableError(f"{cell}/{name}: an output energy group has no related pin")
            found.append((name, related or name, tables))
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
    """Bilinear value of a Liberty table inside its grid; a table without a
    load axis is read along its slews alone."""
    slews, loads, values = entry
    i, u = bracket(slews, slew, f"{what} slew")
    if loads is None:
        return (1 - u) * values[i][0] + u * values[i + 1][0]
    j, v = bracket(loads, load, f"{what} load")
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
