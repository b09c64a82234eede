#!/usr/bin/env python3
"""Ring oscillator bench"""

import argparse
import csv
import dataclasses
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sdpll import fitting, mismatch, powerup, replica_loop, spice  # noqa: E402

BANDS = tuple(range(16))
CODES = tuple(range(33))
CELLS = 32
TARGET_HZ = 4.0e9
SUPPLY_NOMINAL = 0.70
SUPPLY_ENDS = (0.665, 0.735)
TEMPERATURES = (-40.0, 25.0, 125.0)
PROP_SWING = 0.020
SPREAD = 0.005
B_LEVELS = (1.0, 0.55 / 0.70, 0.45 / 0.70, 0.35 / 0.70, 0.25 / 0.70, 0.15 / 0.70, 0.0)

START = 10e-9
B_SETTLE = 6e-9
SETTLE = 0.4e-9
WINDOW = 1.9e-9
SUPPLY_SETTLE = 8e-9
EDGE = 15e-12
MAX_STEP = 4e-12
MIN_EDGES = 4

MISMATCH_SEEDS = tuple(range(1, 9))
MISMATCH_BLOCKS = ("bias", "ring")
POWER_UP_RAMP = 100e-9
# Seeds 5 and 6 at ff band 0 ran within 0.04 % of their 2 us frequency from 0.75 us on, with preset held
PRESET_RELEASE = 0.8e-6
POWER_UP_TAIL = 50e-9


class MeasurementError(RuntimeError):
    pass


def progress(message):
    print(f"ring: {message}", file=sys.stderr, flush=True)


# Waveform measurement

