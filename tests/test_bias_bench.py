#==============================================================================
# test_bias_bench.py     BIAS bench, hand calculation and study
#==============================================================================

import math
import re
from pathlib import Path

import pytest

from omslope import spice
from omslope import study_bias as study
from omslope.spice import FigureError, SimulationError
from omslope.study_bias import Case, Resistor, Row, StudyError
from omslope.waveform import read_columns

REPOSITORY = Path(__file__).resolve().parent.parent
CELL_TEXT  = (REPOSITORY / "cells" / "oms_bias.spice").read_text(encoding="utf-8")
BENCH_TEXT = (REPOSITORY / "bench" / "bias.sp").read_text(encoding="utf-8")
PROBE_TEXT = (REPOSITORY / "tests" / "cases" / "bias_probe.sp").read_text(encoding="utf-8")
RUNS       = REPOSITORY / "build" / "runs" / "bias" / "pytest"

# 15% band, so that a factor of 2 either way falls outside
TOLERANCE  = 0.15


#------------------------------------------------------------------------------
# Runs at tt
#------------------------------------------------------------------------------

BENCH_FIGURES = study.FIGURES + (
    "t_edge_slow_ns", "t_edge_fast_ns", "cntr_offset_mv", "cntr_load_mv",
    "t_settled_n_s", "t_settled_p_s", "t_settled_c_s",
)
PROBE_FIGURES = (
    "ibn4_ua", "ibp4_ua", "pbias1_probe_v", "nstr_probe_v",
    "unit_n_ua", "unit_p_ua", "cntr_probe_v", "cntr_sweep_mv", "cntr_half_mv",
)
WAVE_COLUMNS  = ("time", "v(bias_en_n)", "i(vtn)", "i(vtp)", "v(cntr)")


@pytest.fixture(scope="module")
def typical():
    text = study.deck(CELL_TEXT, BENCH_TEXT, "tt", 25)
    return spice.run(text, RUNS / "tt", BENCH_FIGURES)


def swapped_bench(bench_text):
    """The bench with the P test unit doubled and 5 pF more on NBIAS1."""
    doubled, count = re.subn(r"^(xtp\s.*\s)m=1[ \t]*$", r"\1m=2", bench_text,
                             flags=re.MULTILINE)
    assert count == 1
    slowed, count = re.subn(r"^\.control$", "cslow  nbias1  0  5p\n.control", doubled,
                            flags=re.MULTILINE)
    assert count == 1
    return slowed


# The doubled P unit puts the larger unit current on the P side and the
# capacitor makes the N unit settle later, the reverse of both at tt.
@pytest.fixture(scope="module")
def swapped():
    text = study.deck(CELL_TEXT, swapped_bench(BENCH_TEXT), "tt", 25)
    return spice.run(text, RUNS / "swapped", BENCH_FIGURES)


def probed_cell(cell_text):
    """The cell with a zero-volt ammeter in the source of BN4 and of BP4."""
    text = cell_text
    for device, node, source in (("XBN4", "NBIAS2", "N4_SOURCE"),
                                 ("XBP4", "PBIAS2", "P4_SOURCE")):
        text, count = re.subn(rf"^({device}\s+\S+\s+\S+\s+){node}\b", rf"\g<1>{source}",
                              text, flags=re.MULTILINE)
        assert count == 1
    ammeters = "VBN4  N4_SOURCE  NBIAS2  0\nVBP4  PBIAS2  P4_SOURCE  0\n.ends oms_bias"
    text, count = re.subn(r"^\.ends oms_bias\b", ammeters, text, flags=re.MULTILINE)
    assert count == 1
    return text


def probe_deck(cell_text, bench_text, probe_text):
    """The circuit of the bench with the control block of the probe deck."""
    bench = bench_text.splitlines()
    probe = probe_text.splitlines()
    assert bench.count(".control") == 1 and probe.count(".control") == 1
    circuit = bench[1:bench.index(".control")]
    control = probe[probe.index(".control"):]
    text    = "\n".join([probe[0]] + circuit + control) + "\n"
    return study.deck(probed_cell(cell_text), text, "tt", 25)


