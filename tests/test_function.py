# ==============================================================================
#  test_function.py   read-back and sequencing errors on known waveforms
# ==============================================================================

import numpy as np
import pytest

from veecap import function, patterns, waves

VDD, TCYC, TSTART, STEP = 1.2, 10e-9, 30e-9, 20e-12


def ideal(cycles, oeb_high_q=0.0):
    """Waveforms of a macro that does exactly what the sequence asks."""
    time = np.arange(0, TSTART + (len(cycles) + 0.2) * TCYC, STEP)
    table = {"time": time, "vdd": np.clip(time / 20e-9, 0, 1) * VDD,
             "tcyc": np.full_like(time, TCYC), "tstart": np.full_like(time, TSTART)}
    for name in ["pchb", "wen", "oeb"] + [f"wl{row}" for row in range(16)] + [f"q{bit}" for bit in range(4)] + [f"sel{c}" for c in range(4)]:
        table[name] = np.zeros_like(time)
    table["oeb"][:] = table["vdd"]
    memory, last = {}, 0
    for index, cycle in enumerate(cycles):
        begin = TSTART + index * TCYC
        rest = (time >= begin + 0.5 * TCYC) & (time < begin + 1.5 * TCYC)
        table["oeb"][rest] = (cycles[index + 1].oeb if index + 1 < len(cycles) else cycle.oeb) * VDD
        span = (time >= begin) & (time < begin + TCYC)
        table["oeb"][span & (time < begin + 0.5 * TCYC)] = cycle.oeb * VDD
        for column in range(4):
            table[f"sel{column}"][span] = VDD * (column == (cycle.addr & 3))
        if cycle.op != "idle":
            access = (time >= begin + 1e-9) & (time < begin + 4e-9)
            table["pchb"][(time >= begin + 0.8e-9) & (time < begin + 4.5e-9)] = VDD
            table[f"wl{cycle.addr >> 2}"][(time >= begin + 1.2e-9) & (time < begin + 2.5e-9)] = VDD
            if cycle.op == "write":
                memory[cycle.addr] = cycle.data
                table["wen"][(time >= begin + 1.1e-9) & (time < begin + 3e-9)] = VDD
            else:
                last = memory[cycle.addr]
        for bit in range(4):
            table[f"q{bit}"][span & (time >= begin + 3e-9)] = VDD * (last >> bit & 1)
            table[f"q{bit}"][span & (time < begin + 3e-9)] = VDD * (table[f"q{bit}"][max(0, np.argmax(span) - 1)] > 0.6)
    for bit in range(4):
        gated = table["oeb"] > 0.5 * table["vdd"]
        table[f"q{bit}"][gated] = oeb_high_q
    return table


@pytest.fixture
def cycles():
    return patterns.invariants()


def test_ideal_macro_has_no_error(cycles):
    figures = function.measure(ideal(cycles), cycles, patterns.expected(cycles))
    assert figures["errors"] == 0
    assert figures["bits_checked"] == 4 * sum(cycle.op == "read" for cycle in cycles)
    assert figures["wl_read_max_ns"] == pytest.approx(1.3, abs=0.05)


def test_flipped_bit_is_one_error(cycles):
    table = ideal(cycles)
    index = 8  # read of 0x3F
    moment = TSTART + (index + 1) * TCYC - 0.05 * TCYC
    near = np.abs(table["time"] - moment) < 1e-9
    table["q2"][near] = VDD - table["q2"][near]
    figures = function.measure(table, cycles, patterns.expected(cycles))
    assert figures["read_errors"] == 1
    assert figures["errors"] == 1


def test_half_level_is_unknown(cycles):
    table = ideal(cycles)
    moment = TSTART + 9 * TCYC - 0.05 * TCYC
    table["q0"][np.abs(table["time"] - moment) < 1e-9] = 0.5 * VDD
    assert function.measure(table, cycles, patterns.expected(cycles))["read_errors"] == 1


