#!/usr/bin/env python3
#==============================================================================
# se0.py                 edge figures into and out of SE0
#==============================================================================

import sys

from omslope.edges import EdgeError, crossings, edge, level_before
from omslope.waveform import post_main, read_columns

DATA_FILE = "se0.dat"
COLUMNS   = ("time", "v(dp)", "v(dm)", "v(dat_p)", "v(dat_m)")
GROUPED   = 5e-9        # data changes closer than this are one transition

# line states by (D+ data, D- data)
STATES = {(0, 1): "J", (1, 0): "K", (0, 0): "SE0"}

# the order of bench/se0.sp, and the edge that each transition gives:
# (from, to, line, sense, figure)
SEQUENCE = (
    ("J",   "SE0", "dm", -1, "tf_dm_j_se0_ns"),
    ("SE0", "J",   "dm", +1, "tr_dm_se0_j_ns"),
    ("J",   "K",   None, 0,  None),
    ("K",   "SE0", "dp", -1, "tf_dp_k_se0_ns"),
    ("SE0", "K",   "dp", +1, "tr_dp_se0_k_ns"),
)


class Se0Error(EdgeError):
    pass


#------------------------------------------------------------------------------
# States
#------------------------------------------------------------------------------

def data_changes(time, values):
    middle = (max(values) + min(values)) / 2
    return (crossings(time, values, middle, time[0], time[-1], +1)
            + crossings(time, values, middle, time[0], time[-1], -1))


def state_at(columns, instant):
    """Line state from the data levels at an instant."""
    bits = []
    for name in ("v(dat_p)", "v(dat_m)"):
        values = columns[name]
        middle = (max(values) + min(values)) / 2
        for t, value in zip(columns["time"], values):
            if t >= instant:
                bits.append(1 if value > middle else 0)
                break
        else:
            raise Se0Error(f"{instant * 1e9:.1f} ns lies outside the waveform")
    state = STATES.get(tuple(bits))
    if state is None:
        raise Se0Error(f"data {bits} at {instant * 1e9:.1f} ns is no state of J, K or SE0")
    return state


def transitions(columns):
    """Instants and states of each transition, changes of both data lines grouped."""
    time = columns["time"]
    changes = sorted(data_changes(time, columns["v(dat_p)"]) + data_changes(time, columns["v(dat_m)"]))
    if not changes:
        raise Se0Error("the data never changes")
    groups = [[changes[0]]]
    for instant in changes[1:]:
        if instant - groups[-1][-1] < GROUPED:
            groups[-1].append(instant)
        else:
            groups.append([instant])
    found = []
    for group in groups:
        before = state_at(columns, group[0] - GROUPED)
        after = state_at(columns, group[-1] + GROUPED)
        found.append((group[0], before, after))
    order = [(before, after) for _, before, after in found]
    expected = [(first, last) for first, last, *_ in SEQUENCE]
    if order != expected:
        raise Se0Error(f"transitions {order} are not {expected}")
    return [instant for instant, _, _ in found]


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def figures(columns):
    time = columns["time"]
    lines = {"dp": columns["v(dp)"], "dm": columns["v(dm)"]}
    instants = transitions(columns)
    ends = instants[1:] + [time[-1]]
    values = {}
    for (first, last, line, sense, figure), start, stop in zip(SEQUENCE, instants, ends):
        if figure is None:
            continue
        what = f"{'D+' if line == 'dp' else 'D-'} {first} to {last}"
        wave = lines[line]
        before = level_before(time, wave, start, f"{what}, before")
        after = level_before(time, wave, stop, f"{what}, after")
        high, low = (after, before) if sense > 0 else (before, after)
        dead, duration = edge(time, wave, start, stop, high, low, sense, what)
        values[figure] = duration * 1e9
        values["dead_" + figure[3:]] = dead * 1e9
    return values


def read(path):
    return read_columns(path, COLUMNS, Se0Error)


def main(argv=None):
    return post_main(argv, DATA_FILE, lambda path: figures(read(path)), EdgeError, "se0")


if __name__ == "__main__":
    sys.exit(main())
