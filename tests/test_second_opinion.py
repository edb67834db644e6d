#==============================================================================
# test_second_opinion.py Liberty tables against benches and hand figures
#==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from liberty_tables import energy_groups, lookup, timing_groups, timing_table
from omslope import characterise, edges, spice, specify

ROOT   = Path(__file__).resolve().parent.parent
MERGED = ROOT / "build" / "merged"

C1_F       = 1.05e-12     # LSBUF feedback capacitor
LOAD_PF    = 100.0
LSBUF_SLEW = 1.2          # LSBUF table row nearest the PREDRV edge into it


#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

def committed_library(corner):
    return specify.parse((ROOT / "lib" / f"omslope_{corner}.lib").read_text())


def group_table(library, cell, pin, related, kind, table):
    for group in library.children("cell"):
        if group.arguments != [cell]:
            continue
        for pin_group in group.children("pin"):
            if pin_group.arguments != [pin]:
                continue
            for timing in pin_group.children("timing"):
                if timing.attributes["related_pin"] == related and \
                   timing.attributes.get("timing_type", "combinational") == kind:
                    for child in timing.groups:
                        if child.kind == table:
                            return specify.table(child)
    raise AssertionError(f"{cell} {related} to {pin}: no {table} of {kind}")


def at(entry, slew, load):
    slews, loads, values = entry
    return values[slews.index(slew)][loads.index(load)]


def on_extracted(bench, corner, **params):
    """A bench deck with the merged extracted cells in place of the schematics."""
    text = (ROOT / "bench" / bench).read_text()
    title, rest = text.split("\n", 1)

    def merged(match):
        path = MERGED / Path(match.group(1)).name
        assert path.exists(), "run make first: the merged extracted netlist is missing"
        return f'.include "{path}"'

    rest = re.sub(r'^\.include "\.\./cells/([^"]+)"', merged, rest, flags=re.M)
    for name, value in params.items():
        rest, count = re.subn(rf"^\.param {name}=\S+", f".param {name}={value}", rest, flags=re.M)
        assert count == 1, f"{bench} has no .param {name}"
    return title + "\n" + spice.header(corner) + rest


@pytest.fixture(scope="module")
def lsbuf_tt():
    library = committed_library("tt")
    pick = lambda related, kind, table: at(group_table(library, characterise.LSBUF, "PAD", related,
                                                       kind, table), LSBUF_SLEW, LOAD_PF)
    return {
        "rise_delay": pick("P_EN",   "three_state_enable", "cell_rise"),
        "rise_slew":  pick("P_EN",   "three_state_enable", "rise_transition"),
        "fall_delay": pick("N_EN_N", "three_state_enable", "cell_fall"),
        "fall_slew":  pick("N_EN_N", "three_state_enable", "fall_transition"),
    }


@pytest.fixture(scope="module")
def edges_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("edges")
    deck = on_extracted("edges.sp", "tt", cload=f"{LOAD_PF:g}p")
    # wrdata prints no figure, so the sample count is printed for the driver
    deck = deck.replace("wrdata edges.dat v(dp) v(dm) v(dat)\n",
                        "wrdata edges.dat v(dp) v(dm) v(dat)\nlet samples = length(time)\nprint samples\n")
    spice.run(deck, folder, ["samples"])
    wave = edges.read_wave(folder / edges.DATA_FILE)
    figures = edges.figures(wave)

    # D+ 50% crossing after each data edge, on the line's own settled levels
    jk, kj = edges.transitions(wave)
    middle = (figures["dp_high_v"] + figures["dp_low_v"]) / 2
    rise = edges.crossings(wave.time, wave.dp, middle, jk, kj, +1)[0] - jk
    fall = edges.crossings(wave.time, wave.dp, middle, kj, wave.time[-1], -1)[0] - kj
    figures["rise_delay_ns"], figures["fall_delay_ns"] = rise * 1e9, fall * 1e9
    return figures


@pytest.fixture(scope="module")
def unit_currents_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    figures = spice.run(on_extracted("bias.sp", "tt"), folder, ["iunit_n_ua", "iunit_p_ua"])
    return figures["iunit_n_ua"] * 1e-6, figures["iunit_p_ua"] * 1e-6


#------------------------------------------------------------------------------
# LSBUF against bench/edges.sp
#------------------------------------------------------------------------------

