# ==============================================================================
#  model_bench_cost.py   model bench deck cost and figures, two runs
# ==============================================================================

"""Prints the cost of each deck of two model bench runs and every figure of both.

Usage: python3 runs/model_bench_cost.py BEFORE AFTER
BEFORE and AFTER are corner folders of `signoff sim` runs of the model bench
(OUT/spec/model/CORNER). A deck's cost is the wall time from the writing of
its deck to the last write of its log, on the one core that the bench runs
its decks on one after another. A figure is a line NAME = VALUE of the
folder's command.log.
"""

import re
import sys
from pathlib import Path

DECKS = ("access", "current", "periphery", "control", "output", "qcrit", "snm", "offset", "flip")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def deck_seconds(run):
    found = {}
    for deck in DECKS:
        text, log = run / f"{deck}.sp", run / f"{deck}.log"
        if not text.is_file() or not log.is_file():
            raise SystemExit(f"model_bench_cost: {deck} deck or log missing in {run}")
        found[deck] = log.stat().st_mtime - text.stat().st_mtime
    return found


def figures(run):
    log = run / "command.log"
    if not log.is_file():
        raise SystemExit(f"model_bench_cost: no command.log in {run}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise SystemExit(f"model_bench_cost: no figure in {log}")
    return found


def change_pct(before, after):
    return 100 * (after - before) / abs(before) if before else float("nan")


def main(before_folder, after_folder):
    before, after = Path(before_folder), Path(after_folder)
    cost_before, cost_after = deck_seconds(before), deck_seconds(after)
    figures_before, figures_after = figures(before), figures(after)
    if figures_before.keys() != figures_after.keys():
        raise SystemExit("model_bench_cost: the two runs print different figures")

    print(f"  {'deck':10s} {'before (s)':>10s} {'after (s)':>10s}")
    for deck in DECKS:
        print(f"  {deck:10s} {cost_before[deck]:10.1f} {cost_after[deck]:10.1f}")
    total_before, total_after = sum(cost_before.values()), sum(cost_after.values())
    print(f"  {'all decks':10s} {total_before:10.1f} {total_after:10.1f}")
    print()

    print(f"  {'figure':34s} {'before':>12s} {'after':>12s} {'change %':>9s}")
    for name, value in figures_before.items():
        print(f"  {name:34s} {value:12.6g} {figures_after[name]:12.6g} {change_pct(value, figures_after[name]):9.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 runs/model_bench_cost.py BEFORE AFTER")
    main(sys.argv[1], sys.argv[2])
