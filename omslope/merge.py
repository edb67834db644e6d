#!/usr/bin/env python3
#==============================================================================
# merge.py               parallel fingers of an extracted netlist merged
#==============================================================================

import argparse
import re
import sys
from pathlib import Path

from omslope.netlist import is_comment, logical_lines

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED     = ("w", "ad", "as", "pd", "ps")
SUFFIXES   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$",
                        re.IGNORECASE)


class MergeError(Exception):
    pass


#------------------------------------------------------------------------------
# Parsing
#------------------------------------------------------------------------------

def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def mos_instance(words):
    """Name, nodes, model and parameters of a MOS line, or None for another line."""
    if len(words) < 6 or words[0][0] not in "xX" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{words[0]}: stray word {word!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"{words[0]}: no {key}")

    # the merged device writes its own m, and ngspice takes the last of two
    if "m" in parameters:
        raise MergeError(f"{words[0]}: m={parameters['m']} given, only fingers without m are merged")
    if number(parameters.get("ng", "1")) != 1:
        raise MergeError(f"{words[0]}: only single fingers with ng = 1 are merged")
    return words[0], words[1:5], words[5], parameters


#------------------------------------------------------------------------------
# Merging
#------------------------------------------------------------------------------

def merge(text):
    """The netlist with every group of equal parallel MOS fingers as one device of m fingers."""
    groups = {}
    body_lines = []
    subcircuit = None
    subcircuits = 0
    for line in logical_lines(text):
        if is_comment(line):
            body_lines.append(line)
            continue
        words = line.split()
        keyword = words[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if len(words) < 2:
                raise MergeError(f"subcircuit without a name: {line.strip()!r}")
            if subcircuit is not None:
                raise MergeError(f".subckt {words[1]} opens inside .subckt {subcircuit}")
            subcircuit = words[1]
            subcircuits += 1
            body_lines.append(line)
            continue
        if keyword == ".ends":
            if subcircuit is None:
                raise MergeError(f"{line.strip()!r} closes no subcircuit")
            # the name is required so that a netlist cut inside its .ends line fails
            if len(words) < 2 or words[1].lower() != subcircuit.lower():
                raise MergeError(f"{line.strip()!r} does not name .subckt {subcircuit}")
            subcircuit = None
            body_lines.append(line)
            continue
        if subcircuit is None:
            raise MergeError(f"line outside any subcircuit: {line.strip()!r}")

        # fingers grouped within their subcircuit
        parsed = mos_instance(words)
        if parsed is None:
            body_lines.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = parsed
        first, second = sorted((drain, source))
        flipped = drain != first
        fixed = tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED))
        key = (subcircuits, model, first, gate, second, bulk, number(parameters["w"]), fixed)
        if key not in groups:
            groups[key] = {"count": 0, "w": 0.0, "area_first": 0.0, "area_second": 0.0,
                           "perimeter_first": 0.0, "perimeter_second": 0.0}
            body_lines.append(("mos", key))
        group = groups[key]
        drain_area, source_area = number(parameters.get("ad", "0")), number(parameters.get("as", "0"))
        drain_perimeter, source_perimeter = number(parameters.get("pd", "0")), number(parameters.get("ps", "0"))
        if flipped:
            drain_area, source_area = source_area, drain_area
            drain_perimeter, source_perimeter = source_perimeter, drain_perimeter
        group["count"] += 1
        group["w"] += number(parameters["w"])
        group["area_first"] += drain_area
        group["area_second"] += source_area
        group["perimeter_first"] += drain_perimeter
        group["perimeter_second"] += source_perimeter

    if subcircuit is not None:
        raise MergeError(f".subckt {subcircuit} has no .ends")
    if subcircuits == 0:
        raise MergeError("no subcircuit")

    out = []
    index = 0
    for line in body_lines:
        if isinstance(line, tuple):
            _, model, first, gate, second, bulk, _, fixed = line[1]
            group = groups[line[1]]
            extra = " ".join(f"{k}={v}" for k, v in fixed)
            count = group["count"]
            out.append(f"XM{index} {first} {gate} {second} {bulk} {model} "
                       f"w={group['w'] / count:.6g} m={count} "
                       f"ad={group['area_first'] / count:.6g} as={group['area_second'] / count:.6g} "
                       f"pd={group['perimeter_first'] / count:.6g} ps={group['perimeter_second'] / count:.6g}"
                       + (f" {extra}" if extra else ""))
            index += 1
        else:
            out.append(line)
    note = "* parallel fingers merged by python3 -m omslope.merge"
    return "\n".join([note] + out) + "\n", sum(g["count"] for g in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m omslope.merge")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        merged, fingers, devices = merge(Path(args.netlist).read_text())
    except (MergeError, OSError) as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(merged)
    print(f"merge: {fingers} fingers in {devices} devices, wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
