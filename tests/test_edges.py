#==============================================================================
# test_edges.py          edge figures from synthetic waveforms
#==============================================================================

import pytest

import waves
from omslope import edges


def measure(tmp_path, **shape):
    path = waves.write(tmp_path / edges.DATA_FILE, waves.transmitter(**shape))
    return edges.figures(edges.read_wave(path))


#------------------------------------------------------------------------------
# Known ramps
#------------------------------------------------------------------------------

def test_ramp_times(tmp_path):
    values = measure(tmp_path, dp_rise=(40e-9, 200e-9), dm_fall=(40e-9, 250e-9),
                     dp_fall=(30e-9, 150e-9), dm_rise=(20e-9, 100e-9))
    assert values["tr_dp_ns"] == pytest.approx(160, abs=0.5)
    assert values["tf_dm_ns"] == pytest.approx(200, abs=0.5)
    assert values["tf_dp_ns"] == pytest.approx(120, abs=0.5)
    assert values["tr_dm_ns"] == pytest.approx(80, abs=0.5)
    assert values["trf_dp"] == pytest.approx(160 / 120, rel=0.01)
    assert values["trf_dm"] == pytest.approx(80 / 200, rel=0.01)
    assert values["dead_dp_rise_ns"] == pytest.approx(40 + 20, abs=0.5)
    assert values["dead_dm_fall_ns"] == pytest.approx(40 + 25, abs=0.5)


def test_levels_follow_each_line(tmp_path):
    values = measure(tmp_path, dp=(3.2, 0.05), dm=(3.1, 0.25))
    assert values["dp_high_v"] == pytest.approx(3.2, abs=1e-6)
    assert values["dp_low_v"] == pytest.approx(0.05, abs=1e-6)
    assert values["dm_high_v"] == pytest.approx(3.1, abs=1e-6)
    assert values["dm_low_v"] == pytest.approx(0.25, abs=1e-6)
    # 10-90% of each line's own swing, not of the supply
    assert values["tf_dm_ns"] == pytest.approx(160, abs=0.5)


def test_crossover_of_symmetric_edges(tmp_path):
    values = measure(tmp_path, dm=(3.3, 0.0))
    # equal, opposite ramps cross at mid-swing, 100 ns into the ramp
    assert values["vcross_jk_v"] == pytest.approx(1.65, abs=0.01)
    assert values["vcross_kj_v"] == pytest.approx(1.65, abs=0.01)
    assert values["delay_jk_ns"] == pytest.approx(140, abs=0.5)
    assert values["skew_ns"] == pytest.approx(0, abs=0.5)


def test_crossover_moves_with_a_late_line(tmp_path):
    values = measure(tmp_path, dm=(3.3, 0.0), dm_fall=(80e-9, 200e-9))
    # D+ rises from 40 ns, D- falls from 80 ns: they cross 120 ns in, at 1.98 V
    assert values["vcross_jk_v"] == pytest.approx(1.98, abs=0.01)
    assert values["delay_jk_ns"] == pytest.approx(160, abs=0.5)


@pytest.mark.parametrize("late", ["jk", "kj"])
def test_skew_is_absolute_in_both_orders(tmp_path, late):
    slow, fast = (60e-9, 200e-9), (40e-9, 200e-9)
    shape = {"dm": (3.3, 0.0)}
    if late == "jk":
        shape.update(dp_rise=slow, dm_fall=slow, dp_fall=fast, dm_rise=fast)
    else:
        shape.update(dp_rise=fast, dm_fall=fast, dp_fall=slow, dm_rise=slow)
    values = measure(tmp_path, **shape)
    assert values["skew_ns"] == pytest.approx(20, abs=0.5)


#------------------------------------------------------------------------------
# Limits of the window
#------------------------------------------------------------------------------

def test_edge_settled_just_before_the_window(tmp_path):
    # D+ reaches its high level 21 ns before K to J, so the 20 ns window is flat
    values = measure(tmp_path, dp_rise=(40e-9, 639e-9))
    assert values["tr_dp_ns"] == pytest.approx(0.8 * 639, abs=0.5)


