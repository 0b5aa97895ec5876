# ==============================================================================
#  test_records.py   figure records and the datasheet plot input
# ==============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from scipy import stats

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ci_figures = load(Path("runs/ci_figures.py"))
model_curves = load(Path("runs/model_curves.py"))
plots = load(Path("doc/plots.py"))
model_bench_cost = load(Path("runs/model_bench_cost.py"))


def run_folder(spec, bench, run, log, text):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / log).write_text(text)

# ------------------------------------------------------------------------------
#  runs/ci_figures.py
# ------------------------------------------------------------------------------


def test_figures_come_from_post_log_before_run_log(tmp_path):
    run_folder(tmp_path, "access", "tt_mode_0", "post.log", "access_ns = 2.5\nsplit_mv = 300\n")
    (tmp_path / "access/tt_mode_0/run.log").write_text("access_ns = 9.9\n")
    assert ci_figures.figures(tmp_path / "access/tt_mode_0") == {"access_ns": 2.5, "split_mv": 300.0}


def test_padded_measure_lines_are_not_figures(tmp_path):
    run_folder(tmp_path, "column", "sf_cold", "run.log", "tpre                =  4.1e-09\nflip_ps = 1200\n")
    assert ci_figures.figures(tmp_path / "column/sf_cold") == {"flip_ps": 1200.0}


def test_samples_are_summed_up_in_both_orders(tmp_path):
    for sample, value in ((1, 30.0), (2, 10.0), (3, 20.0)):
        run_folder(tmp_path, "snm", f"fs_hot_sample_{sample}", "post.log", f"read_snm_mv = {value}\n")
    lines = ci_figures.bench_table(tmp_path / "snm")
    assert lines[0] == "  fs_hot, 3 samples: lowest, highest, mean, sigma"
    assert lines[1].split() == ["read_snm_mv", "10", "30", "20", "10"]


def test_run_without_figures_fails(tmp_path):
    run_folder(tmp_path, "qcrit", "tt", "run.log", "no bracket\n")
    with pytest.raises(SystemExit):
        ci_figures.bench_table(tmp_path / "qcrit")


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "runs/ci_figures.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0

# ------------------------------------------------------------------------------
#  doc/plots.py records
# ------------------------------------------------------------------------------

RECORD = """Header text
  with an indented line: of prose

access
  tt_mode_0_vdd_1.32
    access_ns              1.7
  tt_mode_0_vdd_1.08
    access_ns              2.6
  tt_mode_0_vdd_1.2
    access_ns              2.05
  tt_mode_1_vdd_1.2
    access_ns              2.5
"""


