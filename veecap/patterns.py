# ==============================================================================
#  patterns.py   pin sequences of the whole-macro benches
# ==============================================================================

import dataclasses
import random
import sys
from pathlib import Path

PINS = ["CE", "CSB", "WEB", "OEB", "MODE", "A0", "A1", "A2", "A3", "A4", "A5", "D0", "D1", "D2", "D3"]
WORDS = 64


@dataclasses.dataclass(frozen=True)
class Cycle:
    op: str            # write, read or idle (deselected)
    addr: int = 0
    data: int = 0
    oeb: int = 0
    web: int = None    # a deselected cycle may show WEB low
    flip: bool = False # MODE opposite to the run's own

    @property
    def pins(self):
        web = int(self.op != "write") if self.web is None else self.web
        levels = {"CSB": int(self.op == "idle"), "WEB": web, "OEB": self.oeb}
        levels |= {f"A{bit}": self.addr >> bit & 1 for bit in range(6)}
        levels |= {f"D{bit}": self.data >> bit & 1 for bit in range(4)}
        return levels


def write(addr, data, oeb=0, flip=False):
    return Cycle("write", addr, data, oeb, flip=flip)


def read(addr, oeb=0, flip=False):
    return Cycle("read", addr, 0, oeb, flip=flip)


def idle(addr=0, data=0, oeb=0, web=None):
    return Cycle("idle", addr, data, oeb, web)


# ------------------------------------------------------------------------------
#  Sequences
# ------------------------------------------------------------------------------

def invariants():
    """Writes, reads, deselected cycles, OEB and MODE changes, after a ramp with OEB high."""
    return [
        idle(oeb=1), idle(oeb=1),
        write(0x00, 0x5, oeb=1), write(0x3F, 0xA, oeb=1), write(0x15, 0x3, oeb=1), write(0x2A, 0xC, oeb=1),
        read(0x00, oeb=1),
        read(0x00), read(0x3F),
        idle(0x00, 0xF, web=0), idle(0x15, 0x0),
        read(0x00), read(0x15),
        read(0x2A, oeb=1), idle(),
        write(0x00, 0xA), read(0x00),
        write(0x01, 0x5, flip=True), read(0x00, flip=True), read(0x01), read(0x3F, flip=True),
        write(0x3F, 0x6), read(0x3F, flip=True),
    ]


def checker_data(addr):
    """Physical checkerboard: cell (row, column) holds (row + column) mod 2.

    Column 4b + A[1:0] holds bit b, so every bit of a word is equal."""
    row, column = addr >> 2, addr & 3
    return 0xF if (row + column) % 2 else 0x0


def checkerboard():
    return [idle()] + [write(addr, checker_data(addr)) for addr in range(WORDS)] + [read(addr) for addr in range(WORDS)]


# Each address bit flips its own set of data bits in the inverse pattern, so
# words one or two address bits apart hold different data
ADDRESS_CODE = (0x1, 0x2, 0x4, 0x8, 0x3, 0xC)


def address_code(addr):
    data = 0
    for bit, column in enumerate(ADDRESS_CODE):
        if addr >> bit & 1:
            data ^= column
    return data


def inverse_data(addr):
    return address_code(addr) ^ 0xF


def inverse():
    """The complement of the coded background, written to every word and read back."""
    return [idle()] + [write(addr, inverse_data(addr)) for addr in range(WORDS)] + [read(addr) for addr in range(WORDS)]


def coded_background():
    return {addr: address_code(addr) for addr in range(WORDS)}


def walking_words():
    """Walking one and walking zero addresses, each with a data word of its own.

    Address 1 << bit holds bit + 1 and its complement address the complement,
    so any two of these fourteen words that alias read back wrong data."""
    words = {0x00: 0x0, 0x3F: 0xF}
    for bit in range(6):
        words[1 << bit] = bit + 1
        words[0x3F ^ 1 << bit] = 0xF ^ (bit + 1)
    return words


def walking():
    words = walking_words()
    return [idle()] + [write(addr, data) for addr, data in words.items()] + [read(addr) for addr in words]


def walking_background():
    """Every tested word starts as the complement of the word written to it."""
    return {addr: data ^ 0xF for addr, data in walking_words().items()}


def power_up():
    """A fixed scatter of cell states for the supply ramp.

    Cells with no mismatch sit at their metastable point through the ramp and
    then resolve all at once, which stopped ngspice at sf_cold. Silicon picks
    each cell's state by its mismatch, so each cell is given one here."""
    draw = random.Random(1)
    return {addr: draw.randrange(16) for addr in range(WORDS)}


def inverse_checkerboard():
    """Starting content of the checkerboard run, so that every write flips every cell."""
    return {addr: checker_data(addr) ^ 0xF for addr in range(WORDS)}


def access():
    """Write P and not P, read not P, then read P, so every Q bit toggles at the last read."""
    return [idle(), write(0x3F, 0x5), write(0x00, 0xA), read(0x00), read(0x3F), idle()]


def write_opposite():
    """Word 0x3F written 0x5 and then 0xA, so that two cells flip each way, then read back."""
    return [idle(), write(0x3F, 0x5), write(0x3F, 0xA), read(0x3F), idle()]


def energy():
    """The last read is integrated, and the busy deselected cycle after it.

    The cycle after the read is as quiet as ever, so that the read's own
    figure stays comparable. Every address and data pin then changes into
    the busy cycle and again within it."""
    return [idle(), write(0x15, 0x5), read(0x2A), read(0x15), idle(), idle(0x3F, 0xF), idle()]


def held_read():
    """A write into row 0, then a read of row 1 in the same column, whose CE
    edge the deck places at tread after the write's."""
    return [idle(), write(0x00, 0x0), read(0x04)]


