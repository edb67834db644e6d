#!/usr/bin/env python3
#==============================================================================
# study_mismatch.py      MOS mismatch sensitivity of the transmitter edges
#==============================================================================

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from omslope import edges
from omslope import spice
from omslope.merge import MergeError, number
from omslope.netlist import logical_lines
from omslope.study_bias import StudyError, deck, instances, table
from omslope import study_corners
from omslope.study_corners import last_seconds, seconds_text, with_load

REPOSITORY = Path(__file__).resolve().parent.parent
MERGED     = REPOSITORY / "build" / "merged"
SCHEMATICS = REPOSITORY / "cells"
BENCH      = REPOSITORY / "bench" / "edges.sp"
LIMITS     = REPOSITORY / "signoff" / "omslope.limits.toml"
REPORT     = REPOSITORY / "doc" / "mismatch_study.md"
RUNS       = REPOSITORY / "build" / "runs" / "mismatch"
COMMAND    = "python3 -m omslope.study_mismatch"
DATA_FILE  = "edges.dat"

#------------------------------------------------------------------------------
# Case and figures
#------------------------------------------------------------------------------

CORNER     = "tt"
LOAD_PF    = 100
JOBS       = 2          # ngspice runs at once
RATIO_SPEC = "match_dm"
SIGMAS     = 3          # sigmas that the nominal ratio keeps inside the limits
AGREEMENT  = 0.25       # largest share by which the predicted sigma may miss the drawn one
TOP        = 10         # devices in each ranking table

# figures of omslope.edges that the study follows: label, unit, decimals and
# the name in a sentence
FIGURES = {
    "trf_dm":  ("D- tr/tf", "",   4, "D- tr/tf"),
    "trf_dp":  ("D+ tr/tf", "",   4, "D+ tr/tf"),
    "skew_ns": ("Skew",     "ns", 3, "the skew"),
}
MAIN_FIGURE = "trf_dm"

# the 300-sample draw of sign-off that the predicted sigma is held against
DRAW_COMMAND = ("signoff sim signoff/omslope.toml edges --corner tt --at cload=100p "
                "--samples 300 --seed 20261221")
DRAW_COMMIT  = "d551366"
DRAW_COUNT   = 300
DRAW_MEAN    = {"trf_dm": 1.071}
DRAW_SIGMA   = {"trf_dm": 0.051, "skew_ns": 2.4}

#------------------------------------------------------------------------------
# Cells and bench instances
#------------------------------------------------------------------------------

CELLS   = ("oms_bias", "oms_predrv", "oms_lsbuf_integrator")
LSBUF   = "oms_lsbuf_integrator"
SHIFTED = LSBUF + "_shifted"

# bench instance, its cell and its label, in the order of the runs
PLACES = (
    ("xdm",   LSBUF,        "D- LSBUF"),
    ("xbias", "oms_bias",   "BIAS"),
    ("xpre",  "oms_predrv", "PREDRV"),
    ("xdp",   LSBUF,        "D+ LSBUF"),
)

#------------------------------------------------------------------------------
# Kit mismatch model
#------------------------------------------------------------------------------

KIT_MODELS = {
    "sg13_hv_nmos": "sg13g2_hv_nmos",
    "sg13_hv_pmos": "sg13g2_hv_pmos",
}
MOD_FILE       = "sg13g2_moshv_mod.lib"
MISMATCH_FILE  = "sg13g2_moshv_mismatch.lib"
MISMATCH_MODEL = "sg13g2_moshv_mod_mismatch.lib"
CORNER_FILE    = "cornerMOShv.lib"


@dataclass(frozen=True)
class Parameter:
    name:   str      # instance parameter of the model copy
    line:   str      # line of the plain model that the copy rewrites
    copy:   str      # the same line in the copy
    drawn:  str      # the same line in the kit's mismatch model, {kit} for the model
    base:   float    # value of the plain model
    scaled: bool     # sigma divided by sqrt(m*l*w*1e12)
    unit:   str


PARAMETERS = (
    Parameter("delvto", "delvto=0", "delvto=delvto",
              "delvto='agauss(0,{kit}_delvto_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'",
              0.0, True, "V"),
    Parameter("factuo", "factuo=1", "factuo=factuo",
              "factuo='agauss(1,{kit}_factuo_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'",
              1.0, True, ""),
    Parameter("dw", "w=w", "w='w+dw'",
              "w='agauss(w,{kit}_dw_mm,(mm_ok!=1?0:1))'", 0.0, False, "m"),
    Parameter("dl", "l=l", "l='l+dl'",
              "l='agauss(l,{kit}_dl_mm,(mm_ok!=1?0:1))'", 0.0, False, "m"),
)

# parameters whose sigma shrinks with the device's area
AREA_SCALED = tuple(entry.name for entry in PARAMETERS if entry.scaled)

