#!/usr/bin/env python3
#==============================================================================
# spice.py               ngspice driver and figure reader
#==============================================================================

import argparse
import concurrent.futures
import fcntl
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
KIT        = "ihp-sg13g2"


#------------------------------------------------------------------------------
# Errors
#------------------------------------------------------------------------------

class SimulationError(Exception):
    def __init__(self, message, log=None):
        super().__init__(message)
        self.message = message
        self.log     = None if log is None else str(log)

    def __reduce__(self):
        return (type(self), (self.message, self.log))

    def __str__(self):
        if self.log is None:
            return self.message
        return f"{self.message} (log: {self.log})"


class FigureError(SimulationError):
    pass


#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    mos:  str
    res:  str
    cap:  str
    vdd:  float
    temp: float

    def __getitem__(self, field):
        if field not in self.__dataclass_fields__:
            raise KeyError(field)
        return getattr(self, field)


CORNERS = {
    "tt": Corner(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=3.3, temp=25.0),
    "ss": Corner(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=3.0, temp=125.0),
    "ff": Corner(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=3.6, temp=125.0),
}

LIBRARIES = (
    ("cornerMOShv.lib", "mos"),
    ("cornerRES.lib",   "res"),
    ("cornerCAP.lib",   "cap"),
)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_ngspice():
    return pdk_root() / KIT / "libs.tech" / "ngspice"


def number_text(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} must be finite, not {value!r}")
    return f"{value:g}"


def header(corner, temp=None, vdd=None):
    if corner not in CORNERS:
        known = ", ".join(CORNERS)
        raise ValueError(f"unknown corner {corner!r} (known: {known})")
    entry  = CORNERS[corner]
    models = kit_ngspice() / "models"

    lines = []
    for name, field in LIBRARIES:
        lines.append(f'.lib "{models / name}" {getattr(entry, field)}')
    lines.append(".temp " + number_text(entry.temp if temp is None else temp, "temp"))
    lines.append(".param vdd=" + number_text(entry.vdd if vdd is None else vdd, "vdd"))
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Figure reader
#------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

FIGURE_START = re.compile(r"^\s*([A-Za-z_@][^\s=]*)\s*=(?!=)(.*)$")
FIGURE_VALUE = re.compile(
    rf"^\s*({NUMBER})((?:\s+(?:targ|trig|at|from|to)=\s*{NUMBER})*)\s*$")

# ngspice's closing memory report has one line of the figure shape
REPORT_LINES = (
    re.compile(r"^\s*Stack = \d+ bytes\.\s*$"),
)


def figure_line(line):
    start = FIGURE_START.match(line)
    if start is None:
        return None
    if any(pattern.match(line) for pattern in REPORT_LINES):
        return None
    name, rest = start.group(1), start.group(2)
    value = FIGURE_VALUE.match(rest)
    if value is None:
        raise FigureError(f"figure {name} is not a number: {line.strip()!r}")
    return name, float(value.group(1))


def read_figures(text, expected=None):
    figures = {}
    for line in text.splitlines():
        found = figure_line(line)
        if found is None:
            continue
        name, value = found
        if name in figures and figures[name] != value:
            raise FigureError(
                f"figure {name} printed twice with different values: "
                f"{figures[name]!r} and {value!r}")
        figures[name] = value

    missing = [name for name in (expected or ()) if name not in figures]
    if missing:
        raise FigureError("missing figures: " + ", ".join(missing))
    return figures


#------------------------------------------------------------------------------
# Error lines
#------------------------------------------------------------------------------

ERROR_LINE = re.compile(
    r"\berror\b|\bfailed\b|timestep too small|singular matrix"
    r"|could not find a valid modelname|simulation\(s\) aborted"
    r"|\bunknown subckt\b|\bno such vector\b|is not available"
    r"|is not a valid .* line|\binterrupted\b",
    re.IGNORECASE)


