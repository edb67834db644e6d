#==============================================================================
# test_liberty.py        Liberty writer, levels, limits and capacitance
#==============================================================================

import re
from itertools import product
from pathlib import Path

import pytest

import fake_netlists
from omslope import characterise, liberty, spice

ROOT = Path(__file__).resolve().parent.parent

RELATED = re.compile(r"\n\s*related_(power|ground)_pin : \w+ ;")

SITE_LEF = "MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {name}\n"

# a plain capacitor stands in for a cell whose input charge is known
FAKE_CELL = """\
* fake cell
.subckt oms_fake A VDD VSS
c1 A VSS {farads}
r1 VDD VSS 1meg
.ends oms_fake
"""


#------------------------------------------------------------------------------
# Width from the LEF
#------------------------------------------------------------------------------

def test_width_read(tmp_path):
    path = tmp_path / "a.lef"
    path.write_text(SITE_LEF.format(name="a", width="1.920", height="7.560"))
    assert liberty.lef_width(path) == pytest.approx(1.92)


def test_height_just_past_fails(tmp_path):
    path = tmp_path / "a.lef"
    path.write_text(SITE_LEF.format(name="a", width="1.920", height="7.565"))
    with pytest.raises(liberty.LibertyError):
        liberty.lef_width(path)


def test_missing_size_fails(tmp_path):
    path = tmp_path / "a.lef"
    path.write_text("MACRO a\nEND a\n")
    with pytest.raises(liberty.LibertyError):
        liberty.lef_width(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(OSError):
        liberty.lef_width(tmp_path / "none.lef")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.write("nokit", tmp_path / "x.lib", tmp_path, tmp_path, tmp_path)


#------------------------------------------------------------------------------
# Cell text
#------------------------------------------------------------------------------

def test_filler_is_spacer():
    text = liberty.cell_text("oms_fill_1", 3.6288, {})
    assert "area : 3.6288 ;" in text
    assert "dont_use : true ;" in text
    assert not re.search(r"^\s*pin \(", text, re.M)


# the analog pins hold their supply pins and nothing else
def test_bias_pins():
    text = liberty.cell_text("oms_bias", 100.0, {"BIAS_EN_N": 0.0321})
    assert re.search(r"pin \(BIAS_EN_N\) \{\s*direction : input ;\s*capacitance : 0.03210 ;", text)
    text = RELATED.sub("", text)
    for name in ("NBIAS1", "NBIAS2", "PBIAS1", "PBIAS2", "CNTR", "CBIAS_N", "CBIAS_P"):
        assert re.search(rf"pin \({name}\) \{{\s*direction : output ;\s*\}}", text)


@pytest.mark.parametrize("value, written", [(0.000005, True), (0.000004, False)])
def test_capacitance_that_prints_as_zero_fails(value, written):
    # five decimals: 5e-6 pF rounds up to 0.00001, 4e-6 pF down to 0.00000
    if written:
        assert "capacitance : 0.00001 ;" in liberty.cell_text("oms_bias", 100.0, {"BIAS_EN_N": value})
    else:
        with pytest.raises(liberty.LibertyError, match="written as 0.00000"):
            liberty.cell_text("oms_bias", 100.0, {"BIAS_EN_N": value})


def test_missing_capacitance_fails():
    with pytest.raises(KeyError):
        liberty.cell_text("oms_bias", 100.0, {})


#------------------------------------------------------------------------------
# Input capacitance against a known capacitor
#------------------------------------------------------------------------------

@pytest.mark.parametrize("farads", [50e-15, 200e-15])
def test_capacitance_of_known_capacitor(tmp_path, farads):
    netlist = tmp_path / "fake.spice"
    netlist.write_text(FAKE_CELL.format(farads=farads))
    value = liberty.input_capacitance("oms_fake", "A", "tt", netlist, tmp_path / "run")
    assert value == pytest.approx(farads * 1e12, rel=0.02)


def test_capacitance_of_missing_pin_fails(tmp_path):
    netlist = tmp_path / "fake.spice"
    netlist.write_text(FAKE_CELL.format(farads=1e-13))
    with pytest.raises(liberty.LibertyError):
        liberty.input_capacitance("oms_fake", "B", "tt", netlist, tmp_path / "run")


def test_capacitance_of_missing_cell_fails(tmp_path):
    netlist = tmp_path / "fake.spice"
    netlist.write_text(FAKE_CELL.format(farads=1e-13))
    with pytest.raises(liberty.LibertyError):
        liberty.input_capacitance("oms_other", "A", "tt", netlist, tmp_path / "run")


#------------------------------------------------------------------------------
# Capacitance above zero
#------------------------------------------------------------------------------

SMALLEST = 5e-324       # smallest positive float


@pytest.mark.parametrize("value", [SMALLEST, 1e-6, 0.05])
def test_positive_capacitance_passes(value):
    assert liberty.positive_capacitance({"c_pf": value}, "oms_fake/A") == value


@pytest.mark.parametrize("value", [0.0, -0.0, -SMALLEST, -1e-9, float("nan"), float("inf")])
def test_capacitance_not_above_zero_fails(value):
    with pytest.raises(liberty.LibertyError, match="not above zero"):
        liberty.positive_capacitance({"c_pf": value}, "oms_fake/A")


def test_capacitance_not_printed_fails():
    with pytest.raises(liberty.LibertyError, match="no c_pf"):
        liberty.positive_capacitance({"q_rise": 1e-13}, "oms_fake/A")


# a pin that reaches nothing inside the cell draws no charge
def test_capacitance_of_an_unconnected_pin_fails(tmp_path):
    netlist = tmp_path / "fake.spice"
    netlist.write_text(FAKE_CELL.replace("c1 A VSS {farads}\n", ""))
    with pytest.raises(liberty.LibertyError, match="0.0 pF is not above zero"):
        liberty.input_capacitance("oms_fake", "A", "tt", netlist, tmp_path / "run")


# the writer's own path, with the run's figures replaced
@pytest.mark.parametrize("value, passes", [(0.0, False), (-1e-9, False), (SMALLEST, True)])
def test_input_capacitance_judges_the_run(tmp_path, monkeypatch, value, passes):
    netlist = tmp_path / "fake.spice"
    netlist.write_text(FAKE_CELL.format(farads=1e-13))
    monkeypatch.setattr(spice, "run", lambda deck, folder: {"c_pf": value})
    if passes:
        assert liberty.input_capacitance("oms_fake", "A", "tt", netlist, tmp_path / "run") == value
    else:
        with pytest.raises(liberty.LibertyError, match="oms_fake/A at tt"):
            liberty.input_capacitance("oms_fake", "A", "tt", netlist, tmp_path / "run")


#------------------------------------------------------------------------------
# Committed BIAS_EN_N capacitance against a second simulation
#------------------------------------------------------------------------------

# Small-signal capacitance at both input levels, from an AC run of the same
# extracted netlist, is a second method next to the writer's charge method.
AC_DECK = """\
* {cell} {pin} small-signal capacitance
{header}
.include "{netlist}"
.options noopiter
vdd   VDD  0  {vdd}
vss   VSS  0  0
vin   {pin}  0  dc {level} ac 1
xdut  {ports} {cell}
.control
ac lin 1 1meg 1meg
let c_pf = abs(imag(i(vin)))/(2*pi*1e6)*1e12
print c_pf
.endc
.end
"""


def committed_capacitance(corner, cell, pin):
    text = (ROOT / "lib" / f"omslope_{corner}.lib").read_text()
    block = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", text, re.S)
    assert block, f"{cell} is not in omslope_{corner}.lib"
    match = re.search(rf"pin \({pin}\) \{{[^}}]*capacitance : ([0-9.eE+-]+) ;", block.group(1))
    assert match, f"{cell}/{pin} has no capacitance"
    return float(match.group(1))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_bias_enable_capacitance_against_ac(tmp_path, corner):
    netlist = ROOT / "build" / "merged" / "oms_bias.spice"
    assert netlist.exists(), "run make first: the merged extracted netlist is missing"
    ports = liberty.subckt_ports(netlist, "oms_bias")
    vdd = spice.CORNERS[corner].vdd
    values = []
    for level in (0.0, vdd):
        deck = AC_DECK.format(cell="oms_bias", pin="BIAS_EN_N", header=spice.header(corner),
                              netlist=netlist, vdd=vdd, level=level, ports=" ".join(ports))
        values.append(spice.run(deck, tmp_path / f"ac_{level}")["c_pf"])
    second = sum(values) / len(values)
    assert committed_capacitance(corner, "oms_bias", "BIAS_EN_N") == pytest.approx(second, rel=0.3)


#------------------------------------------------------------------------------
# Supply pins, levels and limits in the cell text
#------------------------------------------------------------------------------

def pin_block(text, pin):
    match = re.search(rf"\n    pin \({pin}\) \{{\n(.*?)\n    \}}\n", text, re.S)
    assert match, f"no pin {pin}"
    return match.group(1)


def attributes(block):
    """Attributes of a pin outside its timing and power groups."""
    return dict(re.findall(r"^      (\w+) : ([^;]+?) ;$", block, re.M))


def fake_edges(slews, loads):
    return {point: characterise.Edge(1.0, 1.0, 0.1) for point in product(slews, loads)}


def fake_predrv_arcs():
    edges = fake_edges(characterise.PREDRV_SLEWS_NS, characterise.PREDRV_LOADS_PF)
    arcs = {}
    for case in characterise.predrv_cases():
        for name, sense in characterise.sensitised(case).items():
            arcs[(case.pin, name)] = {"sense": sense, "rise": edges, "fall": edges}
    return arcs


FAKE_ARCS = {
    "oms_predrv": fake_predrv_arcs(),
    "oms_lsbuf_integrator": {event[0]: fake_edges(characterise.LSBUF_SLEWS_NS,
                                                  characterise.LSBUF_LOADS_PF)
                             for event in characterise.LSBUF_EVENTS},
}

CAPACITANCES = {"BIAS_EN_N": 0.03, "DAT_P": 0.01, "DAT_M": 0.01, "OE_N": 0.01,
                "P_EN": 0.2, "N_EN_N": 0.1, "PAD": 1.7}


@pytest.mark.parametrize("name", ["oms_bias", "oms_predrv", "oms_lsbuf_integrator"])
def test_every_pin_has_its_supply_pins(name):
    text = liberty.cell_text(name, 100.0, CAPACITANCES, FAKE_ARCS.get(name), ())
    pins = [pin for pin in liberty.CELLS[name].pins if pin.use not in ("POWER", "GROUND")]
    for pin in pins:
        found = attributes(pin_block(text, pin.name))
        assert (found["related_power_pin"], found["related_ground_pin"]) == ("VDD", "VSS")
    assert len(re.findall(r"related_power_pin", text)) == len(pins)


# pin: input_voltage or output_voltage, max_transition, max_capacitance
EXPECTED_PINS = {
    ("oms_predrv", "DAT_P"):              ("input_voltage",  "cmos_3v3", "3",    None),
    ("oms_predrv", "DAT_M"):              ("input_voltage",  "cmos_3v3", "3",    None),
    ("oms_predrv", "OE_N"):               ("input_voltage",  "cmos_3v3", "3",    None),
    ("oms_predrv", "P_EN_P"):             ("output_voltage", "rails_3v3", None,  "0.45"),
    ("oms_predrv", "N_EN_N_P"):           ("output_voltage", "rails_3v3", None,  "0.45"),
    ("oms_predrv", "P_EN_M"):             ("output_voltage", "rails_3v3", None,  "0.45"),
    ("oms_predrv", "N_EN_N_M"):           ("output_voltage", "rails_3v3", None,  "0.45"),
    ("oms_lsbuf_integrator", "P_EN"):     ("input_voltage",  "rail_3v3", "3",    None),
    ("oms_lsbuf_integrator", "N_EN_N"):   ("input_voltage",  "rail_3v3", "3",    None),
    ("oms_lsbuf_integrator", "PAD"):      ("output_voltage", "rails_3v3", None,  "350"),
    ("oms_bias", "BIAS_EN_N"):            ("input_voltage",  "cmos_3v3", None,   None),
}


@pytest.mark.parametrize("name, pin", list(EXPECTED_PINS))
def test_signal_pin_levels_and_limits(name, pin):
    kind, group, transition, load = EXPECTED_PINS[(name, pin)]
    text = liberty.cell_text(name, 100.0, CAPACITANCES, FAKE_ARCS.get(name), ())
    found = attributes(pin_block(text, pin))
    assert found[kind] == group
    assert found.get("max_transition") == transition
    assert found.get("max_capacitance") == load
    other = "output_voltage" if kind == "input_voltage" else "input_voltage"
    assert other not in found


def test_analog_pins_have_no_levels_or_limits():
    text = liberty.cell_text("oms_lsbuf_integrator", 100.0, CAPACITANCES,
                             FAKE_ARCS["oms_lsbuf_integrator"], ())
    for name in ("NBIAS1", "NBIAS2", "PBIAS1", "PBIAS2", "CNTR", "CBIAS_N", "CBIAS_P"):
        assert set(attributes(pin_block(text, name))) == {"direction", "related_power_pin",
                                                          "related_ground_pin"}


# every signal pin of the library is listed above
def test_expected_pins_cover_the_library():
    signal = {(name, pin.name) for name in liberty.LIBRARY for pin in liberty.CELLS[name].pins
              if pin.use == "SIGNAL"}
    assert signal == set(EXPECTED_PINS)


#------------------------------------------------------------------------------
# Input levels against the measured thresholds
#------------------------------------------------------------------------------

VDD = 3.3


def thresholds(volts=None, **moved):
    """One threshold a signal input: 0.5 VDD on PREDRV and BIAS, 0.25 and 0.75 VDD
    on the LSBUF, or the volts given by cell/pin in moved."""
    made = []
    for name in ("oms_predrv", "oms_bias", "oms_lsbuf_integrator"):
        for pin in liberty.signal_inputs(name):
            value = {"P_EN": 0.75 * VDD, "N_EN_N": 0.25 * VDD}.get(pin, 0.5 * VDD)
            value = moved.get(f"{name}__{pin}", value)
            made.append(characterise.Threshold(name, pin, "Y", (), value))
    return made


def test_levels_of_both_groups():
    levels = liberty.checked_levels(thresholds(), VDD)
    assert levels["cmos_3v3"][:2] == pytest.approx((0.99, 2.31))
    assert levels["rail_3v3"][:2] == pytest.approx((0.33, 2.97))
    assert levels["rail_3v3"][2].pin == "N_EN_N" and levels["rail_3v3"][3].pin == "P_EN"


# a threshold just inside, on and just past each level
@pytest.mark.parametrize("pin, group, side, offset, passes", [
    ("oms_predrv__OE_N",             "cmos_3v3", 0,  1e-9, True),
    ("oms_predrv__OE_N",             "cmos_3v3", 0,  0.0,  False),
    ("oms_predrv__OE_N",             "cmos_3v3", 0, -1e-9, False),
    ("oms_bias__BIAS_EN_N",          "cmos_3v3", 1, -1e-9, True),
    ("oms_bias__BIAS_EN_N",          "cmos_3v3", 1,  0.0,  False),
    ("oms_bias__BIAS_EN_N",          "cmos_3v3", 1,  1e-9, False),
    ("oms_lsbuf_integrator__N_EN_N", "rail_3v3", 0,  1e-9, True),
    ("oms_lsbuf_integrator__N_EN_N", "rail_3v3", 0, -1e-9, False),
    ("oms_lsbuf_integrator__P_EN",   "rail_3v3", 1, -1e-9, True),
    ("oms_lsbuf_integrator__P_EN",   "rail_3v3", 1,  1e-9, False),
])
def test_threshold_just_past_a_level(pin, group, side, offset, passes):
    found = thresholds(**{pin: liberty.INPUT_LEVELS[group][side] * VDD + offset})
    if passes:
        liberty.checked_levels(found, VDD)
    else:
        with pytest.raises(liberty.LibertyError, match="not (above VIL|below VIH)"):
            liberty.checked_levels(found, VDD)


# the lowest and highest are picked whatever their place in the list
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("volts, limit", [(0.9, "VIL"), (2.4, "VIH")])
def test_level_check_in_either_order(reverse, volts, limit):
    found = thresholds()
    found.insert(0, characterise.Threshold("oms_predrv", "DAT_M", "N_EN_N_M", (), volts))
    found.append(characterise.Threshold("oms_predrv", "DAT_M", "P_EN_M", (), 1.6))
    if reverse:
        found.reverse()
    with pytest.raises(liberty.LibertyError, match=f"DAT_M at N_EN_N_M switches at {volts} V, "
                                                   f"not (above|below) {limit}"):
        liberty.checked_levels(found, VDD)


@pytest.mark.parametrize("reverse", [False, True])
def test_level_check_reports_the_extremes(reverse):
    found = thresholds()
    found += [characterise.Threshold("oms_predrv", "DAT_M", "A", (), 1.2),
              characterise.Threshold("oms_predrv", "DAT_M", "B", (), 2.1)]
    if reverse:
        found.reverse()
    _, _, lowest, highest = liberty.checked_levels(found, VDD)["cmos_3v3"]
    assert (lowest.watch, lowest.volts, highest.watch, highest.volts) == ("A", 1.2, "B", 2.1)


# the LSBUF's near-rail thresholds pass its own levels and would fail CMOS levels
def test_levels_are_taken_by_group():
    found = thresholds()
    liberty.checked_levels(found, VDD)
    moved = [characterise.Threshold("oms_predrv", item.pin, item.watch, (), item.volts)
             for item in found if item.cell == "oms_lsbuf_integrator"]
    with pytest.raises(liberty.LibertyError, match="cmos_3v3"):
        liberty.checked_levels(found + moved, VDD)


@pytest.mark.parametrize("name, pin", [("oms_predrv", "OE_N"), ("oms_bias", "BIAS_EN_N"),
                                       ("oms_lsbuf_integrator", "P_EN")])
def test_missing_threshold_fails(name, pin):
    found = [item for item in thresholds() if (item.cell, item.pin) != (name, pin)]
    with pytest.raises(liberty.LibertyError, match=f"{name}/{pin}: no input threshold"):
        liberty.checked_levels(found, VDD)


def test_no_thresholds_fail():
    with pytest.raises(liberty.LibertyError, match="no input threshold"):
        liberty.checked_levels([], VDD)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_threshold_not_finite_fails(value):
    with pytest.raises(liberty.LibertyError, match="threshold"):
        liberty.checked_levels(thresholds(oms_predrv__DAT_P=value), VDD)


def test_levels_text():
    text = liberty.levels_text(liberty.checked_levels(thresholds(), VDD), VDD)
    assert re.search(r"input_voltage \(cmos_3v3\) \{\s*vil : 0.99 ;\s*vih : 2.31 ;\s*"
                     r"vimin : 0 ;\s*vimax : 3.3 ;\s*\}", text)
    assert re.search(r"input_voltage \(rail_3v3\) \{\s*vil : 0.33 ;\s*vih : 2.97 ;", text)
    assert re.search(r"output_voltage \(rails_3v3\) \{\s*vol : 0 ;\s*voh : 3.3 ;\s*"
                     r"vomin : 0 ;\s*vomax : 3.3 ;\s*\}", text)
    assert "thresholds measured from 1.65 V (oms_predrv/DAT_P at Y)" in text


#------------------------------------------------------------------------------
# Committed Liberty
#------------------------------------------------------------------------------

def committed(corner):
    return (ROOT / "lib" / f"omslope_{corner}.lib").read_text()


def cell_block(text, cell):
    block = re.search(rf"cell \({cell}\) \{{(.*?\n)  \}}", text, re.S)
    assert block, f"{cell} is not in the library"
    return block.group(1)


def leakage(text, cell, when):
    match = re.search(rf'leakage_power \(\) \{{ when : "{re.escape(when)}" ; '
                      r"value : ([0-9.eE+-]+) ; \}", cell_block(text, cell))
    assert match, f"{cell} has no leakage when {when}"
    return float(match.group(1))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_levels(corner):
    text = committed(corner)
    vdd = spice.CORNERS[corner].vdd
    for group, (low, high) in liberty.INPUT_LEVELS.items():
        match = re.search(rf"input_voltage \({group}\) \{{\s*vil : ([0-9.]+) ;\s*"
                          r"vih : ([0-9.]+) ;", text)
        assert match, f"no {group} in omslope_{corner}.lib"
        assert (float(match.group(1)), float(match.group(2))) == pytest.approx((low * vdd,
                                                                              high * vdd))
    for (cell, pin), (kind, group, _, _) in EXPECTED_PINS.items():
        assert attributes(pin_block(cell_block(text, cell), pin))[kind] == group


# enabled, BIAS draws its reference currents and those of its CNTR buffer,
# 244 uA at tt in bench/bias.sp; disabled, only leakage
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_bias_leakage_by_state(corner):
    text = committed(corner)
    enabled  = leakage(text, "oms_bias", "!BIAS_EN_N")
    disabled = leakage(text, "oms_bias", "BIAS_EN_N")
    assert enabled > 100 * disabled
    assert enabled == pytest.approx(244e-6 * spice.CORNERS[corner].vdd * 1e9, rel=0.5)


# BIAS runs from a supply of its own in the fixture, so the LSBUF's leakage
# does not hold its current
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_lsbuf_leakage_leaves_out_bias(corner):
    text = committed(corner)
    bias = leakage(text, "oms_bias", "!BIAS_EN_N")
    assert leakage(text, "oms_lsbuf_integrator", "!P_EN & N_EN_N") < 0.01 * bias
    for when in ("!P_EN & !N_EN_N", "P_EN & N_EN_N"):
        assert leakage(text, "oms_lsbuf_integrator", when) < bias


#------------------------------------------------------------------------------
# BIAS leakage by enable state
#------------------------------------------------------------------------------

def test_bias_leakage_runs_in_both_enable_states(tmp_path):
    fake_netlists.write(tmp_path)
    jobs, keys = liberty.static_jobs("tt", tmp_path, tmp_path / "runs")
    states = [item for kind, name, item in keys if (kind, name) == ("leakage", "oms_bias")]
    assert states == [(("BIAS_EN_N", 0),), (("BIAS_EN_N", 1),)]
    decks = [deck for (deck, _), (kind, name, _) in zip(jobs, keys)
             if (kind, name) == ("leakage", "oms_bias")]
    assert "vbias_en_n  BIAS_EN_N  0  0.0\n" in decks[0]
    assert "vbias_en_n  BIAS_EN_N  0  3.3\n" in decks[1]


def test_bias_leakage_text():
    leakages = [((("BIAS_EN_N", 0),), 393000.0), ((("BIAS_EN_N", 1),), 0.5)]
    text = liberty.cell_text("oms_bias", 100.0, CAPACITANCES, None, leakages)
    assert 'leakage_power () { when : "!BIAS_EN_N" ; value : 393000 ; }' in text
    assert 'leakage_power () { when : "BIAS_EN_N" ; value : 0.5 ; }' in text
    assert "cell_leakage_power : 196500 ;" in text
