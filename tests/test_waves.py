# ==============================================================================
#  test_waves.py   waveform reading and edge times
# ==============================================================================

import numpy as np
import pytest

from veecap import waves


def test_read_names_and_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(Q0) v(xdut.pchb)\n 0 0 1\n 1e-9 1.2 0\n")
    table = waves.read(path)
    assert list(table) == ["time", "q0", "xdut.pchb"]
    assert table["q0"][1] == 1.2


@pytest.mark.parametrize("text", ["", "time q0\n", "time q0\n0 0\n1e-9 x\n", "time q0\n0 0\n1e-9\n",
                                  "q0 time\n0 0\n1 1\n", "time q0\n1e-9 0\n0 1\n", "time q0\n0 0\n1e-9 nan\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.txt")


def test_crossing_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert waves.first_crossing(time, value, 0.25, rising=True) == pytest.approx(0.25)
    assert waves.first_crossing(time, value, 0.25, rising=False) == pytest.approx(1.75)
    assert waves.last_crossing(time, value, 0.5, rising=True) == pytest.approx(2.5)
    assert waves.first_crossing(time, value, 0.5, rising=True, after=1.0) == pytest.approx(2.5)
    assert waves.first_crossing(time, value, 2.0) is None


def test_sample_outside_the_run_fails():
    with pytest.raises(waves.WaveError):
        waves.at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_main_exits_non_zero_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        waves.main(lambda folder: {})
    assert stop.value.code == 1