# A singular matrix or a failed gmin stepping that ngspice then steps through
# (gmin or source stepping reported completed before the next analysis) left a
# valid operating point.
SINGULAR  = re.compile(r"singular matrix|gmin stepping failed", re.IGNORECASE)
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
ANALYSIS  = re.compile(r"^\s*Doing analysis at", re.IGNORECASE)


def error_lines(text):
    found = []
    singular = None
    for line in text.splitlines():
        if ANALYSIS.search(line) and singular is not None:
            found.append(singular)
            singular = None
        if RECOVERED.search(line):
            singular = None
            continue
        try:
            if figure_line(line) is not None:
                continue
        except FigureError:
            pass
        if SINGULAR.search(line):
            singular = singular or line.strip()
        elif ERROR_LINE.search(line):
            found.append(line.strip())
    if singular is not None:
        found.append(singular)
    return found


#------------------------------------------------------------------------------
# Ledger
#------------------------------------------------------------------------------

def ledger_path():
    configured = os.environ.get("OMS_LEDGER")
    if configured:
        return Path(configured)
    return REPOSITORY / "build" / "runs" / "ledger.tsv"


def folder_name(folder):
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(REPOSITORY))
    except ValueError:
        return str(folder)


def record(folder, seconds, status):
    path = ledger_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    line = f"{folder_name(folder)}\t{seconds:.3f}\t{status}\n"
    with open(path, "a", encoding="utf-8") as ledger:
        fcntl.flock(ledger, fcntl.LOCK_EX)
        ledger.write(line)
        ledger.flush()
        fcntl.flock(ledger, fcntl.LOCK_UN)


