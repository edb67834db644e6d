#!/usr/bin/env python3
#==============================================================================
# specify.py             Verilog specify delays from the Liberty tables
#==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Grid point whose typical delay the Verilog carries: PREDRV into an LSBUF
# input, the LSBUF into the 100 pF middle of the USB range.
REFERENCE = {
    "oms_predrv":           (0.2, 0.2),
    "oms_lsbuf_integrator": (1.2, 100.0),
}

TYPICAL = "tt"
BEGIN   = "  specify\n"
END     = "  endspecify\n"


class SpecifyError(Exception):
    pass


#------------------------------------------------------------------------------
# Liberty reader
#------------------------------------------------------------------------------

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|^]+)|(.))', re.S)


@dataclass
class Group:
    kind:       str
    arguments:  list
    attributes: dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        comment, string, word, mark = match.groups()
        if comment:
            continue
        if string is not None:
            found.append(("string", string[1:-1]))
        elif word is not None:
            found.append(("word", word))
        elif mark is not None and not mark.isspace():
            found.append(("mark", mark))
    return found


def parse(text):
    items = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(items):
            raise SpecifyError("Liberty ends inside a group")
        item = items[position]
        if expected is not None and item[1] != expected:
            raise SpecifyError(f"Liberty: expected {expected!r}, found {item[1]!r}")
        position += 1
        return item

    def body(group):
        while True:
            kind, name = take()
            if name == "}":
                return group
            if kind == "mark":
                raise SpecifyError(f"Liberty: unexpected {name!r}")
            _, mark = take()
            if mark == ":":
                values = []
                while items[position][1] != ";":
                    values.append(take()[1])
                take(";")
                group.attributes[name] = " ".join(values)
            elif mark == "(":
                arguments = []
                while items[position][1] != ")":
                    value = take()[1]
                    if value != ",":
                        arguments.append(value)
                take(")")
                if items[position][1] == "{":
                    take("{")
                    group.groups.append(body(Group(name, arguments)))
                else:
                    take(";")
                    group.attributes[name] = arguments
            else:
                raise SpecifyError(f"Liberty: unexpected {mark!r} after {name}")

    take("library")
    take("(")
    name = take()[1]
    take(")")
    take("{")
    return body(Group("library", [name]))


def numbers(text):
    return [float(value) for value in text.replace(",", " ").split()]


def table(group):
    values = [numbers(row) for row in group.attributes["values"]]
    return numbers(group.attributes["index_1"][0]), numbers(group.attributes["index_2"][0]), values


#------------------------------------------------------------------------------
# Delays
#------------------------------------------------------------------------------

ENABLE     = "three_state_enable"
DISABLE    = "three_state_disable"
DIRECTIONS = ("cell_rise", "cell_fall")
LEVELS     = {"cell_rise": "1", "cell_fall": "0"}
PRIMITIVES = {"positive_unate": "bufif1", "negative_unate": "bufif0"}


@dataclass(frozen=True)
class Arc:
    sense:  str
    tables: dict


@dataclass(frozen=True)
class Driver:
    pin:       str
    output:    str
    primitive: str
    level:     str
    enable:    float
    disable:   float


def arcs(library, cell):
    """{(related pin, output, timing type): Arc} of a cell."""
    found = {}
    for group in library.children("cell"):
        if group.arguments != [cell]:
            continue
        for pin in group.children("pin"):
            for timing in pin.children("timing"):
                key = (timing.attributes["related_pin"], pin.arguments[0],
                       timing.attributes.get("timing_type", "combinational"))
                if key in found:
                    raise SpecifyError(f"{cell} {key[0]} to {key[1]}: two {key[2]} arcs")
                found[key] = Arc(timing.attributes.get("timing_sense", ""),
                                 {child.kind: table(child) for child in timing.groups
                                  if child.kind in DIRECTIONS})
        return found
    raise SpecifyError(f"no cell {cell} in the Liberty")


def value_at(entry, point, what):
    slews, loads, values = entry
    if point[0] not in slews or point[1] not in loads:
        raise SpecifyError(f"{what}: the reference point {point} is not on the grid")
    return values[slews.index(point[0])][loads.index(point[1])]


