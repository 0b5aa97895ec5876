# ==============================================================================
#  write.py   post script of the write bench
# ==============================================================================

from . import patterns, waves
from .access import done_return, selected_columns
from .function import timing, vector


def measure_table(table, cycles):
    """Flip times and margins of the last write, in which cells flip both ways, and DONE's return.

    A rising flip writes a 1 over a 0 (Q rising), a falling one a 0 over a 1."""
    time, supply = table["time"], vector(table, "vdd")
    tcyc, tstart = timing(table)
    index = max(number for number, cycle in enumerate(cycles) if cycle.op == "write")
    cycle = cycles[index]
    before = [earlier for earlier in cycles[:index] if earlier.op == "write" and earlier.addr == cycle.addr]
    if not before:
        raise waves.WaveError("the last write has no earlier write of its word")
    old = before[-1].data
    begin, end = tstart + index * tcyc, tstart + (index + 1) * tcyc
    rail = waves.at(time, supply, begin)
    half = 0.5 * rail
    wordline = vector(table, f"wl{cycle.addr >> 2}")
    rise = waves.first_crossing(time, wordline, half, True, begin, end)
    if rise is None:
        raise waves.WaveError("the wordline does not rise in the write")
    releases = {name: waves.first_crossing(time, vector(table, name), half, False, rise, end)
                for name in (f"wl{cycle.addr >> 2}", "wen", "pchb")}
    if None in releases.values():
        raise waves.WaveError(f"no release by {[name for name, moment in releases.items() if moment is None]}")
    release = min(releases.values())

    flips = {1: [], 0: []}
    for bit, column in enumerate(selected_columns(cycle.addr)):
        value = cycle.data >> bit & 1
        if value == old >> bit & 1:
            continue
        high, low = (f"q{column}", f"qb{column}") if value else (f"qb{column}", f"q{column}")
        done_high = waves.first_crossing(time, vector(table, high), 0.9 * rail, True, rise, end)
        done_low = waves.first_crossing(time, vector(table, low), 0.1 * rail, False, rise, end)
        if done_high is None or done_low is None:
            raise waves.WaveError(f"the cell of bit {bit} does not flip")
        flips[value].append(max(done_high, done_low))
    if not flips[1] or not flips[0]:
        raise waves.WaveError("the last write does not flip cells both ways")
    slowest = {value: max(moments) for value, moments in flips.items()}
    return {
        "write_margin_ps": (release - max(slowest.values())) * 1e12,
        "flip_ps": (max(slowest.values()) - rise) * 1e12,
        "wl_pulse_ps": (releases[f"wl{cycle.addr >> 2}"] - rise) * 1e12,
        "release_order_ps": (releases["pchb"] - releases["wen"]) * 1e12,
        "flip_rise_ps": (slowest[1] - rise) * 1e12,
        "flip_fall_ps": (slowest[0] - rise) * 1e12,
        "write_margin_rise_ps": (release - slowest[1]) * 1e12,
        "write_margin_fall_ps": (release - slowest[0]) * 1e12,
    } | done_return(table, cycles)


def measure(folder):
    return measure_table(waves.read(folder / "write.txt"), patterns.write_opposite())


if __name__ == "__main__":
    waves.main(measure)
