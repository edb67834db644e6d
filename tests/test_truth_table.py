#==============================================================================
# test_truth_table.py    truth-table figures from synthetic runs
#==============================================================================

import os
import subprocess
from pathlib import Path

import pytest

import truth_rows
import waves
from omslope import edges, spice
from omslope import study_bias as study
from omslope import truth_table

REPOSITORY = Path(__file__).resolve().parent.parent
CELLS      = ("oms_bias.spice", "oms_predrv.spice", "oms_lsbuf_integrator.spice")
RUNS       = REPOSITORY / "build" / "runs" / "truth_table" / "pytest"


def measure(tmp_path, **shape):
    path = truth_rows.write(tmp_path / truth_table.DATA_FILE, truth_rows.rows(**shape))
    return truth_table.figures(truth_table.read_data(path))


#------------------------------------------------------------------------------
# Row figures
#------------------------------------------------------------------------------

def test_each_row_under_its_own_name(tmp_path):
    values = measure(tmp_path, levels={("se0", "dm"): 0.12},
                     currents={("zk_high", "dm"): -2e-6})
    assert values["vol_j_dp_v"] == pytest.approx(0.03)
    assert values["voh_j_dm_v"] == pytest.approx(3.29)
    assert values["voh_k_dp_v"] == pytest.approx(3.29)
    assert values["vol_k_dm_v"] == pytest.approx(0.03)
    assert values["vol_se0_dm_v"] == pytest.approx(0.12)
    assert values["ileak_zk_high_dm_ua"] == pytest.approx(2.0)
    assert values["ileak_zj_low_dp_ua"] == pytest.approx(1e-5)


#------------------------------------------------------------------------------
# Worst of several values
#------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_vol_is_the_highest_low_level(tmp_path, first, second):
    values = measure(tmp_path, levels={("j", "dp"): first, ("se0", "dm"): second})
    assert values["vol_v"] == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(3.1, 2.9), (2.9, 3.1)])
def test_voh_is_the_lowest_high_level(tmp_path, first, second):
    values = measure(tmp_path, levels={("j", "dm"): first, ("k", "dp"): second})
    assert values["voh_v"] == pytest.approx(2.9)


@pytest.mark.parametrize("first, second", [(3e-6, -7e-6), (-7e-6, 3e-6)])
def test_ileak_is_the_largest_absolute_current(tmp_path, first, second):
    values = measure(tmp_path, currents={("zj_low", "dp"): first, ("zk_high", "dm"): second})
    assert values["ileak_ua"] == pytest.approx(7.0)


@pytest.mark.parametrize("state, line", [("zj_low", "dm"), ("zj_high", "dp"),
                                         ("zk_low", "dp"), ("zk_high", "dm")])
def test_ileak_covers_both_entries_lines_and_levels(tmp_path, state, line):
    values = measure(tmp_path, currents={(state, line): 4e-6})
    assert values["ileak_ua"] == pytest.approx(4.0)


#------------------------------------------------------------------------------
# Just past each limit
#------------------------------------------------------------------------------

def test_vol_just_past_its_limit(tmp_path):
    values = measure(tmp_path, levels={("k", "dm"): 0.301})
    assert values["vol_v"] == pytest.approx(0.301)
    assert values["vol_v"] > 0.3


def test_voh_just_past_its_limit(tmp_path):
    values = measure(tmp_path, levels={("j", "dm"): 2.799})
    assert values["voh_v"] == pytest.approx(2.799)
    assert values["voh_v"] < 2.8


def test_ileak_just_past_its_limit(tmp_path):
    values = measure(tmp_path, currents={("zk_low", "dp"): -10.01e-6})
    assert values["ileak_ua"] == pytest.approx(10.01)
    assert values["ileak_ua"] > 10.0


#------------------------------------------------------------------------------
# Limits of the reader
#------------------------------------------------------------------------------

def time_index(data, ns):
    return next(i for i, row in enumerate(data) if abs(row[0] - ns * 1e-9) < 1e-15)


def figures_of(tmp_path, data):
    path = truth_rows.write(tmp_path / truth_table.DATA_FILE, data)
    return truth_table.figures(truth_table.read_data(path))


# one sample of D+ in J, inside the window that holds 950 to 1000 ns, is moved
@pytest.mark.parametrize("spread", [0.0099, -0.0099])
def test_spread_just_inside_settled_passes(tmp_path, spread):
    data = truth_rows.rows()
    data[time_index(data, 970)][1] += spread
    values = figures_of(tmp_path, data)
    assert values["vol_j_dp_v"] == pytest.approx(truth_rows.LOW + spread / 6)


@pytest.mark.parametrize("spread", [0.0101, -0.0101])
def test_spread_just_outside_settled_fails(tmp_path, spread):
    data = truth_rows.rows()
    data[time_index(data, 970)][1] += spread
    with pytest.raises(truth_table.TruthError, match="not settled"):
        figures_of(tmp_path, data)


