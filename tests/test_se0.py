#==============================================================================
# test_se0.py            edge figures into and out of SE0
#==============================================================================

import pytest

import waves
from omslope import edges, se0


def measure(tmp_path, **shape):
    path = waves.write(tmp_path / se0.DATA_FILE, waves.se0_sequence(**shape), header=waves.SE0_HEADER)
    return se0.figures(se0.read(path))


#------------------------------------------------------------------------------
# Known ramps
#------------------------------------------------------------------------------

def test_each_edge_takes_its_own_ramp(tmp_path):
    # transitions 1 (J to SE0), 3 (SE0 to J), 5 (K to SE0) and 7 (SE0 to K)
    values = measure(tmp_path, edges={1: (30e-9, 250e-9), 3: (10e-9, 100e-9),
                                      5: (50e-9, 300e-9), 7: (20e-9, 150e-9)})
    assert values["tf_dm_j_se0_ns"] == pytest.approx(200, abs=0.5)
    assert values["tr_dm_se0_j_ns"] == pytest.approx(80, abs=0.5)
    assert values["tf_dp_k_se0_ns"] == pytest.approx(240, abs=0.5)
    assert values["tr_dp_se0_k_ns"] == pytest.approx(120, abs=0.5)
    assert values["dead_dm_j_se0_ns"] == pytest.approx(30 + 25, abs=0.5)
    assert values["dead_dm_se0_j_ns"] == pytest.approx(10 + 10, abs=0.5)
    assert values["dead_dp_k_se0_ns"] == pytest.approx(50 + 30, abs=0.5)
    assert values["dead_dp_se0_k_ns"] == pytest.approx(20 + 15, abs=0.5)


def test_swing_is_that_of_the_line(tmp_path):
    # 10-90% of 0.2 to 3.0 V, not of the supply
    values = measure(tmp_path, high=3.0, low=0.2)
    assert values["tf_dm_j_se0_ns"] == pytest.approx(160, abs=0.5)


#------------------------------------------------------------------------------
# Limits of the window
#------------------------------------------------------------------------------

@pytest.mark.parametrize("inside_ns, settled", [(13.0, True), (13.5, False)])
def test_edge_into_se0_settled_just_either_side_of_one_percent(tmp_path, inside_ns, settled):
    # the K to SE0 fall ramps for 1313.3 ns plus the part that lies inside
    # the 20 ns window before SE0 to K; that part over the ramp, as a share
    # of the swing, is the spread
    duration = (2 * 666.667 - 20 + inside_ns) * 1e-9
    assert (inside_ns * 1e-9 / duration < edges.SETTLED) is settled
    shape = {"edges": {5: (0.0, duration)}, "step": 0.1e-9}
    if settled:
        assert measure(tmp_path, **shape)["tf_dp_k_se0_ns"] == pytest.approx(0.8 * duration * 1e9, rel=0.02)
    else:
        with pytest.raises(edges.EdgeError, match="not settled"):
            measure(tmp_path, **shape)


@pytest.mark.parametrize("skew_ns, grouped", [(4.5, True), (5.5, False)])
def test_data_changes_grouped_just_either_side_of_the_limit(tmp_path, skew_ns, grouped):
    # D- data behind D+ data: J to K passes through SE1 or SE0 for the skew
    shape = {"skew": skew_ns * 1e-9}
    if grouped:
        assert measure(tmp_path, **shape)["tr_dp_se0_k_ns"] == pytest.approx(160, abs=0.5)
    else:
        with pytest.raises(se0.Se0Error):
            measure(tmp_path, **shape)


#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

def test_states_out_of_order_fail(tmp_path):
    with pytest.raises(se0.Se0Error, match="are not"):
        measure(tmp_path, states=("J", "SE0", "SE0", "J", "K", "J", "SE0", "K"))


def test_a_missing_transition_fails(tmp_path):
    with pytest.raises(se0.Se0Error, match="are not"):
        measure(tmp_path, states=("J", "SE0", "SE0", "J", "K", "SE0", "SE0", "SE0"))


def test_data_that_never_changes_fails(tmp_path):
    with pytest.raises(se0.Se0Error):
        measure(tmp_path, states=("J",) * 8)


def test_edge_that_never_ends_fails(tmp_path):
    with pytest.raises(edges.EdgeError):
        measure(tmp_path, edges={3: (700e-9, 100e-9)})


def test_missing_file_fails(tmp_path):
    with pytest.raises(se0.Se0Error):
        se0.read(tmp_path / "none.dat")


def test_wrong_columns_fail(tmp_path):
    path = waves.write(tmp_path / "a.dat", waves.se0_sequence(), header=waves.HEADER + " v(x)")
    with pytest.raises(se0.Se0Error):
        se0.read(path)


def test_garbled_value_fails(tmp_path):
    path = waves.write(tmp_path / "a.dat", waves.se0_sequence(), header=waves.SE0_HEADER)
    lines = path.read_text().splitlines()
    lines[10] = "4.5e-9 3.3 abc 0 3.3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(se0.Se0Error):
        se0.read(path)


def test_main_prints_figures_and_fails_on_missing_data(tmp_path, capsys):
    waves.write(tmp_path / se0.DATA_FILE, waves.se0_sequence(), header=waves.SE0_HEADER)
    assert se0.main([str(tmp_path)]) == 0
    assert "tf_dm_j_se0_ns = " in capsys.readouterr().out
    assert se0.main([str(tmp_path / "none")]) == 1


def test_main_fails_on_an_unsettled_edge(tmp_path, capsys):
    rows = waves.se0_sequence(edges={1: (0.0, 1330e-9)})
    waves.write(tmp_path / se0.DATA_FILE, rows, header=waves.SE0_HEADER)
    assert se0.main([str(tmp_path)]) == 1
    assert "not settled" in capsys.readouterr().err
