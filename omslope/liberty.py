#!/usr/bin/env python3
#==============================================================================
# liberty.py             Liberty writer for the omslope cells
#==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

from omslope import characterise, spice
from omslope.cells import CELLS

ROOT        = Path(__file__).resolve().parent.parent
CELL_HEIGHT = 7.56
LIBRARY     = ["oms_fill_1", "oms_fill_4", "oms_bias", "oms_predrv", "oms_lsbuf_integrator"]


class LibertyError(Exception):
    pass


#------------------------------------------------------------------------------
# Views read
#------------------------------------------------------------------------------

def lef_width(lef_path):
    text = Path(lef_path).read_text()
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not match:
        raise LibertyError(f"{lef_path}: no SIZE line")
    width, height = float(match.group(1)), float(match.group(2))
    if abs(height - CELL_HEIGHT) > 1e-6:
        raise LibertyError(f"{lef_path}: height {height} is not {CELL_HEIGHT}")
    return width


#------------------------------------------------------------------------------
# Input capacitance
#------------------------------------------------------------------------------

def subckt_ports(netlist, cell):
    try:
        return characterise.subckt_ports(netlist, cell)
    except characterise.CharacteriseError as failure:
        raise LibertyError(str(failure)) from None


def input_capacitance(cell, pin, corner, netlist, folder):
    if pin not in subckt_ports(netlist, cell):
        raise LibertyError(f"{netlist}: {cell} has no port {pin}")
    deck = characterise.capacitance_deck(cell, pin, corner, netlist)
    return positive_capacitance(spice.run(deck, folder), f"{cell}/{pin} at {corner}")


def positive_capacitance(figures, what):
    value = figures.get("c_pf")
    if value is None:
        raise LibertyError(f"{what}: the run printed no c_pf")
    if not (math.isfinite(value) and value > 0):
        raise LibertyError(f"{what}: capacitance {value!r} pF is not above zero")
    return value


#------------------------------------------------------------------------------
# Conditions of the runs
#------------------------------------------------------------------------------

PREDRV = characterise.PREDRV
LSBUF  = characterise.LSBUF
BIAS   = characterise.BIAS

# other inputs while a pin's charge is taken; PAD is measured with both
# halves of the LSBUF off
HELD = {
    (PREDRV, "DAT_P"):  (("DAT_M", 0), ("OE_N", 0)),
    (PREDRV, "DAT_M"):  (("DAT_P", 0), ("OE_N", 0)),
    (PREDRV, "OE_N"):   (("DAT_P", 0), ("DAT_M", 0)),
    (LSBUF,  "P_EN"):   (("N_EN_N", 1),),
    (LSBUF,  "N_EN_N"): (("P_EN", 0),),
    (LSBUF,  "PAD"):    (("P_EN", 0), ("N_EN_N", 1)),
}

# the LSBUF's PAD and inputs move the integrator, which settles in about
# a microsecond
DWELL_NS = {LSBUF: 1000.0}

LEAKAGE_STATES = {
    PREDRV: [tuple(zip(("DAT_P", "DAT_M", "OE_N"), (a, b, c)))
             for a in (0, 1) for b in (0, 1) for c in (0, 1)],
    LSBUF:  [(("P_EN", 0), ("N_EN_N", 0)), (("P_EN", 0), ("N_EN_N", 1)),
             (("P_EN", 1), ("N_EN_N", 1))],
    BIAS:   [(("BIAS_EN_N", 0),), (("BIAS_EN_N", 1),)],
}

FUNCTIONS = {
    "P_EN_P":   "(DAT_P & !OE_N)",
    "N_EN_N_P": "(DAT_P | OE_N)",
    "P_EN_M":   "(DAT_M & !OE_N)",
    "N_EN_N_M": "(DAT_M | OE_N)",
}

PAD_FUNCTION    = "P_EN"
PAD_THREE_STATE = "(!P_EN & N_EN_N)"

