#!/usr/bin/env python3
#==============================================================================
# characterise.py        ngspice arcs, energy, leakage and input thresholds
#==============================================================================

import math
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from omslope import spice

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "omslope.toml"

PREDRV = "oms_predrv"
LSBUF  = "oms_lsbuf_integrator"
BIAS   = "oms_bias"

# Liberty's thresholds: slew from 10% to 90% of the rails, delay at 50%
SLEW_LOW   = 0.1
SLEW_HIGH  = 0.9
DELAY_AT   = 0.5

#------------------------------------------------------------------------------
# Grids
#------------------------------------------------------------------------------

# PREDRV drives the P_EN and N_EN_N inputs of an LSBUF, 0.12 and 0.21 pF,
# and the transmitter's own wiring, so its load index brackets those.
PREDRV_SLEWS_NS = (0.05, 0.2, 0.6, 1.5, 3.0)
PREDRV_LOADS_PF = (0.02, 0.06, 0.12, 0.2, 0.3, 0.45)

# The LSBUF's input slew spans the PREDRV transitions into its inputs at all
# corners, and its load the USB low-speed range.
LSBUF_SLEWS_NS = (0.4, 1.2, 3.0)
LSBUF_LOADS_PF = (50.0, 100.0, 150.0, 250.0, 350.0)

# PREDRV: each input edge has this long to settle; LSBUF: each state
PREDRV_STEP_NS = 20.0
LSBUF_STEP_NS  = 1500.0

# quiescent current is averaged over this share of a step, before its end
QUIET_SHARE = 0.1


class CharacteriseError(Exception):
    pass


#------------------------------------------------------------------------------
# Records
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    """One measured output edge: delay and slew in ns, internal energy in pJ."""
    delay:  float
    slew:   float
    energy: float


@dataclass(frozen=True)
class Case:
    """An input that toggles, with the levels of the other inputs."""
    pin:   str
    sides: tuple      # ((pin, level), ...)

    @property
    def label(self):
        sides = "_".join(f"{name.lower()}{level}" for name, level in self.sides)
        return f"{self.pin.lower()}_{sides}"


def ramp_ns(slew_ns):
    """Full length of the straight ramp whose 10-90% time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def check_corner(corner):
    if corner not in spice.CORNERS:
        raise CharacteriseError(f"unknown corner {corner!r} (known: {', '.join(spice.CORNERS)})")


def netlist_path(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{path}: no merged netlist of {cell}; run make first")
    return path.resolve()


def subckt_ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{netlist}: no subcircuit {cell}")


def fixture(cell, config=CONFIG):
    """The SPICE lines that sign-off puts around the cell, as its configuration gives them."""
    data = tomllib.loads(Path(config).read_text())
    for entry in data.get("cell", []):
        if entry.get("name") == cell:
            if not entry.get("fixture"):
                raise CharacteriseError(f"{config}: {cell} has no fixture")
            return entry["fixture"]
    raise CharacteriseError(f"{config}: no [[cell]] {cell}")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def figure(figures, name, what):
    value = figures.get(name)
    if value is None:
        raise CharacteriseError(f"{what}: the run printed no {name}")
    if not math.isfinite(value):
        raise CharacteriseError(f"{what}: {name} is {value!r}")
    return value


def positive(value, name, what):
    if not (math.isfinite(value) and value > 0):
        raise CharacteriseError(f"{what}: {name} {value!r} is not above zero")
    return value


#------------------------------------------------------------------------------
# PREDRV arcs
#------------------------------------------------------------------------------

PREDRV_OUTPUTS = ("P_EN_P", "N_EN_N_P", "P_EN_M", "N_EN_N_M")


def predrv_value(levels):
    """Output levels of PREDRV for input levels, as cells/oms_predrv.v gives them."""
    enabled = 1 - levels["OE_N"]
    return {
        "P_EN_P":   levels["DAT_P"] & enabled,
        "N_EN_N_P": levels["DAT_P"] | levels["OE_N"],
        "P_EN_M":   levels["DAT_M"] & enabled,
        "N_EN_N_M": levels["DAT_M"] | levels["OE_N"],
    }


def predrv_cases():
    """Each input toggling, in every level of the other two that moves an output."""
    cases = []
    for pin in ("DAT_P", "DAT_M", "OE_N"):
        others = [name for name in ("DAT_P", "DAT_M", "OE_N") if name != pin]
        for levels in product((0, 1), repeat=2):
            sides = tuple(zip(others, levels))
            if sensitised(Case(pin, sides)):
                cases.append(Case(pin, sides))
    return cases


def sensitised(case):
    """Outputs that an edge of the case's pin moves, with the sense of each."""
    low  = dict(case.sides, **{case.pin: 0})
    high = dict(case.sides, **{case.pin: 1})
    before, after = predrv_value(low), predrv_value(high)
    return {name: ("positive_unate" if after[name] else "negative_unate")
            for name in PREDRV_OUTPUTS if before[name] != after[name]}


