# ==============================================================================
#  waves.py   waveform files and edge measurements
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise WaveError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names):
            raise WaveError(f"{path}:{number}: {len(values)} values for {len(names)} vectors")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): table[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Every time that value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for step in steps:
        t0, t1, v0, v1 = time[step], time[step + 1], value[step], value[step + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t0)
    return np.array(found)


def first_crossing(time, value, level, rising=True, after=-math.inf, before=math.inf):
    times = crossings(time, value, level, rising)
    times = times[(times > after) & (times < before)]
    return float(times[0]) if len(times) else None


def last_crossing(time, value, level, rising=True, after=-math.inf, before=math.inf):
    times = crossings(time, value, level, rising)
    times = times[(times > after) & (times < before)]
    return float(times[-1]) if len(times) else None


def at(time, value, moment):
    if moment < time[0] or moment > time[-1]:
        raise WaveError(f"{moment:.4g} s is outside the run")
    return float(np.interp(moment, time, value))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run one bench's measurement on its run folder; any failure exits non-zero."""
    try:
        report(measure(run_folder()))
    except WaveError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
