# ==============================================================================
#  test_patterns.py   tests of the bench stimulus and start state
# ==============================================================================

import re

from veecap import patterns


def ic_levels(lines):
    """Cell name to the level of its Q node, from .ic lines."""
    found = {}
    for line in lines:
        match = re.match(r"\.ic v\(xdut\.xcore\.xarray\.(xcell_\d+_\d+)_Q\)=\{(\d)\*vdd\} v\(.*_QB\)=\{(\d)\*vdd\}", line)
        if match:
            assert match[2] != match[3]
            found[match[1]] = int(match[2])
    return found


def test_start_state_places_each_bit():
    # word 5 is row 1, column 1 of each slice; 0x2 sets bit 1 only, so column 5
    cells = ic_levels(patterns.start_state({5: 0x2}))
    assert len(cells) == 256
    assert [name for name, bit in cells.items() if bit] == ["xcell_1_5"]


def test_start_state_sets_the_output_latches():
    lines = [line for line in patterns.start_state({}) if ".xol." in line]
    assert len(lines) == 4
    assert all("M)=0" in line and "MB)={vdd}" in line for line in lines)


def test_inverse_checkerboard_flips_every_cell():
    start = ic_levels(patterns.start_state(patterns.inverse_checkerboard()))
    final = ic_levels(patterns.start_state({addr: patterns.checker_data(addr) for addr in range(64)}))
    assert all(start[name] != final[name] for name in start)
    assert sum(final.values()) == 128


def test_every_bench_starts_from_set_cells():
    for sequence, content in patterns.SEQUENCES.values():
        assert patterns.stimulus(sequence(), content()).count(".ic") == 260
    assert ".ic" not in patterns.stimulus(patterns.access())


def test_power_up_scatter_is_fixed_and_mixed():
    first, second = patterns.power_up(), patterns.power_up()
    assert first == second
    bits = sum(bin(word).count("1") for word in first.values())
    assert 64 < bits < 192


def test_mode_pin_follows_the_flipped_cycles():
    cycles = [patterns.idle(), patterns.read(0), patterns.read(0, flip=True), patterns.read(0)]
    line = next(line for line in patterns.stimulus(cycles).split("\n") if line.startswith("vpin_mode"))
    assert "{tstart+1.5*tcyc+tedge} {(1-mode)*vdd}" in line
    assert "{tstart+2.5*tcyc+tedge} {mode*vdd}" in line
    assert line.count("(1-mode)") == 2


def test_invariants_change_mode_between_cycles():
    cycles = patterns.invariants()
    assert len(cycles) <= 25
    flips = [cycle.flip for cycle in cycles]
    assert any(flips) and not all(flips)
    assert any(cycle.flip and cycle.op == "write" for cycle in cycles)


def test_inverse_flips_every_cell_of_every_word():
    start = ic_levels(patterns.start_state(patterns.coded_background()))
    final = ic_levels(patterns.start_state({addr: patterns.inverse_data(addr) for addr in range(64)}))
    assert all(start[name] != final[name] for name in start)
    cycles = patterns.inverse()
    assert len(cycles) == 129
    assert sorted(cycle.addr for cycle in cycles if cycle.op == "write") == list(range(64))
    assert sorted(cycle.addr for cycle in cycles if cycle.op == "read") == list(range(64))


def test_inverse_data_tells_apart_words_one_or_two_address_bits_apart():
    for addr in range(64):
        for first in range(6):
            for second in range(6):
                other = addr ^ 1 << first ^ 1 << second
                if other != addr:
                    assert patterns.inverse_data(addr) != patterns.inverse_data(other)


def test_walking_gives_each_address_bit_its_own_word():
    words = patterns.walking_words()
    assert len(words) == 14 and len(set(words.values())) == 14
    for bit in range(6):
        assert 1 << bit in words and 0x3F ^ 1 << bit in words
    cycles = patterns.walking()
    assert len(cycles) == 29
    assert patterns.expected(cycles)[-14:] == list(words.values())
