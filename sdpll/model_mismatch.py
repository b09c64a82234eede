"""Loop figures of the model under threshold mismatch"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from sdpll import decks, fitting, mismatch, model, spice
from sdpll.trim_table import TRIM_TABLE

SEEDS = tuple(range(1, 9))
WORKERS = 2

# Icp2 reaches the model as the active cell's up and down current, which cp2's trim mirror
# and the cell's own mirror copy from the bias, so cp2 and the cell carry offsets too.
BLOCKS = ("bias", "cp1", "ring", "cp2", "storage_cell")

RATIOS = ("icp1_up", "icp1_down", "icp2_up", "icp2_down", "kprop")
FIGURES = ("ref1", "ref2", "icp1_up", "icp1_down", "icp2_up", "icp2_down", "gprop")
# Switch states of both pumps, each solved in a deck of its own, and the values each deck prints
STATES = {"off": (0, 0), "up": (1, 0), "down": (0, 1)}
STATE_PRINTED = {"off": ("gprop", "ref1_off", "ref2_off", "prop_off", "store_off"),
                 "up": ("ref1_up", "ref2_up", "prop_up", "store_up"),
                 "down": ("ref1_down", "ref2_down", "prop_down", "store_down")}
PRINTED = tuple(name for names in STATE_PRINTED.values() for name in names)
RESULTS = ("bw_min_mhz", "bw_max_mhz", "peaking_db")

# A bias output under this has solved on the core's dead branch
LEAST_REFERENCE = 1e-6


class SeedError(RuntimeError):
    pass


# Figures and ratios

def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SeedError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise SeedError(f"{name} is not finite: {value}")
    return value


def operating_figures(values):
    """Bias outputs and pump currents in amps, and the prop device's conductance in siemens.

    values holds the printed currents of the three decks: i(Vprop) for cp1 and i(Vstore) for the
    cell with both switches off, up on and dn on, i(Vref1) and i(Vref2) into the bias's outputs
    in each, and gprop.
    """
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise SeedError(f"no operating-point value of {', '.join(missing)}")
    v = {name: _number(name, values[name]) for name in PRINTED}
    dead = [name for name in PRINTED if name.startswith("ref") and v[name] < LEAST_REFERENCE]
    if dead:
        raise SeedError("the bias has not started: " + ", ".join(f"{name} {v[name]:.3g} A" for name in dead))
    figures = {"ref1": v["ref1_off"], "ref2": v["ref2_off"],
               "icp1_up": v["prop_off"] - v["prop_up"], "icp1_down": v["prop_down"] - v["prop_off"],
               "icp2_up": v["store_off"] - v["store_up"], "icp2_down": v["store_down"] - v["store_off"],
               "gprop": v["gprop"]}
    wrong = [name for name, value in figures.items() if value <= 0]
    if wrong:
        raise SeedError("not positive: " + ", ".join(f"{name} {figures[name]:.3g}" for name in wrong))
    return figures


def log_values(text, names=PRINTED):
    """The named values that operating-point decks printed to their logs."""
    try:
        return spice.printed(text, names)
    except spice.SimulationError as failure:
        raise SeedError(str(failure)) from None


def log_figures(text):
    """operating_figures of the values printed in text, the three decks' logs joined."""
    return operating_figures(log_values(text))


def ratios(nominal, seed):
    """Each seed figure against the nominal: the pump currents, the bias outputs and Kprop (from gprop)."""
    out = {}
    for name in FIGURES:
        if name not in nominal or name not in seed:
            raise SeedError(f"no {name} in the {'nominal' if name not in nominal else 'seed'} figures")
        low = _number(f"nominal {name}", nominal[name])
        high = _number(f"seed {name}", seed[name])
        if low <= 0 or high <= 0:
            raise SeedError(f"{name} must be positive, nominal {low:.3g} and seed {high:.3g}")
        out["kprop" if name == "gprop" else name] = high / low
    return out


