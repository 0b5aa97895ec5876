# ==============================================================================
#  test_held_read.py   held read script on known waveforms
# ==============================================================================

import numpy as np
import pytest

from veecap import held_read, held_runs, patterns, waves

VDD, TCYC, TSTART, STEP = 1.2, 10e-9, 30e-9, 5e-12


def edge(time, moment, rising=True, width=40e-12):
    ramp = np.clip((time - moment) / width + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def pulse(time, rise, fall):
    return edge(time, rise) - edge(time, fall)


def held_table(tread=6.1e-9, done_rise=6.0e-9, done_fall=8.2e-9, served=True, low_line=0.9):
    """Write edge at TSTART + TCYC, read edge tread later; DONE rises and falls
    at the times given after the write edge. A served read raises WL1 at
    DONE's fall plus 0.5 ns, with the bitlines of column 4 at low_line volts,
    and Q turns to 0xF 1.5 ns later."""
    time = np.arange(0, TSTART + TCYC + tread + TCYC, STEP)
    write_edge = TSTART + TCYC
    read_edge = write_edge + tread
    table = {"time": time, "vdd": np.full_like(time, VDD), "tcyc": np.full_like(time, TCYC),
             "tstart": np.full_like(time, TSTART), "tread": np.full_like(time, tread)}
    table["ce"] = (pulse(time, TSTART, TSTART + 5e-9) + pulse(time, write_edge, write_edge + tread / 2)
                   + pulse(time, read_edge, read_edge + 5e-9))
    table["done"] = pulse(time, write_edge + done_rise, write_edge + done_fall)
    table["wl0"] = pulse(time, write_edge + 2e-9, write_edge + 4.5e-9)
    wordline = write_edge + done_fall + 0.5e-9
    table["wl1"] = pulse(time, wordline, wordline + 0.4e-9) if served else np.zeros_like(time)
    for column in (0, 4, 8, 12):
        table[f"bl{column}"] = np.where(time < wordline + 50e-12, VDD - (VDD - low_line) * (column == 4), VDD)
        table[f"blb{column}"] = np.full_like(time, VDD)
        table[f"q_0_{column}"] = edge(time, write_edge + 3e-9, rising=False)
        table[f"q_1_{column}"] = np.full_like(time, VDD)
    for bit in range(4):
        table[f"q{bit}"] = edge(time, wordline + 1.5e-9) if served else np.zeros_like(time)
    return table


def measure(table):
    return held_read.measure_table(table, patterns.held_read(), patterns.held_content())


def test_served_read_gives_its_edge_and_bitlines():
    figures = measure(held_table())
    assert figures["done_rise_ns"] == pytest.approx(6.0, abs=0.001)
    assert figures["done_fall_ns"] == pytest.approx(8.2, abs=0.001)
    assert figures["edge_after_done_ps"] == pytest.approx(100, abs=1)
    assert figures["wordline_rose"] == 1
    assert figures["wordline_after_edge_ns"] == pytest.approx(2.6, abs=0.001)
    assert (figures["q_before"], figures["q_read"], figures["read_errors"]) == (0x0, 0xF, 0)
    assert (figures["written_word"], figures["read_word_cells"]) == (0x0, 0xF)
    assert figures["bitline_min_mv"] == pytest.approx(900, abs=1)
    assert figures["bitline_max_mv"] == pytest.approx(1200, abs=1)


@pytest.mark.parametrize("tread, done_rise, offset", [(5.9e-9, 6.0e-9, -100), (6.3e-9, 6.23e-9, 70)])
def test_edge_before_and_after_done_rise(tread, done_rise, offset):
    figures = measure(held_table(tread=tread, done_rise=done_rise))
    assert figures["edge_after_done_ps"] == pytest.approx(offset, abs=1)


def test_lost_read_keeps_q_and_gives_no_bitlines():
    figures = measure(held_table(served=False))
    assert figures["wordline_rose"] == 0
    assert (figures["q_read"], figures["read_errors"]) == (0x0, 4)
    assert "bitline_min_mv" not in figures


def test_wrong_bit_is_counted():
    table = held_table()
    table["q2"] = np.zeros_like(table["time"])
    figures = measure(table)
    assert (figures["q_read"], figures["read_errors"]) == (0xB, 1)


def test_unknown_q_is_an_error():
    table = held_table()
    table["q1"] = np.full_like(table["time"], 0.5 * VDD)
    figures = measure(table)
    assert (figures["q_read"], figures["read_errors"]) == (-1, 4)


def test_done_that_never_rises_fails():
    table = held_table()
    table["done"] = np.zeros_like(table["time"])
    with pytest.raises(waves.WaveError):
        measure(table)


def test_missing_bitline_fails():
    table = held_table()
    del table["blb8"]
    with pytest.raises(waves.WaveError):
        measure(table)


def test_read_of_another_column_fails():
    cycles = [patterns.idle(), patterns.write(0x00, 0x0), patterns.read(0x05)]
    with pytest.raises(waves.WaveError):
        held_read.measure_table(held_table(), cycles, patterns.held_content())


def test_held_stimulus_places_the_read_edge_and_its_pins():
    deck = patterns.held_stimulus(patterns.held_read(), patterns.held_content())
    ce = next(line for line in deck.splitlines() if line.startswith("vpin_ce "))
    assert "{tstart+1*tcyc+tread} 0 {tstart+1*tcyc+tread+tedge} {vdd}" in ce
    assert "{tstart+1*tcyc+tread/2} {vdd} {tstart+1*tcyc+tread/2+tedge} 0" in ce
    a2 = next(line for line in deck.splitlines() if line.startswith("vpin_a2 "))
    assert a2.endswith("{tstart+1*tcyc+tread/2} {0*vdd} {tstart+1*tcyc+tread/2+tedge} {1*vdd})")
    assert ".param tstop={tstart+1*tcyc+tread+tcyc}" in deck


# ------------------------------------------------------------------------------
#  Window of lost reads
# ------------------------------------------------------------------------------

def run_at(offset, rose, q_read=0xF):
    return {"folder": None, "figures": {"edge_ns": 6 + offset * 1e-3, "edge_after_done_ps": offset,
                                        "wordline_rose": rose, "q_read": q_read,
                                        "read_errors": 0 if q_read == 0xF else 4, "written_word": 0,
                                        "read_word_cells": 0xF}}


def test_outcome_of_each_kind():
    assert held_runs.outcome(run_at(0, 1)["figures"]) == "served"
    assert held_runs.outcome(run_at(0, 0, 0x0)["figures"]) == "lost"
    assert held_runs.outcome(run_at(0, 1, 0x0)["figures"]) == "wrong"
    assert held_runs.outcome(None) == "no figures"


def test_window_edges_in_any_order():
    runs = [run_at(100, 1), run_at(-50, 1), run_at(50, 0, 0), run_at(25, 0, 0), run_at(0, 1)]
    (sentence,) = held_runs.window(runs)
    assert "from +25.0 to +50.0 ps" in sentence
    assert "after the edge at +0.0 ps (served)" in sentence
    assert "before the edge at +100.0 ps (served)" in sentence


def test_no_window_when_every_read_is_served():
    assert held_runs.window([run_at(-50, 1), run_at(50, 1)]) == ["No read was lost between -50.0 and +50.0 ps."]


def test_window_that_opens_before_the_first_edge_says_so():
    runs = [run_at(-200, 0, 0), run_at(-150, 0, 0), run_at(100, 1)]
    lines = held_runs.window(runs)
    assert "from -200.0 to -150.0 ps" in lines[0] and "before the first edge run" in lines[0]
    assert lines[1].startswith("The earliest edge run was lost as well")