def rising_crossings(time_s, wave, threshold):
    """Interpolated times at which wave rises through threshold."""
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time_s.shape != wave.shape or time_s.size < 2:
        raise MeasurementError("time and wave must be equal, non-trivial arrays")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(wave))):
        raise MeasurementError("waveform holds a non-finite sample")
    below = wave[:-1] < threshold
    above = wave[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def frequency(time_s, wave, start, stop, low, high):
    """Mean frequency of a full-swing wave between start and stop, in Hz.

    The swing must pass 20 % and 80 % of low..high, and every period must be
    within 5 % of the mean, so a stalled or stuttering ring raises.
    """
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    window = (time_s >= start) & (time_s <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasurementError(f"no samples between {start:.4g} and {stop:.4g} s")
    segment = wave[window]
    swing = high - low
    if segment.min() > low + 0.2 * swing or segment.max() < low + 0.8 * swing:
        raise MeasurementError(
            f"swing {segment.min():.3f} to {segment.max():.3f} V does not reach the rails")
    edges = rising_crossings(time_s[window], segment, low + 0.5 * swing)
    if edges.size < MIN_EDGES:
        raise MeasurementError(f"{edges.size} rising edges between {start:.4g} and {stop:.4g} s")
    periods = np.diff(edges)
    mean = (edges[-1] - edges[0]) / periods.size
    if np.max(np.abs(periods - mean)) > 0.05 * mean:
        raise MeasurementError("periods differ by more than 5 % within one window")
    return 1.0 / mean


# Table arithmetic

def band_intervals(table):
    """Per band, the interval from code 0 to code 32, in Hz."""
    intervals = {}
    for band in sorted({band for band, _ in table}):
        if (band, 0) not in table or (band, CELLS) not in table:
            raise MeasurementError(f"band {band} lacks code 0 or code {CELLS}")
        ends = sorted((table[band, 0], table[band, CELLS]))
        intervals[band] = (ends[0], ends[1])
    if not intervals:
        raise MeasurementError("empty table")
    return intervals


def coverage(table, target=TARGET_HZ):
    """Contiguous interval of the union of bands that holds target, in Hz.

    A target that lies in a gap gives the empty interval (target, target).
    """
    intervals = sorted(band_intervals(table).values())
    merged = [list(intervals[0])]
    for low, high in intervals[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= target <= high:
            return low, high
    return target, target


def overlap_min_frac(table):
    """Least overlap of adjacent bands, over the smaller band's span."""
    intervals = band_intervals(table)
    bands = sorted(intervals)
    if len(bands) < 2:
        raise MeasurementError("overlap needs two bands")
    least = math.inf
    for lower, upper in zip(bands, bands[1:]):
        (low_a, high_a), (low_b, high_b) = intervals[lower], intervals[upper]
        span = min(high_a - low_a, high_b - low_b)
        if span <= 0:
            raise MeasurementError(f"band {lower} or {upper} has no span")
        least = min(least, (min(high_a, high_b) - max(low_a, low_b)) / span)
    return least


def cell_steps(table, band):
    """Step of each cell k = 1..32 of one band, as a fraction of f(k - 1)."""
    try:
        values = np.array([table[band, code] for code in CODES])
    except KeyError as missing:
        raise MeasurementError(f"table lacks band and code {missing}") from None
    return np.diff(values) / values[:-1]


def step_max_pct(table):
    """Largest step of one cell over every band, in percent (magnitude)."""
    bands = sorted({band for band, _ in table})
    return max(float(np.max(np.abs(cell_steps(table, band)))) for band in bands) * 100


def operating_point(table, target=TARGET_HZ):
    """Band whose mid-code lies nearest target, and its code nearest target."""
    bands = sorted({band for band, _ in table})
    middle = CELLS // 2
    band = min(bands, key=lambda b: abs(table[b, middle] - target))
    code = min(CODES, key=lambda c: (abs(table[band, c] - target), abs(c - middle)))
    return band, code


def kstep_hz(table, band, code, reach=4):
    """Mean cell step of band over the codes within reach of code, in Hz."""
    low = max(0, code - reach)
    high = min(CELLS, code + reach)
    return (table[band, high] - table[band, low]) / (high - low)


def hold_room(table, band, supply_hz, temp_hz, spread_hz=SPREAD * TARGET_HZ, low=3, high=30):
    """Worst settled codes of band and the least room left from them, in Hz.

    The search keeps band while the target lies within half the spacing of its mid-code to
    either neighbour's, so the target can settle at either half-way point. From the lower one
    the array must still hold a[low] against a supply change (supply_hz), a temperature change
    (temp_hz) and the down-spread (spread_hz); from the upper one it must hold a[high] against
    the supply and temperature changes. Returns the two settled codes and the smaller room
    (negative when the array runs out).
    """
    middle = CELLS // 2
    try:
        freq = np.array([table[band, code] for code in CODES])
        centre = table[band, middle]
    except KeyError as missing:
        raise MeasurementError(f"table lacks band and code {missing}") from None
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"band {band} does not rise with its code")
    for name, value in (("supply", supply_hz), ("temperature", temp_hz), ("spread", spread_hz)):
        if not np.isfinite(value) or value < 0:
            raise MeasurementError(f"{name} change {value!r} is not a frequency magnitude")
    spacing = {side: abs(table[band + side, middle] - centre)
               for side in (-1, 1) if (band + side, middle) in table}
    if not spacing:
        raise MeasurementError(f"band {band} has no neighbour")
    target_low = centre - spacing.get(-1, spacing.get(1)) / 2
    target_high = centre + spacing.get(1, spacing.get(-1)) / 2
    codes = np.array(CODES, dtype=float)
    code_low = float(np.interp(target_low, freq, codes))
    code_high = float(np.interp(target_high, freq, codes))
    room_down = target_low - table[band, low] - supply_hz - temp_hz - spread_hz
    room_up = table[band, high] - target_high - supply_hz - temp_hz
    return code_low, code_high, min(room_down, room_up)


def temp_change_hz(by_temp, change=50.0, reference=25.0):
    """Largest frequency change for a temperature change of `change` C, from runs at several temperatures."""
    if reference not in by_temp or len(by_temp) < 2:
        raise MeasurementError(f"temperature runs {sorted(by_temp)} lack {reference:g} C or another point")
    slopes = [abs(hertz - by_temp[reference]) / abs(temp - reference)
              for temp, hertz in by_temp.items() if temp != reference]
    return max(slopes) * change


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "frequency_hz"])
        for (band, code), value in sorted(table.items()):
            writer.writerow([band, code, f"{value:.6e}"])


