#==============================================================================
# test_second_opinion.py Liberty tables against benches and hand figures
#==============================================================================

import re
from pathlib import Path

import pytest

from omslope import characterise, edges, spice, specify

ROOT   = Path(__file__).resolve().parent.parent
MERGED = ROOT / "build" / "merged"

C1_F       = 1.05e-12     # LSBUF feedback capacitor
LOAD_PF    = 100.0
LSBUF_SLEW = 1.2          # LSBUF table row nearest the PREDRV edge into it


#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

def committed_library(corner):
    return specify.parse((ROOT / "lib" / f"omslope_{corner}.lib").read_text())


def group_table(library, cell, pin, related, kind, table):
    for group in library.children("cell"):
        if group.arguments != [cell]:
            continue
        for pin_group in group.children("pin"):
            if pin_group.arguments != [pin]:
                continue
            for timing in pin_group.children("timing"):
                if timing.attributes["related_pin"] == related and \
                   timing.attributes.get("timing_type", "combinational") == kind:
                    for child in timing.groups:
                        if child.kind == table:
                            return specify.table(child)
    raise AssertionError(f"{cell} {related} to {pin}: no {table} of {kind}")


def at(entry, slew, load):
    slews, loads, values = entry
    return values[slews.index(slew)][loads.index(load)]


def on_extracted(bench, corner, **params):
    """A bench deck with the merged extracted cells in place of the schematics."""
    text = (ROOT / "bench" / bench).read_text()
    title, rest = text.split("\n", 1)

    def merged(match):
        path = MERGED / Path(match.group(1)).name
        assert path.exists(), "run make first: the merged extracted netlist is missing"
        return f'.include "{path}"'

    rest = re.sub(r'^\.include "\.\./cells/([^"]+)"', merged, rest, flags=re.M)
    for name, value in params.items():
        rest, count = re.subn(rf"^\.param {name}=\S+", f".param {name}={value}", rest, flags=re.M)
        assert count == 1, f"{bench} has no .param {name}"
    return title + "\n" + spice.header(corner) + rest


@pytest.fixture(scope="module")
def lsbuf_tt():
    library = committed_library("tt")
    pick = lambda related, kind, table: at(group_table(library, characterise.LSBUF, "PAD", related,
                                                       kind, table), LSBUF_SLEW, LOAD_PF)
    return {
        "rise_delay": pick("P_EN",   "three_state_enable", "cell_rise"),
        "rise_slew":  pick("P_EN",   "three_state_enable", "rise_transition"),
        "fall_delay": pick("N_EN_N", "three_state_enable", "cell_fall"),
        "fall_slew":  pick("N_EN_N", "three_state_enable", "fall_transition"),
    }


@pytest.fixture(scope="module")
def edges_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("edges")
    deck = on_extracted("edges.sp", "tt", cload=f"{LOAD_PF:g}p")
    # wrdata prints no figure, so the sample count is printed for the driver
    deck = deck.replace("wrdata edges.dat v(dp) v(dm) v(dat)\n",
                        "wrdata edges.dat v(dp) v(dm) v(dat)\nlet samples = length(time)\nprint samples\n")
    spice.run(deck, folder, ["samples"])
    wave = edges.read_wave(folder / edges.DATA_FILE)
    figures = edges.figures(wave)

    # D+ 50% crossing after each data edge, on the line's own settled levels
    jk, kj = edges.transitions(wave)
    middle = (figures["dp_high_v"] + figures["dp_low_v"]) / 2
    rise = edges.crossings(wave.time, wave.dp, middle, jk, kj, +1)[0] - jk
    fall = edges.crossings(wave.time, wave.dp, middle, kj, wave.time[-1], -1)[0] - kj
    figures["rise_delay_ns"], figures["fall_delay_ns"] = rise * 1e9, fall * 1e9
    return figures


@pytest.fixture(scope="module")
def unit_currents_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    figures = spice.run(on_extracted("bias.sp", "tt"), folder, ["iunit_n_ua", "iunit_p_ua"])
    return figures["iunit_n_ua"] * 1e-6, figures["iunit_p_ua"] * 1e-6


#------------------------------------------------------------------------------
# LSBUF against bench/edges.sp
#------------------------------------------------------------------------------