READBACK = {
    "delvto": ("device_delvto", "delvto"),
    "factuo": ("device_factuo", "factuo"),
    "dw":     ("device_w",      "w"),
    "dl":     ("device_l",      "l"),
}
READ_TOLERANCE = 1e-5   # relative, the log prints seven digits


def parameter(name):
    for entry in PARAMETERS:
        if entry.name == name:
            return entry
    raise StudyError(f"unknown parameter {name!r}")


def squeezed(line):
    return re.sub(r"\s+", "", line)


def subckt_blocks(text, path):
    """Text of each MOS subcircuit of a model file, all of KIT_MODELS there once."""
    blocks = {}
    for model in KIT_MODELS:
        found = re.findall(rf"^\.subckt\s+{model}\s.*?^\.ends\b[^\n]*",
                           text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if len(found) != 1:
            raise StudyError(f"expected one {model} subcircuit in {path}, found {len(found)}")
        blocks[model] = found[0]
    return blocks


def device_lines(block):
    return sum(1 for line in block.splitlines() if re.match(r"\s*N\w+\s", line))


def kit_file(name):
    path = spice.kit_ngspice() / "models" / name
    if not path.is_file():
        raise StudyError(f"kit file not found: {path}")
    return path


def kit_sigmas(text, path=MISMATCH_FILE):
    """One-sigma values of the kit's mismatch parameters, by kit model and parameter."""
    values = {}
    for model, kit in KIT_MODELS.items():
        for entry in PARAMETERS:
            name  = f"{kit}_{entry.name}_mm"
            lines = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S*)\s*$", text,
                               re.MULTILINE | re.IGNORECASE)
            if len(lines) != 1:
                raise StudyError(f"expected one {name} in {path}, found {len(lines)}")
            try:
                value = float(lines[0])
            except ValueError:
                raise StudyError(f"garbled {name} in {path}: {lines[0]!r}") from None
            if not (math.isfinite(value) and value > 0):
                raise StudyError(f"{name} in {path} is not a positive number: {lines[0]!r}")
            values[(model, entry.name)] = value
    return values


def check_scaling(text, path=MISMATCH_MODEL):
    """The kit's mismatch model draws every parameter with the scaling that the study uses."""
    for model, block in subckt_blocks(text, path).items():
        count = device_lines(block)
        if count == 0:
            raise StudyError(f"no device line in the {model} subcircuit of {path}")
        lines = [squeezed(line).lstrip("+") for line in block.splitlines()]
        for entry in PARAMETERS:
            wanted = squeezed(entry.drawn.format(kit=KIT_MODELS[model]))
            found  = sum(1 for line in lines if line == wanted)
            if found != count:
                raise StudyError(f"{path}: {found} of the {count} devices of {model} "
                                 f"draw {entry.name} as {wanted}")


def model_copy(text, path=MOD_FILE):
    """The kit's plain MOS subcircuits with the mismatch parameters as instance parameters."""
    blocks = subckt_blocks(text, path)
    result = text
    for model, block in blocks.items():
        count = device_lines(block)
        if count == 0:
            raise StudyError(f"no device line in the {model} subcircuit of {path}")
        lines = block.split("\n")
        header = " ".join(f"{entry.name}={entry.base:g}" for entry in PARAMETERS)
        lines.insert(1, "+ " + header)
        for entry in PARAMETERS:
            key   = entry.line.split("=")[0] + "="
            found = 0
            for index, line in enumerate(lines):
                words = squeezed(line)
                if not words.startswith("+") or words.count("=") != 1:
                    continue
                if words[1:] == entry.line:
                    lines[index] = re.sub(r"\S+$", entry.copy, line.rstrip(), count=1)
                    found += 1
                elif words[1:].startswith(key):
                    raise StudyError(f"{path}: unexpected {words[1:]!r} in {model}")
            if found != count:
                raise StudyError(f"{path}: {found} of the {count} devices of {model} "
                                 f"set {entry.line}")
        result = result.replace(block, "\n".join(lines), 1)
    return kit_includes(result, path)


def kit_includes(text, path, folder=None, local=None):
    """Relative includes pointed at the kit's model folder, or at folder for local."""
    models = spice.kit_ngspice() / "models"

    def point(match):
        name = match.group(2).strip("'\"")
        if Path(name).is_absolute():
            return match.group(0)
        if local is not None and name == local:
            return f'{match.group(1)}"{Path(folder) / name}"'
        target = models / name
        if not target.is_file():
            raise StudyError(f"{path} includes {name}, which the kit lacks")
        return f'{match.group(1)}"{target}"'

    return re.sub(r"^(\s*\.include\s+)(\S+)\s*$", point, text,
                  flags=re.MULTILINE | re.IGNORECASE)


