# ==============================================================================
#  powerup.py   post script of the all-one power-up bench
# ==============================================================================

import re
from pathlib import Path

from . import function, patterns, waves

NETLIST = Path("build/gates/veecap_ctrl.spice")
DECK    = Path("benches/powerup_ones.sp")


# Storage node and its complement in each kit cell that holds state. The
# flop's slave latch holds Q (net5), the clock gate's latch its enable
# (int_GATE) and the plain latch its output (qint). Both latches are
# transparent while CE is low.
STORAGE = {
    "sg13g2_dfrbpq_1": ("net5", "net2"),
    "sg13g2_dfrbpq_2": ("net5", "net2"),
    "sg13g2_lgcp_1":   ("int_gate", "net1"),
    "sg13g2_dllrq_1":  ("qint", "qint_b"),
}


def elements(netlist):
    """Instance names and cells of the routed control's state elements, as ngspice spells them."""
    found = []
    for line in netlist.read_text().split("\n"):
        words = line.split()
        if words and words[-1] in STORAGE:
            found.append((words[0].lower(), words[-1]))
    return found


def flops(netlist):
    """Instance names of the routed control's flops."""
    return [name for name, cell in elements(netlist) if cell.startswith("sg13g2_dfrbpq_")]


def held(deck):
    """Elements whose storage node the deck switches to VDD."""
    nodes = "|".join(node for node, _ in STORAGE.values())
    return set(re.findall(rf"^shold_\S+\s+xdut\.xctrl\.(\S+)\.(?:{nodes})\s+VDD", deck.read_text(), re.M | re.I))


def ones_at_start(table, count):
    """Flops whose Q is within 10% of the supply just before the first CE edge."""
    _, tstart = function.timing(table)
    moment = tstart - 0.5e-9
    rail = waves.at(table["time"], function.vector(table, "vdd"), moment)
    return sum(function.level(waves.at(table["time"], function.vector(table, f"flop{k}"), moment), rail) == 1
               for k in range(count))


def ramp_errors(table, lowest=0.3):
    """Wordlines and write enable above half the supply before the first CE edge,
    from a supply of lowest volts on. A held flop must not start an access."""
    _, tstart = function.timing(table)
    supply = function.vector(table, "vdd")
    ramp = (table["time"] < tstart) & (supply >= lowest)
    nets = [f"wl{row}" for row in range(function.ROWS)] + ["wen"]
    return sum(int(function.intervals(ramp & (function.vector(table, net) > 0.5 * supply))) for net in nets)


def measure(folder):
    names = flops(NETLIST)
    if not names:
        raise waves.WaveError(f"no flops found in {NETLIST}")
    missing = {name for name, _ in elements(NETLIST)} - held(DECK)
    if missing:
        raise waves.WaveError(f"{DECK} does not hold {', '.join(sorted(missing))}")
    table = waves.read(folder / "powerup_ones.txt")
    ones = ones_at_start(table, len(names))
    if ones != len(names):
        raise waves.WaveError(f"only {ones} of {len(names)} flops are at one before the first CE edge")
    cycles = patterns.invariants()
    figures = {"flops": len(names), "flops_one_at_start": ones, "ramp_errors": ramp_errors(table)}
    return figures | function.measure(table, cycles, patterns.expected(cycles))


if __name__ == "__main__":
    waves.main(measure)