def read_table(path):
    """Band, code and frequency rows of ring_table.csv; anything garbled raises."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: no table")
    table = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["band", "code", "frequency_hz"]:
        raise MeasurementError(f"{path}: wrong header")
    for number, row in enumerate(rows[1:], start=2):
        try:
            band, code, value = int(row[0]), int(row[1]), float(row[2])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}, line {number}: cannot read {row}") from None
        if len(row) != 3 or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}, line {number}: bad row {row}")
        if (band, code) in table:
            raise MeasurementError(f"{path}, line {number}: band {band} code {code} twice")
        table[band, code] = value
    if not table:
        raise MeasurementError(f"{path}: no rows")
    return table


# Decks

def step_times(count, settle, window):
    """Start of each segment; the first one also waits for start-up."""
    return [START + index * (settle + window) for index in range(count + 1)]


def pwl(levels, starts, edge=EDGE):
    """PWL text that holds levels[i] from starts[i], with edges of the given length."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [(starts[index], levels[index - 1]),
                       (starts[index] + edge, levels[index])]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def testbench(band, codes, supplies, props, starts, partial=None, nodeset=None, preset=False, held_start=False):
    """Bias and ring with their loads, one code, supply and prop value a segment.

    band is one band for every segment or a list of one band a segment. partial (cell, levels)
    sets one b line to its own level in each segment, and nodeset is a .nodeset line for the
    bias. preset holds the bias's preset input high. held_start solves the operating point with
    n1 held at 0 V (.ic) instead of starting from the ring's balanced point.
    """
    ports = " ".join(f"b{cell}" for cell in range(1, CELLS + 1))
    high = supplies[0]
    lines = [f"Vdd vdd 0 {pwl(supplies, starts, 100e-12)}",
             f"Xbias band0 band1 band2 band3 {'preset' if preset else 0} iband vcell icp1 icp2 vdd 0 bias",
             f"Xring {ports} prop iband vcell out vdd 0 ring",
             "Cw_iband iband 0 {1f*wire_scale}",
             "Cw_vcell vcell 0 {1f*wire_scale}"]

    # pump inputs as diode loads
    lines += ["Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4",
              "Nicp2 icp2 icp2 vdd vdd pmos_lvt l=40n nfin=4",
              "Cw_icp1 icp1 0 {1f*wire_scale}",
              "Cw_icp2 icp2 0 {1f*wire_scale}"]

    # preset and band code through 1 kOhm
    if preset:
        lines += [f"Vpreset presetsrc 0 {high}", "Rpreset presetsrc preset 1k",
                  "Cw_preset preset 0 {8f*wire_scale}"]
    for bit in range(4):
        if isinstance(band, int):
            source = high if (band >> bit) & 1 else 0.0
        else:
            source = pwl([high if (value >> bit) & 1 else 0.0 for value in band], starts)
        lines += [f"Vband{bit} bandsrc{bit} 0 {source}",
                  f"Rband{bit} bandsrc{bit} band{bit} 1k",
                  f"Cw_band{bit} band{bit} 0 {{1f*wire_scale}}"]

    # cell code, cells 1..code low
    for cell in range(1, CELLS + 1):
        levels = [0.0 if cell <= code else high for code in codes]
        if partial and partial[0] == cell:
            levels = list(partial[1])
        lines += [f"Vb{cell} bsrc{cell} 0 {pwl(levels, starts)}",
                  f"Rb{cell} bsrc{cell} b{cell} 1k",
                  f"Cw_b{cell} b{cell} 0 {{2f*wire_scale}}"]

    # prop from the divider at VDD/2, or from a source through its 4 kOhm
    if props[0] is None:
        lines += ["R1 vdd prop {8k*rscale}", "R2 prop 0 {8k*rscale}",
                  "Cprop prop 0 {0.5p*cscale}"]
    else:
        lines += [f"Vprop propsrc 0 {pwl(props, starts)}",
                  "Rprop propsrc prop {4k*rscale}"]
    lines.append("Cw_prop prop 0 {1f*wire_scale}")

    # divider first cell and outbuf as inverter loads
    lines += ["Cw_out out 0 {1f*wire_scale}",
              "Nloadp1 load1 out vdd vdd pmos_lvt l=20n nfin=8",
              "Nloadn1 load1 out 0 0 nmos_lvt l=20n nfin=8",
              "Nloadp2 load2 out vdd vdd pmos_lvt l=20n nfin=4",
              "Nloadn2 load2 out 0 0 nmos_lvt l=20n nfin=4",
              "Cload1 load1 0 {2f*cscale}",
              "Cload2 load2 0 {2f*cscale}",
              *([".ic v(xring.n1)=0"] if held_start else []),
              ".option method=trap"]
    if nodeset:
        lines.append(nodeset)
    return lines


