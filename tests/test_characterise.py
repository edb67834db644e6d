#==============================================================================
# test_characterise.py   arcs and thresholds, their limits and failures
#==============================================================================

import math
import re
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

import pytest

import fake_netlists
from omslope import characterise, liberty, spice, specify
from omslope.characterise import CharacteriseError, Edge

ROOT = Path(__file__).resolve().parent.parent

SMALLEST = 5e-324       # smallest positive float
SLEWS    = (0.1, 1.0)
LOADS    = (0.02, 0.2)

# a PREDRV whose inverter meets a model that the kit does not have
BROKEN_PREDRV = """\
* broken predrv
.subckt oms_predrv DAT_P DAT_M OE_N P_EN_P N_EN_N_P P_EN_M N_EN_N_M VDD VSS
xn P_EN_P DAT_P VSS VSS no_such_model w=1u l=0.5u
.ends oms_predrv
"""


#------------------------------------------------------------------------------
# Worst side state
#------------------------------------------------------------------------------

def grid(delay, slew=1.0, energy=0.1):
    return {point: Edge(delay, slew, energy) for point in product(SLEWS, LOADS)}


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_takes_the_slower_state_in_either_order(slow_first):
    slow, fast = grid(2.0, slew=3.0, energy=0.5), grid(1.0, slew=4.0, energy=0.2)
    states = [slow, fast] if slow_first else [fast, slow]
    chosen = characterise.worst(states, "A to Y")
    for point in product(SLEWS, LOADS):
        # the slew and energy go with the slower delay, not their own maximum
        assert chosen[point] == Edge(2.0, 3.0, 0.5)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_decides_each_grid_point_alone(slow_first):
    first, second = grid(1.0), grid(1.0)
    first[(0.1, 0.02)]  = Edge(1.5, 1.0, 0.1)
    second[(1.0, 0.2)] = Edge(2.5, 1.0, 0.1)
    states = [first, second] if slow_first else [second, first]
    chosen = characterise.worst(states, "A to Y")
    assert chosen[(0.1, 0.02)].delay == 1.5
    assert chosen[(1.0, 0.2)].delay == 2.5
    assert chosen[(0.1, 0.2)].delay == 1.0


def test_worst_of_unequal_grids_fails():
    short = grid(1.0)
    del short[(1.0, 0.2)]
    with pytest.raises(CharacteriseError, match="different grid points"):
        characterise.worst([grid(1.0), short], "A to Y")


def test_worst_of_nothing_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        characterise.worst([], "A to Y")


#------------------------------------------------------------------------------
# Side states through the whole PREDRV path
#------------------------------------------------------------------------------

def synthetic_figures(case, corner, delay):
    """Figures of a PREDRV run in which every measured output edge takes delay ns."""
    vdd = spice.CORNERS[corner].vdd
    figures = {}
    for k in range(len(SLEWS) * len(LOADS)):
        for index in (0, 1):
            figures[f"q_{index}_{k}"] = -1e-13 / vdd
            figures[f"i_{index}_{k}"] = 0.0
            for name in characterise.sensitised(case):
                figures[f"d_{index}_{k}_{name.lower()}"] = delay * 1e-9
                figures[f"s_{index}_{k}_{name.lower()}"] = 2 * delay * 1e-9
    return figures


@pytest.mark.parametrize("slow_side", [0, 1])
def test_predrv_arc_takes_the_slower_side_state(tmp_path, monkeypatch, slow_side):
    (tmp_path / "oms_predrv.spice").write_text(BROKEN_PREDRV)

    # DAT_M at slow_side gives D+ arcs of 3 ns, the other level 1 ns
    def run_many(jobs):
        figures = []
        for case in characterise.predrv_cases():
            levels = dict(case.sides)
            slow = case.pin == "DAT_P" and levels["DAT_M"] == slow_side
            figures.append(synthetic_figures(case, "tt", 3.0 if slow else 1.0))
        return figures

    monkeypatch.setattr(spice, "run_many", run_many)
    arcs, runs = characterise.predrv_arcs("tt", tmp_path, tmp_path / "runs", SLEWS, LOADS)
    assert runs == 8
    for way in ("rise", "fall"):
        for edge in arcs[("DAT_P", "P_EN_P")][way].values():
            assert (edge.delay, edge.slew) == pytest.approx((3.0, 6.0))
        for edge in arcs[("DAT_M", "P_EN_M")][way].values():
            assert edge.delay == pytest.approx(1.0)


