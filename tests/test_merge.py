#==============================================================================
# test_merge.py          merging of parallel extracted fingers
#==============================================================================

from pathlib import Path

import pytest

from omslope import merge, spice

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge"

FINGER = "X{n} {d} G {s} VSS sg13_hv_nmos ad={ad} pd={pd} as={as_} ps={ps} w={w} l=2u pre_layout=0"


def netlist(*fingers, extra=""):
    lines = ["* test cell", ".subckt cell D G S VSS"]
    lines += [FINGER.format(n=n, **finger) for n, finger in enumerate(fingers)]
    lines += [extra, ".ends cell"]
    return "\n".join(lines) + "\n"


def finger(d="D", s="S", ad="76f", as_="60f", pd="0.78u", ps="0.70u", w="0.4u"):
    return {"d": d, "s": s, "ad": ad, "as_": as_, "pd": pd, "ps": ps, "w": w}


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def subcircuit_devices(text):
    """Map each subcircuit name to the merged device lines between its .subckt and .ends."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            name = words[1]
            found[name] = []
        elif words and words[0] == ".ends":
            name = None
        elif line.startswith("XM"):
            assert name is not None, f"device outside a subcircuit: {line}"
            found[name].append(words)
    return found


#------------------------------------------------------------------------------
# Groups
#------------------------------------------------------------------------------

def test_equal_fingers_become_one_device():
    text, fingers, count = merge.merge(netlist(finger(), finger(), finger()))
    assert (fingers, count) == (3, 1)
    words = devices(text)[0]
    assert words[1:6] == ["D", "G", "S", "VSS", "sg13_hv_nmos"]
    values = parameters(words)
    assert values["m"] == "3"
    assert float(values["w"]) == pytest.approx(0.4e-6)
    assert float(values["ad"]) == pytest.approx(76e-15)


@pytest.mark.parametrize("order", ["flipped_first", "flipped_last"])
def test_flipped_fingers_keep_each_side_area(order):
    plain, flipped = finger(ad="76f", as_="60f"), finger(d="S", s="D", ad="50f", as_="40f")
    pair = (flipped, plain) if order == "flipped_first" else (plain, flipped)
    text, _, count = merge.merge(netlist(*pair))
    assert count == 1
    values = parameters(devices(text)[0])
    # D side: 76f from the plain finger and 40f from the flipped one's source
    assert float(values["ad"]) == pytest.approx((76e-15 + 40e-15) / 2)
    assert float(values["as"]) == pytest.approx((60e-15 + 50e-15) / 2)


def test_unequal_widths_stay_apart():
    text, fingers, count = merge.merge(netlist(finger(w="0.4u"), finger(w="0.39u")))
    assert (fingers, count) == (2, 2)


def test_other_lines_are_kept():
    text, _, _ = merge.merge(netlist(finger(), extra="Cw0 D S 1.5e-16"))
    assert "Cw0 D S 1.5e-16" in text
    assert ".subckt cell D G S VSS" in text


def test_merged_line_holds_one_m():
    text, _, _ = merge.merge(netlist(finger(), finger(), finger()))
    words = devices(text)[0]
    assert [word for word in words if word.lower().startswith("m=")] == ["m=3"]


def test_single_gate_fingers_merge():
    text, fingers, count = merge.merge(netlist(finger(), finger(),
                                               extra=FINGER.format(n=9, **finger()) + " ng=1"))
    assert (fingers, count) == (3, 2)


#------------------------------------------------------------------------------
# Subcircuit bounds
#------------------------------------------------------------------------------

def two_cells(first_count, second_count):
    lines = []
    for name, count in (("left", first_count), ("right", second_count)):
        lines.append(f".subckt {name} D G S VSS")
        lines += [FINGER.format(n=n, **finger()) for n in range(count)]
        lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("counts", [(2, 3), (3, 2)])
def test_groups_stay_in_their_subcircuit(counts):
    text, fingers, count = merge.merge(two_cells(*counts))
    assert (fingers, count) == (5, 2)
    found = subcircuit_devices(text)
    for name, expected in zip(("left", "right"), counts):
        assert len(found[name]) == 1
        assert parameters(found[name][0])["m"] == str(expected)


def test_two_cell_file_merges_per_cell(tmp_path):
    out = tmp_path / "two_cells.spice"
    assert merge.main([str(CASES / "two_cells.spice"), "--out", str(out)]) == 0
    found = subcircuit_devices(out.read_text())
    assert {name: [parameters(words)["m"] for words in lines] for name, lines in found.items()} \
        == {"pair": ["2"], "triple": ["3"]}


def test_upper_case_bounds_are_read():
    text = netlist(finger(), finger()).replace(".subckt", ".SUBCKT").replace(".ends", ".ENDS")
    assert merge.merge(text)[1:] == (2, 1)


def test_comments_after_ends_are_kept():
    text, _, _ = merge.merge(netlist(finger()) + "\n* end of cell\n")
    assert text.endswith(".ends cell\n\n* end of cell\n")


BOUNDS = {
    "no_ends":            ".subckt cell D G S VSS\n" + FINGER.format(n=0, **finger()) + "\n",
    "device_after_ends":  netlist(finger()) + FINGER.format(n=9, **finger()) + "\n",
    "wire_after_ends":    netlist(finger()) + "Cw9 D S 1.5e-16\n",
    "ends_alone":         "* no cell\n.ends cell\n",
    "second_ends":        netlist(finger()) + ".ends cell\n",
    "ends_without_name":  netlist(finger()).replace(".ends cell", ".ends"),
    "ends_other_name":    netlist(finger()).replace(".ends cell", ".ends other"),
    "nested_subckt":      netlist(finger()).replace(".ends cell", ".subckt inner A\n.ends inner\n.ends cell"),
    "subckt_without_name": netlist(finger()).replace(".subckt cell D G S VSS", ".subckt"),
    "continuation_first": "+ w=0.4u\n" + netlist(finger()),
}


@pytest.mark.parametrize("case", sorted(BOUNDS))
def test_broken_bounds_fail(case):
    with pytest.raises(merge.MergeError):
        merge.merge(BOUNDS[case])


def test_every_cut_before_the_end_fails():
    text = netlist(finger(), finger())
    end = text.index(".ends cell") + len(".ends cell")
    for cut in range(end):
        with pytest.raises(merge.MergeError):
            merge.merge(text[:cut])
    assert merge.merge(text[:end])[1:] == (2, 1)


@pytest.mark.xfail(strict=True, reason="a cut between two subcircuits leaves a well-formed "
                                        "netlist, which the merge cannot tell from a whole one")
def test_cut_between_subcircuits_fails():
    text = two_cells(2, 3)
    with pytest.raises(merge.MergeError):
        merge.merge(text[:text.index(".subckt right")])


def test_truncated_file_fails(tmp_path, capsys):
    out = tmp_path / "truncated.spice"
    assert merge.main([str(CASES / "truncated.spice"), "--out", str(out)]) == 1
    assert "has no .ends" in capsys.readouterr().err
    assert not out.exists()


#------------------------------------------------------------------------------
# Continuation lines
#------------------------------------------------------------------------------

CONTINUED = """.subckt cell D G S VSS
X0 D G S VSS sg13_hv_nmos ad=76f pd=0.78u
{between}
{indent}+ as=60f ps=0.70u w=0.4u l=2u pre_layout=0
{fingers}
.ends cell
"""


def continued(between, indent=""):
    fingers = "\n".join(FINGER.format(n=n, **finger()) for n in (1, 2))
    return CONTINUED.format(between=between, indent=indent, fingers=fingers)


@pytest.mark.parametrize("between", ["* note", "   * note", "", "$ note", "# note", "// note",
                                     "* one\n\n* two"])
def test_continuation_after_comment_joins_the_device(between):
    text, fingers, count = merge.merge(continued(between))
    assert (fingers, count) == (3, 1)
    values = parameters(devices(text)[0])
    assert (values["m"], values["l"]) == ("3", "2u")
    assert float(values["as"]) == pytest.approx(60e-15)
    assert between in text


def test_indented_continuation_joins_the_device():
    assert merge.merge(continued("* note", indent="   "))[1:] == (3, 1)


def test_continuation_after_comment_overrides_length():
    text = netlist(finger(), finger(), finger()).replace(
        "X0 D G S VSS sg13_hv_nmos ad=76f pd=0.78u as=60f ps=0.70u w=0.4u l=2u pre_layout=0",
        "X0 D G S VSS sg13_hv_nmos ad=76f pd=0.78u as=60f ps=0.70u w=0.4u l=2u pre_layout=0\n"
        "* note\n+ l=1u")
    merged, fingers, count = merge.merge(text)
    assert (fingers, count) == (3, 2)
    lengths = sorted((parameters(words)["l"], parameters(words)["m"]) for words in devices(merged))
    assert lengths == [("1u", "1"), ("2u", "2")]


def test_continuation_after_leading_comment_fails():
    with pytest.raises(merge.MergeError):
        merge.merge("* title\n+ w=0.4u\n" + netlist(finger()))


#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

@pytest.mark.parametrize("word", ["m=1", "M=1", "m=3", "m=0.5"])
def test_explicit_m_fails(word):
    with pytest.raises(merge.MergeError, match="m="):
        merge.merge(netlist(finger(), finger(), extra=FINGER.format(n=9, **finger()) + f" {word}"))


def test_double_gate_finger_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(netlist(finger(), extra=FINGER.format(n=9, **finger()) + " ng=2"))

def test_multiplied_finger_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(netlist(finger(), extra="X9 D G S VSS sg13_hv_nmos w=0.4u l=2u m=2"))


def test_garbled_number_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(netlist(finger(ad="7x6f")))


def test_missing_width_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(netlist(extra="X9 D G S VSS sg13_hv_nmos l=2u"))


def test_missing_file_and_subcircuit_fail(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "a.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge.main([str(empty), "--out", str(tmp_path / "a.spice")]) == 1


#------------------------------------------------------------------------------
# Simulation: merged against flat fingers
#------------------------------------------------------------------------------

FINGER_BENCH = """* finger bench
{header}
.include "{netlist}"
vd d 0 1.0
vg g 0 2.0
xdut d g 0 0 cell
.control
op
let id_ua = -i(vd)*1e6
print id_ua
.endc
.end
"""


def drain_current(text, folder):
    folder.mkdir(parents=True)
    path = folder / "cell.spice"
    path.write_text(text)
    deck = FINGER_BENCH.format(header=spice.header("tt"), netlist=path)
    return spice.run(deck, folder, expected=["id_ua"])["id_ua"]


def test_merged_fingers_simulate_as_three(tmp_path):
    flat = netlist(finger(), finger(), finger())
    single   = drain_current(netlist(finger()), tmp_path / "single")
    separate = drain_current(flat, tmp_path / "flat")
    together = drain_current(merge.merge(flat)[0], tmp_path / "merged")
    assert separate == pytest.approx(3 * single, rel=1e-3)
    assert together == pytest.approx(separate, rel=1e-4)


def test_continuation_after_comment_simulates_as_flat(tmp_path):
    flat = netlist(finger(), finger(), finger()).replace(
        "pre_layout=0\nX1", "pre_layout=0\n* note\n+ l=1u\nX1", 1)
    separate = drain_current(flat, tmp_path / "flat")
    together = drain_current(merge.merge(flat)[0], tmp_path / "merged")
    assert together == pytest.approx(separate, rel=1e-4)


#------------------------------------------------------------------------------
# Simulation: merged against flat BIAS
#------------------------------------------------------------------------------

def test_merged_bias_simulates_as_flat(tmp_path):
    flat = ROOT / "build" / "extracted" / "oms_bias.spice"
    assert flat.exists(), "run make first: the extracted netlist is missing"
    merged = tmp_path / "oms_bias.spice"
    assert merge.main([str(flat), "--out", str(merged)]) == 0
    bench = (ROOT / "bench" / "bias.sp").read_text()
    results = {}
    for kind, path in (("flat", flat), ("merged", merged)):
        deck = bench.replace('.include "../cells/oms_bias.spice"',
                             spice.header("tt") + f'\n.include "{path}"')
        results[kind] = spice.run(deck, tmp_path / kind)
    for name in ("iunit_n_ua", "iunit_p_ua", "cntr_v", "idd_on_ua", "t_settle_ns"):
        assert results["merged"][name] == pytest.approx(results["flat"][name], rel=0.005), name