@pytest.fixture(scope="module")
def probe():
    folder  = RUNS / "probe"
    figures = spice.run(probe_deck(CELL_TEXT, BENCH_TEXT, PROBE_TEXT), folder,
                        PROBE_FIGURES)
    wave    = read_columns(folder / "bias_probe.dat", WAVE_COLUMNS, AssertionError)
    return figures, wave


#------------------------------------------------------------------------------
# Unit current against the hand calculation
#------------------------------------------------------------------------------

def string_ohms(cell_text):
    ohms = {}
    for name, resistor in study.read_string(cell_text).items():
        sheet      = study.sheet_resistance(resistor.material, "res_typ")
        ohms[name] = sheet * resistor.length / resistor.width
    return ohms


# BP4 takes one unit out of the string at PBIAS2 and BN4 returns one at
# NBIAS2, so R2 and R3 carry one unit less than R1 and R4.
def hand_unit_current(figures, cell_text):
    ohms     = string_ohms(cell_text)
    headroom = figures["pbias1_v"] - figures["nbias1_v"]
    return headroom / (study.UNITS * sum(ohms.values()) - ohms["XR2"] - ohms["XR3"]) * 1e6


@pytest.mark.parametrize("figure", ["iunit_n_ua", "iunit_p_ua"])
def test_unit_current_matches_hand_calculation(typical, figure):
    expected = hand_unit_current(typical, CELL_TEXT)
    assert typical[figure] == pytest.approx(expected, rel=TOLERANCE)


# A reading that did not follow the test unit would pass the band above but
# not this doubling.
def test_doubled_test_unit_doubles_its_reading(typical, swapped):
    assert swapped["iunit_p_ua"] == pytest.approx(2 * typical["iunit_p_ua"], rel=0.01)
    assert swapped["iunit_n_ua"] == pytest.approx(typical["iunit_n_ua"], rel=0.01)


#------------------------------------------------------------------------------
# Edge times against the hand calculation
#------------------------------------------------------------------------------

# The unit currents differ by 5% at tt, so a 1% band also catches slow and
# fast swapped.
EDGE_TOLERANCE = 0.01


def hand_edge_ns(iunit_ua):
    vdd = spice.CORNERS["tt"].vdd
    return study.SWING * vdd * study.C1_PF * study.ALLOWANCE / iunit_ua * 1e3


def test_unit_currents_in_both_orders(typical, swapped):
    assert typical["iunit_n_ua"] > typical["iunit_p_ua"]
    assert swapped["iunit_p_ua"] > swapped["iunit_n_ua"]


@pytest.mark.parametrize("run", ["typical", "swapped"])
def test_edges_match_hand_calculation(request, run):
    figures = request.getfixturevalue(run)
    least   = min(figures["iunit_n_ua"], figures["iunit_p_ua"])
    most    = max(figures["iunit_n_ua"], figures["iunit_p_ua"])
    assert figures["t_edge_slow_ns"] == pytest.approx(hand_edge_ns(least), rel=EDGE_TOLERANCE)
    assert figures["t_edge_fast_ns"] == pytest.approx(hand_edge_ns(most), rel=EDGE_TOLERANCE)


#------------------------------------------------------------------------------
# CNTR against the probe deck
#------------------------------------------------------------------------------

# BN3 and BP3, one unit each, feed BN4 and BP4, so each ammeter reads about a
# unit current, and a reversed ammeter reads its negative.
def test_probe_ammeters_read_one_unit(typical, probe):
    figures, wave = probe
    assert figures["ibn4_ua"] == pytest.approx(typical["iunit_n_ua"], rel=TOLERANCE)
    assert figures["ibp4_ua"] == pytest.approx(typical["iunit_p_ua"], rel=TOLERANCE)


# Nothing but R2, R3 and the gate of BN9 meets CMID in the cell, so the
# bench must read the current of a source that the test adds there: 1 uA
# in, with a band of 0.05 uA, so that a factor of 2 or a sign fails.
INJECTED_UA = 1.0


