#==============================================================================
# waveform.py            waveform tables written by ngspice wrdata
#==============================================================================

import math
import os
import sys
from pathlib import Path


def read_columns(path, names, error):
    """Columns of a wrdata table with a header of vector names, raising error on any flaw."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise error(f"{path}: empty waveform file")
    header = tuple(lines[0].split())
    if header != tuple(names):
        raise error(f"{path}: columns {header} are not {tuple(names)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise error(f"{path}:{number}: {len(words)} values, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: not a finite number: {line.strip()!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if len(time) < 3:
        raise error(f"{path}: fewer than three samples")
    # ngspice can print a breakpoint twice at seven digits, so equal times pass
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise error(f"{path}: time runs backwards")
    if time[-1] <= time[0]:
        raise error(f"{path}: time does not advance")
    return columns


def run_folder(argument, label):
    """The run folder given, or else $SIGNOFF_DIR; None, with a message, if neither is.

    There is no fallback to the working folder, where a stale table would be read."""
    if argument is not None:
        if not argument:
            print(f"{label}: the run folder argument is empty", file=sys.stderr)
            return None
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{label}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    return Path(folder)


def post_main(argv, data_file, figures, error, label):
    """Print the figures of the waveform in the run folder, as a signoff post script."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print(f"{label}: one run folder expected, not {len(argv)} arguments", file=sys.stderr)
        return 1
    folder = run_folder(argv[0] if argv else None, label)
    if folder is None:
        return 1

    try:
        values = figures(folder / data_file)
    except error as failure:
        print(f"{label}: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