def test_spread_just_outside_settled_fails_on_a_high_level(tmp_path):
    data = truth_rows.rows()
    data[time_index(data, 3170)][1] -= 0.0101
    with pytest.raises(truth_table.TruthError, match="dp in k: not settled"):
        figures_of(tmp_path, data)


# controls sit at 0.2 and 0.8 of v(vdd) = 3.3 V (0.66 and 2.64 V), and the
# force switch at 0.2 and 0.8 V; column numbers are those of truth_rows.HEADER
@pytest.mark.parametrize("state, column, value", [
    ("j",      5, 0.659),     # dat_p low
    ("k",      5, 2.641),     # dat_p high
    ("zj_low", 7, 2.641),     # oe_n high
    ("j",      8, 0.199),     # force switch open
    ("zj_low", 8, 0.801),     # force switch closed
    ("zk_low", 9, 0.659),     # forcing level low
])
def test_control_just_inside_its_threshold_passes(tmp_path, state, column, value):
    values = measure(tmp_path, overrides={(state, column): value})
    assert values["vol_v"] == pytest.approx(truth_rows.LOW)


@pytest.mark.parametrize("state, column, value", [
    ("j",      5, 0.661),
    ("k",      5, 2.639),
    ("zj_low", 7, 2.639),
    ("j",      8, 0.201),
    ("zj_low", 8, 0.799),
    ("zk_low", 9, 0.661),
])
def test_control_just_outside_its_threshold_fails(tmp_path, state, column, value):
    with pytest.raises(truth_table.TruthError, match="neither low nor high"):
        measure(tmp_path, overrides={(state, column): value})


# the J window, 950 to 1000 ns, keeps only the samples listed, and a sample
# at 949 ns lies outside it
@pytest.mark.parametrize("kept, passes", [((970, 1000), True), ((950, 1000), True),
                                          ((1000,), False), ((949, 1000), False)])
def test_window_sample_count(tmp_path, kept, passes):
    data     = truth_rows.rows()
    template = data[time_index(data, 1000)]
    data     = [row for row in data if not 945e-9 < row[0] < 1000.5e-9]
    for ns in kept:
        data.append([ns * 1e-9] + template[1:])
    data.sort(key=lambda row: row[0])
    assert truth_table.MIN_SAMPLES == 2
    if passes:
        assert figures_of(tmp_path, data)["vol_j_dp_v"] == pytest.approx(truth_rows.LOW)
    else:
        with pytest.raises(truth_table.TruthError, match="j: fewer than 2 samples"):
            figures_of(tmp_path, data)


#------------------------------------------------------------------------------
# Leakage against a hand calculation
#------------------------------------------------------------------------------

# 50 uA through the D+ sense source before the last 50 ns of zj_low, 1 mA in
# the driven J row and 3 uA inside the window: only the 3 uA is leakage
def test_ileak_against_hand_calculation(tmp_path):
    data = truth_rows.rows()
    data[time_index(data, 1600)][3] = -50e-6
    data[time_index(data, 500)][3]  = 1e-3
    data[time_index(data, 1680)][3] = -3e-6
    values = figures_of(tmp_path, data)
    assert values["ileak_zj_low_dp_ua"] == pytest.approx(3.0)
    assert values["ileak_ua"] == pytest.approx(3.0)


#------------------------------------------------------------------------------
# Bad runs
#------------------------------------------------------------------------------

def test_unsettled_level_fails(tmp_path):
    data = truth_rows.rows()
    for row in data:
        if 950e-9 <= row[0] <= 1000e-9:
            row[1] = 0.03 + (row[0] - 950e-9) * 1e6
    path = truth_rows.write(tmp_path / truth_table.DATA_FILE, data)
    with pytest.raises(truth_table.TruthError):
        truth_table.figures(truth_table.read_data(path))


def test_controls_off_schedule_fail(tmp_path):
    # OE_N still low in the high-impedance row from K
    with pytest.raises(truth_table.TruthError):
        measure(tmp_path, overrides={("zk_low", 7): 0.0})


