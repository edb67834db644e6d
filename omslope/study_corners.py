#!/usr/bin/env python3
#==============================================================================
# study_corners.py       LSBUF edge currents and rppd warnings over corners
#==============================================================================

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from omslope import edges
from omslope import spice
from omslope.study_bias import NUMBER, Case, StudyError, deck, instances, table
from omslope.waveform import read_columns

REPOSITORY = Path(__file__).resolve().parent.parent
CELLS      = tuple(REPOSITORY / "cells" / f"{name}.spice"
                   for name in ("oms_bias", "oms_predrv", "oms_lsbuf_integrator"))
BENCH      = REPOSITORY / "bench" / "edge_currents.sp"
LIMITS     = REPOSITORY / "signoff" / "omslope.limits.toml"
REPORT     = REPOSITORY / "doc" / "corner_study.md"
RUNS       = REPOSITORY / "build" / "runs" / "corners"
COMMAND    = "python3 -m omslope.study_corners"
DATA_FILE  = "edge_currents.dat"
RATIO_SPEC = "match_dp"

#------------------------------------------------------------------------------
# Cases and variants
#------------------------------------------------------------------------------

CASES = (
    Case("tt", 25),
    Case("ss", 125),
    Case("ss", -40),
    Case("ff", 125),
    Case("ff", -40),
)

LOADS_PF     = (350, 50)
MAIN_LOAD_PF = 350

# shares under which the report calls a current negligible
RESIDUAL_SHARE = 0.05   # residual of the C1 current
FIGHT_SHARE    = 0.01   # opposing output current of the driving one

VARIANTS = {
    "release": "first release",
    "repair":  "repair",
}

# lines of each variant by cell, put in place of the cell's own. None removes
# a line, and a line that the cell lacks goes in after the one listed before it.
VARIANT_LINES = {
    "release": {
        "oms_bias": {
            "XBN3": "XBN3  CBIAS_P  NBIAS1     VSS      VSS  sg13_hv_nmos  w=8u      l=2u    ng=20  m=1",
            "XBN4": "XBN4  CNTR     CNTR       CBIAS_P  VSS  sg13_hv_nmos  w=3.2u    l=1u    ng=8   m=1",
            "XBP3": "XBP3  CBIAS_N  PBIAS1     VDD      VDD  sg13_hv_pmos  w=31.36u  l=2u    ng=32  m=1",
            "XBP4": "XBP4  CNTR     CNTR       CBIAS_N  VDD  sg13_hv_pmos  w=27.44u  l=0.5u  ng=28  m=1",
            "XR1":  "XR1   PBIAS1   PBIAS2     VDD  rppd  w=1u  l=20u  b=0",
            "XR2":  "XR2   PBIAS2   CNTR       VDD  rppd  w=1u  l=10u  b=0",
            "XR3":  "XR3   CNTR     NBIAS2     VDD  rppd  w=1u  l=10u  b=0",
            "XR4":  "XR4   NBIAS2   NSTR       VDD  rppd  w=1u  l=20u  b=0",
        },
        "oms_lsbuf_integrator": {
            "XCN1": "XCN1  VDD   CBIAS_N  SUM   VSS  sg13_hv_nmos  w=3.2u    l=1u    ng=8    m=1",
            "XCP1": "XCP1  VSS   CBIAS_P  SUM   VDD  sg13_hv_pmos  w=27.44u  l=0.5u  ng=28   m=1",
            "XRD":  None,
            "XN4A": "XN4A  VSS   NDRV     VSS   VSS  sg13_hv_nmos  w=176u    l=0.6u  ng=440  m=1",
            "XC1":  "XC1   SUM   PAD      cap_cmim  w=6u    l=110.05u",
        },
    },
    "repair": {
        "oms_bias": {
            "XBN3": "XBN3  CBIAS_P  NBIAS1     VSS      VSS  sg13_hv_nmos  w=8u      l=2u    ng=20  m=1",
            "XBN4": "XBN4  CBIAS_N  CBIAS_N    NBIAS2   VSS  sg13_hv_nmos  w=19.2u   l=0.6u  ng=48  m=1",
            "XBP3": "XBP3  CBIAS_N  PBIAS1     VDD      VDD  sg13_hv_pmos  w=31.36u  l=2u    ng=32  m=1",
            "XBP4": "XBP4  CBIAS_P  CBIAS_P    PBIAS2   VDD  sg13_hv_pmos  w=54.88u  l=0.5u  ng=56  m=1",
            "XR1":  "XR1   PBIAS1   PBIAS2     VSS  rppd  w=1u  l=20u  b=0",
            "XR2":  "XR2   PBIAS2   CNTR       VSS  rppd  w=1u  l=10u  b=0",
            "XR3":  "XR3   CNTR     NBIAS2     VSS  rppd  w=1u  l=10u  b=0",
            "XR4":  "XR4   NBIAS2   NSTR       VSS  rppd  w=1u  l=20u  b=0",
        },
        "oms_lsbuf_integrator": {
            "XCN1": "XCN1  VDD   CBIAS_N  SUM   VSS  sg13_hv_nmos  w=6.4u    l=0.6u  ng=16   m=1",
            "XCP1": "XCP1  VSS   CBIAS_P  SUM   VDD  sg13_hv_pmos  w=19.6u   l=0.5u  ng=20   m=1",
            "XRD":  "XRD   SUM   CNTR  VSS  rppd  w=1u  l=34.76u  b=0",
            "XN4A": "XN4A  VSS   NDRV     VSS   VSS  sg13_hv_nmos  w=88u     l=0.6u  ng=220  m=1",
            "XC1":  "XC1   SUM   PAD      cap_cmim  w=6u    l=115.55u",
        },
    },
}

LSBUF = "oms_lsbuf_integrator"

# LSBUF devices with a replica of the same name in the bench
REPLICAS = ("XC1", "XRD")

FIGURES = ("c1_pf", "rd_kohm")

COLUMNS = (
    "time", "v(dp)", "v(dm)", "v(dat)",
    "v_sum", "v_cntr", "v_cbias_n", "v_cbias_p", "v_ndrv", "v_pdrv",
    "v_pbias1", "v_pbias2", "v_nbias2", "v_nstr",
    "i_p1", "i_n1", "i_cn1", "i_cp1", "i_n4", "i_p4",
)

# string nodes of BIAS and their columns
STRING_NODES = (
    ("PBIAS1", "v_pbias1"),
    ("PBIAS2", "v_pbias2"),
    ("CNTR",   "v_cntr"),
    ("NBIAS2", "v_nbias2"),
    ("NSTR",   "v_nstr"),
)

# RD terminals of the D+ LSBUF and their columns, body on VSS
RD_NODES = (
    ("SUM",  "v_sum"),
    ("CNTR", "v_cntr"),
)

#------------------------------------------------------------------------------
# vmax probes
#------------------------------------------------------------------------------

# existing benches that run BIAS enabled, scanned at every case
SCANS = ("bias", "amplifier", "clamp")

VMAX_STEPS = (1e20, 1e30, 1e40, 1e50, 1e60)
STRING     = ("XR1", "XR2", "XR3", "XR4")
ANALYSES   = ("op", "dc", "ac", "tran", "noise", "tf", "sens", "pz", "disto")

WARNING = re.compile(
    r"OSDI\(debug\)\s+(\S+):\s+WARNING:\s+V\((i[12]),c\) voltage is greater "
    r"than specified by vmax")


#------------------------------------------------------------------------------
# Cell variants
#------------------------------------------------------------------------------

def cell_names():
    return [path.stem for path in CELLS]