def test_predrv_senses_follow_the_verilog():
    cases = {case.label: characterise.sensitised(case) for case in characterise.predrv_cases()}
    assert cases["dat_p_dat_m0_oe_n0"] == {"P_EN_P": "positive_unate", "N_EN_N_P": "positive_unate"}
    assert cases["oe_n_dat_p1_dat_m0"] == {"P_EN_P": "negative_unate", "N_EN_N_M": "positive_unate"}
    assert len(cases) == 8


#------------------------------------------------------------------------------
# Limits that the writer checks
#------------------------------------------------------------------------------

@pytest.mark.parametrize("value, passes", [(SMALLEST, True), (0.0, False), (-0.0, False),
                                           (-SMALLEST, False), (float("nan"), False)])
def test_delay_just_past_zero(value, passes):
    rows = [[1.0, value]]
    if passes:
        assert liberty.checked_times(rows, "A to Y", "delay") == rows
    else:
        with pytest.raises(liberty.LibertyError, match="delay"):
            liberty.checked_times(rows, "A to Y", "delay")


@pytest.mark.parametrize("value, passes", [(SMALLEST, True), (0.0, False), (-SMALLEST, False),
                                           (float("inf"), False)])
def test_slew_just_past_zero(value, passes):
    rows = [[value, 1.0]]
    if passes:
        assert liberty.checked_times(rows, "A to Y", "slew") == rows
    else:
        with pytest.raises(liberty.LibertyError, match="slew"):
            liberty.checked_times(rows, "A to Y", "slew")


@pytest.mark.parametrize("value, passes", [(SMALLEST, True), (0.0, False), (-SMALLEST, False)])
def test_measured_figure_just_past_zero(value, passes):
    if passes:
        assert characterise.positive(value, "slew", "A to Y") == value
    else:
        with pytest.raises(CharacteriseError, match="not above zero"):
            characterise.positive(value, "slew", "A to Y")


@pytest.mark.parametrize("value, passes", [(SMALLEST, True), (0.0, False), (-SMALLEST, False)])
def test_leakage_just_past_zero(value, passes):
    states = [((("A", 0),), 2.0), ((("A", 1),), value)]
    if passes:
        assert 'when : "A" ; value : 4.94066e-324' in "\n".join(liberty.leakage_text(states))
    else:
        with pytest.raises(liberty.LibertyError, match="not above zero"):
            liberty.leakage_text(states)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_table_value_not_finite_fails(value):
    with pytest.raises(liberty.LibertyError, match="not finite"):
        liberty.number(value)


def test_missing_grid_point_fails():
    table = grid(1.0)
    del table[(1.0, 0.02)]
    with pytest.raises(liberty.LibertyError, match="no value at slew 1 ns, load 0.02 pF"):
        liberty.grid_values(table, SLEWS, LOADS, "delay", "A to Y")


def test_run_without_a_figure_fails():
    with pytest.raises(CharacteriseError, match="printed no d_en_high"):
        characterise.figure({"s_en_high": 1e-7}, "d_en_high", "LSBUF")


#------------------------------------------------------------------------------
# Specify reference point
#------------------------------------------------------------------------------

LIBRARY = """\
library (x) {
  cell (oms_lsbuf_integrator) {
    pin (PAD) {
      timing () {
        related_pin : "P_EN" ;
        timing_sense : positive_unate ;
        timing_type : three_state_enable ;
        cell_rise (t) { index_1 ("1.2, 3") ; index_2 ("100, 350") ; values ("120, 140", "121, 141") ; }
      }
      timing () {
        related_pin : "P_EN" ;
        timing_sense : negative_unate ;
        timing_type : three_state_disable ;
        cell_fall (t) { index_1 ("1.2, 3") ; index_2 ("100, 350") ; values ("1.2, 1.3", "1.4, 1.5") ; }
      }
    }
  }
}
"""


def test_specify_takes_the_reference_point():
    delays = specify.path_delays("oms_lsbuf_integrator", {"tt": specify.parse(LIBRARY)})
    assert delays == [("P_EN", "PAD", (120.0, 1.2, 1.2))]


