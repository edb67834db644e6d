#==============================================================================
# test_mirror_matching.py  mirror-matching deck on drawn test cells
#==============================================================================

import os
import random
import re
import subprocess
from collections import Counter, namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
DECK       = REPOSITORY / "rules" / "mirror_matching.rb"
GENERATOR  = REPOSITORY / "tests" / "cases" / "mirror_units.rb"
PDK_ROOT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT    = os.environ.get("KLAYOUT", "klayout")
TIMEOUT    = 600    # s, one klayout run

FIGURES    = ("units_nbias1", "schematic_units_nbias1",
              "units_pbias1", "schematic_units_pbias1", "mirror_violations")
RULES      = {"identical", "direction", "source_side", "source_rail", "source_join", "rail_joined",
              "kind", "count"}
GROUPS     = {"NBIAS1", "PBIAS1"}

FIGURE     = re.compile(r"(\w+) = (\d+)")
VIOLATION  = re.compile(r"violation (\w+) (\w+): (.+)")


def environment():
    return dict(os.environ, PDK_ROOT=str(PDK_ROOT),
                KLAYOUT_PATH=str(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"))


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

# units is (units_nbias1, schematic_units_nbias1, units_pbias1,
# schematic_units_pbias1); rules counts the violations by (rule, group)
Expected = namedtuple("Expected", "violations rules units")

NMOS_FOUR = (4, 4, 0, 0)
PMOS_FOUR = (0, 0, 4, 4)


def fails(rule, group="NBIAS1", units=NMOS_FOUR):
    return Expected(1, {(rule, group): 1}, units)


def passes(units=NMOS_FOUR):
    return Expected(0, {}, units)


CASES = {
    "nmos_pass":         passes(),
    "pmos_pass":         passes(PMOS_FOUR),
    "both_pass":         passes((3, 3, 3, 3)),
    "merged_pass":       passes(),
    "continued_pass":    passes(),
    "wide_first":        fails("identical"),
    "wide_last":         fails("identical"),
    "long_first":        fails("identical"),
    "long_last":         fails("identical"),
    "pmos_wide":         fails("identical", "PBIAS1", PMOS_FOUR),
    "turned":            fails("direction"),
    "turned_over":       fails("source_side"),
    "off_rail":          fails("source_rail"),
    "switched":          passes(),
    "switched_off_rail": fails("source_rail"),
    "pmos_switched":     passes(PMOS_FOUR),
    "tie_first":         fails("identical", units=(2, 2, 0, 0)),
    "tie_last":          fails("identical", units=(2, 2, 0, 0)),
    "count_double":      fails("count", units=(4, 8, 0, 0)),
    "count_half":        fails("count", units=(4, 2, 0, 0)),
    "spread_drain":      fails("identical"),
    "switch_wrong_kind": fails("source_rail"),
    "both_fail":         Expected(2, {("identical", "NBIAS1"): 1, ("source_rail", "PBIAS1"): 1},
                                  (4, 4, 3, 3)),
    "kind_mixed":        fails("kind"),
    "bar_via":           fails("source_join"),
    "pmos_bar_via":      fails("source_join", "PBIAS1", PMOS_FOUR),
    "switched_bar_via":  fails("source_join"),
    "triple_first":      fails("identical"),
    "triple_last":       fails("identical"),
    "swapped_first":     Expected(2, {("identical", "NBIAS1"): 1, ("source_side", "NBIAS1"): 1}, NMOS_FOUR),
    "swapped_last":      Expected(2, {("identical", "NBIAS1"): 1, ("source_side", "NBIAS1"): 1}, NMOS_FOUR),
}

REFUSED = ("no_group",)
PAIRED  = ("tie_sides_first", "tie_sides_last")


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_units")
    result = subprocess.run([KLAYOUT, "-zz", "-r", str(GENERATOR), "-rd", f"out={folder}"],
                            cwd=REPOSITORY, env=environment(), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in result.stdout + result.stderr
    for name in list(CASES) + list(REFUSED) + list(PAIRED):
        assert (folder / f"{name}.gds").stat().st_size > 0
        assert (folder / f"{name}.spice").stat().st_size > 0
    return folder


#------------------------------------------------------------------------------
# Deck runs
#------------------------------------------------------------------------------

def run_deck(work, gds, schematic, **options):
    command = [KLAYOUT, "-b", "-r", str(DECK), "-rd", f"gds={gds}",
               "-rd", f"schematic={schematic}", "-rd", f"work={work}"]
    for name, value in options.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, cwd=work, env=environment(), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=TIMEOUT)


def run_case(cells, tmp_path, name, **options):
    return run_deck(tmp_path, cells / f"{name}.gds", cells / f"{name}.spice", **options)


# figures beyond the interface's five are read and ignored
def parse(stdout):
    figures    = {}
    violations = []
    lines      = [line for line in stdout.splitlines() if line.strip()]
    for line in lines:
        figure    = FIGURE.fullmatch(line)
        violation = VIOLATION.fullmatch(line)
        if figure:
            name = figure.group(1)
            if name in figures:
                raise ValueError(f"{name} printed twice")
            figures[name] = int(figure.group(2))
        elif violation:
            rule, group, _ = violation.groups()
            if rule not in RULES or group not in GROUPS:
                raise ValueError(f"unknown rule or group: {line}")
            violations.append((rule, group))
        else:
            raise ValueError(f"unexpected output line: {line}")

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    last = FIGURE.fullmatch(lines[-1])
    if last is None or last.group(1) != "mirror_violations":
        raise ValueError(f"the last line is not mirror_violations: {lines[-1]}")
    if len(violations) != figures["mirror_violations"]:
        raise ValueError(f"{len(violations)} violation lines for "
                         f"mirror_violations = {figures['mirror_violations']}")
    return figures, Counter(violations)


def assert_refused(result):
    refusals = [line for line in result.stderr.splitlines() if line.startswith("mirror_matching: ")]
    assert result.returncode != 0
    assert refusals, result.stderr
    assert "mirror_violations" not in result.stdout


# both cells as top cells of one GDS
def two_tops(cells, path):
    layout  = db.Layout()
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    for name in ("nmos_pass", "off_rail"):
        layout.read(str(cells / f"{name}.gds"), options)
    assert sorted(cell.name for cell in layout.top_cells()) == ["nmos_pass", "off_rail"]
    layout.write(str(path))
    return path


#------------------------------------------------------------------------------
# Output reader
#------------------------------------------------------------------------------

GOOD_OUTPUT = """\
violation identical NBIAS1: unit at (0, 0; 1, 1) against the unit at (2, 0; 3, 1)
units_nbias1 = 4
schematic_units_nbias1 = 4
units_pbias1 = 0
schematic_units_pbias1 = 0
mirror_violations = 1
"""


def test_reader_takes_good_output():
    figures, rules = parse(GOOD_OUTPUT)
    assert figures["mirror_violations"] == 1
    assert rules == Counter({("identical", "NBIAS1"): 1})


def test_reader_ignores_further_figures():
    figures, _ = parse("fingers_nbias1 = 8\n" + GOOD_OUTPUT)
    assert figures["fingers_nbias1"] == 8


@pytest.mark.parametrize("text", [
    GOOD_OUTPUT.replace("mirror_violations = 1\n", ""),
    GOOD_OUTPUT.replace("mirror_violations = 1", "mirror_violations = 2"),
    GOOD_OUTPUT.replace("violation identical", "violation matching"),
    GOOD_OUTPUT + "units_nbias1 = 4\n",
    GOOD_OUTPUT.replace("units_pbias1 = 0\n", "") + "units_pbias1 = 0\n",
    GOOD_OUTPUT.replace("= 0", "= none", 1),
    GOOD_OUTPUT + "extracted with warnings\n",
])
def test_reader_refuses_bad_output(text):
    with pytest.raises(ValueError):
        parse(text)


#------------------------------------------------------------------------------
# Drawn cases
#------------------------------------------------------------------------------

# The drawn cases run side by side, one folder and one klayout a case, on
# as many cores as this process may use.
@pytest.fixture(scope="module")
def case_runs(cells, tmp_path_factory):
    folders = {name: tmp_path_factory.mktemp(name) for name in CASES}
    workers = len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {name: pool.submit(run_case, cells, folders[name], name) for name in CASES}
        return {name: run.result() for name, run in runs.items()}


@pytest.mark.parametrize("name", list(CASES))
def test_case(case_runs, name):
    expected = CASES[name]
    result   = case_runs[name]
    assert result.returncode == 0, result.stderr
    figures, rules = parse(result.stdout)
    assert figures["mirror_violations"] == expected.violations, result.stdout
    assert rules == Counter(expected.rules), result.stdout
    assert tuple(figures[figure] for figure in FIGURES[:4]) == expected.units, result.stdout


# Plain and turned-over units tie two to two, and a wider plain unit differs
# from the one in one rule and from the other in two, so the count shows
# which way the tie went; it must go the same way in either order.
def test_tie_goes_one_way_in_either_order(cells, tmp_path):
    found = []
    for name in ("tie_sides_first", "tie_sides_last"):
        work = tmp_path / name
        work.mkdir()
        result = run_case(cells, work, name)
        assert result.returncode == 0, result.stderr
        found.append(parse(result.stdout))
    (first, first_rules), (last, last_rules) = found
    assert first_rules == last_rules
    assert first == last
    assert first_rules in (Counter({("source_side", "NBIAS1"): 2, ("identical", "NBIAS1"): 1}),
                           Counter({("source_side", "NBIAS1"): 3, ("identical", "NBIAS1"): 1}))
    assert first["units_nbias1"] == first["schematic_units_nbias1"] == 5


#------------------------------------------------------------------------------
# Top cell and report
#------------------------------------------------------------------------------

def test_named_top_cell(cells, tmp_path):
    gds    = two_tops(cells, tmp_path / "two.gds")
    result = run_deck(tmp_path, gds, cells / "off_rail.spice", top="off_rail")
    assert result.returncode == 0, result.stderr
    figures, rules = parse(result.stdout)
    assert rules == Counter({("source_rail", "NBIAS1"): 1})
    assert figures["units_nbias1"] == 4


def test_report_holds_each_violation(cells, tmp_path):
    path   = tmp_path / "off_rail.lyrdb"
    result = run_case(cells, tmp_path, "off_rail", report=path)
    assert result.returncode == 0, result.stderr
    figures, _ = parse(result.stdout)
    report = rdb.ReportDatabase()
    report.load(str(path))
    assert report.num_items() == figures["mirror_violations"] == 1


#------------------------------------------------------------------------------
# Refused inputs
#------------------------------------------------------------------------------

def test_cell_without_group_is_refused(cells, tmp_path):
    assert_refused(run_case(cells, tmp_path, "no_group"))


def test_two_top_cells_need_a_name(cells, tmp_path):
    gds = two_tops(cells, tmp_path / "two.gds")
    assert_refused(run_deck(tmp_path, gds, cells / "off_rail.spice"))


def test_missing_gds_is_refused(cells, tmp_path):
    assert_refused(run_deck(tmp_path, tmp_path / "none.gds", cells / "nmos_pass.spice"))


def test_garbled_gds_is_refused(cells, tmp_path):
    path = tmp_path / "nmos_pass.gds"
    path.write_bytes(random.Random(13).randbytes(4096))
    assert_refused(run_deck(tmp_path, path, cells / "nmos_pass.spice"))


def test_missing_schematic_is_refused(cells, tmp_path):
    assert_refused(run_deck(tmp_path, cells / "nmos_pass.gds", tmp_path / "none.spice"))


def test_schematic_without_subcircuit_is_refused(cells, tmp_path):
    path = tmp_path / "nmos_pass.spice"
    path.write_text("* nmos_pass\nXM1 D1 NBIAS1 VSS VSS sg13_hv_nmos w=2u l=2u ng=2\n")
    assert_refused(run_deck(tmp_path, cells / "nmos_pass.gds", path))


#------------------------------------------------------------------------------
# Schematic counts one unit past the drawing
#------------------------------------------------------------------------------

def nmos_pass_text(cells):
    return (cells / "nmos_pass.spice").read_text()


FOURTH = "XM4   D4   NBIAS1  VSS  VSS  sg13_hv_nmos  w=2u l=2u ng=2\n"


@pytest.mark.parametrize("edit, units", [
    (lambda text: text.replace(FOURTH, FOURTH.replace("ng=2", "ng=2 m=2")), 5),
    (lambda text: text.replace(FOURTH, ""), 3),
], ids=["one_more", "one_fewer"])
def test_schematic_one_unit_off_fails(cells, tmp_path, edit, units):
    text = nmos_pass_text(cells)
    assert FOURTH in text
    path = tmp_path / "nmos_pass.spice"
    path.write_text(edit(text))
    result = run_deck(tmp_path, cells / "nmos_pass.gds", path)
    assert result.returncode == 0, result.stderr
    figures, rules = parse(result.stdout)
    assert rules == Counter({("count", "NBIAS1"): 1})
    assert (figures["units_nbias1"], figures["schematic_units_nbias1"]) == (4, units)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("ng=2\n", "ng=2 m=two\n", 1),
    lambda text: text.replace("ng=2\n", "ng=2 m=1 m=2\n", 1),
    lambda text: text.replace(FOURTH, FOURTH + "this is no SPICE\n"),
    lambda text: text.replace(FOURTH, FOURTH.replace("VSS  VSS", "VSS")),
    lambda text: text.replace(FOURTH, FOURTH.replace("sg13_hv_nmos", "nfet")),
    lambda text: text.replace(".ends nmos_pass\n", ""),
    lambda text: "+ w=2u\n" + text,
], ids=["word_m", "two_m", "unparsed", "three_terminals", "unknown_model", "no_ends",
        "lone_continuation"])
