#==============================================================================
# test_liberty.py        Liberty writer and its input capacitance
#==============================================================================

import re
from pathlib import Path

import pytest

from omslope import liberty, spice

ROOT = Path(__file__).resolve().parent.parent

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


def test_bias_pins():
    text = liberty.cell_text("oms_bias", 100.0, {"BIAS_EN_N": 0.0321})
    assert re.search(r"pin \(BIAS_EN_N\) \{\s*direction : input ;\s*capacitance : 0.03210 ;", text)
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
