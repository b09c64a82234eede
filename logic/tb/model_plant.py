"""Fitted loop plant for the cold start"""

import json
import math
from pathlib import Path

import numpy as np

from sdpll import model

MID_CODE = model.MID_CODE
PRESET_BAND = 8


class PlantError(RuntimeError):
    """The logic asked the plant for something that the fit does not hold."""


class UnmeasuredBand(PlantError):
    def __init__(self, band):
        super().__init__(f"band {band} has no mid-code frequency yet")
        self.band = band


def load_bands(path):
    """Mid-code table and supply written for the search stage."""
    try:
        data = json.loads(Path(path).read_text())
        return model.band_table(data["band_mid"]), float(data["vdd"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise model.FitError(f"{path}: cannot read the band table ({error})") from None


def save_bands(path, band_mid, vdd):
    table = {str(band): float(hertz) for band, hertz in band_mid.items()}
    Path(path).write_text(json.dumps({"band_mid": table, "vdd": float(vdd)}))


class FittedLoop:
    """The fitted loop driven edge by edge, with the band, preset, en and trims of the logic.

    With preset high the ring runs at the band's mid-code frequency from the band table,
    and a band that the table lacks raises UnmeasuredBand. Once preset falls the fitted loop
    runs at the fit's band, so another band is refused. Without a fit only the preset states
    can run.
    """

    def __init__(self, fit=None, band_mid=None, vdd=None):
        if fit is not None:
            band_mid = fit.band_mid if band_mid is None else band_mid
            vdd = fit.vdd
        if band_mid is None:
            raise model.FitError("the plant needs the mid-code frequency of the bands it runs")
        if vdd is None or not vdd > 0:
            raise model.FitError(f"supply {vdd!r} is not a voltage")
        self.fit = fit
        self.band_mid = model.band_table(band_mid)
        self.vdd = float(vdd)
        self.threshold = fit.cells.threshold if fit else 0.5 * self.vdd
        if PRESET_BAND not in self.band_mid:
            raise UnmeasuredBand(PRESET_BAND)
        self.band = PRESET_BAND
        self.preset = True
        self.enabled = False
        self.trims = (model.CP1_NOMINAL, model.CP2_NOMINAL)
        self.loop = model.Loop(fit) if fit else None
        self.b = model.preset_levels(self.vdd)
        self.clamps = []
        self.u = 0.0
        self.time = 0.0
        self.phase = 0.0
        self.pfd = 0
        self.pulse_start = 0.0
        self.pulse_current = 0.0
        self.pulse_currents = (0.0, 0.0)
        self.tail_current = 0.0
        self.tail_end = 0.0
        self.pairs = 0

    # Ring

    @property
    def prop(self):
        return (self.fit.pump1.rest if self.fit else 0.5 * self.vdd) + self.u

    def code_hz(self):
        if self.preset:
            return float(self.band_mid[self.band])
        return self.fit.ring.code_frequency(self.loop.cells_on(self.b))

    def frequency(self):
        offset = float(self.fit.ring.prop_offset(self.u)) if self.fit else 0.0
        return self.code_hz() + offset

    def thermometer_code(self):
        """a[32:1] with a[1] in bit 0."""
        a = model.thermometer(self.b, self.threshold)
        return int(sum(int(bit) << k for k, bit in enumerate(a)))

    @property
    def position(self):
        """Cells whose a is high, which the hand-over keeps a thermometer."""
        return int(np.sum(model.thermometer(self.b, self.threshold)))

    def _cycles(self, duration, u0, u_inf, f_code):
        if self.loop is None:
            return f_code * duration, 0.0
        return self.loop._segment_cycles(duration, u0, u_inf, f_code)

    def _duration(self, need, u0, u_inf, f_code):
        if self.loop is None:
            return need / f_code
        return self.loop._time_to(need, u0, u_inf, f_code)

    def _spans(self):
        """(end, prop target) of the spans ahead of now, the last without an end."""
        resistance = self.fit.pump1.resistance if self.fit else 0.0
        steady = self.pulse_current if self.pfd else 0.0
        spans = []
        if self.tail_end > self.time:
            spans.append((self.tail_end, (steady + self.tail_current) * resistance))
        spans.append((math.inf, steady * resistance))
        return spans

    def advance(self, time):
        """Run the ring, prop and any open pump pulse up to `time`."""
        if time < self.time:
            raise ValueError(f"time runs backwards: {time} after {self.time}")
        f_code = self.code_hz()
        for end, target in self._spans():
            stop = min(end, time)
            if stop > self.time:
                cycles, self.u = self._cycles(stop - self.time, self.u, target, f_code)
                self.phase += cycles
                self.time = stop
            if stop >= time:
                break
        self.time = time

    def time_to_phase(self, target):
        """Seconds from now until the ring reaches `target` cycles with no new edge."""
        need = target - self.phase
        if need <= 0:
            return 0.0
        f_code = self.code_hz()
        now, u = self.time, self.u
        for end, prop_target in self._spans():
            if not math.isinf(end):
                cycles, u_end = self._cycles(end - now, u, prop_target, f_code)
                if cycles < need:
                    need -= cycles
                    now, u = end, u_end
                    continue
            return now + self._duration(need, u, prop_target, f_code) - self.time
        raise PlantError("no span reaches the target phase")

    # Pump pulses

    def _open(self, sign, time):
        i_up, i_down = self.fit.pump1.currents(self.prop, self.trims[0])
        self.pulse_currents = (i_up, i_down)
        self.pulse_current = -i_up if sign > 0 else i_down
        self.pulse_start = time
        self.pfd = sign

    def _close(self, dt):
        """End an up-dn pair with error dt = fb - ref, as one reference cycle of the fitted Loop."""
        fit = self.fit
        i_up, i_down = self.pulse_currents
        w_up, w_down, w_upc, w_dnc = fit.pulses.widths(dt)

        # Hand the charge beyond dt to the reset overlap, with what is left of an earlier one
        charge = i_down * w_down - i_up * w_up + (i_down * dt if dt < 0 else i_up * dt)
        if self.tail_end > self.time:
            charge += self.tail_current * (self.tail_end - self.time)
        overlap = max(min(w_up, w_down), 1e-12)
        self.tail_current = charge / overlap
        self.tail_end = self.time + overlap
        self.pfd = 0
        self.pulse_current = 0.0
        self.pairs += 1

        # Move the active cells, then leak and hand over
        modes = model.cell_modes(model.thermometer(self.b, fit.cells.threshold))
        self.loop._pump_cells(self.b, modes, w_upc, w_dnc)
        self.loop._settle_array(self.b, self.clamps, self.time)
        self.loop._leak_cells(self.b, fit.t_ref)
        self.loop._settle_array(self.b, self.clamps, self.time)

    # Edges and control

    def reference_edge(self, time):
        self.advance(time)
        if not self.enabled:
            if not self.preset:
                self.loop._leak_cells(self.b, self.fit.t_ref)
                self.loop._settle_array(self.b, self.clamps, self.time)
            return
        if self.pfd < 0:
            self._close(self.pulse_start - time)
        elif self.pfd == 0:
            self._open(1, time)

    def feedback_edge(self, time):
        self.advance(time)
        if not self.enabled:
            return
        if self.pfd > 0:
            self._close(time - self.pulse_start)
        elif self.pfd == 0:
            self._open(-1, time)

    def control(self, band, preset, en, cp1, cp2):
        """Take the logic's outputs: preset forces mid-code and en low holds the PFD reset."""
        if not 0 <= band < model.BANDS:
            raise PlantError(f"band {band} outside 0..{model.BANDS - 1}")
        if not preset or en:
            if self.fit is None:
                raise PlantError("the array was released, but the plant holds the band table only")
            if band != self.fit.ring.band:
                raise PlantError(f"the array was released in band {band}, but the fit holds the code "
                                 f"table of band {self.fit.ring.band} only")
        if preset and band not in self.band_mid:
            raise UnmeasuredBand(int(band))
        self.band = int(band)
        self.preset = bool(preset)
        if self.preset:
            self.b[:] = model.preset_levels(self.vdd)
        if self.fit is not None and (cp1, cp2) != self.trims:
            self.loop = model.Loop(self.fit, cp1, cp2)
            self.trims = (int(cp1), int(cp2))
        self.enabled = bool(en)
        if not self.enabled:
            self.pfd = 0
            self.pulse_current = 0.0
