# ==============================================================================
#  test_energy.py   read energy by block on known currents
# ==============================================================================

import numpy as np
import pytest

from veecap import energy, patterns, waves

VDD, TCYC, TSTART, STEP = 1.2, 10e-9, 30e-9, 5e-12


def pulse(time, start, width, amps):
    return amps * ((time >= start) & (time < start + width))


def table_with(cycles, currents):
    time = np.arange(0, TSTART + len(cycles) * TCYC, STEP)
    table = {"time": time, "vdd": np.full_like(time, VDD), "tcyc": np.full_like(time, TCYC),
             "tstart": np.full_like(time, TSTART)}
    table.update({f"i_{name}": current(time) for name, current in currents.items()})
    return table


def read_begin(cycles):
    return TSTART + max(i for i, c in enumerate(cycles) if c.op == "read") * TCYC


def test_each_block_gets_its_own_charge():
    cycles = patterns.energy()
    begin = read_begin(cycles)
    # timing 1 mA for 1 ns (1.2 pJ), array 0.5 mA for 1 ns (0.6 pJ), both with
    # current in the cycle before that must not count
    table = table_with(cycles, {
        "timing": lambda t: pulse(t, begin + 2e-9, 1e-9, 1e-3) + pulse(t, begin - 5e-9, 1e-9, 3e-3),
        "array": lambda t: pulse(t, begin + 4e-9, 1e-9, 0.5e-3) + pulse(t, begin + 11e-9, 1e-9, 3e-3)})
    result = energy.block_energies(table, cycles, ["timing", "array"])
    assert result["timing"] == pytest.approx(1.2, rel=0.02)
    assert result["array"] == pytest.approx(0.6, rel=0.02)


def test_blocks_in_the_other_order():
    cycles = patterns.energy()
    begin = read_begin(cycles)
    table = table_with(cycles, {"timing": lambda t: pulse(t, begin + 2e-9, 1e-9, 0.5e-3),
                                "array": lambda t: pulse(t, begin + 4e-9, 1e-9, 1e-3)})
    result = energy.block_energies(table, cycles, ["array", "timing"])
    assert result["timing"] == pytest.approx(0.6, rel=0.02)
    assert result["array"] == pytest.approx(1.2, rel=0.02)


def test_missing_block_fails():
    cycles = patterns.energy()
    table = table_with(cycles, {"timing": lambda t: 0 * t})
    with pytest.raises(waves.WaveError):
        energy.block_energies(table, cycles, ["timing", "rowdec"])


def test_run_that_ends_early_fails():
    cycles = patterns.energy()
    table = table_with(cycles, {"timing": lambda t: 0 * t})
    short = table["time"] < read_begin(cycles) + 5e-9
    table = {name: values[short] for name, values in table.items()}
    with pytest.raises(waves.WaveError):
        energy.block_energies(table, cycles, ["timing"])


def test_sequence_without_read_fails():
    cycles = [cycle for cycle in patterns.energy() if cycle.op != "read"]
    table = table_with(cycles, {"timing": lambda t: 0 * t})
    with pytest.raises(waves.WaveError):
        energy.block_energies(table, cycles, ["timing"])
