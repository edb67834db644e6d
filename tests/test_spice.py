#==============================================================================
# test_spice.py          ngspice driver and figure reader
#==============================================================================

import pytest

from omslope import spice
from omslope.spice import FigureError, SimulationError, read_figures

#------------------------------------------------------------------------------
# Output forms
#------------------------------------------------------------------------------

MEASURES = """
  Measurements for Transient Analysis

tr_ns               =  1.234000e-07 targ=  2.000000e-07 trig=  7.660000e-08
vmax                =  3.301420e+00 at=  1.015000e-08
iavg                = -1.159089e-03 from=  0.000000e+00 to=  5.005000e-08
vat                 =  5.510088e-01
"""

PRINTS = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1
v(out) = 1.650000e+00
i(vdd) = -3.300000e-04
"""

ECHOES = """
ech = 1.5
count = 12
"""

REPORT = """
Total analysis time (seconds) = 0.0773369
Maximum ngspice program size =   21.227 MB.
Stack = 0 bytes.
"""


def test_measure_lines():
    figures = read_figures(MEASURES)
    assert figures == {"tr_ns": 1.234e-07, "vmax": 3.30142,
                       "iavg": -1.159089e-03, "vat": 0.5510088}


def test_print_lines():
    assert read_figures(PRINTS) == {"v(out)": 1.65, "i(vdd)": -3.3e-04}


def test_echo_lines():
    assert read_figures(ECHOES) == {"ech": 1.5, "count": 12.0}


def test_report_lines_are_not_figures():
    assert read_figures(REPORT + ECHOES) == {"ech": 1.5, "count": 12.0}


def test_expected_present():
    figures = read_figures(MEASURES, expected=["tr_ns", "vat"])
    assert figures["vat"] == 0.5510088


#------------------------------------------------------------------------------
# Bad figures
#------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "tr_ns = abc",
    "tr_ns = failed",
    "tr_ns = 1.2u",
    "tr_ns = nan",
    "tr_ns = ",
    "tr_ns = 1.0 2.0",
    "tr_ns = 1.234e-07 targ= abc trig= 7.66e-08",
    "vmax = 3.3 at=",
])
def test_garbled_value(line):
    with pytest.raises(FigureError):
        read_figures("x = 1.0\n" + line + "\n")


def test_missing_expected():
    with pytest.raises(FigureError, match="tf_ns"):
        read_figures(MEASURES, expected=["tr_ns", "tf_ns"])


@pytest.mark.parametrize("first, second", [("1.0", "2.0"), ("2.0", "1.0")])
def test_duplicate_unequal(first, second):
    with pytest.raises(FigureError, match="twice"):
        read_figures(f"x = {first}\ny = 0\nx = {second}\n")


def test_duplicate_equal():
    assert read_figures("x = 1.5\nx = 1.500000e+00\n") == {"x": 1.5}


#------------------------------------------------------------------------------
# Log judgement
#------------------------------------------------------------------------------

def judge(tmp_path, text, returncode=0, expected=None):
    log    = tmp_path / "run.log"
    screen = tmp_path / "ngspice.out"
    log.write_text(text)
    screen.write_text("Batch mode\n")
    return spice.check(returncode, log, screen, expected)


def test_log_clean(tmp_path):
    assert judge(tmp_path, MEASURES)["vmax"] == 3.30142


@pytest.mark.parametrize("line", [
    "Error: measure  tf_ns  trig :  out of interval",
    " .meas tran tf_ns trig v(in) val=1.65 rise=1 targ v(out) val=1.65 fall=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22",
    "Warning: singular matrix:  check node c",
    "Error: could not find a valid modelname",
    "Error: unknown subckt: xm1 a a 0 0 sg13_hv_nmosx w=1u l=1u",
    "Warning: 'r1 a 0' is not a valid resistor instance line, ignored!",
    "Warning from checkvalid: vector zz is not available or has zero length.",
])
def test_log_error_line(tmp_path, line):
    with pytest.raises(SimulationError) as failure:
        judge(tmp_path, MEASURES + line + "\n")
    assert str(tmp_path / "run.log") in str(failure.value)


def test_log_exit_status(tmp_path):
    with pytest.raises(SimulationError, match="status 1"):
        judge(tmp_path, MEASURES, returncode=1)


def test_log_no_figures(tmp_path):
    with pytest.raises(SimulationError, match="no figures"):
        judge(tmp_path, REPORT)


def test_log_garbled_figure(tmp_path):
    with pytest.raises(SimulationError, match="not a number"):
        judge(tmp_path, MEASURES + "tf_ns = abc\n")


def test_log_missing_expected(tmp_path):
    with pytest.raises(SimulationError, match="tf_ns"):
        judge(tmp_path, MEASURES, expected=["tf_ns"])


def test_log_missing(tmp_path):
    with pytest.raises(SimulationError, match="no log"):
        spice.check(0, tmp_path / "run.log", tmp_path / "ngspice.out", None)


#------------------------------------------------------------------------------
# Log judgement of a run without figures
#------------------------------------------------------------------------------

def judge_log(tmp_path, text, screen="Batch mode\n", returncode=0):
    (tmp_path / "run.log").write_text(text)
    (tmp_path / "ngspice.out").write_text(screen)
    return spice.checked_log(returncode, tmp_path / "run.log", tmp_path / "ngspice.out")


def test_checked_log_needs_no_figures(tmp_path):
    assert judge_log(tmp_path, REPORT) == REPORT


@pytest.mark.parametrize("where", ["log", "screen"])
def test_checked_log_error_line(tmp_path, where):
    line = "Error: no such vector v(dq)\n"
    with pytest.raises(SimulationError, match="no such vector"):
        if where == "log":
            judge_log(tmp_path, REPORT + line)
        else:
            judge_log(tmp_path, REPORT, screen=line)


def test_checked_log_exit_status(tmp_path):
    with pytest.raises(SimulationError, match="status 1"):
        judge_log(tmp_path, REPORT, returncode=1)


def test_checked_log_missing(tmp_path):
    with pytest.raises(SimulationError, match="no log"):
        spice.checked_log(0, tmp_path / "run.log", tmp_path / "ngspice.out")


#------------------------------------------------------------------------------
# Headers
#------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, sections, temp, vdd", [
    ("tt", ("mos_tt", "res_typ", "cap_typ"), "25", "3.3"),
    ("ss", ("mos_ss", "res_wcs", "cap_wcs"), "125", "3"),
    ("ff", ("mos_ff", "res_bcs", "cap_bcs"), "125", "3.6"),
])
def test_header(corner, sections, temp, vdd, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    models = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    assert spice.header(corner).splitlines() == [
        f'.lib "{models}/cornerMOShv.lib" {sections[0]}',
        f'.lib "{models}/cornerRES.lib" {sections[1]}',
        f'.lib "{models}/cornerCAP.lib" {sections[2]}',
        f".temp {temp}",
        f".param vdd={vdd}",
    ]


def test_header_overrides():
    lines = spice.header("ss", temp=-40, vdd=3.15).splitlines()
    assert lines[-2:] == [".temp -40", ".param vdd=3.15"]


def test_header_unknown_corner():
    with pytest.raises(ValueError, match="nokit"):
        spice.header("nokit")


@pytest.mark.parametrize("temp, vdd", [(float("nan"), None), (None, "3.3")])
def test_header_garbled_value(temp, vdd):
    with pytest.raises(ValueError):
        spice.header("tt", temp=temp, vdd=vdd)


#------------------------------------------------------------------------------
# Real run
#------------------------------------------------------------------------------

TITLE = "* divider.sp           resistor divider check\n"

DIVIDER = """vin   in   0    {vdd}
r1    in   mid  3k
r2    mid  0    1k
.op
.control
run
print v(mid)
quit
.endc
.end
"""


def divider(vdd=None):
    return TITLE + spice.header("tt", vdd=vdd) + DIVIDER


def test_run_divider(tmp_path, ledger):
    folder  = tmp_path / "divider"
    figures = spice.run(divider(), folder, expected=["v(mid)"])

    assert figures["v(mid)"] == pytest.approx(3.3 / 4, rel=1e-6)
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert "$PDK" not in (folder / ".spiceinit").read_text()

    fields = ledger.read_text().strip().split("\t")
    assert fields[0].endswith("divider") and fields[2] == "ok"


def test_run_many_order(tmp_path, ledger):
    jobs    = [(divider(vdd), tmp_path / f"divider_{index}")
               for index, vdd in enumerate((4.0, 2.0, 3.0))]
    figures = spice.run_many(jobs, workers=2)
    assert [result["v(mid)"] for result in figures] == pytest.approx([1.0, 0.5, 0.75])
    assert len(ledger.read_text().splitlines()) == 3


def test_run_without_ngspice(tmp_path, monkeypatch, ledger):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="ngspice not found"):
        spice.run(divider(), tmp_path / "divider")
    assert not ledger.exists()


#------------------------------------------------------------------------------
# Pool and ledger
#------------------------------------------------------------------------------

def test_run_many_first_failure(tmp_path):
    # a file where a run folder should be fails before ngspice starts
    first  = tmp_path / "first"
    second = tmp_path / "second"
    first.write_text("")
    second.write_text("")
    with pytest.raises(FileExistsError, match="first"):
        spice.run_many([(DIVIDER, first), (DIVIDER, second)], workers=2)
    with pytest.raises(FileExistsError, match="second"):
        spice.run_many([(DIVIDER, second), (DIVIDER, first)], workers=2)


def test_run_many_empty():
    assert spice.run_many([]) == []


def test_free_cores(monkeypatch):
    monkeypatch.setenv("OMS_JOBS", "1")
    assert spice.free_cores() == 1
    monkeypatch.delenv("OMS_JOBS")
    assert 1 <= spice.free_cores() <= len(spice.os.sched_getaffinity(0))


# a set OMS_JOBS is the pool whatever the load, up to the allowed cores
@pytest.mark.parametrize("jobs, pool", [(2, 2), (3, 3), (4, 3)])
def test_jobs_set_ignore_the_load(monkeypatch, jobs, pool):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1, 2})
    monkeypatch.setattr(spice.os, "getloadavg", lambda: (2.5, 2.5, 2.5))
    monkeypatch.setenv("OMS_JOBS", str(jobs))
    assert spice.free_cores() == pool


@pytest.mark.parametrize("load, pool", [(0.9, 2), (1.1, 1), (2.9, 1), (3.5, 1)])
def test_unset_jobs_follow_the_load(monkeypatch, load, pool):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1, 2})
    monkeypatch.setattr(spice.os, "getloadavg", lambda: (load, load, load))
    monkeypatch.delenv("OMS_JOBS", raising=False)
    assert spice.free_cores() == pool


@pytest.mark.parametrize("value", ["0", "two", "-3"])
def test_jobs_garbled(monkeypatch, value):
    monkeypatch.setenv("OMS_JOBS", value)
    with pytest.raises(ValueError, match="OMS_JOBS"):
        spice.free_cores()


def test_ledger_summary(ledger, capsys):
    ledger.write_text("build/runs/a\t1.200\tok\nbuild/runs/b\t2.000\tfailed\n")
    assert spice.main(["--ledger"]) == 0
    out = capsys.readouterr().out
    assert "ngspice_runs = 2\n" in out
    assert "ngspice_seconds = 3.2\n" in out
    assert "ngspice_failed = 1\n" in out
    assert "cores = " in out


def test_ledger_names_itself_and_its_folders(ledger, capsys):
    ledger.write_text("build/runs/liberty/oms_bias_BIAS_EN_N_tt\t0.400\tok\n"
                      "build/runs/bias/study/poly_tt\t1.000\tfailed\n"
                      "build/runs/liberty/oms_bias_BIAS_EN_N_ss\t0.500\tok\n")
    assert spice.main(["--ledger"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"ngspice runs recorded in {ledger}, by folder"
    assert lines[1].split() == ["build/runs/bias/study", "runs", "1", "seconds", "1.0", "failed", "1"]
    assert lines[2].split() == ["build/runs/liberty", "runs", "2", "seconds", "0.9", "failed", "0"]
    assert "ngspice_runs = 3" in lines


# record() writes the ledger's first line as it creates it, so an empty ledger
# is no record of zero runs
@pytest.mark.parametrize("text, message", [(None, "does not exist"), ("", "is empty")])
def test_ledger_missing_or_empty_fails(ledger, capsys, text, message):
    if text is None:
        assert not ledger.exists()
    else:
        ledger.write_text(text)
    assert spice.main(["--ledger"]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "ngspice_runs" not in captured.out


def test_ledger_of_one_run_passes(ledger, capsys):
    ledger.write_text("build/runs/a\t0.000\tok\n")
    assert spice.main(["--ledger"]) == 0
    assert "ngspice_runs = 1\n" in capsys.readouterr().out


@pytest.mark.parametrize("line", ["build/runs/a\tabc\tok", "build/runs/a\t1.0", "\t1.0\tok",
                                  "", "build/runs/a\t-0.001\tok", "build/runs/a\tinf\tok"])
def test_ledger_garbled(ledger, capsys, line):
    ledger.write_text(line + "\n")
    assert spice.main(["--ledger"]) == 1
    assert "garbled" in capsys.readouterr().err


def test_ledger_of_a_real_run(tmp_path, ledger, capsys):
    spice.run(divider(), tmp_path / "divider", expected=["v(mid)"])
    assert spice.main(["--ledger"]) == 0
    out = capsys.readouterr().out
    assert f"  {tmp_path}  runs     1  " in out
    assert "ngspice_runs = 1\n" in out


#------------------------------------------------------------------------------
# Corner table
#------------------------------------------------------------------------------

def test_corner_fields():
    corner = spice.CORNERS["ss"]
    assert (corner.vdd, corner["vdd"], corner.temp, corner["res"]) == (3.0, 3.0, 125.0, "res_wcs")
    with pytest.raises(KeyError):
        corner["volts"]


#------------------------------------------------------------------------------
# Singular matrix and its recovery
#------------------------------------------------------------------------------

def test_singular_matrix_stepped_through_is_no_error():
    log = ("Doing analysis at TEMP = 25.000000\n"
           "Warning: singular matrix:  check node a\n"
           "Note: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\n")
    assert spice.error_lines(log) == []


def test_singular_matrix_without_recovery_is_an_error():
    log = ("Doing analysis at TEMP = 25.000000\n"
           "Warning: singular matrix:  check node a\n"
           "Note: Starting dynamic gmin stepping\n")
    assert spice.error_lines(log) == ["Warning: singular matrix:  check node a"]


def test_recovery_of_a_later_analysis_does_not_excuse_an_earlier_one():
    log = ("Doing analysis at TEMP = 25.000000\n"
           "Warning: singular matrix:  check node a\n"
           "Doing analysis at TEMP = 25.000000\n"
           "Warning: singular matrix:  check node b\n"
           "Note: Dynamic gmin stepping completed\n")
    assert spice.error_lines(log) == ["Warning: singular matrix:  check node a"]


def test_failed_gmin_stepping_rescued_by_source_stepping_is_no_error():
    log = ("Doing analysis at TEMP = 25.000000\n"
           "Warning: singular matrix:  check node a\n"
           "Warning: Dynamic gmin stepping failed\n"
           "Warning: True gmin stepping failed\n"
           "Note: Starting source stepping\n"
           "Note: Source stepping completed\n")
    assert spice.error_lines(log) == []


def test_failed_gmin_stepping_without_rescue_is_an_error():
    log = ("Doing analysis at TEMP = 25.000000\n"
           "Warning: Dynamic gmin stepping failed\n"
           "Note: Starting source stepping\n"
           "Warning: source stepping failed\n")
    assert len(spice.error_lines(log)) == 2
