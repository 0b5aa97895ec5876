# ==============================================================================
#  ci_figures.py   figures of a sign-off run by bench and corner
# ==============================================================================

"""Prints every figure of a `signoff run` spec folder, by bench and run.

Usage: python3 runs/ci_figures.py FOLDER
FOLDER is the spec folder of the run (build/signoff/veecap/spec). A figure is
a line NAME = VALUE in the run's post.log, in its run.log where the bench has
no post step, or in its command.log. Runs of a mismatch row are summed up per
corner.
"""

import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")


def figures(run):
    for name in ("post.log", "run.log", "command.log"):
        log = run / name
        if not log.exists():
            continue
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
        if found:
            return found
    raise SystemExit(f"ci_figures: no figure in {run}")


def show(value):
    return f"{value:.6g}"


def bench_table(bench):
    runs = sorted(path for path in bench.iterdir() if path.is_dir())
    plain = [run for run in runs if not SAMPLE.match(run.name)]
    sampled = {}
    for run in runs:
        match = SAMPLE.match(run.name)
        if match:
            sampled.setdefault(match.group(1), []).append(run)

    lines = []
    for run in plain:
        found = figures(run)
        lines.append(f"  {run.name}")
        lines += [f"    {name:22s} {show(value)}" for name, value in found.items()]

    for where, group in sorted(sampled.items()):
        values = {}
        for run in group:
            for name, value in figures(run).items():
                values.setdefault(name, []).append(value)
        lines.append(f"  {where}, {len(group)} samples: lowest, highest, mean, sigma")
        for name, column in values.items():
            sigma = statistics.stdev(column) if len(column) > 1 else 0.0
            lines.append(f"    {name:22s} {show(min(column)):>10s} {show(max(column)):>10s} "
                         f"{show(statistics.mean(column)):>10s} {show(sigma):>10s}")
    return lines


def main(folder):
    spec = Path(folder)
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise SystemExit(f"ci_figures: no bench folder in {spec}")
    for bench in benches:
        print(bench.name)
        print("\n".join(bench_table(bench)))
        print()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
