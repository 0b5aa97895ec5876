# ==============================================================================
#  test_snm.py   read SNM script on ideal inverter curves
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from veecap import snm

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.0
STEP = 1e-3


def ideal_inverter(threshold):
    """A rail-to-rail inverter that switches within one sweep step at threshold."""
    swept = np.round(np.arange(0, VDD + STEP / 2, STEP), 9)
    out = np.interp(swept, [0, threshold, threshold + STEP, VDD], [VDD, VDD, 0, 0])
    return swept, out


def write_curves(folder, q_threshold, qb_threshold):
    """snm_q.txt from the inverter that drives Q, snm_qb.txt from the one that drives QB."""
    for name, threshold in (("snm_q.txt", q_threshold), ("snm_qb.txt", qb_threshold)):
        np.savetxt(folder / name, np.column_stack(ideal_inverter(threshold)))


def run_script(folder):
    return subprocess.run([sys.executable, "-m", "veecap.snm", str(folder)], cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


# ------------------------------------------------------------------------------
#  Known squares
# ------------------------------------------------------------------------------

# With ideal inverters switching at tq (driving Q) and tqb (driving QB), the lobe
# holding Q = 0 has a square of min(tqb, 1 - tq) and the lobe holding Q = 1 one
# of min(tq, 1 - tqb).

def test_symmetric_cell_gives_half_supply():
    lobe_q0, lobe_q1 = snm.lobes(*ideal_inverter(0.5), *ideal_inverter(0.5))
    assert lobe_q0 == pytest.approx(0.5, abs=2e-3)
    assert lobe_q1 == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("q_threshold, qb_threshold, lobe_q0, lobe_q1", [
    (0.5, 0.3, 0.3, 0.5),
    (0.3, 0.5, 0.5, 0.3),
    (0.6, 0.45, 0.4, 0.55),
    (0.45, 0.6, 0.55, 0.4),
])
def test_unequal_lobes(q_threshold, qb_threshold, lobe_q0, lobe_q1):
    found = snm.lobes(*ideal_inverter(q_threshold), *ideal_inverter(qb_threshold))
    assert found == pytest.approx((lobe_q0, lobe_q1), abs=2e-3)


@pytest.mark.parametrize("q_threshold, qb_threshold, expected_mv", [
    (0.5, 0.3, 300.0),
    (0.3, 0.5, 300.0),
    (0.62, 0.4, 380.0),
    (0.4, 0.62, 380.0),
])
def test_script_prints_smaller_lobe(tmp_path, q_threshold, qb_threshold, expected_mv):
    write_curves(tmp_path, q_threshold, qb_threshold)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["read_snm_mv"] == pytest.approx(expected_mv, abs=2)
    assert min(found["lobe_q0_mv"], found["lobe_q1_mv"]) == found["read_snm_mv"]
    assert max(found["lobe_q0_mv"], found["lobe_q1_mv"]) > expected_mv + 50


def test_monostable_cell_has_no_margin():
    swept = np.linspace(0, VDD, 1001)
    weak = 0.75 * VDD - 0.5 * swept
    lobe_q0, lobe_q1 = snm.lobes(swept, weak, swept, weak)
    assert lobe_q0 <= 1e-3
    assert lobe_q1 <= 1e-3


def test_one_collapsed_lobe():
    lobe_q0, lobe_q1 = snm.lobes(*ideal_inverter(0.8), *ideal_inverter(0.9))
    assert lobe_q0 == pytest.approx(0.2, abs=2e-3)
    assert lobe_q1 == pytest.approx(0.1, abs=2e-3)


def test_reads_folder_from_environment(tmp_path):
    write_curves(tmp_path, 0.5, 0.3)
    done = subprocess.run([sys.executable, "-m", "veecap.snm"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["read_snm_mv"] == pytest.approx(300, abs=2)


# ------------------------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    write_curves(tmp_path, 0.5, 0.5)
    (tmp_path / "snm_qb.txt").unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "read_snm_mv" not in done.stdout


@pytest.mark.parametrize("text", [
    "",
    "0.0 1.0\n0.1 oops\n",
    "0.0 1.0 0.5\n" * 20,
    "".join(f"{x:.3f} nan\n" for x in np.linspace(0, 1, 20)),
    "".join(f"{1 - x:.3f} {x:.3f}\n" for x in np.linspace(0, 1, 20)),
])
def test_garbled_file_fails(tmp_path, text):
    write_curves(tmp_path, 0.5, 0.5)
    (tmp_path / "snm_q.txt").write_text(text)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "read_snm_mv" not in done.stdout


def test_no_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "veecap.snm"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