# LSBUF events as three-state arcs of PAD: (related pin, timing type, sense,
# table direction); a disable from high is Liberty's 1 to Z, its cell_fall
LSBUF_ARCS = (
    ("P_EN",   "three_state_enable",  "positive_unate", "rise", "en_high"),
    ("P_EN",   "three_state_disable", "negative_unate", "fall", "dis_high"),
    ("N_EN_N", "three_state_enable",  "negative_unate", "fall", "en_low"),
    ("N_EN_N", "three_state_disable", "positive_unate", "rise", "dis_low"),
)


#------------------------------------------------------------------------------
# Levels and limits
#------------------------------------------------------------------------------

# Input levels as shares of VDD, each checked against the measured thresholds
# of its pins. PREDRV and BIAS read 3.3 V CMOS levels. The LSBUF's enables
# switch about a device threshold from a rail (P_EN near VDD, N_EN_N near
# VSS), and PREDRV drives them from rail to rail, so their levels lie closer
# to the rails.
INPUT_LEVELS = {
    "cmos_3v3": (0.3, 0.7),
    "rail_3v3": (0.1, 0.9),
}
LEVELS_OF = {
    PREDRV: "cmos_3v3",
    BIAS:   "cmos_3v3",
    LSBUF:  "rail_3v3",
}

# PAD and the PREDRV outputs swing from rail to rail at no DC load. PAD's
# levels against the USB loads are judged by the levels bench, not here.
OUTPUT_LEVELS = "rails_3v3"

# Limits at the edges of the characterised grids. BIAS_EN_N gets no
# max_transition, because it has no arc: BIAS is judged by its bench and
# its enable by the settling of the bias, not by an input slew.
MAX_TRANSITION = {
    PREDRV: characterise.PREDRV_SLEWS_NS[-1],
    LSBUF:  characterise.LSBUF_SLEWS_NS[-1],
}
MAX_CAPACITANCE = {
    PREDRV: characterise.PREDRV_LOADS_PF[-1],
    LSBUF:  characterise.LSBUF_LOADS_PF[-1],
}


def signal_inputs(name):
    return [pin.name for pin in CELLS[name].pins
            if pin.direction == "INPUT" and pin.use == "SIGNAL"]


def measured_pins(name):
    """Pins whose charge over swing Liberty gives: signal inputs and PAD."""
    pins = signal_inputs(name)
    if name == LSBUF:
        pins.append("PAD")
    return pins


def checked_levels(thresholds, vdd):
    """{group: (VIL, VIH, lowest, highest)}: each group's levels against the
    measured thresholds of its pins, every signal input having at least one."""
    for threshold in thresholds:
        if not math.isfinite(threshold.volts):
            raise LibertyError(f"{threshold.label}: threshold {threshold.volts!r} V")
    levels = {}
    for group, (low, high) in INPUT_LEVELS.items():
        cells = [name for name in LIBRARY if LEVELS_OF.get(name) == group]
        for name in cells:
            for pin in signal_inputs(name):
                if not any(found.cell == name and found.pin == pin for found in thresholds):
                    raise LibertyError(f"{name}/{pin}: no input threshold was measured")
        group_thresholds = [found for found in thresholds if found.cell in cells]
        if not group_thresholds:
            raise LibertyError(f"{group}: no input threshold was measured")
        vil, vih = low * vdd, high * vdd
        lowest  = min(group_thresholds, key=lambda found: found.volts)
        highest = max(group_thresholds, key=lambda found: found.volts)
        if not lowest.volts > vil:
            raise LibertyError(f"{group}: {lowest.label} switches at {lowest.volts:.4g} V, "
                               f"not above VIL {vil:.4g} V")
        if not highest.volts < vih:
            raise LibertyError(f"{group}: {highest.label} switches at {highest.volts:.4g} V, "
                               f"not below VIH {vih:.4g} V")
        levels[group] = (vil, vih, lowest, highest)
    return levels


