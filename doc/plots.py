# ==============================================================================
#  plots.py   makes the datasheet plots from recorded runs
# ==============================================================================

"""Makes doc/access_vdd.png, doc/failure_vdd.png and doc/qcrit_vdd.png from the records in runs/.

Usage: python3 doc/plots.py
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ACCESS_RECORD = ROOT / "runs/access_vdd_tt.txt"
QCRIT_RECORD = ROOT / "runs/qcrit_vdd.txt"
MODEL_RECORD = ROOT / "runs/model_curves.txt"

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
    """Model curves of runs/model_curves.py by corner, each a column name to a list."""
    lines = path.read_text().splitlines()
    header = [k for k, line in enumerate(lines) if line.split()[:2] == ["corner", "vdd"]]
    if len(header) != 1:
        raise SystemExit(f"plots: {path} holds {len(header)} tables of model curves, one expected")
    names = lines[header[0]].split()
    curves = {}
    for line in lines[header[0] + 1:]:
        if not line.strip():
            break
        fields = line.split()
        if len(fields) != len(names):
            raise SystemExit(f"plots: {path}: model curve row {line!r} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise SystemExit(f"plots: {path}: model curve row {line!r} is not numeric") from None
        corner = curves.setdefault(fields[0], {name: [] for name in names[1:]})
        for name, value in zip(names[1:], values):
            corner[name].append(value)
    if not curves:
        raise SystemExit(f"plots: {path} holds no model curve")
    return curves


def model_access(curves, corner="tt"):
    """Access curve of one corner by mode, as (vdd, ns) pairs."""
    if corner not in curves:
        raise SystemExit(f"plots: no model curve at {corner}")
    columns = curves[corner]
    return {mode: sorted(zip(columns["vdd"], columns[f"access_{label}_ns"])) for mode, label in MODES.items()}

# ------------------------------------------------------------------------------
#  Plots
# ------------------------------------------------------------------------------


def pyplot():
    # Imported here, so the records can be read where matplotlib is not installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def finish(figure, axes, note, path, **legend):
    axes.set_xlabel("VDD (V)")
    axes.set_xticks([1.08, 1.2, 1.32])
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(**{"fontsize": 8, **legend})
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot().close(figure)


def access_plot(runs, path, model=None):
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
    note = "tt, 27 C. Transistors: extracted array, schematic periphery, runs/access_vdd_tt.txt"
    if model:
        note += ".\nModel: model bench run at tt, runs/model_curves.txt"
    finish(figure, axes, note, path)


def failure_plot(curves, path):
    figure, axes = pyplot().subplots(figsize=SIZE)
    styles = (("read_fast_log10", "read, fast", "-"), ("read_margin_log10", "read, margin", ":"),
              ("write_log10", "write, fast", "--"))
    for corner, color in (("tt", "C0"), ("ss_hot", "C3")):
        if corner not in curves:
            raise SystemExit(f"plots: no model curve at {corner}")
        for column, label, style in styles:
            axes.plot(curves[corner]["vdd"], curves[corner][column], style, color=color, label=f"{corner}, {label}")
    axes.set_ylabel("Failure probability, log10")
    axes.set_ylim(-280, 0)
    finish(figure, axes, "One bit, one access. Model: model bench runs at tt and ss_hot, runs/model_curves.txt", path,
           fontsize=6.5, ncol=2, loc="lower left")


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
    curves = read_model(MODEL_RECORD)
    access_plot(read_record(ACCESS_RECORD), ROOT / "doc/access_vdd.png", model_access(curves))
    failure_plot(curves, ROOT / "doc/failure_vdd.png")
    qcrit_plot(read_record(QCRIT_RECORD), ROOT / "doc/qcrit_vdd.png")


if __name__ == "__main__":
    main()