def run_segments(corner, stem, workdir, band, codes, supplies=None, props=None,
                 settle=SETTLE, window=WINDOW, partial=None, hint=None):
    """One transient over the segments; returns (frequency, supply power) of each.

    hint is a .nodeset line for the deck; without it the bias is solved alone for one.
    """
    count = len(codes)
    supplies = supplies or [corner.vdd] * count
    props = props or [None] * count
    starts = step_times(count, settle, window)
    names = ["v(out)", "i(vdd)", "v(vdd)"]
    hint = hint or fitting.ring_nodeset(corner, band, Path(workdir) / "bias_point", supplies[0])
    body = "\n".join(testbench(band, codes, supplies, props, starts, partial, hint))
    body += "\n" + spice.control(f"tran 1p {starts[-1]:.6g} 0 {MAX_STEP:.3g}",
                                 "wrdata wave.txt " + " ".join(names))
    text = spice.deck(corner, f"* ring bench, {stem}", body)
    spice.run(text, stem, workdir, expect=["wave.txt"])
    wave = spice.read_wrdata(Path(workdir) / "wave.txt", names)
    spice.check_end(wave, starts[-1], MAX_STEP)
    results = []
    for index in range(count):
        begin = starts[index] + settle
        end = begin + window
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        level = float(np.mean(wave["v(vdd)"][inside]))
        try:
            hertz = frequency(wave["time"], wave["v(out)"], begin, end, 0.0, level)
        except MeasurementError as failure:
            raise MeasurementError(f"{stem}, segment {index} (code {codes[index]}): {failure}") from None
        power = -float(np.mean(wave["i(vdd)"][inside])) * level
        results.append((hertz, power))
    return results


def sweep(corner, bands=BANDS, codes=CODES, prop_values=(None,), workers=2):
    """Frequency and supply power of each band and code, keyed (band, code, prop)."""
    jobs = [(band, prop) for prop in prop_values for band in bands]

    def one(job):
        band, prop = job
        stem = f"band{band:02d}" + ("" if prop is None else f"_prop{prop * 1000:.0f}mv")
        results = run_segments(corner, stem, Path(corner.workdir) / stem, band, list(codes),
                               props=[prop] * len(codes))
        progress(f"{stem}: {results[0][0] / 1e9:.3f} to {results[-1][0] / 1e9:.3f} GHz")
        return job, results

    table = {}
    power = {}
    with ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        for (band, prop), results in pool.map(one, jobs):
            for code, (hertz, watts) in zip(codes, results):
                table[band, code, prop] = hertz
                power[band, code, prop] = watts
    return table, power


def measure(corner, bands=BANDS, codes=CODES, prop_values=(None,), workers=2):
    """Frequency of each band and code at the corner in Hz, keyed (band, code, prop).

    prop None is the resistor divider at VDD/2, and a number drives prop through 4 kOhm.
    """
    return sweep(corner, bands, codes, prop_values, workers)[0]


# Band ends under mismatch

def seeded_corner(corner, seed):
    """The corner with a netlist whose bias and ring carry the seed's threshold offsets."""
    workdir = Path(corner.workdir) / "mismatch" / f"seed_{seed}"
    workdir.mkdir(parents=True, exist_ok=True)
    text, counts = mismatch.seeded_netlist(Path(corner.netlist).read_text(), MISMATCH_BLOCKS, seed)
    netlist = workdir / "cells.spice"
    netlist.write_text(text)
    return dataclasses.replace(corner, netlist=netlist, workdir=workdir), counts


def held_nodes(state, skip=("vdd",)):
    """An .ic line holding every circuit node of a state at its voltage.

    Device-internal nodes (with #) and the named nodes are left out.
    """
    held = []
    for name, volts in state.items():
        found = re.fullmatch(r"v\(([^()#]+)\)", name)
        if not found or found.group(1) in skip:
            continue
        if not math.isfinite(volts):
            raise MeasurementError(f"node {found.group(1)} ends at {volts}")
        held.append(f"v({found.group(1)})={volts:.6g}")
    if not held:
        raise MeasurementError("the state holds no node")
    return ".ic " + " ".join(held)


def power_up_lines(band, code, vdd, ramp=POWER_UP_RAMP, release=PRESET_RELEASE):
    """The deck of one band end with the supply and every high input rising from 0 V over ramp.

    Preset is held high from the start until release, as the sequencer does, and then falls.
    """
    lines = testbench(band, [code], [vdd], [None], step_times(1, SETTLE, WINDOW), preset=True)
    rise = f"PWL(0 0 {ramp:.6g} {vdd:.6g})"
    high = {f"{vdd}", f"PWL(0 {vdd:.6g})"}
    out, moved = [], set()
    for line in lines:
        words = line.split(maxsplit=3)
        if words[0] == "Vpreset":
            line = f"Vpreset {words[1]} 0 PWL(0 0 {ramp:.6g} {vdd:.6g} {release:.6g} {vdd:.6g} {release + EDGE:.6g} 0)"
            moved.add("Vpreset")
        elif len(words) == 4 and words[0].startswith("V") and words[2] == "0" and words[3] in high:
            line = f"{words[0]} {words[1]} 0 {rise}"
            moved.add(words[0])
        out.append(line)
    if not {"Vdd", "Vpreset"} <= moved:
        raise MeasurementError("power-up deck lacks its supply or preset source")
    return out


