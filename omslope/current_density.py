#!/usr/bin/env python3
#==============================================================================
# current_density.py     block current density against the process ratings
#==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from omslope.edges import crossings
from omslope.waveform import read_columns, run_folder

DATA_FILE    = "current.dat"
REPORT_FILE  = "current_density.md"
DECK_FILE    = "bench/current.sp"
DEF_FILE     = "build/block/omslope_block.def"
LEF_FILE     = "lef/oms_lsbuf_integrator.lef"
MACRO        = "oms_lsbuf_integrator"
COLUMNS      = ("time", "i(vddp)", "i(vssp)", "i(vpadp)", "i(vddm)", "i(vssm)", "i(vpadm)", "v(dat)")
LINES        = {"DP": "p", "DM": "m"}
PROBES       = {"VDD": "vdd", "VSS": "vss", "PAD": "vpad"}
SETTLE_NS    = 20.0     # DC levels are averaged over this window
SETTLED_MA   = 0.02     # largest change of a mean between the last two windows
END_SLACK_NS = 0.001    # the waveform may end this much before the deck's stop
BUS_HEIGHT   = 1.0      # um, least height of a Metal4 bus in the LEF
MA           = 1e3

# SG13G2 Process Specification, section 2.15 Maximum Current Densities,
# 11 years at 105 C. A line up to the narrow width is rated by its current
# (mA), a wider one by its width (mA/um); cuts are rated each (mA). The
# specification gives no rating and no derating above 105 C, so the 125 C
# corners are held to these figures too, and the report says so.
RATING_NOTE  = ("Ratings: SG13G2 Process Specification, section 2.15, 11 years at 105 C. "
                "The specification gives no rating and no derating at 125 C, so a run at "
                "125 C (ss, ff) is held to the 105 C ratings.")
NARROW       = {"Metal1": (0.36, 0.36), "Metal2": (0.30, 0.60), "Metal3": (0.30, 0.60),
                "Metal4": (0.30, 0.60), "Metal5": (0.30, 0.60)}
LINE_RATING  = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                "TopMetal1": 15.0, "TopMetal2": 16.0}
CUT_RATING   = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
                "TopVia1": 1.4, "TopVia2": 10.0}


class DensityError(Exception):
    pass


def line_rating(layer, width):
    if layer not in LINE_RATING:
        raise DensityError(f"no rating for a line on {layer}")
    narrow, current = NARROW.get(layer, (0.0, 0.0))
    return current if width <= narrow else LINE_RATING[layer] * width


def cut_rating(layer, cuts):
    if layer not in CUT_RATING:
        raise DensityError(f"no rating for a cut on {layer}")
    return CUT_RATING[layer] * cuts


#------------------------------------------------------------------------------
# Currents
#------------------------------------------------------------------------------

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def deck_stop(path):
    """Stop time (s) of the one tran line of a deck."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: no deck")
    stops = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["tran"]:
            match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([munpf]?)s?", words[2].lower()) \
                if len(words) >= 3 else None
            if not match:
                raise DensityError(f"{path}: garbled tran line {line.strip()!r}")
            stops.append(float(match.group(1)) * SCALE[match.group(2)])
    if len(stops) != 1:
        raise DensityError(f"{path}: {len(stops)} tran lines, expected one")
    return stops[0]


def mean_between(time, values, start, stop, path):
    samples = [v for t, v in zip(time, values) if start <= t <= stop]
    if not samples:
        raise DensityError(f"{path}: no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return sum(samples) / len(samples)


def read_currents(path, stop):
    """Worst DC and worst charging current (mA) of each LSBUF pin, by line, of a
    waveform that runs to the deck's stop time and ends settled."""
    columns = read_columns(path, COLUMNS, DensityError)
    time, dat = columns["time"], columns["v(dat)"]
    if time[-1] < stop - END_SLACK_NS * 1e-9:
        raise DensityError(f"{path}: the waveform ends at {time[-1] * 1e9:.3f} ns, "
                           f"before the deck's stop at {stop * 1e9:.3f} ns")
    middle = (max(dat) + min(dat)) / 2
    edges = sorted(crossings(time, dat, middle, time[0], time[-1], +1) +
                   crossings(time, dat, middle, time[0], time[-1], -1))
    if len(edges) != 2:
        raise DensityError(f"{path}: expected a J to K and a K to J data edge, found {len(edges)}")

    window = SETTLE_NS * 1e-9
    settled = edges + [time[-1]]
    if settled[0] - window < time[0]:
        raise DensityError(f"{path}: no {SETTLE_NS:g} ns of J before the first data edge")
    currents = {}
    for line, suffix in LINES.items():
        for pin, probe in PROBES.items():
            values = columns[f"i({probe}{suffix})"]
            dc = 0.0
            for instant in settled:
                samples = [v for t, v in zip(time, values) if instant - window <= t <= instant]
                if not samples:
                    raise DensityError(f"{path}: no samples in the {SETTLE_NS:g} ns before "
                                       f"{instant * 1e9:.1f} ns")
                dc = max(dc, abs(sum(samples) / len(samples)))
            last = mean_between(time, values, time[-1] - window, time[-1], path)
            before = mean_between(time, values, time[-1] - 2 * window, time[-1] - window, path)
            if abs(last - before) * MA > SETTLED_MA:
                raise DensityError(f"{path}: i({probe}{suffix}) is not settled at the end: its mean "
                                   f"moves {abs(last - before) * MA:.4f} mA between the last two "
                                   f"{SETTLE_NS:g} ns windows, more than {SETTLED_MA:g} mA")
            peak = max(abs(v) for t, v in zip(time, values) if t >= settled[0] - window)
            currents[(line, pin)] = {"dc": dc * MA, "charging": peak * MA}
    return currents