def levels_text(levels, vdd):
    lines = []
    for group, (vil, vih, lowest, highest) in levels.items():
        lines += [f"  /* thresholds measured from {lowest.volts:.4g} V ({lowest.label}) */",
                  f"  /* to {highest.volts:.4g} V ({highest.label}) */",
                  f"  input_voltage ({group}) {{",
                  f"    vil : {number(vil)} ;", f"    vih : {number(vih)} ;",
                  "    vimin : 0 ;", f"    vimax : {number(vdd)} ;", "  }"]
    lines += [f"  output_voltage ({OUTPUT_LEVELS}) {{", "    vol : 0 ;", f"    voh : {number(vdd)} ;",
              "    vomin : 0 ;", f"    vomax : {number(vdd)} ;", "  }"]
    return "\n".join(lines) + "\n"


def fixture_parts(name, merged):
    if name != LSBUF:
        return (), ""
    return (characterise.netlist_path(merged, characterise.BIAS),), characterise.fixture(name)


#------------------------------------------------------------------------------
# Table text
#------------------------------------------------------------------------------

def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"table value {value!r} is not finite")
    return f"{value:.6g}"


def index_text(values):
    return ", ".join(number(value) for value in values)


def table_text(kind, template, slews, loads, values, indent):
    pad = " " * indent
    rows = ", ".join('"' + index_text(row) + '"' for row in values)
    return (f"{pad}{kind} ({template}) {{\n"
            f'{pad}  index_1 ("{index_text(slews)}") ;\n'
            f'{pad}  index_2 ("{index_text(loads)}") ;\n'
            f"{pad}  values ({rows}) ;\n"
            f"{pad}}}\n")


def grid_values(table, slews, loads, field, what):
    rows = []
    for slew in slews:
        row = []
        for load in loads:
            edge = table.get((slew, load))
            if edge is None:
                raise LibertyError(f"{what}: no value at slew {slew:g} ns, load {load:g} pF")
            row.append(getattr(edge, field))
        rows.append(row)
    return rows


def checked_times(rows, what, figure):
    for row in rows:
        for value in row:
            if not (math.isfinite(value) and value > 0):
                raise LibertyError(f"{what}: {figure} {value!r} ns is not above zero")
    return rows


def time_grid(table, slews, loads, figure, what):
    """Delays or slews of a table on the grid, each above zero."""
    return checked_times(grid_values(table, slews, loads, figure, what), what, figure)


# OpenSTA's report_power reads power tables by input_transition_time only
SLEW_VARIABLE = {"lu_table_template": "input_net_transition",
                 "power_lut_template": "input_transition_time"}


def template_text(name, kind, slews, loads):
    return (f"  {kind} ({name}) {{\n"
            f"    variable_1 : {SLEW_VARIABLE[kind]} ;\n"
            "    variable_2 : total_output_net_capacitance ;\n"
            f'    index_1 ("{index_text(slews)}") ;\n'
            f'    index_2 ("{index_text(loads)}") ;\n'
            "  }\n")


def input_template_text(name, slews):
    return (f"  power_lut_template ({name}) {{\n"
            f"    variable_1 : {SLEW_VARIABLE['power_lut_template']} ;\n"
            f'    index_1 ("{index_text(slews)}") ;\n'
            "  }\n")


def templates_text():
    return "".join([
        template_text("predrv_delay",  "lu_table_template", characterise.PREDRV_SLEWS_NS,
                      characterise.PREDRV_LOADS_PF),
        template_text("predrv_energy", "power_lut_template", characterise.PREDRV_SLEWS_NS,
                      characterise.PREDRV_LOADS_PF),
        template_text("lsbuf_delay",   "lu_table_template", characterise.LSBUF_SLEWS_NS,
                      characterise.LSBUF_LOADS_PF),
        input_template_text("lsbuf_energy", characterise.LSBUF_SLEWS_NS),
    ])