def read_ledger(path):
    """Runs, seconds and failed runs of the ledger, in total and by run folder's parent."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{folder_name(path)} does not exist, so no ngspice run was recorded")
    text = path.read_text(encoding="utf-8")

    # record() creates the ledger with its first line, so an empty ledger was
    # not left by a run and is refused rather than counted as no runs
    if not text:
        raise ValueError(f"{folder_name(path)} is empty, so it holds no run")

    totals  = [0, 0.0, 0]
    folders = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 3 or not fields[0] or not fields[2]:
            raise ValueError(f"{path}:{number}: garbled ledger line {line!r}")
        try:
            spent = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled seconds {fields[1]!r}")
        if not math.isfinite(spent) or spent < 0:
            raise ValueError(f"{path}:{number}: garbled seconds {fields[1]!r}")
        group = folders.setdefault(str(Path(fields[0]).parent), [0, 0.0, 0])
        for counts in (totals, group):
            counts[0] += 1
            counts[1] += spent
            counts[2] += fields[2] != "ok"
    return tuple(totals), {name: tuple(counts) for name, counts in folders.items()}


#------------------------------------------------------------------------------
# Single run
#------------------------------------------------------------------------------

def spiceinit_text():
    source = kit_ngspice() / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"kit spiceinit not found: {source}")

    kit   = str(pdk_root() / KIT)
    lines = []
    for line in source.read_text(encoding="utf-8").splitlines():
        if not line.strip().lower().startswith("osdi"):
            continue
        line = line.replace("$PDK_ROOT/$PDK", kit).replace("$PDK_ROOT", str(pdk_root()))
        line = line.replace("$PDK", KIT)
        path = Path(line.split(None, 1)[1].strip().strip("'\""))
        if not path.is_file():
            raise SimulationError(f"OSDI model not found: {path}")
        lines.append(line.strip())

    if not lines:
        raise SimulationError(f"no osdi lines in {source}")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def run(deck_text, folder, expected=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log    = folder / "run.log"
    output = folder / "ngspice.out"
    for stale in (log, output):
        stale.unlink(missing_ok=True)

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice not found on PATH", log)

    (folder / "deck.sp").write_text(deck_text, encoding="utf-8")
    (folder / ".spiceinit").write_text(spiceinit_text(), encoding="utf-8")

    environment = dict(os.environ)
    environment["OMP_NUM_THREADS"] = "1"
    environment["PDK"]             = KIT
    environment["PDK_ROOT"]        = str(pdk_root())

    start = time.monotonic()
    with open(output, "w", encoding="utf-8") as stream:
        result = subprocess.run(
            [ngspice, "-b", "deck.sp", "-o", "run.log"],
            cwd=folder, env=environment, stdin=subprocess.DEVNULL,
            stdout=stream, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start

    try:
        figures = check(result.returncode, log, output, expected)
    except SimulationError:
        record(folder, seconds, "failed")
        raise
    record(folder, seconds, "ok")
    return figures


def check(returncode, log, output, expected):
    text = checked_log(returncode, log, output)
    try:
        figures = read_figures(text, expected)
    except FigureError as failure:
        raise SimulationError(failure.message, log) from failure
    if not figures:
        raise SimulationError("ngspice printed no figures", log)
    return figures


def checked_log(returncode, log, output):
    """Text of the log of a run that exited cleanly and logged no error line."""
    log, output = Path(log), Path(output)
    if not log.is_file():
        raise SimulationError("ngspice wrote no log", log)
    text   = log.read_text(encoding="utf-8", errors="replace")
    screen = output.read_text(encoding="utf-8", errors="replace")

    if returncode != 0:
        raise SimulationError(f"ngspice exited with status {returncode}", log)
    errors = error_lines(text) + error_lines(screen)
    if errors:
        raise SimulationError("ngspice error: " + " | ".join(errors[:5]), log)
    return text


#------------------------------------------------------------------------------
# Process pool
#------------------------------------------------------------------------------

def job_limit():
    value = os.environ.get("OMS_JOBS")
    if value is None or value.strip() == "":
        return None
    try:
        limit = int(value)
    except ValueError:
        raise ValueError(f"OMS_JOBS must be a whole number, not {value!r}")
    if limit < 1:
        raise ValueError(f"OMS_JOBS must be at least 1, not {value!r}")
    return limit


# OMS_JOBS sets the pool outright, up to the cores this process may use;
# without it the pool takes the cores that the load average leaves free. A
# build step that follows a busy one sees a load of its predecessor, so the
# Makefile sets OMS_JOBS for the Liberty runs.
def free_cores():
    cores = len(os.sched_getaffinity(0))
    limit = job_limit()
    if limit is not None:
        return min(limit, cores)
    load = os.getloadavg()[0]
    return max(1, int(cores - load))


def run_job(job):
    return run(*job)


def run_many(jobs, workers=None):
    jobs = [tuple(job) for job in jobs]
    for job in jobs:
        if len(job) not in (2, 3):
            raise ValueError(f"a job is (deck_text, folder[, expected]), not {len(job)} items")
    if not jobs:
        return []

    if workers is None:
        workers = free_cores()
    elif workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")
    limit   = job_limit()
    workers = min(workers, len(jobs), limit or workers)

    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job) for job in jobs]
        concurrent.futures.wait(futures)

    results = []
    for future in futures:
        failure = future.exception()
        if failure is not None:
            raise failure
        results.append(future.result())
    return results


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m omslope.spice")
    parser.add_argument("--ledger", action="store_true",
                        help="print the ngspice runs recorded in the ledger")
    options = parser.parse_args(arguments)
    if not options.ledger:
        parser.print_usage(sys.stderr)
        return 2

    path  = ledger_path()
    cores = len(os.sched_getaffinity(0))
    try:
        (runs, seconds, failed), folders = read_ledger(path)
    except (OSError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print(f"ngspice runs recorded in {folder_name(path)}, by folder")
    width = max(len(name) for name in folders)
    for name, (count, spent, lost) in sorted(folders.items()):
        print(f"  {name:<{width}}  runs {count:>5}  seconds {spent:>8.1f}  failed {lost:>5}")
    print(f"ngspice_runs = {runs}")
    print(f"ngspice_seconds = {seconds:.1f}")
    print(f"ngspice_failed = {failed}")
    print(f"cores = {cores}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
