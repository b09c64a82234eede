"""Edge-by-edge loop model"""

import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from sdpll import mash

CELLS = 32
MID_CODE = CELLS // 2
BANDS = 16
TRIM_CODES = 16

# Codes at which the pumps give their nominal current: cp1 is (4 + 3 code) / 16 and cp2
# (2 + code) / 16 of it. The logic holds these codes until it has trimmed, and the fits
# measure both pumps there.
CP1_NOMINAL = 4
CP2_NOMINAL = 14
CLAMP_MARGIN = 0.050

# Gauss-Legendre nodes for the integral of the ring frequency over one segment
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(8)


class FitError(ValueError):
    """A fitted table is missing, garbled or physically wrong."""


def _table(name, values, size=None, least=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < least:
        raise FitError(f"{name} needs at least {least} values, got shape {array.shape}")
    if size is not None and array.size != size:
        raise FitError(f"{name} needs {size} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds NaN or infinite values")
    return array


def _axis(name, values, least=2):
    array = _table(name, values, least=least)
    if np.any(np.diff(array) <= 0):
        raise FitError(f"{name} must rise strictly")
    return array


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{name} must be positive and finite, not {value}")
    return value


# Fitted blocks

@dataclass
class Ring:
    """Ring frequency over the cells on (prop at rest) and over prop at the locked code.

    rail, where known, is the mean rail voltage at the locked code with prop at rest.
    """
    band: int
    codes: np.ndarray
    freq: np.ndarray
    prop: np.ndarray
    prop_freq: np.ndarray
    prop_rest: float
    rail: float = None

    def __post_init__(self):
        self.codes = _axis("ring codes", self.codes)
        self.freq = _table("ring frequencies", self.freq, size=self.codes.size)
        if self.codes[0] > 0 or self.codes[-1] < CELLS:
            raise FitError(f"ring codes cover {self.codes[0]:g} to {self.codes[-1]:g}, not 0 to {CELLS}")
        if np.any(np.diff(self.freq) <= 0) or self.freq[0] <= 0:
            raise FitError("the ring must speed up with every cell turned on")
        self.prop = _axis("prop voltages", self.prop, least=3)
        self.prop_freq = _table("prop frequencies", self.prop_freq, size=self.prop.size)
        if not self.prop[0] < self.prop_rest < self.prop[-1]:
            raise FitError(f"prop rest {self.prop_rest} V lies outside the prop sweep")
        if np.any(np.diff(self.prop_freq) >= 0):
            raise FitError("the ring must slow down as prop rises (Kprop = -df/dVprop > 0)")
        self._prop_zero = float(np.interp(self.prop_rest, self.prop, self.prop_freq))
        if self.rail is not None:
            self.rail = _positive("running rail voltage", self.rail)

    def code_frequency(self, cells_on):
        return float(np.interp(cells_on, self.codes, self.freq))

    def prop_offset(self, deviation):
        """Frequency change for prop moved by deviation from its rest (array in, array out)."""
        return np.interp(self.prop_rest + deviation, self.prop, self.prop_freq) - self._prop_zero

    def kprop(self, deviation=0.0, span=0.01):
        """-df/dVprop about prop rest plus deviation, in Hz/V."""
        low, high = self.prop_offset(np.array([deviation - span, deviation + span]))
        return float(-(high - low) / (2 * span))

    def kstep(self, cells_on):
        """Local frequency step of one cell, in Hz."""
        return float(np.interp(cells_on, 0.5 * (self.codes[1:] + self.codes[:-1]),
                               np.diff(self.freq) / np.diff(self.codes)))


@dataclass
class Pump1:
    """cp1 into the prop divider: sink on up and source on dn, against prop, at the nominal trim."""
    prop: np.ndarray
    up: np.ndarray
    down: np.ndarray
    rest: float
    resistance: float
    capacitance: float
    trim: np.ndarray

    def __post_init__(self):
        self.prop = _axis("cp1 prop voltages", self.prop)
        self.up = _table("cp1 up current", self.up, size=self.prop.size)
        self.down = _table("cp1 down current", self.down, size=self.prop.size)
        if np.any(self.up <= 0) or np.any(self.down <= 0):
            raise FitError("cp1 currents must be positive magnitudes (up sinks, down sources)")
        self.resistance = _positive("prop resistance", self.resistance)
        self.capacitance = _positive("prop capacitance", self.capacitance)
        self.trim = _table("cp1 trim ratios", self.trim, size=TRIM_CODES)
        if np.any(np.diff(self.trim) <= 0):
            raise FitError("cp1 current must rise with its trim code")

    @property
    def tau(self):
        return self.resistance * self.capacitance

    def currents(self, volts, code):
        scale = self.trim[code] / self.trim[CP1_NOMINAL]
        return (scale * float(np.interp(volts, self.prop, self.up)),
                scale * float(np.interp(volts, self.prop, self.down)))


@dataclass
class Cells:
    """One storage cell against its b: pump currents, bleed and leakage, threshold and ring branch share."""
    b: np.ndarray
    up: np.ndarray
    down: np.ndarray
    static: np.ndarray
    capacitance: float
    threshold: float
    share_b: np.ndarray
    share: np.ndarray
    trim: np.ndarray

    def __post_init__(self):
        self.b = _axis("cell b voltages", self.b)
        self.up = _table("cell up current", self.up, size=self.b.size)
        self.down = _table("cell down current", self.down, size=self.b.size)
        self.static = _table("cell static current", self.static, size=self.b.size)
        for name in ("up", "down"):
            current = getattr(self, name)
            if current.max() <= 0 or current.min() < -0.01 * current.max():
                raise FitError(f"cell {name} current is a magnitude and cannot be negative")

            # Drop the solver's residue of a few pA where a switch has no headroom left
            setattr(self, name, np.clip(current, 0.0, None))
        self.capacitance = _positive("storage capacitance", self.capacitance)
        if not self.b[0] < self.threshold < self.b[-1]:
            raise FitError(f"threshold {self.threshold} V lies outside the b sweep")
        self.share_b = _axis("branch b voltages", self.share_b)
        self.share = _table("branch share", self.share, size=self.share_b.size)
        if np.any(self.share < -0.05) or np.any(self.share > 1.05):
            raise FitError("branch share must lie between 0 and 1")
        if self.share[0] < self.share[-1]:
            raise FitError("the branch must turn on as b falls")
        self.trim = _table("cp2 trim ratios", self.trim, size=TRIM_CODES)
        if np.any(np.diff(self.trim) <= 0):
            raise FitError("cp2 current must rise with its trim code")

    def on(self, b):
        return np.interp(b, self.share_b, self.share)

    def slope(self, b, span=0.005):
        """-d(share)/db at b, per volt."""
        return float(-(self.on(b + span) - self.on(b - span)) / (2 * span))


@dataclass
class Pulses:
    """Gate widths of cp1 (up, dn) and cp2 (upc, dnc) against the PFD error dt = fb - ref."""
    dt: np.ndarray
    up: np.ndarray
    down: np.ndarray
    upc: np.ndarray
    dnc: np.ndarray

    def __post_init__(self):
        self.dt = _axis("pulse dt", self.dt, least=3)
        for name in ("up", "down", "upc", "dnc"):
            setattr(self, name, _table(f"{name} width", getattr(self, name), size=self.dt.size))
            if np.any(getattr(self, name) < 0):
                raise FitError(f"{name} width cannot be negative")
        if self.dt[0] >= 0 or self.dt[-1] <= 0:
            raise FitError("pulse widths need errors of both signs")
        if self.up[-1] <= self.up[0] or self.down[0] <= self.down[-1]:
            raise FitError("up must widen as fb lags and dn as fb leads")

    def _extend(self, dt, widths, sign):
        """Widths beyond the sweep grow one for one with the error on their own side."""
        if dt > self.dt[-1]:
            return widths[-1] + (dt - self.dt[-1]) * (sign > 0)
        if dt < self.dt[0]:
            return widths[0] + (self.dt[0] - dt) * (sign < 0)
        return float(np.interp(dt, self.dt, widths))

    def widths(self, dt):
        """(up, dn, upc, dnc) gate widths in seconds for one error."""
        return (self._extend(dt, self.up, 1), self._extend(dt, self.down, -1),
                self._extend(dt, self.upc, 1), self._extend(dt, self.dnc, -1))

    def dead_zone(self):
        """Largest |dt| at which neither net pulse carries 1 % of the error."""
        net = self.upc + self.dnc
        quiet = net < 0.01 * np.maximum(np.abs(self.dt), 1e-15)
        return float(np.max(np.abs(self.dt[quiet]), initial=0.0))


def band_table(values):
    """Mid-code frequency by band for the bands measured, which must rise with the band."""
    if not isinstance(values, dict) or not values:
        raise FitError("the band table must map bands to their mid-code frequency")
    table = {}
    for key, hertz in values.items():
        try:
            band = int(key)
        except (TypeError, ValueError):
            raise FitError(f"band {key!r} is not a number") from None
        if str(band) != str(key).strip() or not 0 <= band < BANDS:
            raise FitError(f"band {key!r} is not 0 to {BANDS - 1}")
        table[band] = _positive(f"mid-code frequency of band {band}", hertz)
    bands = sorted(table)
    if len(bands) != len(values):
        raise FitError("a band appears twice in the band table")
    if any(table[low] >= table[high] for low, high in zip(bands, bands[1:])):
        raise FitError("the mid-code frequency must rise with the band")
    return {band: table[band] for band in bands}


def preset_levels(vdd):
    """b voltages of the preset: cells 1 to 16 at ground and 17 to 32 at VDD."""
    return np.concatenate((np.zeros(MID_CODE), np.full(CELLS - MID_CODE, float(vdd))))


@dataclass
class Fit:
    ring: Ring
    pump1: Pump1
    cells: Cells
    pulses: Pulses
    vdd: float
    f_ref: float = 250e6
    ratio: int = 16
    band_mid: dict = None

    def __post_init__(self):
        if self.band_mid is not None:
            self.band_mid = band_table(self.band_mid)

    @property
    def t_ref(self):
        return 1.0 / self.f_ref


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if hasattr(value, "__dataclass_fields__"):
        return {item.name: _plain(getattr(value, item.name)) for item in fields(value)}
    return value


def save_fit(fit, path):
    Path(path).write_text(json.dumps(_plain(fit), indent=1))


def load_fit(path):
    """A fit written by save_fit; a missing or garbled table fails."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: cannot read the fit ({error})") from None
    parts = {"ring": Ring, "pump1": Pump1, "cells": Cells, "pulses": Pulses}
    try:
        blocks = {name: kind(**data[name]) for name, kind in parts.items()}
        return Fit(vdd=float(data["vdd"]), f_ref=float(data["f_ref"]), ratio=int(data["ratio"]),
                   band_mid=data.get("band_mid"), **blocks)
    except (KeyError, TypeError) as error:
        raise FitError(f"{path}: incomplete fit ({error})") from None


# Loop state

@dataclass
class State:
    time: float
    ref_time: float
    prop: float
    cycles_left: float
    b: np.ndarray
    modulus_next: int
    clamps: list = field(default_factory=list)


@dataclass
class Record:
    """One run: per reference cycle the PFD error, fb edge, modulus, cells on and thermometer a[1:32]."""
    dt: np.ndarray
    fb: np.ndarray
    moduli: np.ndarray
    cells_on: np.ndarray
    prop: np.ndarray
    clamps: list
    b_end: np.ndarray
    a: np.ndarray = None


@dataclass
class FrequencyOffset:
    """Ring frequency offset (Hz) against time (s), linear between points and held beyond either end."""
    time: np.ndarray
    hertz: np.ndarray

    def __post_init__(self):
        self.time = _axis("offset times", self.time)
        self.hertz = _table("offset frequencies", self.hertz, size=self.time.size)
        steps = np.diff(self.time)
        self._slope = np.diff(self.hertz) / steps
        self._area = np.concatenate(([0.0], np.cumsum(0.5 * steps * (self.hertz[1:] + self.hertz[:-1]))))

    def at(self, when):
        return float(np.interp(when, self.time, self.hertz))

    def _integral(self, when):
        """Ring cycles that the offset adds from the first point to when."""
        if when <= self.time[0]:
            return self.hertz[0] * (when - self.time[0])
        if when >= self.time[-1]:
            return self._area[-1] + self.hertz[-1] * (when - self.time[-1])
        k = int(np.searchsorted(self.time, when, side="right")) - 1
        span = when - self.time[k]
        return self._area[k] + span * (self.hertz[k] + 0.5 * self._slope[k] * span)

    def cycles(self, start, stop):
        return float(self._integral(stop) - self._integral(start))


def thermometer(b, threshold):
    """a[k] is high while b[k] sits below the threshold."""
    return (np.asarray(b) < threshold).astype(int)


OPEN, ACTIVE, HIGH, LOW = range(4)


def cell_modes(a):
    """Mode of each cell from its neighbours l = a[k-1] and h = a[k+1]: OPEN, ACTIVE, HIGH or LOW."""
    low_side = np.concatenate(([1], a[:-1]))
    high_side = np.concatenate((a[1:], [0]))
    return np.where(low_side == 1, np.where(high_side == 1, LOW, ACTIVE),
                    np.where(high_side == 1, OPEN, HIGH))


class Loop:
    """The closed loop at one corner, stepped from one fb edge to the next.

    offset, a FrequencyOffset, adds to the ring's frequency against the run's time. start()
    places the first fb edge without it, so it must be zero there.
    """

    def __init__(self, fit, trim1=CP1_NOMINAL, trim2=CP2_NOMINAL, offset=None):
        if not (0 <= trim1 < TRIM_CODES and 0 <= trim2 < TRIM_CODES):
            raise FitError(f"trim codes {trim1}, {trim2} outside 0..{TRIM_CODES - 1}")
        self.fit = fit
        self.trim1 = int(trim1)
        self.trim2 = int(trim2)
        self.cp2_scale = fit.cells.trim[self.trim2] / fit.cells.trim[CP2_NOMINAL]
        self.offset = offset

    # Ring

    def cells_on(self, b):
        return float(np.sum(self.fit.cells.on(b)))

    def frequency(self, b, prop):
        ring = self.fit.ring
        return ring.code_frequency(self.cells_on(b)) + float(ring.prop_offset(prop - self.fit.pump1.rest))

    def _segment_cycles(self, duration, u0, u_inf, f_code, start=0.0):
        """Ring cycles over one segment from start in which prop relaxes from u0 toward u_inf."""
        if duration <= 0:
            return 0.0, u0
        tau = self.fit.pump1.tau
        times = 0.5 * duration * (_NODES + 1)
        u = u_inf + (u0 - u_inf) * np.exp(-times / tau)
        extra = 0.5 * duration * float(np.dot(_WEIGHTS, self.fit.ring.prop_offset(u)))
        if self.offset is not None:
            extra += self.offset.cycles(start, start + duration)
        return f_code * duration + extra, u_inf + (u0 - u_inf) * math.exp(-duration / tau)

    def _time_to(self, need, u0, u_inf, f_code, start=0.0):
        """Duration of a segment from start that holds exactly `need` ring cycles."""
        duration = need / f_code
        for _ in range(20):
            cycles, u_end = self._segment_cycles(duration, u0, u_inf, f_code, start)
            rate = f_code + float(self.fit.ring.prop_offset(np.array([u_end]))[0])
            if self.offset is not None:
                rate += self.offset.at(start + duration)
            step = (cycles - need) / rate
            duration -= step
            if abs(step) < 1e-16:
                break
        if duration <= 0 or not math.isfinite(duration):
            raise FitError(f"no fb edge found for {need:.3f} cycles at {f_code:.4g} Hz")
        return duration

    # Storage array

    def _settle_array(self, b, clamps, when):
        """Hand the activity on until the thermometer is steady; held cells go to their rail."""
        vdd = self.fit.vdd
        threshold = self.fit.cells.threshold
        for _ in range(4 * CELLS):
            modes = cell_modes(thermometer(b, threshold))
            target = b.copy()
            target[modes == HIGH] = vdd
            target[modes == LOW] = 0.0
            moved = np.flatnonzero(target != b)
            if moved.size == 0:
                return modes
            for k in moved:
                rail = target[k]
                if abs(b[k] - rail) > CLAMP_MARGIN:
                    clamps.append((when, int(k) + 1, float(b[k]), float(rail)))
            b[:] = target
        raise FitError("the thermometer did not settle")

    def _pump_cells(self, b, modes, upc, dnc):
        cells = self.fit.cells
        active = modes == ACTIVE
        if upc > 0 or dnc > 0:
            i_up = np.interp(b[active], cells.b, cells.up) * self.cp2_scale
            i_down = np.interp(b[active], cells.b, cells.down) * self.cp2_scale
            b[active] += (i_down * dnc - i_up * upc) / cells.capacitance
        np.clip(b, 0.0, self.fit.vdd, out=b)

    def _leak_cells(self, b, duration):
        cells = self.fit.cells
        b += np.interp(b, cells.b, cells.static) * duration / cells.capacitance
        np.clip(b, 0.0, self.fit.vdd, out=b)

    # Run

    def start(self, b, prop, lead, band=None, modulus=None):
        """State half a reference period before the first reference edge, which fb follows by lead."""
        if band is not None and band != self.fit.ring.band:
            raise FitError(f"the fit holds band {self.fit.ring.band}, not band {band}")
        b = np.array(_table("b voltages", b, size=CELLS), dtype=float)
        if np.any(b < 0) or np.any(b > self.fit.vdd):
            raise FitError("b voltages must lie between the rails")
        ratio = modulus or self.fit.ratio
        half = 0.5 * self.fit.t_ref
        state = State(time=0.0, ref_time=half, prop=float(prop), cycles_left=0.0, b=b, modulus_next=ratio)
        self._settle_array(state.b, state.clamps, 0.0)
        state.cycles_left = (half + lead) * self.frequency(state.b, state.prop)
        if state.cycles_left <= 0:
            raise FitError(f"a lead of {lead:.3g} s puts the first fb edge before the start")
        return state

    def run(self, state, cycles, moduli=None, ref_offsets=None):
        """Step `cycles` reference cycles; moduli[k] is launched at fb edge k and counts one cycle later.

        The thermometer a[1:32] of each cycle is taken once its pulses and hand-over are done.
        """
        fit = self.fit
        t_ref = fit.t_ref
        pump1 = fit.pump1
        pulses = fit.pulses
        r = pump1.resistance
        cycles = int(cycles)
        dt_all = np.empty(cycles)
        fb_all = np.empty(cycles)
        moduli_used = np.empty(cycles, dtype=int)
        cells_all = np.empty(cycles)
        prop_all = np.empty(cycles)
        a_all = np.empty((cycles, CELLS), dtype=np.int8)
        for i in range(cycles):
            t_r = state.ref_time + (0.0 if ref_offsets is None else float(ref_offsets[i]))
            state.ref_time += t_ref
            u = state.prop - pump1.rest
            f_code = fit.ring.code_frequency(self.cells_on(state.b))
            i_up, i_down = pump1.currents(state.prop, self.trim1)

            # Find the fb edge, with up on from the reference edge if it comes first
            free = state.time + self._time_to(state.cycles_left, u, 0.0, f_code, state.time)
            if free <= t_r:
                fb = free
                _, u = self._segment_cycles(fb - state.time, u, 0.0, f_code, state.time)
            else:
                counted, u = self._segment_cycles(t_r - state.time, u, 0.0, f_code, state.time)
                span = self._time_to(state.cycles_left - counted, u, -i_up * r, f_code, t_r)
                fb = t_r + span
                _, u = self._segment_cycles(span, u, -i_up * r, f_code, t_r)
            dt = fb - t_r

            # Place the pump segments after the fb edge
            # An up pulse has already acted up to fb, so the last segment carries only the
            # charge that the measured gate widths add beyond dt (mostly the reset overlap).
            w_up, w_down, w_upc, w_dnc = pulses.widths(dt)
            charge = i_down * w_down - i_up * w_up
            segments = []
            if dt < 0:
                segments.append((-dt, i_down))
                charge -= i_down * (-dt)
            else:
                charge += i_up * dt
            overlap = max(min(w_up, w_down), 1e-12)
            segments.append((overlap, charge / overlap))
            now = fb
            modulus = state.modulus_next
            state.modulus_next = int(moduli[i]) if moduli is not None else fit.ratio
            counted = 0.0
            for duration, current in segments:
                gained, u = self._segment_cycles(duration, u, current * r, f_code, now)
                counted += gained
                now += duration

            # Move the active cells by the net pulses, then leak and hand over
            modes = cell_modes(thermometer(state.b, fit.cells.threshold))
            self._pump_cells(state.b, modes, w_upc, w_dnc)
            self._settle_array(state.b, state.clamps, now)
            self._leak_cells(state.b, t_ref)
            self._settle_array(state.b, state.clamps, now)

            state.time = now
            state.prop = pump1.rest + u
            state.cycles_left = modulus - counted
            dt_all[i] = dt
            fb_all[i] = fb
            moduli_used[i] = modulus
            cells_all[i] = self.cells_on(state.b)
            prop_all[i] = state.prop
            a_all[i] = thermometer(state.b, fit.cells.threshold)
        return Record(dt_all, fb_all, moduli_used, cells_all, prop_all, list(state.clamps), state.b.copy(), a_all)


def phase_errors(fit, b, prop, lead, cycles, trim1=CP1_NOMINAL, trim2=CP2_NOMINAL, band=None):
    """PFD error (fb minus ref, seconds) of each reference cycle from a given start."""
    loop = Loop(fit, trim1, trim2)
    return loop.run(loop.start(b, prop, lead, band), cycles).dt


def settled_levels(fit, target_hz, offset_cells=0.0):
    """b voltages that put the ring at target_hz with prop at rest: cells below the active one on."""
    ring = fit.ring
    if not ring.freq[0] <= target_hz <= ring.freq[-1]:
        raise FitError(f"{target_hz / 1e9:.4f} GHz lies outside the band "
                       f"({ring.freq[0] / 1e9:.4f} to {ring.freq[-1] / 1e9:.4f} GHz)")
    code = float(np.interp(target_hz, ring.freq, ring.codes)) + offset_cells
    if not 0.5 <= code <= CELLS - 1:
        raise FitError(f"code {code:.2f} leaves no active pair")

    # Solve the active cell's b for the fraction, with cells fully on below it
    whole = int(np.floor(code))
    fraction = code - whole
    cells = fit.cells
    grid = np.linspace(0.0, fit.vdd, 2001)
    on = cells.on(grid)
    order = np.argsort(on, kind="stable")
    b_active = float(np.interp(fraction, on[order], grid[order]))
    levels = np.full(CELLS, fit.vdd)
    levels[:whole] = 0.0
    levels[whole] = b_active
    return levels


# Spread

def triangle_words(cycles, frac_min, frac_step, top=mash.FRAC_ONE - 1, half=4000):
    """Fraction words of the triangle, one per divider cycle, starting at the top."""
    words = np.empty(cycles, dtype=np.int64)
    frac = top
    for k in range(cycles):
        words[k] = frac
        if (k % (2 * half)) < half:
            frac = max(frac - frac_step, frac_min)
        else:
            frac = min(frac + frac_step, top)
    return words


def spread_moduli(cycles, frac_min=0.92, half=4000):
    """Divider moduli 14..17 of the MASH 1-1 on the triangle from the top down to frac_min."""
    low = mash.frac_word(frac_min)
    step = (mash.FRAC_ONE - 1 - low) // half
    return 15 + mash.mash11(triangle_words(cycles, low, step, half=half))


# Linear loop

@dataclass
class Gains:
    kprop: float
    icp1_r: float
    tau: float
    ki: float
    ratio: int
    t_ref: float

    @property
    def wc(self):
        return self.kprop * self.icp1_r / self.ratio

    @property
    def wz(self):
        return self.ki / self.wc


def open_loop(gains, freq):
    """Loop gain at freq (Hz): proportional path through the Cprop pole, integral path, half a period of delay."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    forward = gains.kprop * gains.icp1_r / (1 + s * gains.tau) + gains.ki * gains.ratio / s
    return forward / (gains.ratio * s) * np.exp(-s * gains.t_ref / 2)


def closed_loop(gains, freq):
    loop = open_loop(gains, freq)
    return loop / (1 + loop)


def bandwidth_peaking(gains, low=1e4, high=1e9, points=4000):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the transfer."""
    freq = np.geomspace(low, high, points)
    gain = np.abs(closed_loop(gains, freq))
    db = 20 * np.log10(gain)
    below = np.flatnonzero(db < -3.0103)
    if below.size == 0 or below[0] == 0:
        raise FitError("the closed loop has no -3 dB point in the sweep")
    k = below[0]
    x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
    y0, y1 = db[k - 1], db[k]
    f3 = float(np.exp(x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0)))
    return f3, float(max(0.0, db.max()))


def loop_gains(fit, trim1, trim2, b_active, cells_moving=1, code=None):
    """Linear gains with the active cell at b_active; the integral gain counts cells_moving cells."""
    ring = fit.ring
    cells = fit.cells
    pump1 = fit.pump1
    if code is None:
        code = float(np.interp(fit.ratio * fit.f_ref, ring.freq, ring.codes))
    i_up, i_down = pump1.currents(pump1.rest, trim1)
    scale2 = cells.trim[trim2] / cells.trim[CP2_NOMINAL]
    i2 = scale2 * 0.5 * (float(np.interp(b_active, cells.b, cells.up))
                         + float(np.interp(b_active, cells.b, cells.down)))
    kb = ring.kstep(code) * cells.slope(b_active)
    ki = cells_moving * kb * (i2 / cells.capacitance) / fit.ratio
    return Gains(kprop=ring.kprop(), icp1_r=0.5 * (i_up + i_down) * pump1.resistance,
                 tau=pump1.tau, ki=ki, ratio=fit.ratio, t_ref=fit.t_ref)


def settled_range(cells, low=0.1, high=0.9, points=41):
    """b positions over which the active cell carries 10 % to 90 % of its branch current."""
    grid = np.linspace(cells.share_b[0], cells.share_b[-1], 4001)
    on = cells.on(grid)
    inside = grid[(on >= low) & (on <= high)]
    if inside.size < 2:
        raise FitError("the branch share never passes 10 % to 90 %")
    return np.linspace(inside.min(), inside.max(), points)


def kb_profile(fit, step=0.01, low=0.1, high=0.9):
    """Kb of the active cell in Hz/V, in steps of b over its whole travel.

    Kb is the branch share's slope against b times the ring's cell step at the code for the
    target, so it follows the DC sweep of the branch and the ring's transients. Returns the
    middle of each step, Kb there, and the largest Kb over the steps whose share lies within
    low to high of the branch current, divided by the mean over the same steps.
    """
    cells = fit.cells
    grid = np.arange(cells.share_b[0], cells.share_b[-1] + step / 2, step)
    share = cells.on(grid)
    middle = 0.5 * (grid[1:] + grid[:-1])
    code = float(np.interp(fit.ratio * fit.f_ref, fit.ring.freq, fit.ring.codes))
    kb = fit.ring.kstep(code) * -np.diff(share) / np.diff(grid)
    on = 0.5 * (share[1:] + share[:-1])
    inside = (on >= low) & (on <= high)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(kb)) or np.mean(kb[inside]) <= 0:
        raise FitError("the branch share does not pass 10 % to 90 % in steps of b")
    return middle, kb, float(np.max(kb[inside]) / np.mean(kb[inside]))


def loop_figures(fit, trim1, trim2):
    """Least and largest bandwidth and largest peaking over the settled positions and the hand-over."""
    cases = []
    for b in settled_range(fit.cells):
        cases.append(loop_gains(fit, trim1, trim2, b, 1))
    worst = max(cases, key=lambda g: g.ki)
    cases.append(Gains(worst.kprop, worst.icp1_r, worst.tau, 2 * worst.ki, worst.ratio, worst.t_ref))
    results = [bandwidth_peaking(g) for g in cases]
    bandwidths = [r[0] for r in results]
    return {"bw_min_hz": min(bandwidths), "bw_max_hz": max(bandwidths),
            "peaking_db": max(r[1] for r in results),
            "ki_min": min(g.ki for g in cases), "ki_max": max(g.ki for g in cases),
            "wc": cases[0].wc}


# The specification's bandwidth and peaking limits after trim, and the share of each that a
# chosen trim pair keeps in hand for the fit's errors and the trim step
BW_MIN_HZ = 2e6
BW_MAX_HZ = 4e6
PEAKING_MAX_DB = 1.5
TRIM_MARGIN = 0.15


def trim_margin(figures):
    """Least relative margin of loop_figures to the bandwidth and peaking limits (negative: a miss)."""
    return min(figures["bw_min_hz"] / BW_MIN_HZ - 1, 1 - figures["bw_max_hz"] / BW_MAX_HZ,
               1 - figures["peaking_db"] / PEAKING_MAX_DB)


def margin_trims(fit, margin=TRIM_MARGIN, target_hz=3e6, crossings=()):
    """Trim codes (cp1, cp2) and their loop_figures at fit, with the most cp2 current that keeps the margin.

    Every pair is judged over the settled positions and the hand-over. Of the pairs that keep
    `margin` to every limit at fit, those are kept that meet every limit at the fits in crossings
    (the same band at range crossings), where any pair does; of those, the ones with the most
    cp2 current (the fastest integral path); and of those, the pair whose bandwidth span at fit
    is centred nearest target_hz. Where no pair keeps the margin at fit, the pair with the
    largest least margin there is returned.

    A crossing that no kept pair meets is not chased further: coming nearest to it drove cp2 to
    its lowest code, and with it the corner's lock offset past its limit.
    """
    scored = []
    for trim1 in range(TRIM_CODES):
        for trim2 in range(TRIM_CODES):
            figures = loop_figures(fit, trim1, trim2)
            centre = math.sqrt(figures["bw_min_hz"] * figures["bw_max_hz"])
            scored.append((trim_margin(figures), trim1, trim2, figures, -abs(math.log(centre / target_hz))))
    kept = [entry for entry in scored if entry[0] >= margin]
    if not kept:
        best = max(scored, key=lambda entry: entry[0])
        return best[1], best[2], best[3]

    def meets_crossings(entry):
        return all(trim_margin(loop_figures(other, entry[1], entry[2])) >= 0 for other in crossings)

    best = max(kept, key=lambda entry: (meets_crossings(entry), fit.cells.trim[entry[2]], entry[4]))
    return best[1], best[2], best[3]