# The window's spread limit is 1% of the line's range. D+ ramps from 40 ns
# after J to K for 640 ns plus the part that lies inside the 20 ns window,
# so that part over the whole ramp is the spread.
@pytest.mark.parametrize("inside_ns, settled", [(6.3, True), (6.7, False)])
def test_edge_settle_spread_just_either_side_of_one_percent(tmp_path, inside_ns, settled):
    duration = (640 + inside_ns) * 1e-9
    assert (inside_ns * 1e-9 / duration < edges.SETTLED) is settled
    if settled:
        # the window's mean lies below 3.3 V by the ramp's part inside it
        deficit = 0.5 * inside_ns * (inside_ns * 1e-9 / duration * 3.3) / 20
        values = measure(tmp_path, dp_rise=(40e-9, duration))
        assert values["tr_dp_ns"] == pytest.approx(0.8 * duration * 1e9 * (1 - deficit / 3.3), abs=0.2)
    else:
        with pytest.raises(edges.EdgeError, match="not settled"):
            measure(tmp_path, dp_rise=(40e-9, duration))


def test_edge_settling_inside_the_window_fails(tmp_path):
    # D+ still rises for the first 10 ns of the window, 1.6% of its swing
    with pytest.raises(edges.EdgeError):
        measure(tmp_path, dp_rise=(40e-9, 650e-9))


def test_edge_completing_past_the_bit_fails(tmp_path):
    with pytest.raises(edges.EdgeError):
        measure(tmp_path, dp_rise=(40e-9, 735e-9))


def test_edge_that_never_starts_fails(tmp_path):
    with pytest.raises(edges.EdgeError):
        measure(tmp_path, dp_rise=(800e-9, 100e-9))


def test_lines_that_never_cross_fail(tmp_path):
    with pytest.raises(edges.EdgeError):
        measure(tmp_path, dp=(3.3, 2.0), dm=(1.5, 0.0))


#------------------------------------------------------------------------------
# Glitches
#------------------------------------------------------------------------------

def glitched(rows, start, width, level):
    """D+ held at level for width from start, as a glitch before its rise."""
    return [(t, level if start <= t < start + width else p, m, d) for t, p, m, d in rows]


def test_glitch_before_a_rise_does_not_start_the_edge(tmp_path):
    # D+ rises from 540 ns for 200 ns (160 ns from 10% to 90%); a 20 ns glitch
    # to 0.5 V at 510 ns crosses its 10% level (0.33 V) first
    rows = glitched(waves.transmitter(), 510e-9, 20e-9, 0.5)
    path = waves.write(tmp_path / edges.DATA_FILE, rows)
    values = edges.figures(edges.read_wave(path))
    assert values["tr_dp_ns"] == pytest.approx(160, abs=0.5)
    assert values["dead_dp_rise_ns"] == pytest.approx(40 + 20, abs=0.5)


def test_glitch_above_the_last_level_is_an_early_edge(tmp_path):
    # a glitch through 90% completes the edge early, so the edge is measured
    # to it and comes out short; the rows of tr/tf and the edge times judge it
    rows = glitched(waves.transmitter(), 510e-9, 20e-9, 3.2)
    path = waves.write(tmp_path / edges.DATA_FILE, rows)
    values = edges.figures(edges.read_wave(path))
    assert values["tr_dp_ns"] < 20


#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(edges.EdgeError):
        edges.read_wave(tmp_path / "none.dat")


def test_wrong_columns_fail(tmp_path):
    path = waves.write(tmp_path / "a.dat", waves.transmitter(), header="time v(dp) v(dm) v(x)")
    with pytest.raises(edges.EdgeError):
        edges.read_wave(path)


def test_garbled_value_fails(tmp_path):
    path = waves.write(tmp_path / "a.dat", waves.transmitter())
    lines = path.read_text().splitlines()
    lines[10] = "1e-9 3.3 abc 3.3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(edges.EdgeError):
        edges.read_wave(path)


def test_nan_fails(tmp_path):
    path = waves.write(tmp_path / "a.dat", waves.transmitter())
    lines = path.read_text().splitlines()
    lines[10] = "4.5e-9 nan 0.2 3.3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(edges.EdgeError):
        edges.read_wave(path)


def test_two_data_edges_of_one_kind_fail(tmp_path):
    rows = waves.transmitter()
    rows = [(t, p, m, 3.3 if 300e-9 <= t < 320e-9 else d) for t, p, m, d in rows]
    path = waves.write(tmp_path / edges.DATA_FILE, rows)
    with pytest.raises(edges.EdgeError):
        edges.figures(edges.read_wave(path))


def test_main_prints_figures_and_fails_on_missing_data(tmp_path, capsys):
    waves.write(tmp_path / edges.DATA_FILE, waves.transmitter())
    assert edges.main([str(tmp_path)]) == 0
    assert "tr_dp_ns = " in capsys.readouterr().out
    assert edges.main([str(tmp_path / "none")]) == 1