def power_up_frequency(corner, band, code, workdir):
    """The ring's frequency over the last window of a power-up of one band end from 0 V.

    Every node starts at 0 V with the supply (uic), so no operating point is solved.
    """
    stop = PRESET_RELEASE + POWER_UP_TAIL
    body = "\n".join(power_up_lines(band, code, corner.vdd) + [".option klu"])
    body += "\n" + spice.control(f"tran 1p {stop:.6g} {stop - WINDOW:.6g} {MAX_STEP:.3g} uic",
                                 "wrdata wave.txt v(out)")
    spice.run(spice.deck(corner, "* ring bench, power-up of a band end", body), "power_up", workdir,
              expect=["wave.txt"])
    wave = spice.read_wrdata(Path(workdir) / "wave.txt", ["v(out)"])
    spice.check_end(wave, stop, MAX_STEP)
    return frequency(wave["time"], wave["v(out)"], stop - WINDOW, stop, 0.0, corner.vdd)


def seed_end(corner, seed, band, code, nominal_hint):
    """Frequency of one band end for one seed: from the nominal hint, else from its own, else from 0 V.

    The seed's own hint is its bias solved alone at the nominal hint's rail guess, every node
    of it held as .ic while the whole deck's operating point is found. The last try powers the
    seed's deck up from 0 V, which solves no operating point at all; it costs about 50 times
    the others, and is met only where the solver fails twice.
    """
    here, _ = seeded_corner(corner, seed)
    stem = f"band{band:02d}_code{code:02d}"
    try:
        return run_segments(here, stem, here.workdir / stem, band, [code], hint=nominal_hint)[0][0]
    except (spice.SimulationError, MeasurementError) as failure:
        progress(f"mismatch: seed {seed}, band {band}: {failed(failure)} from the nominal hint, "
                 f"so its own bias solved alone is held for a second try")
    try:
        state = fitting.bias_state(here, band, fitting.RAIL_GUESS, here.workdir / f"{stem}_bias")
        hertz = run_segments(here, stem, here.workdir / f"{stem}_own", band, [code], hint=held_nodes(state))[0][0]
        progress(f"mismatch: seed {seed}, band {band}: {hertz / 1e9:.4f} GHz from its own hint")
        return hertz
    except (spice.SimulationError, MeasurementError) as failure:
        progress(f"mismatch: seed {seed}, band {band}: {failed(failure)} from its own hint, "
                 f"so it is powered up from 0 V")
    hertz = power_up_frequency(here, band, code, here.workdir / f"{stem}_power_up")
    progress(f"mismatch: seed {seed}, band {band}: {hertz / 1e9:.4f} GHz at the end of its power-up")
    return hertz


def failed(failure):
    """What went wrong in a try, without the log's own lines, which signoff would read as the bench's."""
    if isinstance(failure, spice.OperatingPointError):
        return "no operating point"
    return f"no frequency ({type(failure).__name__})"


def worst_end(values, pick):
    """The worst of one band end over the seeds (pick max for band 0, min for band 15), with its seed."""
    if not values:
        raise MeasurementError("no seed gave this band end")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values.values()):
        raise MeasurementError("a seed's band end is not a finite frequency")
    seed = pick(values, key=values.get)
    return values[seed], seed