#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

@dataclass
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def contains(self, other, slack=1e-6):
        return (self.x1 - slack <= other.x1 and other.x2 <= self.x2 + slack and
                self.y1 - slack <= other.y1 and other.y2 <= self.y2 + slack)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


@dataclass
class Cuts:
    layer: str
    box: Rect
    centres: list


@dataclass
class Block:
    components: dict = field(default_factory=dict)     # name: (master, x, y, orient)
    pins: dict = field(default_factory=dict)           # name: (net, [(layer, Rect)])
    shapes: dict = field(default_factory=dict)         # net: [(layer, Rect)]
    cuts: dict = field(default_factory=dict)           # net: [Cuts]
    connections: dict = field(default_factory=dict)    # net: [(instance, pin)]


def statements(text, section, path):
    match = re.search(rf"^{section}\s+\d+\s*;(.*?)^END {section}\b", text, re.S | re.M)
    if not match:
        raise DensityError(f"{path}: no {section} section")
    return [s.strip() for s in match.group(1).split(";") if s.strip()]


def numbers(words, path, what):
    try:
        return [float(word) for word in words]
    except ValueError:
        raise DensityError(f"{path}: {what}: not a number in {' '.join(words)!r}") from None


def read_vias(text, scale, path):
    """Generated vias of the DEF: name: (cut layer, [cut centre offsets], metal half sizes)."""
    vias = {}
    for statement in statements(text, "VIAS", path):
        name = statement.split()[1]
        fields = dict(re.findall(r"\+\s*(\w+)\s+([^+]+)", statement))
        try:
            lower, cut, upper = fields["LAYERS"].split()
            size_x, size_y = numbers(fields["CUTSIZE"].split(), path, name)
            space_x, space_y = numbers(fields["CUTSPACING"].split(), path, name)
            enclosure = numbers(fields["ENCLOSURE"].split(), path, name)
            rows, cols = (int(word) for word in fields["ROWCOL"].split())
        except (KeyError, ValueError):
            raise DensityError(f"{path}: via {name} is not a generated via array") from None
        if rows < 1 or cols < 1 or len(enclosure) != 4:
            raise DensityError(f"{path}: via {name} has a garbled ROWCOL or ENCLOSURE")
        pitch_x, pitch_y = (size_x + space_x) / scale, (size_y + space_y) / scale
        offsets = [((c - (cols - 1) / 2) * pitch_x, (r - (rows - 1) / 2) * pitch_y)
                   for r in range(rows) for c in range(cols)]
        half_x = (cols * size_x + (cols - 1) * space_x) / 2 / scale + enclosure[0] / scale
        half_y = (rows * size_y + (rows - 1) * space_y) / 2 / scale + enclosure[1] / scale
        vias[name] = (cut, offsets, half_x, half_y)
    return vias


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: no DEF file")
    text = path.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    if not units:
        raise DensityError(f"{path}: no UNITS DISTANCE MICRONS")
    scale = float(units.group(1))
    block = Block()
    vias = read_vias(text, scale, path)

    # components
    for statement in statements(text, "COMPONENTS", path):
        match = re.match(r"-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)",
                         statement, re.S)
        if not match:
            raise DensityError(f"{path}: unplaced or garbled component {statement.split()[1]}")
        name, master, x, y, orient = match.groups()
        block.components[name] = (master, float(x) / scale, float(y) / scale, orient)

    # pins, each box placed at its FIXED origin
    for statement in statements(text, "PINS", path):
        name = statement.split()[1]
        net = re.search(r"\+\s*NET\s+(\S+)", statement)
        place = re.search(r"\+\s*(?:FIXED|PLACED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+N\b", statement)
        boxes = re.findall(r"\+\s*LAYER\s+(\S+)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)",
                           statement)
        if not net or not place or not boxes:
            raise DensityError(f"{path}: pin {name} has no net, no placement in orientation N or no box")
        ox, oy = (float(v) for v in place.groups())
        block.pins[name] = (net.group(1), [
            (layer, Rect((ox + float(a)) / scale, (oy + float(b)) / scale,
                         (ox + float(c)) / scale, (oy + float(d)) / scale))
            for layer, a, b, c, d in boxes])

    # special nets: paths of a width and via placements
    for statement in statements(text, "SPECIALNETS", path):
        net = statement.split()[1]
        shapes, cut_arrays = [], []
        for piece in re.split(r"\+\s*ROUTED|\bNEW\b", statement)[1:]:
            words = piece.split()
            points = []
            for a, b in re.findall(r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)\s*\)", piece):
                if points:
                    a = points[-1][0] if a == "*" else a
                    b = points[-1][1] if b == "*" else b
                points.append((a, b))
            layer = words[0]
            via = re.search(r"\)\s+(\S+)\s*$", piece.strip())
            if via and via.group(1) in vias:
                (x, y), = points
                cut, offsets, half_x, half_y = vias[via.group(1)]
                x, y = float(x) / scale, float(y) / scale
                box = Rect(x - half_x, y - half_y, x + half_x, y + half_y)
                cut_arrays.append(Cuts(cut, box, [(x + dx, y + dy) for dx, dy in offsets]))
            elif len(points) == 2 and "*" not in points[0]:
                width = float(words[1]) / scale
                (ax, ay), (bx, by) = ((float(a) / scale, float(b) / scale) for a, b in points)
                if ay == by:
                    rect = Rect(min(ax, bx), ay - width / 2, max(ax, bx), ay + width / 2)
                elif ax == bx:
                    rect = Rect(ax - width / 2, min(ay, by), ax + width / 2, max(ay, by))
                else:
                    raise DensityError(f"{path}: {net}: a diagonal path")
                shapes.append((layer, rect))
            else:
                raise DensityError(f"{path}: {net}: unread special wire {piece.strip()[:60]!r}")
        block.shapes[net] = shapes
        block.cuts[net] = cut_arrays

    # signal connections
    for statement in statements(text, "NETS", path):
        net = statement.split()[1]
        block.connections[net] = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", statement.split("+")[0])
    return block


