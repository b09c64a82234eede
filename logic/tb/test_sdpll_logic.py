"""sdpll logic against the loop plant"""

import functools
import json
import os
import sys

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from loop_plant import MID_CODE, Geometry, Loop, modulus_of, thermometer

REFERENCE_PS = 4000
TARGET_HZ = 4.0e9
RATIO = 16
FRAC_ONE = 1 << 24
FRAC_TOP = FRAC_ONE - 1
FRAC_MIN = 15435039
FRAC_STEP = 336
TRIANGLE_PERIOD = 8000
TRIANGLE_HALF = 4000
DIV_HIGH_PS = 1000
COUNT_HZ = RATIO * 250e6 / 256

CTRL = 0x00
FRAC_MIN_ADDRESS = 0x04
FRAC_STEP_ADDRESS = 0x08
SPAN_COUNTS = 0x0C
STATUS = 0x10
TRIM_TABLE = 0x40

ENABLE = 1 << 0
SPREAD = 1 << 1
AUTO_RESTART = 1 << 2
BAND_OVERRIDE = 1 << 3
TRIM_OVERRIDE = 1 << 4

PRESET, SEARCH, ACQUIRE, TRIM, LOCKED, FAIL = range(6)
STATE_NAMES = ["PRESET", "SEARCH", "ACQUIRE", "TRIM", "LOCKED", "FAIL"]

COLD_LOCK_CYCLES = 8000
OUTPUTS = ["prdata", "pready", "pslverr", "band", "cp1_trim", "cp2_trim",
           "preset", "en", "p", "ext", "lock", "cal_fail"]


def log(message):
    print(f"logic bench: {message}", file=sys.stderr, flush=True)


def record(entry):
    path = os.environ.get("SDPLL_LOGIC_RESULTS")
    if not path:
        raise RuntimeError("SDPLL_LOGIC_RESULTS is not set")
    with open(path, "a") as file:
        file.write(json.dumps(entry) + "\n")


def case(function):
    """Record the case's outcome for the bench, then let cocotb see it too."""
    name = function.__name__.removeprefix("case_")

    @functools.wraps(function)
    async def wrapper(dut):
        log(f"case {name} starts")
        try:
            figures = await function(dut) or {}
        except Exception as error:
            detail = str(error).splitlines()[0] if str(error) else ""
            record({"case": name, "passed": False, "detail": f"{type(error).__name__}: {detail}",
                    "error": type(error).__name__})
            log(f"case {name} failed: {error}")
            raise
        record({"case": name, "passed": True, "detail": "", **figures})
        log(f"case {name} passed")

    return cocotb.test()(wrapper)


def status_fields(word):
    return {
        "state": word & 0x7,
        "lock": (word >> 3) & 1,
        "cal_fail": (word >> 4) & 1,
        "spreading": (word >> 5) & 1,
        "lost": (word >> 6) & 1,
        "band": (word >> 8) & 0xF,
        "position": (word >> 12) & 0x3F,
        "cp1": (word >> 18) & 0xF,
        "cp2": (word >> 22) & 0xF,
    }


def span_counts(geometry, band=8):
    """Band span in div_clk counts over 256 reference cycles."""
    return round(geometry.span_hz(band) * 256 / (RATIO * 250e6))


def ideal_triangle(cycles, bottom=FRAC_MIN, step=FRAC_STEP):
    """Fractions of the triangle from its first running cycle, as the RTL steps them."""
    values = []
    frac = FRAC_TOP
    for count in range(cycles):
        values.append(frac)
        count %= TRIANGLE_PERIOD
        if count < TRIANGLE_HALF:
            frac = max(frac - step, bottom)
        else:
            frac = min(frac + step, FRAC_TOP)
    return values