def mismatch_ends(corner, seeds=MISMATCH_SEEDS, workers=2):
    """Band 0 with no cell on and band 15 with every cell on, over the fixed seeds.

    Returns the worst of each end with its seed, or None for an end at which a seed failed
    twice, so that its row prints no figure and fails.
    """
    began = child_cpu_seconds()
    ends = ((0, 0), (BANDS[-1], CELLS))
    hints = {band: fitting.ring_nodeset(corner, band, Path(corner.workdir) / "mismatch" / f"hint_band{band}")
             for band, _ in ends}
    _, counts = mismatch.seeded_netlist(Path(corner.netlist).read_text(), MISMATCH_BLOCKS, seeds[0])
    progress(f"mismatch: delvtrand of {mismatch.SIGMA_VT * 1e3:g} mV sigma on every transistor of "
             + " and ".join(f"{name} ({count})" for name, count in counts.items())
             + f", seeds {seeds[0]} to {seeds[-1]}")

    def one(job):
        seed, band, code = job
        try:
            return job, seed_end(corner, seed, band, code, hints[band])
        except (spice.SimulationError, MeasurementError) as failure:
            # Name the deck only: the log's own lines would read as this bench's failure to signoff
            deck = re.search(r"(\S+\.sp)\b", str(failure))
            progress(f"mismatch: seed {seed}, band {band} found no solution"
                     + (f" (deck {deck.group(1)})" if deck else f" ({type(failure).__name__})"))
            return job, None

    jobs = [(seed, band, code) for seed in seeds for band, code in ends]
    with ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        results = dict(pool.map(one, jobs))
    lows = {seed: results[seed, 0, 0] for seed in seeds}
    highs = {seed: results[seed, BANDS[-1], CELLS] for seed in seeds}
    for seed in seeds:
        shown = [f"{value / 1e9:.4f} GHz" if value else "failed" for value in (lows[seed], highs[seed])]
        progress(f"mismatch: seed {seed}: band 0 code 0 {shown[0]}, band {BANDS[-1]} code {CELLS} {shown[1]}")
    progress(f"mismatch: {child_cpu_seconds() - began:.0f} s of ngspice CPU")
    worst = {}
    for name, values in (("low", lows), ("high", highs)):
        failed = [seed for seed in seeds if values[seed] is None]
        if failed:
            progress(f"mismatch: seeds {failed} failed at the {name} end, so its row prints no figure")
            worst[name] = None
        else:
            worst[name] = worst_end(values, pick=max if name == "low" else min)
    return worst["low"], worst["high"]


def operating_runs(corner, band, code, workers=2):
    """Kprop, supply and temperature runs at one band and code."""
    half = corner.vdd / 2
    others = [temp for temp in TEMPERATURES if temp != corner.temp]
    supplies = [SUPPLY_NOMINAL, *SUPPLY_ENDS]

    def one(kind):
        workdir = Path(corner.workdir) / kind
        if kind == "kprop":
            props = [half - PROP_SWING, half + PROP_SWING]
            return kind, run_segments(corner, kind, workdir, band, [code] * 2, props=props)
        if kind == "bline":
            active = min(code + 1, CELLS)
            levels = [level * corner.vdd for level in B_LEVELS]
            return kind, run_segments(corner, kind, workdir, band, [active - 1] * len(levels),
                                      settle=B_SETTLE, partial=(active, levels))
        if kind == "supply":
            return kind, run_segments(corner, kind, workdir, band, [code] * 3, supplies=supplies,
                                      settle=SUPPLY_SETTLE)
        here = corner.with_temp(float(kind.split("_")[1]))
        return kind, run_segments(here, kind, workdir, band, [code], supplies=[SUPPLY_NOMINAL],
                                  settle=SUPPLY_SETTLE)

    kinds = ["kprop", "supply", "bline"] + [f"temp_{temp:g}" for temp in others]
    with ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        return dict(pool.map(one, kinds))


def supply_settled_runs(corner, band, code, workers=2):
    """Frequency at band and code at each end of the supply range, each run from its own operating point.

    The runs take the segmented supply run's first segment at the nominal supply as their
    reference, which starts from its own operating point with the same settling time.
    """
    def one(volts):
        stem = f"supply_settled_{volts * 1000:.0f}mv"
        results = run_segments(corner, stem, Path(corner.workdir) / stem, band, [code], supplies=[volts],
                               settle=SUPPLY_SETTLE)
        return volts, results[0][0]

    began = child_cpu_seconds()
    with ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        settled = dict(pool.map(one, SUPPLY_ENDS))
    progress(f"settled supply runs took {child_cpu_seconds() - began:.0f} s of ngspice CPU")
    return settled


