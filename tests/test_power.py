#==============================================================================
# test_power.py          OpenSTA report_power against hand figures
#==============================================================================

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from liberty_tables import TableError, capacitance, energy_groups, lookup, timing_table
from omslope import characterise, liberty, spice, specify

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
MERGED  = ROOT / "build" / "merged"
LIBERTY = ROOT / "lib" / "omslope_tt.lib"
NETLIST = ROOT / "block" / "omslope_block.v"
SCRIPT  = CASES / "power_sta.tcl"
HELD    = CASES / "transmitter_held.sp"

#------------------------------------------------------------------------------
# Setup of the run
#------------------------------------------------------------------------------

CORNER   = "tt"
LOAD_PF  = 100.0        # set on DP and DM
SLEW_NS  = 0.2          # input transition of every block input
DENSITY  = 1.5e6        # transitions per second of DAT_P and DAT_M
SHARE    = 0.25         # largest difference from the hand figure

# J: D+ high, D- low, transmitter and BIAS enabled. OpenSTA takes these as
# the duties of the block inputs, and the operating point holds them.
LEVELS = {"DAT_P": 1, "DAT_M": 0, "OE_N": 0, "BIAS_EN_N": 0}

PARTS     = ("internal", "switching", "leakage")
INSTANCES = ("bias", "predrv", "lsbuf_p", "lsbuf_m")

# PREDRV data input of each line
LINES = {
    "lsbuf_p": "DAT_P",
    "lsbuf_m": "DAT_M",
}


class PowerError(Exception):
    pass


#------------------------------------------------------------------------------
# OpenSTA run
#------------------------------------------------------------------------------

ISSUE = re.compile(r"^\s*(error|warning)\b", re.IGNORECASE | re.MULTILINE)


def run_sta(folder, liberty_path=LIBERTY, netlist=NETLIST):
    """Text of the run, which must exit cleanly and log no error or warning."""
    sta = shutil.which("sta")
    if sta is None:
        raise PowerError("sta not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.tcl").write_text(
        f"set liberty    {{{Path(liberty_path).resolve()}}}\n"
        f"set netlist    {{{Path(netlist).resolve()}}}\n"
        f"set load_pf    {LOAD_PF:g}\n"
        f"set slew_ns    {SLEW_NS:g}\n"
        f"set density_ns {DENSITY * 1e-9:g}\n"
        f"set duty_dat_p {LEVELS['DAT_P']}\n"
        f"set duty_dat_m {LEVELS['DAT_M']}\n"
        f"set duty_oe_n  {LEVELS['OE_N']}\n"
        f"set duty_bias  {LEVELS['BIAS_EN_N']}\n"
        f"source {{{SCRIPT}}}\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "sta.log").write_text(text)
    check_log(result.returncode, text)
    return text


def check_log(returncode, text):
    issues = [line.strip() for line in text.splitlines() if ISSUE.match(line)]
    if issues:
        raise PowerError("sta: " + " | ".join(issues[:5]))
    if returncode != 0:
        raise PowerError(f"sta exited with status {returncode}")


#------------------------------------------------------------------------------
# Report reader
#------------------------------------------------------------------------------

BEGIN  = "report_power begin"
END    = "report_power end"
TITLES = (["Internal", "Switching", "Leakage", "Total"],
          ["Power", "Power", "Power", "Power", "(Watts)"])
NUMBER = r"[-+]?\d+\.\d+e[-+]\d+"
ROW    = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)\s*$")
RULE   = re.compile(r"^-+$")


def read_report(text, instances=INSTANCES):
    """{instance: {part: watts}} of the report between the markers; every line
    must be read and every instance found once."""
    lines = text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise PowerError("the log holds no single report between its markers")
    body = lines[lines.index(BEGIN) + 1:lines.index(END)]
    if len(body) < 3 or [line.split() for line in body[:2]] != list(TITLES) \
       or not RULE.match(body[2].strip()):
        raise PowerError("the report does not open with its titles and rule")

    rows = {}
    for line in body[3:]:
        match = ROW.match(line)
        if match is None:
            raise PowerError(f"unread report line {line!r}")
        internal, switching, leakage, total = (float(word) for word in match.groups()[:4])
        name = match.group(5)
        if name in rows:
            raise PowerError(f"{name} is reported twice")
        if not math.isclose(internal + switching + leakage, total, rel_tol=1e-5, abs_tol=1e-15):
            raise PowerError(f"{name}: the parts do not add up to the total")
        rows[name] = {"internal": internal, "switching": switching, "leakage": leakage}

    missing = [name for name in instances if name not in rows]
    extra = [name for name in rows if name not in instances]
    if missing or extra:
        raise PowerError(f"report rows: missing {missing}, not expected {extra}")
    return rows


