#==============================================================================
# test_jitter.py         source jitter from synthetic pattern waveforms
#==============================================================================

import re
import tomllib
from pathlib import Path

import pytest

import waves
from omslope import jitter

BIT       = 667e-9           # on the 0.5 ns sample grid, unlike the bench's 666.667 ns
START     = 500e-9
PATTERN   = "JKJKKJJJKJ"        # the bench's bits after the idle J, then J
RAMP      = 200e-9
DATA_RAMP = 1e-9                # the data crosses mid-level 0.5 ns after its edge
STEP      = 0.5e-9


def transitions(pattern=PATTERN):
    """Data transitions as (instant, sense) on the bit grid, after an idle J."""
    found, level = [], "J"
    for k, bit in enumerate(pattern):
        if bit != level:
            found.append((START + k * BIT, +1 if bit == "K" else -1))
            level = bit
    return found


def pattern_rows(delays, pattern=PATTERN, end=None):
    """Rows of a pattern where each transition's line ramps start a delay after
    its data edge; equal opposite ramps cross halfway, RAMP / 2 later."""
    edges = transitions(pattern)
    assert len(delays) == len(edges)
    end = end or edges[-1][0] + BIT
    rows = []
    for i in range(int(round(end / STEP)) + 1):
        t = i * STEP
        dat, dp, dm = 0.0, 0.0, 3.3
        for (start, sense), delay in zip(edges, delays):
            if t >= start:
                low, high = (0.0, 3.3) if sense > 0 else (3.3, 0.0)
                dat = waves.ramp(t, start, DATA_RAMP, low, high)
                dp = waves.ramp(t, start + delay, RAMP, low, high)
                dm = waves.ramp(t, start + delay, RAMP, high, low)
        rows.append((t, dp, dm, dat))
    return rows


def measure(tmp_path, delays, **shape):
    path = waves.write(tmp_path / jitter.DATA_FILE, pattern_rows(delays, **shape))
    return jitter.figures(jitter.read(path))


#------------------------------------------------------------------------------
# Hand-computed patterns
#------------------------------------------------------------------------------

def test_pattern_has_runs_of_one_two_and_three():
    edges = transitions()
    gaps = [round((b[0] - a[0]) / BIT) for a, b in zip(edges, edges[1:])]
    assert gaps == [1, 1, 2, 3, 1]
    assert [sense for _, sense in edges] == [+1, -1, +1, -1, +1, -1]


def test_equal_delays_give_no_jitter(tmp_path):
    values = measure(tmp_path, [100e-9] * 6)
    assert values["jitter_next_ns"] == pytest.approx(0, abs=0.05)
    assert values["jitter_paired_ns"] == pytest.approx(0, abs=0.05)
    assert values["delay_min_ns"] == pytest.approx(100 + 100 - 0.5, abs=0.05)


def test_skew_shows_in_the_next_transition_only(tmp_path):
    # J to K crossovers 30 ns later than K to J: every bit is 30 ns long or
    # short, while transitions of one sense keep their spacing
    values = measure(tmp_path, [130e-9, 100e-9] * 3)
    assert values["jitter_next_ns"] == pytest.approx(30, abs=0.05)
    assert values["jitter_paired_ns"] == pytest.approx(0, abs=0.05)


def test_history_shows_in_paired_transitions(tmp_path):
    # the K to J after three bits of J comes 7 ns late: its bit grows by 7 ns
    # and the pair around it by 7 ns; the next bit shrinks by 7 ns
    delays = [100e-9] * 6
    delays[4] = 107e-9
    values = measure(tmp_path, delays)
    assert values["jitter_next_ns"] == pytest.approx(7, abs=0.05)
    assert values["jitter_paired_ns"] == pytest.approx(7, abs=0.05)
    assert values["delay_max_ns"] == pytest.approx(107 + 100 - 0.5, abs=0.05)


@pytest.mark.parametrize("second, fifth", [(12e-9, 5e-9), (5e-9, 12e-9)])
def test_largest_paired_error_wins_in_both_orders(tmp_path, second, fifth):
    # the second transition late gives the pair from it to the fourth an
    # error of minus that much, the fifth late gives the pair from the third
    # to it plus that much; 12 ns wins whichever comes first
    delays = [100e-9] * 6
    delays[1] += second
    delays[4] += fifth
    values = measure(tmp_path, delays)
    assert values["jitter_paired_ns"] == pytest.approx(12, abs=0.05)


@pytest.mark.parametrize("error_ns, over", [(24.9, False), (25.1, True)])
def test_next_transition_just_either_side_of_25_ns(tmp_path, error_ns, over):
    delays = [100e-9, 100e-9 + error_ns * 1e-9] * 3
    values = measure(tmp_path, delays)
    assert (values["jitter_next_ns"] > 25) is over


@pytest.mark.parametrize("error_ns, over", [(9.9, False), (10.1, True)])
def test_paired_just_either_side_of_10_ns(tmp_path, error_ns, over):
    delays = [100e-9] * 6
    delays[3] = 100e-9 + error_ns * 1e-9
    values = measure(tmp_path, delays)
    assert (values["jitter_paired_ns"] > 10) is over


