"""Power-up of the bias and the ring's rail"""

import dataclasses
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fitting, measure, rtl, spice

CELLS = 32
MIDDLE = CELLS // 2
BANDS = (0, 15)

RAMP = 100e-9
TAIL = 100e-9
RSCALE = 1.15
CSCALE = 1.10
LIMIT_PCT = 0.5
TOLERANCES_PCT = (1.0, 0.5)

FIT_CODES = (0, 8, 16, 24, 32)
FIT_TOLERANCE = 0.01
FIT_START = 10e-9
FIT_SETTLE = 1e-9
FIT_WINDOW = 3e-9
CODE_EDGE = 15e-12

RING_STEP = 4e-12
LOAD_STEP = 0.1e-9
MIN_PERIODS = 4
AVERAGE_SPAN = 3e-9
SETTLED_START = 10e-9
REPORT_EVERY = 100e-9
MARKS = (1.0e-6, 1.25e-6, 1.5e-6, 1.75e-6, 2.0e-6, 2.25e-6)

# Two names in the decks: the ammeter on the rail load, and the load's side of it
LOAD_METER = "Vload"
LOAD_NODE = "load"


class MeasurementError(RuntimeError):
    pass


def log(message):
    print(f"powerup: {message}", file=sys.stderr, flush=True)


def child_cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


# Power-law rail load

@dataclasses.dataclass(frozen=True)
class PowerLaw:
    """Rail current i0 (v / v0) ** alpha in A, for a rail at v volts."""
    i0: float
    v0: float
    alpha: float
    low: float
    high: float

    def current(self, volts):
        return self.i0 * (np.maximum(np.asarray(volts, dtype=float), 0.0) / self.v0) ** self.alpha

    def expression(self, node):
        """The law as the current of an ngspice B source across node and ground."""
        return f"I={self.i0:.8g}*pow(max(v({node}),0)/{self.v0:.8g},{self.alpha:.8g})"


def fit_power_law(volts, amps, v0=None, tolerance=FIT_TOLERANCE):
    """Power law through (volts, amps) by least squares in log-log, and each point's residual.

    v0 defaults to the geometric mean of the voltages. The residuals are (fit - point) / point,
    and the fit raises when one exceeds tolerance. Three points at least, since two always fit.
    """
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.ndim != 1 or volts.shape != amps.shape:
        raise MeasurementError("voltages and currents must be equal one-dimensional arrays")
    if volts.size < 3:
        raise MeasurementError(f"{volts.size} points cannot test a two-parameter fit")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise MeasurementError("a rail point is not finite")
    if np.any(volts <= 0) or np.any(amps <= 0):
        raise MeasurementError("every rail voltage and current must be positive")
    if np.ptp(volts) <= 1e-6 * np.max(volts):
        raise MeasurementError("the rail points share one voltage")
    v0 = float(np.exp(np.mean(np.log(volts)))) if v0 is None else float(v0)
    if not (math.isfinite(v0) and v0 > 0):
        raise MeasurementError(f"reference voltage {v0!r} is not positive")

    # Fit log I against log V, then test every point in linear terms
    alpha, log_i0 = np.polyfit(np.log(volts / v0), np.log(amps), 1)
    law = PowerLaw(float(np.exp(log_i0)), v0, float(alpha), float(volts.min()), float(volts.max()))
    residuals = law.current(volts) / amps - 1.0
    if law.alpha <= 0:
        raise MeasurementError(f"the rail current falls as its voltage rises (alpha {law.alpha:.3f})")
    worst = int(np.argmax(np.abs(residuals)))
    if abs(residuals[worst]) > tolerance:
        raise MeasurementError(
            f"power law misses the point at {volts[worst]:.4f} V by {residuals[worst] * 100:+.2f} %, "
            f"over {tolerance * 100:g} %")
    return law, residuals


# Waveform measurement

def _record(time_s, *waves):
    time_s = np.asarray(time_s, dtype=float)
    arrays = [np.asarray(wave, dtype=float) for wave in waves]
    if time_s.ndim != 1 or time_s.size < 2 or any(wave.shape != time_s.shape for wave in arrays):
        raise MeasurementError("time and waves must be equal, non-trivial arrays")
    if not all(np.all(np.isfinite(wave)) for wave in (time_s, *arrays)):
        raise MeasurementError("record holds a non-finite sample")
    if np.any(np.diff(time_s) < 0):
        raise MeasurementError("record runs backwards in time")
    return time_s, arrays