def test_specify_reference_just_off_the_grid_fails():
    text = LIBRARY.replace('index_2 ("100, 350")', 'index_2 ("100.001, 350")')
    with pytest.raises(specify.SpecifyError, match="not on the grid"):
        specify.path_delays("oms_lsbuf_integrator", {"tt": specify.parse(text)})


def test_specify_corner_missing_an_arc_fails():
    slow = LIBRARY.replace("three_state_disable", "three_state_enable_other")
    libraries = {"tt": specify.parse(LIBRARY), "ss": specify.parse(slow)}
    with pytest.raises(specify.SpecifyError, match="differ"):
        specify.path_delays("oms_lsbuf_integrator", libraries)


def test_specify_without_typical_fails():
    with pytest.raises(specify.SpecifyError, match="tt"):
        specify.path_delays("oms_lsbuf_integrator", {"ss": specify.parse(LIBRARY)})


def test_specify_block_is_replaced_not_added():
    verilog = "module m;\nendmodule\n"
    once = specify.with_block(verilog, [("A", "Y", (1.0, 2.0))])
    twice = specify.with_block(once, [("A", "Y", (3.0, 4.0, 5.0))])
    assert twice.count("specify\n") == 2 and "(A => Y) = (3.000, 4.000, 5.000);" in twice
    assert "1.000" not in twice


COMBINATIONAL = """\
library (x) {
  cell (oms_predrv) {
    pin (P_EN_P) {
      timing () {
        related_pin : "DAT_P" ;
        cell_rise (t) { index_1 ("0.2, 1") ; index_2 ("0.2, 0.4") ; values ("1.1, 1.3", "1.2, 1.4") ; }
        cell_fall (t) { index_1 ("0.2, 1") ; index_2 ("0.2, 0.4") ; values ("0.9, 1.0", "1.5, 1.6") ; }
      }
    }
  }
}
"""


def test_specify_combinational_path_has_rise_and_fall():
    libraries = {"tt": specify.parse(COMBINATIONAL)}
    assert specify.path_delays("oms_predrv", libraries) == [("DAT_P", "P_EN_P", (1.1, 0.9))]
    assert specify.drivers("oms_predrv", libraries) == []


def test_specify_combinational_path_without_fall_fails():
    text = COMBINATIONAL.replace("cell_fall (t)", "fall_transition (t)")
    with pytest.raises(specify.SpecifyError, match="no rise and fall delay"):
        specify.path_delays("oms_predrv", {"tt": specify.parse(text)})


def test_specify_two_arcs_of_one_kind_fail():
    timing = COMBINATIONAL[COMBINATIONAL.index("      timing"):COMBINATIONAL.index("    }\n  }")]
    text = COMBINATIONAL.replace(timing, timing + timing)
    with pytest.raises(specify.SpecifyError, match="two combinational arcs"):
        specify.path_delays("oms_predrv", {"tt": specify.parse(text)})


@pytest.mark.parametrize("kind", ["three_state_enable", "three_state_disable"])
def test_specify_missing_enable_or_disable_fails(kind):
    other = "three_state_disable" if kind == "three_state_enable" else "three_state_enable"
    start = LIBRARY.index(f"timing_type : {kind}")
    start = LIBRARY.rindex("      timing () {", 0, start)
    end = LIBRARY.index("      }\n", LIBRARY.index("cell_", start)) + len("      }\n")
    text = LIBRARY[:start] + LIBRARY[end:]
    assert other in text and kind not in text
    for call in (specify.path_delays, specify.drivers):
        with pytest.raises(specify.SpecifyError, match=f"no {kind} arc"):
            call("oms_lsbuf_integrator", {"tt": specify.parse(text)})


def test_specify_disable_leaving_another_level_fails():
    text = LIBRARY.replace("cell_fall (t)", "cell_rise (t)")
    with pytest.raises(specify.SpecifyError, match="does not leave the level"):
        specify.path_delays("oms_lsbuf_integrator", {"tt": specify.parse(text)})


@pytest.mark.parametrize("sense, primitive", [("positive_unate", "bufif1"), ("negative_unate", "bufif0")])
def test_specify_driver_follows_the_enable_sense(sense, primitive):
    text = LIBRARY.replace("timing_sense : positive_unate", f"timing_sense : {sense}")
    driver, = specify.drivers("oms_lsbuf_integrator", {"tt": specify.parse(text)})
    assert driver == specify.Driver("P_EN", "PAD", primitive, "1", 120.0, 1.2)


