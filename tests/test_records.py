# ==============================================================================
#  test_records.py   figure records and the datasheet plot input
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ci_figures = load(Path("runs/ci_figures.py"))
plots = load(Path("doc/plots.py"))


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
