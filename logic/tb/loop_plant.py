"""Reference-cycle loop plant for the logic testbench"""

from dataclasses import dataclass

CELLS = 32
MID_CODE = 16
BANDS = 16

# Band geometry at typical, from the band plan row of "sdpll architecture",
# Budgets: 16 bands about 190 MHz apart with about 288 MHz spans from 2.75 GHz.
# The cell step runs from the first-cut Kstep of 9 MHz in band 0 to about
# 12 MHz in band 15, as in the first landing ("sdpll architecture", Loop
# equations).
BAND0_LOW_HZ = 2.75e9
BAND_SPACING_HZ = 190e6
STEP_LOW_HZ = 9e6
STEP_HIGH_HZ = 12e6

# Slow and fast geometries from the same band plan row: the ring 25 % slower
# and 30 % faster than typical.
GEOMETRY_SCALE = {"typical": 1.0, "slow": 0.75, "fast": 1.30}

# Integral path from the first-cut table of "sdpll architecture", Loop
# equations: I2 = 3.6 uA into Cs = 200 fF moves b by 1.8e7 V/s, and one cell
# covers about 0.4 V of b (Kb about 22 MHz/V, 9 MHz a cell).
CELLS_PER_SECOND = 3.6e-6 / 200e-15 / 0.4

# Proportional path from the same table: Icp1 R = 0.17 V on a Kprop of
# 1.5 GHz/V, held for the length of the pulse. The Cprop pole at 80 MHz is
# left out.
PROPORTIONAL_HZ = 0.17 * 1.5e9

# Pump trims: cp1 gives (4 + 3 code) / 16 and cp2 (2 + code) / 16 of its nominal current,
# which the codes 4 and 14 give ("sdpll architecture", Loop equations, widened in this project).
CP1_NOMINAL = 4
CP2_NOMINAL = 14


def _trim_code(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} outside 0..15")
    return code


def cp1_factor(code):
    """Current scale of cp1 at a 4-bit trim code."""
    return (4 + 3 * _trim_code(code)) / 16


def cp2_factor(code):
    """Current scale of cp2 at a 4-bit trim code."""
    return (2 + _trim_code(code)) / 16


def modulus_of(p, ext):
    """Divider modulus from the control word: 8 + p[2:0] with ext, else 16 + p."""
    if ext:
        if p > 7:
            raise ValueError(f"p = {p} with ext set")
        return 8 + p
    return 16 + p


@dataclass
class Geometry:
    """Ring frequency against band and thermometer position."""

    name: str
    scale: float = 1.0
    offset_hz: float = 0.0

    @classmethod
    def corner(cls, name, offset_hz=0.0):
        return cls(name, GEOMETRY_SCALE[name], offset_hz)

    def step_hz(self, band):
        return self.scale * (STEP_LOW_HZ + (STEP_HIGH_HZ - STEP_LOW_HZ) * band / (BANDS - 1))

    def low_hz(self, band):
        return self.scale * (BAND0_LOW_HZ + BAND_SPACING_HZ * band) + self.offset_hz

    def frequency(self, band, position):
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} outside 0..{BANDS - 1}")
        return self.low_hz(band) + self.step_hz(band) * position

    def centre_hz(self, band):
        return self.frequency(band, MID_CODE)

    def span_hz(self, band):
        return self.step_hz(band) * CELLS


def thermometer(position):
    """a[32:1] as an integer with a[1] in bit 0; cell k reads 1 once position passes k - 1/2."""
    code = 0
    for k in range(1, CELLS + 1):
        if position >= k - 0.5:
            code |= 1 << (k - 1)
    return code


@dataclass
class Loop:
    """Storage array, proportional path, ring and tri-state PFD."""

    geometry: Geometry
    position: float = MID_CODE
    band: int = 8
    cp1: int = CP1_NOMINAL
    cp2: int = CP2_NOMINAL
    enabled: bool = False
    free_running_hz: float | None = None
    drift_hz_per_s: float = 0.0
    phase: float = 0.0
    time: float = 0.0
    pfd: int = 0
    pulse_from: float = 0.0

    def frequency(self):
        if self.free_running_hz is not None:
            return self.free_running_hz
        return self.geometry.frequency(self.band, self.position)

    def advance(self, time):
        """Run the ring and any open pump pulse up to `time`."""
        if time < self.time:
            raise ValueError(f"time runs backwards: {time} after {self.time}")
        self.phase += self.frequency() * (time - self.time)
        self.geometry.offset_hz += self.drift_hz_per_s * (time - self.time)
        self.time = time
        if self.pfd != 0:
            width = time - self.pulse_from
            self.pulse_from = time
            self.pump(self.pfd * width)

    def pump(self, signed_width):
        """UP (positive) speeds the ring: the array integrates and prop kicks the phase."""
        if self.free_running_hz is not None:
            return
        self.position += CELLS_PER_SECOND * cp2_factor(self.cp2) * signed_width
        self.position = min(max(self.position, 0.0), float(CELLS))
        self.phase += PROPORTIONAL_HZ * cp1_factor(self.cp1) * signed_width

    def reference_edge(self, time):
        self.advance(time)
        if not self.enabled:
            return
        if self.pfd < 0:
            self.pfd = 0
        elif self.pfd == 0:
            self.pfd = 1
            self.pulse_from = time

    def feedback_edge(self, time):
        self.advance(time)
        if not self.enabled:
            return
        if self.pfd > 0:
            self.pfd = 0
        elif self.pfd == 0:
            self.pfd = -1
            self.pulse_from = time

    def control(self, band, preset, en, cp1, cp2):
        """Take the logic's outputs: preset forces mid-code and en low holds the PFD reset."""
        self.band = band
        self.cp1 = cp1
        self.cp2 = cp2
        if preset:
            self.position = float(MID_CODE)
        self.enabled = bool(en)
        if not self.enabled:
            self.pfd = 0

    def time_to_phase(self, target):
        """Seconds from now until the ring reaches `target` cycles at the present frequency."""
        return max(target - self.phase, 0.0) / self.frequency()