# edges.sp switches both enables at once through PREDRV and holds the USB
# resistors, while Liberty enables from the high-impedance state into a
# plain load, so the figures agree to some per cent, not exactly. The rise
# and fall differ by less than that, so a swap is judged on its own.
@pytest.mark.parametrize("table, bench", [("rise_slew", "tr_dp_ns"), ("fall_slew", "tf_dp_ns")])
def test_lsbuf_transition_against_edges(lsbuf_tt, edges_tt, table, bench):
    assert lsbuf_tt[table] == pytest.approx(edges_tt[bench], rel=0.08)


@pytest.mark.parametrize("table, bench", [("rise_delay", "rise_delay_ns"),
                                          ("fall_delay", "fall_delay_ns")])
def test_lsbuf_delay_against_edges(lsbuf_tt, edges_tt, table, bench):
    assert lsbuf_tt[table] == pytest.approx(edges_tt[bench], rel=0.15)


def test_lsbuf_rise_and_fall_not_swapped(lsbuf_tt, edges_tt):
    own   = abs(lsbuf_tt["rise_slew"] - edges_tt["tr_dp_ns"])
    other = abs(lsbuf_tt["rise_slew"] - edges_tt["tf_dp_ns"])
    assert own < other
    own   = abs(lsbuf_tt["fall_slew"] - edges_tt["tf_dp_ns"])
    other = abs(lsbuf_tt["fall_slew"] - edges_tt["tr_dp_ns"])
    assert own < other


#------------------------------------------------------------------------------
# LSBUF against the integrator's hand figure
#------------------------------------------------------------------------------

# PAD moves at iCAP / C1 while the loop holds SUM: the NMOS unit current
# raises it and the PMOS unit current lowers it.
@pytest.mark.parametrize("table, side", [("rise_slew", 0), ("fall_slew", 1)])
def test_lsbuf_transition_against_hand_figure(lsbuf_tt, unit_currents_tt, table, side):
    vdd = spice.CORNERS["tt"].vdd
    hand_ns = 0.8 * vdd * C1_F / unit_currents_tt[side] * 1e9
    assert lsbuf_tt[table] == pytest.approx(hand_ns, rel=0.15)


#------------------------------------------------------------------------------
# PREDRV against the output transistor's I-V curve
#------------------------------------------------------------------------------

# Discharging a load from 90% to 10% of VDD through the NMOS of the
# N_EN_N_P output inverter, gate at VDD, takes C times the integral of dV/I.
# The difference between two loads leaves out the cell's own edge and wiring.
IV_DECK = """\
* N_EN_N_P output NMOS, drain sweep
{header}
vg   g  0  {vdd}
vd   d  0  0
xn   d  g  0  0  sg13_hv_nmos  w=1.2u  l=0.6u  ng=3  m=1
.control
dc vd {low} {high} {step}
set wr_singlescale
set wr_vecnames
option numdgt=7
let current = -i(vd)
wrdata iv.dat current
let samples = length(current)
print samples
.endc
.end
"""


def seconds_per_farad(path):
    """Integral of dV/I over the sweep, by the trapezoid rule."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines()[1:]]
    return sum((v1 - v0) * (1 / i0 + 1 / i1) / 2 for (v0, i0), (v1, i1) in zip(rows, rows[1:]))


def test_predrv_fall_transition_against_iv_curve(tmp_path):
    vdd = spice.CORNERS["tt"].vdd
    low, high = 0.1 * vdd, 0.9 * vdd
    deck = IV_DECK.format(header=spice.header("tt"), vdd=vdd, low=low, high=high,
                          step=(high - low) / 200)
    spice.run(deck, tmp_path, ["samples"])
    integral = seconds_per_farad(tmp_path / "iv.dat")

    library = committed_library("tt")
    table = group_table(library, characterise.PREDRV, "N_EN_N_P", "DAT_P", "combinational",
                        "fall_transition")
    small, large = characterise.PREDRV_LOADS_PF[-2], characterise.PREDRV_LOADS_PF[-1]
    slew = characterise.PREDRV_SLEWS_NS[0]
    table_ns = at(table, slew, large) - at(table, slew, small)
    hand_ns = (large - small) * 1e-12 * integral * 1e9
    assert table_ns == pytest.approx(hand_ns, rel=0.15)


#------------------------------------------------------------------------------
# LSBUF enables and disables through PREDRV
#------------------------------------------------------------------------------

# PREDRV drives the D+ LSBUF, whose enables move one at a time as OE_N and
# DAT_P step, and the LSBUF has the sign-off fixture that the characteriser
# puts around it. The enables thus carry PREDRV's edges rather than straight
# ramps. Which table an event is held to follows from what the bench
# measures: the input that moved, the way it moved and the level that PAD
# left, so that a swapped edge or sense in the Liberty shows.

SLOT_NS = 1500.0          # one block input step a slot
EDGE_NS = 1.0             # block input ramp

# block input and its new level at the start of each slot, from slot 1
STEPS = (("OE_N", 1), ("DAT_P", 1), ("OE_N", 0), ("OE_N", 1), ("DAT_P", 0), ("OE_N", 0))
START = {"DAT_P": 0, "DAT_M": 0, "OE_N": 0}

ENABLES_DECK = """\
* D+ LSBUF enables and disables through PREDRV
{header}
.include "{predrv}"
.include "{lsbuf}"
.include "{bias}"
.options noopiter