def supply_drifts(nominal, fast, settled):
    """Largest fast and settled change from nominal over the supply ends, and the larger of the two, in Hz.

    fast and settled map each supply end to the ring's frequency there.
    """
    values = [nominal, *fast.values(), *settled.values()]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise MeasurementError(f"supply runs {values!r} are not all frequencies")
    if sorted(fast) != sorted(SUPPLY_ENDS) or sorted(settled) != sorted(SUPPLY_ENDS):
        raise MeasurementError(f"supply runs at {sorted(fast)} and {sorted(settled)}, not at {list(SUPPLY_ENDS)}")
    fast_hz = max(abs(value - nominal) for value in fast.values())
    settled_hz = max(abs(value - nominal) for value in settled.values())
    return fast_hz, settled_hz, max(fast_hz, settled_hz)


# Rail of the running ring

def running_rail(corner, band, code=CELLS // 2):
    """Mean rail voltage of the running ring at band and code, with preset high."""
    starts = step_times(1, SETTLE, WINDOW)
    names = ["v(out)", "v(iband)"]

    # Start as the band-step runs do, since with preset high the nodeset start did not solve at every band
    lines = testbench(band, [code], [corner.vdd], [None], starts, preset=True, held_start=True)
    body = "\n".join(lines + [".option klu"])
    body += "\n" + spice.control(f"tran 1p {starts[-1]:.6g} 0 {MAX_STEP:.3g}", "wrdata wave.txt " + " ".join(names))
    workdir = Path(corner.workdir) / f"rail_band{band:02d}"
    spice.run(spice.deck(corner, "* ring bench, running rail", body), "rail", workdir, expect=["wave.txt"])
    wave = spice.read_wrdata(workdir / "wave.txt", names)
    spice.check_end(wave, starts[-1], MAX_STEP)
    begin, end = starts[0] + SETTLE, starts[1]
    frequency(wave["time"], wave["v(out)"], begin, end, 0.0, corner.vdd)
    inside = (wave["time"] >= begin) & (wave["time"] <= end)
    return float(np.mean(wave["v(iband)"][inside]))


def child_cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def main():
    parser = argparse.ArgumentParser(prog="ring")
    parser.add_argument("--workers", type=int, default=2, help="parallel ngspice runs, 1 or 2")
    options = parser.parse_known_args()[0]
    workers = options.workers
    corner = spice.corner_from_environment("ring")
    began = child_cpu_seconds()
    progress(f"corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, in {corner.workdir}")

    # sweep every band and code
    full, power = sweep(corner, workers=workers)
    table = {(band, code): value for (band, code, _), value in full.items()}
    path = Path(corner.workdir) / "ring_table.csv"
    write_table(path, table)
    table = read_table(path)

    # lock point
    band, code = operating_point(table)
    progress(f"operating point band {band} code {code}, {table[band, code] / 1e9:.4f} GHz")

    # Kprop, supply and temperature at the lock point
    runs = operating_runs(corner, band, code, workers)

    # rail current at the end of PRESET from power-up, rail free
    preset_settle, settle_band = powerup.preset_settle(corner, workers=workers)

    # replica amplifiers' loop gain at the band ends
    rails = {end: running_rail(corner, end) for end in (0, BANDS[-1])}
    margin, _ = replica_loop.phase_margins(corner, rails, bands=(0, BANDS[-1]), workers=workers,
                                           progress=progress)

    # band ends under mismatch
    worst_seeds = mismatch_ends(corner, workers=workers)
    (low, _), (high, _) = runs["kprop"]
    kprop = -(high - low) / (2 * PROP_SWING)
    nominal, *ends = [hertz for hertz, _ in runs["supply"]]
    settled = supply_settled_runs(corner, band, code, workers)
    drift_fast, drift_settled, drift_supply = supply_drifts(nominal, dict(zip(SUPPLY_ENDS, ends)), settled)
    by_temp = {corner.temp: nominal}
    by_temp.update({float(kind.split("_")[1]): result[0][0]
                    for kind, result in runs.items() if kind.startswith("temp_")})
    drift_temp = max(abs(value - by_temp[25.0]) for value in by_temp.values())

    # one cell over its b voltage
    curve = [hertz for hertz, _ in runs["bline"]]
    levels = [level * corner.vdd for level in B_LEVELS]
    full_step = curve[-1] - curve[0]
    if full_step <= 0:
        raise MeasurementError("the active cell does not speed the ring as b falls")
    kb = max((curve[i + 1] - curve[i]) / (levels[i] - levels[i + 1]) for i in range(len(curve) - 1))
    on_at = {round(v, 3): (f - curve[0]) / full_step for v, f in zip(levels, curve)}

    # band 0 steps
    for cell, value in enumerate(cell_steps(table, 0), start=1):
        print(f"band0_step_pct_{cell} = {value * 100:.4f}", file=sys.stderr)

    # room in the array
    kstep = kstep_hz(table, band, code)
    middle = CELLS // 2
    spread_code = min(CODES, key=lambda c: abs(table[band, c] - table[band, code] * (1 - SPREAD)))
    neighbours = [b for b in (band - 1, band + 1) if (b, middle) in table]
    spacing = max(abs(table[b, middle] - table[band, middle]) for b in neighbours)
    midway_code = middle - (spacing / 2 + SPREAD * TARGET_HZ) / kstep
    power_mw = power[band, code, None] * 1e3
    progress("supply drift 8 ns after the step " + ", ".join(f"{v:g} V {(f - nominal) / 1e6:+.1f} MHz"
                                                              for v, f in zip(SUPPLY_ENDS, ends)))
    progress("supply drift settled " + ", ".join(f"{v:g} V {(f - nominal) / 1e6:+.1f} MHz"
                                                 for v, f in sorted(settled.items())))
    progress("temperature drift " + ", ".join(f"{t:g} C {(f - by_temp[25.0]) / 1e6:+.1f} MHz"
                                              for t, f in sorted(by_temp.items())))
    progress(f"room from code {code}: {(table[band, code] - table[band, 3]) / 1e6:.1f} MHz "
             f"down to code 3, {(table[band, 30] - table[band, code]) / 1e6:.1f} MHz up to code 30")
    progress(f"spread on at this point reaches code {spread_code}; with the target midway "
             f"between band centres it reaches code {midway_code:.1f}")
    temp_hz = temp_change_hz(by_temp)
    code_low, code_high, room = hold_room(table, band, drift_supply, temp_hz)
    progress(f"hold room: settled codes {code_low:.1f} to {code_high:.1f} with the target midway to either "
             f"neighbour band; {drift_supply / 1e6:.1f} MHz for 35 mV, {temp_hz / 1e6:.1f} MHz for 50 C and "
             f"{SPREAD * TARGET_HZ / 1e6:.0f} MHz of spread leave {room / 1e6:.1f} MHz to a[3] or a[30]")
    progress("active cell share of its step against b: "
             + ", ".join(f"{v:.3f} V {share:.3f}" for v, share in on_at.items()))
    progress(f"ring and bias power {power_mw:.2f} mW at the operating point")
    progress(f"ngspice CPU time {child_cpu_seconds() - began:.0f} s")

    cover_low, cover_high = coverage(table)
    print(f"cover_low_ghz = {cover_low / 1e9:.4f}")
    print(f"cover_high_ghz = {cover_high / 1e9:.4f}")
    print(f"overlap_min_frac = {overlap_min_frac(table):.4f}")
    print(f"step_max_pct = {step_max_pct(table):.4f}")
    print(f"kprop_ghz_per_v = {kprop / 1e9:.4f}")
    print(f"kstep_mhz = {kstep / 1e6:.3f}")
    print(f"drift_supply_mhz = {drift_supply / 1e6:.2f}")
    print(f"drift_supply_fast_mhz = {drift_fast / 1e6:.2f}")
    print(f"drift_supply_dc_mhz = {drift_settled / 1e6:.2f}")
    print(f"temp_span_mhz = {(max(by_temp.values()) - min(by_temp.values())) / 1e6:.2f}")
    print(f"settled_code_low = {code_low:.2f}")
    print(f"settled_code_high = {code_high:.2f}")
    print(f"hold_room_mhz = {room / 1e6:.2f}")
    print(f"spread_room_cells = {midway_code - 3:.2f}")
    progress(f"power-up: worst rail-current error at the end of PRESET at band {settle_band}")
    print(f"preset_settle_pct = {preset_settle:.4f}")
    print(f"phase_margin_deg = {margin.margin_deg:.2f}")
    for name, worst in zip(("low", "high"), worst_seeds):
        if worst:
            progress(f"mismatch: worst {name} end {worst[0] / 1e9:.4f} GHz (seed {worst[1]})")
            print(f"cover_{name}_mismatch_ghz = {worst[0] / 1e9:.4f}")
    print(f"cpu_s = {child_cpu_seconds() - began:.0f}")
    for name, value in (("drift_temp_mhz", drift_temp / 1e6), ("ring_power_mw", power_mw),
                        ("kb_mhz_per_v", kb / 1e6)):
        print(f"{name} = {value:.3f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as failure:
        progress(f"failed: {failure}")
        sys.exit(1)