def read_lef(path, macro):
    """Size and pin rectangles of one macro: (width, height, {pin: [(layer, Rect)]})."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: no LEF file")
    text = path.read_text()
    body = re.search(rf"^MACRO {macro}\b(.*?)^END {macro}\b", text, re.S | re.M)
    if not body:
        raise DensityError(f"{path}: no macro {macro}")
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body.group(1))
    if not size:
        raise DensityError(f"{path}: {macro} has no SIZE")
    pins = {}
    for name, pin in re.findall(r"^\s*PIN (\S+)(.*?)^\s*END \1\b", body.group(1), re.S | re.M):
        layer, rects = None, []
        for line in pin.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if layer is None or len(words) != 5:
                    raise DensityError(f"{path}: {macro} pin {name}: garbled RECT {line.strip()!r}")
                rects.append((layer, Rect(*numbers(words[1:], path, f"pin {name}"))))
        pins[name] = rects
    width, height = numbers(size.groups(), path, "SIZE")
    return width, height, pins


def placed(rect, x, y, height, orient):
    if orient == "N":
        return Rect(x + rect.x1, y + rect.y1, x + rect.x2, y + rect.y2)
    if orient == "FS":
        return Rect(x + rect.x1, y + height - rect.y2, x + rect.x2, y + height - rect.y1)
    raise DensityError(f"orientation {orient} is not N or FS")


#------------------------------------------------------------------------------
# Paths
#------------------------------------------------------------------------------

@dataclass
class Element:
    line: str           # DP or DM
    path: str           # VDD, VSS or PAD
    name: str
    layer: str
    size: str           # width or cut count, as printed
    current: float      # mA
    rating: float       # mA

    @property
    def ratio(self):
        return self.current / self.rating


def supply_elements(block, line, instance, net, macro, current):
    """Straps, arrays and cuts from the TopMetal1 pins to one LSBUF's buses of a net."""
    master, x, y, orient = block.components[instance]
    width, height, pins = macro
    buses = [placed(r, x, y, height, orient) for layer, r in pins.get(net, [])
             if layer == "Metal4" and r.height >= BUS_HEIGHT]
    if not buses:
        raise DensityError(f"{instance}: no Metal4 bus of {net} in the LEF")
    shapes = block.shapes.get(net, [])
    cuts = block.cuts.get(net, [])
    elements, straps = [], {}
    for number, bus in enumerate(sorted(buses, key=lambda r: r.y1), start=1):
        label = f"{net} bus {number}"
        share = current / len(buses)
        metal5 = [r for layer, r in shapes if layer == "Metal5" and r.contains(bus)]
        if not metal5:
            raise DensityError(f"{instance}: {label} has no Metal5 strap on it")
        via4 = [c for a in cuts if a.layer == "Via4" and bus.contains(a.box) for c in a.centres]
        landings = sorted((a for a in cuts if a.layer == "TopVia1" and metal5[0].contains(a.box)),
                          key=lambda a: a.box.x1)
        hanging = [a for a in cuts if a.layer == "TopVia1" and overlap(a.box, metal5[0])
                   and not metal5[0].contains(a.box)]
        if hanging:
            raise DensityError(f"{instance}: {label}: a TopVia1 array at x {hanging[0].box.x1:.2f} "
                               f"hangs off its Metal5 strap")
        if not via4:
            raise DensityError(f"{instance}: {label} has no Via4 to its Metal5 strap")
        if not landings:
            raise DensityError(f"{instance}: {label} is fed by no TopMetal1 strap")

        # each landing takes the bus length nearer to it than to another
        centres = [(a.box.x1 + a.box.x2) / 2 for a in landings]
        bounds = [bus.x1] + [(a + b) / 2 for a, b in zip(centres, centres[1:])] + [bus.x2]
        for k, (array, centre) in enumerate(zip(landings, centres)):
            left, right = bounds[k], bounds[k + 1]
            taken = share * (right - left) / bus.width
            reach = share * max(centre - left, right - centre) / bus.width
            span_cuts = sum(1 for cx, cy in via4 if left <= cx < right or (k == len(centres) - 1 and cx == right))
            if span_cuts == 0:
                raise DensityError(f"{instance}: {label} has no Via4 between x {left:.2f} and {right:.2f}")
            strap = [r for layer, r in shapes if layer == "TopMetal1" and r.contains(array.box)]
            if not strap:
                raise DensityError(f"{instance}: {label}: TopVia1 at x {centre:.2f} lies under no TopMetal1 strap")
            where = f"x {centre:.2f}"
            elements += [
                Element(line, net, f"{label}, TopVia1 array at {where}", "TopVia1",
                        f"{len(array.centres)} cuts", taken, cut_rating("TopVia1", len(array.centres))),
                Element(line, net, f"{label}, Metal5 strap beside {where}", "Metal5",
                        f"{metal5[0].height:.2f} um", reach, line_rating("Metal5", metal5[0].height)),
                Element(line, net, f"{label}, Via4 cuts from x {left:.2f} to {right:.2f}", "Via4",
                        f"{span_cuts} cuts", taken, cut_rating("Via4", span_cuts)),
            ]
            key = (strap[0].x1, strap[0].x2)
            straps[key] = straps.get(key, 0.0) + taken
    return elements, straps