#------------------------------------------------------------------------------
# Cell text
#------------------------------------------------------------------------------

def capacitance_text(cell, pin, capacitances):
    written = f"{capacitances[pin]:.5f}"
    if float(written) <= 0:
        raise LibertyError(f"{cell}/{pin}: capacitance {capacitances[pin]!r} pF "
                           f"is written as {written}")
    return f"      capacitance : {written} ;"


def pin_attributes(cell, pin):
    """Supply pins, levels and limits of a pin."""
    power  = next(each.name for each in cell.pins if each.use == "POWER")
    ground = next(each.name for each in cell.pins if each.use == "GROUND")
    lines  = [f"      related_power_pin : {power} ;", f"      related_ground_pin : {ground} ;"]
    if pin.use != "SIGNAL":
        return lines

    # PAD has no receiver in the cell, so it has output levels only
    if pin.direction == "INPUT":
        lines.append(f"      input_voltage : {LEVELS_OF[cell.name]} ;")
        if cell.name in MAX_TRANSITION:
            lines.append(f"      max_transition : {number(MAX_TRANSITION[cell.name])} ;")
    else:
        lines.append(f"      output_voltage : {OUTPUT_LEVELS} ;")
        lines.append(f"      max_capacitance : {number(MAX_CAPACITANCE[cell.name])} ;")
    return lines


def leakage_text(leakages):
    if not leakages:
        return []
    for levels, value in leakages:
        if not (math.isfinite(value) and value > 0):
            raise LibertyError(f"leakage {value!r} nW in state {characterise.when_text(levels)} "
                               "is not above zero")
    mean = sum(value for _, value in leakages) / len(leakages)
    lines = [f"    cell_leakage_power : {number(mean)} ;"]
    for levels, value in leakages:
        lines.append(f'    leakage_power () {{ when : "{characterise.when_text(levels)}" ; '
                     f"value : {number(value)} ; }}")
    return lines


def predrv_pin_text(name, arcs):
    slews, loads = characterise.PREDRV_SLEWS_NS, characterise.PREDRV_LOADS_PF
    cell = CELLS[PREDRV]
    lines = [f"    pin ({name}) {{", "      direction : output ;",
             f'      function : "{FUNCTIONS[name]}" ;']
    lines += pin_attributes(cell, cell.pin(name))
    related = sorted(key[0] for key in arcs if key[1] == name)
    if not related:
        raise LibertyError(f"{PREDRV}/{name}: no arc was characterised")
    for pin in related:
        arc = arcs[(pin, name)]
        what = f"{PREDRV} {pin} to {name}"
        lines += ["      timing () {", f'        related_pin : "{pin}" ;',
                  f"        timing_sense : {arc['sense']} ;"]
        body = ""
        for way in ("rise", "fall"):
            body += table_text(f"cell_{way}", "predrv_delay", slews, loads,
                               time_grid(arc[way], slews, loads, "delay", what), 8)
            body += table_text(f"{way}_transition", "predrv_delay", slews, loads,
                               time_grid(arc[way], slews, loads, "slew", what), 8)
        lines += [body.rstrip("\n"), "      }"]
    for pin in related:
        arc = arcs[(pin, name)]
        what = f"{PREDRV} {pin} to {name} energy"
        body = "".join(table_text(f"{way}_power", "predrv_energy", slews, loads,
                                  grid_values(arc[way], slews, loads, "energy", what), 8)
                       for way in ("rise", "fall"))
        lines += ["      internal_power () {", f'        related_pin : "{pin}" ;',
                  body.rstrip("\n"), "      }"]
    lines.append("    }")
    return lines