def corner_section(text, section, folder, path=CORNER_FILE):
    """Body of a section of the kit's MOS corner file, with the plain model from folder."""
    name  = re.escape(section)
    found = re.findall(rf"^\.LIB\s+{name}\s*$(.*?)^\.ENDL\s+{name}\s*$",
                       text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if len(found) != 1:
        raise StudyError(f"expected one section {section} in {path}, found {len(found)}")
    body  = found[0]
    local = re.findall(rf"^\s*\.include\s+['\"]?{re.escape(MOD_FILE)}['\"]?\s*$",
                       body, re.MULTILINE | re.IGNORECASE)
    if len(local) != 1:
        raise StudyError(f"section {section} of {path} includes {MOD_FILE} "
                         f"{len(local)} times, not once")
    return kit_includes(body, path, folder, MOD_FILE).strip("\n")


#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    place:     str      # bench instance of the cell
    cell:      str
    name:      str      # extracted name
    model:     str
    nodes:     tuple    # drain, gate, source, bulk
    w:         float    # m, one finger
    l:         float    # m
    m:         int
    schematic: str = ""

    @property
    def label(self):
        return next(label for place, _, label in PLACES if place == self.place)

    @property
    def kind(self):
        return "nmos" if self.model.endswith("nmos") else "pmos"

    @property
    def area_um2(self):
        return self.m * self.l * self.w * 1e12


def whole(text, what):
    try:
        value = number(text)
    except MergeError:
        raise StudyError(f"{what} is not a number: {text!r}") from None
    if value != int(value) or value < 1:
        raise StudyError(f"{what} is not a whole number of at least 1: {text!r}")
    return int(value)


def length(text, what):
    try:
        value = number(text)
    except MergeError:
        raise StudyError(f"{what} is not a length: {text!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise StudyError(f"{what} is not a positive length: {text!r}")
    return value


def read_devices(text, place, cell):
    """MOS devices of a merged netlist, in netlist order."""
    found = []
    for name, (nodes, model, values) in instances(text).items():
        if model not in KIT_MODELS:
            continue
        if len(nodes) != 4:
            raise StudyError(f"{cell} {name}: {len(nodes)} nodes, not 4")
        for key in ("w", "l"):
            if key not in values:
                raise StudyError(f"{cell} {name} has no {key}")
        found.append(Device(place, cell, name, model, tuple(nodes),
                            length(values["w"], f"{cell} {name} w"),
                            length(values["l"], f"{cell} {name} l"),
                            whole(values.get("m", "1"), f"{cell} {name} m")))
    if not found:
        raise StudyError(f"no MOS device in the merged {cell}")
    return found


def schematic_name(device, schematic_text):
    """Schematic device with the extracted device's nets, type, length and fingers."""
    drain, gate, source, bulk = (node.upper() for node in device.nodes)
    matches = []
    for name, (nodes, model, values) in instances(schematic_text).items():
        if model != device.model or len(nodes) != 4:
            continue
        upper = [node.upper() for node in nodes]
        if upper[1] != gate or upper[3] != bulk or {upper[0], upper[2]} != {drain, source}:
            continue
        fingers = whole(values.get("ng", "1"), f"{name} ng") * whole(values.get("m", "1"),
                                                                     f"{name} m")
        finger  = length(values["w"], f"{name} w") / whole(values.get("ng", "1"), f"{name} ng")
        if (fingers == device.m and math.isclose(finger, device.w, rel_tol=1e-6)
                and math.isclose(length(values["l"], f"{name} l"), device.l, rel_tol=1e-6)):
            matches.append(name)
    if len(matches) != 1:
        raise StudyError(f"{len(matches)} schematic devices of {device.cell} match "
                         f"{device.name}, not one")
    return matches[0]


def named(devices, schematic_text):
    named_devices = []
    for device in devices:
        name = schematic_name(device, schematic_text)
        named_devices.append(Device(device.place, device.cell, device.name, device.model,
                                    device.nodes, device.w, device.l, device.m, name))
    return named_devices


def sigma(device, entry, sigmas):
    value = sigmas[(device.model, entry.name)]
    return value / math.sqrt(device.area_um2) if entry.scaled else value


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Shift:
    device:    Device
    parameter: str      # None for the nominal run
    sigma:     float

    @property
    def folder(self):
        if self.parameter is None:
            return RUNS / "nominal"
        return RUNS / f"{self.device.place}_{self.device.name.lower()}_{self.parameter}"

    @property
    def setting(self):
        """Value of the shifted instance parameter."""
        return parameter(self.parameter).base + self.sigma

    def wanted(self, name):
        """Value that the model should read back for a parameter of the device."""
        base = {"dw": self.device.w, "dl": self.device.l}.get(name, parameter(name).base)
        return base + (self.sigma if name == self.parameter else 0.0)


def shifted_line(line, name, value):
    """A device line with one instance parameter added."""
    if re.search(rf"\s{re.escape(name)}=", line, re.IGNORECASE):
        raise StudyError(f"the line already sets {name}: {line.strip()!r}")
    return f"{line.rstrip()} {name}={value:.9g}"


def with_shift(text, device, name, value):
    """Cell text with one device line shifted, that line there once."""
    lines = logical_lines(text)
    hits  = [index for index, line in enumerate(lines)
             if line.split() and line.split()[0].upper() == device.name]
    if len(hits) != 1:
        raise StudyError(f"expected one {device.name} line in {device.cell}, found {len(hits)}")
    lines[hits[0]] = shifted_line(lines[hits[0]], name, value)
    return "\n".join(lines)


def renamed(text, old, new):
    """Subcircuit text under another name, its .subckt and .ends there once."""
    text, opened = re.subn(rf"^(\.subckt\s+){old}\b", rf"\g<1>{new}", text,
                           flags=re.MULTILINE | re.IGNORECASE)
    text, closed = re.subn(rf"^(\.ends\s+){old}\b", rf"\g<1>{new}", text,
                           flags=re.MULTILINE | re.IGNORECASE)
    if opened != 1 or closed != 1:
        raise StudyError(f"expected one .subckt and one .ends {old}, "
                         f"found {opened} and {closed}")
    return text


def bench_lines(bench_text):
    """Bench at the study's load, continuation lines joined, every place there once."""
    lines = logical_lines(with_load(bench_text, LOAD_PF))
    for place, cell, _ in PLACES:
        hits = [line for line in lines if line.split() and line.split()[0].lower() == place]
        if len(hits) != 1 or hits[0].split()[-1] != cell:
            raise StudyError(f"expected one {place} instance of {cell} in the bench")
    return lines


def retargeted(lines, place, cell):
    result = []
    for line in lines:
        if line.split() and line.split()[0].lower() == place:
            line = re.sub(rf"\s{cell}\s*$", f" {SHIFTED}", line)
        result.append(line)
    return result


def readback(lines, device):
    """Bench with the device's parameters printed before the end of its control section."""
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise StudyError(f"expected one .endc in the bench, found {len(ends)}")
    inner = f"@n.{device.place}.{device.name.lower()}.n{device.model}"
    added = []
    for figure, model_name in READBACK.values():
        added += [f"let {figure} = {inner}[{model_name}]", f"print {figure}"]
    return lines[:ends[0]] + added + lines[ends[0]:]


def mos_line():
    entry = spice.CORNERS[CORNER]
    return f'.lib "{spice.kit_ngspice() / "models" / CORNER_FILE}" {entry.mos}'


def run_deck(texts, bench_text, section, shift):
    """Deck of one run, with the kit's MOS section from the run folder's model copy."""
    cells = [texts[cell] for cell in CELLS]
    lines = bench_lines(bench_text)
    if shift.parameter is not None:
        if shift.device.cell == LSBUF:
            cells.append(with_shift(renamed(texts[LSBUF], LSBUF, SHIFTED), shift.device,
                                    shift.parameter, shift.setting))
            lines = retargeted(lines, shift.device.place, LSBUF)
        else:
            index = CELLS.index(shift.device.cell)
            cells[index] = with_shift(cells[index], shift.device, shift.parameter,
                                      shift.setting)
    lines = readback(lines, shift.device)
    text  = deck("\n".join(cells), "\n".join(lines), CORNER, None)
    mos   = mos_line()
    count = text.split("\n").count(mos)
    if count != 1:
        raise StudyError(f"expected one MOS section line in the deck header, found {count}")
    note = (f"* {spice.CORNERS[CORNER].mos} of {CORNER_FILE}, with {MOD_FILE} from the run "
            "folder: a copy of the kit's, written at run time, where delvto, factuo, dw and "
            "dl are instance parameters")
    return text.replace(mos, note + "\n" + section, 1)


#------------------------------------------------------------------------------
# Figures of a run
#------------------------------------------------------------------------------

def check_readback(shift, figures):
    """The model read every parameter of the device as the run meant."""
    for name, (figure, _) in READBACK.items():
        if figure not in figures:
            raise StudyError(f"{shift.folder.name}: no {figure} figure")
        wanted = shift.wanted(name)
        if not math.isclose(figures[figure], wanted, rel_tol=READ_TOLERANCE, abs_tol=1e-15):
            raise StudyError(f"{shift.folder.name}: the model read {figure} "
                             f"{figures[figure]:.7g}, not {wanted:.7g}")


def wave_figures(folder):
    try:
        found = edges.figures(edges.read_wave(Path(folder) / DATA_FILE))
    except edges.EdgeError as failure:
        raise StudyError(f"{Path(folder).name}: {failure}") from None
    return followed(found, Path(folder).name)


def followed(found, what):
    result = {}
    for name in FIGURES:
        if name not in found:
            raise StudyError(f"{what}: no {name} figure")
        value = found[name]
        if not (isinstance(value, float) and math.isfinite(value)):
            raise StudyError(f"{what}: {name} is not a finite number: {value!r}")
        result[name] = value
    return result


#------------------------------------------------------------------------------
# Sensitivities
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sensitivity:
    device:    Device
    parameter: str
    sigma:     float
    change:    dict     # figure: shifted less nominal, for one sigma


def change(nominal, shifted, what):
    return {name: followed(shifted, what)[name] - followed(nominal, "nominal")[name]
            for name in FIGURES}


def predicted(sensitivities, figure, names=None):
    """Root sum of squares of the changes per sigma, of the named parameters or all."""
    chosen = [entry for entry in sensitivities if names is None or entry.parameter in names]
    if not chosen:
        raise StudyError("no sensitivities")
    return math.sqrt(sum(entry.change[figure] ** 2 for entry in chosen))


@dataclass(frozen=True)
class DeviceRow:
    device:  Device
    changes: dict       # parameter: change of the figure per sigma
    total:   float      # root sum of squares over the parameters


def device_rows(sensitivities, figure):
    """One row a device, largest total first, netlist order on a tie."""
    rows, seen = [], {}
    for entry in sensitivities:
        key = (entry.device.place, entry.device.name)
        if key not in seen:
            seen[key] = len(rows)
            rows.append((entry.device, {}))
        changes = rows[seen[key]][1]
        if entry.parameter in changes:
            raise StudyError(f"{entry.device.name} {entry.parameter} appears twice")
        changes[entry.parameter] = entry.change[figure]
    result = []
    for device, changes in rows:
        missing = [entry.name for entry in PARAMETERS if entry.name not in changes]
        if missing:
            raise StudyError(f"{device.label} {device.name} has no {', '.join(missing)} run")
        total = math.sqrt(sum(value ** 2 for value in changes.values()))
        result.append(DeviceRow(device, changes, total))
    return ranked(result, lambda row: row.total)


def ranked(items, size):
    """Items by descending magnitude of size, the earlier first on a tie."""
    return sorted(items, key=lambda item: -abs(size(item)))


def largest(sensitivities, figure):
    """Sensitivity of the largest magnitude, the earlier on a tie."""
    if not sensitivities:
        raise StudyError("no sensitivities")
    return ranked(sensitivities, lambda entry: entry.change[figure])[0]


#------------------------------------------------------------------------------
# Limits and window
#------------------------------------------------------------------------------

def ratio_limits(text, name=RATIO_SPEC):
    return study_corners.ratio_limits(text, name)


def window(sigma_value, limits, count=SIGMAS):
    """Least and greatest nominal that keep count sigmas inside the limits."""
    if not (math.isfinite(sigma_value) and sigma_value > 0):
        raise StudyError(f"sigma {sigma_value!r} is not a positive number")
    low, high = limits[0] + count * sigma_value, limits[1] - count * sigma_value
    if low > high:
        raise StudyError(f"no nominal keeps {count} sigmas of {sigma_value:g} inside "
                         f"{limits[0]:g} to {limits[1]:g}")
    return low, high


def margin(nominal, sigma_value, limits):
    """Sigmas from the nominal to the nearer limit."""
    if not (math.isfinite(sigma_value) and sigma_value > 0):
        raise StudyError(f"sigma {sigma_value!r} is not a positive number")
    return min(nominal - limits[0], limits[1] - nominal) / sigma_value


def agrees(prediction, drawn):
    if not (math.isfinite(drawn) and drawn > 0):
        raise StudyError(f"drawn sigma {drawn!r} is not a positive number")
    return abs(prediction / drawn - 1) <= AGREEMENT


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def read_inputs():
    texts = {}
    for cell in CELLS:
        path = MERGED / f"{cell}.spice"
        if not path.is_file():
            raise StudyError(f"merged netlist not found: {spice.folder_name(path)} "
                             "(make merge)")
        texts[cell] = path.read_text(encoding="utf-8")
    schematics = {cell: (SCHEMATICS / f"{cell}.spice").read_text(encoding="utf-8")
                  for cell in CELLS}
    return texts, schematics


def all_devices(texts, schematics):
    devices = []
    for place, cell, _ in PLACES:
        devices += named(read_devices(texts[cell], place, cell), schematics[cell])
    return devices


def shifts(devices, sigmas):
    result = [Shift(devices[0], None, 0.0)]
    for device in devices:
        for entry in PARAMETERS:
            result.append(Shift(device, entry.name, sigma(device, entry, sigmas)))
    return result


def prepare(shift, model_text):
    folder = shift.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DATA_FILE).unlink(missing_ok=True)
    (folder / MOD_FILE).write_text(model_copy(model_text), encoding="utf-8")


def run_all(shift_list, texts, bench_text):
    model_text  = kit_file(MOD_FILE).read_text(encoding="utf-8", errors="replace")
    corner_text = kit_file(CORNER_FILE).read_text(encoding="utf-8", errors="replace")
    jobs = []
    for shift in shift_list:
        prepare(shift, model_text)
        section = corner_section(corner_text, spice.CORNERS[CORNER].mos, shift.folder)
        jobs.append((run_deck(texts, bench_text, section, shift), str(shift.folder),
                     [figure for figure, _ in READBACK.values()]))
    results = spice.run_many(jobs, workers=JOBS)
    figures = []
    for shift, result in zip(shift_list, results):
        check_readback(shift, result)
        figures.append(wave_figures(shift.folder))
    return figures


def sensitivities(shift_list, figures):
    nominal = figures[0]
    return [Sensitivity(shift.device, shift.parameter, shift.sigma,
                        change(nominal, found, shift.folder.name))
            for shift, found in zip(shift_list[1:], figures[1:])]


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def commit():
    try:
        result = subprocess.run(["git", "-C", str(REPOSITORY), "rev-parse", "--short=7", "HEAD"],
                                capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "-C", str(REPOSITORY), "status", "--porcelain", "--",
                                 "cells", "layout", "bench/edges.sp"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as failure:
        raise StudyError(f"cannot read the commit: {failure}") from None
    changed = sorted({line[3:].strip() for line in status.stdout.splitlines() if line.strip()})
    return result.stdout.strip(), changed


def signed(value, digits):
    """Signed figure, without a sign on a value that rounds to zero."""
    text = f"{value:+.{digits}f}"
    return text[1:] if float(text) == 0 else text


def sigma_text(device, entry, sigmas):
    value = sigma(device, entry, sigmas)
    if entry.name == "delvto":
        return f"{value * 1e3:.2f} mV"
    if entry.name == "factuo":
        return f"{value * 100:.3f}%"
    return f"{value * 1e9:g} nm"


def figure_label(figure):
    label, unit, _, _ = FIGURES[figure]
    return f"{label} ({unit})" if unit else label


def place_phrase(label):
    return label if label in ("BIAS", "PREDRV") else f"the {label}"


def shares(sensitivities_list, figure, group):
    """Share of the predicted variance of each group of sensitivities."""
    total = predicted(sensitivities_list, figure) ** 2
    found = {}
    for entry in sensitivities_list:
        key = group(entry)
        found[key] = found.get(key, 0.0) + entry.change[figure] ** 2
    return {key: value / total for key, value in found.items()}


def device_cells(device):
    return [device.label, f"`{device.schematic}`", f"`{device.name}`", device.kind,
            f"{device.w * 1e6:g}", f"{device.l * 1e6:g}", str(device.m)]


DEVICE_HEADER = ["Cell", "Device", "Extracted", "Type", "w (um)", "l (um)", "m"]


def ranking_table(out, sensitivities_list, figure, count, sigmas):
    digits = FIGURES[figure][2]
    rows   = device_rows(sensitivities_list, figure)
    total  = predicted(sensitivities_list, figure)
    lines  = []
    for row in rows[:count]:
        cells  = device_cells(row.device)
        cells += [sigma_text(row.device, parameter(name), sigmas)
                  for name in ("delvto", "factuo")]
        cells += [signed(row.changes[entry.name], digits) for entry in PARAMETERS]
        cells += [f"{row.total:.{digits}f}", f"{100 * row.total ** 2 / total ** 2:.1f}%"]
        lines.append(cells)
    out.append(table(DEVICE_HEADER + ["delvto sigma", "factuo sigma"]
                     + [entry.name for entry in PARAMETERS]
                     + ["Device sigma", "Share of variance"], lines))
    out.append("")


def method_section(out, devices, sigmas, seconds, nominal):
    out.append("## 1. Method")
    out.append("")
    out.append(
        f"The mismatch model of the kit (`{MISMATCH_MODEL}`) draws four parameters for "
        "each instance of `sg13_hv_nmos` and `sg13_hv_pmos`. The threshold shift delvto "
        "and the mobility factor factuo have a sigma of the kit's value over "
        "sqrt(m l w), with l and w in um, and the width and length offsets dw and dl "
        "have a sigma of the kit's value for every instance. The command checks that "
        "every device line of that file draws the four parameters in this form before "
        f"it runs. The following table gives the kit's values from `{MISMATCH_FILE}`.")
    out.append("")
    lines = [[f"`{model}`"] + [f"{sigmas[(model, entry.name)]:g}" for entry in PARAMETERS]
             for model in KIT_MODELS]
    out.append(table(["Model"] + [f"{entry.name} ({entry.unit or 'share'})"
                                  for entry in PARAMETERS], lines))
    out.append("")
    out.append(
        "The merged netlist holds each group of equal parallel fingers as one instance "
        "of m fingers, and the sign-off draw takes one value of each parameter for that "
        "instance. The study shifts the same instances, so dw and dl move all fingers "
        "of a group together and their sigma does not shrink with m.")
    out.append("")
    counts = [f"{sum(1 for device in devices if device.place == place)} in "
              f"{place_phrase(label)}" for place, _, label in PLACES]
    out.append(
        f"Each run is the transient of `bench/edges.sp` at {CORNER} into {LOAD_PF} pF on "
        "the merged extracted netlists of `build/merged/`, the netlists that sign-off "
        "simulates. The D+ and D- LSBUF are two instances of one cell, so a shifted "
        "LSBUF device sits in a renamed copy of the cell that only the shifted line "
        "instantiates. The plain model of the kit fixes delvto, factuo, w and l, so each "
        f"run folder holds a copy of `{MOD_FILE}`, written at run time and never "
        "committed, in which they are instance parameters with the plain model's "
        "values as defaults. Every run prints the four values that the model read for "
        "its device, and the command refuses a run in which they are not the ones it "
        "set. The figures come from `omslope.edges` on each run's waveform.")
    out.append("")
    out.append(
        f"The study covers the {len(devices)} MOS devices of the transmitter "
        f"({', '.join(counts[:-1])} and {counts[-1]}). One run shifts one parameter of "
        "one device by one sigma, and the change of a figure from the nominal run is "
        "its sensitivity per sigma. The predicted sigma of a figure is the root sum of "
        "squares of all sensitivities, which assumes that each figure is linear in "
        "every parameter over one sigma and that the parameters are independent. The "
        "mismatch of the `rppd` resistors and of C1, which the sign-off draw also "
        "takes, is left out.")
    out.append("")
    out.append(
        f"The command made {len(seconds)} ngspice runs of one thread each, at most "
        f"{JOBS} at once, which took {seconds_text(seconds)} each, as the run ledger "
        "records. The following table gives the figures of the nominal run.")
    out.append("")
    out.append(table(["Figure", "Nominal"],
                     [[figure_label(name), f"{nominal[name]:.{FIGURES[name][2]}f}"]
                      for name in FIGURES]))
    out.append("")


def prediction_section(out, sensitivities_list, nominal):
    error = 1 / math.sqrt(2 * (DRAW_COUNT - 1))
    out.append("## 3. Predicted sigma and the sign-off draw")
    out.append("")
    out.append(
        f"The draw of {DRAW_COUNT} samples (`{DRAW_COMMAND}` on commit {DRAW_COMMIT}, "
        f"whose cells this study simulates) gave D- tr/tf a mean of "
        f"{DRAW_MEAN['trf_dm']:g} and a sigma of {DRAW_SIGMA['trf_dm']:g}, and the skew a "
        f"sigma of {DRAW_SIGMA['skew_ns']:g} ns. Those figures are not made by this "
        f"command, and a sigma from {DRAW_COUNT} samples carries a relative standard "
        f"error of about {100 * error:.0f}%. The following table sets them beside the "
        f"predicted sigma, and the method agrees where the two differ by "
        f"{100 * AGREEMENT:.0f}% or less.")
    out.append("")
    lines = []
    for name in FIGURES:
        digits = FIGURES[name][2]
        value  = predicted(sensitivities_list, name)
        cells  = [figure_label(name), f"{nominal[name]:.{digits}f}", f"{value:.{digits}f}",
                  f"{predicted(sensitivities_list, name, AREA_SCALED):.{digits}f}"]
        if name in DRAW_SIGMA:
            drawn  = DRAW_SIGMA[name]
            cells += [f"{drawn:g}", f"{value / drawn:.2f}",
                      "agrees" if agrees(value, drawn) else "does not agree"]
        else:
            cells += ["not given", "not given", "not compared"]
        lines.append(cells)
    out.append(table(["Figure", "Nominal", "Predicted sigma",
                      "Predicted sigma, delvto and factuo only", "Drawn sigma",
                      "Predicted over drawn", "Verdict"], lines))
    out.append("")
    out.append("The following table splits the predicted variance of each figure by "
               "parameter.")
    out.append("")
    lines = []
    for name in FIGURES:
        split = shares(sensitivities_list, name, lambda entry: entry.parameter)
        lines.append([figure_label(name)] + [f"{100 * split.get(entry.name, 0.0):.1f}%"
                                             for entry in PARAMETERS])
    out.append(table(["Figure"] + [entry.name for entry in PARAMETERS], lines))
    out.append("")
    out.append("The following table splits it by the cell instance that holds the device.")
    out.append("")
    lines = []
    for name in FIGURES:
        split = shares(sensitivities_list, name, lambda entry: entry.device.place)
        lines.append([figure_label(name)] + [f"{100 * split.get(place, 0.0):.1f}%"
                                             for place, _, _ in PLACES])
    out.append(table(["Figure"] + [label for _, _, label in PLACES], lines))
    out.append("")


def window_section(out, sensitivities_list, nominal, limits):
    out.append("## 4. Nominal window of D- tr/tf")
    out.append("")
    out.append(
        f"The limits of the row `{RATIO_SPEC}` are {limits[0]:g} to {limits[1]:g}. A "
        f"nominal ratio keeps {SIGMAS} sigmas inside them when it lies within "
        f"{limits[0]:g} + {SIGMAS} sigma and {limits[1]:g} - {SIGMAS} sigma. The "
        "following table gives that window for the drawn and the predicted sigma, and "
        "for the sigma of the terms that shrink with the device's area alone, and the "
        "sigmas that the nominal run leaves to the nearer limit.")
    out.append("")
    lines = []
    for label, value in (("drawn", DRAW_SIGMA[MAIN_FIGURE]),
                         ("predicted", predicted(sensitivities_list, MAIN_FIGURE)),
                         ("predicted, delvto and factuo only",
                          predicted(sensitivities_list, MAIN_FIGURE, AREA_SCALED))):
        low, high = window(value, limits)
        lines.append([label, f"{value:.4f}", f"{low:.3f}", f"{high:.3f}",
                      f"{margin(nominal[MAIN_FIGURE], value, limits):.2f}"])
    out.append(table(["Sigma", "Value", "Least nominal", "Greatest nominal",
                      "Sigmas left by the nominal run"], lines))
    out.append("")


def ranking_section(out, number_text, figure, sensitivities_list, sigmas):
    label = FIGURES[figure][3]
    out.append(f"## {number_text}. Devices that move {label}")
    out.append("")
    out.append(
        f"The following table gives the {TOP} devices whose mismatch moves {label} "
        "most, ranked by the device's own sigma (the root sum of squares of its four "
        f"sensitivities). Each parameter column gives the change of {figure_label(figure)} "
        "for a shift of one sigma in that parameter, and the share is that of the "
        "device in the predicted variance.")
    out.append("")
    ranking_table(out, sensitivities_list, figure, TOP, sigmas)


def every_device_section(out, number_text, sensitivities_list, sigmas):
    out.append(f"## {number_text}. Every device")
    out.append("")
    out.append(
        "The following table gives the change of D- tr/tf per sigma for every device, "
        "ranked as in section 2.")
    out.append("")
    ranking_table(out, sensitivities_list, MAIN_FIGURE, len(sensitivities_list), sigmas)


def render(devices, sigmas, seconds, nominal, sensitivities_list, limits, source):
    revision, changed = source
    made = f"on commit {revision}"
    if changed:
        made += f" with uncommitted changes to {', '.join(changed)}"
    out = [
        f"<!-- Generated by `{COMMAND}` from bench/edges.sp, the merged netlists in "
        "build/merged/ and the kit's MOS mismatch model. Edit those and rerun the "
        "command. -->",
        "",
        "# Mismatch sensitivity of the transmitter edges",
        "",
        f"This file is generated by `{COMMAND}` {made}. Every figure in it comes from "
        "that command's ngspice runs or from the kit's model files, except those of the "
        "sign-off draw in section 3, which name their own command.",
        "",
    ]
    method_section(out, devices, sigmas, seconds, nominal)
    ranking_section(out, "2", MAIN_FIGURE, sensitivities_list, sigmas)
    prediction_section(out, sensitivities_list, nominal)
    window_section(out, sensitivities_list, nominal, limits)
    ranking_section(out, "5", "trf_dp", sensitivities_list, sigmas)
    ranking_section(out, "6", "skew_ns", sensitivities_list, sigmas)
    every_device_section(out, "7", sensitivities_list, sigmas)
    return "\n".join(out)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default=str(REPORT), help="report path")
    options = parser.parse_args(arguments)

    try:
        source     = commit()
        bench_text = BENCH.read_text(encoding="utf-8")
        limits     = ratio_limits(LIMITS.read_text(encoding="utf-8"))
        check_scaling(kit_file(MISMATCH_MODEL).read_text(encoding="utf-8", errors="replace"))
        sigmas     = kit_sigmas(kit_file(MISMATCH_FILE).read_text(encoding="utf-8",
                                                                   errors="replace"))
        texts, schematics = read_inputs()
        devices    = all_devices(texts, schematics)
        shift_list = shifts(devices, sigmas)
        figures    = run_all(shift_list, texts, bench_text)
        found      = sensitivities(shift_list, figures)
        ledger     = spice.ledger_path().read_text(encoding="utf-8")
        seconds    = last_seconds(ledger, [shift.folder for shift in shift_list])
        report     = render(devices, sigmas, seconds, figures[0], found, limits, source)
    except (OSError, StudyError, spice.SimulationError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    Path(options.out).write_text(report, encoding="utf-8")
    print(f"wrote {options.out}")
    for name, (label, _, _, _) in FIGURES.items():
        print(f"{label}: nominal {figures[0][name]:.4f}, predicted sigma "
              f"{predicted(found, name):.4f}")
    top = largest(found, MAIN_FIGURE)
    print(f"largest D- tr/tf change per sigma: {top.change[MAIN_FIGURE]:+.4f} "
          f"({top.device.label} {top.device.schematic} {top.parameter})")
    print(f"ngspice runs: {len(seconds)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
