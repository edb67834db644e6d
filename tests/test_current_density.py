#==============================================================================
# test_current_density.py  block current-density report
#==============================================================================

import shutil

import pytest

import current_block
from conftest import CASES, REPOSITORY
from omslope import current_density as cd

CASE      = CASES / "current"
BUILT_DEF = REPOSITORY / "build" / "block" / "omslope_block.def"
BUILT_LEF = REPOSITORY / "lef" / "oms_lsbuf_integrator.lef"

J_END_NS  = 500
K_END_NS  = 1167
END_NS    = 1834
STOP      = END_NS * 1e-9


def case_def(tmp_path):
    return current_block.write(tmp_path / "block.def")


def write_deck(folder, stop_ns=END_NS):
    path = folder / "current.sp"
    path.write_text(f"* current.sp small deck\n.control\ntran 1n {stop_ns}n\n.endc\n.end\n")
    return path


def write_currents(path, dc=None, bump=None, end_ns=END_NS):
    """A J, K, J pattern with constant currents (mA) by column and a bump
    of (mA, start ns, stop ns) added to some columns."""
    dc = dc or {}
    bump = bump or {}
    names = cd.COLUMNS[1:-1]
    lines = [" ".join(cd.COLUMNS)]
    for step in range(0, end_ns + 1):
        values = []
        for name in names:
            value = dc.get(name, 0.0)
            if name in bump:
                amount, start, stop = bump[name]
                value += amount if start <= step <= stop else 0.0
            values.append(value * 1e-3)
        dat = 3.3 if J_END_NS < step <= K_END_NS else 0.0
        lines.append(" ".join(f"{v:.7e}" for v in [step * 1e-9] + values + [dat]))
    path.write_text("\n".join(lines) + "\n")
    return path


def every(current):
    return {name: current for name in cd.COLUMNS[1:-1]}


def run(tmp_path, currents, def_file=None, lef=CASE / "lsbuf.lef"):
    def_file = def_file or case_def(tmp_path)
    write_currents(tmp_path / cd.DATA_FILE, **currents)
    code = cd.main([str(tmp_path), "--def", str(def_file), "--lef", str(lef),
                    "--deck", str(write_deck(tmp_path))])
    return code


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def elements(tmp_path, current, state="charging"):
    currents = cd.read_currents(write_currents(tmp_path / cd.DATA_FILE, dc=every(current)), STOP)
    block = cd.read_def(case_def(tmp_path))
    macro = cd.read_lef(CASE / "lsbuf.lef", cd.MACRO)
    return {e.name: e for e in cd.elements_of(block, macro, currents, state)}


#------------------------------------------------------------------------------
# Hand calculation of the small case
#------------------------------------------------------------------------------

def test_hand_calculation_of_the_small_block(tmp_path):
    found = elements(tmp_path, 4.0)

    # PAD: 4 mA, the two 2.8 um Metal3 buses take 2 mA each against 2 mA/um
    pad = found["LSBUF PAD Metal3, x 2.00 to 18.00, y 0.60 to 3.40"]
    assert pad.current == pytest.approx(2.0)
    assert pad.rating == pytest.approx(5.6)
    # the exit bar and the block pin take all 4 mA on 6.36 um
    assert found["LSBUF PAD Metal3, x 18.00 to 19.00, y 0.60 to 6.96"].rating == pytest.approx(12.72)
    pin = found["block pin, x 20.00 to 25.00, y 0.60 to 6.96"]
    assert pin.current == pytest.approx(4.0)
    assert pin.ratio == pytest.approx(4.0 / 12.72)

    # VDD: one bus, x 4 to 19, one landing at x 11 takes all 4 mA; the
    # Metal5 strap beside it carries the 8 um to its right, 4 * 8 / 15 mA
    assert found["VDD bus 1, TopVia1 array at x 11.00"].current == pytest.approx(4.0)
    assert found["VDD bus 1, TopVia1 array at x 11.00"].rating == pytest.approx(12 * 1.4)
    assert found["VDD bus 1, Metal5 strap beside x 11.00"].current == pytest.approx(4.0 * 8 / 15)
    assert found["VDD bus 1, Metal5 strap beside x 11.00"].rating == pytest.approx(3.56 * 2)

    # VSS: two buses of 2 mA; landings at x 6 and 16 split the bus at 11,
    # and each Metal5 strap carries 5 um of a bus beside its landing
    second = found["VSS bus 2, TopVia1 array at x 16.00"]
    assert second.current == pytest.approx(2.0 * 8 / 15)
    assert second.rating == pytest.approx(6 * 1.4)
    assert found["VSS bus 1, TopVia1 array at x 6.00"].current == pytest.approx(2.0 * 7 / 15)
    assert found["VSS bus 1, Metal5 strap beside x 6.00"].current == pytest.approx(2.0 * 5 / 15)
    # Via4 columns at 11.5 + 0.48 k; 14 of 30 lie left of 11, in 3 rows
    assert found["VSS bus 1, Via4 cuts from x 4.00 to 11.00"].size == "42 cuts"
    assert found["VSS bus 1, Via4 cuts from x 11.00 to 19.00"].size == "48 cuts"

    # TopMetal1: the strap at x 16 takes its landings on both VSS buses
    strap = found["TopMetal1 strap and pin at x 14.50 to 17.50"]
    assert strap.current == pytest.approx(2 * 2.0 * 8 / 15)
    assert strap.rating == pytest.approx(15 * 3.0)


