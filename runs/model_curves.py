# ==============================================================================
#  model_curves.py   model access and failure curves from bench runs
# ==============================================================================

"""Refits the model from the block figures of model bench runs and prints its curves.

Usage: python3 runs/model_curves.py FOLDER...
Each FOLDER is a run folder of the model bench (SPEC/model/CORNER), holding the
bench's command.log and the header.spice that names its corner and supply. The
model is fitted from the block_* figures exactly as veecap/model_bench.py fits
it, and the refit must give back the bench's own printed figures.
"""

import hashlib
import re
import shlex
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from veecap import model, model_bench, model_decks  # noqa: E402

GRID = np.round(np.linspace(1.08, 1.32, 13), 3)
COLUMNS = ("access_fast_ns", "access_margin_ns", "read_fast_log10", "read_margin_log10", "write_log10")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
CORNER = re.compile(r"^\*\s*(\S+)\s*$")
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", re.IGNORECASE)
TEMPERATURE = re.compile(r"^\.temp\s+(-?[0-9.]+)\s*$", re.IGNORECASE)

# Refit against the bench's printed figures, which carry six digits
TIME_TOLERANCE = 1e-4
LOG_TOLERANCE = 0.01

# ------------------------------------------------------------------------------
#  Run folder
# ------------------------------------------------------------------------------


def read_figures(log):
    if not log.is_file():
        raise SystemExit(f"model_curves: {log} is missing")
    found = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise SystemExit(f"model_curves: {log}:{number} is not a figure: {line!r}")
        found[match.group(1)] = float(match.group(2))
    if not found:
        raise SystemExit(f"model_curves: no figure in {log}")
    return found


def read_corner(header):
    if not header.is_file():
        raise SystemExit(f"model_curves: {header} is missing")
    lines = header.read_text().splitlines()
    corner = CORNER.match(lines[0]) if lines else None
    supply = [SUPPLY.match(line) for line in lines]
    temperature = [TEMPERATURE.match(line) for line in lines]
    supply = [match for match in supply if match]
    temperature = [match for match in temperature if match]
    if not corner or len(supply) != 1 or len(temperature) != 1:
        raise SystemExit(f"model_curves: {header} does not name one corner, supply and temperature")
    return corner.group(1), float(supply[0].group(1)), float(temperature[0].group(1))


def block_figures(figures):
    """Block figures in SI units at the model's three supplies."""
    blocks = {}
    for name in model.Model.NAMES:
        unit, scale = model_bench.UNITS[name]
        values = []
        for supply in model.SUPPLIES:
            key = f"block_{name}_{model_decks.label(supply)}_{unit}"
            if key not in figures:
                raise SystemExit(f"model_curves: block figure {key} is missing")
            values.append(figures[key] / scale)
        blocks[name] = values
    return blocks

# ------------------------------------------------------------------------------
#  Curves and refit check
# ------------------------------------------------------------------------------


def curve_row(fitted, supply):
    return (fitted.access(supply, 0) * 1e9, fitted.access(supply, 1) * 1e9,
            fitted.read_failure_log10(supply, 0), fitted.read_failure_log10(supply, 1),
            fitted.write_failure_log10(supply))


def refit_pairs(fitted, figures, supply):
    """(name, bench figure, refit figure, log scale) for every figure the refit must repeat."""
    pairs = [("access_fast_ns", fitted.access(supply, 0) * 1e9, False),
             ("access_margin_ns", fitted.access(supply, 1) * 1e9, False),
             ("split_fast_mv", fitted.split(supply, 0) * 1e3, False)]
    for point in model.SUPPLIES:
        tag = model_decks.label(point)
        pairs += [(f"read_fail_fast_log10_{tag}", fitted.read_failure_log10(point, 0), True),
                  (f"read_fail_margin_log10_{tag}", fitted.read_failure_log10(point, 1), True),
                  (f"write_fail_log10_{tag}", fitted.write_failure_log10(point), True)]
    checked = []
    for name, refit, logarithmic in pairs:
        if name not in figures:
            raise SystemExit(f"model_curves: bench figure {name} is missing")
        bench = figures[name]
        off = abs(refit - bench) if logarithmic else abs(refit - bench) / abs(bench)
        if off > (LOG_TOLERANCE if logarithmic else TIME_TOLERANCE):
            raise SystemExit(f"model_curves: refit {name} = {refit:.6g} against the bench's {bench:.6g}")
        checked.append((name, bench, refit))
    return checked


def corner_curves(folder):
    folder = Path(folder)
    log = folder / "command.log"
    figures = read_figures(log)
    corner, supply, temperature = read_corner(folder / "header.spice")
    try:
        fitted = model.Model(block_figures(figures))
        rows = [(point,) + curve_row(fitted, point) for point in GRID]
    except model.ModelError as error:
        raise SystemExit(f"model_curves: {folder}: {error}") from None
    return {
        "folder": folder, "corner": corner, "supply": supply, "temperature": temperature,
        "digest": hashlib.sha256(log.read_bytes()).hexdigest()[:16],
        "rows": rows, "checked": refit_pairs(fitted, figures, supply),
    }

# ------------------------------------------------------------------------------
#  Record
# ------------------------------------------------------------------------------


def record(runs, command):
    corners = " and ".join(run["corner"] for run in runs)
    title = f"Model curves at {corners}"
    lines = [title, "=" * len(title), "",
             "Made by runs/model_curves.py, from the project root:", "", f"  {command}", "",
             "It refits veecap.model.Model from the block_* figures of each model bench",
             "run folder below, as veecap/model_bench.py fits it, and checks that the",
             "refit gives back the bench's own printed figures.", "",
             "  corner    VDD (V)  temp (C)  run folder, sha256 of its command.log (first 16)"]
    for run in runs:
        lines.append(f"  {run['corner']:9s} {run['supply']:7.2f}  {run['temperature']:8.0f}  "
                     f"{run['folder']}, {run['digest']}")

    lines += ["", "Refit against the bench's figures:", "",
              f"  {'corner':9s} {'figure':32s} {'bench':>12s} {'refit':>12s}"]
    for run in runs:
        for name, bench, refit in run["checked"]:
            lines.append(f"  {run['corner']:9s} {name:32s} {bench:12.6g} {refit:12.6g}")

    lines += ["", "Model curves. Access from CE in ns, failure probability of one bit and",
              "one access as log10:", "",
              "  corner    vdd    " + "  ".join(f"{name:>17s}" for name in COLUMNS)]
    for run in runs:
        for row in run["rows"]:
            values = "  ".join(f"{value:17.4f}" for value in row[1:])
            lines.append(f"  {run['corner']:9s} {row[0]:5.2f}  {values}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if not arguments:
        raise SystemExit("usage: python3 runs/model_curves.py FOLDER...")
    runs = [corner_curves(folder) for folder in arguments]
    command = shlex.join(["python3", "runs/model_curves.py"] + arguments)
    sys.stdout.write(record(runs, command))


if __name__ == "__main__":
    main(sys.argv[1:])
