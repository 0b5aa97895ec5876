# ==============================================================================
#  sa_offset_groups.py   sense amplifier offset by device group
# ==============================================================================

"""Reruns the sa_offset samples of a `signoff sim` folder with fixed draws.

Usage:
  python3 runs/sa_offset_groups.py FOLDER CORNER groups
  python3 runs/sa_offset_groups.py FOLDER CORNER sizes DEVICE:W:L ...

FOLDER holds spec/sa_offset/CORNER_sample_N and spice/.spiceinit. The
mismatch draw of every MOS (w, l, delvto, factuo) is read from each sample,
and the deck is rerun with those draws written into the cells. 'groups'
keeps the draws of one sense amplifier pair at a time and sets every other
device to its nominal values. 'sizes' resizes sense amplifier devices (W and
L in um) and keeps all draws, with delvto and factuo scaled by the square
root of the gate area as the kit's mismatch model scales them.
"""

import os
import re
import shutil
import statistics
import subprocess
import sys
from multiprocessing import Pool
from pathlib import Path

PARAMETERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib")
INSTANCES = {"sense_amp": "xsa", "out_latch": "xol", "sg13g2_buf_1": "xbsae"}
GROUPS = {
    "input":   ("xmin1", "xmin2"),
    "mi":      ("xmi1", "xmi2"),
    "mp":      ("xmp1", "xmp2"),
    "mn":      ("xmn1", "xmn2"),
}
SAMPLES = 20
JOBS = 3

# ------------------------------------------------------------------------------
#  Fixed-draw transistor
# ------------------------------------------------------------------------------

# The kit's instance line of an lv MOS with its draws given as parameters.
# Junction areas follow the drawn width, as in the kit.
WRAPPER = """
.subckt fixed_{kind}mos d g s b w=1u l=0.13u ng=1 actual_w=1u actual_l=0.13u delta_vt=0 mobility=1
+ z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0 pre_layout=1 trise=0 m=1
.include {parameters}
.if (floor(floor(ng/2+0.501)*2+0.001) != ng)
N1 d g s b sg13g2_lv_{kind}mos_psp w='actual_w' l='actual_l' nf='ng' mult=1
+ as='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)' ad='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'
+ ps='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)' pd='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'
+ dta=0 ngcon=2 delvto='delta_vt' factuo='mobility'
.else
N1 d g s b sg13g2_lv_{kind}mos_psp w='actual_w' l='actual_l' nf='ng' mult=1
+ as='max(w/ng,wmin)*(2*z1+max(0,(ng-2)/2)*z2)' ad='max(w/ng,wmin)*z2/2*ng'
+ ps='2*(max(w/ng,wmin)*(2+max(ng-2,0)/2)+2*z1+max(ng-2,0)/2*z2)' pd='(max(w/ng,wmin)+z2)*ng'
+ dta=0 ngcon=2 delvto='delta_vt' factuo='mobility'
.endif
.ends
"""

SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def metres(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([unp]?)", text)
    if not match:
        raise ValueError("unread size " + text)
    return float(match.group(1)) * SCALE[match.group(2)]


def transistors(cells):
    """(subcircuit, instance, kind, w, l, ng, line number) of every lv MOS"""
    found, subcircuit = [], None
    for number, line in enumerate(open(cells)):
        words = line.split()
        if words and words[0] == ".subckt":
            subcircuit = words[1]
        match = re.search(r"sg13_lv_([np])mos", line)
        if match and words[0].lower().startswith("x"):
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            found.append((subcircuit, words[0].lower(), match.group(1), metres(values["w"]),
                          metres(values["l"]), int(values.get("ng", 1)), number))
    return found


def run(folder, deck, init):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=init))
    if result.returncode != 0:
        raise RuntimeError("ngspice exited with %d in %s" % (result.returncode, folder))
    return result.stdout

# ------------------------------------------------------------------------------
#  Draws of one sample
# ------------------------------------------------------------------------------