def variant_lines(variant):
    if variant not in VARIANT_LINES:
        raise StudyError(f"unknown variant {variant!r}")
    return VARIANT_LINES[variant]


def instance_name(line):
    words = line.split()
    return words[0].upper() if words else ""


def with_variant(cell, text, variant):
    """Cell text with the lines of the variant in place of its own."""
    lines  = variant_lines(variant).get(cell, {})
    order  = list(lines)
    counts = {name: 0 for own in VARIANT_LINES.values() for name in own.get(cell, {})}
    for line in text.split("\n"):
        if instance_name(line) in counts:
            counts[instance_name(line)] += 1

    # a line that some variant lacks may be missing, any other must be there once
    for name, count in counts.items():
        optional = any(own.get(cell, {}).get(name) is None
                       for own in VARIANT_LINES.values())
        if count > 1 or (count == 0 and not optional):
            raise StudyError(f"expected one {name} line in {cell}, found {count}")

    follow = {}
    for name in order:
        if lines[name] is not None and counts[name] == 0:
            if order.index(name) == 0:
                raise StudyError(f"no line before {name} in {cell} to put it after")
            follow.setdefault(order[order.index(name) - 1], []).append(name)

    result, placed = [], set()

    def put(name):
        placed.add(name)
        if lines.get(name) is not None:
            result.append(lines[name])
        for later in follow.get(name, []):
            put(later)

    for line in text.split("\n"):
        if instance_name(line) in counts:
            put(instance_name(line))
        else:
            result.append(line)
    lost = [name for names in follow.values() for name in names if name not in placed]
    if lost:
        raise StudyError(f"no place in {cell} for {', '.join(lost)}")
    return "\n".join(result)


def committed_variant(texts):
    """Variant whose lines the cells hold, None for neither."""
    for variant in VARIANT_LINES:
        if all(with_variant(cell, text, variant).split() == text.split()
               for cell, text in texts.items()):
            return variant
    return None


def committed_texts():
    return {path.stem: path.read_text(encoding="utf-8") for path in CELLS}


def cell_texts(variant):
    texts = committed_texts()
    return "\n".join(with_variant(cell, text, variant) for cell, text in texts.items())


def has_rd(variant):
    return variant_lines(variant)[LSBUF].get("XRD") is not None


def with_replicas(bench_text, variant):
    """Bench with the C1 and RD replicas at the geometry of the variant."""
    lines  = variant_lines(variant)[LSBUF]
    result = bench_text.split("\n")
    for name in REPLICAS:
        hits = [number for number, line in enumerate(result) if instance_name(line) == name]
        if len(hits) != 1:
            raise StudyError(f"expected one {name.lower()} replica in the bench, "
                             f"found {len(hits)}")
        if lines.get(name) is None:
            continue
        _, model, wanted = instances(lines[name])[name]
        _, held,  _      = instances(result[hits[0]])[name]
        if held != model:
            raise StudyError(f"the {name.lower()} replica is a {held}, not a {model}")
        for key in ("w", "l"):
            line, count = re.subn(rf"(\s{key}=)\S+", rf"\g<1>{wanted[key]}",
                                  result[hits[0]], flags=re.IGNORECASE)
            if count != 1:
                raise StudyError(f"expected one {key}= on the {name.lower()} replica")
            result[hits[0]] = line
    return "\n".join(result)


def damping_kohm(figures, variant):
    """RD of the run in kOhm, None for a variant without RD."""
    if "rd_kohm" not in figures:
        raise StudyError("the run printed no rd_kohm figure")
    value = figures["rd_kohm"]
    if not (isinstance(value, float) and math.isfinite(value) and value > 0):
        raise StudyError(f"RD of {value!r} kOhm is not a positive number")
    return value if has_rd(variant) else None


