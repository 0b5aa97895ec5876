# ==============================================================================
#  held_read.py   post script of the held read bench
# ==============================================================================

from . import patterns, waves
from .access import selected_columns
from .function import level, timing, vector


def edge_of(table, name, moment, half, tcyc):
    found = waves.first_crossing(table["time"], vector(table, name), half, True, moment - 0.25 * tcyc, moment + 0.25 * tcyc)
    if found is None:
        raise waves.WaveError(f"{name} does not rise near {moment:.4g} s")
    return found


def word_at(table, names, moment, rail):
    """Word from four logic nodes, bit 0 first, or None where one is unknown."""
    bits = [level(waves.at(table["time"], vector(table, name), moment), rail) for name in names]
    if None in bits:
        return None
    return sum(bit << number for number, bit in enumerate(bits))


def measure_table(table, cycles, content):
    """DONE's window in the write, the read's CE edge against it, and what the read did."""
    time, supply = table["time"], vector(table, "vdd")
    tcyc, tstart = timing(table)
    tread = float(vector(table, "tread")[-1])
    if not 0 < tread < 2 * tcyc:
        raise waves.WaveError(f"implausible read edge {tread} s after the write's")
    index = len(cycles) - 1
    written, wanted = cycles[index - 1], cycles[index]
    if written.op != "write" or wanted.op != "read" or written.addr & 3 != wanted.addr & 3:
        raise waves.WaveError("the sequence does not end in a write and a read of the same column")
    rail = waves.at(time, supply, tstart)
    half = 0.5 * rail

    write_edge = edge_of(table, "ce", tstart + (index - 1) * tcyc, half, tcyc)
    read_edge = edge_of(table, "ce", tstart + (index - 1) * tcyc + tread, half, tcyc)
    done_wave = vector(table, "done")
    done_rise = waves.first_crossing(time, done_wave, half, True, write_edge)
    if done_rise is None:
        raise waves.WaveError("DONE does not rise in the write")
    done_fall = waves.first_crossing(time, done_wave, half, False, done_rise)
    if done_fall is None:
        raise waves.WaveError("DONE does not fall after the write")

    # The read's row stays low in the write, so its first rise is the read's
    read_row = wanted.addr >> 2
    wordline = waves.first_crossing(time, vector(table, f"wl{read_row}"), half, True, write_edge)
    end = time[-1] - 0.05 * tcyc
    q_word = word_at(table, [f"q{bit}" for bit in range(4)], end, rail)
    q_before = word_at(table, [f"q{bit}" for bit in range(4)], read_edge, rail)
    stored = word_at(table, [f"q_{written.addr >> 2}_{column}" for column in selected_columns(written.addr)], end, rail)
    kept = word_at(table, [f"q_{read_row}_{column}" for column in selected_columns(wanted.addr)], end, rail)
    figures = {
        "done_rise_ns": (done_rise - write_edge) * 1e9,
        "done_fall_ns": (done_fall - write_edge) * 1e9,
        "edge_ns": (read_edge - write_edge) * 1e9,
        "edge_after_done_ps": (read_edge - done_rise) * 1e12,
        "wordline_rose": int(wordline is not None),
        "q_before": -1 if q_before is None else q_before,
        "q_read": -1 if q_word is None else q_word,
        "read_errors": 4 if q_word is None else bin(q_word ^ content[wanted.addr]).count("1"),
        "written_word": -1 if stored is None else stored,
        "read_word_cells": -1 if kept is None else kept,
    }
    if figures["wordline_rose"]:
        figures["wordline_after_edge_ns"] = (wordline - read_edge) * 1e9
        levels = [waves.at(time, vector(table, f"{line}{column}"), wordline)
                  for column in selected_columns(wanted.addr) for line in ("bl", "blb")]
        figures["bitline_min_mv"] = min(levels) * 1e3
        figures["bitline_max_mv"] = max(levels) * 1e3
    return figures


def measure(folder):
    return measure_table(waves.read(folder / "held_read.txt"), patterns.held_read(), patterns.held_content())


if __name__ == "__main__":
    waves.main(measure)
