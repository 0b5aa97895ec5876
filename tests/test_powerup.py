# ==============================================================================
#  test_powerup.py   tests of the all-one power-up bench
# ==============================================================================

import re

import numpy as np

from veecap import powerup


def test_deck_holds_every_state_element_of_the_routed_control():
    names = powerup.flops(powerup.NETLIST)
    assert len(names) == 15
    assert {name for name, _ in powerup.elements(powerup.NETLIST)} == powerup.held(powerup.DECK)


def test_each_held_element_also_has_its_complement_dropped():
    deck = powerup.DECK.read_text()
    dropped = set()
    for name, cell in powerup.elements(powerup.NETLIST):
        complement = powerup.STORAGE[cell][1]
        if re.search(rf"^sdrop_\S+\s+xdut\.xctrl\.{name}\.{complement}\s+0\s", deck, re.M | re.I):
            dropped.add(name)
    assert dropped == powerup.held(powerup.DECK)


def test_ramp_errors_count_a_wordline_raised_before_the_first_edge():
    time = np.linspace(0, 220e-9, 221)
    table = {"time": time, "vdd": np.minimum(time / 200e-9, 1) * 1.2,
             "tcyc": np.full_like(time, 16e-9), "tstart": np.full_like(time, 210e-9)}
    for net in [f"wl{row}" for row in range(16)] + ["wen"]:
        table[net] = np.zeros_like(time)
    assert powerup.ramp_errors(table) == 0
    table["wl3"] = np.where((time > 150e-9) & (time < 160e-9), table["vdd"], 0)
    assert powerup.ramp_errors(table) == 1