#------------------------------------------------------------------------------
# Waveforms that cannot be measured
#------------------------------------------------------------------------------

def test_missing_crossover_fails(tmp_path):
    # the last K to J never completes before the end of the run
    rows = pattern_rows([100e-9] * 6)
    last = transitions()[-1][0]
    rows = [(t, p, m, d) if t < last else (t, 3.3, 0.0, d) for t, p, m, d in rows]
    path = waves.write(tmp_path / jitter.DATA_FILE, rows)
    with pytest.raises(jitter.JitterError, match="0 crossovers"):
        jitter.figures(jitter.read(path))


def test_double_crossover_fails(tmp_path):
    # D+ falls back through D- for 20 ns after the first J to K crossover
    rows = pattern_rows([100e-9] * 6)
    first = transitions()[0][0]
    rows = [(t, 0.0, m, d) if first + 300e-9 <= t < first + 320e-9 else (t, p, m, d)
            for t, p, m, d in rows]
    path = waves.write(tmp_path / jitter.DATA_FILE, rows)
    with pytest.raises(jitter.JitterError, match="crossovers"):
        jitter.figures(jitter.read(path))


def test_too_few_transitions_fail(tmp_path):
    path = waves.write(tmp_path / jitter.DATA_FILE, pattern_rows([100e-9] * 2, pattern="JKJ"))
    with pytest.raises(jitter.JitterError, match="at least 4"):
        jitter.figures(jitter.read(path))


def test_garbled_file_fails(tmp_path):
    path = waves.write(tmp_path / jitter.DATA_FILE, pattern_rows([100e-9] * 6))
    lines = path.read_text().splitlines()
    lines[100] = "5e-08 3.3 x 0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(jitter.JitterError):
        jitter.read(path)


def test_main_prints_figures_and_fails_on_missing_data(tmp_path, capsys):
    waves.write(tmp_path / jitter.DATA_FILE, pattern_rows([100e-9] * 6))
    assert jitter.main([str(tmp_path)]) == 0
    assert "jitter_next_ns = " in capsys.readouterr().out
    assert jitter.main([str(tmp_path / "none")]) == 1


#------------------------------------------------------------------------------
# The bench against the limits file
#------------------------------------------------------------------------------

ROOT   = Path(__file__).resolve().parent.parent
SCALES = {"n": 1e-9, "u": 1e-6, "p": 1e-12}


def bench_bits(text):
    """Bits of the data source of bench/jitter.sp: J where dat is low, K where high,
    sampled in the middle of each bit after t0."""
    params = {name: float(number) * SCALES.get(unit, 1.0)
              for line in text.splitlines() if line.lower().startswith(".param")
              for name, number, unit in re.findall(r"(\w+)=([0-9.]+)([nup]?)", line)}
    source = re.search(r"^vdat\s+dat\s+0\s+pwl\((.*?)\)\s*$", text.replace("\n+", " "), re.M | re.S)
    assert source, "bench/jitter.sp has no vdat pwl source"
    words = source.group(1).split()
    points = []
    for time, level in zip(words[0::2], words[1::2]):
        value = lambda word: eval(word.strip("{}"), {"__builtins__": {}}, dict(params, vdd=3.3))
        points.append((value(time), value(level)))
    assert points == sorted(points), "the pwl times do not rise"

    def level_at(t):
        before = [v for u, v in points if u <= t]
        return before[-1] if before else points[0][1]

    # the last transition is followed by one bit of J, where the run ends
    stop = float(re.search(r"^tran\s+\S+\s+([0-9.]+)n", text, re.M).group(1)) * 1e-9
    count = int((stop - params["t0"]) / params["tbit"]) - 1
    return " ".join("K" if level_at(params["t0"] + (k + 0.5) * params["tbit"]) > 1.65 else "J"
                    for k in range(count))


def limits_patterns():
    data = tomllib.loads((ROOT / "signoff" / "omslope.limits.toml").read_text())
    found = set()
    for row in data.get("spec", []):
        if row.get("figure", "").startswith("jitter."):
            match = re.search(r"bits ([JK](?: [JK])+)", row.get("about", ""))
            assert match, f"jitter row {row.get('name')} names no bits"
            found.add(match.group(1))
    return found


def test_bench_bits_are_the_pattern_of_the_limits_file():
    patterns = limits_patterns()
    assert len(patterns) == 1, f"the jitter rows name {len(patterns)} patterns"
    assert bench_bits((ROOT / "bench" / "jitter.sp").read_text()) == patterns.pop()


def test_bench_bits_see_a_changed_bit():
    text = (ROOT / "bench" / "jitter.sp").read_text()
    assert "{t0+8*tbit} 0" in text
    moved = text.replace("{t0+8*tbit} 0      {t0+8*tbit+tdat}", "{t0+7*tbit} 0      {t0+7*tbit+tdat}")
    assert bench_bits(moved) == "J K J K K J J K K"
