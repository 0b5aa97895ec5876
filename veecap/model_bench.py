# ==============================================================================
#  model_bench.py   block runs, model fit and transistor access
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import access, model, model_decks, patterns, snm, waves

ROOT = Path.cwd()
SUPPLIES = model_decks.SUPPLIES
SNM_SAMPLES = 50
OFFSET_SAMPLES = 20
FLIP_SAMPLES = 10

# Mismatch seeds, one a statistic
SNM_SEED = 101
OFFSET_SEED = 202
FLIP_SEED = 303

# SPICE levels above the listed leaves; none of them may define a listed cell
LEVELS = ["spice/veecap_gates.spice", "build/gates/veecap_ctrl.spice", "spice/veecap_core.spice",
          "spice/column.spice", "spice/rowdec.spice", "spice/timing.spice"]

# Units of the block figures as printed
UNITS = {
    "cell_current": ("ua", 1e6), "rbl_current": ("ua", 1e6),
    "bl_capacitance": ("ff", 1e15), "rbl_capacitance": ("ff", 1e15),
    "control_delay": ("ps", 1e12), "decode_delay": ("ps", 1e12), "skew": ("ps", 1e12),
    "trip_fast": ("ps", 1e12), "trip_margin": ("ps", 1e12), "output_delay": ("ps", 1e12),
    "write_pulse": ("ps", 1e12), "flip_mean": ("ps", 1e12), "flip_sigma": ("ps", 1e12),
    "offset_mean": ("mv", 1e3), "offset_sigma": ("mv", 1e3),
    "snm_mean": ("mv", 1e3), "snm_sigma": ("mv", 1e3), "qcrit": ("fc", 1e15),
}

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"^\s*error|\berror:|timestep too small|aborted|unflipped|no such vector", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Running ngspice
# ------------------------------------------------------------------------------