#------------------------------------------------------------------------------
# Comparator
#------------------------------------------------------------------------------

def misses(reported, hand, share=SHARE, parts=PARTS):
    """[(instance, part, reported, hand)] of every part further than share of its
    hand figure from it; a hand figure of zero holds the part to zero."""
    found = []
    for name, figures in hand.items():
        for part in parts:
            if abs(reported[name][part] - figures[part]) > share * abs(figures[part]):
                found.append((name, part, reported[name][part], figures[part]))
    return found


#------------------------------------------------------------------------------
# Block netlist
#------------------------------------------------------------------------------

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PORT     = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")


def connections(text):
    """{instance: (cell, {port: net})} of a flat Verilog module."""
    found = {}
    for cell, name, body in INSTANCE.findall(text):
        if cell == "module":
            continue
        found[name] = (cell, dict(PORT.findall(body)))
    return found


#------------------------------------------------------------------------------
# Hand figures
#------------------------------------------------------------------------------

# A toggling input at density d gives d/2 rising and d/2 falling edges a
# second. Each edge costs the energy of every table related to that input,
# rise_power on its rising edge and fall_power on its falling edge, looked up
# at the input's slew and the output's load. A net switching between the rails
# at density d draws C * V^2 * d/2 from VDD. Leakage is the instance's supply
# current in the held state times VDD. While OE_N is low, every PREDRV output
# and PAD follows the data input of its line.

@dataclass(frozen=True)
class Net:
    load:    float      # pF
    density: float      # transitions per second
    driver:  str        # PREDRV output that drives the net, if any
    data:    str        # PREDRV data input that the net follows


def table_way_follows_input_edge():
    """True where every LSBUF energy table is named after the edge of its related input."""
    events = {name: (pin, to) for name, pin, to, _, _, _ in characterise.LSBUF_EVENTS}
    return all(events[event] == (pin, 1 if way == "rise" else 0)
               for pin, _, _, way, event in liberty.LSBUF_ARCS)


def switching_nets(library, cells):
    """{net: Net} of the block inputs, the PREDRV outputs and the lines."""
    _, predrv_ports = cells["predrv"]
    nets = {predrv_ports[pin]: Net(0.0, DENSITY if pin in LINES.values() else 0.0, None, pin)
            for pin in ("DAT_P", "DAT_M", "OE_N")}
    for name, data in LINES.items():
        cell, ports = cells[name]
        density = nets[predrv_ports[data]].density
        for pin in ("P_EN", "N_EN_N"):
            driver = next(port for port, net in predrv_ports.items() if net == ports[pin])
            nets[ports[pin]] = Net(capacitance(library, cell, pin), density, driver, data)
        nets[ports["PAD"]] = Net(LOAD_PF, density, None, data)
    return nets


def input_slews(library, net):
    """Rise and fall slew, ns, of an instance input on the net."""
    if net.driver is None:
        return {"rise": SLEW_NS, "fall": SLEW_NS}
    return {way: lookup(timing_table(library, characterise.PREDRV, net.driver, net.data,
                                     "combinational", f"{way}_transition"),
                        SLEW_NS, net.load, f"{net.driver} {way}_transition")
            for way in ("rise", "fall")}


def hand_figures(library, netlist_text, supply_amps):
    vdd = spice.CORNERS[CORNER].vdd
    if abs(float(library.attributes["nom_voltage"]) - vdd) > 1e-9:
        raise PowerError(f"the Liberty's nom_voltage is not the {CORNER} VDD of {vdd:g} V")
    cells = connections(netlist_text)
    if set(cells) != set(INSTANCES):
        raise PowerError(f"the block holds {sorted(cells)}, not {sorted(INSTANCES)}")
    nets = switching_nets(library, cells)

    figures = {}
    for name in INSTANCES:
        cell, ports = cells[name]
        internal = 0.0
        for output, related, tables in energy_groups(library, cell):
            net = nets[ports[related]]
            if net.density == 0:
                continue
            slews = input_slews(library, net)
            load = nets[ports[output]].load
            energy = sum(lookup(tables[way], slews[way], load, f"{cell} {related} {way}_power")
                         for way in ("rise", "fall"))
            internal += net.density / 2 * energy * 1e-12

        switching = 0.0
        for port, wired in ports.items():
            net = nets.get(wired)
            if net is not None and (net.driver == port or port == "PAD"):
                switching += net.load * 1e-12 * vdd ** 2 * net.density / 2

        figures[name] = {"internal": internal, "switching": switching,
                         "leakage": supply_amps[name] * vdd}
    return figures


