# ==============================================================================
#  function.py   read-back, output gating and sequencing errors
# ==============================================================================

import numpy as np

from . import waves

ROWS, COLUMNS = 16, 4


def vector(table, name):
    if name not in table:
        raise waves.WaveError(f"no vector {name} in the waveform file")
    return table[name]


def timing(table):
    tcyc, tstart = float(vector(table, "tcyc")[-1]), float(vector(table, "tstart")[-1])
    if not 1e-9 < tcyc < 1e-6 or tstart <= 0:
        raise waves.WaveError(f"implausible cycle {tcyc} s or start {tstart} s")
    return tcyc, tstart


def level(value, supply):
    """1, 0, or None where a logic output is neither within 10% of a rail."""
    if value > 0.9 * supply:
        return 1
    if value < 0.1 * supply:
        return 0
    return None


def read_errors(table, cycles, expected):
    """Wrong or unknown Q bits just before each next CE edge."""
    time, supply = table["time"], vector(table, "vdd")
    tcyc, tstart = timing(table)
    errors, bits, lines = 0, 0, []
    for index, (cycle, word) in enumerate(zip(cycles, expected)):
        if word is None:
            continue
        moment = tstart + (index + 1) * tcyc - 0.05 * tcyc
        rail = waves.at(time, supply, moment)
        for bit in range(4):
            seen = level(waves.at(time, vector(table, f"q{bit}"), moment), rail)
            if seen != word >> bit & 1:
                errors += 1
                lines.append(f"cycle {index} ({cycle.op} {cycle.addr:#04x}): Q{bit} is {seen}, not {word >> bit & 1}")
            if cycle.op == "read":
                bits += 1
    return errors, bits, lines


def output_gating(table, settle=1e-9, lowest=0.3):
    """Highest Q while OEB has been high for settle, from a supply of lowest volts on."""
    time, supply, oeb = table["time"], vector(table, "vdd"), vector(table, "oeb")
    high = (oeb > 0.5 * supply) & (supply >= lowest)
    held = np.zeros_like(high)
    since = None
    for step, now in enumerate(time):
        if not high[step]:
            since = None
            continue
        since = now if since is None else since
        held[step] = now - since >= settle
    worst, errors = 0.0, 0
    for bit in range(4):
        q = vector(table, f"q{bit}")
        if held.any():
            worst = max(worst, float(np.max(q[held])))
            errors += int(np.any(q[held] > 0.1 * supply[held]))
    return errors, worst


def intervals(flag):
    """Number of separate runs of True."""
    flag = np.asarray(flag, dtype=bool)
    return int(flag[0]) + int(np.count_nonzero(~flag[:-1] & flag[1:]))


def overlap_errors(table):
    """Instants with a wordline or the write driver up while the precharge is on."""
    time, supply, pchb, wen = table["time"], vector(table, "vdd"), vector(table, "pchb"), vector(table, "wen")
    _, tstart = timing(table)
    live = time >= tstart
    precharging = pchb < 0.9 * supply
    wordline = np.zeros_like(live)
    for row in range(ROWS):
        wordline |= vector(table, f"wl{row}") > 0.1 * supply
    return intervals(live & precharging & wordline) + intervals(live & precharging & (wen > 0.1 * supply))


def select_errors(table, cycles):
    """Accesses in which not exactly the addressed wordline and column select rise,
    or whose wordline is still up at the next CE edge."""
    time, supply = table["time"], vector(table, "vdd")
    tcyc, tstart = timing(table)
    errors, lines, widths = 0, [], {"read": [], "write": []}
    for index, cycle in enumerate(cycles):
        begin, end = tstart + index * tcyc, tstart + (index + 1) * tcyc
        rail = waves.at(time, supply, begin)
        risen = {row for row in range(ROWS)
                 if waves.first_crossing(time, vector(table, f"wl{row}"), 0.5 * rail, True, begin, end) is not None}
        wanted = set() if cycle.op == "idle" else {cycle.addr >> 2}
        if risen != wanted:
            errors += 1
            lines.append(f"cycle {index} ({cycle.op} {cycle.addr:#04x}): wordlines {sorted(risen)} rose, not {sorted(wanted)}")
            continue
        if not wanted:
            continue
        wordline = vector(table, f"wl{cycle.addr >> 2}")
        up = waves.first_crossing(time, wordline, 0.5 * rail, True, begin, end)
        down = waves.first_crossing(time, wordline, 0.5 * rail, False, up, end)
        if down is None:
            errors += 1
            lines.append(f"cycle {index}: the wordline is still up at the next CE edge")
            continue
        widths[cycle.op].append(down - up)
        moment = (up + down) / 2
        selects = [level(waves.at(time, vector(table, f"sel{column}"), moment), rail) for column in range(COLUMNS)]
        if selects != [int(column == (cycle.addr & 3)) for column in range(COLUMNS)]:
            errors += 1
            lines.append(f"cycle {index} ({cycle.op} {cycle.addr:#04x}): column selects {selects}")
    return errors, lines, widths


def measure(table, cycles, expected):
    read, bits, read_lines = read_errors(table, cycles, expected)
    gating, worst = output_gating(table)
    overlap = overlap_errors(table)
    select, select_lines, widths = select_errors(table, cycles)
    for line in read_lines + select_lines:
        print(line)
    figures = {
        "errors": read + gating + overlap + select,
        "read_errors": read,
        "oeb_errors": gating,
        "overlap_errors": overlap,
        "select_errors": select,
        "bits_checked": bits,
        "q_oeb_max_mv": worst * 1e3,
    }
    for op, found in widths.items():
        if found:
            figures[f"wl_{op}_max_ns"] = max(found) * 1e9
            figures[f"wl_{op}_min_ns"] = min(found) * 1e9
    return figures