@pytest.fixture(scope="module")
def injected():
    cell, count = re.subn(r"^\.ends oms_bias\b", f"IINJECT  0  CMID  {INJECTED_UA}u\n.ends oms_bias",
                          CELL_TEXT, flags=re.MULTILINE)
    assert count == 1
    return spice.run(study.deck(cell, BENCH_TEXT, "tt", 25), RUNS / "injected", BENCH_FIGURES)


def test_cntr_current_reads_an_injected_current(typical, injected):
    assert abs(typical["icntr_ua"]) < 0.05
    assert injected["icntr_ua"] - typical["icntr_ua"] == pytest.approx(INJECTED_UA, abs=0.05)


def hand_cntr_v(figures, cell_text):
    """CNTR on the string from NSTR, with BP4's current out at PBIAS2 and BN4's in at NBIAS2."""
    ohms   = string_ohms(cell_text)
    top    = figures["pbias1_probe_v"] - figures["nstr_probe_v"]
    out_p  = figures["ibp4_ua"] * 1e-6
    in_n   = figures["ibn4_ua"] * 1e-6
    middle = ohms["XR2"] + ohms["XR3"]
    total  = sum(ohms.values())
    string = (top + out_p * middle + (out_p - in_n) * ohms["XR4"]) / total
    below  = (string - out_p + in_n) * ohms["XR4"] + (string - out_p) * ohms["XR3"]
    return figures["nstr_probe_v"] + below


# 1 mV against -9 mV at tt, so that a factor of 2 or a sign fails; the
# buffer's own offset is under 0.3 mV
def test_cntr_offset_matches_string_tap(typical, probe):
    figures, wave = probe
    supply   = spice.CORNERS["tt"].vdd
    expected = (hand_cntr_v(figures, CELL_TEXT) - supply / 2) * 1e3
    assert typical["cntr_offset_mv"] == pytest.approx(expected, abs=1.0)


#------------------------------------------------------------------------------
# CNTR under load against a sweep
#------------------------------------------------------------------------------

# The bench alters its load to four PMOS units after the enabled operating
# point, and the probe deck sweeps the same source in steps of one unit. A
# reading that took the wrong sign, half the load or the disabled state
# falls outside 5%.
def test_cntr_load_matches_sweep(typical, probe):
    figures, wave = probe
    assert figures["cntr_sweep_mv"] > 0
    assert typical["cntr_load_mv"] == pytest.approx(figures["cntr_sweep_mv"], rel=0.05)
    assert figures["cntr_half_mv"] < 0.75 * figures["cntr_sweep_mv"]


#------------------------------------------------------------------------------
# Settle time against the probe waveform
#------------------------------------------------------------------------------

# 0.5 ns against 11.6 ns at tt, where N and P settle 6 ns apart
SETTLE_TOLERANCE_NS = 0.5
CNTR_BAND_V         = 0.01


def crossing_s(time, values, level):
    """First time values crosses level, by linear interpolation."""
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if before * after <= 0 and values[k] != values[k - 1]:
            return time[k - 1] + before / (before - after) * (time[k] - time[k - 1])
    raise AssertionError(f"no crossing of {level}")


def enable_s(wave):
    """Start of the BIAS_EN_N fall, at 99% of the supply."""
    supply = spice.CORNERS["tt"].vdd
    return crossing_s(wave["time"], wave["v(bias_en_n)"], 0.99 * supply)


def settled_s(wave, column, sign, final_ua):
    """Last time the unit current leaves 5% of its enabled operating point."""
    time    = wave["time"]
    error   = [abs(sign * value * 1e6 - final_ua) / final_ua for value in wave[column]]
    outside = [k for k in range(len(time)) if error[k] > 0.05]
    if not outside or outside[-1] == len(time) - 1:
        raise AssertionError(f"{column} never leaves or never settles within 5%")
    k = outside[-1]
    return crossing_s(time[k:k + 2], error[k:k + 2], 0.05)


def cntr_settled_s(wave, final_v):
    """Last time CNTR leaves 10 mV of its enabled operating point."""
    time    = wave["time"]
    error   = [abs(value - final_v) for value in wave["v(cntr)"]]
    outside = [k for k in range(len(time)) if error[k] > CNTR_BAND_V]
    if not outside or outside[-1] == len(time) - 1:
        raise AssertionError("CNTR never leaves or never settles within 10 mV")
    k = outside[-1]
    return crossing_s(time[k:k + 2], error[k:k + 2], CNTR_BAND_V)


