#==============================================================================
# waves.py               synthetic transmitter waveforms for edge tests
#==============================================================================

from pathlib import Path

HEADER = "time v(dp) v(dm) v(dat)"


def ramp(t, start, duration, first, last):
    if t <= start:
        return first
    if t >= start + duration:
        return last
    return first + (last - first) * (t - start) / duration


def transmitter(jk=500e-9, kj=1200e-9, end=2000e-9, step=0.5e-9,
                dp=(3.3, 0.0), dm=(3.3, 0.2),
                dp_rise=(40e-9, 200e-9), dm_fall=(40e-9, 200e-9),
                dp_fall=(40e-9, 200e-9), dm_rise=(40e-9, 200e-9)):
    """Rows of a J to K and K to J transient; each edge is (delay, ramp duration).

    J is D+ low and D- high, K the reverse; dat is the D+ data."""
    rows = []
    count = int(round(end / step))
    for i in range(count + 1):
        t = i * step
        dat = 3.3 if jk <= t < kj else 0.0
        if t < kj:
            vp = ramp(t, jk + dp_rise[0], dp_rise[1], dp[1], dp[0])
            vm = ramp(t, jk + dm_fall[0], dm_fall[1], dm[0], dm[1])
        else:
            vp = ramp(t, kj + dp_fall[0], dp_fall[1], dp[0], dp[1])
            vm = ramp(t, kj + dm_rise[0], dm_rise[1], dm[1], dm[0])
        rows.append((t, vp, vm, dat))
    return rows


def write(path, rows, header=HEADER):
    lines = [header] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


#------------------------------------------------------------------------------
# Edges into and out of SE0
#------------------------------------------------------------------------------

SE0_HEADER = "time v(dp) v(dm) v(dat_p) v(dat_m)"

# states of bench/se0.sp from 500 ns, one bit apart: SE0 SE0 J K SE0 SE0 K
SE0_STATES = ("J", "SE0", "SE0", "J", "K", "SE0", "SE0", "K")
SE0_LEVELS = {"J": (0, 1), "K": (1, 0), "SE0": (0, 0)}


def se0_sequence(t0=500e-9, tbit=666.667e-9, step=0.5e-9, high=3.3, low=0.0,
                 edge=(40e-9, 200e-9), skew=0.0, states=SE0_STATES, edges=None):
    """Rows of the SE0 transient; each line ramps (delay, duration) after its data.

    edges maps a transition's index to its own (delay, duration); skew delays
    the change of the D- data behind that of the D+ data."""
    edges = edges or {}
    times = [t0 + (k - 1) * tbit for k in range(1, len(states))]
    end = t0 + (len(states) - 1) * tbit
    rows = []
    count = int(round(end / step))
    for i in range(count + 1):
        t = i * step
        data_p = SE0_LEVELS[states[0]][0]
        data_m = SE0_LEVELS[states[0]][1]
        for k, instant in enumerate(times, start=1):
            if t >= instant:
                data_p = SE0_LEVELS[states[k]][0]
            if t >= instant + skew:
                data_m = SE0_LEVELS[states[k]][1]
        lines = []
        for column in (0, 1):
            level = SE0_LEVELS[states[0]][column]
            value = high if level else low
            for k, instant in enumerate(times, start=1):
                if SE0_LEVELS[states[k]][column] == SE0_LEVELS[states[k - 1]][column] or t <= instant:
                    continue
                target = high if SE0_LEVELS[states[k]][column] else low
                delay, duration = edges.get(k, edge)
                value = ramp(t, instant + delay, duration, value, target)
            lines.append(value)
        rows.append((t, lines[0], lines[1], 3.3 * data_p, 3.3 * data_m))
    return rows
