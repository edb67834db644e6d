#!/usr/bin/env python3
#==============================================================================
# truth_table.py         levels and leakage of the truth-table rows
#==============================================================================

import sys
from dataclasses import dataclass

from omslope.waveform import post_main, read_columns

DATA_FILE = "truth_table.dat"
COLUMNS   = ("time", "v(dp)", "v(dm)", "i(vfdp)", "i(vfdm)", "v(dat_p)", "v(dat_m)",
             "v(oe_n)", "v(fsw)", "v(force)", "v(vdd)")
WINDOW_NS   = 50.0    # each figure is read over the last 50 ns of its state
SETTLED_V   = 0.01    # largest spread of a level within its window
MIN_SAMPLES = 2


class TruthError(Exception):
    pass


#------------------------------------------------------------------------------
# Schedule of bench/truth_table.sp
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    name:    str
    end_ns:  float
    dat_p:   int
    dat_m:   int
    oe_n:    int
    forced:  int        # 1 while the forcing switches are closed
    level:   int        # forcing level, 0 at VSS and 1 at VDD


SCHEDULE = (
    State("j",        1000.0,  0, 1, 0, 0, 0),
    State("zj_low",   1700.0,  0, 1, 1, 1, 0),
    State("zj_high",  2200.0,  0, 1, 1, 1, 1),
    State("k",        3200.0,  1, 0, 0, 0, 0),
    State("zk_low",   3900.0,  1, 0, 1, 1, 0),
    State("zk_high",  4400.0,  1, 0, 1, 1, 1),
    State("se0",      5400.0,  0, 0, 0, 0, 0),
)

# expected line levels of the driven rows (0 low against the pull-up, 1 high)
DRIVEN = {
    "j":   {"dp": 0, "dm": 1},
    "k":   {"dp": 1, "dm": 0},
    "se0": {"dp": 0, "dm": 0},
}


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

def read_data(path):
    return read_columns(path, COLUMNS, TruthError)


#------------------------------------------------------------------------------
# Windows
#------------------------------------------------------------------------------

def window(data, state):
    stop  = state.end_ns * 1e-9
    start = stop - WINDOW_NS * 1e-9
    if data["time"][-1] < stop * (1 - 1e-6):
        raise TruthError(f"{state.name}: the run ends at {data['time'][-1] * 1e9:.1f} ns, "
                         f"before {state.end_ns:g} ns")
    # both ends take a sample that rounding leaves a hair outside
    slack = stop * 1e-9
    rows  = [i for i, t in enumerate(data["time"]) if start - slack <= t <= stop + slack]
    if len(rows) < MIN_SAMPLES:
        raise TruthError(f"{state.name}: fewer than {MIN_SAMPLES} samples in its window")
    return rows


def logic(value, supply, what):
    if value < 0.2 * supply:
        return 0
    if value > 0.8 * supply:
        return 1
    raise TruthError(f"{what}: {value:.3f} V is neither low nor high")


def check_controls(data, state, rows):
    """The deck's controls must match the schedule throughout the window."""
    for i in rows:
        supply = data["v(vdd)"][i]
        where  = f"{state.name} at {data['time'][i] * 1e9:.1f} ns"
        found = (logic(data["v(dat_p)"][i], supply, where + " dat_p"),
                 logic(data["v(dat_m)"][i], supply, where + " dat_m"),
                 logic(data["v(oe_n)"][i], supply, where + " oe_n"),
                 logic(data["v(fsw)"][i], 1.0, where + " force switch"))
        wanted = (state.dat_p, state.dat_m, state.oe_n, state.forced)
        if found != wanted:
            raise TruthError(f"{where}: controls {found} are not the schedule's {wanted}")
        if state.forced:
            level = logic(data["v(force)"][i], supply, where + " forcing level")
            if level != state.level:
                raise TruthError(f"{where}: forcing level {level} is not {state.level}")


def settled_level(data, column, rows, what):
    values = [data[column][i] for i in rows]
    if max(values) - min(values) > SETTLED_V:
        raise TruthError(f"{what}: not settled in the last {WINDOW_NS:g} ns "
                         f"({min(values):.4f} to {max(values):.4f} V)")
    return sum(values) / len(values)


def largest_current_ua(data, column, rows):
    return max(abs(data[column][i]) for i in rows) * 1e6


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def figures(data):
    values, lows, highs, leaks = {}, [], [], []

    for state in SCHEDULE:
        rows = window(data, state)
        check_controls(data, state, rows)
        if state.name in DRIVEN:
            for line, high in DRIVEN[state.name].items():
                level = settled_level(data, f"v({line})", rows, f"{line} in {state.name}")
                name  = f"{'voh' if high else 'vol'}_{state.name}_{line}_v"
                values[name] = level
                (highs if high else lows).append(level)
        else:
            for line in ("dp", "dm"):
                current = largest_current_ua(data, f"i(vf{line})", rows)
                values[f"ileak_{state.name}_{line}_ua"] = current
                leaks.append(current)

    if not lows or not highs or not leaks:
        raise TruthError("the schedule lacks a driven or high-impedance row")
    values["vol_v"]    = max(lows)
    values["voh_v"]    = min(highs)
    values["ileak_ua"] = max(leaks)
    return values


def main(argv=None):
    return post_main(argv, DATA_FILE, lambda path: figures(read_data(path)), TruthError, "truth_table")


if __name__ == "__main__":
    sys.exit(main())
