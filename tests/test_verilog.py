#==============================================================================
# test_verilog.py        Verilog models against the Liberty tables
#==============================================================================

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from omslope import specify

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
CELLS     = ROOT / "cells"
BLOCK     = ROOT / "block" / "omslope_block.v"
LIBERTY   = ROOT / "lib" / f"omslope_{specify.TYPICAL}.lib"
BUG       = CASES / "verilog_driven_at_disable.patch"
MODELS    = sorted(path.stem for path in CELLS.glob("*.v"))
POWER     = ("-DUSE_POWER_PINS",)

TOLERANCE = 1.0     # ns, a PAD change against the tables

PREDRV    = "oms_predrv"
LSBUF     = "oms_lsbuf_integrator"
ENABLE    = specify.ENABLE
DISABLE   = specify.DISABLE

# enables of each line in block/omslope_block.v
LINES     = {"DP": ("P_EN_P", "N_EN_N_P"), "DM": ("P_EN_M", "N_EN_N_M")}


class SimulationError(Exception):
    pass


class LogError(Exception):
    pass


#------------------------------------------------------------------------------
# Expected changes from the Liberty
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sides:
    up_on:    float
    up_off:   float
    down_on:  float
    down_off: float


def library():
    return specify.parse(LIBERTY.read_text())


def table_delay(found, cell, pin, output, kind, direction):
    arc = found[(pin, output, kind)]
    if direction not in arc.tables:
        raise KeyError(f"{cell} {pin} to {output}: no {direction} table in the {kind} arc")
    return specify.value_at(arc.tables[direction], specify.REFERENCE[cell], f"{cell} {pin}")


def lsbuf_sides(parsed):
    """Delays of the LSBUF's pull-up (on with P_EN high) and pull-down (on
    with N_EN_N low), as the three-state arcs of PAD give them."""
    found = specify.arcs(parsed, LSBUF)
    return Sides(table_delay(found, LSBUF, "P_EN", "PAD", ENABLE, "cell_rise"),
                 table_delay(found, LSBUF, "P_EN", "PAD", DISABLE, "cell_fall"),
                 table_delay(found, LSBUF, "N_EN_N", "PAD", ENABLE, "cell_fall"),
                 table_delay(found, LSBUF, "N_EN_N", "PAD", DISABLE, "cell_rise"))


def pad_value(up, down):
    if up and down:
        return "x"
    return "1" if up else "0" if down else "z"


def level(pin, value):
    if value not in ("0", "1"):
        raise ValueError(f"{pin} at {value}, not a logic level")
    return value == "1"


def lsbuf_changes(start, enables, sides):
    """Initial PAD value and its changes [(ns, value)] from the enables' start
    values {pin: value} and changes [(ns, pin, value)]."""
    up, down = level("P_EN", start["P_EN"]), not level("N_EN_N", start["N_EN_N"])
    events = []
    for time, pin, value in enables:
        if pin == "P_EN":
            on = level(pin, value)
            events.append((time + (sides.up_on if on else sides.up_off), "up", on))
        elif pin == "N_EN_N":
            on = not level(pin, value)
            events.append((time + (sides.down_on if on else sides.down_off), "down", on))
        else:
            raise ValueError(f"{pin} is no LSBUF enable")

    # a side changing again before its last change lands would be filtered
    for side in ("up", "down"):
        times = [time for time, name, _ in events if name == side]
        if times != sorted(times):
            raise ValueError(f"{side}: an enable pulse shorter than its delay")

    state = {"up": up, "down": down}
    initial = value = pad_value(up, down)
    changes = []
    for time in sorted({time for time, _, _ in events}):
        for when, side, on in events:
            if when == time:
                state[side] = on
        now = pad_value(state["up"], state["down"])
        if now != value:
            changes.append((time, now))
            value = now
    return initial, changes


def function(text):
    """Liberty function as (inputs, callable on {pin: bool})."""
    if not re.fullmatch(r"[\w\s()!&|]+", text):
        raise ValueError(f"unread function {text!r}")
    names = set(re.findall(r"[A-Za-z_]\w*", text))
    expression = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    code = compile(expression, "function", "eval")
    return names, lambda values: bool(eval(code, {"__builtins__": {}}, values))