def with_load(bench_text, load_pf):
    pattern = re.compile(r"^\.param\s+cload\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
    text, count = pattern.subn(f".param cload={load_pf:g}p", bench_text)
    if count != 1:
        raise StudyError(f"expected one .param cload line in the bench, found {count}")
    return text


#------------------------------------------------------------------------------
# Waveform reading
#------------------------------------------------------------------------------

def read_table(path):
    return read_columns(path, COLUMNS, StudyError)


def wave_of(columns):
    return edges.Wave(columns["time"], columns["v(dp)"], columns["v(dm)"], columns["v(dat)"])


def value_at(time, values, instant):
    try:
        return edges.value_at(time, values, instant)
    except edges.EdgeError as failure:
        raise StudyError(str(failure)) from None


def mean_over(time, values, start, stop):
    """Time average of values between start and stop, linear between samples."""
    if not stop > start:
        raise StudyError(f"empty span from {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns")
    points  = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2
               for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


#------------------------------------------------------------------------------
# Edge figures
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    sense:     int       # +1 rise, -1 fall
    start:     float     # s, 10% crossing
    stop:      float     # s, 90% crossing
    slope:     float     # V/us over the 10-90% span
    unit:      float     # uA, unit of the enabled side
    other:     float     # uA, unit of the disabled side
    cn1:       float     # uA
    cp1:       float     # uA
    sum_term:  float     # uA, C1 times the SUM slope in the sense of the edge
    c1_pf:     float
    sum_shift: float     # V, SUM less CNTR
    window_n:  float     # V, CBIAS_N less CNTR
    window_p:  float     # V, CNTR less CBIAS_P
    i_n4:      float     # uA
    i_p4:      float     # uA
    v_ndrv:    float     # V
    v_sgp4:    float     # V, VDD less PDRV
    rd_kohm:   float = None   # kOhm, None without RD

    @property
    def name(self):
        return "rise" if self.sense > 0 else "fall"

    @property
    def unit_term(self):
        return self.unit - self.other

    @property
    def clamp_term(self):
        """Clamp current with the edge, CP1 less CN1 on the rise."""
        return self.sense * (self.cp1 - self.cn1)

    @property
    def rd_term(self):
        """Current leaving SUM through RD with the edge, in uA, zero without RD."""
        if self.rd_kohm is None:
            return 0.0
        return self.sense * self.sum_shift / self.rd_kohm * 1e3

    @property
    def accounted(self):
        return self.unit_term + self.clamp_term + self.rd_term + self.sum_term

    @property
    def model_slope(self):
        return self.accounted / self.c1_pf

    @property
    def residual(self):
        """Current at SUM that the four terms leave out, in uA."""
        return self.slope * self.c1_pf - self.accounted

    @property
    def opposing(self):
        """Current of the output device that works against the edge, in uA."""
        return self.i_n4 if self.sense > 0 else self.i_p4

    @property
    def driving(self):
        return self.i_p4 if self.sense > 0 else self.i_n4


def edge_figures(columns, c1_pf, vdd, sense, start, stop, high, low, rd_kohm=None):
    if not c1_pf > 0:
        raise StudyError(f"C1 of {c1_pf} pF is not positive")
    if rd_kohm is not None and not (math.isfinite(rd_kohm) and rd_kohm > 0):
        raise StudyError(f"RD of {rd_kohm} kOhm is not a positive number")
    wave = wave_of(columns)
    time = columns["time"]
    what = "D+ rise" if sense > 0 else "D+ fall"
    try:
        dead, duration = edges.edge(wave.time, wave.dp, start, stop, high, low, sense, what)
    except edges.EdgeError as failure:
        raise StudyError(str(failure)) from None
    t10, t90 = start + dead, start + dead + duration

    def mean(name):
        return mean_over(time, columns[name], t10, t90)

    def change(name):
        return value_at(time, columns[name], t90) - value_at(time, columns[name], t10)

    seconds  = t90 - t10
    cntr     = mean("v_cntr")
    enabled  = "i_n1" if sense > 0 else "i_p1"
    disabled = "i_p1" if sense > 0 else "i_n1"
    return Edge(
        sense     = sense,
        start     = t10,
        stop      = t90,
        slope     = sense * change("v(dp)") / seconds * 1e-6,
        unit      = mean(enabled) * 1e6,
        other     = mean(disabled) * 1e6,
        cn1       = mean("i_cn1") * 1e6,
        cp1       = mean("i_cp1") * 1e6,
        sum_term  = sense * c1_pf * change("v_sum") / seconds * 1e-6,
        c1_pf     = c1_pf,
        sum_shift = mean("v_sum") - cntr,
        window_n  = mean("v_cbias_n") - cntr,
        window_p  = cntr - mean("v_cbias_p"),
        i_n4      = mean("i_n4") * 1e6,
        i_p4      = mean("i_p4") * 1e6,
        v_ndrv    = mean("v_ndrv"),
        v_sgp4    = vdd - mean("v_pdrv"),
        rd_kohm   = rd_kohm,
    )


def both_edges(columns, c1_pf, vdd, rd_kohm=None):
    wave = wave_of(columns)
    try:
        jk, kj = edges.transitions(wave)
        low    = edges.level_before(wave.time, wave.dp, jk, "D+ in J")
        high   = edges.level_before(wave.time, wave.dp, kj, "D+ in K")
    except edges.EdgeError as failure:
        raise StudyError(str(failure)) from None
    rise = edge_figures(columns, c1_pf, vdd, +1, jk, kj, high, low, rd_kohm)
    fall = edge_figures(columns, c1_pf, vdd, -1, kj, wave.time[-1], high, low, rd_kohm)
    return rise, fall


def string_body(columns, body_v, nodes=STRING_NODES):
    """Largest node voltage against the resistor body, and its node."""
    worst = None
    for node, name in nodes:
        for value in columns[name]:
            if worst is None or abs(value - body_v) > abs(worst[1]):
                worst = (node, value - body_v)
    if worst is None:
        raise StudyError("no string-node samples")
    return worst


#------------------------------------------------------------------------------
# Rise/fall ratio
#------------------------------------------------------------------------------

TERMS       = ("unit", "clamp", "rd", "rest")
TERM_LABELS = {"unit": "unit", "clamp": "clamp", "rd": "RD", "rest": "rest"}


@dataclass(frozen=True)
class Ratio:
    value: float
    unit:  float
    clamp: float
    rd:    float
    rest:  float

    @property
    def dominant(self):
        return dominant_term({name: getattr(self, name) for name in TERMS})


def dominant_term(factors):
    """Term whose factor lies farthest from one on a log scale, first on a tie."""
    best = None
    for name in TERMS:
        if name not in factors:
            raise StudyError(f"no {name} factor")
        if not factors[name] > 0:
            raise StudyError(f"{name} factor {factors[name]} is not positive")
        size = abs(math.log(factors[name]))
        if best is None or size > best[1]:
            best = (name, size)
    return best[0]


def ratio(rise, fall):
    """tr/tf and its factors from the unit currents, the clamps, RD and the rest."""
    for edge in (rise, fall):
        if not edge.slope > 0:
            raise StudyError(f"{edge.name} slope {edge.slope} V/us is not positive")
        if not edge.unit_term > 0:
            raise StudyError(f"{edge.name} unit term {edge.unit_term} uA is not positive")
        if not edge.unit_term + edge.clamp_term > 0:
            raise StudyError(f"the clamps take the whole unit on the {edge.name}")
        if not edge.unit_term + edge.clamp_term + edge.rd_term > 0:
            raise StudyError(f"the clamps and RD take the whole unit on the {edge.name}")

    def after_clamps(edge):
        return 1 + edge.clamp_term / edge.unit_term

    def after_rd(edge):
        return 1 + edge.rd_term / (edge.unit_term + edge.clamp_term)

    value = fall.slope / rise.slope
    unit  = fall.unit_term / rise.unit_term
    clamp = after_clamps(fall) / after_clamps(rise)
    rd    = after_rd(fall) / after_rd(rise)
    return Ratio(value, unit, clamp, rd, value / (unit * clamp * rd))


@dataclass(frozen=True)
class Row:
    variant:    str
    case:       Case
    load_pf:    float
    rise:       Edge
    fall:       Edge
    tr_ns:      float
    tf_ns:      float
    body:       tuple    # string node and its voltage against the body
    warnings:   int
    data_edges: tuple    # s, J to K and K to J of the D+ data
    rd_body:    tuple = None   # RD node and its voltage against VSS, None without RD

    @property
    def ratio(self):
        return ratio(self.rise, self.fall)

    @property
    def edges(self):
        return (self.rise, self.fall)


def extremes(rows):
    """Rows of least and greatest tr/tf, the earlier row on a tie."""
    if not rows:
        raise StudyError("no rows to compare")
    least = greatest = rows[0]
    for row in rows[1:]:
        if row.ratio.value < least.ratio.value:
            least = row
        if row.ratio.value > greatest.ratio.value:
            greatest = row
    return least, greatest


def worst(rows):
    """Row whose tr/tf lies farthest from one on a log scale, the earlier on a tie."""
    if not rows:
        raise StudyError("no rows to compare")
    best = rows[0]
    for row in rows[1:]:
        if abs(math.log(row.ratio.value)) > abs(math.log(best.ratio.value)):
            best = row
    return best


def largest_share(rows, measure):
    """Edge whose term is the largest share of its unit, and its row."""
    if not rows:
        raise StudyError("no rows to compare")
    best = None
    for row in rows:
        for edge in row.edges:
            share = abs(measure(edge)) / edge.unit_term
            if best is None or share > best[0]:
                best = (share, row, edge)
    return best


def largest_clamp_share(rows):
    return largest_share(rows, lambda edge: edge.clamp_term)


def largest_rd_share(rows):
    return largest_share(rows, lambda edge: edge.rd_term)


def ratio_limits(text, name=RATIO_SPEC):
    """Least and greatest value of one specification row, match_dp unless named."""
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise StudyError(f"garbled limits file: {failure}") from None
    rows = [spec for spec in limits.get("spec", []) if spec.get("name") == name]
    if not rows:
        raise StudyError(f"no spec {name} in the limits file, found 0")
    if len(rows) > 1:
        raise StudyError(f"expected one spec {name} in the limits file, found {len(rows)}")
    if "min" not in rows[0] or "max" not in rows[0]:
        raise StudyError(f"spec {name} has no min or max")
    return float(rows[0]["min"]), float(rows[0]["max"])


#------------------------------------------------------------------------------
# vmax probes
#------------------------------------------------------------------------------

def kit_rppd():
    path = spice.kit_ngspice() / "models" / "resistors_mod.lib"
    if not path.is_file():
        raise StudyError(f"kit file not found: {path}")
    text  = path.read_text(encoding="utf-8", errors="replace")
    found = re.search(r"^\.subckt\s+rppd\s.*?^\.ends\s+rppd\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        raise StudyError(f"no rppd subcircuit in {path}")
    return found.group(0)


def model_vmax(source_text, card_text):
    """vmax of the kit's rppd and where it comes from, card or model default."""
    card = re.search(r"^\+?\s*vmax\s*=\s*(\S+)", card_text, re.MULTILINE | re.IGNORECASE)
    if card is not None:
        try:
            return float(card.group(1)), "card"
        except ValueError:
            raise StudyError(f"garbled vmax on the card: {card.group(1)!r}") from None
    default = re.search(rf"`MPR\w\w\(\s*vmax\s*,\s*({NUMBER})\s*,", source_text)
    if default is None:
        raise StudyError("no vmax parameter in the r3_cmc source")
    return float(default.group(1)), "default"


def kit_vmax():
    source = spice.pdk_root() / spice.KIT / "libs.tech" / "verilog-a" / "r3_cmc" / "r3_cmc.va"
    if not source.is_file():
        raise StudyError(f"kit file not found: {source}")
    return model_vmax(source.read_text(encoding="utf-8", errors="replace"), kit_rppd())


def probe_rppd(kit_text, vmax):
    """The kit's rppd as rppd_probe, with vmax set on its model card."""
    card = re.compile(r"^(\.model\s+res_rppd\s+r3_cmc\s*)$", re.MULTILINE | re.IGNORECASE)
    text, count = card.subn(lambda match: match.group(1) + f"\n+vmax={vmax:g}", kit_text)
    if count != 1:
        raise StudyError(f"expected one res_rppd model card, found {count}")
    text = re.sub(r"^\.subckt\s+rppd\b", ".subckt rppd_probe", text,
                  flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(r"^\.ends\s+rppd\b", ".ends rppd_probe", text,
                  flags=re.MULTILINE | re.IGNORECASE)


def string_words(lines):
    """Index and words of each string resistor line, all four there once."""
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() in STRING:
            if len(words) < 5 or words[4] != "rppd":
                raise StudyError(f"garbled string resistor line: {line.strip()!r}")
            found.append((index, words))
    seen = [words[0].upper() for _, words in found]
    if sorted(seen) != list(STRING):
        raise StudyError(f"expected string resistors {', '.join(STRING)}, found {seen}")
    return found


def string_lines(bias_text, model=None, body=None):
    """BIAS with the string resistors moved to another model or body node."""
    lines = bias_text.split("\n")
    for index, words in string_words(lines):
        line = lines[index]
        if body is not None:
            line = re.sub(rf"(\s){re.escape(words[3])}(\s+rppd\b)", rf"\g<1>{body}\g<2>",
                          line, count=1)
        if model is not None:
            line = re.sub(r"(\s)rppd\b", rf"\g<1>{model}", line, count=1)
        lines[index] = line
    return "\n".join(lines)


# the other supply, where the probes move the string bodies
OTHER_BODY = {"VDD": "VSS", "VSS": "VDD"}


def string_body_net(bias_text):
    """The one body net of the string resistors of BIAS."""
    nets = {words[3].upper() for _, words in string_words(bias_text.split("\n"))}
    if len(nets) != 1 or not nets <= set(OTHER_BODY):
        raise StudyError(f"string bodies on {', '.join(sorted(nets))}, not on one supply")
    return nets.pop()


def variant_body(variant):
    return string_body_net(with_variant("oms_bias", committed_texts()["oms_bias"], variant))


def rd_model(lsbuf_text, model):
    """LSBUF with RD moved to another model, unchanged without RD."""
    result = []
    for line in lsbuf_text.split("\n"):
        if instance_name(line) == "XRD":
            line, count = re.subn(r"(\s)rppd\b", rf"\g<1>{model}", line, count=1)
            if count != 1:
                raise StudyError(f"garbled RD line: {line.strip()!r}")
        result.append(line)
    return "\n".join(result)


def analysis_commands(bench_text):
    """Analysis commands of the bench's control section, in order."""
    commands, inside = [], False
    for line in bench_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            inside = True
        elif keyword == ".endc":
            inside = False
        elif inside and keyword in ANALYSES:
            commands.append(keyword)
    return commands


@dataclass(frozen=True)
class Warnings:
    count:    int
    ends:     tuple      # (resistor, end) pairs, sorted
    analysis: int        # analysis of the first warning, from 1, 0 for none
    after:    str        # first other log line after the last warning


def read_warnings(text):
    ends, count, analysis, analyses, last = set(), 0, 0, 0, None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.strip().startswith("Doing analysis"):
            analyses += 1
        found = WARNING.search(line)
        if found is None:
            continue
        device = found.group(1).split(".")
        if len(device) < 2:
            raise StudyError(f"garbled warning line: {line.strip()!r}")
        if analyses == 0:
            raise StudyError("a vmax warning comes before any analysis")
        count += 1
        last   = number
        if analysis == 0:
            analysis = analyses
        ends.add((device[-2].upper(), found.group(2)))
    after = ""
    if last is not None:
        after = next((line.strip() for line in lines[last + 1:] if line.strip()), "")
    return Warnings(count, tuple(sorted(ends)), analysis, after)


def end_node(texts, resistor, end):
    """Node of the cells behind an inner terminal of a resistor."""
    for text in texts.values():
        found = instances(text)
        if resistor in found:
            nodes = found[resistor][0]
            return nodes[0] if end == "i1" else nodes[1]
    raise StudyError(f"no resistor {resistor} in the cells")


def power(value):
    return f"{value:.2g}".replace("e+0", "e").replace("e+", "e")


#------------------------------------------------------------------------------
# Run ledger
#------------------------------------------------------------------------------

def last_seconds(ledger_text, folders):
    """Seconds of the last ledger line of each folder."""
    wanted = {spice.folder_name(folder) for folder in folders}
    found  = {}
    for number, line in enumerate(ledger_text.splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 3:
            raise StudyError(f"ledger line {number} is garbled: {line!r}")
        if fields[0] in wanted:
            try:
                found[fields[0]] = float(fields[1])
            except ValueError:
                raise StudyError(f"ledger line {number} has garbled seconds") from None
    missing = sorted(wanted - set(found))
    if missing:
        raise StudyError("no ledger line for " + ", ".join(missing))
    return [found[name] for name in sorted(wanted)]


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def edge_jobs(bench_text):
    jobs, keys = [], []
    for variant in VARIANTS:
        cells    = cell_texts(variant)
        replicas = with_replicas(bench_text, variant)
        for load_pf in LOADS_PF:
            bench = with_load(replicas, load_pf)
            for case in CASES:
                folder = RUNS / "edges" / f"{variant}_{load_pf:g}p_{case.folder}"
                jobs.append((deck(cells, bench, case.corner, case.temp), str(folder),
                             FIGURES))
                keys.append((variant, load_pf, case, folder))
    return jobs, keys


def edge_rows(keys, results):
    rows = []
    for (variant, load_pf, case, folder), figures in zip(keys, results):
        columns    = read_table(Path(folder) / DATA_FILE)
        vdd        = spice.CORNERS[case.corner].vdd
        rise, fall = both_edges(columns, figures["c1_pf"], vdd,
                                damping_kohm(figures, variant))
        timing     = edges.figures(wave_of(columns))
        log        = (Path(folder) / "run.log").read_text(encoding="utf-8", errors="replace")
        rd_body    = string_body(columns, 0.0, RD_NODES) if has_rd(variant) else None
        body_v     = vdd if variant_body(variant) == "VDD" else 0.0
        rows.append(Row(variant, case, load_pf, rise, fall,
                        timing["tr_dp_ns"], timing["tf_dp_ns"],
                        string_body(columns, body_v), read_warnings(log).count,
                        edges.transitions(wave_of(columns)), rd_body))
    return rows


@dataclass(frozen=True)
class Probe:
    bench:    str
    case:     Case
    vmax:     float      # None for the kit's own card
    body:     str
    warnings: Warnings
    command:  str        # analysis command of the first warning


def probe_job(bench, case, vmax, body, texts, kit):
    """Run of a scanned bench with the string bodies and the rppd card moved."""
    bench_text = (REPOSITORY / "bench" / f"{bench}.sp").read_text(encoding="utf-8")
    texts, extra = dict(texts), ""
    if body != string_body_net(texts["oms_bias"]):
        texts["oms_bias"] = string_lines(texts["oms_bias"], body=body)
    if vmax is not None:
        texts["oms_bias"] = string_lines(texts["oms_bias"], model="rppd_probe")
        texts[LSBUF]      = rd_model(texts[LSBUF], "rppd_probe")
        extra = probe_rppd(kit, vmax) + "\n"
    text = extra + "\n".join(texts.values())
    name = f"{bench}_{case.folder}_{body.lower()}_"
    name += "kit" if vmax is None else power(vmax)
    folder = RUNS / "vmax" / name
    return ((deck(text, bench_text, case.corner, case.temp), str(folder)),
            (bench, case, vmax, body, folder, analysis_commands(bench_text)))


def scan_jobs():
    """Every scanned bench at every case with the kit's card."""
    texts, kit = committed_texts(), kit_rppd()
    body       = string_body_net(texts["oms_bias"])
    pairs = [probe_job(bench, case, None, body, texts, kit)
             for bench in SCANS for case in CASES]
    return [job for job, _ in pairs], [key for _, key in pairs]


def logging_runs(scans, body):
    """Bench and case of the scan runs that log the warning, in scan order."""
    return [(probe.bench, probe.case) for probe in scans
            if probe.vmax is None and probe.body == body and probe.warnings.count]


def probe_jobs(vmax_kit, chosen):
    """Runs of the chosen scans with the bodies on the other supply and with vmax set."""
    texts, kit = committed_texts(), kit_rppd()
    body       = string_body_net(texts["oms_bias"])
    settings   = [(None, OTHER_BODY[body])] + [(vmax, body) for vmax in (vmax_kit,) + VMAX_STEPS]
    pairs = [probe_job(bench, case, vmax, body, texts, kit)
             for bench, case in chosen for vmax, body in settings]
    return [job for job, _ in pairs], [key for _, key in pairs]


def probe_rows(keys):
    rows = []
    for bench, case, vmax, body, folder, commands in keys:
        log      = (Path(folder) / "run.log").read_text(encoding="utf-8", errors="replace")
        warnings = read_warnings(log)
        command  = ""
        if warnings.analysis:
            if warnings.analysis > len(commands):
                raise StudyError(f"{bench}: analysis {warnings.analysis} of "
                                 f"{len(commands)} in the bench")
            command = commands[warnings.analysis - 1]
        rows.append(Probe(bench, case, vmax, body, warnings, command))
    return rows


#------------------------------------------------------------------------------
# Report helpers
#------------------------------------------------------------------------------

# the largest of a measure over the edges at the main load: (size, row, edge)
def largest_edge(rows, measure):
    return max(((measure(edge), row, edge)
                for row in select(rows, load_pf=MAIN_LOAD_PF)
                for edge in row.edges), key=lambda item: item[0])


def select(rows, variant=None, load_pf=None):
    return [row for row in rows
            if (variant is None or row.variant == variant)
            and (load_pf is None or row.load_pf == load_pf)]


def find(rows, variant, load_pf, case):
    for row in rows:
        if row.variant == variant and row.load_pf == load_pf and row.case == case:
            return row
    raise StudyError(f"no run of {variant} at {load_pf:g} pF, {case.label}")


def side(shift_v):
    millivolts = abs(1e3 * shift_v)
    if round(millivolts) == 0:
        return "at CNTR"
    return f"{millivolts:.0f} mV {'above' if shift_v > 0 else 'below'} CNTR"


# what sets the ratio, by the term of the dominant factor
SETTERS = {
    "unit":  "the unit currents set",
    "clamp": "the clamp currents set",
    "rd":    "the current through RD sets",
    "rest":  "the SUM term and the residual set",
}


def rd_text(edge):
    """RD clause of an edge, empty without RD."""
    if edge.rd_kohm is None:
        return ""
    leaving = edge.sum_shift / edge.rd_kohm * 1e3
    if round(abs(leaving), 2) == 0:
        return f", so RD ({edge.rd_kohm:.2f} kOhm) carries under 0.01 uA"
    flow  = (f"draws {leaving:.2f} uA from SUM" if leaving > 0
             else f"feeds {-leaving:.2f} uA into SUM")
    sense = "with" if edge.rd_term > 0 else "against"
    return f", so RD ({edge.rd_kohm:.2f} kOhm) {flow} {sense} the edge"


def mechanism(row):
    rise, fall, share = row.rise, row.fall, row.ratio
    damped = rise.rd_kohm is not None
    terms  = (f"The clamp term is {percent(rise.clamp_term / rise.unit_term)} of the "
              f"unit on the rise and {percent(fall.clamp_term / fall.unit_term)} on the "
              "fall")
    if damped:
        terms += (f", and the RD term {percent(rise.rd_term / rise.unit_term)} and "
                  f"{percent(fall.rd_term / fall.unit_term)}")
    factors = f"the clamps {share.clamp:.3f}"
    if damped:
        factors += f", RD {share.rd:.3f}"
    return " ".join([
        f"At {row.case.label} the {VARIANTS[row.variant]} has tr/tf {share.value:.2f} "
        f"at {row.load_pf:g} pF, with the rise at {rise.slope:.1f} V/us and the fall "
        f"at {fall.slope:.1f} V/us.",
        f"On the rise N1 draws {rise.unit:.2f} uA from SUM. CN1 feeds "
        f"{rise.cn1:.2f} uA back against the edge and CP1 draws {rise.cp1:.2f} uA "
        f"with it, while SUM sits {side(rise.sum_shift)}{rd_text(rise)}.",
        f"On the fall P1 feeds {fall.unit:.2f} uA into SUM. CP1 draws "
        f"{fall.cp1:.2f} uA away against the edge and CN1 feeds {fall.cn1:.2f} uA "
        f"with it, while SUM sits {side(fall.sum_shift)}{rd_text(fall)}.",
        f"{terms}. The unit currents alone give a factor of {share.unit:.3f}, "
        f"{factors} and the rest {share.rest:.3f}, so {SETTERS[share.dominant]} "
        "the ratio.",
    ])


def limit_text(rows, limits):
    """Which runs of each variant lie outside the specification's limits."""
    parts = []
    for variant, label in VARIANTS.items():
        own     = select(rows, variant)
        outside = [row for row in own if not limits[0] <= row.ratio.value <= limits[1]]
        if not outside:
            parts.append(f"All {len(own)} runs of the {label} lie inside them.")
            continue
        names = ", ".join(f"{row.case.label} at {row.load_pf:g} pF" for row in outside)
        parts.append(f"Of the {len(own)} runs of the {label}, {len(outside)} lie "
                     f"outside them ({names}).")
    return " ".join(parts)


def percent(share):
    text = f"{100 * share:+.0f}%"
    return "0%" if text in ("+0%", "-0%") else text


def seconds_text(seconds):
    return f"{min(seconds):.1f} s to {max(seconds):.1f} s"


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def design_section(out, texts):
    committed = committed_variant(texts)
    out.append("## 1. Design")
    out.append("")
    out.append(
        "The reference LSBUF is a capacitor-feedback integrator. While one side is "
        "enabled, N1 (rise) or P1 (fall) drives one unit current at SUM, and C1 "
        "returns the pad slope into SUM, so that the pad slews at the current left "
        "at SUM over C1. The clamp devices CN1 (gate CBIAS_N) and CP1 (gate CBIAS_P) "
        "hold SUM between edges. CN1 feeds current into SUM and CP1 draws current "
        "from it, so CN1 slows the rise and speeds the fall, and CP1 does the reverse.")
    out.append("")
    out.append(
        "The study runs two variants of BIAS and the LSBUF. In the first release, "
        "CBIAS_N is CNTR plus the source-gate voltage of the PMOS diode BP4, and "
        "CBIAS_P is CNTR less the gate-source voltage of the NMOS diode BN4, so that "
        "the gate of each clamp is set by a device of the other type. In the repair, "
        "the clamp references are replica diodes of the clamp's own type and length "
        "on the string taps one drop beyond CNTR (BN4 on NBIAS2 for CN1, BP4 on "
        "PBIAS2 for CP1), and CN1, CP1, N4A and C1 are resized.")
    out.append("")
    out.append(
        "The repair also adds RD, an `rppd` from SUM to CNTR. RD carries no current "
        "while SUM sits at CNTR, and during an edge it carries SUM less CNTR over its "
        "resistance. It damps the loop of the output gate and the pad, which in the "
        "first release was damped by the clamp current.")
    out.append("")
    out.append("The following table gives the lines of both variants, which the "
               "command puts in place of those in `cells/`.")
    out.append("")
    lines = []
    for cell in cell_names():
        for name in VARIANT_LINES["release"].get(cell, {}):
            held = {}
            for variant in VARIANTS:
                line = VARIANT_LINES[variant][cell][name]
                held[variant] = None if line is None else instances(line)[name]
            model = next(entry[1] for entry in held.values() if entry is not None)
            cells = [f"`{cell}`", f"`{name}`", f"`{model}`"]
            cells += ["none" if entry is None else " ".join(entry[0])
                      for entry in held.values()]
            cells += ["none" if entry is None else f"{entry[2]['w']} / {entry[2]['l']}"
                      for entry in held.values()]
            lines.append(cells)
    out.append(table(["Cell", "Device", "Model", "Nodes, first release", "Nodes, repair",
                      "w / l, first release", "w / l, repair"], lines))
    out.append("")
    if committed is None:
        out.append("The cells in `cells/` that the command read hold neither variant.")
    else:
        out.append(f"The cells in `cells/` that the command read hold the "
                   f"{VARIANTS[committed]}.")
    out.append("")


def method_section(out, edge_seconds, probe_seconds, data_edges):
    out.append("## 2. Benches and method")
    out.append("")
    supplies = ", ".join(f"{name} at {corner.vdd:.1f} V"
                         for name, corner in spice.CORNERS.items())
    out.append(
        "`bench/edge_currents.sp` drives the stimulus of `bench/edges.sp` (the D+ "
        f"data crosses mid-swing at {1e9 * data_edges[0]:.1f} ns and "
        f"{1e9 * data_edges[1]:.1f} ns) and saves the device currents of the D+ "
        "LSBUF by instance, so it runs on the schematic. Every case uses the "
        "`cornerMOShv`, `cornerRES` and `cornerCAP` sections of its corner "
        f"({supplies}). C1 is measured in the same run on a replica of the kit's "
        "`cap_cmim` at the geometry of the variant, and RD on a replica of the kit's "
        "`rppd` held at 1 V in the operating point. The RD figure of a variant without "
        "RD is not used. The edge times are those of `omslope.edges` on the "
        "same waveform. Currents and voltages are time averages over the 10-90% span "
        "of each edge, and the slope is the 10-90% swing over that span, so that "
        "tr/tf equals the fall slope over the rise slope.")
    out.append("")
    out.append(
        "The charge balance at SUM gives the slope. The unit term is the unit of the "
        "enabled side less that of the other side. The clamp term is CP1 less CN1 on "
        "the rise and CN1 less CP1 on the fall. The RD term is the current that "
        "leaves SUM through RD (SUM less CNTR over RD) on the rise and the current "
        "that enters SUM through it on the fall. It is zero for a variant without RD. "
        "The SUM term is C1 times the SUM slope over the span, in the sense of the "
        "edge. The predicted slope is the sum of the four terms over C1, and the "
        "residual is the current at SUM that they leave out (for example the gates of "
        "P7 and N7 and the junctions at SUM). The ratio tr/tf then splits into a unit "
        "factor (fall unit term over rise unit term), a clamp factor (1 + clamp term / "
        "unit term of the fall, over that of the rise), an RD factor (1 + RD term / "
        "(unit term + clamp term) of the fall, over that of the rise) and a rest factor "
        "that holds the SUM term and the residual. The factor farthest from one on a "
        "log scale is named as the term that sets the ratio.")
    out.append("")
    out.append(
        f"The command makes {len(edge_seconds) + len(probe_seconds)} ngspice runs of "
        f"one thread each. The {len(edge_seconds)} runs of `bench/edge_currents.sp` "
        f"({len(VARIANTS)} variants, {len(LOADS_PF)} loads, {len(CASES)} cases) took "
        f"{seconds_text(edge_seconds)} each, and the {len(probe_seconds)} runs of "
        f"section 7 took {seconds_text(probe_seconds)} each, as the run ledger records.")
    out.append("")


def times_section(out, rows, limits):
    out.append("## 3. Edge times")
    out.append("")
    out.append("The following table gives the D+ edge times of both variants at both "
               "loads.")
    out.append("")
    lines = []
    for load_pf in LOADS_PF:
        for case in CASES:
            cells = [f"{load_pf:g}", case.label]
            for variant in VARIANTS:
                row = find(rows, variant, load_pf, case)
                cells += [f"{row.tr_ns:.1f}", f"{row.tf_ns:.1f}", f"{row.ratio.value:.3f}"]
            lines.append(cells)
    out.append(table(["Load (pF)", "Case", "tr (ns)", "tf (ns)", "tr/tf",
                      "tr repair (ns)", "tf repair (ns)", "tr/tf repair"], lines))
    out.append("")
    spans = []
    for variant, label in VARIANTS.items():
        least, greatest = extremes(select(rows, variant, MAIN_LOAD_PF))
        spans.append(f"the {label} from {least.ratio.value:.3f} ({least.case.label}) "
                     f"to {greatest.ratio.value:.3f} ({greatest.case.label})")
    out.append(f"At {MAIN_LOAD_PF} pF tr/tf runs for {' and for '.join(spans)}. The "
               f"specification's limits are {limits[0]:g} and {limits[1]:g} "
               f"(`{RATIO_SPEC}`). {limit_text(rows, limits)}")
    out.append("")
    changes = []
    for variant in VARIANTS:
        for case in CASES:
            main = find(rows, variant, MAIN_LOAD_PF, case).ratio.value
            for load_pf in LOADS_PF:
                if load_pf != MAIN_LOAD_PF:
                    other = find(rows, variant, load_pf, case).ratio.value
                    changes.append((abs(other - main), variant, case, load_pf, main, other))
    largest = max(changes, key=lambda item: item[0])
    out.append(
        f"The largest change of tr/tf between the loads is {largest[0]:.3f}, for the "
        f"{VARIANTS[largest[1]]} at {largest[2].label} ({largest[4]:.3f} at "
        f"{MAIN_LOAD_PF} pF and {largest[5]:.3f} at {largest[3]:g} pF). Sections 4 and "
        f"5 are at {MAIN_LOAD_PF} pF, and section 6 gives the factors at both loads.")
    out.append("")


def currents_section(out, rows):
    out.append("## 4. Currents at SUM")
    out.append("")
    for variant, label in VARIANTS.items():
        text = (f"The following table gives the currents at SUM of the {label} at "
                f"{MAIN_LOAD_PF} pF in uA, with the slope they predict and the "
                "measured slope in V/us.")
        if not has_rd(variant):
            text += f" The {label} has no RD, so its RD term is zero."
        out.append(text)
        out.append("")
        lines = []
        for case in CASES:
            row = find(rows, variant, MAIN_LOAD_PF, case)
            for edge in row.edges:
                resistance = "none" if edge.rd_kohm is None else f"{edge.rd_kohm:.2f}"
                lines.append([
                    case.label, edge.name, f"{edge.unit:.2f}", f"{edge.other:.3f}",
                    f"{edge.cn1:.2f}", f"{edge.cp1:.2f}", f"{edge.clamp_term:+.2f}",
                    resistance, f"{edge.rd_term:+.2f}", f"{edge.sum_term:+.2f}",
                    f"{edge.residual:+.2f}", f"{edge.c1_pf:.3f}",
                    f"{edge.model_slope:.2f}", f"{edge.slope:.2f}"])
        out.append(table(["Case", "Edge", "Unit", "Other unit", "CN1", "CP1",
                          "Clamp term", "RD (kOhm)", "RD term", "SUM term", "Residual",
                          "C1 (pF)", "Predicted slope", "Slope"], lines))
        out.append("")
    size, row, edge = largest_edge(rows, lambda edge: abs(edge.residual))
    share = size / (edge.slope * edge.c1_pf)
    text  = (f"The largest residual is {size:.2f} uA ({VARIANTS[row.variant]}, "
             f"{row.case.label}, {edge.name}), {100 * share:.1f}% of the current in C1")
    if share < RESIDUAL_SHARE:
        text += ", so the unit, clamp, RD and SUM terms account for the slope."
    else:
        text += (f", more than {100 * RESIDUAL_SHARE:.0f}%, so the unit, clamp, RD and "
                 "SUM terms leave part of the slope unexplained.")
    out.append(text)
    out.append("")


def window_section(out, rows):
    out.append("## 5. Clamp window and output pair")
    out.append("")
    out.append(
        "The following table gives the CBIAS window (CBIAS_N less CNTR and CNTR less "
        "CBIAS_P) and SUM less CNTR, averaged over each edge, in mV.")
    out.append("")
    lines = []
    for case in CASES:
        cells = [case.label]
        for variant in VARIANTS:
            row = find(rows, variant, MAIN_LOAD_PF, case)
            cells += [f"{1e3 * row.rise.window_n:.0f}", f"{1e3 * row.rise.window_p:.0f}",
                      f"{1e3 * row.rise.sum_shift:+.0f}", f"{1e3 * row.fall.sum_shift:+.0f}"]
        lines.append(cells)
    out.append(table(["Case", "CBIAS_N - CNTR", "CNTR - CBIAS_P", "SUM - CNTR rise",
                      "SUM - CNTR fall", "CBIAS_N - CNTR repair", "CNTR - CBIAS_P repair",
                      "SUM - CNTR rise repair", "SUM - CNTR fall repair"], lines))
    out.append("")
    out.append(
        "The following table gives the output pair over the same spans. On the rise "
        "P4 drives and N4 works against it, and on the fall the reverse. The gate "
        "drive of N4 is NDRV and that of P4 is VDD less PDRV.")
    out.append("")
    lines = []
    for variant, label in VARIANTS.items():
        for case in CASES:
            row = find(rows, variant, MAIN_LOAD_PF, case)
            for edge in row.edges:
                lines.append([label, case.label, edge.name, f"{edge.driving:.0f}",
                              f"{edge.opposing:.2g}", f"{edge.v_ndrv:.3f}",
                              f"{edge.v_sgp4:.3f}"])
    out.append(table(["Variant", "Case", "Edge", "Driving (uA)", "Opposing (uA)",
                      "NDRV (V)", "VDD - PDRV (V)"], lines))
    out.append("")
    size, row, edge = largest_edge(rows, lambda edge: edge.opposing)
    text = (f"The largest opposing current is {size:.2g} uA ({VARIANTS[row.variant]}, "
            f"{row.case.label}, {edge.name})")
    if size < FIGHT_SHARE * edge.driving:
        text += (f", under {100 * FIGHT_SHARE:.0f}% of the driving current, so the output "
                 "pair does not fight and only delivers the load current that the loop "
                 "asks for.")
    else:
        text += (f", {100 * size / edge.driving:.1f}% of the driving current, so the "
                 "output pair fights on that edge.")
    out.append(text)
    out.append("")


def ratio_section(out, rows):
    out.append("## 6. What sets the rise/fall ratio")
    out.append("")
    for load_pf in LOADS_PF:
        out.append(f"The following table splits tr/tf into its factors at {load_pf:g} pF.")
        out.append("")
        lines = []
        for variant, label in VARIANTS.items():
            for case in CASES:
                share = find(rows, variant, load_pf, case).ratio
                lines.append([label, case.label, f"{share.value:.3f}", f"{share.unit:.3f}",
                              f"{share.clamp:.3f}", f"{share.rd:.3f}", f"{share.rest:.3f}",
                              TERM_LABELS[share.dominant]])
        out.append(table(["Variant", "Case", "tr/tf", "Unit factor", "Clamp factor",
                          "RD factor", "Rest factor", "Sets the ratio"], lines))
        out.append("")
    out.append(f"The following paragraphs take the extremes of tr/tf at {MAIN_LOAD_PF} pF.")
    out.append("")
    for variant in VARIANTS:
        own = select(rows, variant, MAIN_LOAD_PF)
        for row in extremes(own):
            out.append(mechanism(row))
            out.append("")
        share, row, edge = largest_clamp_share(own)
        far  = worst(own)
        text = (f"In the {VARIANTS[variant]} the clamp term reaches {100 * share:.0f}% of "
                f"the unit ({row.case.label}, {edge.name})")
        if has_rd(variant):
            share, row, edge = largest_rd_share(own)
            text += (f", the RD term {100 * share:.0f}% ({row.case.label}, "
                     f"{edge.name})")
        out.append(f"{text}, and the ratio farthest from one is "
                   f"{far.ratio.value:.3f} at {far.case.label}.")
        out.append("")


def vmax_section(out, rows, probes, texts, vmax_kit):
    body = string_body_net(texts["oms_bias"])
    out.append("## 7. rppd vmax warnings")
    out.append("")
    origin = ("sets no vmax, so the default of the model source "
              "(`libs.tech/verilog-a/r3_cmc/r3_cmc.va`) applies" if vmax_kit[1] == "default"
              else "sets vmax")
    out.append(
        "The kit's `rppd` is the `r3_cmc` model, loaded from `r3_cmc.osdi`. It logs "
        "\"V(i1,c) voltage is greater than specified by vmax\" (and the same for i2) "
        "when an inner terminal node (i1 behind terminal 1, i2 behind terminal 2) "
        "differs from the body node c by more than vmax. The card `res_rppd` in "
        f"`resistors_mod.lib` {origin}, which is {power(vmax_kit[0])} V. The string "
        "resistors of BIAS and RD of the repair are `rppd`.")
    out.append("")
    out.append(
        "The following table gives the number of warnings that the existing benches "
        "with BIAS enabled log at each case, with the cells in `cells/` and the kit's "
        "card.")
    out.append("")
    lines = []
    for bench in SCANS:
        cells = [f"`bench/{bench}.sp`"]
        for case in CASES:
            cells += [str(probe.warnings.count) for probe in probes
                      if probe.bench == bench and probe.case == case
                      and probe.vmax is None and probe.body == body]
        lines.append(cells)
    out.append(table(["Bench"] + [case.label for case in CASES], lines))
    out.append("")
    chosen = logging_runs(probes, body)
    if not chosen:
        out.append("No run of the scan logs the warning, so no probe runs were made.")
        out.append("")
    else:
        probe_tables(out, probes, chosen, texts, body)
    body_table(out, rows, probes, vmax_kit, body)


def probe_tables(out, probes, chosen, texts, body):
    other = OTHER_BODY[body]
    out.append(
        "The following table gives the warnings of the runs that log them, with the "
        f"kit's card, with the string bodies on {other} instead of {body}, and with a copy of "
        "the kit's `rppd` whose card sets vmax to each value, used for the string "
        "resistors and RD.")
    out.append("")
    lines = []
    for probe in (probe for probe in probes if (probe.bench, probe.case) in chosen):
        model = "kit card" if probe.vmax is None else f"vmax = {power(probe.vmax)} V"
        ends  = ", ".join(f"{name} {end} ({end_node(texts, name, end)})"
                          for name, end in probe.warnings.ends) or "none"
        where = (f"{probe.warnings.analysis} ({probe.command})"
                 if probe.warnings.analysis else "none")
        lines.append([f"`bench/{probe.bench}.sp`", probe.case.label, model, probe.body,
                      str(probe.warnings.count), where, ends])
    out.append(table(["Bench", "Case", "Model", "Body", "Warnings", "Analysis",
                      "Terminals (node)"], lines))
    out.append("")
    for bench, case in chosen:
        group = [probe for probe in probes if probe.bench == bench and probe.case == case]
        kit   = next(probe for probe in group if probe.vmax is None and probe.body == body)
        moved = next(probe for probe in group if probe.vmax is None and probe.body == other)
        steps = [probe for probe in group if probe.vmax is not None]
        trips = [probe.vmax for probe in steps if probe.warnings.count]
        quiet = [probe.vmax for probe in steps if not probe.warnings.count]
        text  = (f"In `bench/{bench}.sp` at {case.label} the kit's card logs "
                 f"{kit.warnings.count} warnings")
        if kit.warnings.count:
            text += (f", all in analysis {kit.warnings.analysis} (`{kit.command}`), "
                     f"and the log line after them is \"{kit.warnings.after}\"")
        text += f". With the string bodies on {other} it logs {moved.warnings.count}."
        if trips and quiet and max(trips) < min(quiet):
            text += (f" The voltage that trips the warning lies between "
                     f"{power(max(trips))} V and {power(min(quiet))} V. No node of "
                     "the circuit comes near it, "
                     "so it is a value at which ngspice evaluates the model before "
                     "the solution is reached, and not a voltage of the circuit.")
        elif trips:
            text += (" No single vmax of the probes separates the tripping runs from "
                     "the quiet ones.")
        out.append(text)
        out.append("")


def body_table(out, rows, probes, vmax_kit, body):
    other = OTHER_BODY[body]
    out.append(
        "The following table gives the largest voltage of a string node against the "
        "string body (the supply of the variant's string) and of an RD terminal against "
        "the RD body (VSS) over the "
        f"whole transient of each edge-current run at {MAIN_LOAD_PF} pF, and the "
        "warnings that the run logged.")
    out.append("")
    lines = []
    for variant, label in VARIANTS.items():
        for case in CASES:
            row = find(rows, variant, MAIN_LOAD_PF, case)
            rd  = ["none", "none"] if row.rd_body is None else [
                row.rd_body[0], f"{row.rd_body[1]:+.3f}"]
            lines.append([label, case.label, variant_body(variant), row.body[0],
                          f"{row.body[1]:+.3f}"] + rd + [str(row.warnings)])
    out.append(table(["Variant", "Case", "String body", "String node", "Against the body (V)", "RD node",
                      "Against VSS (V)", "vmax warnings"], lines))
    out.append("")
    largest = max(abs(voltage) for row in rows
                  for _, voltage in (row.body, row.rd_body or ("", 0.0)))
    moved   = [probe.warnings.count for probe in probes
               if probe.vmax is None and probe.body == other]
    text    = (f"At the solution the largest terminal-to-body voltage is {largest:.2f} V, "
               f"{power(vmax_kit[0] / largest)} times below vmax, so the model is used "
               "inside its range.")
    if moved:
        verdict = ("does not remove them" if all(moved) else
                   "removes them in some of the probes" if any(moved) else "removes them")
        text += (" The warnings come from evaluations on the way to a solution that "
                 f"every run reaches, and moving the string bodies to {other} {verdict}.")
    out.append(text)
    out.append("")


def render(rows, probes, edge_seconds, probe_seconds, texts, vmax_kit, limits):
    out = [
        f"<!-- Generated by `{COMMAND}` from bench/edge_currents.sp, the cells and the "
        "kit's rppd model. Edit those and rerun the command. -->",
        "",
        "# LSBUF rise/fall ratio and rppd warnings over corners",
        "",
        f"This file is generated by `{COMMAND}`. Every figure in it comes from that "
        "command's ngspice runs on the schematics in `cells/` (section 2) or from the "
        "kit's model files.",
        "",
    ]
    design_section(out, texts)
    method_section(out, edge_seconds, probe_seconds, rows[0].data_edges)
    times_section(out, rows, limits)
    currents_section(out, rows)
    window_section(out, rows)
    ratio_section(out, rows)
    vmax_section(out, rows, probes, texts, vmax_kit)
    return "\n".join(out)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default=str(REPORT), help="report path")
    options = parser.parse_args(arguments)

    try:
        bench_text = BENCH.read_text(encoding="utf-8")
        texts      = committed_texts()
        limits     = ratio_limits(LIMITS.read_text(encoding="utf-8"))
        vmax_kit   = kit_vmax()
        edge_list, edge_keys = edge_jobs(bench_text)
        scan_list, scan_keys = scan_jobs()
        results = spice.run_many(edge_list + scan_list)
        rows    = edge_rows(edge_keys, results[:len(edge_list)])
        scans   = probe_rows(scan_keys)

        # the probes depend on which scan runs log the warning
        body = string_body_net(texts["oms_bias"])
        probe_list, probe_keys = probe_jobs(vmax_kit[0], logging_runs(scans, body))
        spice.run_many(probe_list)
        probes  = scans + probe_rows(probe_keys)
        ledger  = spice.ledger_path().read_text(encoding="utf-8")
        edge_seconds  = last_seconds(ledger, [key[3] for key in edge_keys])
        probe_seconds = last_seconds(ledger, [key[4] for key in scan_keys + probe_keys])
        report = render(rows, probes, edge_seconds, probe_seconds, texts,
                        vmax_kit, limits)
    except (OSError, StudyError, edges.EdgeError, spice.SimulationError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    Path(options.out).write_text(report, encoding="utf-8")
    print(f"wrote {options.out}")
    for variant, label in VARIANTS.items():
        least, greatest = extremes(select(rows, variant, MAIN_LOAD_PF))
        print(f"{label}: tr/tf {least.ratio.value:.3f} ({least.case.label}) to "
              f"{greatest.ratio.value:.3f} ({greatest.case.label}) at {MAIN_LOAD_PF} pF")
    size, row, edge = largest_edge(rows, lambda edge: abs(edge.residual))
    print(f"largest residual at {MAIN_LOAD_PF} pF: {size:.2f} uA "
          f"({VARIANTS[row.variant]}, {row.case.label}, {edge.name})")
    print(f"ngspice runs: {len(edge_seconds)} edge, {len(probe_seconds)} vmax probe")
    return 0


if __name__ == "__main__":
    sys.exit(main())