def reference_values(cell, libraries):
    """{(related pin, output): {timing type: (sense, {direction: ns})}} at the
    reference point of the typical corner's tables, so that each lies within
    their range. Every corner must hold the same arcs."""
    if TYPICAL not in libraries:
        raise SpecifyError(f"no Liberty of the {TYPICAL} corner")
    point = REFERENCE[cell]
    typical = arcs(libraries[TYPICAL], cell)
    shape = {key: (arc.sense, set(arc.tables)) for key, arc in typical.items()}
    for corner, library in libraries.items():
        other = arcs(library, cell)
        if {key: (arc.sense, set(arc.tables)) for key, arc in other.items()} != shape:
            raise SpecifyError(f"{cell}: the arcs at {corner} differ from those at {TYPICAL}")

    paths = {}
    for (pin, output, kind), arc in sorted(typical.items()):
        values = {direction: value_at(entry, point, f"{cell} {pin} to {output}")
                  for direction, entry in arc.tables.items()}
        paths.setdefault((pin, output), {})[kind] = (arc.sense, values)
    return paths


def three_state(cell, pin, output, kinds):
    """Enable and disable arcs of a three-state path, each of one direction."""
    what = f"{cell} {pin} to {output}"
    for kind in (ENABLE, DISABLE):
        if kind not in kinds:
            raise SpecifyError(f"{what}: no {kind} arc")
        if len(kinds[kind][1]) != 1:
            raise SpecifyError(f"{what}: the {kind} arc needs one delay table, "
                               f"it has {len(kinds[kind][1])}")
    if set(kinds) != {ENABLE, DISABLE}:
        raise SpecifyError(f"{what}: three-state arcs mixed with {sorted(set(kinds) - {ENABLE, DISABLE})}")
    (sense, enable), (_, disable) = kinds[ENABLE], kinds[DISABLE]
    if set(enable) == set(disable):
        raise SpecifyError(f"{what}: the disable arc does not leave the level of the enable arc")
    return sense, enable, disable


def path_delays(cell, libraries):
    """[(related pin, output, delays)], delays being (rise, fall) or, for a
    three-state output, (rise, fall, turn-off) with the disable delay last."""
    delays = []
    for (pin, output), kinds in sorted(reference_values(cell, libraries).items()):
        # iverilog -gspecify takes a change to z from the path of the later
        # enable, whose rise or fall is an enable delay; the turn-off value
        # keeps that change on a disable delay
        if ENABLE in kinds or DISABLE in kinds:
            _, enable, disable = three_state(cell, pin, output, kinds)
            both = {**enable, **disable}
            delays.append((pin, output, (both["cell_rise"], both["cell_fall"],
                                         next(iter(disable.values())))))
            continue
        both = {}
        for _, values in kinds.values():
            if set(values) & set(both):
                raise SpecifyError(f"{cell} {pin} to {output}: two arcs of one direction")
            both.update(values)
        if set(both) != set(DIRECTIONS):
            raise SpecifyError(f"{cell} {pin} to {output}: no rise and fall delay")
        delays.append((pin, output, (both["cell_rise"], both["cell_fall"])))
    return delays


def drivers(cell, libraries):
    """[Driver] of each three-state path: the level that its enable arc
    drives, the primitive that its sense needs, and both delays."""
    found = []
    for (pin, output), kinds in sorted(reference_values(cell, libraries).items()):
        if ENABLE not in kinds and DISABLE not in kinds:
            continue
        sense, enable, disable = three_state(cell, pin, output, kinds)
        if sense not in PRIMITIVES:
            raise SpecifyError(f"{cell} {pin} to {output}: enable sense {sense or 'missing'}")
        (direction, value), = enable.items()
        found.append(Driver(pin, output, PRIMITIVES[sense], LEVELS[direction],
                            value, next(iter(disable.values()))))
    return found


#------------------------------------------------------------------------------
# Verilog
#------------------------------------------------------------------------------

DRIVER_LINE = re.compile(r"^[ \t]*bufif[01]\b.*$", re.M)
DRIVER      = re.compile(r"[ \t]*(?P<primitive>bufif[01])\s*"
                         r"#\(\s*(?P<rise>\w+)\s*,\s*(?P<fall>\w+)\s*,\s*(?P<turnoff>\w+)\s*\)\s*"
                         r"(?P<name>\w+)\s*\(\s*(?P<output>\w+)\s*,\s*1'b(?P<level>[01])\s*,"
                         r"\s*(?P<pin>\w+)\s*\)\s*;\s*")