def test_sweep_is_sorted_by_supply(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text(RECORD)
    runs = plots.read_record(record)
    assert plots.sweep(runs, "tt_mode_0_", "access_ns") == [(1.08, 2.6), (1.2, 2.05), (1.32, 1.7)]


def test_sweep_missing_a_supply_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text(RECORD)
    with pytest.raises(SystemExit):
        plots.sweep(plots.read_record(record), "tt_mode_1_", "access_ns")


def test_sweep_missing_its_figure_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text(RECORD)
    with pytest.raises(SystemExit):
        plots.sweep(plots.read_record(record), "tt_mode_0_", "split_mv")


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("access_ns 2.6\n")
    with pytest.raises(SystemExit):
        plots.read_record(record)


def test_committed_records_give_three_supplies():
    access = plots.read_record(plots.ACCESS_RECORD)
    qcrit = plots.read_record(plots.QCRIT_RECORD)
    for mode in (0, 1):
        assert len(plots.sweep(access, f"tt_mode_{mode}_", "access_ns")) == 3
    for corner in ("tt", "fs_hot"):
        assert len(plots.sweep(qcrit, f"{corner}_", "qcrit_fc")) == 3

# ------------------------------------------------------------------------------
#  doc/plots.py model curves
# ------------------------------------------------------------------------------

MODEL_RECORD = """Model curves at tt
==================

  corner    figure                bench    refit
  tt        access_fast_ns        2.0      2.0

  corner    vdd   access_fast_ns  access_margin_ns  read_fast_log10  read_margin_log10  write_log10
  tt        1.32  1.7  2.1  -180  -210  -40
  tt        1.08  2.5  3.1  -150  -150  -70
  ss_hot    1.08  3.2  4.0  -130  -130  -50
"""


def test_model_curves_by_corner_and_mode(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text(MODEL_RECORD)
    curves = plots.read_model(record)
    assert sorted(curves) == ["ss_hot", "tt"]
    assert curves["tt"]["write_log10"] == [-40.0, -70.0]
    assert plots.model_access(curves) == {0: [(1.08, 2.5), (1.32, 1.7)], 1: [(1.08, 3.1), (1.32, 2.1)]}


def test_model_curve_row_short_of_a_column_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text(MODEL_RECORD.replace("-210  -40", "-210"))
    with pytest.raises(SystemExit):
        plots.read_model(record)


def test_model_curve_row_not_numeric_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text(MODEL_RECORD.replace("-150  -150", "-150  nothing"))
    with pytest.raises(SystemExit):
        plots.read_model(record)


def test_model_record_without_curves_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text(MODEL_RECORD.split("  corner    vdd")[0])
    with pytest.raises(SystemExit):
        plots.read_model(record)


def test_model_access_of_a_missing_corner_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text(MODEL_RECORD)
    with pytest.raises(SystemExit):
        plots.model_access(plots.read_model(record), "ff_cold")


def test_committed_model_record_gives_both_corners_over_the_supply_range():
    curves = plots.read_model(plots.MODEL_RECORD)
    for corner in ("tt", "ss_hot"):
        assert curves[corner]["vdd"][0] == 1.08 and curves[corner]["vdd"][-1] == 1.32
        assert len(curves[corner]["vdd"]) == 13

# ------------------------------------------------------------------------------
#  runs/model_curves.py
# ------------------------------------------------------------------------------

# Block figures in printed units, flat in supply but for the cell and replica currents
BLOCKS = {
    "cell_current_ua": (40, 50, 60), "rbl_current_ua": (400, 500, 600),
    "bl_capacitance_ff": (40,) * 3, "rbl_capacitance_ff": (100,) * 3,
    "control_delay_ps": (800,) * 3, "decode_delay_ps": (600,) * 3, "skew_ps": (0,) * 3,
    "trip_fast_ps": (100,) * 3, "trip_margin_ps": (400,) * 3, "output_delay_ps": (400,) * 3,
    "write_pulse_ps": (2000,) * 3, "offset_mean_mv": (0,) * 3, "offset_sigma_mv": (10,) * 3,
    "snm_mean_mv": (150,) * 3, "snm_sigma_mv": (20,) * 3, "flip_mean_ps": (800,) * 3,
    "flip_sigma_ps": (100,) * 3, "qcrit_fc": (20, 22, 24),
}
TAGS = ("v1p08", "v1p20", "v1p32")


def log10_sf(z):
    return stats.norm.logsf(z) / math.log(10)


def bench_log(**changes):
    lines = []
    for key, values in BLOCKS.items():
        name, unit = key.rsplit("_", 1)
        lines += [f"block_{name}_{tag}_{unit} = {value}" for tag, value in zip(TAGS, values)]

    # 1.2 V: replica 100 fF over 0.6 V at 500 uA is 120 ps, split 50 uA over 220 ps into 40 fF
    figures = {"access_fast_ns": 2.02, "access_margin_ns": 2.32, "split_fast_mv": 275.0}
    for tag, replica, current in zip(TAGS, (135, 120, 110), (40, 50, 60)):
        split_fast = current * (replica + 100) / 40
        split_margin = current * (replica + 400) / 40
        snm = log10_sf(150 / 20)
        figures[f"read_fail_fast_log10_{tag}"] = max(snm, log10_sf(split_fast / 10))
        figures[f"read_fail_margin_log10_{tag}"] = max(snm, log10_sf(split_margin / 10))
        figures[f"write_fail_log10_{tag}"] = log10_sf(1200 / 100)
    figures.update(changes)
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def run_folder_of_model(tmp_path, log=None, header="* tt\n.temp 27\n.param vdd=1.2\n"):
    folder = tmp_path / "model/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(bench_log() if log is None else log)
    (folder / "header.spice").write_text(header)
    return folder


def test_refit_gives_known_access_at_each_mode(tmp_path):
    run = model_curves.corner_curves(run_folder_of_model(tmp_path))
    assert (run["corner"], run["supply"], run["temperature"]) == ("tt", 1.2, 27.0)
    row = next(row for row in run["rows"] if row[0] == 1.2)
    assert row[1] == pytest.approx(2.02, rel=1e-6)
    assert row[2] == pytest.approx(2.32, rel=1e-6)
    assert row[5] == pytest.approx(log10_sf(12), abs=1e-6)


def test_refit_against_a_wrong_bench_figure_fails(tmp_path):
    for name, value in (("access_fast_ns", 4.04), ("access_margin_ns", 2.02), ("write_fail_log10_v1p20", -3.0)):
        with pytest.raises(SystemExit):
            model_curves.corner_curves(run_folder_of_model(tmp_path / name, bench_log(**{name: value})))


def test_missing_block_figure_fails(tmp_path):
    log = "".join(line + "\n" for line in bench_log().splitlines() if not line.startswith("block_skew_v1p32"))
    with pytest.raises(SystemExit):
        model_curves.corner_curves(run_folder_of_model(tmp_path, log))


def test_garbled_log_line_fails(tmp_path):
    with pytest.raises(SystemExit):
        model_curves.corner_curves(run_folder_of_model(tmp_path, bench_log() + "model bench: error\n"))


def test_header_without_supply_fails(tmp_path):
    with pytest.raises(SystemExit):
        model_curves.corner_curves(run_folder_of_model(tmp_path, header="* tt\n.temp 27\n"))


def test_record_names_its_command_and_folders(tmp_path):
    run = model_curves.corner_curves(run_folder_of_model(tmp_path))
    text = model_curves.record([run], "python3 runs/model_curves.py FOLDER")
    assert "  python3 runs/model_curves.py FOLDER" in text
    assert str(run["folder"]) in text
    record = tmp_path / "record.txt"
    record.write_text(text)
    access = plots.model_access(plots.read_model(record))
    assert dict(access[0])[1.2] == pytest.approx(2.02, abs=1e-4)


# ------------------------------------------------------------------------------
#  runs/model_bench_cost.py
# ------------------------------------------------------------------------------

def model_run(folder, seconds=10.0, figures="access_ns = 2.0\nsplit_mv = 300\n"):
    folder.mkdir(parents=True)
    for k, deck in enumerate(model_bench_cost.DECKS):
        start = 1000.0 + 100 * k
        (folder / f"{deck}.sp").write_text("* deck\n")
        (folder / f"{deck}.log").write_text("log\n")
        os.utime(folder / f"{deck}.sp", (start, start))
        os.utime(folder / f"{deck}.log", (start + seconds, start + seconds))
    (folder / "command.log").write_text(figures)
    return folder


def test_deck_cost_runs_from_deck_to_log(tmp_path):
    cost = model_bench_cost.deck_seconds(model_run(tmp_path / "run", seconds=12.5))
    assert list(cost) == list(model_bench_cost.DECKS)
    assert all(value == pytest.approx(12.5) for value in cost.values())


def test_deck_without_log_fails(tmp_path):
    run = model_run(tmp_path / "run")
    (run / "offset.log").unlink()
    with pytest.raises(SystemExit):
        model_bench_cost.deck_seconds(run)


def test_runs_with_different_figures_fail(tmp_path):
    before = model_run(tmp_path / "before")
    after = model_run(tmp_path / "after", figures="access_ns = 2.1\n")
    with pytest.raises(SystemExit):
        model_bench_cost.main(before, after)


def test_figure_change_is_printed_in_percent(tmp_path, capsys):
    before = model_run(tmp_path / "before", seconds=20.0)
    after = model_run(tmp_path / "after", seconds=5.0, figures="access_ns = 2.1\nsplit_mv = 300\n")
    model_bench_cost.main(before, after)
    lines = capsys.readouterr().out.splitlines()
    assert next(line for line in lines if "all decks" in line).split()[-2:] == ["180.0", "45.0"]
    assert next(line for line in lines if "access_ns" in line).split()[-1] == "5.000"