PREDRV_DECK = """\
* oms_predrv arcs of {pin}, {sides}
{header}
.include "{netlist}"

*------------------------------------------------------------------------------
* Grid of cells
*------------------------------------------------------------------------------
{instances}

*------------------------------------------------------------------------------
* Transient
*------------------------------------------------------------------------------
.control
tran {step}n {stop}n 0 {max_step}n
{measures}
.endc
.end
"""


def predrv_deck(case, corner, netlist, slews=PREDRV_SLEWS_NS, loads=PREDRV_LOADS_PF):
    vdd   = spice.CORNERS[corner].vdd
    ports = subckt_ports(netlist, PREDRV)
    step  = PREDRV_STEP_NS
    moved = sensitised(case)
    lines, measures = [], []

    for k, (slew, load) in enumerate(product(slews, loads)):
        ramp  = ramp_ns(slew)
        nodes = {name: f"{name.lower()}_{k}" for name in ports}
        nodes["VSS"] = "0"
        for name, level in case.sides:
            nodes[name] = nodes["VDD"] if level else "0"
        edges = [(1.0, 1.0 + ramp, 0, vdd), (1.0 + step, 1.0 + step + ramp, vdd, 0)]

        lines.append(f"* slew {slew:g} ns, load {load:g} pF")
        lines.append(f"vdd_{k}  {nodes['VDD']}  0  {vdd}")
        lines.append(f"vin_{k}  {nodes[case.pin]}  0  "
                     + pwl([(0, 0), (edges[0][0] * 1e-9, 0), (edges[0][1] * 1e-9, vdd),
                            (edges[1][0] * 1e-9, vdd), (edges[1][1] * 1e-9, 0)]))
        for name in PREDRV_OUTPUTS:
            lines.append(f"cl_{k}_{name.lower()}  {nodes[name]}  0  {load}p")
        lines.append(f"x_{k}  " + " ".join(nodes[name] for name in ports) + f"  {PREDRV}")
        lines.append("")

        for index, (start, end, _, _) in enumerate(edges):
            input_rises = index == 0
            quiet_to = start + step - 0.1
            quiet_from = quiet_to - QUIET_SHARE * step
            measures.append(f"meas tran q_{index}_{k} integ i(vdd_{k}) from={start}n to={start + step - 0.1}n")
            measures.append(f"meas tran i_{index}_{k} avg i(vdd_{k}) from={quiet_from}n to={quiet_to}n")
            for name, sense in moved.items():
                out = nodes[name]
                rises = input_rises == (sense == "positive_unate")
                way = "rise" if rises else "fall"
                first, last = (SLEW_LOW, SLEW_HIGH) if rises else (SLEW_HIGH, SLEW_LOW)
                tag = f"{index}_{k}_{name.lower()}"
                measures.append(f"meas tran d_{tag} trig at={(start + end) / 2}n "
                                f"targ v({out}) val={DELAY_AT * vdd} {way}=1 td={start}n")
                measures.append(f"meas tran s_{tag} trig v({out}) val={first * vdd} {way}=1 td={start}n "
                                f"targ v({out}) val={last * vdd} {way}=1 td={start}n")

    sides = ", ".join(f"{name}={level}" for name, level in case.sides)
    return PREDRV_DECK.format(pin=case.pin, sides=sides, header=spice.header(corner),
                              netlist=netlist, instances="\n".join(lines),
                              step=0.005, stop=1.0 + 2 * step, max_step=0.02,
                              measures="\n".join(measures))


