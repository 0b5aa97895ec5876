# ==============================================================================
#  plots.py   makes the datasheet plots from recorded runs
# ==============================================================================

"""Makes doc/access_vdd.png and doc/qcrit_vdd.png from the records in runs/.

Usage: python3 doc/plots.py [--access-model CSV]
The optional CSV (columns mode, vdd, access_ns) is drawn as the model's curve
beside the transistor points of the access plot.
"""

import argparse
import csv
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ACCESS_RECORD = ROOT / "runs/access_vdd_tt.txt"
QCRIT_RECORD = ROOT / "runs/qcrit_vdd.txt"

RUN = re.compile(r"^  (\S+)$")
FIGURE = re.compile(r"^    ([a-z0-9_]+)\s+(\S+)$")
SUPPLY = re.compile(r"_vdd_([0-9.]+)$")
MODES = {0: "fast", 1: "margin"}
SIZE = (4.6, 3.2)
DPI = 100

# ------------------------------------------------------------------------------
#  Records
# ------------------------------------------------------------------------------


def read_record(path):
    """Figures of a record printed by runs/ci_figures.py, by run folder name."""
    runs, current = {}, None
    for line in path.read_text().splitlines():
        run = RUN.match(line)
        if run:
            current = runs.setdefault(run.group(1), {})
            continue
        figure = FIGURE.match(line)
        if figure and current is not None:
            current[figure.group(1)] = float(figure.group(2))
    if not runs:
        raise SystemExit(f"plots: no run in {path}")
    return runs


def sweep(runs, prefix, figure):
    """(vdd, value) pairs of the runs whose folder name starts with prefix."""
    points = []
    for name, figures in runs.items():
        supply = SUPPLY.search(name)
        if name.startswith(prefix) and supply:
            if figure not in figures:
                raise SystemExit(f"plots: {figure} missing from run {name}")
            points.append((float(supply.group(1)), figures[figure]))
    if len(points) != 3:
        raise SystemExit(f"plots: {len(points)} supplies for {prefix}, three expected")
    return sorted(points)


def read_model(path):
    curves = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            curves.setdefault(int(row["mode"]), []).append((float(row["vdd"]), float(row["access_ns"])))
    return {mode: sorted(points) for mode, points in curves.items()}

# ------------------------------------------------------------------------------
#  Plots
# ------------------------------------------------------------------------------


def pyplot():
    # Imported here, so the records can be read where matplotlib is not installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def finish(figure, axes, note, path):
    axes.set_xlabel("VDD (V)")
    axes.set_xticks([1.08, 1.2, 1.32])
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot().close(figure)


def access_plot(runs, path, model=None, model_source=None):
    """Access time at tt by mode; model maps a mode to (vdd, ns) pairs."""
    figure, axes = pyplot().subplots(figsize=SIZE)
    for mode, label in MODES.items():
        vdd, access = zip(*sweep(runs, f"tt_mode_{mode}_", "access_ns"))
        axes.plot(vdd, access, "o", label=f"{label}, transistors")
        if model and mode in model:
            model_vdd, model_access = zip(*model[mode])
            axes.plot(model_vdd, model_access, "-", color=axes.lines[-1].get_color(),
                      label=f"{label}, model")
    axes.set_ylabel("Read access from CE (ns)")
    axes.set_ylim(bottom=0)
    note = "tt, 27 C. Extracted array, schematic periphery. runs/access_vdd_tt.txt"
    if model:
        note += f". Model: {model_source}"
    finish(figure, axes, note, path)


def qcrit_plot(runs, path):
    figure, axes = pyplot().subplots(figsize=SIZE)
    for corner, label in (("tt", "tt, 27 C"), ("fs_hot", "fs_hot, 125 C")):
        vdd, charge = zip(*sweep(runs, f"{corner}_", "qcrit_fc"))
        axes.plot(vdd, charge, "o-", label=label)
    axes.axhline(12, color="0.3", linestyle="--", linewidth=0.8, label="limit, 12 fC")
    axes.set_ylabel("Critical charge (fC)")
    axes.set_ylim(bottom=0)
    finish(figure, axes, "Lowest of both nodes and polarities. Extracted bit cell. runs/qcrit_vdd.txt", path)


def main():
    parser = argparse.ArgumentParser(description="Makes the datasheet plots from recorded runs.")
    parser.add_argument("--access-model", type=Path, help="model access time, CSV of mode, vdd, access_ns")
    arguments = parser.parse_args()

    model = read_model(arguments.access_model) if arguments.access_model else None
    access_plot(read_record(ACCESS_RECORD), ROOT / "doc/access_vdd.png", model, arguments.access_model)
    qcrit_plot(read_record(QCRIT_RECORD), ROOT / "doc/qcrit_vdd.png")


if __name__ == "__main__":
    main()