def predrv_changes(parsed, start, inputs):
    """PREDRV output start values and changes [(ns, pin, value)], each output
    taking the table delay of the one input of its function that moved."""
    found = specify.arcs(parsed, PREDRV)
    cell, = [group for group in parsed.children("cell") if group.arguments == [PREDRV]]
    outputs = {pin.arguments[0]: function(pin.attributes["function"])
               for pin in cell.children("pin") if "function" in pin.attributes}

    state = {pin: level(pin, value) for pin, value in start.items()}
    values = {output: logic(state) for output, (_, logic) in outputs.items()}
    first = {output: "1" if value else "0" for output, value in values.items()}
    changes = []
    for time in sorted({time for time, _, _ in inputs}):
        moved = {pin for when, pin, _ in inputs if when == time}
        for when, pin, value in inputs:
            if when == time:
                state[pin] = level(pin, value)
        for output, (names, logic) in outputs.items():
            now = logic(state)
            if now == values[output]:
                continue
            causes = moved & names
            if len(causes) != 1:
                raise ValueError(f"{output} at {time} ns moves with {sorted(causes)}")
            direction = "cell_rise" if now else "cell_fall"
            delay = table_delay(found, PREDRV, causes.pop(), output, "combinational", direction)
            changes.append((time + delay, output, "1" if now else "0"))
            values[output] = now
    return first, changes


def expected_block(parsed, start, inputs):
    first, enables = predrv_changes(parsed, start, inputs)
    sides = lsbuf_sides(parsed)
    initial, changes = {}, {}
    for pad, (p_en, n_en_n) in LINES.items():
        rename = {p_en: "P_EN", n_en_n: "N_EN_N"}
        line = [(time, rename[pin], value) for time, pin, value in enables if pin in rename]
        initial[pad], changes[pad] = lsbuf_changes(
            {"P_EN": first[p_en], "N_EN_N": first[n_en_n]}, line, sides)
    return initial, changes


def expected_lsbuf(parsed, start, inputs):
    initial, changes = lsbuf_changes(start, inputs, lsbuf_sides(parsed))
    return {"PAD": initial}, {"PAD": changes}


#------------------------------------------------------------------------------
# Simulator log and comparison
#------------------------------------------------------------------------------

@dataclass
class Log:
    start:   dict       # input pin: value at time 0
    inputs:  list       # [(ns, pin, value)] after time 0
    settled: dict       # pad: value before the first input change
    pads:    dict       # pad: [(ns, value)]
    end:     float


CHANGE  = re.compile(r"(?P<kind>input|pad) (?P<time>\d+\.\d+) (?P<pin>\w+) (?P<value>[01xz])")
SETTLED = re.compile(r"settled (?P<time>\d+\.\d+)(?P<pads>(?: \w+ [01xz])+)")
END     = re.compile(r"end (?P<time>\d+\.\d+)")


def read_log(text):
    start, inputs, pads, settled, end = {}, [], {}, None, None
    last = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        if end is not None:
            raise LogError(f"line {number} after the end: {line!r}")
        change, calm, final = CHANGE.fullmatch(line), SETTLED.fullmatch(line), END.fullmatch(line)
        match = change or calm or final
        if match is None:
            raise LogError(f"line {number} unparsed: {line!r}")
        time = float(match["time"])
        if time < last:
            raise LogError(f"line {number}: time goes back to {time}")
        last = time
        if final:
            end = time
        elif calm:
            words = calm["pads"].split()
            settled = dict(zip(words[::2], words[1::2]))
        elif change["kind"] == "pad":
            if settled is None:
                raise LogError(f"line {number}: a PAD change before the settled line")
            pads.setdefault(change["pin"], []).append((time, change["value"]))
        elif time == 0.0:
            start[change["pin"]] = change["value"]
        elif settled is None:
            raise LogError(f"line {number}: an input change before the settled line")
        else:
            inputs.append((time, change["pin"], change["value"]))
    if settled is None or end is None:
        raise LogError("the log has no settled line or no end")
    return Log(start, inputs, settled, pads, end)