def exponential_wave(tau):
    time    = [k * 0.5e-9 for k in range(801)]
    current = [0.0 if t < 20e-9 else -20e-6 * (1 - math.exp(-(t - 20e-9) / tau))
               for t in time]
    return {"time": time, "i(vtn)": current}


# 5% is left at 20 ns + tau ln 20
def test_settle_measure_on_a_known_exponential():
    settled = settled_s(exponential_wave(10e-9), "i(vtn)", -1, 20.0)
    assert settled * 1e9 == pytest.approx(20 + 10 * math.log(20), abs=0.05)


def test_settle_measure_fails_on_an_unsettled_wave():
    with pytest.raises(AssertionError):
        settled_s(exponential_wave(1e-6), "i(vtn)", -1, 20.0)


def probe_settled(probe):
    figures, wave = probe
    return {"n": settled_s(wave, "i(vtn)", -1, figures["unit_n_ua"]),
            "p": settled_s(wave, "i(vtp)", 1, figures["unit_p_ua"]),
            "c": cntr_settled_s(wave, figures["cntr_probe_v"])}


def test_settle_times_match_waveform(typical, probe):
    settled = probe_settled(probe)
    for part in ("n", "p", "c"):
        assert typical[f"t_settled_{part}_s"] * 1e9 == pytest.approx(
            settled[part] * 1e9, abs=SETTLE_TOLERANCE_NS), part
    later = max(settled.values())
    assert typical["t_settle_ns"] == pytest.approx(
        (later - enable_s(probe[1])) * 1e9, abs=SETTLE_TOLERANCE_NS)


def slowed_bench(bench_text, node):
    """The bench with 5 pF more on one bias node."""
    slowed, count = re.subn(r"^\.control$", f"cslow  {node}  0  5p\n.control", bench_text,
                            flags=re.MULTILINE)
    assert count == 1
    return slowed


def lagged_bench(bench_text):
    """The bench with the N test unit's gate behind 30 kOhm and 1 pF."""
    lagged, count = re.subn(r"^(xtn\s+tn\s+)nbias1\b", r"\1ntg", bench_text, flags=re.MULTILINE)
    assert count == 1
    lagged, count = re.subn(r"^\.control$", "rlag  nbias1  ntg  30k\nclag  ntg  0  1p\n.control",
                            lagged, flags=re.MULTILINE)
    assert count == 1
    return lagged


# CNTR settles last at tt; 5 pF on PBIAS1 makes the P unit settle last and a
# lag in the N test unit's gate the N unit, so each of the three is once the
# latest
@pytest.fixture(scope="module")
def p_slowed():
    text = study.deck(CELL_TEXT, slowed_bench(BENCH_TEXT, "pbias1"), "tt", 25)
    return spice.run(text, RUNS / "p_slowed", BENCH_FIGURES)


@pytest.fixture(scope="module")
def n_lagged():
    text = study.deck(CELL_TEXT, lagged_bench(BENCH_TEXT), "tt", 25)
    return spice.run(text, RUNS / "n_lagged", BENCH_FIGURES)


# The two units settle in the order of the tt run and the reverse in the
# swapped bench, and the figure never reads less than the later unit
def test_settle_takes_the_later_unit_in_both_orders(typical, swapped, probe):
    start_ns = enable_s(probe[1]) * 1e9
    assert typical["t_settled_p_s"] > typical["t_settled_n_s"]
    assert swapped["t_settled_n_s"] > swapped["t_settled_p_s"]
    for run, later in ((typical, "t_settled_p_s"), (swapped, "t_settled_n_s")):
        latest = max(run[later], run["t_settled_c_s"])
        assert run["t_settle_ns"] == pytest.approx(latest * 1e9 - start_ns, abs=SETTLE_TOLERANCE_NS)
        assert run["t_settle_ns"] >= run[later] * 1e9 - start_ns - SETTLE_TOLERANCE_NS


