#!/usr/bin/env python3
#==============================================================================
# study_bias.py          BIAS string material over corners
#==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from omslope import spice
from omslope.netlist import logical_lines

REPOSITORY = Path(__file__).resolve().parent.parent
CELL       = REPOSITORY / "cells" / "oms_bias.spice"
BENCH      = REPOSITORY / "bench" / "bias.sp"
REPORT     = REPOSITORY / "doc" / "bias_study.md"
RUNS       = REPOSITORY / "build" / "runs" / "bias" / "study"
COMMAND    = "python3 -m omslope.study_bias"

#------------------------------------------------------------------------------
# Design values and limits
#------------------------------------------------------------------------------

UNITS        = 5        # reference devices in BN1 and in BP1
C1_PF        = 1.05     # cap_cmim at cap_typ
SWING        = 0.8      # 10-90% share of VDD
ALLOWANCE    = 1.1      # predriver losses on top of iCAP
EDGE_MIN_NS  = 75.0     # USB 1.1 chapter 7
EDGE_MAX_NS  = 300.0    # USB 1.1 chapter 7
MAX_LENGTH   = 40.0     # um, one straight segment

MATERIALS    = ("rppd", "rhigh")
STRING       = ("XR1", "XR2", "XR3", "XR4")

# kit resistor models: width offset (um) and head resistance per end (ohm um)
RESISTOR_MODEL = {
    "rppd":  (0.012, 35.0),
    "rhigh": (-0.080, 80.0),
}

FIGURES = (
    "iunit_n_ua", "iunit_p_ua", "istring_ua", "icntr_ua",
    "cntr_v", "nbias1_v", "nbias2_v", "pbias1_v", "pbias2_v",
    "cbias_n_v", "cbias_p_v", "idd_on_ua", "idd_off_ua", "t_settle_ns",
)


@dataclass(frozen=True)
class Case:
    corner: str
    temp:   float

    @property
    def label(self):
        return f"{self.corner} {self.temp:g} C"

    @property
    def folder(self):
        sign = "m" if self.temp < 0 else ""
        return f"{self.corner}_{sign}{abs(self.temp):g}"


CASES = (
    Case("tt", 25),
    Case("ss", -40),
    Case("ss", 125),
    Case("ff", -40),
    Case("ff", 125),
)


class StudyError(Exception):
    pass


