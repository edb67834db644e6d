#!/usr/bin/env python3
#==============================================================================
# jitter.py              source jitter of a transmitter over a data pattern
#==============================================================================

import sys

from omslope.edges import crossings
from omslope.waveform import post_main, read_columns

DATA_FILE   = "jitter.dat"
COLUMNS     = ("time", "v(dp)", "v(dm)", "v(dat)")
LEAST_EDGES = 4         # transitions that give two paired intervals


class JitterError(Exception):
    pass


#------------------------------------------------------------------------------
# Transitions and crossovers
#------------------------------------------------------------------------------

def data_edges(time, dat):
    """Data transitions as (instant, sense); dat is the D+ data, high in K."""
    middle = (max(dat) + min(dat)) / 2
    edges = [(t, +1) for t in crossings(time, dat, middle, time[0], time[-1], +1)]
    edges += [(t, -1) for t in crossings(time, dat, middle, time[0], time[-1], -1)]
    edges.sort()
    if len(edges) < LEAST_EDGES:
        raise JitterError(f"{len(edges)} data transitions, at least {LEAST_EDGES} are needed")
    return edges


def delays(time, dp, dm, dat):
    """Delay from each data transition to the crossover of D+ and D- that it causes."""
    edges = data_edges(time, dat)
    difference = [p - m for p, m in zip(dp, dm)]
    found = []
    for k, (start, sense) in enumerate(edges):
        stop = edges[k + 1][0] if k + 1 < len(edges) else time[-1]
        own = crossings(time, difference, 0.0, start, stop, sense)
        other = crossings(time, difference, 0.0, start, stop, -sense)
        if len(own) != 1 or other:
            raise JitterError(f"transition at {start * 1e9:.1f} ns: {len(own)} crossovers of its sense "
                              f"and {len(other)} of the other before {stop * 1e9:.1f} ns, expected one and none")
        found.append(own[0] - start)
    return found


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def figures(columns):
    """Largest errors of the intervals between crossovers one and two transitions apart.

    The data transitions lie on the nominal bit grid, so an interval's error
    is the difference of the delays at its two ends."""
    found = delays(columns["time"], columns["v(dp)"], columns["v(dm)"], columns["v(dat)"])
    next_errors = [b - a for a, b in zip(found, found[1:])]
    paired_errors = [c - a for a, c in zip(found, found[2:])]
    ns = 1e9
    return {
        "jitter_next_ns":   max(abs(e) for e in next_errors) * ns,
        "jitter_paired_ns": max(abs(e) for e in paired_errors) * ns,
        "delay_min_ns":     min(found) * ns,
        "delay_max_ns":     max(found) * ns,
    }


def read(path):
    return read_columns(path, COLUMNS, JitterError)


def main(argv=None):
    return post_main(argv, DATA_FILE, lambda path: figures(read(path)), JitterError, "jitter")


if __name__ == "__main__":
    sys.exit(main())