def test_settle_takes_the_latest_part_in_every_order(typical, n_lagged, p_slowed, probe):
    start_ns = enable_s(probe[1]) * 1e9
    parts    = ("t_settled_n_s", "t_settled_p_s", "t_settled_c_s")
    latest   = {}
    for name, run in (("typical", typical), ("n_lagged", n_lagged), ("p_slowed", p_slowed)):
        latest[name] = max(parts, key=lambda part: run[part])
        assert run["t_settle_ns"] == pytest.approx(
            run[latest[name]] * 1e9 - start_ns, abs=SETTLE_TOLERANCE_NS), name
    assert latest == {"typical": "t_settled_c_s", "n_lagged": "t_settled_n_s",
                      "p_slowed": "t_settled_p_s"}


#------------------------------------------------------------------------------
# Bench output
#------------------------------------------------------------------------------

def printed(figures):
    return "\n".join(f"{name} = {value!r}" for name, value in figures.items())


def test_complete_output_reads(typical):
    assert study.bench_figures(printed(typical)) == typical


def test_garbled_figure_fails(typical):
    text = printed(typical).replace(
        f"t_settle_ns = {typical['t_settle_ns']!r}", "t_settle_ns = unsettled")
    assert "t_settle_ns = unsettled" in text
    with pytest.raises(FigureError):
        study.bench_figures(text)


def test_missing_figure_fails(typical):
    figures = dict(typical)
    del figures["idd_off_ua"]
    with pytest.raises(FigureError):
        study.bench_figures(printed(figures))


def test_run_without_a_figure_fails():
    bench = BENCH_TEXT.replace("print idd_on_ua\n", "")
    assert bench != BENCH_TEXT
    with pytest.raises(SimulationError, match="idd_on_ua"):
        spice.run(study.deck(CELL_TEXT, bench, "tt", 25), RUNS / "no_figure",
                  study.FIGURES)


#------------------------------------------------------------------------------
# Bench against the cell
#------------------------------------------------------------------------------

def size(parameters):
    return {key: parameters.get(key, "1") for key in ("w", "l", "ng")}


def test_test_units_equal_reference_units():
    cell, bench = study.instances(CELL_TEXT), study.instances(BENCH_TEXT)
    for unit, reference in (("XTN", "XBN1"), ("XTP", "XBP1")):
        assert bench[unit][1] == cell[reference][1]
        assert size(bench[unit][2]) == size(cell[reference][2])
        assert bench[unit][2].get("m", "1") == "1"


def test_replicas_equal_string_resistors():
    string = study.read_string(CELL_TEXT)
    bench  = study.instances(BENCH_TEXT)
    for replica, name in (("XRR1", "XR1"), ("XRR2", "XR2")):
        nodes, model, parameters = bench[replica]
        found = Resistor(model, study.microns(parameters["w"]),
                         study.microns(parameters["l"]))
        assert found == string[name]


def test_bench_without_replica_fails():
    bench = BENCH_TEXT.replace("xrr2", "* xrr2")
    with pytest.raises(StudyError):
        study.variant(CELL_TEXT, bench, "rhigh")


def test_rhigh_variant_keeps_resistance():
    cell, bench, string = study.variant(CELL_TEXT, BENCH_TEXT, "rhigh")
    original = study.read_string(CELL_TEXT)
    assert study.read_string(cell) == string
    sheets = {material: study.sheet_resistance(material) for material in study.MATERIALS}
    for name in string:
        old = study.resistance(original[name], sheets[original[name].material])
        new = study.resistance(string[name], sheets["rhigh"])
        assert new == pytest.approx(old, rel=0.005)
    assert "rppd" not in bench


#------------------------------------------------------------------------------
# Netlist and kit reading
#------------------------------------------------------------------------------

def test_missing_resistor_fails():
    with pytest.raises(StudyError):
        study.read_string(CELL_TEXT.replace("XR3 ", "* XR3 "))


def test_garbled_length_fails():
    with pytest.raises(StudyError):
        study.read_string(CELL_TEXT.replace("l=20u", "l=twenty", 1))