def draws(sample, work, init):
    os.makedirs(work, exist_ok=True)
    shutil.copy(sample / "cells.spice", work)
    devices = transistors(sample / "cells.spice")
    names = {d: "n.%s.%s.nsg13_lv_%smos" % (INSTANCES[d[0]], d[1], d[2]) for d in devices}
    control = [".control", "op"]
    for device in devices:
        for parameter in ("w", "l", "delvto", "factuo"):
            control.append("print @%s[%s]" % (names[device], parameter))
    control.append(".endc")
    deck = re.sub(r"\.control.*?\.endc", "\n".join(control), (sample / "run.sp").read_text(),
                  flags=re.S)
    (work / "draws.sp").write_text(deck)
    printed = dict((key.lower(), float(value)) for key, value in
                   re.findall(r"(@\S+)\s*=\s*(\S+)", run(work, "draws.sp", init)))
    table = {}
    for device in devices:
        keys = ["@%s[%s]" % (names[device], p) for p in ("w", "l", "delvto", "factuo")]
        missing = [k for k in keys if k not in printed]
        if missing:
            raise RuntimeError("no draw printed for " + ", ".join(missing))
        table[device] = [printed[k] for k in keys]
    return table

# ------------------------------------------------------------------------------
#  Deck with fixed draws
# ------------------------------------------------------------------------------

def offset(sample, table, keep, sizes, work, init):
    lines = open(sample / "cells.spice").read().splitlines()
    for device, (actual_w, actual_l, delta_vt, mobility) in table.items():
        subcircuit, instance, kind, w, l, ng, number = device
        if subcircuit == "sense_amp" and instance in sizes:
            new_w, new_l = sizes[instance]
            ratio = (w * l / (new_w * new_l)) ** 0.5
            actual_w, actual_l = new_w + actual_w - w, new_l + actual_l - l
            delta_vt, mobility = delta_vt * ratio, 1 + (mobility - 1) * ratio
            w, l = new_w, new_l
        if (subcircuit, instance) not in keep:
            actual_w, actual_l, delta_vt, mobility = w, l, 0.0, 1.0
        nodes = " ".join(lines[number].split()[1:5])
        lines[number] = ("%s %s fixed_%smos w=%g l=%g ng=%d actual_w=%g actual_l=%g "
                         "delta_vt=%g mobility=%g" % (instance, nodes, kind, w, l, ng,
                                                      actual_w, actual_l, delta_vt, mobility))
    os.makedirs(work, exist_ok=True)
    wrappers = "".join(WRAPPER.format(kind=k, parameters=PARAMETERS) for k in "np")
    (work / "cells.spice").write_text(wrappers + "\n".join(lines) + "\n")
    shutil.copy(sample / "run.sp", work)
    match = re.search(r"offset_mv = (\S+)", run(work, "run.sp", init))
    if not match:
        raise RuntimeError("no offset_mv printed in " + str(work))
    return float(match.group(1))

# ------------------------------------------------------------------------------
#  Samples
# ------------------------------------------------------------------------------

def one_sample(job):
    folder, corner, mode, sizes, index = job
    sample = folder / "spec" / "sa_offset" / ("%s_sample_%d" % (corner, index))
    init = str(folder / "spice")
    work = folder / "groups" / sample.name
    table = draws(sample, work / "draws", init)
    if mode == "sizes":
        return {"all": offset(sample, table, {(d[0], d[1]) for d in table}, sizes,
                              work / "sizes", init)}
    figures = {}
    for group, members in GROUPS.items():
        keep = {(d[0], d[1]) for d in table if d[0] == "sense_amp" and d[1] in members}
        figures[group] = offset(sample, table, keep, {}, work / group, init)
    return figures


def main():
    folder, corner, mode = Path(sys.argv[1]).resolve(), sys.argv[2], sys.argv[3]
    sizes = {}
    for argument in sys.argv[4:]:
        instance, w, l = argument.split(":")
        sizes["x" + instance.lower()] = (float(w) * 1e-6, float(l) * 1e-6)
    jobs = [(folder, corner, mode, sizes, n) for n in range(1, SAMPLES + 1)]
    with Pool(JOBS) as pool:
        rows = pool.map(one_sample, jobs)
    columns = list(rows[0])
    print("sample " + " ".join("%9s" % c for c in columns))
    for index, row in enumerate(rows, 1):
        print("%6d " % index + " ".join("%9.2f" % row[c] for c in columns))
    print("sigma  " + " ".join("%9.2f" % statistics.stdev(r[c] for r in rows) for c in columns))


if __name__ == "__main__":
    main()