def compare(initial, expected, log):
    """Misses of the logged PAD values and changes against the expected ones."""
    misses = []
    for pad in sorted(set(initial) | set(log.settled)):
        if initial.get(pad) != log.settled.get(pad):
            misses.append(f"{pad}: settled at {log.settled.get(pad)}, the tables give {initial.get(pad)}")
    for pad in sorted(set(expected) | set(log.pads)):
        want, seen = expected.get(pad, []), log.pads.get(pad, [])
        for index in range(max(len(want), len(seen))):
            if index >= len(seen):
                misses.append(f"{pad}: no change to {want[index][1]} near {want[index][0]:.3f} ns")
                break
            if index >= len(want):
                misses.append(f"{pad}: change to {seen[index][1]} at {seen[index][0]:.3f} ns "
                              "is not in the tables")
                break
            (time, value), (when, got) = want[index], seen[index]
            if value != got:
                misses.append(f"{pad}: change to {got} at {when:.3f} ns, the tables "
                              f"give {value} at {time:.3f} ns")
                break
            if abs(when - time) > TOLERANCE:
                misses.append(f"{pad}: change to {got} at {when:.3f} ns, {when - time:+.3f} ns "
                              f"off the tables' {time:.3f} ns")
    return misses


#------------------------------------------------------------------------------
# Simulator
#------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not on PATH")
    return path


def run(command, work):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SimulationError(f"{Path(command[0]).name} ended with {result.returncode}:\n"
                              f"{result.stdout}{result.stderr}")
    return result


def simulate(work, top, sources, options=()):
    """The log of the testbench top, compiled with iverilog and run by vvp."""
    image = work / f"{top}.vvp"
    run([tool("iverilog"), "-g2005", *options, "-s", top, "-o", str(image),
         *map(str, sources)], work)
    result = run([tool("vvp"), "-n", str(image)], work)
    if result.stderr:
        raise SimulationError(f"vvp wrote to stderr:\n{result.stderr}")
    return result.stdout


def model_copy(work, patch=None):
    """A copy of the LSBUF model, with patch applied where one is given."""
    folder = work / "copy"
    (folder / "cells").mkdir(parents=True)
    shutil.copy(CELLS / f"{LSBUF}.v", folder / "cells")
    if patch is not None:
        run([tool("patch"), "-p1", "--quiet", "-d", str(folder), "-i", str(patch)], work)
    return folder / "cells" / f"{LSBUF}.v"


def elaborate_block(work, program, sources, defines):
    if program == "iverilog":
        run([tool("iverilog"), "-g2005", *defines, "-s", "omslope_block",
             "-o", str(work / "block.vvp"), *sources], work)
    else:
        run([tool("yosys"), "-q", "-p", f"read_verilog {' '.join(defines)} {' '.join(sources)}; "
             "hierarchy -check -top omslope_block"], work)


def lsbuf_log(work, model, options=()):
    return read_log(simulate(work, "verilog_lsbuf_tb", [CASES / "verilog_lsbuf_tb.v", model], options))


def block_log(work, options=("-gspecify",)):
    sources = [CASES / "verilog_block_tb.v", BLOCK, *sorted(CELLS.glob("*.v"))]
    return read_log(simulate(work, "verilog_block_tb", sources, (*POWER, *options)))


def lsbuf_misses(log):
    return compare(*expected_lsbuf(library(), log.start, log.inputs), log)


def block_misses(log):
    return compare(*expected_block(library(), log.start, log.inputs), log)


#------------------------------------------------------------------------------
# Models against the tables
#------------------------------------------------------------------------------

# iverilog leaves specify paths out unless -gspecify is given; with it, a
# change lands at the later of the driver's delay and the path's
SPECIFY = {"gates": (), "paths": ("-gspecify",)}