*------------------------------------------------------------------------------
* Supplies and block inputs
*------------------------------------------------------------------------------
* PREDRV has a supply of its own, so that VDD feeds the LSBUF and its fixture.
vdd    VDD    0  {vdd}
vss    VSS    0  0
vpre   vpre   0  {vdd}
{inputs}

*------------------------------------------------------------------------------
* PREDRV, the D+ LSBUF, its sign-off fixture and load
*------------------------------------------------------------------------------
xpre   {predrv_nodes}  {predrv_cell}
xdut   {lsbuf_nodes}  {lsbuf_cell}
{fixture}
cl     PAD    0  {load}p

*------------------------------------------------------------------------------
* Transient
*------------------------------------------------------------------------------
.control
tran 0.5n {stop}n 0 2n
{measures}
.endc
.end
"""

PREDRV_NODES = {"DAT_P": "dat_p", "DAT_M": "dat_m", "OE_N": "oe_n", "P_EN_P": "P_EN",
                "N_EN_N_P": "N_EN_N", "P_EN_M": "p_en_m", "N_EN_N_M": "n_en_n_m",
                "VDD": "vpre", "VSS": "VSS"}


def lsbuf_inputs(levels):
    outputs = characterise.predrv_value(levels)
    return {"P_EN": outputs["P_EN_P"], "N_EN_N": outputs["N_EN_N_P"]}


def bench_events():
    """[(slot, event name, input, new level)] of every LSBUF input that moves."""
    names = {(pin, to): name for name, pin, to, _, _, _ in characterise.LSBUF_EVENTS}
    levels, found = dict(START), []
    for slot, (pin, level) in enumerate(STEPS, 1):
        after = dict(levels, **{pin: level})
        before_inputs, after_inputs = lsbuf_inputs(levels), lsbuf_inputs(after)
        moved = [name for name in before_inputs if before_inputs[name] != after_inputs[name]]
        assert len(moved) <= 1, f"slot {slot} moves both LSBUF inputs"
        for name in moved:
            found.append((slot, names[(name, after_inputs[name])], name, after_inputs[name]))
        levels = after
    assert sorted(event for _, event, _, _ in found) == \
           sorted(name for name, *_ in characterise.LSBUF_EVENTS)
    return found


def block_inputs(vdd):
    levels = dict(START)
    waves = {pin: [(0.0, level * vdd)] for pin, level in START.items()}
    for slot, (pin, level) in enumerate(STEPS, 1):
        start = slot * SLOT_NS * 1e-9
        waves[pin] += [(start, levels[pin] * vdd), (start + EDGE_NS * 1e-9, level * vdd)]
        levels[pin] = level
    return "\n".join(f"v{pin.lower():<6} {PREDRV_NODES[pin]:<6} 0  {characterise.pwl(points)}"
                     for pin, points in waves.items())


def enables_measures(vdd):
    drivers = {name: (driver, off) for name, _, _, _, driver, off in characterise.LSBUF_EVENTS}
    share = characterise.SLEW_HIGH - characterise.SLEW_LOW
    lines = []
    for slot, event, pin, level in bench_events():
        start = slot * SLOT_NS
        quiet_to = start + SLOT_NS - 1.0
        way = "rise" if level else "fall"
        first, last = (characterise.SLEW_LOW, characterise.SLEW_HIGH) if level else \
                      (characterise.SLEW_HIGH, characterise.SLEW_LOW)
        lines += [
            f"meas tran before_{event} find v({pin}) at={start}n",
            f"meas tran after_{event} find v({pin}) at={start + SLOT_NS / 2}n",
            f"meas tran pad_{event} find v(PAD) at={start}n",
            f"meas tran pad_after_{event} find v(PAD) at={start + SLOT_NS / 2}n",
            f"meas tran c_{event} when v({pin})={vdd / 2} {way}=1 td={start}n",
            f"meas tran s_{event} trig v({pin}) val={first * vdd} {way}=1 td={start}n "
            f"targ v({pin}) val={last * vdd} {way}=1 td={start}n",
            # the straight ramp of the same slew starts here, as in the characteriser
            f"let from_{event} = c_{event} - s_{event} / {2 * share}",
            f"meas tran q_{event} integ i(vdd) from=$&from_{event} to={quiet_to}n",
            f"meas tran i_{event} avg i(vdd) from={quiet_to - 0.1 * SLOT_NS}n to={quiet_to}n",
            f"let window_{event} = {quiet_to}e-9 - from_{event}",
            f"print window_{event}",
        ]
        driver, off = drivers[event]
        if driver is None:
            continue
        gate = f"v(xdut.{driver})"
        gate_way = "rise" if off else "fall"
        rail = off * vdd
        lines += [
            f"meas tran g_{event} find {gate} at={start}n",
            f"let m_{event} = (g_{event} + {rail}) / 2",
            f"let a_{event} = g_{event} + {characterise.SLEW_LOW} * ({rail} - g_{event})",
            f"let b_{event} = g_{event} + {characterise.SLEW_HIGH} * ({rail} - g_{event})",
            f"meas tran t_{event} when {gate}=$&m_{event} {gate_way}=1 td={start}n",
            f"meas tran u_{event} when {gate}=$&a_{event} {gate_way}=1 td={start}n",
            f"meas tran w_{event} when {gate}=$&b_{event} {gate_way}=1 td={start}n",
            f"let d_{event} = t_{event} - c_{event}",
            f"let sg_{event} = w_{event} - u_{event}",
            f"print d_{event} sg_{event}",
        ]
    return "\n".join(lines)


def enables_deck(corner, load_pf):
    vdd = spice.CORNERS[corner].vdd
    cells = (characterise.PREDRV, characterise.LSBUF, characterise.BIAS)
    netlists = {cell: characterise.netlist_path(MERGED, cell) for cell in cells}
    ports = {cell: characterise.subckt_ports(netlists[cell], cell) for cell in cells[:2]}
    return ENABLES_DECK.format(
        header=spice.header(corner), predrv=netlists[characterise.PREDRV],
        lsbuf=netlists[characterise.LSBUF], bias=netlists[characterise.BIAS], vdd=vdd,
        inputs=block_inputs(vdd),
        predrv_nodes=" ".join(PREDRV_NODES[port] for port in ports[characterise.PREDRV]),
        predrv_cell=characterise.PREDRV, lsbuf_nodes=" ".join(ports[characterise.LSBUF]),
        lsbuf_cell=characterise.LSBUF, fixture=characterise.fixture(characterise.LSBUF),
        load=f"{load_pf:g}", stop=(len(STEPS) + 1) * SLOT_NS, measures=enables_measures(vdd))


#------------------------------------------------------------------------------
# Figures of the enables bench
#------------------------------------------------------------------------------

class BenchError(Exception):
    pass


# The energy of an event is the charge drawn from VDD over its slot, less
# the quiescent current of the state it leaves and, where PAD rises, the
# load's C * V^2, times VDD.
@dataclass(frozen=True)
class Event:
    pin:       str        # LSBUF input that moved
    edge:      str        # 'rise' or 'fall', the way it moved
    pad_high:  bool       # PAD's level before the event
    drives:    bool       # PAD moved to the other rail
    slew:      float      # input slew, ns
    energy:    float      # pJ
    delay:     float      # gate delay of a disable, ns
    gate_slew: float      # gate slew of a disable, ns


def rail(value, vdd, what):
    """1 or 0 for a level within 10% of VDD or VSS."""
    if abs(value - vdd) <= 0.1 * vdd:
        return 1
    if abs(value) <= 0.1 * vdd:
        return 0
    raise BenchError(f"{what} is {value:g} V, at neither rail")


def bench_figures(figures, vdd, load_pf):
    drivers = {name: driver for name, _, _, _, driver, _ in characterise.LSBUF_EVENTS}
    found = {}
    for _, event, pin, _ in bench_events():
        value = lambda name: characterise.figure(figures, f"{name}_{event}", f"enables {event}")
        before = rail(value("before"), vdd, f"{pin} before {event}")
        after = rail(value("after"), vdd, f"{pin} after {event}")
        if before == after:
            raise BenchError(f"{pin} did not move at {event}")
        pad_before = rail(value("pad"), vdd, f"PAD before {event}")
        pad_after = rail(value("pad_after"), vdd, f"PAD after {event}")

        energy = vdd * (value("i") * value("window") - value("q"))
        if pad_after > pad_before:
            energy -= load_pf * 1e-12 * vdd ** 2
        delay = gate_slew = None
        if drivers[event] is not None:
            delay = characterise.positive(value("d") * 1e9, "gate delay", event)
            gate_slew = characterise.positive(value("sg") * 1e9, "gate slew", event)

        found[event] = Event(pin=pin, edge="rise" if after else "fall",
                             pad_high=bool(pad_before), drives=pad_after != pad_before,
                             slew=characterise.positive(value("s") * 1e9, "input slew", event),
                             energy=energy * 1e12, delay=delay, gate_slew=gate_slew)
    return found


@pytest.fixture(scope="module")
def enables_tt(tmp_path_factory):
    figures = spice.run(enables_deck("tt", LOAD_PF), tmp_path_factory.mktemp("enables"))
    return bench_figures(figures, spice.CORNERS["tt"].vdd, LOAD_PF)


#------------------------------------------------------------------------------
# PAD energy and disable times against the enables bench
#------------------------------------------------------------------------------

# Liberty names an edge of PAD after where it starts: from VSS (0 to Z, Z to
# 1) it is a rise, from VDD a fall. Every timing sense is positive where the
# input's rising edge makes the event.
def way(event):
    return "fall" if event.pad_high else "rise"


def sense(event):
    return "positive_unate" if event.edge == "rise" else "negative_unate"


ENERGY_SHARE = 0.10
TIME_SHARE   = 0.10

# In this bench at tt, the LSBUF and BIAS supply current rings at about
# 26 MHz after dis_low (some 20 uA, decaying over microseconds), and the 2 ns
# largest step of both runs samples that ring coarsely. Energy differences below this floor are
# not judged. The floor still holds each table apart from the others (5 pJ
# and more), but a factor of 2 in the 0.2 to 0.5 pJ of dis_low can pass.
ENERGY_FLOOR_PJ = 0.5


def agrees(table, bench, share, floor=0.0):
    return abs(table - bench) <= max(share * abs(bench), floor)


def pad_energy_table(library, event):
    """The energy table of an LSBUF event, on the input whose edge it is."""
    for pin, related, tables in energy_groups(library, characterise.LSBUF):
        if pin == event.pin and related == event.pin:
            return tables[way(event)]
    raise AssertionError(f"no energy table of the input {event.pin}")


@pytest.mark.parametrize("name", [name for name, *_ in characterise.LSBUF_EVENTS])
def test_pad_energy_against_enables_bench(enables_tt, name):
    event = enables_tt[name]
    table = lookup(pad_energy_table(committed_library("tt"), event), event.slew, LOAD_PF,
                   f"PAD {way(event)}_power of {event.pin}")
    assert agrees(table, event.energy, ENERGY_SHARE, ENERGY_FLOOR_PJ), \
        f"{name}: table {table:.3f} pJ, bench {event.energy:.3f} pJ"


@pytest.mark.parametrize("name", [name for name, *_, driver, _ in characterise.LSBUF_EVENTS
                                  if driver is not None])
@pytest.mark.parametrize("table, figure", [("cell", "delay"), ("transition", "gate_slew")])
def test_disable_time_against_enables_bench(enables_tt, name, table, figure):
    event = enables_tt[name]
    kind = f"cell_{way(event)}" if table == "cell" else f"{way(event)}_transition"
    entry = timing_table(committed_library("tt"), characterise.LSBUF, "PAD", event.pin,
                         "three_state_disable", kind)
    value = lookup(entry, event.slew, LOAD_PF, f"{kind} of {event.pin}")
    assert agrees(value, getattr(event, figure), TIME_SHARE), \
        f"{name}: table {value:.3f} ns, bench {getattr(event, figure):.3f} ns"


@pytest.mark.parametrize("name", [name for name, *_ in characterise.LSBUF_EVENTS])
def test_three_state_arc_follows_enables_bench(enables_tt, name):
    event = enables_tt[name]
    kind = "three_state_enable" if event.drives else "three_state_disable"
    arcs = timing_groups(committed_library("tt"), characterise.LSBUF, "PAD", event.pin, kind)
    assert len(arcs) == 1
    assert arcs[0].attributes["timing_sense"] == sense(event)
    assert {child.kind for child in arcs[0].groups} == \
           {f"cell_{way(event)}", f"{way(event)}_transition"}


#------------------------------------------------------------------------------
# Enables bench reader and comparator
#------------------------------------------------------------------------------

def synthetic_figures(vdd=3.3, load_pf=LOAD_PF, energy_pj=2.0):
    """Figures of an enables run in which every event costs energy_pj."""
    kinds = {name: (kind, driver) for name, _, _, kind, driver, _ in characterise.LSBUF_EVENTS}
    figures, pad = {}, 0
    for _, event, pin, level in bench_events():
        kind, driver = kinds[event]
        pad_after = (1 if pin == "P_EN" else 0) if kind == "enable" else pad
        supply = energy_pj * 1e-12 + (load_pf * 1e-12 * vdd ** 2 if pad_after > pad else 0.0)
        figures.update({f"before_{event}": (1 - level) * vdd, f"after_{event}": level * vdd,
                        f"pad_{event}": pad * vdd, f"pad_after_{event}": pad_after * vdd,
                        f"s_{event}": 1e-9, f"i_{event}": -1e-4, f"window_{event}": 1.5e-6,
                        f"q_{event}": -1e-4 * 1.5e-6 - supply / vdd})
        if driver is not None:
            figures.update({f"d_{event}": 1.2e-9, f"sg_{event}": 2e-9})
        pad = pad_after
    return figures


def test_bench_figures_read():
    events = bench_figures(synthetic_figures(), 3.3, LOAD_PF)
    assert set(events) == {name for name, *_ in characterise.LSBUF_EVENTS}
    for event in events.values():
        assert event.energy == pytest.approx(2.0)
    assert (events["en_high"].edge, events["en_high"].pad_high, events["en_high"].drives) == \
           ("rise", False, True)
    assert (events["dis_high"].edge, events["dis_high"].pad_high, events["dis_high"].drives) == \
           ("fall", True, False)
    assert events["dis_low"].delay == pytest.approx(1.2)
    assert events["en_low"].delay is None


@pytest.mark.parametrize("name", ["q_en_high", "window_en_low", "pad_after_dis_low",
                                  "d_dis_low", "sg_dis_high", "s_en_high"])
def test_bench_missing_figure_fails(name):
    figures = synthetic_figures()
    del figures[name]
    with pytest.raises(characterise.CharacteriseError):
        bench_figures(figures, 3.3, LOAD_PF)


@pytest.mark.parametrize("name, value", [("before_dis_low", 0.34), ("after_en_high", 2.96),
                                         ("pad_en_low", 1.65), ("after_dis_high", 3.3)])
def test_bench_level_off_rail_or_still_fails(name, value):
    figures = synthetic_figures()
    figures[name] = value
    with pytest.raises(BenchError):
        bench_figures(figures, 3.3, LOAD_PF)


@pytest.mark.parametrize("name, value", [("before_dis_low", 0.32), ("after_en_high", 2.98)])
def test_bench_level_inside_rail_band_read(name, value):
    figures = synthetic_figures()
    figures[name] = value
    assert set(bench_figures(figures, 3.3, LOAD_PF)) == \
           {name for name, *_ in characterise.LSBUF_EVENTS}


@pytest.mark.parametrize("name", ["d_dis_low", "sg_dis_high"])
def test_bench_negative_gate_time_fails(name):
    figures = synthetic_figures()
    figures[name] = -figures[name]
    with pytest.raises(characterise.CharacteriseError):
        bench_figures(figures, 3.3, LOAD_PF)


@pytest.mark.parametrize("table, listed", [(1.11, True), (1.09, False), (0.89, True),
                                           (0.91, False)])
def test_agreement_just_past_share(table, listed):
    assert agrees(table, 1.0, 0.10) is not listed


@pytest.mark.parametrize("table, listed", [(0.57, True), (0.55, False), (-0.45, True),
                                           (-0.43, False)])
def test_agreement_just_past_floor(table, listed):
    assert agrees(table, 0.06, 0.10, 0.5) is not listed