def environment(folder):
    """One thread a run and the kit's compiled models, from a start-up file of the bench's own."""
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("no compiled device models in the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def parse_figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found


def run_deck(folder, name, text):
    """Run one deck; any error, stopped run or failed measure voids it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(folder),
                              stdout=output, stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode} (see {log})")
    bad = [line for line in content.splitlines() if FAILURE.search(line)]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()} (see {log})")
    return parse_figures(content)


def take(figures, deck, name):
    if name not in figures:
        raise BenchError(f"{deck}: figure {name} is missing")
    value = figures[name]
    if not math.isfinite(value):
        raise BenchError(f"{deck}: figure {name} is not finite")
    return value


def per_supply(figures, deck, suffix):
    return [take(figures, deck, f"{model_decks.label(supply)}_{suffix}") for supply in SUPPLIES]


# ------------------------------------------------------------------------------
#  Netlist checks
# ------------------------------------------------------------------------------

def subcircuits(path):
    return {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", Path(path).read_text(),
                                                            re.IGNORECASE | re.MULTILINE)}


def check_levels(netlist):
    listed = subcircuits(netlist)
    if "array" not in listed:
        raise BenchError("the netlist holds no array")
    for level in LEVELS:
        path = ROOT / level
        if not path.is_file():
            raise BenchError(f"{level} is missing; run make all")
        clash = subcircuits(path) & listed
        if clash:
            raise BenchError(f"{level} redefines the listed cells {sorted(clash)}")
    return [str(ROOT / level) for level in LEVELS]


# ------------------------------------------------------------------------------
#  Mismatch statistics
# ------------------------------------------------------------------------------

def read_columns(path, count):
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is not a table: {error}") from None
    if table.shape[1] != count + 1 or table.shape[0] < 10:
        raise BenchError(f"{path.name} has shape {table.shape}, not {count + 1} columns")
    return table


def snm_samples(folder, supply, count):
    tag = model_decks.label(supply)
    q_table = read_columns(folder / f"snm_q_{tag}.txt", count)
    qb_table = read_columns(folder / f"snm_qb_{tag}.txt", count)
    found = []
    for k in range(count):
        try:
            found.append(min(snm.lobes(q_table[:, 0], q_table[:, k + 1], qb_table[:, 0], qb_table[:, k + 1])))
        except snm.CurveError as error:
            raise BenchError(f"SNM sample {k} at {supply} V: {error}") from None
    return np.array(found)


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------

def blocks(folder, header, netlist, levels):
    """Block figures at the three supplies, in SI units."""
    nominal = model_decks.prologue(header, netlist, "model block run", levels)
    figures = {}

    current = run_deck(folder, "current", model_decks.current_deck(nominal))
    cell = np.array(per_supply(current, "current", "cell_ua")) * 1e-6
    rbl = np.array(per_supply(current, "current", "rbl_ua")) * 1e-6
    drop = np.array(per_supply(current, "current", "bl_drop_ps")) * 1e-12
    half = np.array(per_supply(current, "current", "rbl_half_ps")) * 1e-12
    figures["cell_current"] = cell
    figures["rbl_current"] = rbl
    figures["bl_capacitance"] = [model.capacitance(i, t, 0.1) for i, t in zip(cell, drop)]
    figures["rbl_capacitance"] = [model.capacitance(i, t, v / 2) for i, t, v in zip(rbl, half, SUPPLIES)]

    # The trip gates are fed the replica slope that the fitted capacitance gives
    rbl_capacitance = float(np.mean(figures["rbl_capacitance"]))
    replica_ps = {v: 1e12 * model.discharge_time(rbl_capacitance, v / 2, i) for v, i in zip(SUPPLIES, rbl)}
    periphery = run_deck(folder, "periphery", model_decks.periphery_deck(nominal, replica_ps))
    for name in ("decode", "skew", "trip_fast", "trip_margin", "write_pulse"):
        key = "decode_delay" if name == "decode" else name
        figures[key] = np.array(per_supply(periphery, "periphery", f"{name}_ps")) * 1e-12

    control = run_deck(folder, "control", model_decks.control_deck(nominal))
    figures["control_delay"] = np.array(per_supply(control, "control", "control_ps")) * 1e-12

    # Sense and output at the split that the fast read develops
    split_mv = {}
    for k, supply in enumerate(SUPPLIES):
        develop = replica_ps[supply] * 1e-12 + figures["trip_fast"][k]
        split_mv[supply] = 1e3 * model.split(cell[k], develop, float(np.mean(figures["bl_capacitance"])))
    output = run_deck(folder, "output", model_decks.output_deck(nominal, split_mv))
    figures["output_delay"] = np.array(per_supply(output, "output", "output_ps")) * 1e-12

    qcrit = run_deck(folder, "qcrit", model_decks.qcrit_deck(nominal))
    figures["qcrit"] = [min(take(qcrit, "qcrit", f"{model_decks.label(v)}_qcrit{case}_fc") for case in range(1, 5)) * 1e-15
                        for v in SUPPLIES]

    snm_text = model_decks.prologue(model_decks.mismatch_header(header, SNM_SEED), netlist, "model SNM samples", levels)
    run_deck(folder, "snm", model_decks.snm_deck(snm_text, SNM_SAMPLES))
    statistics = [model.sample_statistics(f"SNM at {v} V", snm_samples(folder, v, SNM_SAMPLES)) for v in SUPPLIES]
    figures["snm_mean"] = [mean for mean, _ in statistics]
    figures["snm_sigma"] = [sigma for _, sigma in statistics]

    offset_text = model_decks.prologue(model_decks.mismatch_header(header, OFFSET_SEED), netlist, "model offset samples", levels)
    offset = run_deck(folder, "offset", model_decks.offset_deck(offset_text, OFFSET_SAMPLES))
    statistics = [model.sample_statistics(f"offset at {v} V", [take(offset, "offset", f"{model_decks.label(v)}_offset{k}_mv") * 1e-3
                                                               for k in range(OFFSET_SAMPLES)]) for v in SUPPLIES]
    figures["offset_mean"] = [mean for mean, _ in statistics]
    figures["offset_sigma"] = [sigma for _, sigma in statistics]

    flip_text = model_decks.prologue(model_decks.mismatch_header(header, FLIP_SEED), netlist, "model flip samples", levels)
    flip = run_deck(folder, "flip", model_decks.flip_deck(flip_text, FLIP_SAMPLES))
    statistics = [model.sample_statistics(f"flip at {v} V", [take(flip, "flip", f"{model_decks.label(v)}_flip{k}_ps") * 1e-12
                                                             for k in range(FLIP_SAMPLES)]) for v in SUPPLIES]
    figures["flip_mean"] = [mean for mean, _ in statistics]
    figures["flip_sigma"] = [sigma for _, sigma in statistics]
    return figures


def transistor_access(folder, header, netlist, levels, supply):
    stimulus = (ROOT / "build/stimulus/access.sp")
    hold = (ROOT / "build/stimulus/control_zero.sp")
    for needed in (stimulus, hold):
        if not needed.is_file():
            raise BenchError(f"{needed.relative_to(ROOT)} is missing; run make all")
    text = model_decks.access_deck(model_decks.prologue(header, netlist, "model access run", levels), supply,
                                   stimulus.read_text() + hold.read_text())
    run_deck(folder, "access", text)
    try:
        return access.measure_table(waves.read(folder / "access.txt"), patterns.access())
    except waves.WaveError as error:
        raise BenchError(f"access: {error}") from None


def report(fitted, transistor, supply):
    stages = fitted.stages(supply, 0)
    predicted = fitted.access(supply, 0)
    measured = transistor["access_ns"] * 1e-9
    figures = {
        "access_error_pct": abs(model.access_error_pct(predicted, measured)),
        "access_error_signed_pct": model.access_error_pct(predicted, measured),
        "transistor_access_ns": transistor["access_ns"],
        "transistor_ce_to_start_ns": transistor["ce_to_start_ns"],
        "transistor_start_to_wl_ns": transistor["start_to_wl_ns"],
        "transistor_wl_to_sae_ns": transistor["wl_to_sae_ns"],
        "transistor_sae_to_q_ns": transistor["sae_to_q_ns"],
        "transistor_split_mv": transistor["split_mv"],
        "access_fast_ns": predicted * 1e9,
        "access_margin_ns": fitted.access(supply, 1) * 1e9,
        "ce_to_start_ns": stages["control"] * 1e9,
        "start_to_wl_ns": stages["decode"] * 1e9,
        "wl_to_sae_ns": stages["develop"] * 1e9,
        "sae_to_q_ns": stages["output"] * 1e9,
        "margin_wl_to_sae_ns": fitted.stages(supply, 1)["develop"] * 1e9,
        "split_fast_mv": fitted.split(supply, 0) * 1e3,
        "split_margin_mv": fitted.split(supply, 1) * 1e3,
        "cell_current_ua": fitted.at("cell_current", supply) * 1e6,
        "rbl_current_ua": fitted.at("rbl_current", supply) * 1e6,
        "bl_capacitance_ff": fitted.at("bl_capacitance", supply) * 1e15,
        "rbl_capacitance_ff": fitted.at("rbl_capacitance", supply) * 1e15,
        "offset_mean_mv": fitted.at("offset_mean", supply) * 1e3,
        "offset_sigma_mv": fitted.at("offset_sigma", supply) * 1e3,
        "offset_6sigma_mv": (abs(fitted.at("offset_mean", supply)) + 6 * fitted.at("offset_sigma", supply)) * 1e3,
        "snm_mean_mv": fitted.at("snm_mean", supply) * 1e3,
        "snm_sigma_mv": fitted.at("snm_sigma", supply) * 1e3,
        "flip_mean_ps": fitted.at("flip_mean", supply) * 1e12,
        "flip_sigma_ps": fitted.at("flip_sigma", supply) * 1e12,
        "write_pulse_ps": fitted.at("write_pulse", supply) * 1e12,
        "qcrit_fc": fitted.at("qcrit", supply) * 1e15,
    }
    grid = np.linspace(SUPPLIES[0], SUPPLIES[-1], 13)
    for supply_point in SUPPLIES:
        tag = model_decks.label(supply_point)
        figures[f"read_fail_fast_log10_{tag}"] = fitted.read_failure_log10(supply_point, 0)
        figures[f"read_fail_margin_log10_{tag}"] = fitted.read_failure_log10(supply_point, 1)
        figures[f"write_fail_log10_{tag}"] = fitted.write_failure_log10(supply_point)
        figures[f"qcrit_{tag}_fc"] = fitted.at("qcrit", supply_point) * 1e15
    figures["read_fail_fast_log10_worst"] = max(fitted.read_failure_log10(v, 0) for v in grid)
    figures["write_fail_log10_worst"] = max(fitted.write_failure_log10(v) for v in grid)
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        print(f"model bench: no sign-off environment: {error}", file=sys.stderr)
        return 1
    try:
        levels = check_levels(netlist)

        # One ngspice at a time, since each sign-off worker has one core
        transistor = transistor_access(folder, header, netlist, levels, supply)
        found = blocks(folder, header, netlist, levels)

        fitted = model.Model(found)
        figures = report(fitted, transistor, supply)
    except (BenchError, model.ModelError, model_decks.DeckError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        unit, scale = UNITS[name]
        for supply_point, item in zip(SUPPLIES, value):
            print(f"block_{name}_{model_decks.label(supply_point)}_{unit} = {item * scale:.6g}")
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: figure {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