@pytest.mark.parametrize("mode", sorted(SPECIFY))
def test_lsbuf_takes_the_tables(tmp_path, mode):
    log = lsbuf_log(tmp_path, CELLS / f"{LSBUF}.v", SPECIFY[mode])
    assert lsbuf_misses(log) == []
    assert [value for _, value in log.pads["PAD"]] == \
           ["1", "z", "0", "z", "1", "z", "0", "z", "1", "z", "0", "z", "1", "x", "0", "z", "0", "z"]


# PREDRV carries its delays in specify paths only, so the block needs -gspecify
def test_block_takes_the_tables(tmp_path):
    log = block_log(tmp_path)
    assert block_misses(log) == []
    assert [value for _, value in log.pads["DP"]] == ["1", "z", "0", "z", "1", "z"]
    assert [value for _, value in log.pads["DM"]] == ["0", "z", "1", "z", "0", "z"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="without -gspecify iverilog leaves out PREDRV's specify "
                   "paths, its only delays, so PAD changes come PREDRV's table delay (0.85 to "
                   "1.13 ns) early, over 1 ns for several of them")
def test_block_takes_the_tables_without_specify_paths(tmp_path):
    assert block_misses(block_log(tmp_path, options=())) == []


def test_driven_change_at_the_disable_time_fails(tmp_path):
    text = BUG.read_text()
    assert text.startswith("deliberate test bug:")
    log = lsbuf_log(tmp_path, model_copy(tmp_path, BUG))
    misses = lsbuf_misses(log)
    assert any(re.search(r"PAD: change to [01] at .* ns off", miss) for miss in misses), misses


#------------------------------------------------------------------------------
# Elaboration
#------------------------------------------------------------------------------

@pytest.mark.parametrize("program", ["iverilog", "yosys"])
def test_block_elaborates_with_power_pins(tmp_path, program):
    sources = [str(BLOCK), *(str(CELLS / f"{model}.v") for model in MODELS)]
    elaborate_block(tmp_path, program, sources, POWER)


@pytest.mark.parametrize("program", ["iverilog", "yosys"])
def test_block_without_power_pins_fails(tmp_path, program):
    sources = [str(BLOCK), *(str(CELLS / f"{model}.v") for model in MODELS)]
    with pytest.raises(SimulationError, match="VDD|VSS"):
        elaborate_block(tmp_path, program, sources, ())


@pytest.mark.parametrize("program", ["iverilog", "yosys"])
def test_block_without_a_model_fails(tmp_path, program):
    sources = [str(BLOCK), *(str(CELLS / f"{model}.v") for model in MODELS if model != "oms_bias")]
    with pytest.raises(SimulationError, match="oms_bias"):
        elaborate_block(tmp_path, program, sources, POWER)


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("define", [(), POWER], ids=["bare", "power"])
def test_model_elaborates_alone(tmp_path, model, define):
    path = str(CELLS / f"{model}.v")
    run([tool("iverilog"), "-g2005", *define, "-s", model, "-o", str(tmp_path / "model.vvp"),
         path], tmp_path)
    run([tool("yosys"), "-q", "-p", f"read_verilog {' '.join(define)} {path}; "
         f"hierarchy -check -top {model}"], tmp_path)


def test_every_cell_has_a_model():
    assert sorted(path.stem for path in CELLS.glob("*.spice")) == \
           sorted(path.stem for path in CELLS.glob("*.v"))


#------------------------------------------------------------------------------
# Comparator limits
#------------------------------------------------------------------------------

SIDES = Sides(up_on=100.0, up_off=2.0, down_on=110.0, down_off=3.0)

WALK = """\
input 0.000 P_EN 0
input 0.000 N_EN_N 1
settled 500.000 PAD z
input 1000.000 P_EN 1
pad {rise} PAD 1
input 2000.000 P_EN 0
pad {off} PAD z
end 3000.000
"""


def walk(rise=1100.0, off=2002.0):
    return WALK.format(rise=f"{rise:.3f}", off=f"{off:.3f}")


def walk_misses(text):
    log = read_log(text)
    initial, changes = lsbuf_changes(log.start, log.inputs, SIDES)
    return compare({"PAD": initial}, {"PAD": changes}, log)