DELAY_LINE  = re.compile(r"^(?P<indent>[ \t]*)localparam\s+real\s+(?P<name>(?:ENABLE|DISABLE)_\w+)"
                         r"\s*=[^;\n]*;[ \t]*$", re.M)


def block_text(delays):
    width = max(len(f"({pin} => {output})") for pin, output, _ in delays)
    lines = [BEGIN.rstrip("\n")]
    for pin, output, values in delays:
        path = f"({pin} => {output})"
        lines.append(f"    {path:<{width}} = ({', '.join(f'{value:.3f}' for value in values)});")
    lines.append(END.rstrip("\n"))
    return "\n".join(lines) + "\n"


def with_block(verilog, delays):
    """Verilog text with its specify block replaced, or put before endmodule."""
    block = block_text(delays)
    start = verilog.find(BEGIN)
    if start >= 0:
        end = verilog.find(END, start)
        if end < 0:
            raise SpecifyError("the written specify block has no end")
        return verilog[:start] + block + verilog[end + len(END):]
    position = verilog.rfind("endmodule")
    if position < 0:
        raise SpecifyError("no endmodule")
    return verilog[:position] + block + "\n" + verilog[position:]


def delay_names(driver):
    return f"ENABLE_{driver.pin}", f"DISABLE_{driver.pin}"


def check_drivers(verilog, found):
    """Each three-state path needs one bufif driver of the Liberty's level and
    primitive, whose rise and fall are its enable delay and whose turn-off is
    its disable delay. The model holds no other driver."""
    wanted = {(driver.pin, driver.output): driver for driver in found}
    seen = set()
    for line in DRIVER_LINE.finditer(verilog):
        match = DRIVER.fullmatch(line.group(0))
        if match is None:
            raise SpecifyError(f"unparsed driver: {line.group(0).strip()}")
        key = (match["pin"], match["output"])
        if key in seen:
            raise SpecifyError(f"driver {match['name']}: a second driver from {key[0]} to {key[1]}")
        if key not in wanted:
            raise SpecifyError(f"driver {match['name']}: no three-state arc from "
                               f"{key[0]} to {key[1]} in the Liberty")
        seen.add(key)
        driver = wanted[key]
        if (match["primitive"], match["level"]) != (driver.primitive, driver.level):
            raise SpecifyError(f"driver {match['name']}: the Liberty needs {driver.primitive} "
                               f"to 1'b{driver.level}")
        enable, disable = delay_names(driver)
        if (match["rise"], match["fall"], match["turnoff"]) != (enable, enable, disable):
            raise SpecifyError(f"driver {match['name']}: its delays must be "
                               f"({enable}, {enable}, {disable})")
    missing = sorted(set(wanted) - seen)
    if missing:
        raise SpecifyError("no driver in the model for " +
                           ", ".join(f"{pin} to {output}" for pin, output in missing))


def with_drivers(verilog, found):
    """Verilog text with the delay of each three-state driver rewritten."""
    pins = [driver.pin for driver in found]
    if len(set(pins)) != len(pins):
        raise SpecifyError("two three-state outputs share a control pin")
    check_drivers(verilog, found)

    values = {}
    for driver in found:
        enable, disable = delay_names(driver)
        values[enable], values[disable] = driver.enable, driver.disable
    lines = list(DELAY_LINE.finditer(verilog))
    names = [line["name"] for line in lines]
    if sorted(names) != sorted(values):
        raise SpecifyError(f"the model's delays {sorted(names)} are not those of its "
                           f"drivers {sorted(values)}")
    if not lines:
        return verilog

    width = max(len(name) for name in names)
    text, position = [], 0
    for line in lines:
        text.append(verilog[position:line.start()])
        text.append(f"{line['indent']}localparam real {line['name']:<{width}} = "
                    f"{values[line['name']]:.3f};")
        position = line.end()
    text.append(verilog[position:])
    return "".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m omslope.specify")
    parser.add_argument("cell", choices=sorted(REFERENCE))
    parser.add_argument("--lib", nargs="+", required=True, help="CORNER=FILE for each corner")
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        libraries = {}
        for item in args.lib:
            corner, _, path = item.partition("=")
            if not path:
                raise SpecifyError(f"{item!r} is not CORNER=FILE")
            libraries[corner] = parse(Path(path).read_text())
        text = with_block(Path(args.verilog).read_text(), path_delays(args.cell, libraries))
        text = with_drivers(text, drivers(args.cell, libraries))
    except (SpecifyError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"specify: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
