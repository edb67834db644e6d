#==============================================================================
# test_study_bias.py     BIAS study, largest off current
#==============================================================================

import itertools
from pathlib import Path

import pytest

from omslope import spice
from omslope import study_bias as study
from omslope.spice import SimulationError
from omslope.study_bias import Case, Row

REPOSITORY = Path(__file__).resolve().parent.parent
CELL_TEXT  = (REPOSITORY / "cells" / "oms_bias.spice").read_text(encoding="utf-8")
COLUMN     = "Largest off current (uA)"


#------------------------------------------------------------------------------
# Synthetic rows
#------------------------------------------------------------------------------

def row(material, case, off_ua, iunit_ua=19.0):
    figures = {name: 1.0 for name in study.FIGURES}
    figures.update(iunit_n_ua=iunit_ua, iunit_p_ua=iunit_ua, idd_off_ua=off_ua)
    return Row(material, case, 3.3, figures, 1.0)


def rppd_rows():
    return [row("rppd", Case("tt", 25),  8.4e-7),
            row("rppd", Case("ss", 125), 2.8e-4),
            row("rppd", Case("ff", 125), 1.4e-3),
            row("rppd", Case("ff", -40), 3.6e-6)]


#------------------------------------------------------------------------------
# Choice of the largest
#------------------------------------------------------------------------------

def test_largest_off_current_in_every_order():
    for rows in itertools.permutations(rppd_rows()):
        verdict = study.judge("rppd", list(rows))
        assert verdict.leakiest.case == Case("ff", 125)
        assert verdict.leakiest.figures["idd_off_ua"] == 1.4e-3


def test_largest_off_current_of_two_in_both_orders():
    small, large = row("rppd", Case("ss", -40), 1.6e-8), row("rppd", Case("ss", 125), 2.8e-4)
    for rows in ([small, large], [large, small]):
        assert study.judge("rppd", rows).leakiest is large


def test_other_material_off_current_ignored():
    other = row("rhigh", Case("ss", 125), 5e-3)
    for rows in ([other] + rppd_rows(), rppd_rows() + [other]):
        assert study.judge("rppd", rows).leakiest.figures["idd_off_ua"] == 1.4e-3
        assert study.judge("rhigh", rows).leakiest is other


#------------------------------------------------------------------------------
# Report column
#------------------------------------------------------------------------------

def report(rows):
    string   = study.read_string(CELL_TEXT)
    strings  = {material: study.string_for(material, string) for material in study.MATERIALS}
    verdicts = [study.judge(material, rows) for material in study.MATERIALS]
    return study.render(CELL_TEXT, rows, strings, verdicts, study.choose(verdicts), "rppd")


def choice_table(text):
    """Cells of the section 4 table, by material."""
    section = text.split("## 4.", 1)[1]
    lines   = [line for line in section.splitlines() if line.startswith("|")]
    header  = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table   = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        table[cells[0]] = dict(zip(header, cells))
    return table


def test_report_gives_largest_off_current_in_both_orders():
    rhigh = [row("rhigh", Case("tt", 25), 9e-7), row("rhigh", Case("ss", -40), 2e-2)]
    for rows in (rppd_rows() + rhigh, list(reversed(rppd_rows() + rhigh))):
        table = choice_table(report(rows))
        assert table["rppd"][COLUMN] == "0.0014 (ff 125 C)"
        assert table["rhigh"][COLUMN] == "0.02 (ss -40 C)"


#------------------------------------------------------------------------------
# Missing and garbled off current
#------------------------------------------------------------------------------

def run_log(tmp_path, off_line):
    lines = [f"{name} = 1.0" for name in study.FIGURES if name != "idd_off_ua"]
    if off_line is not None:
        lines.append(off_line)
    log, output = tmp_path / "run.log", tmp_path / "ngspice.out"
    log.write_text("\n".join(lines) + "\n")
    output.write_text("")
    return log, output


def test_run_with_off_current_reads(tmp_path):
    log, output = run_log(tmp_path, "idd_off_ua = 1.4e-03")
    assert spice.check(0, log, output, study.FIGURES)["idd_off_ua"] == 1.4e-3


def test_run_without_off_current_fails(tmp_path):
    log, output = run_log(tmp_path, None)
    with pytest.raises(SimulationError, match="idd_off_ua"):
        spice.check(0, log, output, study.FIGURES)


def test_run_with_garbled_off_current_fails(tmp_path):
    log, output = run_log(tmp_path, "idd_off_ua = nan")
    with pytest.raises(SimulationError, match="idd_off_ua"):
        spice.check(0, log, output, study.FIGURES)
