# ==============================================================================
#  netlist.py   routed control's Verilog to a SPICE subcircuit
# ==============================================================================

import re
import sys
from pathlib import Path

SUPPLIES = ["VDD", "VSS"]

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bB][01]+|\d+|\S")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Kit subcircuits
# ------------------------------------------------------------------------------

def kit_ports(path):
    """Port order of every .subckt in a SPICE library, supplies included."""
    ports, lines = {}, Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            while number + 1 < len(lines) and lines[number + 1].startswith("+"):
                number += 1
                words += lines[number][1:].split()
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path}: no subcircuits")
    return ports


# ------------------------------------------------------------------------------
#  Structural Verilog
# ------------------------------------------------------------------------------

def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    return [word[1:] if word.startswith("\\") else word for word in TOKEN.findall(text)]


def expand(name, msb, lsb):
    step = -1 if msb > lsb else 1
    return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def parse(text):
    """Ports, in declaration order with buses expanded, and instances of one module."""
    words, position = tokens(text), 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise NetlistError("the Verilog ends inside a statement")
        word = words[position]
        position += 1
        if expected is not None and word != expected:
            raise NetlistError(f"expected {expected!r}, found {word!r}")
        return word

    def net():
        """One net reference, a single bit; a constant or a whole bus is refused."""
        name = take()
        if re.fullmatch(r"\d+'[bB][01]+|\d+", name):
            raise NetlistError(f"constant {name} on a cell pin; the flow should tie it with a cell")
        if position < len(words) and words[position] == "[":
            take("[")
            index = take()
            take("]")
            return f"{name}[{index}]"
        return name

    take("module")
    module = take()
    take("(")
    order = []
    while (word := take()) != ")":
        if word != ",":
            order.append(word)
    take(";")

    directions, widths, instances = {}, {}, []
    while (word := take()) != "endmodule":
        if word in ("input", "output", "inout", "wire"):
            bits = None
            if words[position] == "[":
                take("[")
                msb = int(take())
                take(":")
                lsb = int(take())
                take("]")
                bits = (msb, lsb)
            while True:
                name = take()
                if word != "wire":
                    directions[name] = word
                    widths[name] = bits
                if take() == ";":
                    break
        elif word == "assign":
            raise NetlistError("an assign statement; the flow should buffer it with a cell")
        else:
            cell, name, pins = word, take(), {}
            take("(")
            while (word := take()) != ")":
                if word == ",":
                    continue
                if word != ".":
                    raise NetlistError(f"instance {name}: pins must be connected by name")
                pin = take()
                take("(")
                if words[position] == ")":
                    pins[pin] = None
                else:
                    pins[pin] = net()
                take(")")
            take(";")
            instances.append((cell, name, pins))

    ports = []
    for name in order:
        if name not in directions:
            raise NetlistError(f"port {name} has no direction")
        bits = widths[name]
        ports += [name] if bits is None else expand(name, *bits)
    return module, ports, instances


# ------------------------------------------------------------------------------
#  SPICE
# ------------------------------------------------------------------------------

def spice_name(name, used):
    """A SPICE-safe node or instance name, unique within the subcircuit."""
    if name in used:
        return used[name]
    safe = re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"_\1", name))
    taken = set(used.values())
    while safe in taken:
        safe += "_"
    used[name] = safe
    return safe


def write(module, ports, instances, library, source):
    nets, names, lines = {}, {}, []
    lines.append(f"* Generated by flow/netlist.py from {source}; do not edit.")
    header = [spice_name(port, nets) for port in ports] + SUPPLIES
    lines.append(f".subckt {module} " + " ".join(header))
    for cell, name, pins in instances:
        if cell not in library:
            raise NetlistError(f"instance {name}: cell {cell} is not in the kit's SPICE library")
        order = library[cell]
        signal = [pin for pin in order if pin not in SUPPLIES]
        unknown = set(pins) - set(signal)
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {sorted(unknown)}")
        instance = spice_name(name, names)
        connected = []
        for pin in order:
            if pin in SUPPLIES:
                connected.append(pin)
            elif pins.get(pin) is None:
                connected.append(f"open_{instance}_{pin}")
            else:
                connected.append(spice_name(pins[pin], nets))
        lines.append(f"x{instance} " + " ".join(connected) + f" {cell}")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def reorder(ports, order):
    """The subcircuit's ports in the order that its instance expects."""
    if sorted(ports) != sorted(order):
        raise NetlistError(f"ports {sorted(set(ports) ^ set(order))} differ from the expected order")
    return list(order)


def main(verilog, kit, output, order):
    module, ports, instances = parse(Path(verilog).read_text())
    if not instances:
        raise NetlistError(f"{verilog}: no cell instances")
    ports = reorder(ports, order.split())
    Path(output).write_text(write(module, ports, instances, kit_ports(kit), Path(verilog).name))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: netlist.py FINAL.v KIT.spice OUT.spice 'PORT ...'")
    try:
        main(*sys.argv[1:])
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist.py: {error}")