def interval_mean(time_s, wave, begin, end):
    """Time average of wave from begin to end, interpolated at both ends."""
    time_s, (wave,) = _record(time_s, wave)
    if not time_s[0] <= begin < end <= time_s[-1]:
        raise MeasurementError(f"{begin:.6g} to {end:.6g} s is not inside the record")
    inside = (time_s > begin) & (time_s < end)
    points = np.concatenate(([begin], time_s[inside], [end]))
    values = np.concatenate(([np.interp(begin, time_s, wave)], wave[inside], [np.interp(end, time_s, wave)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (end - begin))


def period_means(time_s, edge_wave, threshold, start, stop, waves, min_periods=MIN_PERIODS):
    """Means of waves over the whole periods of edge_wave between start and stop, and its frequency.

    The periods run from its first rising crossing of threshold in the span to its last, and
    fewer than min_periods of them raise.
    """
    time_s, (edge_wave, *arrays) = _record(time_s, edge_wave, *waves.values())
    edges = measure.crossings(time_s, edge_wave, threshold, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < min_periods + 1:
        raise MeasurementError(f"{max(edges.size - 1, 0)} whole periods between {start:.6g} and {stop:.6g} s")
    means = {name: interval_mean(time_s, wave, edges[0], edges[-1]) for name, wave in zip(waves, arrays)}
    return means, (edges.size - 1) / (edges[-1] - edges[0])


def distance_pct(time_s, current, at, final, signed=False):
    """Distance of current at time `at` from final, in percent of final (a magnitude unless signed)."""
    time_s, (current,) = _record(time_s, current)
    if not (math.isfinite(final) and final != 0):
        raise MeasurementError(f"settled current {final!r} is not a usable reference")
    if not time_s[0] <= at <= time_s[-1]:
        raise MeasurementError(f"{at:.6g} s lies outside the record, {time_s[0]:.6g} to {time_s[-1]:.6g} s")
    deviation = (float(np.interp(at, time_s, current)) - final) / abs(final) * 100
    return deviation if signed else abs(deviation)


def entry_time(time_s, current, final, tolerance_pct):
    """Time after which current stays within tolerance_pct of final to the end of the record.

    None when the last sample is outside, and the first sample's time when none ever is.
    """
    time_s, (current,) = _record(time_s, current)
    if not (math.isfinite(final) and final != 0):
        raise MeasurementError(f"settled current {final!r} is not a usable reference")
    error = np.abs(current - final) / abs(final) * 100 - tolerance_pct
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return float(time_s[0])
    last = outside[-1]
    if last == time_s.size - 1:
        return None
    fraction = error[last] / (error[last] - error[last + 1])
    return float(time_s[last] + fraction * (time_s[last + 1] - time_s[last]))


def track_pct(time_s, current, final, marks, span, edge_wave=None, threshold=None):
    """Signed distance from final, in percent, of current averaged over span before each mark.

    With edge_wave the average is taken over its whole periods in that span.
    """
    if not (math.isfinite(final) and final != 0):
        raise MeasurementError(f"settled current {final!r} is not a usable reference")
    values = []
    for mark in marks:
        if edge_wave is None:
            mean = interval_mean(time_s, current, mark - span, mark)
        else:
            mean = period_means(time_s, edge_wave, threshold, mark - span, mark, {"i": current})[0]["i"]
        values.append((mean - final) / abs(final) * 100)
    return values


def worst_band(figures):
    """Band with the largest figure and that figure, from a {band: percent} map."""
    if not figures:
        raise MeasurementError("no band figures")
    for band, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise MeasurementError(f"band {band} figure {value!r} is not a magnitude")
    band = max(figures, key=lambda key: (figures[key], -key))
    return band, figures[band]


# Decks

def preset_end():
    """PRESET_CYCLES of the sequencer and the end of PRESET after the start of the ramp, in s."""
    try:
        cycles = rtl.parameter(rtl.SEQUENCER, "PRESET_CYCLES")
    except rtl.ParameterError as failure:
        raise MeasurementError(str(failure)) from None
    return cycles, RAMP + cycles * fitting.T_REF


def scaled_corner(corner, rscale=RSCALE, cscale=CSCALE, workdir=None):
    """The corner with its resistors and capacitors scaled by rscale and cscale, in a header of its own."""
    text = corner.header.read_text()
    values = {}
    for name, factor in (("rscale", rscale), ("cscale", cscale)):
        found = re.findall(rf"^\.param {name}=([-+0-9.eE]+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{corner.header}: {len(found)} lines set {name}")
        values[name] = float(found[0]) * factor
        text = re.sub(rf"^\.param {name}=.*$", f".param {name}={values[name]:.6g}", text, flags=re.MULTILINE)
    workdir = Path(workdir or corner.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / f"header_r{rscale:g}_c{cscale:g}.spice"
    header.write_text(text)
    return dataclasses.replace(corner, header=header, workdir=workdir, **values)


def ring_lines(netlist):
    """The ring subcircuit of the netlist, its lines and header."""
    found = re.search(r"^\.subckt ring .*?^\.ends", netlist, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasurementError("no ring subcircuit in the netlist")
    lines = found.group(0).splitlines()
    if any(line.startswith("+") for line in lines):
        raise MeasurementError("the ring subcircuit has continued lines")
    return lines


def probe_ring(netlist):
    """The whole ring with its five stages' rail side brought out to a port of its own (load)."""
    lines = ring_lines(netlist)
    header = lines[0].split()
    if header[-2:] != ["vdd", "vss"]:
        raise MeasurementError(f"the ring's ports end {header[-2:]}, not vdd vss")
    out = [" ".join(["ring_probe" if word == "ring" else word for word in header] + [LOAD_NODE])]
    moved = 0
    for line in lines[1:-1]:
        words = line.split()
        if re.fullmatch(r"Nstage\dp", words[0] if words else "") and words[3] == "iband":
            words[3] = LOAD_NODE
            line = " ".join(words)
            moved += 1
        out.append(line)
    if moved != 5:
        raise MeasurementError(f"{moved} stage devices source from iband, not 5")
    return out + [".ends ring_probe"]


def feeder_ring(netlist):
    """The ring without its stages and their loads: Nprop, the cell branches and the rail's capacitance."""
    lines = ring_lines(netlist)
    kept = [line for line in lines[1:-1]
            if re.match(r"(Nprop|Crail|Cw_iband|Nswitch\d+|Nsource\d+|Cw_cm\d+)\s", line)]
    for prefix, count in (("Nprop", 1), ("Crail", 1), ("Cw_iband", 1), ("Nswitch", CELLS),
                          ("Nsource", CELLS), ("Cw_cm", CELLS)):
        found = [line for line in kept if re.match(rf"{prefix}\d*\s", line)]
        if len(found) != count:
            raise MeasurementError(f"the ring has {len(found)} {prefix} lines, not {count}")
    ports = " ".join(f"b{cell}" for cell in range(1, CELLS + 1))
    return [f".subckt ring_feeders {ports} prop iband vcell vdd vss", *kept, ".ends ring_feeders"]


def code_pwl(cell, codes, starts, high):
    """PWL of one cell line over segments of codes, low while the cell is on."""
    levels = [0.0 if cell <= code else high for code in codes]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [(starts[index], levels[index - 1]), (starts[index] + CODE_EDGE, levels[index])]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck_lines(corner, band, load, ramp=None, preset=True, codes=(MIDDLE,), starts=(0.0,)):
    """Bias and the ring, or its feeders and a fitted load, with the rail current through Vload.

    load is "ring" for the whole transistor ring or a PowerLaw. ramp gives the supply's rise
    time from 0 V, with every high input rising with it; without it the supply is steady.
    codes and starts step the cell code by segment, with a steady supply only.
    """
    vdd = corner.vdd
    high = f"PWL(0 0 {ramp:.6g} {vdd})" if ramp else f"{vdd}"
    if ramp and len(codes) > 1:
        raise MeasurementError("code steps need a steady supply")
    ports = " ".join(f"b{cell}" for cell in range(1, CELLS + 1))
    netlist = Path(corner.netlist).read_text()

    # Rail load
    if load == "ring":
        lines = probe_ring(netlist)
        lines += [f"Xring {ports} prop iband vcell out vdd 0 {LOAD_NODE} ring_probe",
                  f"{LOAD_METER} iband {LOAD_NODE} 0",
                  "Cw_out out 0 {1f*wire_scale}",
                  "Nloadp1 load1 out vdd vdd pmos_lvt l=20n nfin=8",
                  "Nloadn1 load1 out 0 0 nmos_lvt l=20n nfin=8",
                  "Nloadp2 load2 out vdd vdd pmos_lvt l=20n nfin=4",
                  "Nloadn2 load2 out 0 0 nmos_lvt l=20n nfin=4",
                  "Cload1 load1 0 {2f*cscale}",
                  "Cload2 load2 0 {2f*cscale}"]
    elif isinstance(load, PowerLaw):
        lines = feeder_ring(netlist)
        lines += [f"Xfeeders {ports} prop iband vcell vdd 0 ring_feeders",
                  f"{LOAD_METER} iband {LOAD_NODE} 0",
                  f"Bload {LOAD_NODE} 0 {load.expression(LOAD_NODE)}"]
    else:
        raise MeasurementError(f"unknown rail load {load!r}")

    # Bias with diode loads on the pump outputs
    lines += [f"Vdd vdd 0 {high}",
              "Xbias band0 band1 band2 band3 preset iband vcell icp1 icp2 vdd 0 bias",
              "Cw_iband iband 0 {1f*wire_scale}",
              "Cw_vcell vcell 0 {1f*wire_scale}",
              "Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4",
              "Nicp2 icp2 icp2 vdd vdd pmos_lvt l=40n nfin=4",
              "Cw_icp1 icp1 0 {1f*wire_scale}",
              "Cw_icp2 icp2 0 {1f*wire_scale}"]

    # Preset, band and cell lines through 1 kOhm
    lines += [f"Vpreset presetsrc 0 {high if preset else 0}",
              "Rpreset presetsrc preset 1k",
              "Cw_preset preset 0 {8f*wire_scale}"]
    for bit in range(4):
        lines += [f"Vband{bit} bandsrc{bit} 0 {high if (band >> bit) & 1 else 0}",
                  f"Rband{bit} bandsrc{bit} band{bit} 1k",
                  f"Cw_band{bit} band{bit} 0 {{1f*wire_scale}}"]
    for cell in range(1, CELLS + 1):
        if len(codes) == 1:
            source = 0 if cell <= codes[0] else high
        else:
            source = code_pwl(cell, codes, starts, vdd)
        lines += [f"Vb{cell} bsrc{cell} 0 {source}",
                  f"Rb{cell} bsrc{cell} b{cell} 1k",
                  f"Cw_b{cell} b{cell} 0 {{2f*wire_scale}}"]

    # Prop from its divider at VDD/2
    lines += ["R1 vdd prop {8k*rscale}", "R2 prop 0 {8k*rscale}",
              "Cprop prop 0 {0.5p*cscale}", "Cw_prop prop 0 {1f*wire_scale}",
              ".option method=trap"]
    return lines


def ring_transient(corner, stem, lines, stop, names, report=None):
    """A transient of a whole-ring deck from its operating point with n1 held at 0 V."""
    # Start as the band-step runs do, since with preset high the nodeset start did not solve at every band
    body = "\n".join(lines + [".ic v(xring.n1)=0", ".option klu"])
    body += "\n" + spice.control(f"tran 1p {stop:.6g} 0 {RING_STEP:.3g}", "set numdgt=12",
                                 "wrdata wave.txt " + " ".join(names))
    workdir = Path(corner.workdir) / stem
    spice.run(spice.deck(corner, f"* power-up, {stem}", body), stem, workdir, expect=["wave.txt"], report=report)
    wave = spice.read_wrdata(workdir / "wave.txt", names)
    spice.check_end(wave, stop, RING_STEP)
    return wave


# Fitted rail load

RAIL_NAMES = ["v(out)", f"i({LOAD_METER})", "v(iband)"]


def fit_load(corner, band, codes=FIT_CODES):
    """Power law of the whole ring's rail current against the rail voltage at band, over cell codes."""
    starts = [FIT_START + index * (FIT_SETTLE + FIT_WINDOW) for index in range(len(codes) + 1)]
    starts[0] = 0.0
    lines = deck_lines(corner, band, "ring", codes=codes, starts=starts)
    wave = ring_transient(corner, f"fit_band{band:02d}", lines, starts[-1], RAIL_NAMES)
    volts, amps, hertz = [], [], []
    for index, code in enumerate(codes):
        begin = (FIT_START if index == 0 else starts[index]) + FIT_SETTLE
        try:
            means, frequency = period_means(wave["time"], wave["v(out)"], corner.vdd / 2, begin, starts[index + 1],
                                            {"v": wave["v(iband)"], "i": wave[f"i({LOAD_METER})"]})
        except MeasurementError as failure:
            raise MeasurementError(f"band {band} code {code}: {failure}") from None
        volts.append(means["v"])
        amps.append(means["i"])
        hertz.append(frequency)
    law, residuals = fit_power_law(volts, amps)
    points = ", ".join(f"code {code} {v:.4f} V {i * 1e3:.4f} mA {f / 1e9:.3f} GHz ({r * 100:+.3f} %)"
                       for code, v, i, f, r in zip(codes, volts, amps, hertz, residuals))
    log(f"band {band}: rail load fit I = {law.i0 * 1e3:.4f} mA (V / {law.v0:.4f} V)^{law.alpha:.4f} "
        f"from {points}; below {law.low:.4f} V the law is extrapolated and falls to zero at 0 V")
    return law


# Power-up with the fitted load

def load_operating_point(corner, band, law, preset):
    """Rail current, rail voltage and the drop from m to mf at the fitted-load deck's operating point."""
    hint = fitting.bias_nodeset(corner, band, law.v0, Path(corner.workdir) / f"hint_band{band:02d}")
    lines = deck_lines(corner, band, law, preset=preset) + [f"{hint} v(iband)={law.v0:.4f}"]
    body = "\n".join(lines) + "\n" + spice.control(
        "op", f"let rail_current = i({LOAD_METER})", "let rail_volts = v(iband)",
        "let filter_drop = v(xbias.m) - v(xbias.mf)", "print rail_current rail_volts filter_drop")
    stem = f"settled_band{band:02d}_preset_{'high' if preset else 'low'}"
    text = spice.run(spice.deck(corner, "* power-up, fitted load settled", body), stem, Path(corner.workdir) / stem)
    values = spice.printed(text, ["rail_current", "rail_volts", "filter_drop"])
    return values["rail_current"], values["rail_volts"], values["filter_drop"]


def fitted_power_up(corner, band, law=None):
    """Distance of the fitted load's current from its settled value at the end of PRESET, in percent.

    corner carries the passives' spread already. Returns the figure (pct), the times at which the
    current came within each of TOLERANCES_PCT (times), the settled current, rail voltage and filter
    drop with preset low and high (settled) and the waveform (wave).
    """
    cycles, end = preset_end()
    law = law or fit_load(corner, band)
    settled = {preset: load_operating_point(corner, band, law, preset) for preset in (False, True)}
    final = settled[False][0]

    # Ramp the supply with preset high through PRESET and a tail
    stop = end + TAIL
    names = [f"i({LOAD_METER})", "v(iband)", "v(xbias.mf)"]
    lines = deck_lines(corner, band, law, ramp=RAMP)
    body = "\n".join(lines) + "\n" + spice.control(f"tran 0.01n {stop:.6g} 0 {LOAD_STEP:.3g}", "set numdgt=12",
                                                   "wrdata wave.txt " + " ".join(names))
    workdir = Path(corner.workdir) / f"power_up_band{band:02d}"
    spice.run(spice.deck(corner, "* power-up, fitted load", body), "power_up", workdir, expect=["wave.txt"])
    wave = spice.read_wrdata(workdir / "wave.txt", names)
    spice.check_end(wave, stop, LOAD_STEP)
    current = wave[f"i({LOAD_METER})"]
    pct = distance_pct(wave["time"], current, end, final)
    times = {tolerance: entry_time(wave["time"], current, final, tolerance) for tolerance in TOLERANCES_PCT}
    high_pct = (settled[True][0] - final) / abs(final) * 100
    entries = ", ".join(f"within {tolerance:g} % " + ("never" if at is None else f"at {at * 1e6:.3f} us")
                        for tolerance, at in times.items())
    log(f"band {band}: settled rail current {final * 1e3:.4f} mA at {settled[False][1]:.4f} V with preset low "
        f"(mf {settled[False][2] * 1e3:.3f} mV below m), {settled[True][0] * 1e3:.4f} mA ({high_pct:+.3f} %) at "
        f"{settled[True][1]:.4f} V with preset high (mf {settled[True][2] * 1e3:.3f} mV below m)")
    log(f"band {band}: after the {RAMP * 1e9:.0f} ns ramp, PRESET of {cycles} cycles ends at {end * 1e6:.3f} us, "
        f"where the current is {distance_pct(wave['time'], current, end, final, signed=True):+.4f} % from settled "
        f"with preset low and {distance_pct(wave['time'], current, end, settled[True][0], signed=True):+.4f} % "
        f"from settled with preset high (mf {np.interp(end, wave['time'], wave['v(xbias.mf)']):.4f} V); {entries}")
    return {"pct": pct, "times": times, "settled": settled, "wave": wave}


def preset_settle(corner, bands=BANDS, workers=2):
    """Worst rail-current error at the end of PRESET over bands, in percent, and its band.

    The supply ramps from 0 V with the rail free, the five stages replaced by a load fitted to
    the whole ring at each band, and resistors and capacitors at RSCALE and CSCALE of the corner's.
    """
    here = scaled_corner(corner, workdir=Path(corner.workdir) / "power_up")
    log(f"{corner.name}: power-up with the rail free at bands {', '.join(map(str, bands))}, resistors "
        f"x{RSCALE} and capacitors x{CSCALE} (rscale {here.rscale:.4g}, cscale {here.cscale:.4g})")

    def one(band):
        return band, fitted_power_up(here, band)["pct"]

    with ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        figures = dict(pool.map(one, bands))
    for band, pct in figures.items():
        log(f"band {band}: preset_settle_pct {pct:.4f}")
    band, pct = worst_band(figures)
    log(f"worst band {band}, {pct:.4f} % against {LIMIT_PCT} %")
    return pct, band


# Whole transistor ring

def reporter(label, every=REPORT_EVERY):
    state = {"next": every}

    def report(time_s):
        while time_s >= state["next"]:
            log(f"{label}: {state['next'] * 1e9:.0f} ns")
            state["next"] += every

    return report


def ring_settled(corner, band, preset):
    """Whole ring's rail current and voltage from its operating point, averaged over whole periods."""
    stop = SETTLED_START + AVERAGE_SPAN
    lines = deck_lines(corner, band, "ring", preset=preset)
    wave = ring_transient(corner, f"ring_settled_band{band:02d}_preset_{'high' if preset else 'low'}",
                          lines, stop, RAIL_NAMES)
    means, frequency = period_means(wave["time"], wave["v(out)"], corner.vdd / 2, SETTLED_START, stop,
                                    {"i": wave[f"i({LOAD_METER})"], "v": wave["v(iband)"]})
    return means["i"], means["v"], frequency


def ring_power_up(corner, band):
    """Whole ring's rail current over whole periods at the end of PRESET against its settled value, in percent.

    corner carries the passives' spread already. Returns the figure (pct) and its sign (signed), the
    settled current, rail voltage and frequency with preset low and high (settled), the same at the
    end of PRESET (end) and the waveform (wave).
    """
    cycles, end = preset_end()
    settled = {preset: ring_settled(corner, band, preset) for preset in (False, True)}
    final = settled[False][0]
    for preset, (amps, volts, hertz) in settled.items():
        log(f"band {band}: whole ring settled with preset {'high' if preset else 'low'}: "
            f"{amps * 1e3:.4f} mA at {volts:.4f} V, {hertz / 1e9:.4f} GHz")

    # Ramp from a dead supply, so the operating point is all zeros and needs no hold
    stop = end + RING_STEP * 10
    names = RAIL_NAMES + ["v(xbias.mf)"]
    lines = deck_lines(corner, band, "ring", ramp=RAMP)
    body = "\n".join(lines + [".option klu"])
    body += "\n" + spice.control(f"tran 1p {stop:.6g} 0 {RING_STEP:.3g}", "set numdgt=12",
                                 "wrdata wave.txt " + " ".join(names))
    workdir = Path(corner.workdir) / f"ring_power_up_band{band:02d}"
    spice.run(spice.deck(corner, "* power-up, whole ring", body), "power_up", workdir, expect=["wave.txt"],
              report=reporter(f"band {band} whole ring"))
    wave = spice.read_wrdata(workdir / "wave.txt", names)
    spice.check_end(wave, stop, RING_STEP)
    means, frequency = period_means(wave["time"], wave["v(out)"], corner.vdd / 2, end - AVERAGE_SPAN, end,
                                    {"i": wave[f"i({LOAD_METER})"], "v": wave["v(iband)"]})
    signed = (means["i"] - final) / abs(final) * 100
    log(f"band {band}: whole ring at the end of PRESET ({end * 1e6:.3f} us): {means['i'] * 1e3:.4f} mA at "
        f"{means['v']:.4f} V, {frequency / 1e9:.4f} GHz, {signed:+.4f} % from settled "
        f"(mf {np.interp(end, wave['time'], wave['v(xbias.mf)']):.4f} V)")
    return {"pct": abs(signed), "signed": signed, "settled": settled,
            "end": (means["i"], means["v"], frequency), "wave": wave}
