# ==============================================================================
#  held_runs.py   held read runs and their records
# ==============================================================================

import argparse
import concurrent.futures
import textwrap
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "signoff/veecap.toml"
BENCH = "held_read"
CORNERS = ["ss_hot", "sf_cold"]
CONTENT = 0xF

# Read edges against DONE's rise in the write, in ps. Past the last step a
# lost read is followed further out, up to DONE's fall, and neighbouring
# edges of different result are split until they are RESOLUTION apart.
STEP = 50
OFFSETS = [STEP * number for number in range(-4, 7)]
FURTHER = [500, 900, 1300, 1700, 2100]
RESOLUTION = 25
ROUNDS = 8

RECORDS = {"read": Path("runs/held_read.txt"), "edge": Path("runs/held_edge.txt")}
TARGETS = {"read": "held_read", "edge": "held_edge"}


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def figures_of(post_log):
    found = {}
    for line in post_log.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def simulate(out, corners, jobs, treads=None):
    """One signoff sim call; the figures of each run folder, or None for a run with none."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "-j", str(jobs), "--out", str(out)]
    if treads:
        command += ["--at", "tread=" + ",".join(f"{value:.4f}e-9" for value in treads)]
    began = time.time()
    done = subprocess.run(command, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(done.stdout + done.stderr)
    runs = []
    for folder in sorted((out / "spec" / BENCH).iterdir()):
        post = folder / "post.log"
        figures = figures_of(post) if post.is_file() else {}
        runs.append({"folder": folder, "figures": figures or None})
    print(f"{' '.join(command)}: exit {done.returncode}, {time.time() - began:.0f} s", flush=True)
    return runs, done.returncode


def outcome(figures):
    if figures is None:
        return "no figures"
    if not figures["wordline_rose"]:
        return "lost"
    if figures["read_errors"] or figures["written_word"] != 0 or figures["read_word_cells"] != CONTENT:
        return "wrong"
    return "served"


def calibrate(out, jobs):
    """DONE's rise and fall in the write, from the bench at its default read edge, one cycle later."""
    runs, status = simulate(out / "calibration", CORNERS, jobs)
    found = {}
    for run in runs:
        corner = run["folder"].name
        if run["figures"] is None or outcome(run["figures"]) != "served":
            sys.exit(f"calibration run at {corner} failed ({run['folder']})")
        found[corner] = run["figures"]
    if set(found) != set(CORNERS):
        sys.exit(f"calibration gave corners {sorted(found)}, not {CORNERS}")
    return found, status


def offset(run):
    return run["figures"]["edge_after_done_ps"]


def measured(runs):
    """Runs with figures, in the order of their read edges."""
    return sorted((run for run in runs if run["figures"]), key=lambda run: run["figures"]["edge_ns"])


def search(out, corner, jobs, rise, fall):
    """Steps across DONE's rise, then further out while the read is lost, then splits."""
    runs, status = simulate(out / "steps", [corner], jobs, [rise + step * 1e-3 for step in OFFSETS])
    for number, step in enumerate(FURTHER):
        ordered = measured(runs)
        if not ordered or outcome(ordered[-1]["figures"]) != "lost" or step * 1e-3 > fall - rise:
            break
        found, code = simulate(out / f"further{number + 1}", [corner], jobs, [rise + step * 1e-3])
        runs, status = runs + found, status or code
    for number in range(ROUNDS):
        ordered = measured(runs)
        middles = []
        for first, second in zip(ordered, ordered[1:]):
            gap = (second["figures"]["edge_ns"] - first["figures"]["edge_ns"]) * 1e3
            split = outcome(first["figures"]) != outcome(second["figures"]) and gap > RESOLUTION + 1
            inside = offset(first) > OFFSETS[0] - RESOLUTION and offset(second) < OFFSETS[-1] + RESOLUTION
            coarse = number == 0 and inside and offset(second) - offset(first) > STEP
            if split or coarse:
                middles.append(0.5 * (first["figures"]["edge_ns"] + second["figures"]["edge_ns"]))
        if not middles:
            break
        found, code = simulate(out / f"split{number + 1}", [corner], jobs, middles)
        runs, status = runs + found, status or code
    return runs, status


