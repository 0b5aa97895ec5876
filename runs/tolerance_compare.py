# ==============================================================================
#  tolerance_compare.py   edges of two runs of one functional bench
# ==============================================================================

"""Compares every saved edge of two runs of the same whole-macro deck.

Usage: python3 runs/tolerance_compare.py REFERENCE RUN NAME
REFERENCE and RUN are run folders holding NAME.txt (checkerboard or
invariants), written by the same deck and stimulus under two sets of
simulator options. An edge is a crossing of half the supply after TSTART.
Prints, for each saved vector, the edge count of both runs and the largest
and mean shift, and the largest change of a wordline's pulse.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from veecap import waves  # noqa: E402

FIXED = ("time", "vdd", "tcyc", "tstart")


def edges(columns, name, start):
    time = columns["time"]
    value = columns[name]
    level = 0.5 * columns["vdd"]
    above = value > level
    index = np.where((above[1:] != above[:-1]) & (time[:-1] > start))[0]
    found = []
    for k in index:
        fraction = (level[k] - value[k]) / (value[k + 1] - value[k])
        found.append((time[k] + fraction * (time[k + 1] - time[k]), bool(above[k + 1])))
    return found


def pulses(found):
    widths = []
    for (rise, up), (fall, down) in zip(found, found[1:]):
        if up and not down:
            widths.append(fall - rise)
    return widths


def main(reference_folder, run_folder, bench):
    reference = waves.read(Path(reference_folder) / f"{bench}.txt")
    run = waves.read(Path(run_folder) / f"{bench}.txt")
    start = float(reference["tstart"][0])
    worst_shift = 0.0
    worst_pulse = 0.0
    mismatched = []

    print(f"{'vector':10s} {'edges':>6s} {'edges':>6s} {'max shift':>10s} {'mean shift':>11s} {'max pulse change':>17s}")
    print(f"{'':10s} {'ref':>6s} {'run':>6s} {'ps':>10s} {'ps':>11s} {'%':>17s}")
    for name in reference:
        if name in FIXED or name not in run:
            continue
        ours = edges(run, name, start)
        theirs = edges(reference, name, start)
        if len(ours) != len(theirs) or any(a[1] != b[1] for a, b in zip(ours, theirs)):
            mismatched.append(name)
            print(f"{name:10s} {len(theirs):6d} {len(ours):6d} {'differ':>10s}")
            continue
        if not ours:
            continue
        shifts = np.array([a[0] - b[0] for a, b in zip(ours, theirs)]) * 1e12
        change = 0.0
        for new, old in zip(pulses(ours), pulses(theirs)):
            change = max(change, abs(new - old) / old * 100)
        worst_shift = max(worst_shift, float(np.max(np.abs(shifts))))
        if name.startswith("wl"):
            worst_pulse = max(worst_pulse, change)
        print(f"{name:10s} {len(theirs):6d} {len(ours):6d} {np.max(np.abs(shifts)):10.1f} "
              f"{np.mean(shifts):11.1f} {change:17.2f}")

    print(f"largest shift {worst_shift:.1f} ps, largest wordline pulse change {worst_pulse:.2f}%, "
          f"vectors whose edges differ in number or sense: {len(mismatched)}")
    return 1 if mismatched else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    sys.exit(main(*sys.argv[1:]))