def scaled_fit(fit, ratio):
    """The fit with cp1's and the cell's currents and the ring's prop slope scaled by ratio."""
    missing = [name for name in RATIOS if name not in ratio]
    if missing:
        raise SeedError(f"no ratio for {', '.join(missing)}")
    scale = {name: _number(name, ratio[name]) for name in RATIOS}
    if min(scale.values()) <= 0:
        raise SeedError("ratios must be positive")
    ring = fit.ring
    zero = float(np.interp(ring.prop_rest, ring.prop, ring.prop_freq))
    ring = replace(ring, prop_freq=zero + scale["kprop"] * (ring.prop_freq - zero))
    pump1 = replace(fit.pump1, up=fit.pump1.up * scale["icp1_up"], down=fit.pump1.down * scale["icp1_down"])
    cells = replace(fit.cells, up=fit.cells.up * scale["icp2_up"], down=fit.cells.down * scale["icp2_down"])
    return replace(fit, ring=ring, pump1=pump1, cells=cells)


def seed_figures(fit, trims, ratio):
    """Bandwidth span and peaking at the given trims over the settled positions, in MHz and dB."""
    figures = model.loop_figures(scaled_fit(fit, ratio), *trims)
    return {"bw_min_mhz": figures["bw_min_hz"] / 1e6, "bw_max_mhz": figures["bw_max_hz"] / 1e6,
            "peaking_db": figures["peaking_db"]}


def worst(results, seeds=SEEDS):
    """Lowest and highest bandwidth and largest peaking over the seeds, each with its seed.

    results maps a seed to its figures, or to the reason it has none. Every seed must have
    finite figures, since a seed that could not be solved is a failure.
    """
    failed = {seed: results.get(seed, "not run") for seed in seeds if not isinstance(results.get(seed), dict)}
    if failed:
        raise SeedError("; ".join(f"seed {seed}: {reason}" for seed, reason in failed.items()))
    values = {}
    for seed in seeds:
        for name in RESULTS:
            if name not in results[seed]:
                raise SeedError(f"seed {seed}: no {name}")
            values[seed, name] = _number(f"seed {seed} {name}", results[seed][name])
    low = min(seeds, key=lambda seed: values[seed, "bw_min_mhz"])
    high = max(seeds, key=lambda seed: values[seed, "bw_max_mhz"])
    peak = max(seeds, key=lambda seed: values[seed, "peaking_db"])
    return {"bw_low": (low, values[low, "bw_min_mhz"]), "bw_high": (high, values[high, "bw_max_mhz"]),
            "peaking": (peak, values[peak, "peaking_db"])}


def summary_lines(extremes):
    """The figures for signoff: both bandwidth ends under one name, then the peaking."""
    return [f"bandwidth_mismatch_mhz = {extremes['bw_low'][1]:.4f}",
            f"bandwidth_mismatch_mhz = {extremes['bw_high'][1]:.4f}",
            f"peaking_mismatch_db = {extremes['peaking'][1]:.4f}"]


