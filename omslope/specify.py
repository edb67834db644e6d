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

def arcs(library, cell):
    """{(related pin, output, timing type): {'cell_rise'/'cell_fall': table}} of a cell."""
    found = {}
    for group in library.children("cell"):
        if group.arguments != [cell]:
            continue
        for pin in group.children("pin"):
            for timing in pin.children("timing"):
                key = (timing.attributes["related_pin"], pin.arguments[0],
                       timing.attributes.get("timing_type", "combinational"))
                found[key] = {child.kind: table(child) for child in timing.groups
                              if child.kind in ("cell_rise", "cell_fall")}
        return found
    raise SpecifyError(f"no cell {cell} in the Liberty")


def value_at(entry, point, what):
    slews, loads, values = entry
    if point[0] not in slews or point[1] not in loads:
        raise SpecifyError(f"{what}: the reference point {point} is not on the grid")
    return values[slews.index(point[0])][loads.index(point[1])]


def path_delays(cell, libraries):
    """[(related pin, output, rise ns, fall ns)] at the reference point of the typical
    corner's tables, so that each lies within their range. Every corner must hold
    the same arcs."""
    if TYPICAL not in libraries:
        raise SpecifyError(f"no Liberty of the {TYPICAL} corner")
    point = REFERENCE[cell]
    typical = arcs(libraries[TYPICAL], cell)
    for corner, library in libraries.items():
        other = arcs(library, cell)
        if {key: set(entry) for key, entry in other.items()} != \
           {key: set(entry) for key, entry in typical.items()}:
            raise SpecifyError(f"{cell}: the arcs at {corner} differ from those at {TYPICAL}")

    paths = {}
    for (pin, output, _), entries in sorted(typical.items()):
        for direction, entry in entries.items():
            paths.setdefault((pin, output), {})[direction] = \
                value_at(entry, point, f"{cell} {pin} to {output}")
    delays = []
    for (pin, output), entries in sorted(paths.items()):
        if set(entries) != {"cell_rise", "cell_fall"}:
            raise SpecifyError(f"{cell} {pin} to {output}: no rise and fall delay")
        delays.append((pin, output, entries["cell_rise"], entries["cell_fall"]))
    return delays


#------------------------------------------------------------------------------
# Verilog
#------------------------------------------------------------------------------

def block_text(delays):
    width = max(len(f"({pin} => {output})") for pin, output, _, _ in delays)
    lines = [BEGIN.rstrip("\n")]
    for pin, output, rise, fall in delays:
        path = f"({pin} => {output})"
        lines.append(f"    {path:<{width}} = ({rise:.3f}, {fall:.3f});")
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
    except (SpecifyError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"specify: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
