# ==============================================================================
#  energy.py   post script of the energy bench
# ==============================================================================

import numpy as np

from . import patterns, waves
from .access import selected_columns
from .function import timing, vector


def measure_table(table, cycles):
    """Supply energy of the last read cycle, CE edge to CE edge, and the bitline swing."""
    time, supply, current = table["time"], vector(table, "vdd"), vector(table, "ivdd")
    tcyc, tstart = timing(table)
    index = max(number for number, cycle in enumerate(cycles) if cycle.op == "read")
    begin, end = tstart + index * tcyc, tstart + (index + 1) * tcyc
    if end > time[-1]:
        raise waves.WaveError("the run ends before the read cycle does")
    window = (time >= begin) & (time <= end)
    # ngspice gives a source's current into its positive node, so delivered power is -v i
    energy = -np.trapezoid(supply[window] * current[window], time[window])
    addr = cycles[index].addr
    wordline = vector(table, f"wl{addr >> 2}")
    rail = waves.at(time, supply, begin)
    fall = waves.first_crossing(time, wordline, 0.5 * rail, False, begin, end)
    if fall is None:
        raise waves.WaveError("the wordline does not fall in the read")
    swing = max(rail - min(waves.at(time, vector(table, f"bl{column}"), fall), waves.at(time, vector(table, f"blb{column}"), fall))
                for column in selected_columns(addr))
    return {"read_pj": energy * 1e12, "bitline_swing_mv": swing * 1e3}


def measure(folder):
    return measure_table(waves.read(folder / "energy.txt"), patterns.energy())


if __name__ == "__main__":
    waves.main(measure)
