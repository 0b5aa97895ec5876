# ==============================================================================
#  test_access.py   access, write and energy scripts on known waveforms
# ==============================================================================

import numpy as np
import pytest

from veecap import access, energy, patterns, waves, write

VDD, TCYC, TSTART, STEP = 1.2, 10e-9, 30e-9, 5e-12


def edge(time, moment, rising=True, width=40e-12):
    """A linear edge whose 50% point is at moment."""
    ramp = np.clip((time - moment) / width + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def base(cycles, returns=None):
    """Supply, constants, CE, and a DONE pulse from 3 ns after each access's edge to its return."""
    time = np.arange(0, TSTART + len(cycles) * TCYC, STEP)
    table = {"time": time, "vdd": np.full_like(time, VDD), "tcyc": np.full_like(time, TCYC),
             "tstart": np.full_like(time, TSTART)}
    accesses = [index for index, cycle in enumerate(cycles) if cycle.op != "idle"]
    returns = returns or [6e-9] * len(accesses)
    table["ce"] = np.zeros_like(time)
    table["done"] = np.zeros_like(time)
    for index in range(len(cycles)):
        table["ce"] += edge(time, TSTART + index * TCYC) - edge(time, TSTART + (index + 0.5) * TCYC)
    for index, back in zip(accesses, returns):
        clock = TSTART + index * TCYC
        table["done"] += edge(time, clock + 3e-9) - edge(time, clock + back)
    return time, table


def access_table(cycles, write_sense_first=True, q_toggles=True, start_delays=(1.1e-9, 0.9e-9, 1.2e-9, 1.0e-9)):
    time, table = base(cycles)
    read = max(i for i, c in enumerate(cycles) if c.op == "read")
    clock = TSTART + read * TCYC
    table["start"] = np.zeros_like(time)
    for index, delay in zip((1, 2, 3, 4), start_delays):
        begin = TSTART + index * TCYC
        table["start"] += edge(time, begin + delay) - edge(time, begin + 3e-9)
    table["wl15"] = edge(time, clock + 1.5e-9) - edge(time, clock + 2e-9)
    table["rwl"] = edge(time, clock + 1.52e-9) - edge(time, clock + 2e-9)
    table["sae"] = edge(time, clock + 1.9e-9) - edge(time, clock + 3.2e-9)
    if write_sense_first:
        # SAE also fires in the write before, with full-swing lines
        table["sae"] += edge(time, clock - 2 * TCYC + 1.9e-9) - edge(time, clock - 2 * TCYC + 3e-9)
    for column in range(16):
        table[f"bl{column}"] = np.full_like(time, VDD)
        droop = np.clip((time - (clock + 1.5e-9)) / 0.4e-9, 0, 1) * (0.15 if column == 3 else 0.12)
        table[f"blb{column}"] = VDD - droop * (time < clock + 2e-9) - 0.15 * (time >= clock + 2e-9) * (column == 3)
        table[f"bl{column}"][(time > clock - 2 * TCYC) & (time < clock - TCYC)] = 0.0
    old, new = patterns.access()[read - 1], patterns.access()[read]
    for bit in range(4):
        was, now = 0xA >> bit & 1, 0x5 >> bit & 1
        q = np.full_like(time, VDD * was)
        if q_toggles:
            q = edge(time, clock + 2.3e-9 + bit * 0.1e-9, rising=bool(now))
        table[f"q{bit}"] = q
    return table


def test_access_picks_the_read_sense_edge():
    figures = access.measure_table(access_table(patterns.access()), patterns.access())
    assert figures["access_ns"] == pytest.approx(2.6, abs=0.01)
    assert figures["ce_to_start_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["ce_to_start_max_ns"] == pytest.approx(1.2, abs=0.01)
    assert figures["ce_to_start_min_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures["wl_to_sae_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["split_mv"] == pytest.approx(120, abs=2)
    assert figures["split_max_mv"] == pytest.approx(150, abs=2)
    assert figures["skew_ps"] == pytest.approx(20, abs=2)


def test_skew_sign_follows_the_replica():
    table = access_table(patterns.access())
    table["wl15"], table["rwl"] = table["rwl"], table["wl15"]
    assert access.measure_table(table, patterns.access())["skew_ps"] == pytest.approx(-20, abs=2)


def test_start_delays_in_the_other_order():
    table = access_table(patterns.access(), start_delays=(1.2e-9, 1.0e-9, 0.9e-9, 1.0e-9))
    figures = access.measure_table(table, patterns.access())
    assert figures["ce_to_start_max_ns"] == pytest.approx(1.2, abs=0.01)
    assert figures["ce_to_start_min_ns"] == pytest.approx(0.9, abs=0.01)


def test_access_fails_when_start_stays_low_in_an_access():
    table = access_table(patterns.access())
    table["start"][table["time"] < TSTART + 2.5 * TCYC] = 0.0
    with pytest.raises(waves.WaveError):
        access.measure_table(table, patterns.access())


def test_access_fails_when_q_does_not_toggle():
    with pytest.raises(waves.WaveError):
        access.measure_table(access_table(patterns.access(), q_toggles=False), patterns.access())


def write_table(cycles, flip_at=1.0e-9, release=(2.0e-9, 2.3e-9, 2.6e-9), slow_column=11):
    """Cells of the last write flip in the direction its data gives, at flip_at
    after the wordline, and the cell of slow_column takes twice as long."""
    time, table = base(cycles)
    index = max(i for i, c in enumerate(cycles) if c.op == "write")
    begin = TSTART + index * TCYC
    table["wl15"] = edge(time, begin + 1e-9) - edge(time, begin + 1e-9 + release[0])
    table["wen"] = edge(time, begin + 0.9e-9) - edge(time, begin + 1e-9 + release[1])
    table["pchb"] = edge(time, begin + 0.8e-9) - edge(time, begin + 1e-9 + release[2])
    for bit, column in enumerate((3, 7, 11, 15)):
        moment = begin + 1e-9 + flip_at * (1 + (column == slow_column))
        rising = bool(cycles[index].data >> bit & 1)
        table[f"q{column}"] = edge(time, moment, rising=rising, width=200e-12)
        table[f"qb{column}"] = edge(time, moment, rising=not rising, width=200e-12)
    return table


def test_write_pattern_flips_both_ways_in_one_word():
    writes = [cycle for cycle in patterns.write_opposite() if cycle.op == "write"]
    assert writes[-1].addr == writes[-2].addr
    assert writes[-1].data == writes[-2].data ^ 0xF
    assert 0 < writes[-1].data < 0xF


def test_write_margin_takes_the_slowest_cell_and_earliest_release():
    cycles = patterns.write_opposite()
    figures = write.measure_table(write_table(cycles, flip_at=0.6e-9), cycles)
    # slowest cell at 1.2 ns plus 80 ps to within 10%, earliest release the wordline at 2.0 ns
    assert figures["flip_ps"] == pytest.approx(1280, abs=5)
    assert figures["write_margin_ps"] == pytest.approx(720, abs=5)
    assert figures["wl_pulse_ps"] == pytest.approx(2000, abs=5)


# Column 11 holds bit 2, which falls, and column 7 bit 1, which rises
@pytest.mark.parametrize("slow_column, slow, fast", [(11, "fall", "rise"), (7, "rise", "fall")])
def test_write_margin_of_each_polarity_in_either_order(slow_column, slow, fast):
    cycles = patterns.write_opposite()
    figures = write.measure_table(write_table(cycles, flip_at=0.6e-9, slow_column=slow_column), cycles)
    assert figures[f"flip_{slow}_ps"] == pytest.approx(1280, abs=5)
    assert figures[f"flip_{fast}_ps"] == pytest.approx(680, abs=5)
    assert figures[f"write_margin_{slow}_ps"] == pytest.approx(720, abs=5)
    assert figures[f"write_margin_{fast}_ps"] == pytest.approx(1320, abs=5)
    assert figures["write_margin_ps"] == pytest.approx(720, abs=5)


def test_write_margin_with_precharge_first():
    cycles = patterns.write_opposite()
    figures = write.measure_table(write_table(cycles, flip_at=0.6e-9, release=(2.0e-9, 2.3e-9, 1.5e-9)), cycles)
    assert figures["write_margin_ps"] == pytest.approx(220, abs=5)
    assert figures["release_order_ps"] < 0


def test_write_margin_negative_when_late():
    cycles = patterns.write_opposite()
    assert write.measure_table(write_table(cycles, flip_at=1.5e-9), cycles)["write_margin_ps"] < 0


def test_cell_that_does_not_flip_fails():
    cycles = patterns.write_opposite()
    table = write_table(cycles)
    table["q7"][:] = 0.0
    with pytest.raises(waves.WaveError):
        write.measure_table(table, cycles)


def test_cell_that_flips_the_wrong_way_fails():
    cycles = patterns.write_opposite()
    table = write_table(cycles)
    table["q3"], table["qb3"] = table["qb3"], table["q3"]
    with pytest.raises(waves.WaveError):
        write.measure_table(table, cycles)


def test_write_of_one_polarity_fails():
    cycles = [patterns.idle(), patterns.write(0x3F, 0xF), patterns.write(0x3F, 0x0), patterns.read(0x3F), patterns.idle()]
    with pytest.raises(waves.WaveError):
        write.measure_table(write_table(cycles), cycles)


def energy_table(cycles, read_amps=1e-3, idle_amps=0.25e-3):
    """read_amps for 1 ns in the last read, idle_amps for 2 ns in the busy
    deselected cycle two cycles later, and 2 mA for 1 ns in the cycle before
    the read, in the quiet cycle after it and in the last cycle, which must not count."""
    time, table = base(cycles)
    index = max(i for i, c in enumerate(cycles) if c.op == "read")
    begin = TSTART + index * TCYC
    table["ivdd"] = -(read_amps * ((time >= begin + 2e-9) & (time < begin + 3e-9))
                      + idle_amps * ((time >= begin + 2 * TCYC + 4e-9) & (time < begin + 2 * TCYC + 6e-9))
                      + 2e-3 * ((time >= begin - 5e-9) & (time < begin - 4e-9))
                      + 2e-3 * ((time >= begin + TCYC + 2e-9) & (time < begin + TCYC + 3e-9))
                      + 2e-3 * ((time >= begin + 3 * TCYC + 2e-9) & (time < begin + 3 * TCYC + 3e-9)))
    table["wl5"] = edge(time, begin + 1e-9) - edge(time, begin + 1.6e-9)
    for column in range(16):
        table[f"bl{column}"] = np.full_like(time, VDD)
        table[f"blb{column}"] = np.full_like(time, VDD - 0.2 * (column == 5))
    return table


def test_read_energy_of_known_current():
    cycles = patterns.energy()
    figures = energy.measure_table(energy_table(cycles), cycles)
    assert figures["read_pj"] == pytest.approx(1.2, rel=0.02)
    assert figures["bitline_swing_mv"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("read_amps, idle_amps", [(1e-3, 0.25e-3), (0.25e-3, 1e-3)])
def test_idle_energy_of_known_current_in_either_order(read_amps, idle_amps):
    cycles = patterns.energy()
    figures = energy.measure_table(energy_table(cycles, read_amps, idle_amps), cycles)
    # 1 mA for 1 ns at 1.2 V is 1.2 pJ, and 0.25 mA for 2 ns is 0.6 pJ
    assert figures["read_pj"] == pytest.approx(1.2e3 * read_amps, rel=0.02)
    assert figures["idle_pj"] == pytest.approx(2.4e3 * idle_amps, rel=0.02)


def test_energy_pattern_keeps_the_read_and_toggles_every_pin_in_the_idle_cycle():
    cycles = patterns.energy()
    last = max(i for i, c in enumerate(cycles) if c.op == "read")
    assert (cycles[last - 1].addr, cycles[last].addr) == (0x2A, 0x15)
    quiet, busy, after = cycles[last + 1:last + 4]
    assert quiet == patterns.idle()
    assert busy.op == after.op == "idle"
    assert quiet.addr ^ busy.addr == busy.addr ^ after.addr == 0x3F
    assert quiet.data ^ busy.data == busy.data ^ after.data == 0xF


def test_energy_without_busy_idle_cycle_fails():
    cycles = patterns.energy()
    last = max(i for i, c in enumerate(cycles) if c.op == "read")
    table = energy_table(cycles)
    with pytest.raises(waves.WaveError):
        energy.measure_table(table, cycles[:last + 2])


def test_energy_of_run_that_ends_in_the_idle_cycle_fails():
    cycles = patterns.energy()
    last = max(i for i, c in enumerate(cycles) if c.op == "read")
    table = energy_table(cycles)
    short = table["time"] < TSTART + (last + 2.5) * TCYC
    with pytest.raises(waves.WaveError):
        energy.measure_table({name: values[short] for name, values in table.items()}, cycles)


def test_energy_without_supply_current_fails():
    cycles = patterns.energy()
    table = energy_table(cycles)
    del table["ivdd"]
    with pytest.raises(waves.WaveError):
        energy.measure_table(table, cycles)


# ------------------------------------------------------------------------------
#  DONE's return
# ------------------------------------------------------------------------------

# CE edges, 50% points, sit 10 ns apart; the first edge's own 50 ps half rise is
# part of every interval, so figures are taken to 1 ps
def done_table(returns):
    cycles = patterns.access()
    _, table = base(cycles, returns)
    return table, cycles


@pytest.mark.parametrize("returns", [[8.5e-9, 6e-9, 5e-9, 7e-9], [5e-9, 6e-9, 7e-9, 8.5e-9]])
def test_done_return_takes_the_latest_fall_in_either_order(returns):
    table, cycles = done_table(returns)
    figures = access.done_return(table, cycles)
    assert figures["done_return_ns"] == pytest.approx(8.5, abs=0.001)
    assert figures["done_slack_ns"] == pytest.approx(1.5, abs=0.001)


def test_done_slack_is_negative_when_done_falls_after_the_next_edge():
    table, cycles = done_table([6e-9, 10.4e-9, 6e-9, 6e-9])
    figures = access.done_return(table, cycles)
    assert figures["done_slack_ns"] == pytest.approx(-0.4, abs=0.001)


def test_done_that_never_falls_fails():
    table, cycles = done_table([6e-9, 6e-9, 6e-9, 6e-9])
    table["done"][table["time"] > TSTART + 3.5 * TCYC] = VDD
    with pytest.raises(waves.WaveError):
        access.done_return(table, cycles)


def test_inverted_done_fails():
    table, cycles = done_table([6e-9, 6e-9, 6e-9, 6e-9])
    table["done"] = VDD - table["done"]
    with pytest.raises(waves.WaveError):
        access.done_return(table, cycles)


def test_missing_done_fails():
    table, cycles = done_table([6e-9, 6e-9, 6e-9, 6e-9])
    del table["done"]
    with pytest.raises(waves.WaveError):
        access.done_return(table, cycles)


def test_write_bench_prints_done_return():
    cycles = patterns.write_opposite()
    table = write_table(cycles, flip_at=0.6e-9)
    _, timed = base(cycles, [6e-9, 9.2e-9, 7e-9])
    table["done"] = timed["done"]
    figures = write.measure_table(table, cycles)
    assert figures["done_return_ns"] == pytest.approx(9.2, abs=0.001)
    assert figures["done_slack_ns"] == pytest.approx(0.8, abs=0.001)
