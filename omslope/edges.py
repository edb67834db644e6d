#!/usr/bin/env python3
#==============================================================================
# edges.py               edge figures of a transmitter transient
#==============================================================================

import sys
from dataclasses import dataclass

from omslope.waveform import post_main, read_columns

DATA_FILE   = "edges.dat"
COLUMNS     = ("time", "v(dp)", "v(dm)", "v(dat)")
LOW_SHARE   = 0.1
HIGH_SHARE  = 0.9
SETTLE_NS   = 20.0      # levels are averaged over this window before each transition
SETTLED     = 0.01      # largest spread within the window, as a share of the line's range


class EdgeError(Exception):
    pass


@dataclass
class Wave:
    time: list
    dp:   list
    dm:   list
    dat:  list


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

def read_wave(path):
    columns = read_columns(path, COLUMNS, EdgeError)
    return Wave(*(columns[name] for name in COLUMNS))


#------------------------------------------------------------------------------
# Waveform helpers
#------------------------------------------------------------------------------

def crossings(time, values, level, start, stop, sense):
    """Interpolated times where values cross level in the given sense (+1 up, -1 down)."""
    found = []
    for i in range(1, len(time)):
        if time[i] <= start or time[i - 1] >= stop:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if (sense > 0 and a < 0 <= b) or (sense < 0 and a > 0 >= b):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    return [t for t in found if start <= t <= stop]


def level_before(time, values, instant, what):
    window = [v for t, v in zip(time, values) if instant - SETTLE_NS * 1e-9 <= t < instant]
    if not window:
        raise EdgeError(f"{what}: no samples in the {SETTLE_NS:g} ns before {instant * 1e9:.1f} ns")
    if max(window) - min(window) > SETTLED * (max(values) - min(values)):
        raise EdgeError(f"{what}: not settled in the {SETTLE_NS:g} ns before {instant * 1e9:.1f} ns")
    return sum(window) / len(window)


def value_at(time, values, instant):
    for i in range(1, len(time)):
        if time[i - 1] <= instant <= time[i] and time[i] > time[i - 1]:
            share = (instant - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    raise EdgeError(f"{instant * 1e9:.1f} ns lies outside the waveform")


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def transitions(wave):
    """J to K and K to J instants; dat is the D+ data, low in J and high in K."""
    middle = (max(wave.dat) + min(wave.dat)) / 2
    end = wave.time[-1]
    rises = crossings(wave.time, wave.dat, middle, wave.time[0], end, +1)
    falls = crossings(wave.time, wave.dat, middle, wave.time[0], end, -1)
    if len(rises) != 1 or len(falls) != 1:
        raise EdgeError(f"expected one J to K and one K to J data edge, "
                        f"found {len(rises)} and {len(falls)}")
    if falls[0] <= rises[0]:
        raise EdgeError("the K to J data edge comes before the J to K edge")
    return rises[0], falls[0]


def edge(time, values, start, stop, high, low, sense, what):
    """Dead time and 10-90% time of one edge between two settled levels."""
    swing = high - low
    if swing <= 0:
        raise EdgeError(f"{what}: settled high level {high:.3f} V is not above low level {low:.3f} V")
    if sense > 0:
        first_level, last_level = low + LOW_SHARE * swing, low + HIGH_SHARE * swing
    else:
        first_level, last_level = low + HIGH_SHARE * swing, low + LOW_SHARE * swing
    # A glitch through the first level before the edge would start it early,
    # so the edge runs from the last first-level crossing before the first
    # last-level crossing.
    last = crossings(time, values, last_level, start, stop, sense)
    if not last:
        raise EdgeError(f"{what}: the edge does not complete before {stop * 1e9:.1f} ns")
    first = crossings(time, values, first_level, start, last[0], sense)
    if not first:
        raise EdgeError(f"{what}: the edge does not start before {last[0] * 1e9:.1f} ns")
    return first[-1] - start, last[0] - first[-1]


def crossover(wave, start, stop, sense, what):
    """First time and voltage at which D+ less D- changes sign in the given sense."""
    difference = [p - m for p, m in zip(wave.dp, wave.dm)]
    times = crossings(wave.time, difference, 0.0, start, stop, sense)
    if not times:
        raise EdgeError(f"{what}: D+ and D- do not cross before {stop * 1e9:.1f} ns")
    return times[0], value_at(wave.time, wave.dp, times[0])


def figures(wave):
    jk, kj = transitions(wave)
    end = wave.time[-1]

    # settled levels: J is D+ low and D- high
    dp_low  = level_before(wave.time, wave.dp, jk, "D+ in J")
    dm_high = level_before(wave.time, wave.dm, jk, "D- in J")
    dp_high = level_before(wave.time, wave.dp, kj, "D+ in K")
    dm_low  = level_before(wave.time, wave.dm, kj, "D- in K")

    # J to K: D+ rises, D- falls
    dead_dp_rise, tr_dp = edge(wave.time, wave.dp, jk, kj, dp_high, dp_low, +1, "D+ rise")
    dead_dm_fall, tf_dm = edge(wave.time, wave.dm, jk, kj, dm_high, dm_low, -1, "D- fall")
    cross_jk, vcross_jk = crossover(wave, jk, kj, +1, "J to K")

    # K to J: D+ falls, D- rises
    dead_dp_fall, tf_dp = edge(wave.time, wave.dp, kj, end, dp_high, dp_low, -1, "D+ fall")
    dead_dm_rise, tr_dm = edge(wave.time, wave.dm, kj, end, dm_high, dm_low, +1, "D- rise")
    cross_kj, vcross_kj = crossover(wave, kj, end, -1, "K to J")

    delay_jk = cross_jk - jk
    delay_kj = cross_kj - kj
    ns = 1e9
    return {
        "tr_dp_ns":         tr_dp * ns,
        "tf_dp_ns":         tf_dp * ns,
        "tr_dm_ns":         tr_dm * ns,
        "tf_dm_ns":         tf_dm * ns,
        "trf_dp":           tr_dp / tf_dp,
        "trf_dm":           tr_dm / tf_dm,
        "vcross_jk_v":      vcross_jk,
        "vcross_kj_v":      vcross_kj,
        "delay_jk_ns":      delay_jk * ns,
        "delay_kj_ns":      delay_kj * ns,
        "skew_ns":          abs(delay_jk - delay_kj) * ns,
        "dead_dp_fall_ns":  dead_dp_fall * ns,
        "dead_dm_rise_ns":  dead_dm_rise * ns,
        "dead_dp_rise_ns":  dead_dp_rise * ns,
        "dead_dm_fall_ns":  dead_dm_fall * ns,
        "dp_high_v":        dp_high,
        "dp_low_v":         dp_low,
        "dm_high_v":        dm_high,
        "dm_low_v":         dm_low,
    }


def main(argv=None):
    return post_main(argv, DATA_FILE, lambda path: figures(read_wave(path)), EdgeError, "edges")


if __name__ == "__main__":
    sys.exit(main())