def test_comparator_passes_the_tables():
    assert walk_misses(walk()) == []


@pytest.mark.parametrize("offset, passes", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_comparator_limit(offset, passes):
    misses = walk_misses(walk(rise=1100.0 + offset))
    assert (misses == []) == passes, misses


def test_comparator_missing_change_fails():
    text = walk().replace("pad 2002.000 PAD z\n", "")
    assert walk_misses(text) == ["PAD: no change to z near 2002.000 ns"]


def test_comparator_unexpected_change_fails():
    text = walk().replace("end 3000.000", "pad 2500.000 PAD 0\nend 3000.000")
    assert walk_misses(text) == ["PAD: change to 0 at 2500.000 ns is not in the tables"]


def test_comparator_wrong_level_fails():
    text = walk().replace("pad 1100.000 PAD 1", "pad 1100.000 PAD x")
    assert walk_misses(text) == ["PAD: change to x at 1100.000 ns, the tables give 1 at 1100.000 ns"]


def test_comparator_wrong_settled_value_fails():
    text = walk().replace("settled 500.000 PAD z", "settled 500.000 PAD 0")
    assert walk_misses(text) == ["PAD: settled at 0, the tables give z"]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("end 3000.000\n", ""),
    lambda text: text.replace("settled 500.000 PAD z\n", ""),
    lambda text: text.replace("pad 1100.000 PAD 1", "pad 1100.000 PAD 2"),
    lambda text: text.replace("pad 1100.000", "pad 1100,000"),
    lambda text: text + "end 3000.000\n",
    lambda text: text.replace("input 2000.000", "input 200.000"),
    lambda text: "VCD warning: something\n" + text,
    lambda text: "",
], ids=["no_end", "no_settled", "bad_value", "bad_time", "after_end", "time_back",
        "foreign_line", "empty"])
def test_garbled_log_fails(edit):
    with pytest.raises(LogError):
        read_log(edit(walk()))


def test_enable_pulse_shorter_than_its_delay_fails():
    enables = [(1000.0, "P_EN", "1"), (1001.0, "P_EN", "0")]
    with pytest.raises(ValueError, match="pulse"):
        lsbuf_changes({"P_EN": "0", "N_EN_N": "1"}, enables, SIDES)


@pytest.mark.parametrize("first", ["P_EN", "N_EN_N"])
def test_reference_goes_through_z_in_either_order(first):
    second = "N_EN_N" if first == "P_EN" else "P_EN"
    enables = [(1000.0, first, "0"), (1000.1, second, "0")]
    initial, changes = lsbuf_changes({"P_EN": "1", "N_EN_N": "1"}, enables, SIDES)
    off = 1000.0 + SIDES.up_off + (0.0 if first == "P_EN" else 0.1)
    on = 1000.0 + SIDES.down_on + (0.1 if first == "P_EN" else 0.0)
    assert initial == "1" and changes == [(pytest.approx(off), "z"), (pytest.approx(on), "0")]


def test_reference_illegal_state_is_x():
    initial, changes = lsbuf_changes({"P_EN": "1", "N_EN_N": "1"}, [(1000.0, "N_EN_N", "0")], SIDES)
    assert initial == "1" and changes == [(1110.0, "x")]


def test_missing_disable_table_fails():
    text = LIBERTY.read_text()
    start = text.index("cell (oms_lsbuf_integrator)")
    broken = specify.parse(text[:start] + text[start:].replace("three_state_disable", "combinational", 1))
    with pytest.raises(KeyError, match="three_state_disable|cell_fall"):
        lsbuf_sides(broken)


def test_two_causes_of_one_predrv_change_fail():
    inputs = [(1000.0, "DAT_P", "0"), (1000.0, "OE_N", "1")]
    with pytest.raises(ValueError, match="moves with"):
        predrv_changes(library(), {"DAT_P": "1", "DAT_M": "0", "OE_N": "0"}, inputs)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="iverilog is not on PATH"):
        simulate(tmp_path, "verilog_lsbuf_tb", [CASES / "verilog_lsbuf_tb.v"])