def test_worst_of_the_small_block_is_a_pad_bus(tmp_path, capsys):
    assert run(tmp_path, {"dc": every(4.0)}) == 0
    values = figures(capsys)
    assert values["ratio_max"] == pytest.approx(2.0 / 5.6, rel=1e-5)
    assert values["ipk_pad_ma"] == pytest.approx(4.0, rel=1e-5)
    assert values["idc_pad_ma"] == pytest.approx(4.0, rel=1e-5)
    report = (tmp_path / cd.REPORT_FILE).read_text()
    assert "LSBUF PAD Metal3" in report
    assert "no rating and no derating at 125 C" in report


#------------------------------------------------------------------------------
# The rating's edge
#------------------------------------------------------------------------------

@pytest.mark.parametrize("current, over", [(11.2 * 1.001, True), (11.2 * 0.999, False)])
def test_just_past_the_rating(tmp_path, capsys, current, over):
    assert run(tmp_path, {"dc": every(current)}) == 0
    assert (figures(capsys)["ratio_max"] > 1.0) is over


def test_narrow_line_is_rated_by_its_current():
    assert cd.line_rating("Metal3", 0.30) == pytest.approx(0.6)
    assert cd.line_rating("Metal3", 0.31) == pytest.approx(0.62)
    assert cd.line_rating("Metal1", 0.36) == pytest.approx(0.36)
    assert cd.line_rating("Metal1", 0.44) == pytest.approx(0.44)


#------------------------------------------------------------------------------
# Worst picks in both orders
#------------------------------------------------------------------------------

@pytest.mark.parametrize("larger", ["i(vpadp)", "i(vpadm)"])
def test_pad_current_is_the_larger_line(tmp_path, capsys, larger):
    smaller = "i(vpadm)" if larger == "i(vpadp)" else "i(vpadp)"
    assert run(tmp_path, {"dc": {larger: 6.0, smaller: 2.0}}) == 0
    assert figures(capsys)["ipk_pad_ma"] == pytest.approx(6.0, rel=1e-5)


@pytest.mark.parametrize("heavy, ratio", [("i(vddp)", 12.0 * 8 / 15 / 7.12), ("i(vpadp)", 12.0 / 2 / 5.6)])
def test_worst_element_follows_the_heavier_path(tmp_path, capsys, heavy, ratio):
    currents = every(1.0)
    currents[heavy] = 12.0
    assert run(tmp_path, {"dc": currents}) == 0
    assert figures(capsys)["ratio_max"] == pytest.approx(ratio, rel=1e-5)


@pytest.mark.parametrize("window", [(400, 500), (1100, 1167)])
def test_dc_takes_the_larger_settled_state(tmp_path, capsys, window):
    bump = {"i(vssp)": (3.0, window[0], window[1])}
    assert run(tmp_path, {"dc": every(1.0), "bump": bump}) == 0
    assert figures(capsys)["idc_vss_ma"] == pytest.approx(4.0, rel=1e-3)


def test_charging_takes_the_peak(tmp_path, capsys):
    bump = {"i(vddm)": (7.0, 600, 610)}
    assert run(tmp_path, {"dc": every(1.0), "bump": bump}) == 0
    values = figures(capsys)
    assert values["ipk_vdd_ma"] == pytest.approx(8.0, rel=1e-5)
    assert values["idc_vdd_ma"] == pytest.approx(1.0, rel=1e-5)


#------------------------------------------------------------------------------
# A whole and settled run
#------------------------------------------------------------------------------

# the waveform of a run cut short after the second data edge, as a deck
# with a shorter stop or a crashed run leaves it
def test_waveform_cut_after_the_second_edge_fails(tmp_path):
    path = write_currents(tmp_path / cd.DATA_FILE, dc=every(1.0), end_ns=1175)
    with pytest.raises(cd.DensityError, match="before the deck's stop"):
        cd.read_currents(path, STOP)