def test_specify_driver_without_enable_sense_fails():
    text = LIBRARY.replace("timing_sense : positive_unate ;", "")
    with pytest.raises(specify.SpecifyError, match="enable sense missing"):
        specify.drivers("oms_lsbuf_integrator", {"tt": specify.parse(text)})


#------------------------------------------------------------------------------
# Driver delays
#------------------------------------------------------------------------------

DRIVER = specify.Driver("P_EN", "PAD", "bufif1", "1", 120.0, 1.2)

MODEL = """\
module m (P_EN, PAD);
  localparam real ENABLE_P_EN  = 0.0;
  localparam real DISABLE_P_EN = 0.0;
  bufif1 #(ENABLE_P_EN, ENABLE_P_EN, DISABLE_P_EN) up (PAD, 1'b1, P_EN);
endmodule
"""


def test_driver_delays_are_written():
    once = specify.with_drivers(MODEL, [DRIVER])
    assert "localparam real ENABLE_P_EN  = 120.000;" in once
    assert "localparam real DISABLE_P_EN = 1.200;" in once
    assert specify.with_drivers(once, [DRIVER]) == once


def test_model_without_drivers_is_kept_where_the_liberty_has_none():
    verilog = "module m (A, Y);\n  assign Y = A;\nendmodule\n"
    assert specify.with_drivers(verilog, []) == verilog


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("  bufif1 #(ENABLE_P_EN, ENABLE_P_EN, DISABLE_P_EN) up (PAD, 1'b1, P_EN);\n", ""),
     "no driver in the model for P_EN to PAD"),
    (lambda text: text.replace("bufif1 #", "bufif0 #"), "needs bufif1 to 1'b1"),
    (lambda text: text.replace("1'b1", "1'b0"), "needs bufif1 to 1'b1"),
    (lambda text: text.replace("#(ENABLE_P_EN, ENABLE_P_EN, DISABLE_P_EN)",
                               "#(DISABLE_P_EN, DISABLE_P_EN, DISABLE_P_EN)"), "its delays must be"),
    (lambda text: text.replace("#(ENABLE_P_EN, ENABLE_P_EN, DISABLE_P_EN)", "#(120, 120, 1.2)"),
     "unparsed driver"),
    (lambda text: text.replace("endmodule", "  bufif1 #(ENABLE_P_EN, ENABLE_P_EN, DISABLE_P_EN) "
                                             "up2 (PAD, 1'b1, P_EN);\nendmodule"), "a second driver"),
    (lambda text: text.replace("(PAD, 1'b1, P_EN)", "(PAD, 1'b1, N_EN_N)"), "no three-state arc"),
    (lambda text: text.replace("  localparam real DISABLE_P_EN = 0.0;\n", ""), "are not those"),
    (lambda text: text.replace("endmodule", "  localparam real ENABLE_OTHER = 0.0;\nendmodule"),
     "are not those"),
], ids=["missing", "primitive", "level", "names", "numbers", "second", "pin", "no_delay", "extra_delay"])
def test_driver_model_that_disagrees_fails(edit, message):
    with pytest.raises(specify.SpecifyError, match=re.escape(message)):
        specify.with_drivers(edit(MODEL), [DRIVER])


def test_driver_model_for_a_cell_without_three_state_fails():
    with pytest.raises(specify.SpecifyError, match="no three-state arc"):
        specify.with_drivers(MODEL, [])


#------------------------------------------------------------------------------
# Failures
#------------------------------------------------------------------------------

# the LSBUF is characterised with the sign-off fixture, so a configuration
# without it, or without the cell, fails instead of leaving the bias open
def test_fixture_is_read_from_the_configuration(tmp_path):
    config = tmp_path / "omslope.toml"
    config.write_text('[[cell]]\nname = "oms_lsbuf_integrator"\nfixture = "xbias A B oms_bias"\n')
    assert characterise.fixture(characterise.LSBUF, config) == "xbias A B oms_bias"
    config.write_text('[[cell]]\nname = "oms_lsbuf_integrator"\n')
    with pytest.raises(CharacteriseError, match="no fixture"):
        characterise.fixture(characterise.LSBUF, config)
    config.write_text('[[cell]]\nname = "oms_predrv"\n')
    with pytest.raises(CharacteriseError, match="no \\[\\[cell\\]\\]"):
        characterise.fixture(characterise.LSBUF, config)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no merged netlist"):
        characterise.predrv_arcs("tt", tmp_path, tmp_path / "runs", SLEWS, LOADS)
    with pytest.raises(CharacteriseError, match="no merged netlist"):
        characterise.lsbuf_arcs("tt", tmp_path, tmp_path / "runs", (1.0,), (100.0,))


