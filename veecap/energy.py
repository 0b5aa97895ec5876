# ==============================================================================
#  energy.py   post script of the energy bench
# ==============================================================================

import numpy as np

from . import patterns, waves
from .access import selected_columns
from .function import timing, vector


def read_window(table, cycles):
    """Index, start and end of the last read cycle, CE edge to CE edge."""
    tcyc, tstart = timing(table)
    reads = [number for number, cycle in enumerate(cycles) if cycle.op == "read"]
    if not reads:
        raise waves.WaveError("the sequence has no read")
    index = reads[-1]
    begin, end = tstart + index * tcyc, tstart + (index + 1) * tcyc
    if end > table["time"][-1]:
        raise waves.WaveError("the run ends before the read cycle does")
    return index, begin, end


def idle_window(table, cycles):
    """Start and end of the first deselected cycle after the last read that
    follows another deselected cycle with other address or data."""
    tcyc, tstart = timing(table)
    last_read, _, _ = read_window(table, cycles)
    following = [number for number in range(last_read + 2, len(cycles))
                 if cycles[number].op == cycles[number - 1].op == "idle"
                 and (cycles[number].addr, cycles[number].data) != (cycles[number - 1].addr, cycles[number - 1].data)]
    if not following:
        raise waves.WaveError("no busy deselected cycle follows the last read")
    begin, end = tstart + following[0] * tcyc, tstart + (following[0] + 1) * tcyc
    if end > table["time"][-1]:
        raise waves.WaveError("the run ends before the deselected cycle does")
    return begin, end


def supply_energy(time, supply, current, begin, end):
    """Energy of the supply into a load that draws current, over [begin, end]."""
    window = (time >= begin) & (time <= end)
    return float(np.trapezoid(supply[window] * current[window], time[window]))


def measure_table(table, cycles):
    """Supply energy of the last read cycle and of the deselected cycle after
    it, and the bitline swing at wordline fall."""
    time, supply = table["time"], vector(table, "vdd")
    index, begin, end = read_window(table, cycles)

    # ngspice gives a source's current into its positive node, so the load draws -i
    energy = supply_energy(time, supply, -vector(table, "ivdd"), begin, end)
    idle = supply_energy(time, supply, -vector(table, "ivdd"), *idle_window(table, cycles))

    addr = cycles[index].addr
    wordline = vector(table, f"wl{addr >> 2}")
    rail = waves.at(time, supply, begin)
    fall = waves.first_crossing(time, wordline, 0.5 * rail, False, begin, end)
    if fall is None:
        raise waves.WaveError("the wordline does not fall in the read")
    swing = max(rail - min(waves.at(time, vector(table, f"bl{column}"), fall), waves.at(time, vector(table, f"blb{column}"), fall))
                for column in selected_columns(addr))
    return {"read_pj": energy * 1e12, "idle_pj": idle * 1e12, "bitline_swing_mv": swing * 1e3}


def block_energies(table, cycles, blocks):
    """Energy of the last read for each block, from sense sources named i_<block>.

    A sense source lies between the supply and its block, positive node at the
    supply, so its current is the block's own draw.
    """
    time, supply = table["time"], vector(table, "vdd")
    _, begin, end = read_window(table, cycles)
    return {block: supply_energy(time, supply, vector(table, f"i_{block}"), begin, end) * 1e12 for block in blocks}


def measure(folder):
    return measure_table(waves.read(folder / "energy.txt"), patterns.energy())


if __name__ == "__main__":
    waves.main(measure)