@pytest.mark.parametrize("late_ns, fails", [(0.0011, True), (0.0009, False)])
def test_waveform_just_short_of_the_stop(tmp_path, late_ns, fails):
    path = write_currents(tmp_path / cd.DATA_FILE, dc=every(1.0))
    stop = cd.deck_stop(write_deck(tmp_path, END_NS + late_ns))
    if fails:
        with pytest.raises(cd.DensityError, match="before the deck's stop"):
            cd.read_currents(path, stop)
    else:
        cd.read_currents(path, stop)


# A step of A mA over the last window (its 21 samples) moves its mean by A
# and that of the window before by A / 21, which shares one sample.
@pytest.mark.parametrize("moved, fails", [(0.0201, True), (0.0199, False)])
@pytest.mark.parametrize("column", ["i(vpadm)", "i(vddp)"])
def test_last_window_just_past_settled(tmp_path, column, moved, fails):
    amount = moved * 21 / 20
    path = write_currents(tmp_path / cd.DATA_FILE, dc=every(1.0),
                          bump={column: (amount, END_NS - 20, END_NS)})
    if fails:
        with pytest.raises(cd.DensityError, match="not settled"):
            cd.read_currents(path, STOP)
    else:
        cd.read_currents(path, STOP)


def test_block_with_one_line_fails(tmp_path):
    text = current_block.DEF.replace(
        "    - lsbuf_m oms_lsbuf_integrator + FIXED ( 30000 0 ) N ;\n", "").replace(
        "    - DM ( PIN DM ) ( lsbuf_m PAD ) + USE SIGNAL ;\n", "")
    assert "lsbuf_m" not in text
    path = current_block.write(tmp_path / "one_line.def", text)
    write_currents(tmp_path / cd.DATA_FILE, dc=every(1.0))
    with pytest.raises(cd.DensityError, match="not one each of DM, DP"):
        cd.report(cd.read_currents(tmp_path / cd.DATA_FILE, STOP), cd.read_def(path),
                  cd.read_lef(CASE / "lsbuf.lef", cd.MACRO))


def test_block_with_one_line_fails_in_main(tmp_path):
    text = current_block.DEF.replace("( lsbuf_m PAD )", "").replace(
        "    - lsbuf_m oms_lsbuf_integrator + FIXED ( 30000 0 ) N ;\n", "")
    path = current_block.write(tmp_path / "one_line.def", text)
    assert run(tmp_path, {"dc": every(1.0)}, def_file=path) == 1


def test_two_cells_on_one_line_fail(tmp_path):
    text = current_block.DEF.replace("- DP ( PIN DP ) ( lsbuf_p PAD )",
                                     "- DP ( PIN DP ) ( lsbuf_p PAD ) ( lsbuf_m PAD )").replace(
        "    - DM ( PIN DM ) ( lsbuf_m PAD ) + USE SIGNAL ;\n", "")
    path = current_block.write(tmp_path / "same_line.def", text)
    write_currents(tmp_path / cd.DATA_FILE, dc=every(1.0))
    with pytest.raises(cd.DensityError, match="not one Metal3 box on the PAD of lsbuf_m"):
        cd.report(cd.read_currents(tmp_path / cd.DATA_FILE, STOP), cd.read_def(path),
                  cd.read_lef(CASE / "lsbuf.lef", cd.MACRO))


@pytest.mark.parametrize("text, message", [
    ("* no tran\n.end\n", "0 tran lines"),
    ("tran 1n 1834n\ntran 1n 900n\n", "2 tran lines"),
    ("tran 1n 18x4n\n", "garbled tran"),
    ("tran 1n\n", "garbled tran"),
])
def test_garbled_deck_fails(tmp_path, text, message):
    path = tmp_path / "current.sp"
    path.write_text(text)
    with pytest.raises(cd.DensityError, match=message):
        cd.deck_stop(path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(cd.DensityError, match="no deck"):
        cd.deck_stop(tmp_path / "none.sp")


def test_stop_of_the_project_deck():
    assert cd.deck_stop(REPOSITORY / cd.DECK_FILE) == pytest.approx(1834e-9)


#------------------------------------------------------------------------------
# Missing and garbled inputs
#------------------------------------------------------------------------------

def edited(tmp_path, old, new, name="block.def"):
    text = current_block.DEF if name == "block.def" else (CASE / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cd.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_currents_fail(tmp_path):
    assert cd.main([str(tmp_path), "--def", str(case_def(tmp_path)), "--lef", str(CASE / "lsbuf.lef"),
                    "--deck", str(write_deck(tmp_path))]) == 1


def test_garbled_currents_fail(tmp_path):
    path = write_currents(tmp_path / cd.DATA_FILE, dc=every(1.0))
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e-03", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert cd.main([str(tmp_path), "--def", str(case_def(tmp_path)), "--lef", str(CASE / "lsbuf.lef"),
                    "--deck", str(write_deck(tmp_path))]) == 1