#------------------------------------------------------------------------------
# Netlist reading
#------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def microns(text):
    match = re.fullmatch(rf"({NUMBER})(u?)", text.strip(), re.IGNORECASE)
    if match is None:
        raise StudyError(f"not a length: {text!r}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def instances(text):
    """Map each X instance to its nodes, model and parameters."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        plain      = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        if len(plain) < 2:
            raise StudyError(f"garbled instance line: {line.strip()!r}")
        name = words[0].upper()
        if name in found:
            raise StudyError(f"instance {name} appears twice")
        found[name] = (plain[:-1], plain[-1], parameters)
    return found


@dataclass(frozen=True)
class Resistor:
    material: str
    width:    float
    length:   float


def read_string(cell_text):
    devices = instances(cell_text)
    string  = {}
    for name in STRING:
        if name not in devices:
            raise StudyError(f"string resistor {name} missing")
        nodes, model, parameters = devices[name]
        if model not in MATERIALS:
            raise StudyError(f"{name} is {model}, not one of {', '.join(MATERIALS)}")
        if parameters.get("b", "0") != "0":
            raise StudyError(f"{name} must be one straight segment (b=0)")
        for key in ("w", "l"):
            if key not in parameters:
                raise StudyError(f"{name} has no {key}")
        string[name] = Resistor(model, microns(parameters["w"]),
                                microns(parameters["l"]))
    if string["XR1"] != string["XR4"]:
        raise StudyError("R1 and R4 differ")
    if string["XR2"] != string["XR3"]:
        raise StudyError("R2 and R3 differ")
    if string["XR1"].material != string["XR2"].material:
        raise StudyError("the string mixes resistor materials")
    return string


#------------------------------------------------------------------------------
# Kit values
#------------------------------------------------------------------------------

def kit_models():
    return spice.kit_ngspice() / "models"


def kit_parameter(path, section, name):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"kit file not found: {path}")
    text  = path.read_text(encoding="utf-8", errors="replace")
    name_text = re.escape(section)
    block = re.search(rf"^\.LIB\s+{name_text}\s*$(.*?)^\.ENDL\s+{name_text}\s*$",
                      text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if block is None:
        raise StudyError(f"section {section} not found in {path}")
    line = re.search(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$",
                     block.group(1), re.MULTILINE | re.IGNORECASE)
    if line is None:
        raise StudyError(f"{name} not found in section {section} of {path}")
    value = 1.0
    for factor in line.group(1).split("*"):
        if re.fullmatch(NUMBER, factor) is None:
            raise StudyError(f"garbled {name} in {path}: {line.group(1)!r}")
        value *= float(factor)
    return value


def sheet_resistance(material, section="res_typ"):
    return kit_parameter(kit_models() / "cornerRES.lib", section, f"rsh_{material}")


def capacitor_factor(section):
    path = kit_models() / "cornerCAP.lib"
    return (kit_parameter(path, section, "cap_carea")
            / kit_parameter(path, "cap_typ", "cap_carea"))


def resistance(resistor, sheet):
    offset, head = RESISTOR_MODEL[resistor.material]
    return (sheet * resistor.length / (resistor.width + offset)
            + 2 * head / resistor.width)


def length_for(material, width, ohms, sheet):
    offset, head = RESISTOR_MODEL[material]
    length = round((ohms - 2 * head / width) * (width + offset) / sheet, 2)
    if length <= 0:
        raise StudyError(f"{material} {width:g} um wide cannot give {ohms:.0f} ohm")
    if length > MAX_LENGTH:
        raise StudyError(f"{material} needs {length:g} um, over {MAX_LENGTH:g} um")
    return length


#------------------------------------------------------------------------------
# Variants and decks
#------------------------------------------------------------------------------

def string_for(material, string):
    """Resistors of the given material with the typical values of string."""
    if string["XR1"].material == material:
        return dict(string)
    sheets = {name: sheet_resistance(name) for name in MATERIALS}
    result = {}
    for name, resistor in string.items():
        ohms   = resistance(resistor, sheets[resistor.material])
        length = length_for(material, resistor.width, ohms, sheets[material])
        result[name] = Resistor(material, resistor.width, length)
    return result


def replace_geometry(text, swaps, names=None):
    """Swap each resistor geometry of swaps for its new one, outside comments.

    With names, only the instances of those names are swapped."""
    pattern = re.compile(rf"\b({'|'.join(MATERIALS)})(\s+)w=(\S+)(\s+)l=(\S+)")
    counts  = {old: 0 for old in swaps}

    def swap(match):
        old = Resistor(match.group(1), microns(match.group(3)), microns(match.group(5)))
        if old not in swaps:
            return match.group(0)
        counts[old] += 1
        new = swaps[old]
        return (f"{new.material}{match.group(2)}w={new.width:g}u"
                f"{match.group(4)}l={new.length:g}u")

    def chosen(line):
        words = line.split()
        return not line.lstrip().startswith("*") and (names is None or (words and words[0] in names))

    lines = [pattern.sub(swap, line) if chosen(line) else line for line in text.split("\n")]
    return "\n".join(lines), counts


def variant(cell_text, bench_text, material):
    string   = read_string(cell_text)
    replaced = string_for(material, string)
    swaps    = {string[name]: replaced[name] for name in ("XR1", "XR2")}
    if len(swaps) != 2:
        raise StudyError("R1 and R2 have the same geometry")

    cell_text,  in_cell  = replace_geometry(cell_text, swaps, STRING)
    bench_text, in_bench = replace_geometry(bench_text, swaps)
    for name in ("XR1", "XR2"):
        old = string[name]
        if in_cell[old] != 2:
            raise StudyError(f"expected two resistors like {name} in the cell, "
                             f"found {in_cell[old]}")
        if in_bench[old] != 1:
            raise StudyError(f"expected one replica of {name} in the bench, "
                             f"found {in_bench[old]}")
    return cell_text, bench_text, replaced


def deck(cell_text, bench_text, corner, temp):
    lines = bench_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError("the bench has no title line")
    body = [line for line in lines[1:]
            if not re.match(r"\s*\.(include|lib|temp)\b|\s*\.param\s+vdd\b",
                            line, re.IGNORECASE)]
    return (lines[0] + "\n" + spice.header(corner, temp=temp)
            + cell_text + "\n" + "\n".join(body) + "\n")


def bench_figures(text):
    return spice.read_figures(text, FIGURES)


#------------------------------------------------------------------------------
# Figures of a case
#------------------------------------------------------------------------------

def edge_ns(vdd, c1_pf, iunit_ua):
    if iunit_ua <= 0:
        raise StudyError(f"unit current {iunit_ua} uA is not positive")
    return SWING * vdd * c1_pf / (iunit_ua / ALLOWANCE) * 1e3


@dataclass(frozen=True)
class Row:
    material: str
    case:     Case
    vdd:      float
    figures:  dict
    c1_pf:    float

    @property
    def headroom(self):
        return self.figures["pbias1_v"] - self.figures["nbias1_v"]

    @property
    def slow_ns(self):
        least = min(self.figures["iunit_n_ua"], self.figures["iunit_p_ua"])
        return edge_ns(self.vdd, self.c1_pf, least)

    @property
    def fast_ns(self):
        most = max(self.figures["iunit_n_ua"], self.figures["iunit_p_ua"])
        return edge_ns(self.vdd, self.c1_pf, most)


@dataclass(frozen=True)
class Verdict:
    material: str
    slowest:  Row
    fastest:  Row
    leakiest: Row

    @property
    def slow_margin(self):
        return (EDGE_MAX_NS - self.slowest.slow_ns) / EDGE_MAX_NS

    @property
    def fast_margin(self):
        return (self.fastest.fast_ns - EDGE_MIN_NS) / EDGE_MIN_NS

    @property
    def margin(self):
        return min(self.slow_margin, self.fast_margin)

    @property
    def passes(self):
        return (self.slowest.slow_ns <= EDGE_MAX_NS
                and self.fastest.fast_ns >= EDGE_MIN_NS)


def judge(material, rows):
    own = [row for row in rows if row.material == material]
    if not own:
        raise StudyError(f"no runs of {material}")
    return Verdict(
        material = material,
        slowest  = max(own, key=lambda row: row.slow_ns),
        fastest  = min(own, key=lambda row: row.fast_ns),
        leakiest = max(own, key=lambda row: row.figures["idd_off_ua"]),
    )


def choose(verdicts):
    """The passing material with the larger margin, None if none passes."""
    passing = [verdict for verdict in verdicts if verdict.passes]
    if not passing:
        return None
    best = max(verdict.margin for verdict in passing)
    return next(verdict for verdict in passing if verdict.margin == best)


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def run_study(cell_text, bench_text):
    jobs, keys, strings = [], [], {}
    for material in MATERIALS:
        cell, bench, strings[material] = variant(cell_text, bench_text, material)
        for case in CASES:
            folder = RUNS / f"{material}_{case.folder}"
            jobs.append((deck(cell, bench, case.corner, case.temp), str(folder), FIGURES))
            keys.append((material, case))

    results = spice.run_many(jobs)
    rows    = []
    for (material, case), figures in zip(keys, results):
        corner = spice.CORNERS[case.corner]
        rows.append(Row(material, case, corner.vdd, figures,
                        C1_PF * capacitor_factor(corner.cap)))
    return rows, strings


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |",
             "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def device_rows(cell_text):
    rows = []
    for name, (nodes, model, parameters) in instances(cell_text).items():
        if not model.startswith("sg13_hv_"):
            continue
        rows.append([f"`{name}`", f"`{model}`", parameters.get("w", ""),
                     parameters.get("l", ""), parameters.get("ng", "1"),
                     parameters.get("m", "1")])
    return rows


def render(cell_text, rows, strings, verdicts, chosen, committed):
    sheets = {name: sheet_resistance(name) for name in MATERIALS}
    typical = next(row for row in rows
                   if row.material == committed and row.case.corner == "tt")
    icap = SWING * spice.CORNERS["tt"].vdd * C1_PF / 150.0 * 1e3
    out = []

    out.append(f"<!-- Generated by `{COMMAND}` from cells/oms_bias.spice and "
               f"bench/bias.sp. Edit those and rerun the command. -->")
    out.append("")
    out.append("# BIAS cell study")
    out.append("")
    out.append(f"This file is generated by `{COMMAND}`. Every figure in it comes "
               "from that command's ngspice runs of `bench/bias.sp` on the schematic "
               "`cells/oms_bias.spice`, or from the kit's corner libraries.")
    out.append("")

    out.append("## 1. Design")
    out.append("")
    out.append(
        "BIAS sets the unit current with N = 5 reference devices in each of BN1 and BP1 "
        f"and the resistor string R1 to R4. C1 is a {C1_PF:g} pF `cap_cmim`. A 150 ns edge "
        f"over the 2.64 V 10-90% swing at 3.3 V needs iCAP = {icap:.1f} uA, and the "
        f"guide's 10% allowance for predriver losses gives iUNIT = {icap * ALLOWANCE:.1f} uA "
        "at tt. BN5 opens the string and BP5 holds PBIAS1 at VDD while BIAS_EN_N is high, "
        "so that BN1, BP1, BN3, BP3 and every LSBUF mirror are off. BN4 and BP4 are "
        "replica references of the LSBUF clamps CN1 and CP1, fed by one unit each from "
        "BP3 and BN3 and returning it to the string at NBIAS2 and PBIAS2. BN6 to BN9 and "
        "BP6 to BP10 form a unity-gain amplifier that copies the string's midpoint CMID "
        "to CNTR, so that the currents the LSBUF cells return through RD do not move it.")
    out.append("")
    out.append("The following table lists the transistors of `cells/oms_bias.spice`.")
    out.append("")
    out.append(table(["Device", "Model", "w", "l", "ng", "m"], device_rows(cell_text)))
    out.append("")
    out.append(f"The following table gives the string in both materials. The committed "
               f"cell uses {committed}, and the lengths of the other material are computed "
               "to give the same typical resistances. Resistances are at res_typ and the "
               "kit's nominal temperature.")
    out.append("")
    string_rows = []
    for material in MATERIALS:
        for name in STRING:
            resistor = strings[material][name]
            ohms     = resistance(resistor, sheets[material])
            string_rows.append([material, f"`{name}`", f"{resistor.width:g}",
                                f"{resistor.length:g}", f"{ohms:.0f}"])
    out.append(table(["Material", "Resistor", "w (um)", "l (um)", "R (ohm)"], string_rows))
    out.append("")

    out.append("## 2. Operating point")
    out.append("")
    out.append(f"The following table gives the bench figures of the committed {committed} "
               "string at tt (3.3 V, 25 C). The test units are one BN1 unit and one BP1 "
               "unit with their drains at VDD/2. `idd_on_ua` is the cell's own supply "
               "current, and `idd_off_ua` adds the currents of both test units.")
    out.append("")
    out.append(table(["Figure", "Value"],
                     [[f"`{name}`", f"{typical.figures[name]:.4g}"] for name in FIGURES]))
    out.append("")

    out.append("## 3. Corners")
    out.append("")
    out.append(
        "Each case runs `bench/bias.sp` with `cornerMOShv`, `cornerRES` and `cornerCAP` "
        "sections of its corner (tt with res_typ and cap_typ, ss with res_wcs and cap_wcs "
        "at 3.0 V, ff with res_bcs and cap_bcs at 3.6 V). The headroom is "
        "VDD - VGS(BN1) - VGS(BP1), that is PBIAS1 - NBIAS1. The edge time is "
        "t = 0.8 VDD C1 / (iUNIT / 1.1), with C1 at its corner value. The slow edge uses "
        "the smaller and the fast edge the larger of the two test-unit currents. The "
        f"limits are {EDGE_MIN_NS:g} ns minimum and {EDGE_MAX_NS:g} ns maximum "
        "(USB 1.1, chapter 7). The off current is reported without a verdict, because "
        "it does not depend on the string material.")
    out.append("")
    out.append("The following table lists every case.")
    out.append("")
    case_rows = []
    for row in rows:
        figures = row.figures
        case_rows.append([
            row.material, row.case.label, f"{row.vdd:.1f}",
            f"{figures['iunit_n_ua']:.2f}", f"{figures['iunit_p_ua']:.2f}",
            f"{row.headroom:.3f}", f"{figures['cntr_v']:.3f}",
            f"{figures['idd_off_ua']:.2g}", f"{row.c1_pf:.2f}",
            f"{row.slow_ns:.1f}", f"{row.fast_ns:.1f}"])
    out.append(table(["String", "Case", "VDD (V)", "iUNIT N (uA)", "iUNIT P (uA)",
                      "Headroom (V)", "CNTR (V)", "Off (uA)", "C1 (pF)",
                      "Slow edge (ns)", "Fast edge (ns)"], case_rows))
    out.append("")

    out.append("## 4. Choice of material")
    out.append("")
    out.append("The following table gives the extreme cases of each string and their "
               "margins to the limits.")
    out.append("")
    verdict_rows = []
    for verdict in verdicts:
        verdict_rows.append([
            verdict.material,
            f"{verdict.slowest.slow_ns:.1f} ({verdict.slowest.case.label})",
            f"{100 * verdict.slow_margin:.1f}%",
            f"{verdict.fastest.fast_ns:.1f} ({verdict.fastest.case.label})",
            f"{100 * verdict.fast_margin:.1f}%",
            f"{verdict.leakiest.figures['idd_off_ua']:.2g} ({verdict.leakiest.case.label})",
            "yes" if verdict.passes else "no"])
    out.append(table(["String", "Slowest edge (ns)", "Margin to 300 ns",
                      "Fastest edge (ns)", "Margin to 75 ns", "Largest off current (uA)",
                      "Meets edge limits"], verdict_rows))
    out.append("")
    if chosen is None:
        out.append("Neither string meets both edge limits at every case, so no material "
                   "is chosen.")
    else:
        others = [verdict for verdict in verdicts if verdict is not chosen]
        sentence = (f"The {chosen.material} string is chosen, because it meets both edge "
                    "limits at every case with the larger least margin "
                    f"({100 * chosen.margin:.1f}%")
        if others:
            sentence += ", against " + ", ".join(
                f"{100 * other.margin:.1f}% for {other.material}" for other in others)
        sentence += ")."
        out.append(sentence)
        out.append("")
        if chosen.material == committed:
            out.append(f"The committed cell uses {committed}.")
        else:
            out.append(f"The committed cell uses {committed}, not the chosen "
                       f"{chosen.material}, and must be changed.")
    out.append("")
    return "\n".join(out)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default=str(REPORT), help="report path")
    options = parser.parse_args(arguments)

    try:
        cell_text  = CELL.read_text(encoding="utf-8")
        bench_text = BENCH.read_text(encoding="utf-8")
        committed  = read_string(cell_text)["XR1"].material
        rows, strings = run_study(cell_text, bench_text)
        verdicts = [judge(material, rows) for material in MATERIALS]
        chosen   = choose(verdicts)
        report   = render(cell_text, rows, strings, verdicts, chosen, committed)
    except (OSError, StudyError, spice.SimulationError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    Path(options.out).write_text(report, encoding="utf-8")
    print(f"wrote {options.out}")
    for verdict in verdicts:
        print(f"{verdict.material}: slowest {verdict.slowest.slow_ns:.1f} ns, "
              f"fastest {verdict.fastest.fast_ns:.1f} ns, margin {100 * verdict.margin:.1f}%")
    if chosen is None:
        print("error: no string material meets the limits", file=sys.stderr)
        return 1
    if chosen.material != committed:
        print(f"error: the study chooses {chosen.material}, the cell uses {committed}",
              file=sys.stderr)
        return 1
    print(f"chosen: {chosen.material}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