def predrv_edges(case, figures, corner, slews=PREDRV_SLEWS_NS, loads=PREDRV_LOADS_PF):
    """{(output, 'rise' or 'fall'): {(slew, load): Edge}} of one case's run."""
    vdd   = spice.CORNERS[corner].vdd
    moved = sensitised(case)
    what  = f"{PREDRV} {case.label} at {corner}"
    found = {}
    for k, (slew, load) in enumerate(product(slews, loads)):
        for index in (0, 1):
            window  = (PREDRV_STEP_NS - 0.1) * 1e-9
            charge  = -figure(figures, f"q_{index}_{k}", what)
            quiet   = -figure(figures, f"i_{index}_{k}", what)
            supply  = vdd * (charge - quiet * window)
            rising  = [name for name, sense in moved.items()
                       if (index == 0) == (sense == "positive_unate")]
            shared  = (supply - len(rising) * load * 1e-12 * vdd ** 2) / len(moved)
            for name, sense in moved.items():
                tag   = f"{index}_{k}_{name.lower()}"
                way   = "rise" if name in rising else "fall"
                delay = figure(figures, f"d_{tag}", what) * 1e9
                slew_ = positive(figure(figures, f"s_{tag}", what) * 1e9, f"slew of {name}", what)
                found.setdefault((name, way), {})[(slew, load)] = Edge(delay, slew_, shared * 1e12)
    return found


def worst(tables_by_state, what):
    """The table of the slowest side state at each grid point: delay decides, and the
    slew and energy of that state go with it."""
    if not tables_by_state:
        raise CharacteriseError(f"{what}: no side state was simulated")
    points = set(tables_by_state[0])
    for table in tables_by_state[1:]:
        if set(table) != points:
            raise CharacteriseError(f"{what}: side states cover different grid points")
    return {point: max((table[point] for table in tables_by_state), key=lambda edge: edge.delay)
            for point in points}


def predrv_arcs(corner, merged, run_folder, slews=PREDRV_SLEWS_NS, loads=PREDRV_LOADS_PF):
    """{(input, output): {'sense': ..., 'rise'/'fall': {(slew, load): Edge}}} and the job count."""
    check_corner(corner)
    netlist = netlist_path(merged, PREDRV)
    cases   = predrv_cases()
    jobs    = [(predrv_deck(case, corner, netlist, slews, loads),
                str(Path(run_folder) / f"{PREDRV}_{case.label}_{corner}"))
               for case in cases]
    results = spice.run_many(jobs)

    gathered = {}
    for case, figures in zip(cases, results):
        moved = sensitised(case)
        for (name, way), table in predrv_edges(case, figures, corner, slews, loads).items():
            arc = gathered.setdefault((case.pin, name), {"sense": moved[name]})
            if arc["sense"] != moved[name]:
                raise CharacteriseError(f"{case.pin} to {name} changes sense with the side state")
            arc.setdefault(way, []).append(table)

    arcs = {}
    for key, arc in gathered.items():
        arcs[key] = {"sense": arc["sense"]}
        for way in ("rise", "fall"):
            arcs[key][way] = worst(arc.get(way, []), f"{key[0]} to {key[1]} {way}")
    return arcs, len(jobs)


#------------------------------------------------------------------------------
# LSBUF arcs
#------------------------------------------------------------------------------

# Legal single-input changes from PAD low, in order: N_EN_N rises (PAD low
# released), P_EN rises (PAD driven high from VSS), P_EN falls (PAD high
# released), N_EN_N falls (PAD driven low from VDD). Each enable thus starts
# at the other rail. Disables leave a capacitive PAD where it was, so their
# delay and slew are taken at the output transistor's gate, on its way from
# the driven level to its off rail.
LSBUF_EVENTS = (
    # name        pin       to  kind       driver  off rail
    ("dis_low",  "N_EN_N",  1, "disable", "ndrv", 0),
    ("en_high",  "P_EN",    1, "enable",  None,   None),
    ("dis_high", "P_EN",    0, "disable", "pdrv", 1),
    ("en_low",   "N_EN_N",  0, "enable",  None,   None),
)