def held_content():
    """Both words start at 0xF, so the write flips its cells and the read expects 0xF."""
    return {0x00: 0xF, 0x04: 0xF}


# Only the invariants bench judges power-up, so only it ramps the supply
# slowly. Every bench starts from the content given here, set by .ic.
SEQUENCES = {
    "invariants":   (invariants,       power_up),
    "checkerboard": (checkerboard,     inverse_checkerboard),
    "inverse":      (inverse,          coded_background),
    "walking":      (walking,          walking_background),
    "access":       (access,           dict),
    "write":        (write_opposite,   dict),
    "energy":       (energy,           dict),
}


# ------------------------------------------------------------------------------
#  Expected outputs
# ------------------------------------------------------------------------------

def expected(cycles):
    """Per cycle: the word Q must show just before the next CE edge, or None where unread."""
    memory, last, found = {}, None, []
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            memory[cycle.addr] = cycle.data
        elif cycle.op == "read":
            last = memory.get(cycle.addr)
        after = cycles[index + 1] if index + 1 < len(cycles) else cycle
        found.append(0 if after.oeb else last)
    return found


# ------------------------------------------------------------------------------
#  Stimulus
# ------------------------------------------------------------------------------

def levels(cycles, pin):
    """The pin's level in each cycle, as a deck expression."""
    if pin == "MODE":
        return ["{(1-mode)*vdd}" if cycle.flip else "{mode*vdd}" for cycle in cycles]
    return [f"{{{cycle.pins[pin]}*vdd}}" for cycle in cycles]


def start_state(content):
    """.ic lines for every bit cell and output latch, from word contents (absent words hold 0).

    The cell nodes carry the flat names of the extracted array (xcell_R_C_Q),
    which a schematic array does not have."""
    lines = []
    for row in range(16):
        for column in range(16):
            bit = content.get(row * 4 + (column & 3), 0) >> (column >> 2) & 1
            cell = f"xdut.xcore.xarray.xcell_{row}_{column}"
            lines.append(f".ic v({cell}_Q)={{{bit}*vdd}} v({cell}_QB)={{{1 - bit}*vdd}}")
    for bit in range(4):
        latch = f"xdut.xcore.xcolumn{bit}.xol"
        lines.append(f".ic v({latch}.M)=0 v({latch}.MB)={{vdd}}")
    return lines


def pin_sources(cycles, changes):
    """PWL sources of every pin but CE, each with its 500 ohm source resistance.

    changes[k - 1] is the time expression at which the pins of cycle k are
    set; every level ramps up with the supply over tramp."""
    lines = []
    for pin in PINS[1:]:
        steps = levels(cycles, pin)
        level = steps[0]
        points = ["0 0", f"{{tramp}} {level}"]
        for index, new in enumerate(steps[1:], start=1):
            if new != level:
                change = changes[index - 1]
                points += [f"{{{change}}} {level}", f"{{{change}+tedge}} {new}"]
                level = new
        lines.append(f"vpin_{pin.lower()} pin_{pin.lower()} 0 pwl({' '.join(points)})")
    for pin in PINS:
        lines.append(f"rpin_{pin.lower()} pin_{pin.lower()} {pin} 500")
    return lines


def stimulus(cycles, content=None):
    """Supply and PWL pin sources in terms of the deck's tcyc, tstart, tramp, tedge, vdd and mode.

    The supply and every high level ramp up from 0 over tramp. Cycle k has
    its CE edge at tstart + k tcyc, and its other pins are set at the CE
    falling edge before it. With content, every bit cell and output latch
    starts from the state given by .ic."""
    lines = ["* Generated by veecap/patterns.py; do not edit."]
    lines.append("vdd VDD 0 pwl(0 0 {tramp} {vdd})")
    lines.append("vpin_ce pin_ce 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tcyc/2-tedge} {tcyc})")
    changes = [f"tstart+{index - 0.5}*tcyc" for index in range(1, len(cycles))]
    lines += pin_sources(cycles, changes)
    lines.append(f".param ncycles={len(cycles)}")
    if content is not None:
        lines += start_state(content)
    return "\n".join(lines) + "\n"


def held_stimulus(cycles, content):
    """As stimulus, with the last CE edge at tread after the one before it.

    The CE pulse before the last edge falls halfway to it, and the pins of
    the last cycle change there. The run ends a cycle after the last edge."""
    last = len(cycles) - 1
    edges = [f"tstart+{index}*tcyc" for index in range(last)] + [f"tstart+{last - 1}*tcyc+tread"]
    falls = [f"tstart+{index + 0.5}*tcyc" for index in range(last - 1)]
    falls += [f"tstart+{last - 1}*tcyc+tread/2", f"{edges[-1]}+tcyc/2"]
    lines = ["* Generated by veecap/patterns.py; do not edit."]
    lines.append("vdd VDD 0 pwl(0 0 {tramp} {vdd})")
    points = ["0 0"]
    for edge, fall in zip(edges, falls):
        points += [f"{{{edge}}} 0", f"{{{edge}+tedge}} {{vdd}}", f"{{{fall}}} {{vdd}}", f"{{{fall}+tedge}} 0"]
    lines.append(f"vpin_ce pin_ce 0 pwl({' '.join(points)})")
    lines += pin_sources(cycles, falls)
    lines.append(f".param tstop={{{edges[-1]}+tcyc}}")
    lines += start_state(content)
    return "\n".join(lines) + "\n"


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (sequence, content) in SEQUENCES.items():
        (folder / f"{name}.sp").write_text(stimulus(sequence(), content()))
    (folder / "held_read.sp").write_text(held_stimulus(held_read(), held_content()))


if __name__ == "__main__":
    main(sys.argv[1])