def test_short_run_fails(tmp_path):
    with pytest.raises(truth_table.TruthError):
        measure(tmp_path, end_ns=4000.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(truth_table.TruthError):
        truth_table.read_data(tmp_path / "none.dat")


def test_empty_file_fails(tmp_path):
    path = tmp_path / truth_table.DATA_FILE
    path.write_text("")
    with pytest.raises(truth_table.TruthError):
        truth_table.read_data(path)


def test_wrong_columns_fail(tmp_path):
    header = truth_rows.HEADER.replace("i(vfdm)", "i(vx)")
    path = truth_rows.write(tmp_path / "a.dat", truth_rows.rows(), header=header)
    with pytest.raises(truth_table.TruthError):
        truth_table.read_data(path)


def test_garbled_value_fails(tmp_path):
    path = truth_rows.write(tmp_path / "a.dat", truth_rows.rows())
    lines = path.read_text().splitlines()
    words = lines[10].split()
    words[3] = "abc"
    lines[10] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(truth_table.TruthError):
        truth_table.read_data(path)


def test_short_line_fails(tmp_path):
    path = truth_rows.write(tmp_path / "a.dat", truth_rows.rows())
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(truth_table.TruthError):
        truth_table.read_data(path)


def test_backward_time_fails(tmp_path):
    data = truth_rows.rows()
    data[20][0] = data[10][0]
    path = truth_rows.write(tmp_path / "a.dat", data)
    with pytest.raises(truth_table.TruthError):
        truth_table.read_data(path)


def test_main_fails_without_data(tmp_path, capsys):
    assert truth_table.main([str(tmp_path)]) == 1
    assert "truth_table:" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    truth_rows.write(tmp_path / truth_table.DATA_FILE, truth_rows.rows())
    assert truth_table.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for name in ("vol_v", "voh_v", "ileak_ua"):
        assert f"{name} = " in out


#------------------------------------------------------------------------------
# Run folder of the post scripts
#------------------------------------------------------------------------------

def truth_table_data(folder):
    truth_rows.write(folder / truth_table.DATA_FILE, truth_rows.rows())


def edges_data(folder):
    waves.write(folder / edges.DATA_FILE, waves.transmitter())


POST_SCRIPTS = [
    pytest.param(truth_table.main, truth_table_data, "vol_v", id="truth_table"),
    pytest.param(edges.main, edges_data, "tr_dp_ns", id="edges"),
]


# a valid table left in the working folder must not be read as a run's
@pytest.mark.parametrize("main, data, figure", POST_SCRIPTS)
def test_stale_table_in_working_folder_fails(tmp_path, monkeypatch, capsys, main, data, figure):
    data(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    captured = capsys.readouterr()
    assert "no run folder given and SIGNOFF_DIR is not set" in captured.err
    assert figure not in captured.out


@pytest.mark.parametrize("main, data, figure", POST_SCRIPTS)
def test_empty_signoff_dir_fails(tmp_path, monkeypatch, capsys, main, data, figure):
    data(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("main, data, figure", POST_SCRIPTS)
def test_empty_folder_argument_fails(tmp_path, monkeypatch, capsys, main, data, figure):
    data(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([""]) == 1
    assert "argument is empty" in capsys.readouterr().err


@pytest.mark.parametrize("main, data, figure", POST_SCRIPTS)
def test_two_folder_arguments_fail(tmp_path, capsys, main, data, figure):
    data(tmp_path)
    assert main([str(tmp_path), str(tmp_path)]) == 1
    assert "one run folder expected" in capsys.readouterr().err


@pytest.mark.parametrize("main, data, figure", POST_SCRIPTS)
def test_signoff_dir_is_read(tmp_path, monkeypatch, capsys, main, data, figure):
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    data(run_folder)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert main([]) == 0
    assert f"{figure} = " in capsys.readouterr().out


# the argument wins over SIGNOFF_DIR, whose folder holds no table
@pytest.mark.parametrize("main, data, figure", POST_SCRIPTS)
def test_folder_argument_is_read(tmp_path, monkeypatch, capsys, main, data, figure):
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    data(run_folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([str(run_folder)]) == 0
    assert f"{figure} = " in capsys.readouterr().out


#------------------------------------------------------------------------------
# Deck on the schematics
#------------------------------------------------------------------------------

def test_deck_columns_and_schedule_match_the_reader():
    cells  = "".join((REPOSITORY / "cells" / name).read_text() for name in CELLS)
    bench  = (REPOSITORY / "bench" / "truth_table.sp").read_text()
    folder = RUNS / "tt_25"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / truth_table.DATA_FILE).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(study.deck(cells, bench, "tt", 25))
    (folder / ".spiceinit").write_text(spice.spiceinit_text())

    # the deck prints no figures of its own, so spice.run would refuse it
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=spice.KIT,
                       PDK_ROOT=str(spice.pdk_root()))
    with open(folder / "ngspice.out", "w") as screen:
        result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder,
                                env=environment, stdin=subprocess.DEVNULL,
                                stdout=screen, stderr=subprocess.STDOUT)
    spice.checked_log(result.returncode, folder / "run.log", folder / "ngspice.out")

    values = truth_table.figures(truth_table.read_data(folder / truth_table.DATA_FILE))
    assert len(values) == 17
    assert values["vol_v"] < 1.0 < values["voh_v"]

    # a pad current of exactly zero would mean the sense sources carry none
    rows = [values[f"ileak_{state}_{line}_ua"] for state in ("zj_low", "zj_high", "zk_low", "zk_high")
            for line in ("dp", "dm")]
    assert values["ileak_ua"] == max(rows)
    assert min(rows) > 0