LSBUF_DECK = """\
* oms_lsbuf_integrator arcs, slew {slew:g} ns, load {load:g} pF
{header}
.include "{netlist}"
.include "{bias}"
.options noopiter

*------------------------------------------------------------------------------
* Supplies, inputs and load
*------------------------------------------------------------------------------
vdd   VDD     0  {vdd}
vss   VSS     0  0
vp    P_EN    0  {p_en}
vn    N_EN_N  0  {n_en_n}
cl    PAD     0  {load}p

*------------------------------------------------------------------------------
* Cell and sign-off fixture
*------------------------------------------------------------------------------
xdut  {ports}  {cell}
{fixture}

*------------------------------------------------------------------------------
* Transient
*------------------------------------------------------------------------------
.control
tran {step}n {stop}n 0 {max_step}n
{measures}
.endc
.end
"""


def lsbuf_deck(corner, netlist, bias, slew, load):
    vdd   = spice.CORNERS[corner].vdd
    ramp  = ramp_ns(slew)
    step  = LSBUF_STEP_NS
    level = {"P_EN": 0, "N_EN_N": 0}
    waves = {"P_EN": [(0, 0)], "N_EN_N": [(0, 0)]}
    measures = []

    for index, (name, pin, to, kind, driver, off) in enumerate(LSBUF_EVENTS):
        start, end = step * (index + 1), step * (index + 1) + ramp
        middle = (start + end) / 2
        waves[pin] += [(start * 1e-9, level[pin] * vdd), (end * 1e-9, to * vdd)]
        level[pin] = to
        quiet_to = start + step - 1.0
        quiet_from = quiet_to - QUIET_SHARE * step
        measures.append(f"meas tran q_{name} integ i(vdd) from={start}n to={quiet_to}n")
        measures.append(f"meas tran i_{name} avg i(vdd) from={quiet_from}n to={quiet_to}n")
        if kind == "enable":
            way = "rise" if level["P_EN"] else "fall"
            first, last = (SLEW_LOW, SLEW_HIGH) if way == "rise" else (SLEW_HIGH, SLEW_LOW)
            measures.append(f"meas tran d_{name} trig at={middle}n "
                            f"targ v(PAD) val={DELAY_AT * vdd} {way}=1 td={start}n")
            measures.append(f"meas tran s_{name} trig v(PAD) val={first * vdd} {way}=1 td={start}n "
                            f"targ v(PAD) val={last * vdd} {way}=1 td={start}n")
        else:
            way = "rise" if off else "fall"
            measures.append(f"meas tran g_{name} find v(xdut.{driver}) at={start}n")
            measures.append(f"let m_{name} = (g_{name} + {off * vdd}) / 2")
            measures.append(f"meas tran t_{name} when v(xdut.{driver})=$&m_{name} {way}=1 td={start}n")
            measures.append(f"let d_{name} = t_{name} - {middle}e-9")
            measures.append(f"let a_{name} = g_{name} + {SLEW_LOW} * ({off * vdd} - g_{name})")
            measures.append(f"let b_{name} = g_{name} + {SLEW_HIGH} * ({off * vdd} - g_{name})")
            measures.append(f"meas tran u_{name} when v(xdut.{driver})=$&a_{name} {way}=1 td={start}n")
            measures.append(f"meas tran w_{name} when v(xdut.{driver})=$&b_{name} {way}=1 td={start}n")
            measures.append(f"let s_{name} = w_{name} - u_{name}")
            measures.append(f"print d_{name} s_{name}")

    stop = step * (len(LSBUF_EVENTS) + 1)
    for pin in waves:
        waves[pin].append((stop * 1e-9, level[pin] * vdd))
    ports = subckt_ports(netlist, LSBUF)
    return LSBUF_DECK.format(slew=slew, load=load, header=spice.header(corner), netlist=netlist,
                             bias=bias, vdd=vdd, p_en=pwl(waves["P_EN"]),
                             n_en_n=pwl(waves["N_EN_N"]), ports=" ".join(ports), cell=LSBUF,
                             fixture=fixture(LSBUF), step=0.5, stop=stop, max_step=2,
                             measures="\n".join(measures))


def lsbuf_events(figures, corner, load, what):
    """{event name: Edge} of one LSBUF run; a disable's slew is that of the output
    transistor's gate."""
    vdd = spice.CORNERS[corner].vdd
    window = (LSBUF_STEP_NS - 1.0) * 1e-9
    found = {}
    for name, pin, to, kind, _, _ in LSBUF_EVENTS:
        charge = -figure(figures, f"q_{name}", what)
        quiet  = -figure(figures, f"i_{name}", what)
        supply = vdd * (charge - quiet * window)
        if name == "en_high":
            supply -= load * 1e-12 * vdd ** 2
        delay = positive(figure(figures, f"d_{name}", what) * 1e9, f"{name} delay", what)
        slew = positive(figure(figures, f"s_{name}", what) * 1e9, f"{name} slew", what)
        found[name] = Edge(delay, slew, supply * 1e12)
    return found


