# ==============================================================================
#  energy_blocks.py   read energy of the energy bench by block
# ==============================================================================

"""Reruns an energy bench folder of `signoff sim` with one supply a block.

Usage: python3 runs/energy_blocks.py FOLDER
FOLDER is the bench's run folder (build/.../spec/energy/tt_mode_0). The deck
is rewritten to blocks.sp in that folder, run there, and the energy of the
last read cycle is printed for each block.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from veecap import energy, patterns, waves  # noqa: E402

# ------------------------------------------------------------------------------
#  Blocks of the core, by instance name
# ------------------------------------------------------------------------------

GROUPS = {"xarray": "array", "xcolumn": "columns", "xrowdec": "rowdec",
          "xcoldec": "coldec", "xtiming": "timing"}
CORE = ("array", "columns", "rowdec", "coldec", "timing")


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_supplies(deck):
    """The deck with a sensed supply for each core block and for the macro."""
    out, inside = [], False
    for line in logical_lines(deck):
        words = line.split()
        if line.startswith(".subckt veecap_core"):
            inside = True
            out.append(line)
            out += [f"vsense_{name} VDD VDD_{name} 0" for name in CORE]
            continue
        if inside and line.startswith(".ends"):
            inside = False
        if inside and words and words[0].lower().startswith("x"):
            group = next((name for prefix, name in GROUPS.items() if words[0].lower().startswith(prefix)), None)
            if group is None or words[-3] != "VDD":
                raise SystemExit(f"unexpected core instance: {line[:60]}")
            words[-3] = f"VDD_{group}"
            line = " ".join(words)
        if words and words[0] == "xdut":
            if words[-3] != "VDD":
                raise SystemExit("unexpected macro instance")
            words[-3] = "VDD_macro"
            line = " ".join(words) + "\nvsense_macro VDD VDD_macro 0"
        out.append(line)
    text = "\n".join(out)
    if "vsense_timing" not in text or "vsense_macro" not in text:
        raise SystemExit("the deck has no veecap_core or no macro instance")
    sources = {"macro": "vsense_macro"} | {name: f"v.xdut.xcore.vsense_{name}" for name in CORE}
    control = ["save v(VDD) i(vdd) v(TCYC) v(TSTART) " + " ".join(f"i({source})" for source in sources.values()),
               "run", "set wr_singlescale", "set wr_vecnames", "let ivdd = i(vdd)"]
    control += [f"let i_{name} = i({source})" for name, source in sources.items()]
    control.append("wrdata energy_blocks.txt v(VDD) ivdd v(TCYC) v(TSTART) " + " ".join(f"i_{name}" for name in sources))
    return re.sub(r"\.control.*?\.endc", ".control\n" + "\n".join(control) + "\n.endc", text, flags=re.S)


def main(folder):
    folder = Path(folder).resolve()
    deck = split_supplies((folder / "run.sp").read_text())
    (folder / "blocks.sp").write_text(deck)
    with tempfile.TemporaryDirectory() as init:
        osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        Path(init, ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
        with open(folder / "blocks.log", "w") as log:
            subprocess.run(["ngspice", "-b", "blocks.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                           env=dict(os.environ, SPICE_USERINIT_DIR=init), check=True)
    table = waves.read(folder / "energy_blocks.txt")
    result = energy.block_energies(table, patterns.energy(),
                                   ["macro"] + list(CORE))
    _, begin, end = energy.read_window(table, patterns.energy())
    total = energy.supply_energy(table["time"], table["vdd"], -table["ivdd"], begin, end) * 1e12
    core = sum(result[name] for name in CORE)
    rows = [("bit slices (precharge, mux, sense, write, output)", result["columns"]),
            ("array and replica column", result["array"]),
            ("row decoder and replica wordline", result["rowdec"]),
            ("column decoder", result["coldec"]),
            ("timing", result["timing"]),
            ("routed control with its pin and net buffers", result["macro"] - core),
            ("output loads of the bench", total - result["macro"]),
            ("total from the bench supply", total)]
    for label, value in rows:
        print(f"{label:<52} {value:7.3f} pJ")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