# edges.sp switches both enables at once through PREDRV and holds the USB
# resistors, while Liberty enables from the high-impedance state into a
# plain load, so the figures agree to some per cent, not exactly. The rise
# and fall differ by less than that, so a swap is judged on its own.
@pytest.mark.parametrize("table, bench", [("rise_slew", "tr_dp_ns"), ("fall_slew", "tf_dp_ns")])
def test_lsbuf_transition_against_edges(lsbuf_tt, edges_tt, table, bench):
    assert lsbuf_tt[table] == pytest.approx(edges_tt[bench], rel=0.08)


@pytest.mark.parametrize("table, bench", [("rise_delay", "rise_delay_ns"),
                                          ("fall_delay", "fall_delay_ns")])
def test_lsbuf_delay_against_edges(lsbuf_tt, edges_tt, table, bench):
    assert lsbuf_tt[table] == pytest.approx(edges_tt[bench], rel=0.15)


def test_lsbuf_rise_and_fall_not_swapped(lsbuf_tt, edges_tt):
    own   = abs(lsbuf_tt["rise_slew"] - edges_tt["tr_dp_ns"])
    other = abs(lsbuf_tt["rise_slew"] - edges_tt["tf_dp_ns"])
    assert own < other
    own   = abs(lsbuf_tt["fall_slew"] - edges_tt["tf_dp_ns"])
    other = abs(lsbuf_tt["fall_slew"] - edges_tt["tr_dp_ns"])
    assert own < other


#------------------------------------------------------------------------------
# LSBUF against the integrator's hand figure
#------------------------------------------------------------------------------

# PAD moves at iCAP / C1 while the loop holds SUM: the NMOS unit current
# raises it and the PMOS unit current lowers it.
@pytest.mark.parametrize("table, side", [("rise_slew", 0), ("fall_slew", 1)])
def test_lsbuf_transition_against_hand_figure(lsbuf_tt, unit_currents_tt, table, side):
    vdd = spice.CORNERS["tt"].vdd
    hand_ns = 0.8 * vdd * C1_F / unit_currents_tt[side] * 1e9
    assert lsbuf_tt[table] == pytest.approx(hand_ns, rel=0.15)


#------------------------------------------------------------------------------
# PREDRV against the output transistor's I-V curve
#------------------------------------------------------------------------------

# Discharging a load from 90% to 10% of VDD through the NMOS of the
# N_EN_N_P output inverter, gate at VDD, takes C times the integral of dV/I.
# The difference between two loads leaves out the cell's own edge and wiring.
IV_DECK = """\
* N_EN_N_P output NMOS, drain sweep
{header}
vg   g  0  {vdd}
vd   d  0  0
xn   d  g  0  0  sg13_hv_nmos  w=1.2u  l=0.6u  ng=3  m=1
.control
dc vd {low} {high} {step}
set wr_singlescale
set wr_vecnames
option numdgt=7
let current = -i(vd)
wrdata iv.dat current
let samples = length(current)
print samples
.endc
.end
"""


def seconds_per_farad(path):
    """Integral of dV/I over the sweep, by the trapezoid rule."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines()[1:]]
    return sum((v1 - v0) * (1 / i0 + 1 / i1) / 2 for (v0, i0), (v1, i1) in zip(rows, rows[1:]))


def test_predrv_fall_transition_against_iv_curve(tmp_path):
    vdd = spice.CORNERS["tt"].vdd
    low, high = 0.1 * vdd, 0.9 * vdd
    deck = IV_DECK.format(header=spice.header("tt"), vdd=vdd, low=low, high=high,
                          step=(high - low) / 200)
    spice.run(deck, tmp_path, ["samples"])
    integral = seconds_per_farad(tmp_path / "iv.dat")

    library = committed_library("tt")
    table = group_table(library, characterise.PREDRV, "N_EN_N_P", "DAT_P", "combinational",
                        "fall_transition")
    small, large = characterise.PREDRV_LOADS_PF[-2], characterise.PREDRV_LOADS_PF[-1]
    slew = characterise.PREDRV_SLEWS_NS[0]
    table_ns = at(table, slew, large) - at(table, slew, small)
    hand_ns = (large - small) * 1e-12 * integral * 1e9
    assert table_ns == pytest.approx(hand_ns, rel=0.15)
