#==============================================================================
# test_characterise.py   arc characteriser, its limits and its failures
#==============================================================================

import re
from itertools import product

import pytest

from omslope import characterise, liberty, spice, specify
from omslope.characterise import CharacteriseError, Edge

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