def lsbuf_arcs(corner, merged, run_folder, slews=LSBUF_SLEWS_NS, loads=LSBUF_LOADS_PF):
    """{event name: {(slew, load): Edge}} and the job count."""
    check_corner(corner)
    netlist = netlist_path(merged, LSBUF)
    bias    = netlist_path(merged, BIAS)
    points  = list(product(slews, loads))
    jobs    = [(lsbuf_deck(corner, netlist, bias, slew, load),
                str(Path(run_folder) / f"{LSBUF}_{slew:g}ns_{load:g}pf_{corner}"))
               for slew, load in points]
    results = spice.run_many(jobs)

    events = {}
    for (slew, load), figures in zip(points, results):
        what = f"{LSBUF} at {slew:g} ns, {load:g} pF, {corner}"
        for name, edge in lsbuf_events(figures, corner, load, what).items():
            events.setdefault(name, {})[(slew, load)] = edge
    return events, len(jobs)


#------------------------------------------------------------------------------
# Capacitance and leakage
#------------------------------------------------------------------------------

# The pin is ramped from 0 to VDD and back in 1 ns edges, and the charge
# drawn from the driving source over each edge, divided by the swing, gives
# the capacitance. The rise and fall values are averaged. The operating point
# starts with gmin stepping, because a first Newton pass from zero meets a
# singular matrix at BIAS's string nodes.
CAPACITANCE_DECK = """\
* {cell} {pin} capacitance
{header}
.include "{netlist}"
{includes}
.options noopiter

vdd   VDD  0  {{vdd}}
vss   VSS  0  0
vin   {pin}  0  pwl(0 0 {before}n 0 {rise}n {{vdd}} {after}n {{vdd}} {fall}n 0)
{levels}
xdut  {ports} {cell}
{fixture}

.control
tran 0.5n {stop}n
meas tran q_rise integ i(vin) from={before_edge}n to={after_rise}n
meas tran q_fall integ i(vin) from={after_edge}n to={stop}n
let c_pf = (abs(q_rise) + abs(q_fall)) / 2 / {vdd} * 1e12
print c_pf
.endc
.end
"""


def capacitance_deck(cell, pin, corner, netlist, levels=(), extra=(), fixture_text="",
                     dwell_ns=100.0):
    """Deck of a pin's charge over swing, with other pins held at levels (0 or 1)."""
    vdd = spice.CORNERS[corner].vdd
    ports = subckt_ports(netlist, cell)
    if pin not in ports:
        raise CharacteriseError(f"{netlist}: {cell} has no port {pin}")
    held = "\n".join(f"v{name.lower()}  {name}  0  {level * vdd}" for name, level in levels)
    includes = "\n".join(f'.include "{path}"' for path in extra)
    before, after = dwell_ns, 3 * dwell_ns
    return CAPACITANCE_DECK.format(
        cell=cell, pin=pin, netlist=Path(netlist).resolve(), includes=includes,
        header=spice.header(corner), ports=" ".join(ports), vdd=vdd, levels=held,
        fixture=fixture_text, before=before, rise=before + 1, after=after, fall=after + 1,
        before_edge=before - 1, after_rise=2 * dwell_ns, after_edge=after - 1,
        stop=4 * dwell_ns)


LEAKAGE_DECK = """\
* {cell} leakage, {state}
{header}
.include "{netlist}"
{includes}
.options noopiter

vdd   VDD  0  {vdd}
vss   VSS  0  0
{levels}
xdut  {ports} {cell}
{fixture}

.control
op
let leak_nw = -i(vdd) * {vdd} * 1e9
print leak_nw
.endc
.end
"""


def leakage_deck(cell, corner, netlist, levels, extra=(), fixture_text=""):
    vdd = spice.CORNERS[corner].vdd
    held = "\n".join(f"v{name.lower()}  {name}  0  {level * vdd}" for name, level in levels)
    state = " ".join(f"{name}={level}" for name, level in levels)
    includes = "\n".join(f'.include "{path}"' for path in extra)
    return LEAKAGE_DECK.format(cell=cell, state=state, header=spice.header(corner),
                               netlist=Path(netlist).resolve(), includes=includes, vdd=vdd,
                               levels=held, ports=" ".join(subckt_ports(netlist, cell)),
                               fixture=fixture_text)