def pad_text(events, capacitances):
    slews, loads = characterise.LSBUF_SLEWS_NS, characterise.LSBUF_LOADS_PF
    lines = ["    pin (PAD) {", "      direction : inout ;",
             f'      function : "{PAD_FUNCTION}" ;',
             f'      three_state : "{PAD_THREE_STATE}" ;',
             capacitance_text(LSBUF, "PAD", capacitances)]
    lines += pin_attributes(CELLS[LSBUF], CELLS[LSBUF].pin("PAD"))
    for pin, kind, sense, way, event in LSBUF_ARCS:
        what = f"{LSBUF} {pin} to PAD, {event}"
        table = events[event]
        body = table_text(f"cell_{way}", "lsbuf_delay", slews, loads,
                          time_grid(table, slews, loads, "delay", what), 8)
        body += table_text(f"{way}_transition", "lsbuf_delay", slews, loads,
                           time_grid(table, slews, loads, "slew", what), 8)
        lines += ["      timing () {", f'        related_pin : "{pin}" ;',
                  f"        timing_sense : {sense} ;", f"        timing_type : {kind} ;",
                  body.rstrip("\n"), "      }"]
    lines.append("    }")
    return lines


# The energy of each LSBUF event is the input's own internal power. On PAD,
# an inout pin, OpenSTA would count it twice (as the output's, shared among
# the related inputs, and again as the inout's input power), while each
# input edge is one event. An input's table has no load axis; the load
# moves an event's energy by up to a fifth over 50 to 350 pF, and the
# table takes it at 100 pF, the load of the Verilog delays.
ENERGY_LOAD_PF = 100.0


def lsbuf_input_power_text(pin, events):
    slews, loads = characterise.LSBUF_SLEWS_NS, characterise.LSBUF_LOADS_PF
    if ENERGY_LOAD_PF not in loads:
        raise LibertyError(f"the energy load {ENERGY_LOAD_PF:g} pF is not on the LSBUF grid")
    pad = " " * 8
    lines = ["      internal_power () {"]
    for _, _, _, way, event in (arc for arc in LSBUF_ARCS if arc[0] == pin):
        what = f"{LSBUF} {pin}, {event} energy"
        row = grid_values(events[event], slews, [ENERGY_LOAD_PF], "energy", what)
        lines += [f"{pad}{way}_power (lsbuf_energy) {{",
                  f'{pad}  index_1 ("{index_text(slews)}") ;',
                  f'{pad}  values ("{index_text([value for value, in row])}") ;',
                  f"{pad}}}"]
    lines.append("      }")
    return lines


def cell_text(name, area, capacitances, arcs=None, leakages=()):
    cell = CELLS[name]
    lines = [f"  cell ({name}) {{", f"    area : {area:.4f} ;"]
    if cell.lef_class.endswith("SPACER"):
        lines += ["    dont_touch : true ;", "    dont_use : true ;"]
    lines += leakage_text(leakages)
    for pin in cell.pins:
        if pin.use == "POWER":
            lines.append(f"    pg_pin ({pin.name}) {{ pg_type : primary_power ; voltage_name : {pin.name} ; }}")
        elif pin.use == "GROUND":
            lines.append(f"    pg_pin ({pin.name}) {{ pg_type : primary_ground ; voltage_name : {pin.name} ; }}")
    for pin in cell.pins:
        if pin.use in ("POWER", "GROUND"):
            continue
        if name == PREDRV and pin.direction == "OUTPUT":
            lines += predrv_pin_text(pin.name, arcs)
            continue
        if name == LSBUF and pin.name == "PAD":
            lines += pad_text(arcs, capacitances)
            continue
        lines.append(f"    pin ({pin.name}) {{")
        lines.append(f"      direction : {pin.direction.lower()} ;")
        if pin.direction == "INPUT" and pin.use == "SIGNAL":
            lines.append(capacitance_text(cell.name, pin.name, capacitances))
        lines += pin_attributes(cell, pin)
        if name == LSBUF and pin.direction == "INPUT" and pin.use == "SIGNAL":
            lines += lsbuf_input_power_text(pin.name, arcs)
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Writer
#------------------------------------------------------------------------------