def test_garbled_schematic_is_refused(cells, tmp_path, edit):
    text = nmos_pass_text(cells)
    path = tmp_path / "nmos_pass.spice"
    path.write_text(edit(text))
    assert path.read_text() != text
    assert_refused(run_deck(tmp_path, cells / "nmos_pass.gds", path))


#------------------------------------------------------------------------------
# Sign-off netlist
#------------------------------------------------------------------------------

# the case's own schematic holds as many fingers as its layout (8)
@pytest.mark.parametrize("edit, violations", [
    (lambda text: text, 0),
    (lambda text: text.replace(FOURTH, FOURTH.replace("ng=2", "ng=3")), 1),
    (lambda text: text.replace(FOURTH, FOURTH.replace("ng=2", "ng=1")), 1),
], ids=["equal", "one_more", "one_fewer"])
def test_netlist_fingers(cells, tmp_path, edit, violations):
    text = nmos_pass_text(cells)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(edit(text))
    result = run_case(cells, tmp_path, "nmos_pass", netlist=netlist)
    assert result.returncode == 0, result.stderr
    figures, rules = parse(result.stdout)
    assert figures["fingers_nbias1"] == 8
    assert figures["mirror_violations"] == violations
    assert rules == (Counter({("count", "NBIAS1"): 1}) if violations else Counter())