# ------------------------------------------------------------------------------
#  Record
# ------------------------------------------------------------------------------

def commit():
    return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()


def placeholder(path, out):
    return "OUT/" + str(Path(path).relative_to(out))


def run_table(runs, out):
    lines = ["  edge after   edge after   DONE fall    wordline   Q before   Q after   bitlines at wordline   result   run folder",
             "  write (ns)   DONE (ps)    after        rose       read       read      rise, low/high (mV)",
             "                            write (ns)"]
    ordered = measured(runs) + [run for run in runs if not run["figures"]]
    for run in ordered:
        figures = run["figures"]
        if figures is None:
            lines.append(f"  {'':10}   {'':10}   {'':10}   {'':8}   {'':8}   {'':7}   {'':21}   no figures   "
                         f"{placeholder(run['folder'], out)}")
            continue
        levels = (f"{figures['bitline_min_mv']:.1f}/{figures['bitline_max_mv']:.1f}"
                  if "bitline_min_mv" in figures else "none")
        lines.append(f"  {figures['edge_ns']:10.3f}   {figures['edge_after_done_ps']:+10.1f}   {figures['done_fall_ns']:10.3f}   "
                     f"{'yes' if figures['wordline_rose'] else 'no':8}   {word(figures['q_before']):8}   "
                     f"{word(figures['q_read']):7}   {levels:21}   {outcome(figures):6}   {placeholder(run['folder'], out)}")
    return lines


def word(value):
    return "unknown" if value < 0 else f"0x{int(value):X}"


def window(runs):
    """Sentences on the window of lost reads, from the runs ordered by their edge."""
    ordered = [run["figures"] for run in measured(runs)]
    kinds = [outcome(figures) for figures in ordered]
    edges = [figures["edge_after_done_ps"] for figures in ordered]
    if "lost" not in kinds:
        return [f"No read was lost between {edges[0]:+.1f} and {edges[-1]:+.1f} ps."]
    lines = []
    first = kinds.index("lost")
    last = len(kinds) - 1 - kinds[::-1].index("lost")
    opening = (f"after the edge at {edges[first - 1]:+.1f} ps ({kinds[first - 1]})" if first else "before the first edge run")
    closing = (f"before the edge at {edges[last + 1]:+.1f} ps ({kinds[last + 1]})" if last + 1 < len(kinds) else "after the last edge run")
    lines.append(f"Reads lost from {edges[first]:+.1f} to {edges[last]:+.1f} ps after DONE's rise. "
                 f"The window opens {opening} and closes {closing}.")
    if not first:
        lines.append("The earliest edge run was lost as well, so the window opens before it. Earlier edges were not run.")
    inside = kinds[first:last + 1]
    if any(kind != "lost" for kind in inside):
        lines.append("Runs inside that span that were not lost: "
                     + ", ".join(f"{edge:+.1f} ps ({kind})" for edge, kind in zip(edges[first:last + 1], inside) if kind != "lost") + ".")
    return lines