def printed_nodes(text):
    """Node voltages that 'print all' wrote, by lower-case name, without devices' inner nodes."""
    nodes = {}
    for found in re.finditer(r"^([a-z0-9_.]+)\s*=\s*([-+0-9.e]+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE):
        nodes[found.group(1).lower()] = float(found.group(2))
    return nodes


# Operating points

def point_body(corner, fit, trims, hint, state):
    """Bias, cp1, cp2 with one active cell, and the ring with its rail held, at the table's trims.

    state names the pump switches that are on (see STATES).
    """
    ports = decks.netlist_ports(corner)
    vdd = corner.vdd
    ring = fit.ring
    rest = fit.pump1.rest
    up, down = STATES[state]
    lock_code = int(round(float(np.interp(fitting.TARGET_HZ, ring.freq, ring.codes))))
    cp1_nets = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ibias": "ibias1", "prop": "prop",
                "vdd": "vdd", "vss": "0"}
    cp1_nets.update({f"trim{k}": f"trim1_{k}" for k in range(4)})
    cp2_nets, cell_nets = fitting.integral_path_nets()
    cp2_nets["ibias"] = "ibias2"
    ring_nets = {f"b{k}": f"b{k}" for k in range(1, fitting.CELLS + 1)}
    ring_nets.update(prop="propring", iband="iband", vcell="vcell", out="out", vdd="vdd", vss="0")
    lines = [f".param vdd={vdd}", "Vdd vdd 0 {vdd}", *fitting.bias_lines(ports, ring.band),
             f"Vrail iband 0 {ring.rail:.4f}",
             "Vref1 ibias1 icp1 0", "Vref2 ibias2 icp2 0",
             decks.instance("Xcp1", "cp1", cp1_nets, ports),
             decks.instance("Xcp2", "cp2", cp2_nets, ports),
             decks.instance("Xcell", "storage_cell", cell_nets, ports),
             decks.instance("Xring", "ring", ring_nets, ports),
             *fitting.trim_sources("trim1_", trims[0], vdd), *fitting.trim_sources("trim2_", trims[1], vdd),
             f"Vup up 0 {vdd * up}", f"Vupb upb 0 {vdd * (1 - up)}",
             f"Vdn dn 0 {vdd * down}", f"Vdnb dnb 0 {vdd * (1 - down)}",
             f"Vprop prop 0 {rest:.4f}", f"Vstore b 0 {vdd / 2:.4f}",
             f"Vpropring propring 0 dc {rest:.4f} ac 1"]
    lines += [f"Vb{cell} b{cell} 0 {0.0 if cell <= lock_code else vdd}" for cell in range(1, fitting.CELLS + 1)]
    lines += hint

    # Read the prop device's conductance with the pumps off, then the operating point
    # A let lives in the plot of its own analysis, so each value is printed before the next one.
    commands = ["ac lin 1 1k 1k", "let gprop = -real(i(Vrail))", "print gprop"] if state == "off" else []
    commands += ["op", "print all"]
    vectors = {"ref1": "i(Vref1)", "ref2": "i(Vref2)", "prop": "i(Vprop)", "store": "i(Vstore)"}
    for name, vector in vectors.items():
        commands += [f"let {name}_{state} = {vector}", f"print {name}_{state}"]
    return "\n".join(lines) + "\n" + spice.control(*commands)


def nodeset_lines(nodes, per_line=6):
    cards = [f"v({node})={volts:.6g}" for node, volts in sorted(nodes.items())]
    return [".nodeset " + " ".join(cards[k:k + per_line]) for k in range(0, len(cards), per_line)]


def own_hint(corner, fit, netlist, folder):
    """A hint from the seed's own bias solved alone, with the ring's stages at half the rail."""
    seeded = replace(corner, netlist=Path(netlist))
    rail = fit.ring.rail
    stages = " ".join(f"v({node})={rail / 2:.3f}" for node in fitting.RING_STAGES)
    return [fitting.bias_nodeset(seeded, fit.ring.band, rail, folder / "bias", fitting.BIAS_NODES) + " " + stages]


def solve(corner, fit, netlist, hint, folder, state, stem):
    """One state's deck: its log text, in which every value of the state must be printed."""
    text = spice.deck(corner, f"* model mismatch operating point, {stem}",
                      point_body(corner, fit, TRIM_TABLE[fit.ring.band], hint, state), netlist=netlist)
    log_text = spice.run_once(text, stem, folder)
    log_values(log_text, STATE_PRINTED[state])
    return log_text


def seeded_copy(corner, seed, folder):
    folder.mkdir(parents=True, exist_ok=True)
    text, counts = mismatch.seeded_netlist(Path(corner.netlist).read_text(), BLOCKS, seed)
    netlist = folder / "cells_seeded.spice"
    netlist.write_text(text)
    return netlist, counts