HEADER = """\
/* omslope_{corner}.lib, generated by python3 -m omslope.liberty --corner {corner} */
library (omslope_{corner}) {{
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : {temp} ;
  nom_voltage : {vdd} ;
  operating_conditions ({corner}) {{
    process : 1 ;
    temperature : {temp} ;
    voltage : {vdd} ;
  }}
  default_operating_conditions : {corner} ;
  voltage_map (VDD, {vdd}) ;
  voltage_map (VSS, 0) ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_lower_threshold_pct_fall : 10 ;
  slew_upper_threshold_pct_fall : 90 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
"""


def static_jobs(corner, merged, run_folder):
    """Capacitance and leakage runs of every cell: (jobs, keys)."""
    jobs, keys = [], []
    for name in LIBRARY:
        pins = measured_pins(name)
        if not pins:
            continue
        netlist = characterise.netlist_path(merged, name)
        extra, lines = fixture_parts(name, merged)
        for pin in pins:
            deck = characterise.capacitance_deck(
                name, pin, corner, netlist, HELD.get((name, pin), ()), extra, lines,
                DWELL_NS.get(name, 100.0))
            jobs.append((deck, str(Path(run_folder) / f"{name}_{pin}_{corner}")))
            keys.append(("capacitance", name, pin))
        for number_, levels in enumerate(LEAKAGE_STATES.get(name, ())):
            deck = characterise.leakage_deck(name, corner, netlist, levels, extra, lines)
            jobs.append((deck, str(Path(run_folder) / f"{name}_leakage{number_}_{corner}")))
            keys.append(("leakage", name, levels))
    return jobs, keys


def write(corner, out, lef_folder, extracted_folder, run_folder):
    if corner not in spice.CORNERS:
        raise LibertyError(f"unknown corner {corner}")
    vdd = spice.CORNERS[corner].vdd
    temp = spice.CORNERS[corner].temp
    for name in LIBRARY:
        if name not in CELLS:
            raise LibertyError(f"{name} is not in omslope.cells")
    areas = {name: lef_width(Path(lef_folder) / f"{name}.lef") * CELL_HEIGHT for name in LIBRARY}

    thresholds, threshold_runs = characterise.input_thresholds(corner, extracted_folder,
                                                                run_folder)
    levels = checked_levels(thresholds, vdd)

    jobs, keys = static_jobs(corner, extracted_folder, run_folder)
    results = spice.run_many(jobs)
    capacitances = {name: {} for name in LIBRARY}
    leakages = {name: [] for name in LIBRARY}
    for (kind, name, item), figures in zip(keys, results):
        if kind == "capacitance":
            capacitances[name][item] = positive_capacitance(figures, f"{name}/{item} at {corner}")
        else:
            value = characterise.figure(figures, "leak_nw", f"{name} leakage at {corner}")
            leakages[name].append((item, value))

    predrv, predrv_runs = characterise.predrv_arcs(corner, extracted_folder, run_folder)
    lsbuf, lsbuf_runs = characterise.lsbuf_arcs(corner, extracted_folder, run_folder)
    arcs = {PREDRV: predrv, LSBUF: lsbuf}

    parts = [HEADER.format(corner=corner, vdd=vdd, temp=temp), levels_text(levels, vdd),
             templates_text()]
    for name in LIBRARY:
        parts.append(cell_text(name, areas[name], capacitances[name], arcs.get(name),
                               leakages[name]))
    parts.append("}\n")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("".join(parts))
    return threshold_runs + len(jobs) + predrv_runs + lsbuf_runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m omslope.liberty")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "merged"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "runs" / "liberty"))
    args = parser.parse_args(argv)
    try:
        runs = write(args.corner, args.out, args.lef, args.extracted, args.runs)
    except (LibertyError, characterise.CharacteriseError, OSError, ValueError,
            spice.SimulationError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    print(f"liberty: {runs} ngspice runs at {args.corner}, wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