class Bench:
    """Clocks, APB and the loop plant, advanced one event at a time."""

    def __init__(self, dut, loop, reference_ps=REFERENCE_PS):
        self.dut = dut
        self.loop = loop
        self.reference_ps = reference_ps
        self.now = round(get_sim_time("ps"))
        self.reference_running = True
        self.next_ref_rise = self.now + reference_ps // 2
        self.next_ref_fall = None
        self.next_div_rise = None
        self.next_div_fall = None
        self.div_target = float(RATIO)
        self.rise_phase = 0.0
        self.loop.time = self.now * 1e-12
        self.loop.phase = 0.0
        self.boundary = self.now
        self.thermometer = None
        self.forced_low = 0
        self.forced_high = 0
        self.div_edges = 0
        self.div_hook = None
        self.schedule_div()

    # Loop plant

    def schedule_div(self):
        if self.div_target is None:
            self.next_div_rise = None
            return
        wait = self.loop.time_to_phase(self.div_target)
        self.next_div_rise = self.now + max(1, round(wait * 1e12))

    def read_outputs(self):
        dut = self.dut
        self.loop.control(int(dut.band.value), int(dut.preset.value), int(dut.en.value),
                          int(dut.cp1_trim.value), int(dut.cp2_trim.value))

    def write_thermometer(self):
        code = (thermometer(self.loop.position) & ~self.forced_low) | self.forced_high
        if code != self.thermometer:
            self.dut.a.value = code
            self.thermometer = code

    async def run(self, cycles):
        """Advance `cycles` reference periods of time, event by event."""
        end = self.boundary + cycles * self.reference_ps
        while True:
            events = [t for t in (self.next_ref_rise, self.next_ref_fall,
                                  self.next_div_rise, self.next_div_fall) if t is not None]
            t = min(events)
            if t > end:
                break
            if t > self.now:
                await Timer(t - self.now, unit="ps")
                self.now = t
            seconds = t * 1e-12
            if t == self.next_ref_rise:
                self.loop.reference_edge(seconds)
                self.dut.ref_clk.value = 1
                self.read_outputs()
                self.next_ref_fall = t + self.reference_ps // 2
                self.next_ref_rise = t + self.reference_ps if self.reference_running else None
            elif t == self.next_ref_fall:
                self.loop.advance(seconds)
                self.dut.ref_clk.value = 0
                self.next_ref_fall = None
            elif t == self.next_div_rise:
                self.loop.feedback_edge(seconds)
                self.dut.div_clk.value = 1
                self.div_edges += 1
                self.rise_phase = self.div_target
                self.div_target = None
                self.next_div_fall = t + DIV_HIGH_PS
            else:
                # Take the modulus that this edge launched for the cycle it began
                self.loop.advance(seconds)
                self.dut.div_clk.value = 0
                self.next_div_fall = None
                modulus = modulus_of(int(self.dut.p.value), int(self.dut.ext.value))
                self.div_target = self.rise_phase + modulus
                if self.div_hook:
                    self.div_hook(modulus)
            self.write_thermometer()
            self.schedule_div()
        if end > self.now:
            await Timer(end - self.now, unit="ps")
            self.now = end
        self.boundary = end

    def stop_reference(self):
        self.reference_running = False
        self.next_ref_rise = None

    def start_reference(self):
        self.reference_running = True
        self.next_ref_rise = self.now + self.reference_ps // 2

    # APB

    async def write(self, address, data):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.penable.value = 0
        await self.run(1)
        dut.penable.value = 1
        await self.run(1)
        error = int(dut.pslverr.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return error

    async def read(self, address):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        dut.penable.value = 0
        await self.run(1)
        dut.penable.value = 1
        await Timer(1, unit="ps")
        self.now += 1
        data = int(dut.prdata.value)
        error = int(dut.pslverr.value)
        await self.run(1)
        dut.psel.value = 0
        dut.penable.value = 0
        if error:
            raise AssertionError(f"read of 0x{address:02x} returned pslverr")
        return data

    async def status(self):
        return status_fields(await self.read(STATUS))


# Shared steps

async def start(dut, loop, reference_ps=REFERENCE_PS):
    """Reset with every input driven, and run the clocks through it."""
    dut.rst_n.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    dut.ref_clk.value = 0
    dut.div_clk.value = 0
    dut.a.value = thermometer(MID_CODE)
    await Timer(1, unit="ps")
    bench = Bench(dut, loop, reference_ps)
    await bench.run(4)
    dut.rst_n.value = 1
    await bench.run(4)
    return bench


async def configure(bench, control, span):
    assert await bench.write(SPAN_COUNTS, span) == 0, "SPAN_COUNTS write refused"
    assert await bench.write(CTRL, control) == 0, "CTRL write refused"


async def wait_for(bench, condition, limit, step=8):
    """Reference cycles until `condition` holds, or None after `limit` cycles."""
    for elapsed in range(0, limit + step, step):
        if await condition():
            return elapsed
        await bench.run(step)
    return None


async def cold_lock(bench, limit=COLD_LOCK_CYCLES):
    async def locked():
        return int(bench.dut.lock.value) == 1 and int(bench.dut.state.value) == LOCKED
    cycles = await wait_for(bench, locked, limit)
    assert cycles is not None, (
        f"no lock within {limit} reference cycles, state {STATE_NAMES[int(bench.dut.state.value)]}, "
        f"band {int(bench.dut.band.value)}, position {bench.loop.position:.2f}")
    return cycles


async def relock(bench):
    """Reference cycles until the logic has passed PRESET and is LOCKED with lock set (None if it
    does not within a cold lock and 2000 cycles), and the states it passed through."""
    seen = set()

    async def relocked():
        state = int(bench.dut.state.value)
        seen.add(state)
        return PRESET in seen and state == LOCKED and int(bench.dut.lock.value) == 1
    return await wait_for(bench, relocked, COLD_LOCK_CYCLES + 2000, step=4), seen


def nearest_band(geometry, target=TARGET_HZ):
    return min(range(16), key=lambda band: abs(geometry.centre_hz(band) - target))


async def check_lock_holds(bench, cycles):
    """Lock stays set and the divider averages 16 over `cycles` reference cycles."""
    edges = bench.div_edges
    for _ in range(cycles // 16):
        await bench.run(16)
        assert int(bench.dut.lock.value) == 1, (
            f"lock dropped in steady lock, state {STATE_NAMES[int(bench.dut.state.value)]}, "
            f"position {bench.loop.position:.2f}, lost {int(bench.dut.lost.value)}, "
            f"watchdog {int(bench.dut.ref_lost_div.value)}, hits {int(bench.dut.lock_detector.hits.value)}")
    counted = bench.div_edges - edges
    assert abs(counted - cycles) <= 1, f"{counted} div_clk edges in {cycles} reference cycles"


# Cases

async def cold_start(dut, name):
    geometry = Geometry.corner(name)
    bench = await start(dut, Loop(geometry))
    for band in range(16):
        code = (4 + band // 2) | ((12 - band // 2) << 4)
        assert await bench.write(TRIM_TABLE + 4 * band, code) == 0
    await configure(bench, ENABLE, span_counts(geometry))
    cycles = await cold_lock(bench)
    await bench.run(64)
    status = await bench.status()
    band = status["band"]
    miss_hz = abs(geometry.centre_hz(band) - TARGET_HZ)
    spacing_hz = max(abs(geometry.centre_hz(other) - geometry.centre_hz(band))
                     for other in (band - 1, band + 1) if 0 <= other < 16)
    assert miss_hz <= spacing_hz / 2 + COUNT_HZ, (
        f"band {band} centre {geometry.centre_hz(band) / 1e9:.3f} GHz, nearest is band {nearest_band(geometry)}")
    assert status["cp1"] == 4 + band // 2 and status["cp2"] == 12 - band // 2, (
        f"trims {status['cp1']}, {status['cp2']} against TRIM_TABLE entry of band {band}")
    assert abs(status["position"] - round(bench.loop.position)) <= 1, (
        f"STATUS position {status['position']}, array at {bench.loop.position:.2f}")
    assert status["cal_fail"] == 0 and status["spreading"] == 0
    await check_lock_holds(bench, 1024)
    lock_us = cycles * bench.reference_ps * 1e-6
    log(f"{name}: locked in band {band} at position {bench.loop.position:.1f} after {lock_us:.2f} us")
    return {"lock_us": lock_us, "band": band}


@cocotb.test()
async def reset_outputs(dut):
    """Count outputs that are unknown after reset, before and after the clocks start."""
    unknown = set()

    def check():
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)

    dut.rst_n.value = 1
    await Timer(1, unit="ps")
    dut.rst_n.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    dut.ref_clk.value = 0
    dut.div_clk.value = 0
    dut.a.value = thermometer(MID_CODE)
    await Timer(1, unit="ps")
    check()
    bench = Bench(dut, Loop(Geometry.corner("typical")))
    for _ in range(8):
        await bench.run(1)
        check()
    dut.rst_n.value = 1
    for _ in range(64):
        await bench.run(1)
        check()
    record({"case": "reset", "passed": not unknown, "unknown": len(unknown),
            "detail": ", ".join(sorted(unknown))})
    log(f"reset: {len(unknown)} outputs unknown after reset {sorted(unknown)}")
    assert not unknown, f"unknown after reset: {sorted(unknown)}"


@case
async def case_cold_start_typical(dut):
    return await cold_start(dut, "typical")


@case
async def case_cold_start_slow(dut):
    return await cold_start(dut, "slow")


@case
async def case_cold_start_fast(dut):
    return await cold_start(dut, "fast")


@case
async def case_midway(dut):
    geometry = Geometry.corner("typical")
    lower = max(b for b in range(16) if geometry.centre_hz(b) < TARGET_HZ)
    geometry.offset_hz = TARGET_HZ - 0.5 * (geometry.centre_hz(lower) + geometry.centre_hz(lower + 1))
    bench = await start(dut, Loop(geometry))
    await configure(bench, ENABLE, span_counts(geometry))
    await cold_lock(bench)
    await bench.run(64)
    status = await bench.status()
    assert status["band"] in (lower, lower + 1), f"band {status['band']}, expected {lower} or {lower + 1}"
    assert abs(bench.loop.position - MID_CODE) > 6, (
        f"array at {bench.loop.position:.1f}, but a midway target needs about half a band spacing")
    await check_lock_holds(bench, 512)


@case
async def case_beyond_last_band(dut):
    # A 400 MHz reference asks for 6.4 GHz, above the top of band 15
    geometry = Geometry.corner("typical")
    bench = await start(dut, Loop(geometry), reference_ps=2500)
    await configure(bench, ENABLE, span_counts(geometry))

    async def failed():
        return int(dut.cal_fail.value) == 1
    cycles = await wait_for(bench, failed, 4000)
    assert cycles is not None, f"no cal_fail, state {STATE_NAMES[int(dut.state.value)]}"
    band = int(dut.band.value)
    assert band == 15, f"band {band} after the search, expected 15"
    for _ in range(32):
        await bench.run(16)
        assert int(dut.band.value) == band and int(dut.cal_fail.value) == 1, "band or cal_fail not held"
        assert int(dut.lock.value) == 0 and int(dut.en.value) == 0
    status = await bench.status()
    assert status["state"] == FAIL and status["cal_fail"] == 1


@case
async def case_array_used_up(dut):
    geometry = Geometry.corner("typical")
    loop = Loop(geometry)
    bench = await start(dut, loop)
    await configure(bench, ENABLE, span_counts(geometry))
    await cold_lock(bench)
    await bench.run(256)

    # Drift the ring up so the loop walks the array down to its end
    loop.drift_hz_per_s = 50e6 / 1e-6
    empty_at = None
    dropped_at = None
    for cycle in range(0, 6000, 2):
        await bench.run(2)
        if empty_at is None and loop.position < 2.5:
            empty_at = cycle
        if int(dut.lock.value) == 0:
            dropped_at = cycle
            break
    assert dropped_at is not None, f"lock held with the array at {loop.position:.2f}"
    assert empty_at is not None, f"lock dropped at position {loop.position:.2f}, before a[3] fell"
    assert dropped_at - empty_at <= 6, f"lock dropped {dropped_at - empty_at} cycles after a[3] fell"
    loop.drift_hz_per_s = 0.0
    status = await bench.status()
    assert status["lost"] == 1 and status["state"] == LOCKED, f"status {status}"


@case
async def case_reference_stopped(dut):
    geometry = Geometry.corner("typical")
    bench = await start(dut, Loop(geometry))
    await configure(bench, ENABLE, span_counts(geometry))
    await cold_lock(bench)
    await bench.run(64)

    bench.stop_reference()
    edges = bench.div_edges
    late = 0
    for _ in range(64):
        await bench.run(1)
        if int(dut.lock.value) == 1 and bench.div_edges - edges > 12:
            late += 1
    assert late == 0, f"lock still set in {late} of 64 cycles with the reference stopped"
    assert bench.div_edges - edges > 32, "div_clk stopped with the reference"

    bench.start_reference()
    for _ in range(32):
        await bench.run(4)
        assert int(dut.lock.value) == 0, "lock returned without new lock windows"
    status = await bench.status()
    assert status["lost"] == 1, f"status {status}"

    async def relocked():
        return int(dut.lock.value) == 1
    cycles = await wait_for(bench, relocked, COLD_LOCK_CYCLES)
    assert cycles is not None, "no lock again after the reference returned"


@case
async def case_free_running(dut):
    geometry = Geometry.corner("typical")
    loop = Loop(geometry, free_running_hz=1.01 * TARGET_HZ)
    bench = await start(dut, loop)
    await configure(bench, ENABLE, span_counts(geometry))
    acquired = 0
    for _ in range(6400 // 4):
        await bench.run(4)
        if int(dut.lock.value) == 1 or int(dut.state.value) in (TRIM, LOCKED):
            acquired += 1
    assert acquired == 0, f"a ring 1 % off read as locked in {acquired} samples"
    assert int(dut.state.value) == FAIL, f"state {STATE_NAMES[int(dut.state.value)]} after the acquire time-out"


@case
async def case_spread_on_off(dut):
    geometry = Geometry.corner("typical")
    loop = Loop(geometry)
    bench = await start(dut, loop)
    await configure(bench, ENABLE, span_counts(geometry))
    await cold_lock(bench)
    await bench.run(64)

    moduli = []
    running = []

    def collect(modulus):
        moduli.append(modulus)
        running.append(int(dut.running.value))

    bench.div_hook = collect
    await bench.run(256)
    assert await bench.write(CTRL, ENABLE | SPREAD) == 0
    await bench.run(3000)
    status = await bench.status()
    assert status["spreading"] == 1, "STATUS does not show the spread running"
    assert await bench.write(CTRL, ENABLE) == 0
    lock_dropped = 0
    for _ in range(9000 // 16):
        await bench.run(16)
        if int(dut.lock.value) == 0:
            lock_dropped += 1
        if not int(dut.running.value) and running and running[-1] == 0 and sum(running) > 0:
            break
    await bench.run(512)
    bench.div_hook = None
    status = await bench.status()
    assert status["spreading"] == 0, "STATUS shows spread after it stopped"
    assert lock_dropped == 0, f"lock dropped in {lock_dropped} samples during spread"

    # The spread must run exactly one whole period and hold 16 outside it
    first = running.index(1)
    last = len(running) - 1 - running[::-1].index(1)
    assert last - first + 1 == TRIANGLE_PERIOD, f"spread ran {last - first + 1} cycles"
    assert all(running[first:last + 1]), "spread paused inside its period"
    outside = [m for m in moduli[:first] + moduli[last + 2:] if m != RATIO]
    assert not outside, f"{len(outside)} moduli off 16 with spread off"

    # Compare block means of the modulus with the ideal triangle
    ideal = [RATIO] * first + [15 + f / FRAC_ONE for f in ideal_triangle(TRIANGLE_PERIOD + 1)]
    ideal += [RATIO] * (len(moduli) - len(ideal))
    block = 256
    worst = 0.0
    for start_index in range(0, len(moduli) - block, block):
        actual = sum(moduli[start_index:start_index + block]) / block
        expected = sum(ideal[start_index:start_index + block]) / block
        worst = max(worst, abs(actual - expected))
    assert worst <= 3 / block, f"block mean of the modulus {worst:.4f} off the triangle"
    depth = 1 - min(ideal) / RATIO
    assert abs(depth - 0.005) < 0.0002, f"triangle depth {100 * depth:.3f} %"
    return {"spread_error": worst}


@case
async def case_auto_restart(dut):
    geometry = Geometry.corner("typical")
    loop = Loop(geometry)
    bench = await start(dut, loop)
    await configure(bench, ENABLE | AUTO_RESTART, span_counts(geometry))
    await cold_lock(bench)
    first_band = int(dut.band.value)
    await bench.run(256)

    # Step the ring by more than the array can hold
    geometry.offset_hz += 250e6
    cycles, seen = await relock(bench)
    assert cycles is not None, f"no relock, states seen {sorted(seen)}"
    assert {PRESET, SEARCH, ACQUIRE, TRIM} <= seen, f"states seen {sorted(seen)}"
    status = await bench.status()
    assert status["lost"] == 1, "loss not flagged"
    assert status["band"] < first_band, f"band {status['band']} after the step, {first_band} before"
    await check_lock_holds(bench, 512)


@case
async def case_registers(dut):
    bench = await start(dut, Loop(Geometry.corner("typical")))
    resets = {CTRL: 0x00E40800, FRAC_MIN_ADDRESS: FRAC_MIN, FRAC_STEP_ADDRESS: FRAC_STEP, SPAN_COUNTS: 18}
    for address, value in resets.items():
        got = await bench.read(address)
        assert got == value, f"0x{address:02x} resets to 0x{got:x}, expected 0x{value:x}"
    for band in range(16):
        got = await bench.read(TRIM_TABLE + 4 * band)
        assert got == 0xE4, f"TRIM_TABLE[{band}] resets to 0x{got:x}"
    writes = {CTRL: 0x00A50F1E, FRAC_MIN_ADDRESS: 0x00ABCDEF, FRAC_STEP_ADDRESS: 0x00000155,
              SPAN_COUNTS: 0x17, TRIM_TABLE + 4 * 5: 0x3C}
    for address, value in writes.items():
        assert await bench.write(address, value) == 0
        got = await bench.read(address)
        assert got == value & 0x00FF0F1F if address == CTRL else got == value, (
            f"0x{address:02x} reads 0x{got:x} after 0x{value:x}")
    assert await bench.write(STATUS, 0xFFFFFFFF) == 1, "STATUS write not refused"
    assert await bench.write(0x20, 1) == 1, "unknown address not refused"
    status = await bench.status()
    assert status["state"] == PRESET and status["lock"] == 0, f"status {status}"


@case
async def case_overrides(dut):
    geometry = Geometry.corner("typical")
    bench = await start(dut, Loop(geometry))
    band = nearest_band(geometry)
    control = ENABLE | BAND_OVERRIDE | TRIM_OVERRIDE | (band << 8) | (3 << 16) | (12 << 20)
    await configure(bench, control, span_counts(geometry))
    seen = set()

    async def locked():
        seen.add(int(dut.state.value))
        return int(dut.lock.value) == 1 and int(dut.state.value) == LOCKED
    cycles = await wait_for(bench, locked, COLD_LOCK_CYCLES, step=4)
    assert cycles is not None, f"no lock with the band set by CTRL, states seen {sorted(seen)}"
    assert SEARCH not in seen, "the band search ran despite the band override"
    status = await bench.status()
    assert status["band"] == band, f"band {status['band']}, CTRL asked for {band}"
    assert (status["cp1"], status["cp2"]) == (3, 12), f"trims {status['cp1']}, {status['cp2']}, CTRL asked for 3, 12"


# Loop opened while the reference drifts (R4-1)

DEAD_PUMPS_LIMIT = 1024
DEAD_PUMPS_HOLD = 2048


async def dead_pumps(dut, reference_ps):
    geometry = Geometry.corner("typical")
    loop = Loop(geometry)
    bench = await start(dut, loop)
    await configure(bench, ENABLE, span_counts(geometry))
    await cold_lock(bench)
    await bench.run(256)

    # Kill both pumps, so the ring holds its frequency, and move the reference
    loop.free_running_hz = loop.frequency()
    bench.reference_ps = reference_ps
    dropped = None
    for cycle in range(4, DEAD_PUMPS_LIMIT + 4, 4):
        await bench.run(4)
        if int(dut.lock.value) == 0:
            dropped = cycle
            break
    assert dropped is not None, (
        f"lock held for {DEAD_PUMPS_LIMIT} cycles with the pumps dead and a {reference_ps} ps reference")
    for _ in range(DEAD_PUMPS_HOLD // 16):
        await bench.run(16)
        assert int(dut.lock.value) == 0, "lock returned with the pumps dead"
    status = await bench.status()
    assert status["lost"] == 1 and status["state"] == LOCKED, f"status {status}"
    log(f"lock cleared {dropped} cycles after the pumps died with a {reference_ps} ps reference")
    return {"drop_cycles": dropped}


@case
async def case_dead_pumps_reference_slow(dut):
    return await dead_pumps(dut, 4012)


@case
async def case_dead_pumps_reference_fast(dut):
    return await dead_pumps(dut, 3988)


@case
async def case_dead_pumps_reference_far(dut):
    return await dead_pumps(dut, 4048)


# Spread stopped outside LOCKED (R4-2)

# The halt reaches the MASH through a register, a two-stage synchroniser and the MASH's
# own output register, so a few divider cycles after LOCKED may still spread.
SPREAD_STOP_CYCLES = 6


async def spread_through_recalibration(dut, auto_restart):
    geometry = Geometry.corner("typical")
    loop = Loop(geometry)
    bench = await start(dut, loop)
    control = ENABLE | SPREAD | (AUTO_RESTART if auto_restart else 0)
    await configure(bench, control, span_counts(geometry))
    await cold_lock(bench)

    # Record the modulus and the state of every divider cycle
    samples = []
    bench.div_hook = lambda modulus: samples.append((modulus, int(dut.state.value)))
    await bench.run(3000)
    assert any(modulus != RATIO for modulus, _ in samples[-256:]), "spread not running in LOCKED"

    # Leave LOCKED while the triangle is near its bottom
    if auto_restart:
        geometry.offset_hz += 250e6
    else:
        assert await bench.write(CTRL, control & ~ENABLE) == 0
        await bench.run(2)
        assert await bench.write(CTRL, control) == 0
    left = len(samples)
    cycles, seen = await relock(bench)
    assert cycles is not None, f"no lock again, states seen {sorted(seen)}"
    await bench.run(1024)
    bench.div_hook = None

    # Every divider cycle of the new calibration holds 16
    away = next((k for k in range(left - 8, len(samples)) if samples[k][1] != LOCKED), None)
    assert away is not None, "no divider cycle outside LOCKED"
    back = next((k for k in range(away, len(samples)) if samples[k][1] == LOCKED), None)
    assert back is not None, "no divider cycle in the new LOCKED"
    states = {state for _, state in samples[away:back]}
    assert {PRESET, SEARCH, ACQUIRE, TRIM} <= states, f"states seen {sorted(states)}"
    late = [k - away for k in range(away, back) if samples[k][0] != RATIO]
    stop_cycles = max(late, default=-1) + 1
    assert stop_cycles <= SPREAD_STOP_CYCLES, (
        f"{len(late)} divider cycles off 16 outside LOCKED, the last {stop_cycles - 1} cycles after it left")

    # Spread resumes in the new LOCKED
    status = await bench.status()
    assert status["spreading"] == 1, "spread did not resume after the new lock"
    assert any(modulus != RATIO for modulus, _ in samples[back:]), "no modulus off 16 after the new lock"
    log(f"spread stopped {stop_cycles} divider cycles after LOCKED, {back - away} cycles of calibration at 16")
    return {"stop_cycles": stop_cycles, "calibration_cycles": back - away}


@case
async def case_spread_through_reenable(dut):
    return await spread_through_recalibration(dut, auto_restart=False)


@case
async def case_spread_through_auto_restart(dut):
    return await spread_through_recalibration(dut, auto_restart=True)


# Short thermometer pulses (R4-3)

A1 = 1 << 0
A3 = 1 << 2
A30 = 1 << 29
A32 = 1 << 31

# Two synchroniser stages, four samples in a row and the registered event
ARRAY_EVENT_CYCLES = 7


async def pulse_thermometer(bench, cycles, low=0, high=0):
    """Force a bits low or high over exactly `cycles` rising edges of ref_clk."""
    bench.forced_low, bench.forced_high = low, high
    bench.write_thermometer()
    await bench.run(cycles)
    bench.forced_low = bench.forced_high = 0
    bench.write_thermometer()


async def locked_bench(dut):
    geometry = Geometry.corner("typical")
    bench = await start(dut, Loop(geometry))
    await configure(bench, ENABLE, span_counts(geometry))
    await cold_lock(bench)
    await bench.run(256)
    return bench


async def acquiring_bench(dut):
    geometry = Geometry.corner("typical")
    bench = await start(dut, Loop(geometry))
    await configure(bench, ENABLE, span_counts(geometry))

    async def acquiring():
        return int(dut.state.value) == ACQUIRE
    cycles = await wait_for(bench, acquiring, 3000, step=1)
    assert cycles is not None, f"no ACQUIRE, state {STATE_NAMES[int(dut.state.value)]}"
    await bench.run(32)
    return bench


async def cycles_until(bench, condition, limit):
    for cycle in range(1, limit + 1):
        await bench.run(1)
        if condition():
            return cycle
    return None


@case
async def case_array_glitch_locked(dut):
    bench = await locked_bench(dut)
    for name, low, high, cycles in (("a[3] low", A3, 0, 1), ("a[30] high", 0, A30, 1),
                                    ("a[3] low", A3, 0, 3), ("a[30] high", 0, A30, 3)):
        log(f"{name} for {cycles} reference cycles in LOCKED")
        await pulse_thermometer(bench, cycles, low, high)
        await check_lock_holds(bench, 256)
    status = await bench.status()
    assert status["lost"] == 0 and status["state"] == LOCKED, f"status {status}"


@case
async def case_array_held_locked(dut):
    bench = await locked_bench(dut)
    figures = {}
    for name, low, high in (("a3", A3, 0), ("a30", 0, A30)):
        assert int(bench.dut.lock.value) == 1, f"no lock before the {name} pulse"
        await pulse_thermometer(bench, 4, low, high)
        dropped = await cycles_until(bench, lambda: int(bench.dut.lock.value) == 0, ARRAY_EVENT_CYCLES - 4)
        assert dropped is not None, f"lock held after {name} was at its end for 4 reference cycles"
        figures[f"{name}_drop_cycles"] = dropped + 4
        status = await bench.status()
        assert status["lost"] == 1 and status["state"] == LOCKED, f"status {status}"

        async def relocked():
            return int(bench.dut.lock.value) == 1
        assert await wait_for(bench, relocked, 4096) is not None, f"no lock again after the {name} pulse"
    return figures


@case
async def case_acquire_glitch(dut):
    bench = await acquiring_bench(dut)
    for name, low, high, cycles in (("a[1] low", A1, 0, 1), ("a[32] high", 0, A32, 1),
                                    ("a[1] low", A1, 0, 3)):
        log(f"{name} for {cycles} reference cycles in ACQUIRE")
        await pulse_thermometer(bench, cycles, low, high)
        await bench.run(16)
        state = int(bench.dut.state.value)
        assert state in (ACQUIRE, TRIM, LOCKED), f"state {STATE_NAMES[state]} after {name} for {cycles} cycles"
    await cold_lock(bench)
    status = await bench.status()
    assert status["cal_fail"] == 0, f"status {status}"


@case
async def case_acquire_array_held(dut):
    bench = await acquiring_bench(dut)
    await pulse_thermometer(bench, 4, low=A1)
    failed = await cycles_until(bench, lambda: int(bench.dut.cal_fail.value) == 1, ARRAY_EVENT_CYCLES - 4)
    assert failed is not None, "no cal_fail after a[1] was low for 4 reference cycles in ACQUIRE"
    status = await bench.status()
    assert status["state"] == FAIL and status["cal_fail"] == 1, f"status {status}"
    return {"fail_cycles": failed + 4}