def pad_elements(block, line, instance, pin, macro, current):
    """Metal3 cross sections from the LSBUF's PAD buses to the block pin."""
    master, x, y, orient = block.components[instance]
    width, height, pins = macro
    metal3 = [placed(r, x, y, height, orient) for layer, r in pins.get("PAD", []) if layer == "Metal3"]
    exits = [r for layer, r in pin if layer == "Metal3"]
    if not metal3:
        raise DensityError(f"{instance}: no Metal3 PAD in the LEF")
    if len(exits) != 1 or not any(overlap(exits[0], r) for r in metal3):
        raise DensityError(f"{line}: the block pin is not one Metal3 box on the PAD of {instance}")
    rects = metal3 + exits

    # The two PAD buses carry half the current each (N4 and P4 are split
    # evenly between the halves), and one section the whole of it.
    elements = []
    edge = x + width
    breaks = sorted({r.x1 for r in rects} | {r.x2 for r in rects} |
                    ({edge} if exits[0].x1 < edge < exits[0].x2 else set()))
    for left, right in zip(breaks, breaks[1:]):
        middle = (left + right) / 2
        spans = merged([(r.y1, r.y2) for r in rects if r.x1 <= middle <= r.x2])
        if not spans:
            raise DensityError(f"{line}: the PAD path has a gap at x {middle:.2f}")
        if len(spans) > 2:
            raise DensityError(f"{line}: {len(spans)} Metal3 PAD pieces at x {middle:.2f}")
        part = current / len(spans)
        name = "block pin" if left >= edge - 1e-6 else "LSBUF PAD Metal3"
        for bottom, top in spans:
            elements.append(Element(line, "PAD", f"{name}, x {left:.2f} to {right:.2f}, y {bottom:.2f} to {top:.2f}",
                                    "Metal3", f"{top - bottom:.2f} um", part, line_rating("Metal3", top - bottom)))
    return elements