def when_text(levels):
    return " & ".join(name if level else f"!{name}" for name, level in levels)


#------------------------------------------------------------------------------
# Input thresholds
#------------------------------------------------------------------------------

# Each input is swept in DC from VSS to VDD with the other inputs held, and
# its threshold is the level at which a watched node crosses its middle. A
# watched node that crosses twice has no clean threshold and fails.
SWEEP_STEP_V = 0.001

# PAD has no DC level when released, so it is held through a resistor of the
# USB host's pull-down value to the rail that the swept enable releases it to.
PAD_HOLD_OHMS = 15e3

# swept LSBUF enable: other enable, rail PAD is held to
LSBUF_SWEEPS = {
    "P_EN":   (("N_EN_N", 1), 0),
    "N_EN_N": (("P_EN", 0),   1),
}

THRESHOLD_DECK = """\
* {cell} input thresholds, {what}
{header}
.include "{netlist}"
{includes}
.options noopiter

*------------------------------------------------------------------------------
* Supplies and cells
*------------------------------------------------------------------------------
vdd     VDD    0  {vdd}
vss     VSS    0  0
vsweep  sweep  0  0
{instances}

*------------------------------------------------------------------------------
* Sweep
*------------------------------------------------------------------------------
.control
dc vsweep 0 {vdd} {step}
{measures}
.endc
.end
"""


@dataclass(frozen=True)
class Threshold:
    """An input's DC switching level, the node watched and the other inputs."""
    cell:  str
    pin:   str
    watch: str
    sides: tuple      # ((pin, level), ...)
    volts: float

    @property
    def label(self):
        sides = ", ".join(f"{name}={level}" for name, level in self.sides)
        return f"{self.cell}/{self.pin} at {self.watch}" + (f" ({sides})" if sides else "")


@dataclass(frozen=True)
class Watch:
    """A node whose crossing of a level marks the threshold of a swept pin."""
    tag:   str
    node:  str
    level: str        # ngspice expression of the crossing level
    name:  str


def crossing_measures(watch):
    """Measures of the first and last crossing of a watched node."""
    lines = [f"let h_{watch.tag} = {watch.level}"]
    for prefix, cross in (("f", "1"), ("l", "last")):
        lines.append(f"meas dc {prefix}_{watch.tag} when v({watch.node})=$&h_{watch.tag} "
                     f"cross={cross}")
    return lines


def crossing(figures, tag, what):
    """The one crossing of a watched node, in V of the swept input."""
    first = figure(figures, f"f_{tag}", what)
    last  = figure(figures, f"l_{tag}", what)
    if abs(last - first) > SWEEP_STEP_V:
        raise CharacteriseError(f"{what}: crosses its middle at {first:.4g} V and again at "
                                f"{last:.4g} V, so it has no clean threshold")
    return first


def threshold_deck(cell, what, corner, netlist, instances, measures, extra=()):
    vdd = spice.CORNERS[corner].vdd
    includes = "\n".join(f'.include "{path}"' for path in extra)
    return THRESHOLD_DECK.format(cell=cell, what=what, header=spice.header(corner),
                                 netlist=Path(netlist).resolve(), includes=includes, vdd=vdd,
                                 instances="\n".join(instances), step=SWEEP_STEP_V,
                                 measures="\n".join(measures))


def predrv_threshold_job(corner, netlist, run_folder):
    """One deck with a PREDRV for every case, each case's pin on the swept node."""
    vdd   = spice.CORNERS[corner].vdd
    ports = subckt_ports(netlist, PREDRV)
    instances, measures, watches = [], [], []
    for k, case in enumerate(predrv_cases()):
        nodes = {name: f"{name.lower()}_{k}" for name in ports}
        nodes.update(VDD="VDD", VSS="VSS")
        for name, level in case.sides:
            nodes[name] = "VDD" if level else "VSS"
        nodes[case.pin] = "sweep"
        instances.append(f"x_{k}  " + " ".join(nodes[name] for name in ports) + f"  {PREDRV}")
        for name in sensitised(case):
            watch = Watch(f"{case.label}_{name.lower()}", nodes[name], f"{vdd / 2}", name)
            measures += crossing_measures(watch)
            watches.append((case, watch))
    deck = threshold_deck(PREDRV, "every case", corner, netlist, instances, measures)

    def read(figures):
        return [Threshold(PREDRV, case.pin, watch.name, case.sides,
                          crossing(figures, watch.tag, f"{PREDRV} {case.label} at {watch.name}, "
                                                       f"{corner}"))
                for case, watch in watches]

    return (deck, str(Path(run_folder) / f"{PREDRV}_thresholds_{corner}")), read