def test_missing_netlist_fails_the_writer(tmp_path, capsys):
    lef = tmp_path / "lef"
    lef.mkdir()
    for name in liberty.LIBRARY:
        (lef / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 1.92 BY 7.56 ;\nEND {name}\n")
    code = liberty.main(["--corner", "tt", "--out", str(tmp_path / "x.lib"), "--lef", str(lef),
                         "--extracted", str(tmp_path / "none"), "--runs", str(tmp_path / "runs")])
    assert code == 1
    assert "no merged netlist" in capsys.readouterr().err
    assert not (tmp_path / "x.lib").exists()


def test_failed_ngspice_run_fails(tmp_path):
    (tmp_path / "oms_predrv.spice").write_text(BROKEN_PREDRV)
    with pytest.raises(spice.SimulationError):
        characterise.predrv_arcs("tt", tmp_path, tmp_path / "runs", (0.1,), (0.02,))


@pytest.mark.parametrize("garble", ["missing", "nan"])
def test_garbled_run_fails(tmp_path, monkeypatch, garble):
    (tmp_path / "oms_predrv.spice").write_text(BROKEN_PREDRV)

    def run_many(jobs):
        figures = [synthetic_figures(case, "tt", 1.0) for case in characterise.predrv_cases()]
        if garble == "missing":
            del figures[3]["d_1_2_p_en_m"]
        else:
            figures[3]["d_1_2_p_en_m"] = float("nan")
        return figures

    monkeypatch.setattr(spice, "run_many", run_many)
    with pytest.raises(CharacteriseError, match="d_1_2_p_en_m"):
        characterise.predrv_arcs("tt", tmp_path, tmp_path / "runs", SLEWS, LOADS)


def test_nokit_corner_fails(tmp_path, capsys):
    (tmp_path / "oms_predrv.spice").write_text(BROKEN_PREDRV)
    with pytest.raises(CharacteriseError, match="nokit"):
        characterise.predrv_arcs("nokit", tmp_path, tmp_path / "runs", SLEWS, LOADS)
    with pytest.raises(CharacteriseError, match="nokit"):
        characterise.lsbuf_arcs("nokit", tmp_path, tmp_path / "runs", (1.0,), (100.0,))
    code = liberty.main(["--corner", "nokit", "--out", str(tmp_path / "x.lib")])
    assert code == 1
    assert "nokit" in capsys.readouterr().err


#------------------------------------------------------------------------------
# Input thresholds
#------------------------------------------------------------------------------

STEP = characterise.SWEEP_STEP_V


# one crossing passes; two more than a sweep step apart fail
@pytest.mark.parametrize("last, passes", [(1.6, True), (1.6 + STEP * 0.999, True),
                                          (1.6 - STEP * 0.999, True), (1.6 + STEP * 1.001, False),
                                          (1.6 - STEP * 1.001, False), (0.4, False)])
def test_crossing_once(last, passes):
    figures = {"f_a": 1.6, "l_a": last}
    if passes:
        assert characterise.crossing(figures, "a", "A at Y") == 1.6
    else:
        with pytest.raises(CharacteriseError, match="no clean threshold"):
            characterise.crossing(figures, "a", "A at Y")


@pytest.mark.parametrize("figures, message", [({"l_a": 1.6}, "printed no f_a"),
                                              ({"f_a": 1.6}, "printed no l_a"),
                                              ({"f_a": float("nan"), "l_a": 1.6}, "f_a is nan")])
def test_crossing_missing_or_garbled_fails(figures, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.crossing(figures, "a", "A at Y")


def threshold_figures(deck, volts=1.6):
    """Figures of a threshold run in which every watched node crosses once at volts."""
    tags = re.findall(r"^meas dc f_(\S+) when", deck, re.M)
    figures = {}
    for tag in tags:
        figures[f"f_{tag}"] = figures[f"l_{tag}"] = volts
    return figures


def test_thresholds_of_every_signal_input(tmp_path, monkeypatch):
    fake_netlists.write(tmp_path)
    monkeypatch.setattr(spice, "run_many",
                        lambda jobs: [threshold_figures(deck) for deck, _ in jobs])
    found, runs = characterise.input_thresholds("tt", tmp_path, tmp_path / "runs")
    assert runs == 4
    pins = {(item.cell, item.pin) for item in found}
    assert pins == {(name, pin) for name in ("oms_predrv", "oms_bias", "oms_lsbuf_integrator")
                    for pin in liberty.signal_inputs(name)}

    # each PREDRV case at each output it moves: the NAND and the NOR paths
    predrv = {(item.pin, item.watch, item.sides) for item in found if item.cell == "oms_predrv"}
    assert predrv == {(case.pin, name, case.sides) for case in characterise.predrv_cases()
                      for name in characterise.sensitised(case)}
    assert len(predrv) == 16


@pytest.mark.parametrize("garble", ["missing", "nan", "twice"])
def test_garbled_threshold_run_fails(tmp_path, monkeypatch, garble):
    fake_netlists.write(tmp_path)

    def run_many(jobs):
        figures = [threshold_figures(deck) for deck, _ in jobs]
        if garble == "missing":
            del figures[0]["l_oe_n_dat_p1_dat_m1_p_en_m"]
        elif garble == "nan":
            figures[1]["f_pbias1"] = float("nan")
        else:
            figures[2]["l_p_en"] = 2.9
        return figures

    monkeypatch.setattr(spice, "run_many", run_many)
    with pytest.raises(CharacteriseError, match="oe_n_dat_p1_dat_m1_p_en_m|pbias1|P_EN at PAD"):
        characterise.input_thresholds("tt", tmp_path, tmp_path / "runs")


def test_missing_netlist_fails_the_thresholds(tmp_path):
    with pytest.raises(CharacteriseError, match="no merged netlist"):
        characterise.input_thresholds("tt", tmp_path, tmp_path / "runs")
    with pytest.raises(CharacteriseError, match="nokit"):
        characterise.input_thresholds("nokit", tmp_path, tmp_path / "runs")


# PAD is held towards the rail that the swept enable releases it to
@pytest.mark.parametrize("pin, held, rail", [("P_EN", "vn_en_n  N_EN_N  0  3.3", "VSS"),
                                             ("N_EN_N", "vp_en  P_EN  0  0", "VDD")])
def test_lsbuf_threshold_deck(tmp_path, pin, held, rail):
    fake_netlists.write(tmp_path)
    (deck, _), _ = characterise.lsbuf_threshold_job(
        pin, "tt", tmp_path / "oms_lsbuf_integrator.spice", tmp_path / "oms_bias.spice", tmp_path)
    assert held in deck
    assert f"rhold  PAD  {rail}  15000" in deck
    assert characterise.fixture(characterise.LSBUF) in deck
    assert re.search(rf"^xdut  (\S+ )*sweep ", deck, re.M)


#------------------------------------------------------------------------------
# Sign-off fixture
#------------------------------------------------------------------------------

# BIAS's VDD port is on a copy of VDD, so that the LSBUF's supply current,
# leakage and energy leave out BIAS's reference currents
def test_fixture_feeds_bias_from_its_own_supply():
    lines = characterise.fixture(characterise.LSBUF).splitlines()
    sources = [line.split() for line in lines if line.lower().startswith("e")]
    bias = [line.split() for line in lines if line.split()[-1] == "oms_bias"]
    assert len(sources) == 1 and len(bias) == 1
    node = bias[0][-3]
    assert node != "VDD"
    assert sources[0][1:] == [node, "0", "VDD", "0", "1"]


#------------------------------------------------------------------------------
# PREDRV thresholds against a square-law estimate
#------------------------------------------------------------------------------

SCHEMATIC = ROOT / "cells" / "oms_predrv.spice"
MERGED    = ROOT / "build" / "merged"

# Square-law values of the kit's tt models: the straight line through
# sqrt(ID) at VGS of 1.2 and 2.0 V with VDS at VDD/2, of one sg13_hv_nmos of
# 0.4/0.6 um and one sg13_hv_pmos of 0.98/0.5 um, PREDRV's own sizes
# (test_square_law_values_of_the_kit repeats the fit).
VT_N = 0.452      # V
VT_P = 0.561      # V
K_N  = 80.5e-6    # A/V2, mobility times oxide capacitance
K_P  = 29.8e-6    # A/V2
FIT_AT = (1.2, 2.0)

# The estimate has no body effect and no output conductance, so it lies
# 6 to 33 mV from the extracted thresholds at tt. A factor of two in the W/L
# of a switching device moves it by 0.15 V or more, and the NAND and NOR
# paths of OE_N lie 0.12 V apart. Those of DAT_P and DAT_M switch within
# 25 mV of each other, so a swap of theirs is not caught.
ESTIMATE_TOLERANCE = 0.06   # V

SWEPT = "swept"

# stage whose switching sets the threshold of an input at an output, with the
# gate levels while the input sweeps. OE_N reaches the NAND through an
# inverter, and a square-law stage switches at one input level, so the
# inverter's threshold is OE_N's.
STAGES = {
    ("DAT_P", "P_EN_P"):   ("NA_P", {"DAT_P": SWEPT, "OE": 1}),
    ("DAT_P", "N_EN_N_P"): ("NO_P", {"DAT_P": SWEPT, "OE_N": 0}),
    ("DAT_M", "P_EN_M"):   ("NA_M", {"DAT_M": SWEPT, "OE": 1}),
    ("DAT_M", "N_EN_N_M"): ("NO_M", {"DAT_M": SWEPT, "OE_N": 0}),
    ("OE_N",  "P_EN_P"):   ("OE",   {"OE_N": SWEPT}),
    ("OE_N",  "P_EN_M"):   ("OE",   {"OE_N": SWEPT}),
    ("OE_N",  "N_EN_N_P"): ("NO_P", {"OE_N": SWEPT, "DAT_P": 0}),
    ("OE_N",  "N_EN_N_M"): ("NO_M", {"OE_N": SWEPT, "DAT_M": 0}),
}


@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    model:  str
    ratio:  float     # W/L of all fingers and units


def schematic_devices(text):
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        if words[5] not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        values = dict(word.split("=") for word in words[6:])
        width, length = (float(values[key].rstrip("u")) for key in ("w", "l"))
        devices.append(Device(words[0], words[1], words[2], words[3], words[5],
                              width / length * int(values.get("m", 1))))
    return devices


def drain_current(vgs, vds, beta, vt):
    if vgs <= vt or vds <= 0:
        return 0.0
    overdrive = vgs - vt
    if vds < overdrive:
        return beta * (overdrive * vds - vds * vds / 2)
    return beta / 2 * overdrive ** 2


def bisect(function, low, high, steps=100):
    rising = function(high) > function(low)
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def chains(devices, node, rail, model):
    """Series chains of one device type from node to rail, each listed from the rail."""
    found = []

    def walk(at, chain):
        for device in devices:
            if device.model != model or device in chain or at not in (device.drain, device.source):
                continue
            beyond = device.source if at == device.drain else device.drain
            if beyond == rail:
                found.append((chain + [device])[::-1])
            elif not chain and beyond not in ("VDD", "VSS", node):
                walk(beyond, chain + [device])

    walk(node, [])
    return found


def chain_current(chain, gates, vdd, vout, nmos):
    """Square-law current of one or two devices in series from a rail to vout."""
    vt, k = (VT_N, K_N) if nmos else (VT_P, K_P)

    def current(device, low, high):
        gate = gates[device.gate]
        drive = gate - low if nmos else high - gate
        return drain_current(drive, high - low, k * device.ratio, vt)

    if nmos:
        if len(chain) == 1:
            return current(chain[0], 0.0, vout)
        inner = bisect(lambda vx: current(chain[0], 0.0, vx) - current(chain[1], vx, vout), 0.0, vout)
        return current(chain[0], 0.0, inner)
    if len(chain) == 1:
        return current(chain[0], vout, vdd)
    inner = bisect(lambda vx: current(chain[0], vx, vdd) - current(chain[1], vout, vx), vout, vdd)
    return current(chain[0], inner, vdd)


def estimate(pin, output, devices, vdd=3.3):
    """Input level at which the stage's pull-down and pull-up currents are equal
    with its output at VDD/2."""
    node, levels = STAGES[(pin, output)]
    down = chains(devices, node, "VSS", "sg13_hv_nmos")
    up   = chains(devices, node, "VDD", "sg13_hv_pmos")
    assert down and up, f"{node} has no pull-down or no pull-up"

    def balance(vin):
        gates = {name: vin if level == SWEPT else level * vdd for name, level in levels.items()}
        return (sum(chain_current(chain, gates, vdd, vdd / 2, True) for chain in down)
                - sum(chain_current(chain, gates, vdd, vdd / 2, False) for chain in up))

    return bisect(balance, 0.0, vdd)


def scaled(devices, name, factor):
    return [replace(device, ratio=device.ratio * factor) if device.name == name else device
            for device in devices]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """{(pin, output): [volts]} of PREDRV at tt, from the writer's sweep."""
    netlist = MERGED / "oms_predrv.spice"
    assert netlist.exists(), "run make first: the merged extracted netlist is missing"
    job, read = characterise.predrv_threshold_job("tt", netlist, tmp_path_factory.mktemp("th"))
    found = {}
    for item in read(spice.run(*job)):
        found.setdefault((item.pin, item.watch), []).append(item.volts)
    return found


@pytest.fixture(scope="module")
def devices():
    return schematic_devices(SCHEMATIC.read_text())


def test_thresholds_against_the_square_law(measured, devices):
    assert set(measured) == set(STAGES)
    for key, values in measured.items():
        for volts in values:
            assert volts == pytest.approx(estimate(*key, devices), abs=ESTIMATE_TOLERANCE), key


# OE_N's NAND and NOR paths swapped
def test_swapped_paths_miss(measured, devices):
    for nand, nor in ((("OE_N", "P_EN_P"), ("OE_N", "N_EN_N_P")),
                      (("OE_N", "P_EN_M"), ("OE_N", "N_EN_N_M"))):
        for value in measured[nand]:
            assert abs(value - estimate(*nor, devices)) > ESTIMATE_TOLERANCE
        for value in measured[nor]:
            assert abs(value - estimate(*nand, devices)) > ESTIMATE_TOLERANCE


# a factor of two in the W/L of each switching device, either way
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_doubled_or_halved_device_misses(measured, devices, factor):
    checked = 0
    for key, (node, levels) in STAGES.items():
        stage = (chains(devices, node, "VSS", "sg13_hv_nmos")
                 + chains(devices, node, "VDD", "sg13_hv_pmos"))
        for device in {device for chain in stage for device in chain}:
            if levels[device.gate] == SWEPT:
                wrong = estimate(*key, scaled(devices, device.name, factor))
                for value in measured[key]:
                    assert abs(value - wrong) > ESTIMATE_TOLERANCE, (key, device.name)
                checked += 1
    assert checked == 2 * len(STAGES)


DEVICE_DECK = """\
* square-law fit of the PREDRV devices
{header}
vgn  gn  0  0
vdn  dn  0  {half}
xn   dn  gn  0  0  sg13_hv_nmos  w=0.4u  l=0.6u  ng=1  m=1
vgp  gp  0  {vdd}
vdp  dp  0  {half}
vb   vb  0  {vdd}
xp   dp  gp  vb  vb  sg13_hv_pmos  w=0.98u  l=0.5u  ng=1  m=1
.control
{steps}
.endc
.end
"""


def test_square_law_values_of_the_kit(tmp_path):
    vdd = spice.CORNERS["tt"].vdd
    steps = []
    for k, vgs in enumerate(FIT_AT):
        steps += [f"alter vgn dc={vgs}", f"alter vgp dc={vdd - vgs}", "op",
                  f"let in_{k} = -i(vdn)", f"let ip_{k} = i(vdp)", f"print in_{k} ip_{k}"]
    deck = DEVICE_DECK.format(header=spice.header("tt"), half=vdd / 2, vdd=vdd,
                              steps="\n".join(steps))
    figures = spice.run(deck, tmp_path / "fit")
    for prefix, ratio, vt, k in (("in", 0.4 / 0.6, VT_N, K_N), ("ip", 0.98 / 0.5, VT_P, K_P)):
        low, high = (math.sqrt(figures[f"{prefix}_{n}"]) for n in (0, 1))
        slope = (high - low) / (FIT_AT[1] - FIT_AT[0])
        assert FIT_AT[0] - low / slope == pytest.approx(vt, abs=0.005)
        assert 2 * slope ** 2 / ratio == pytest.approx(k, rel=0.01)