def nominal_point(corner, fit, folder):
    """Figures of seed 0, and for each state a .nodeset of every node it solved, for the seeds.

    A seed's deck with a switch on failed at ff_0v735_m40c when it was solved after the
    off state in the same run, from the off state's hint, so every state has a deck and hint of its own.
    """
    netlist, counts = seeded_copy(corner, 0, folder)
    hint = own_hint(corner, fit, netlist, folder)
    texts, hints = [], {}
    for state in STATES:
        texts.append(solve(corner, fit, netlist, hint, folder, state, f"op_{state}"))
        nodes = {node: volts for node, volts in printed_nodes(texts[-1]).items() if node not in PRINTED}
        if not any(node.startswith("xbias.") for node in nodes):
            raise SeedError(f"the nominal operating point, {state}, listed no node of the bias")
        hints[state] = nodeset_lines(nodes)
    return log_figures("\n".join(texts)), hints, counts


def seed_point(corner, fit, seed, hints, folder):
    """Figures of one seed, each state solved from the nominal's hint or once more from its own bias's.

    Returns the figures and the states that needed the second run, with the first run's failure.
    """
    netlist, _ = seeded_copy(corner, seed, folder)
    texts, retried, own = [], {}, None
    for state in STATES:
        try:
            texts.append(solve(corner, fit, netlist, hints[state], folder, state, f"op_{state}"))
            continue
        except (spice.SimulationError, SeedError) as failure:
            retried[state] = str(failure).splitlines()[0]
        own = own or own_hint(corner, fit, netlist, folder)
        texts.append(solve(corner, fit, netlist, own, folder, state, f"op_{state}_own"))
    return log_figures("\n".join(texts)), retried


def run(corner, fit, log, seeds=SEEDS, workers=WORKERS):
    """Bandwidth and peaking of each seed at the table's trims, or the reason a seed has none."""
    if fit.ring.rail is None:
        raise SeedError("the fit holds no running rail voltage")
    trims = TRIM_TABLE[fit.ring.band]
    folder = Path(corner.workdir) / "mismatch"
    nominal, hints, counts = nominal_point(corner, fit, folder / "seed_0")
    log(f"mismatch: delvtrand of {mismatch.SIGMA_VT * 1e3:g} mV sigma on every transistor of "
        + ", ".join(f"{name} ({count})" for name, count in counts.items())
        + f", seeds {seeds[0]} to {seeds[-1]}, DC operating points at band {fit.ring.band}, trims {trims}")
    log(f"mismatch nominal: bias outputs {nominal['ref1'] * 1e6:.2f} and {nominal['ref2'] * 1e6:.2f} uA, "
        f"cp1 up {nominal['icp1_up'] * 1e6:.2f} uA, down {nominal['icp1_down'] * 1e6:.2f} uA, "
        f"cell up {nominal['icp2_up'] * 1e6:.3f} uA, down {nominal['icp2_down'] * 1e6:.3f} uA, "
        f"prop device {nominal['gprop'] * 1e3:.3f} mS")
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        jobs = {seed: pool.submit(seed_point, corner, fit, seed, hints, folder / f"seed_{seed}")
                for seed in seeds}
        for seed, job in jobs.items():
            try:
                figures, retried = job.result()
                ratio = ratios(nominal, figures)
                results[seed] = seed_figures(fit, trims, ratio)
            except (spice.SimulationError, SeedError, model.FitError) as failure:
                results[seed] = f"{type(failure).__name__}: {str(failure).splitlines()[0]}"
                log(f"mismatch seed {seed}: failed, {results[seed]}")
                continue
            for state, reason in retried.items():
                log(f"mismatch seed {seed}: {state} solved from its own bias's hint after {reason}")
            found = results[seed]
            log(f"mismatch seed {seed}: Icp1 x{ratio['icp1_up']:.3f} up, x{ratio['icp1_down']:.3f} down; "
                f"Icp2 x{ratio['icp2_up']:.3f} up, x{ratio['icp2_down']:.3f} down; Kprop x{ratio['kprop']:.3f}; "
                f"bias outputs x{ratio['ref1']:.3f} (cp1), x{ratio['ref2']:.3f} (cp2); "
                f"bw {found['bw_min_mhz']:.3f} to {found['bw_max_mhz']:.3f} MHz, peaking {found['peaking_db']:.3f} dB")
    return results