def test_unequal_outer_resistors_fail():
    with pytest.raises(StudyError):
        study.read_string(CELL_TEXT.replace("l=20u", "l=21u", 1))


def test_length_units():
    assert study.microns("31.36u") == pytest.approx(31.36)
    assert study.microns("2e-05") == pytest.approx(20.0)
    with pytest.raises(StudyError):
        study.microns("20um")


def test_kit_values():
    assert study.sheet_resistance("rppd") > 0
    assert study.capacitor_factor("cap_wcs") == pytest.approx(1.1)
    assert study.capacitor_factor("cap_bcs") == pytest.approx(0.9)


def test_missing_kit_section_fails():
    with pytest.raises(StudyError):
        study.sheet_resistance("rppd", "res_nosuch")


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(StudyError):
        study.kit_parameter(tmp_path / "cornerRES.lib", "res_typ", "rsh_rppd")


def test_garbled_kit_value_fails(tmp_path):
    path = tmp_path / "cornerRES.lib"
    path.write_text(".LIB res_typ\n  .param rsh_rppd = lots\n.ENDL res_typ\n")
    with pytest.raises(StudyError):
        study.kit_parameter(path, "res_typ", "rsh_rppd")


#------------------------------------------------------------------------------
# Edge times, worst cases and the choice
#------------------------------------------------------------------------------

def row(material, edge_ns, case=Case("tt", 25), off=1e-6):
    vdd     = 3.3
    iunit   = study.SWING * vdd * 1.0 * study.ALLOWANCE / edge_ns * 1e3
    figures = {"iunit_n_ua": iunit, "iunit_p_ua": iunit, "idd_off_ua": off,
               "pbias1_v": 2.4, "nbias1_v": 0.9, "cntr_v": 1.65}
    return Row(material, case, vdd, figures, 1.0)


def test_design_point_edge():
    assert study.edge_ns(3.3, 1.0, 19.36) == pytest.approx(150.0, rel=1e-3)


def test_zero_current_fails():
    with pytest.raises(StudyError):
        study.edge_ns(3.3, 1.0, 0.0)


def test_slow_edge_uses_smaller_unit_current_in_both_orders():
    for first, second in ((18.0, 20.0), (20.0, 18.0)):
        figures = {"iunit_n_ua": first, "iunit_p_ua": second}
        case = Row("rppd", Case("tt", 25), 3.3, figures, 1.0)
        assert case.slow_ns == pytest.approx(study.edge_ns(3.3, 1.0, 18.0))
        assert case.fast_ns == pytest.approx(study.edge_ns(3.3, 1.0, 20.0))


@pytest.mark.parametrize("edges, passes", [
    ((299.99, 100.0), True),
    ((300.01, 100.0), False),
    ((200.0, 75.01), True),
    ((200.0, 74.99), False),
])
def test_edge_limits(edges, passes):
    rows = [row("rppd", edge) for edge in edges]
    assert study.judge("rppd", rows).passes is passes


def test_worst_cases_in_both_orders():
    slow, fast = row("rppd", 250.0, Case("ss", -40)), row("rppd", 90.0, Case("ff", 125))
    for rows in ([slow, fast], [fast, slow]):
        verdict = study.judge("rppd", rows)
        assert verdict.slowest is slow
        assert verdict.fastest is fast


def test_larger_margin_chosen_in_both_orders():
    wide   = study.judge("rppd", [row("rppd", 220.0), row("rppd", 105.0)])
    narrow = study.judge("rhigh", [row("rhigh", 280.0), row("rhigh", 78.0)])
    assert study.choose([wide, narrow]) is wide
    assert study.choose([narrow, wide]) is wide


def test_failing_material_not_chosen():
    failing = study.judge("rppd", [row("rppd", 150.0), row("rppd", 60.0)])
    passing = study.judge("rhigh", [row("rhigh", 280.0), row("rhigh", 78.0)])
    assert study.choose([failing, passing]) is passing
    assert study.choose([passing, failing]) is passing
    assert study.choose([failing]) is None


def test_judge_without_runs_fails():
    with pytest.raises(StudyError):
        study.judge("rhigh", [row("rppd", 150.0)])