def test_one_data_edge_fails(tmp_path):
    path = write_currents(tmp_path / cd.DATA_FILE, dc=every(1.0))
    lines = path.read_text().splitlines()
    lines = [lines[0]] + [line.rsplit(" ", 1)[0] + (" 3.3000000e+00" if k > J_END_NS else " 0.0000000e+00")
                          for k, line in enumerate(lines[1:])]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cd.DensityError, match="data edge"):
        cd.read_currents(path, STOP)


@pytest.mark.parametrize("old, new, message", [
    ("      NEW Metal5 0 + SHAPE STRIPE ( 11000 3780 ) TV1_4x3\n", "", "fed by no TopMetal1"),
    ("      + ROUTED Metal5 3560 + SHAPE STRIPE ( 4000 3780 ) ( 19000 3780 )\n      NEW",
     "      + ROUTED", "no Metal5 strap"),
    ("      NEW Metal4 0 + SHAPE STRIPE ( 11500 3780 ) V4_7x30\n", "", "no Via4"),
    ("( 4000 3780 ) ( 19000 3780 )", "( 4000 3780 ) ( 19000 3790 )", "diagonal"),
    ("( 16000 945 ) TV1_2x3", "( 17600 945 ) TV1_2x3", "hangs off"),
    ("V4_7x30\n", "V4_9x9\n", "unread special wire"),
    ("    - DP ( PIN DP ) ( lsbuf_p PAD ) + USE SIGNAL ;", "    - DP ( PIN DP ) + USE SIGNAL ;", "reaches no block pin"),
    ("( 21500 3780 ) N ;", "( 31500 3780 ) N ;", "not one Metal3 box"),
    ("+ FIXED ( 0 0 ) N ;", "+ UNPLACED ;", "unplaced or garbled"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "UNITS"),
    ("END SPECIALNETS", "END SPECIAL", "SPECIALNETS"),
    ("+ ROWCOL 4 3  ;", ";", "not a generated via array"),
])
def test_broken_block_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    write_currents(tmp_path / cd.DATA_FILE, dc=every(1.0))
    with pytest.raises(cd.DensityError, match=message):
        cd.report(cd.read_currents(tmp_path / cd.DATA_FILE, STOP), cd.read_def(path),
                  cd.read_lef(CASE / "lsbuf.lef", cd.MACRO))


@pytest.mark.parametrize("old, new, message", [
    ("MACRO oms_lsbuf_integrator", "MACRO nokit_cell", "no macro"),
    ("        RECT 4.000 2.000 19.000 5.560 ;", "        RECT 4.000 2.000 19.000 ;", "garbled RECT"),
    ("        RECT 4.000 2.000 19.000 5.560 ;", "", "no Metal4 bus of VDD"),
])
def test_broken_abstract_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new, "lsbuf.lef")
    write_currents(tmp_path / cd.DATA_FILE, dc=every(1.0))
    with pytest.raises(cd.DensityError, match=message):
        cd.report(cd.read_currents(tmp_path / cd.DATA_FILE, STOP), cd.read_def(case_def(tmp_path)),
                  cd.read_lef(path, cd.MACRO))


def test_missing_def_fails(tmp_path):
    with pytest.raises(cd.DensityError, match="no DEF"):
        cd.read_def(tmp_path / "none.def")


#------------------------------------------------------------------------------
# The routed block
#------------------------------------------------------------------------------

def test_routed_block_feeds_every_bus_and_exits_wide(tmp_path):
    block = cd.read_def(BUILT_DEF)
    macro = cd.read_lef(BUILT_LEF, cd.MACRO)
    currents = cd.read_currents(write_currents(tmp_path / cd.DATA_FILE, dc=every(1.0)), STOP)
    found = cd.elements_of(block, macro, currents, "dc")
    lsbufs = [name for name, c in block.components.items() if c[0] == cd.MACRO]

    # three buses of each LSBUF, each fed by four TopMetal1 straps
    landings = [e for e in found if e.layer == "TopVia1"]
    assert len(landings) == len(lsbufs) * 3 * 4

    # DP and DM leave on at least 4.8 um of metal, the plan's PAD width
    for line in ("DP", "DM"):
        exits = [e for e in found if e.line == line and e.name.startswith("block pin")]
        assert exits
        assert min(float(e.size.split()[0]) for e in exits) >= 4.8


def test_routed_block_report_runs_on_the_committed_views(tmp_path, capsys):
    write_currents(tmp_path / cd.DATA_FILE, dc=every(1.0))
    assert cd.main([str(tmp_path), "--def", str(BUILT_DEF), "--lef", str(BUILT_LEF),
                    "--deck", str(write_deck(tmp_path))]) == 0
    assert figures(capsys)["ratio_max"] < 1.0