@pytest.mark.parametrize("edit", [
    lambda text: None,
    lambda text: text.replace("nmos_pass", "elsewhere"),
    lambda text: text.replace(FOURTH, FOURTH + "Cw1 D1\n"),
], ids=["missing", "cell_not_placed", "garbled"])
def test_bad_netlist_is_refused(cells, tmp_path, edit):
    text = edit(nmos_pass_text(cells))
    netlist = tmp_path / "netlist.spice"
    if text is not None:
        netlist.write_text(text)
    assert_refused(run_case(cells, tmp_path, "nmos_pass", netlist=netlist))


# an empty sign-off netlist variable gives -rd netlist= with no path
def test_empty_netlist_argument_is_refused(cells, tmp_path):
    assert_refused(run_case(cells, tmp_path, "nmos_pass", netlist=""))


#------------------------------------------------------------------------------
# Blocks from Verilog
#------------------------------------------------------------------------------

PORTS = ".D1 (A{k}), .NBIAS1 (NBIAS1), .VSS (VSS), .D2 (B{k}), .D3 (C{k}), .D4 (E{k})"


def verilog(instances, extra=""):
    body = "".join(f"  nmos_pass unit{k} ({PORTS.format(k=k)});\n" for k in range(instances))
    return f"// blk\nmodule blk (VSS);\n  inout VSS;\n  wire NBIAS1;\n{extra}{body}endmodule\n"


