# ==============================================================================
#  access.py   post script of the access bench
# ==============================================================================

from . import patterns, waves
from .function import timing, vector


def selected_columns(addr):
    return [4 * bit + (addr & 3) for bit in range(4)]


def access_edges(table, cycles):
    """Index, CE edge, half supply and cycle time of every access of the sequence."""
    time, supply = table["time"], vector(table, "vdd")
    clock_wave = vector(table, "ce")
    tcyc, tstart = timing(table)
    for index, cycle in enumerate(cycles):
        if cycle.op == "idle":
            continue
        edge_time = tstart + index * tcyc
        half = 0.5 * waves.at(time, supply, edge_time)
        clock = waves.first_crossing(time, clock_wave, half, True, edge_time - 0.25 * tcyc, edge_time + 0.25 * tcyc)
        yield index, clock, half, tcyc


def done_return(table, cycles):
    """Latest DONE fall after its own CE edge, and least time from a DONE fall to the next edge."""
    time = table["time"]
    clock_wave, done_wave = vector(table, "ce"), vector(table, "done")
    returns, slacks = [], []
    for index, clock, half, tcyc in access_edges(table, cycles):
        if clock is None:
            raise waves.WaveError(f"CE does not rise in cycle {index}")
        rise = waves.first_crossing(time, done_wave, half, True, clock)
        if rise is None:
            raise waves.WaveError(f"DONE does not rise after the CE edge of cycle {index}")
        fall = waves.first_crossing(time, done_wave, half, False, rise)
        if fall is None:
            raise waves.WaveError(f"DONE does not fall after the CE edge of cycle {index}")
        following = waves.first_crossing(time, clock_wave, half, True, clock + 0.5 * tcyc)
        if following is None:
            raise waves.WaveError(f"no CE edge follows cycle {index}")
        returns.append(fall - clock)
        slacks.append(following - fall)
    if not returns:
        raise waves.WaveError("the sequence has no access")
    return {"done_return_ns": max(returns) * 1e9, "done_slack_ns": min(slacks) * 1e9}


def start_delays(table, cycles):
    """CE to START of every access; the toggle of request makes it differ from cycle to cycle."""
    time, start_wave = table["time"], vector(table, "start")
    delays = []
    for index, clock, half, tcyc in access_edges(table, cycles):
        start = None if clock is None else waves.first_crossing(time, start_wave, half, True, clock, clock + tcyc)
        if start is None:
            raise waves.WaveError(f"START does not rise after the CE edge of cycle {index}")
        delays.append(start - clock)
    if not delays:
        raise waves.WaveError("the sequence has no access")
    return {"ce_to_start_max_ns": max(delays) * 1e9, "ce_to_start_min_ns": min(delays) * 1e9}


def measure_table(table, cycles):
    """Read access, split and stage delays of the last read of the sequence, and DONE's return."""
    time, supply = table["time"], vector(table, "vdd")
    tcyc, tstart = timing(table)
    index = max(number for number, cycle in enumerate(cycles) if cycle.op == "read")
    addr = cycles[index].addr
    begin, end = tstart + (index - 0.25) * tcyc, tstart + (index + 1) * tcyc
    rail = waves.at(time, supply, tstart + index * tcyc)
    half = 0.5 * rail

    def edge(name, rising=True, after=None):
        found = waves.first_crossing(time, vector(table, name), half, rising, begin if after is None else after, end)
        if found is None:
            raise waves.WaveError(f"{name} does not {'rise' if rising else 'fall'} through half the supply in the last read")
        return found

    clock = edge("ce")
    start = edge("start", after=clock)
    wordline = edge(f"wl{addr >> 2}", after=clock)
    replica = edge("rwl", after=clock)
    sense = edge("sae", after=clock)
    outputs = []
    for bit in range(4):
        q = vector(table, f"q{bit}")
        found = waves.last_crossing(time, q, half, not waves.at(time, q, clock) > half, clock, end)
        if found is None:
            raise waves.WaveError(f"Q{bit} does not toggle in the last read")
        outputs.append(found)
    splits = [abs(waves.at(time, vector(table, f"bl{column}"), sense) - waves.at(time, vector(table, f"blb{column}"), sense))
              for column in selected_columns(addr)]
    return {
        "access_ns": (max(outputs) - clock) * 1e9,
        "split_mv": min(splits) * 1e3,
        "split_max_mv": max(splits) * 1e3,
        "skew_ps": (replica - wordline) * 1e12,
        "ce_to_start_ns": (start - clock) * 1e9,
        "start_to_wl_ns": (wordline - start) * 1e9,
        "wl_to_sae_ns": (sense - wordline) * 1e9,
        "sae_to_q_ns": (max(outputs) - sense) * 1e9,
    } | start_delays(table, cycles) | done_return(table, cycles)


def measure(folder):
    return measure_table(waves.read(folder / "access.txt"), patterns.access())


if __name__ == "__main__":
    waves.main(measure)