#------------------------------------------------------------------------------
# Held operating point
#------------------------------------------------------------------------------

def held_deck(corner=CORNER):
    text = HELD.read_text()
    title, rest = text.split("\n", 1)

    def merged(match):
        path = MERGED / match.group(1)
        if not path.is_file():
            raise PowerError(f"{path.name}: no merged extracted netlist; run make first")
        return f'.include "{path}"'

    rest = re.sub(r'^\.include "\.\./\.\./cells/([^"]+)"', merged, rest, flags=re.M)
    for pin, level in LEVELS.items():
        rest, count = re.subn(rf"^\.param {pin.lower()}=\S+", f".param {pin.lower()}={level}",
                              rest, flags=re.M)
        if count != 1:
            raise PowerError(f"{HELD.name} has no .param {pin.lower()}")
    return title + "\n" + spice.header(corner) + rest


def supply_currents(figures, vdd):
    found = {}
    for name in INSTANCES:
        value = characterise.figure(figures, f"idd_{name}", "held transmitter")
        if value <= 0:
            raise PowerError(f"{name} draws {value!r} A from its supply")
        found[name] = value
    lines = [characterise.figure(figures, name, "held transmitter") for name in ("v_dp", "v_dm")]
    if [round(level / vdd, 1) for level in lines] != [LEVELS["DAT_P"], LEVELS["DAT_M"]]:
        raise PowerError(f"the held lines are at {lines[0]:g} and {lines[1]:g} V, not at the "
                         "levels of DAT_P and DAT_M")
    return found


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    return specify.parse(LIBERTY.read_text())


@pytest.fixture(scope="module")
def reported(tmp_path_factory):
    return read_report(run_sta(tmp_path_factory.mktemp("sta")))


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    figures = spice.run(held_deck(), tmp_path_factory.mktemp("held"))
    return supply_currents(figures, spice.CORNERS[CORNER].vdd)


@pytest.fixture(scope="module")
def hand(library, held):
    return hand_figures(library, NETLIST.read_text(), held)


#------------------------------------------------------------------------------
# report_power against the hand figures
#------------------------------------------------------------------------------

@pytest.mark.parametrize("part", PARTS)
@pytest.mark.parametrize("name", INSTANCES)
def test_report_power_part(reported, hand, name, part):
    assert misses(reported, {name: hand[name]}, parts=[part]) == []


def test_energy_tables_follow_input_edges():
    assert table_way_follows_input_edge()


#------------------------------------------------------------------------------
# Comparator, just past its limit
#------------------------------------------------------------------------------

HAND = {"lsbuf_p": {"internal": 2.0e-5, "switching": 8.0e-4, "leakage": 1.5e-4}}


@pytest.mark.parametrize("part", PARTS)
@pytest.mark.parametrize("factor", [1.26, 0.74])
def test_part_just_past_share_fails(part, factor):
    reported = {"lsbuf_p": dict(HAND["lsbuf_p"], **{part: HAND["lsbuf_p"][part] * factor})}
    assert [miss[:2] for miss in misses(reported, HAND)] == [("lsbuf_p", part)]


@pytest.mark.parametrize("part", PARTS)
@pytest.mark.parametrize("factor", [1.24, 0.76])
def test_part_just_inside_share_passes(part, factor):
    reported = {"lsbuf_p": dict(HAND["lsbuf_p"], **{part: HAND["lsbuf_p"][part] * factor})}
    assert misses(reported, HAND) == []


@pytest.mark.parametrize("value, listed", [(0.0, False), (1e-12, True), (-1e-12, True)])
def test_zero_hand_figure_holds_part_to_zero(value, listed):
    hand = {"bias": {"internal": 0.0, "switching": 0.0, "leakage": 0.0}}
    reported = {"bias": dict(hand["bias"], switching=value)}
    assert bool(misses(reported, hand)) == listed


#------------------------------------------------------------------------------
# Report reader and log
#------------------------------------------------------------------------------

REPORT = """\
report_power begin
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 3.202226e-05 8.305113e-04 5.515120e-04 1.414045e-03 lsbuf_p
 3.202228e-05 8.305113e-04 5.492760e-04 1.411810e-03 lsbuf_m
 6.727975e-07 5.285189e-06 3.163460e-12 5.957990e-06 predrv
 0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00 bias
report_power end
"""


def test_report_read():
    rows = read_report(REPORT)
    assert rows["lsbuf_m"]["leakage"] == pytest.approx(5.49276e-4)
    assert rows["predrv"]["internal"] == pytest.approx(6.727975e-7)