DESCRIPTION = {
    "read": """\
Held read after a write in the same column, whole macro
========================================================

Word 0x00 (row 0) and word 0x04 (row 1, the same four columns) start at 0xF,
set by .ic, with the output latches at 0. After one deselected cycle the
macro writes 0x0 into word 0x00 and then reads word 0x04, with the read's CE
edge placed halfway through the write's DONE-high window, so that the control
holds it and starts the read when DONE falls (benches/held_read.sp, stimulus
from veecap/patterns.py held_read, post script veecap/held_read.py). The
macro runs the extracted array with the schematic periphery and the routed
control in kit transistors, its flops held at zero through the 200 ns supply
ramp, in fast mode at 10 ns cycles.

A calibration run at each corner puts the read one cycle after the write
and gives DONE's rise and fall after the write's CE edge (50% points at the
CE pin and at DONE). The held read's edge is then placed at the middle of
that window. Each run gives the word on Q before the read's edge and one
cycle after it, whether the read wordline (WL1) rose, the word held by the
written cells and the read cells at the end, and the lowest and highest of
the eight bitlines of columns 0, 4, 8 and 12 when WL1 crosses half the
supply.
""",
    "edge": """\
Read edge across DONE's rise after a write, whole macro
=======================================================

Word 0x00 (row 0) and word 0x04 (row 1, the same four columns) start at 0xF,
set by .ic, with the output latches at 0. After one deselected cycle the
macro writes 0x0 into word 0x00 and then reads word 0x04, with the read's CE
edge moved across DONE's rise in the write (benches/held_read.sp, stimulus
from veecap/patterns.py held_read, post script veecap/held_read.py). The
macro runs the extracted array with the schematic periphery and the routed
control in kit transistors, its flops held at zero through the 200 ns supply
ramp, in fast mode at 10 ns cycles.

A calibration run at each corner puts the read one cycle after the write
and gives DONE's rise after the write's CE edge (50% points at the CE pin
and at DONE). The read's edge is then placed from 200 ps before to 300 ps
after that rise in steps of 50 ps. While the read at the latest edge is
lost, further edges are run at 500, 900, 1300, 1700 and 2100 ps, up to
DONE's fall. Neighbouring edges of different result are then split until
they are 25 ps apart or less. The read edge moves DONE's rise by a few tens
of ps, so any step over 50 ps between -200 and +300 ps, taken against
DONE's rise in each run, is split once as well. Each edge is given against
DONE's rise in its own run, and the runs are listed in the order of their
edges after the write's. A read is
served when its wordline rose, Q reads 0xF one cycle after the edge and
both words hold their data at the end. It is lost when WL1 never rose, and
wrong otherwise.
""",
}


def write_record(kind, out, calibration, results, status):
    lines = [DESCRIPTION[kind].rstrip(), "",
             f"Command, from the project root on commit {commit()}, with OUT the folder for the runs:", "",
             f"  make {TARGETS[kind]} HELD_OUT=OUT", "",
             *textwrap.wrap(f"It runs signoff sim {CONFIG} {BENCH} once at both corners for the calibration, "
                            "then at each corner with --at tread set to the read edges, two runs at a time, "
                            "and writes this record.", 76), ""]
    for corner in CORNERS:
        figures = calibration[corner]
        lines += [corner, "-" * len(corner), ""]
        lines += textwrap.wrap(f"Calibration ({placeholder(out / kind / 'calibration' / 'spec' / BENCH / corner, out)}): DONE rises {figures['done_rise_ns']:.3f} ns and falls "
                  f"{figures['done_fall_ns']:.3f} ns after the write's CE edge; the read one cycle later reads "
                  f"{word(figures['q_read'])}.", 76) + [""]
        lines += run_table(results[corner], out)
        lines.append("")
        if kind == "edge":
            for sentence in window(results[corner]):
                lines += textwrap.wrap(sentence, 76)
            lines.append("")
    missing = sum(run["figures"] is None for runs in results.values() for run in runs)
    lines.append(f"signoff sim exit status {status}; {missing} run(s) without figures.")
    RECORDS[kind].write_text("\n".join(lines) + "\n")
    print(RECORDS[kind].read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=sorted(RECORDS))
    parser.add_argument("out", type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args()
    top = options.out.resolve()
    out = top / options.kind

    calibration, status = calibrate(out, options.jobs)

    # Each corner goes its own way, with its share of the cores
    def run_corner(corner):
        figures = calibration[corner]
        rise, fall = figures["done_rise_ns"], figures["done_fall_ns"]
        jobs = max(1, options.jobs // len(CORNERS))
        if options.kind == "read":
            return simulate(out / corner, [corner], jobs, [0.5 * (rise + fall)])
        return search(out / corner, corner, jobs, rise, fall)

    with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
        done = dict(zip(CORNERS, pool.map(run_corner, CORNERS)))
    results = {corner: runs for corner, (runs, _) in done.items()}
    for _, code in done.values():
        status = status or code
    write_record(options.kind, top, calibration, results, status)
    if status or any(run["figures"] is None for runs in results.values() for run in runs):
        sys.exit(1)


if __name__ == "__main__":
    main()