# BIAS_EN_N turns BIAS off through an inverter and two switches, so its
# threshold is read where NBIAS1 has fallen, and PBIAS1 risen, halfway from
# its enabled level to its off rail. The supply current is no clean reading
# because the inverter's crowbar current peaks above the enabled current.
def bias_threshold_job(corner, netlist, run_folder):
    vdd   = spice.CORNERS[corner].vdd
    ports = subckt_ports(netlist, BIAS)
    nodes = {name: name for name in ports}
    nodes["BIAS_EN_N"] = "sweep"
    watches = [Watch("nbias1", "NBIAS1", "on_nbias1 / 2", "NBIAS1"),
               Watch("pbias1", "PBIAS1", f"(on_pbias1 + {vdd}) / 2", "PBIAS1")]
    measures = []
    for watch in watches:
        measures.append(f"meas dc on_{watch.tag} find v({watch.node}) at=0")
        measures += crossing_measures(watch)
    instances = ["xdut  " + " ".join(nodes[name] for name in ports) + f"  {BIAS}"]
    deck = threshold_deck(BIAS, "BIAS_EN_N", corner, netlist, instances, measures)

    def read(figures):
        return [Threshold(BIAS, "BIAS_EN_N", watch.name, (),
                          crossing(figures, watch.tag, f"{BIAS} BIAS_EN_N at {watch.name}, {corner}"))
                for watch in watches]

    return (deck, str(Path(run_folder) / f"{BIAS}_thresholds_{corner}")), read


def lsbuf_threshold_job(pin, corner, netlist, bias, run_folder):
    """One enable swept with the other held off and PAD held by a resistor."""
    vdd   = spice.CORNERS[corner].vdd
    ports = subckt_ports(netlist, LSBUF)
    (other, level), rail = LSBUF_SWEEPS[pin]
    nodes = {name: name for name in ports}
    nodes[pin] = "sweep"
    instances = [f"v{other.lower()}  {other}  0  {level * vdd}",
                 f"rhold  PAD  {'VDD' if rail else 'VSS'}  {PAD_HOLD_OHMS:g}",
                 "xdut  " + " ".join(nodes[name] for name in ports) + f"  {LSBUF}",
                 fixture(LSBUF)]
    watch = Watch(pin.lower(), "PAD", f"{vdd / 2}", "PAD")
    deck = threshold_deck(LSBUF, pin, corner, netlist, instances, crossing_measures(watch),
                          (bias,))

    def read(figures):
        return [Threshold(LSBUF, pin, watch.name, ((other, level),),
                          crossing(figures, watch.tag, f"{LSBUF} {pin} at PAD, {corner}"))]

    return (deck, str(Path(run_folder) / f"{LSBUF}_{pin}_threshold_{corner}")), read


def threshold_jobs(corner, merged, run_folder):
    """The sweeps of every signal input of PREDRV, BIAS and the LSBUF: (jobs, readers)."""
    check_corner(corner)
    bias  = netlist_path(merged, BIAS)
    lsbuf = netlist_path(merged, LSBUF)
    made = [predrv_threshold_job(corner, netlist_path(merged, PREDRV), run_folder),
            bias_threshold_job(corner, bias, run_folder)]
    made += [lsbuf_threshold_job(pin, corner, lsbuf, bias, run_folder) for pin in LSBUF_SWEEPS]
    return [job for job, _ in made], [read for _, read in made]


def input_thresholds(corner, merged, run_folder):
    """[Threshold] of every signal input, and the job count."""
    jobs, readers = threshold_jobs(corner, merged, run_folder)
    results = spice.run_many(jobs)
    return [found for read, figures in zip(readers, results) for found in read(figures)], len(jobs)