@pytest.mark.parametrize("old, new", [
    (" 6.727975e-07 5.285189e-06", " 6.727975e-07 5.28x189e-06"),
    ("e-12 5.957990e-06 predrv", "e-12 predrv"),
    (" 0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00 bias\n",
     " 0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00 bias\nwarm\n"),
    ("8.305113e-04 5.515120e-04 1.414045e-03", "8.305113e-04 5.515120e-04 1.514045e-03"),
    ("Power (Watts)", "Power (mW)"),
    ("-" * 52, "=" * 52),
    ("report_power end\n", ""),
], ids=["number", "column", "extra-line", "total", "unit", "rule", "marker"])
def test_garbled_report_fails(old, new):
    assert old in REPORT
    with pytest.raises(PowerError):
        read_report(REPORT.replace(old, new))


@pytest.mark.parametrize("row", ["lsbuf_p", "lsbuf_m", "predrv", "bias"])
def test_missing_instance_row_fails(row):
    text = "\n".join(line for line in REPORT.splitlines() if not line.endswith(f" {row}"))
    with pytest.raises(PowerError):
        read_report(text)


def test_row_twice_fails():
    line = next(line for line in REPORT.splitlines() if line.endswith(" bias"))
    with pytest.raises(PowerError):
        read_report(REPORT.replace(line, line + "\n" + line))


def test_unexpected_instance_fails():
    with pytest.raises(PowerError):
        read_report(REPORT.replace(" bias\n", " bias_2\n"))


@pytest.mark.parametrize("line", ["Warning 366: run.tcl line 4, port 'DPX' not found.",
                                  "Error: cannot read file omslope_tt.lib."])
def test_log_issue_fails(line):
    with pytest.raises(PowerError):
        check_log(0, REPORT + line + "\n")


def test_log_status_fails():
    with pytest.raises(PowerError):
        check_log(1, REPORT)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PowerError, match="sta not found"):
        run_sta(tmp_path)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "omslope_tt.lib"
    path.write_text(LIBERTY.read_text().replace("cell (oms_predrv) {", "cell (oms_predrv) {{", 1))
    with pytest.raises(PowerError):
        read_report(run_sta(tmp_path, liberty_path=path))


#------------------------------------------------------------------------------
# Block netlist and lookups
#------------------------------------------------------------------------------

def test_block_connections_read():
    cells = connections(NETLIST.read_text())
    assert sorted(cells) == sorted(INSTANCES)
    assert cells["lsbuf_m"][0] == characterise.LSBUF
    assert cells["lsbuf_m"][1]["P_EN"] == cells["predrv"][1]["P_EN_M"]


def test_block_without_an_instance_fails(library):
    text = NETLIST.read_text()
    start = text.index("  oms_lsbuf_integrator lsbuf_m (")
    with pytest.raises(PowerError):
        hand_figures(library, text[:start] + text[text.index(");", start) + 2:],
                     {name: 1e-6 for name in INSTANCES})


GRID = ([1.0, 2.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 5.0]])


@pytest.mark.parametrize("slew, load, value", [(1.0, 10.0, 1.0), (2.0, 20.0, 5.0),
                                               (1.5, 10.0, 2.0), (1.0, 15.0, 1.5),
                                               (1.5, 15.0, 2.75)])
def test_lookup_inside_grid(slew, load, value):
    assert lookup(GRID, slew, load) == pytest.approx(value)


@pytest.mark.parametrize("slew, load", [(0.99, 15.0), (2.01, 15.0), (1.5, 9.9), (1.5, 20.1)])
def test_lookup_outside_grid_fails(slew, load):
    with pytest.raises(TableError):
        lookup(GRID, slew, load)


def test_held_state_not_j_fails():
    figures = {f"idd_{name}": 1e-6 for name in INSTANCES}
    figures.update(v_dp=0.1, v_dm=0.0)
    with pytest.raises(PowerError):
        supply_currents(figures, 3.3)


def test_held_line_voltage_missing_fails():
    figures = {f"idd_{name}": 1e-6 for name in INSTANCES}
    figures.update(v_dp=3.3)
    with pytest.raises(characterise.CharacteriseError):
        supply_currents(figures, 3.3)


def test_held_current_missing_fails():
    figures = {f"idd_{name}": 1e-6 for name in INSTANCES if name != "predrv"}
    figures.update(v_dp=3.3, v_dm=0.0)
    with pytest.raises(characterise.CharacteriseError):
        supply_currents(figures, 3.3)