# placements of nmos_pass from the bottom up, the second mirrored about x
# as a row flip
PLACEMENTS = (db.DTrans(0.0, 0.0), db.DTrans(db.DTrans.M0, 0.0, 20.0), db.DTrans(0.0, 25.0))

METAL1     = (8, 0)
VIA1       = (19, 0)
METAL2     = (10, 0)
LABEL      = (8, 25)
STRAP      = 0.26    # um, Metal2 strap width
STRAP_IN   = 0.30    # um, strap centre from the rail's left end
VIA        = 0.19    # um, Via1 side


def rail_of(layout, cell):
    labels = [shape.dtext for shape in cell.shapes(layout.layer(*LABEL)).each()
              if shape.is_text() and shape.text_string == "VSS"]
    assert len(labels) == 1
    point = db.DPoint(labels[0].x, labels[0].y)
    rails = [shape.dbox for shape in cell.shapes(layout.layer(*METAL1)).each()
             if shape.is_box() and shape.dbox.contains(point)]
    assert len(rails) == 1
    return rails[0]


# The block's grid is a Metal2 strap with one Via1 on the rail of each
# placement that it joins; the rail of the placement apart keeps its VSS
# label and nothing else.
def block_gds(cells, path, placements=2, apart=None):
    layout = db.Layout()
    layout.read(str(cells / "nmos_pass.gds"))
    unit = layout.cell("nmos_pass")
    top  = layout.create_cell("blk")
    rail = rail_of(layout, unit)
    for trans in PLACEMENTS[:placements]:
        top.insert(db.DCellInstArray(unit.cell_index(), trans))

    joined = [rail.transformed(trans) for k, trans in enumerate(PLACEMENTS[:placements]) if k != apart]
    x      = rail.left + STRAP_IN
    ys     = [box.center().y for box in joined]
    if len(ys) > 1:
        top.shapes(layout.layer(*METAL2)).insert(db.DBox(x - STRAP / 2, min(ys), x + STRAP / 2, max(ys)))
        for y in ys:
            cut = db.DBox(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            top.shapes(layout.layer(*VIA1)).insert(cut)
    layout.write(str(path))
    return path


def run_block(cells, tmp_path, text, placements=2, apart=None, **options):
    schematic = tmp_path / "blk.v"
    schematic.write_text(text)
    gds = block_gds(cells, tmp_path / "blk.gds", placements, apart)
    return run_deck(tmp_path, gds, schematic, cells=cells, **options)


def test_block_from_verilog_passes(cells, tmp_path):
    result = run_block(cells, tmp_path, verilog(2), netlist=cells / "nmos_pass.spice")
    assert result.returncode == 0, result.stderr
    figures, rules = parse(result.stdout)
    assert rules == Counter()
    assert (figures["units_nbias1"], figures["schematic_units_nbias1"]) == (8, 8)


def test_block_placement_short_of_fingers_fails(cells, tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(nmos_pass_text(cells).replace(FOURTH, FOURTH.replace("ng=2", "ng=3")))
    result = run_block(cells, tmp_path, verilog(2), netlist=netlist)
    assert result.returncode == 0, result.stderr
    _, rules = parse(result.stdout)
    assert rules == Counter({("count", "NBIAS1"): 2})


# The placement apart holds fewer units than the joined ones, drawn below
# them or above them, so the count shows which pieces were the reference.
@pytest.mark.parametrize("apart", [0, 2], ids=["first", "last"])
def test_block_unit_on_unjoined_rail_piece_fails(cells, tmp_path, apart):
    result = run_block(cells, tmp_path, verilog(3), placements=3, apart=apart)
    assert result.returncode == 0, result.stderr
    figures, rules = parse(result.stdout)
    assert rules == Counter({("rail_joined", "NBIAS1"): 4}), result.stdout
    assert (figures["units_nbias1"], figures["schematic_units_nbias1"]) == (12, 12)


# Two placements apart hold four units each; the tie goes to the pieces of
# the unit furthest left, then lowest, so the upper placement is flagged.
def test_block_tie_flags_the_upper_placement(cells, tmp_path):
    result = run_block(cells, tmp_path, verilog(2), placements=2, apart=1)
    assert result.returncode == 0, result.stderr
    _, rules = parse(result.stdout)
    assert rules == Counter({("rail_joined", "NBIAS1"): 4}), result.stdout
    bottoms = [float(line.split("(")[1].split(",")[1].split(";")[0])
               for line in result.stdout.splitlines() if line.startswith("violation rail_joined")]
    assert len(bottoms) == 4 and min(bottoms) > PLACEMENTS[1].disp.y / 2, result.stdout


def test_block_of_three_joined_passes(cells, tmp_path):
    result = run_block(cells, tmp_path, verilog(3), placements=3)
    assert result.returncode == 0, result.stderr
    figures, rules = parse(result.stdout)
    assert rules == Counter(), result.stdout
    assert (figures["units_nbias1"], figures["schematic_units_nbias1"]) == (12, 12)


def test_block_with_one_instance_fewer_fails(cells, tmp_path):
    result = run_block(cells, tmp_path, verilog(1))
    assert result.returncode == 0, result.stderr
    figures, rules = parse(result.stdout)
    assert rules == Counter({("count", "NBIAS1"): 1})
    assert (figures["units_nbias1"], figures["schematic_units_nbias1"]) == (8, 4)


@pytest.mark.parametrize("text", [
    verilog(2).replace(".D1 (A0), ", "A0, "),
    verilog(2).replace(".NBIAS1 (NBIAS1), ", "", 1),
    verilog(2, extra="  assign A0 = B0;\n"),
    verilog(2).replace("nmos_pass unit1", "nowhere unit1"),
    verilog(2).replace("endmodule\n", ""),
], ids=["positional", "open_port", "assign", "unknown_cell", "no_endmodule"])
def test_garbled_verilog_is_refused(cells, tmp_path, text):
    assert_refused(run_block(cells, tmp_path, text))