def overlap(a, b):
    return a.x1 < b.x2 and b.x1 < a.x2 and a.y1 < b.y2 and b.y1 < a.y2


def merged(spans):
    result = []
    for low, high in sorted(spans):
        if result and low <= result[-1][1] + 1e-6:
            result[-1][1] = max(result[-1][1], high)
        else:
            result.append([low, high])
    return result


def elements_of(block, macro, currents, state):
    lsbufs = {name: c for name, c in block.components.items() if c[0] == MACRO}
    if not lsbufs:
        raise DensityError(f"no {MACRO} in the block")
    elements, straps, driven = [], {}, []
    for instance in sorted(lsbufs):
        lines = [net for net, ends in block.connections.items()
                 if (instance, "PAD") in ends and ("PIN", net) in ends]
        if len(lines) != 1 or lines[0] not in LINES:
            raise DensityError(f"{instance}: PAD reaches no block pin of {sorted(LINES)}")
        line = lines[0]
        driven.append(line)
        for net in ("VDD", "VSS"):
            found, taken = supply_elements(block, line, instance, net, macro, currents[(line, net)][state])
            elements += found
            for key, value in taken.items():
                straps[(net, key)] = straps.get((net, key), 0.0) + value
        pin = block.pins.get(line)
        if pin is None:
            raise DensityError(f"no block pin {line}")
        elements += pad_elements(block, line, instance, pin[1], macro, currents[(line, "PAD")][state])

    if sorted(driven) != sorted(LINES):
        raise DensityError(f"the block's LSBUF cells drive {', '.join(sorted(driven))}, "
                           f"not one each of {', '.join(sorted(LINES))}")

    # a strap takes its landings on every LSBUF, all of it from one end
    for (net, (x1, x2)), current in sorted(straps.items()):
        elements.append(Element("both", net, f"TopMetal1 strap and pin at x {x1:.2f} to {x2:.2f}",
                                "TopMetal1", f"{x2 - x1:.2f} um", current, line_rating("TopMetal1", x2 - x1)))
    return elements


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def report(currents, block, macro):
    states = {state: elements_of(block, macro, currents, state) for state in ("dc", "charging")}
    lines = ["| State | Line | Path | Element | Layer | Width or cuts | Current (mA) | Rating (mA) | Ratio |",
             "|---|---|---|---|---|---|---|---|---|"]
    for state, elements in states.items():
        for e in elements:
            lines.append(f"| {state} | {e.line} | {e.path} | {e.name} | {e.layer} | {e.size} | "
                         f"{e.current:.3f} | {e.rating:.3f} | {e.ratio:.3f} |")
    worst = max((e for elements in states.values() for e in elements), key=lambda e: e.ratio)
    figures = {"ratio_max": worst.ratio}
    for state, prefix in (("dc", "idc"), ("charging", "ipk")):
        for pin in PROBES:
            figures[f"{prefix}_{pin.lower()}_ma"] = max(currents[(line, pin)][state] for line in LINES)
    return figures, worst, "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m omslope.current_density")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--def", dest="def_file", default=DEF_FILE)
    parser.add_argument("--lef", default=LEF_FILE)
    parser.add_argument("--deck", default=DECK_FILE)
    args = parser.parse_args(argv)

    folder = run_folder(args.folder, "current_density")
    if folder is None:
        return 1
    try:
        currents = read_currents(folder / DATA_FILE, deck_stop(args.deck))
        figures, worst, table = report(currents, read_def(args.def_file), read_lef(args.lef, MACRO))
    except DensityError as failure:
        print(f"current_density: {failure}", file=sys.stderr)
        return 1

    (folder / REPORT_FILE).write_text(
        "Block current density, written by python3 -m omslope.current_density\n\n"
        f"{RATING_NOTE}\n\n"
        f"Worst: {worst.name} ({worst.line}, {worst.path}), {worst.current:.3f} mA "
        f"against {worst.rating:.3f} mA\n\n{table}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