def test_output_while_oeb_high(cycles):
    figures = function.measure(ideal(cycles, oeb_high_q=0.3), cycles, patterns.expected(cycles))
    assert figures["oeb_errors"] == 4
    assert figures["q_oeb_max_mv"] == pytest.approx(300)


def test_output_below_the_gating_supply_is_not_judged(cycles):
    table = ideal(cycles)
    table["q1"][table["vdd"] < 0.25] = 0.2
    assert function.measure(table, cycles, patterns.expected(cycles))["oeb_errors"] == 0


def test_wordline_during_precharge(cycles):
    table = ideal(cycles)
    begin = TSTART + 3 * TCYC
    table["wl15"][(table["time"] >= begin + 0.5e-9) & (table["time"] < begin + 2.5e-9)] = VDD
    figures = function.measure(table, cycles, patterns.expected(cycles))
    assert figures["overlap_errors"] == 1


def test_write_driver_after_precharge(cycles):
    table = ideal(cycles)
    begin = TSTART + 2 * TCYC
    table["wen"][(table["time"] >= begin + 4e-9) & (table["time"] < begin + 5e-9)] = VDD
    assert function.measure(table, cycles, patterns.expected(cycles))["overlap_errors"] == 1


def test_wrong_row_is_caught(cycles):
    table = ideal(cycles)
    begin = TSTART + 12 * TCYC  # read of 0x15, row 5
    window = (table["time"] >= begin + 1.2e-9) & (table["time"] < begin + 2.5e-9)
    table["wl5"][window], table["wl1"][window] = 0, VDD
    figures = function.measure(table, cycles, patterns.expected(cycles))
    assert figures["select_errors"] == 1


def test_wordline_in_deselected_cycle(cycles):
    table = ideal(cycles)
    begin = TSTART + 9 * TCYC
    table["pchb"][(table["time"] >= begin + 0.8e-9) & (table["time"] < begin + 4.5e-9)] = VDD
    table["wl0"][(table["time"] >= begin + 1.2e-9) & (table["time"] < begin + 2.5e-9)] = VDD
    assert function.measure(table, cycles, patterns.expected(cycles))["select_errors"] == 1


def test_wrong_column_select(cycles):
    table = ideal(cycles)
    begin = TSTART + 19 * TCYC  # read of 0x01
    span = (table["time"] >= begin) & (table["time"] < begin + TCYC)
    table["sel1"][span], table["sel3"][span] = 0, VDD
    assert function.measure(table, cycles, patterns.expected(cycles))["select_errors"] == 1


def test_missing_vector_fails(cycles):
    table = ideal(cycles)
    del table["wl7"]
    with pytest.raises(waves.WaveError):
        function.measure(table, cycles, patterns.expected(cycles))


def test_long_write_wordline_within_the_cycle(cycles):
    table = ideal(cycles)
    begin = TSTART + 2 * TCYC  # write of 0x00, row 0
    table["wl0"][(table["time"] >= begin + 1.2e-9) & (table["time"] < begin + 6.5e-9)] = VDD
    table["pchb"][(table["time"] >= begin + 0.8e-9) & (table["time"] < begin + 7e-9)] = VDD
    figures = function.measure(table, cycles, patterns.expected(cycles))
    assert figures["select_errors"] == 0
    assert figures["wl_write_max_ns"] == pytest.approx(5.3, abs=0.05)


def test_wordline_up_at_the_next_edge(cycles):
    table = ideal(cycles)
    begin = TSTART + 2 * TCYC
    table["wl0"][(table["time"] >= begin + 1.2e-9) & (table["time"] < begin + 10.5e-9)] = VDD
    table["pchb"][(table["time"] >= begin + 0.8e-9) & (table["time"] < begin + 11e-9)] = VDD
    assert function.measure(table, cycles, patterns.expected(cycles))["select_errors"] >= 1
