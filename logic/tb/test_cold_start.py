"""sdpll logic against the fitted loop model"""

import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge

from model_plant import FittedLoop, UnmeasuredBand, load_bands
from sdpll import model
from sdpll.trim_table import TRIM_TABLE as TRIM_CODES
from test_sdpll_logic import (ACQUIRE, CTRL, ENABLE, FAIL, LOCKED, PRESET, SEARCH, STATE_NAMES,
                              TRIM_TABLE, case, check_lock_holds, log, start)

# Bound both stages by reference cycles from the rising edge of enable. The lock bound
# covers PRESET, a full search and the whole ACQUIRE time-out, so a miss ends in FAIL.
SEARCH_CYCLES = 3000
LOCK_CYCLES = 8000
HOLD_CYCLES = 1024


def plant_from_environment():
    stage = os.environ.get("SDPLL_COLD_START_STAGE")
    if stage == "search":
        band_mid, vdd = load_bands(os.environ["SDPLL_COLD_START_BANDS"])
        return stage, FittedLoop(band_mid=band_mid, vdd=vdd)
    if stage == "lock":
        return stage, FittedLoop(model.load_fit(os.environ["SDPLL_COLD_START_FIT"]))
    raise RuntimeError(f"SDPLL_COLD_START_STAGE is {stage!r}, not search or lock")


def watch_rises(signal, times):
    async def watch():
        while True:
            await RisingEdge(signal)
            times.append(get_sim_time("ps"))
    return cocotb.start_soon(watch())


@case
async def case_cold_start(dut):
    stage = os.environ.get("SDPLL_COLD_START_STAGE")
    try:
        return await cold_start(dut)
    except UnmeasuredBand as missing:
        if stage != "search":
            raise
        log(f"the search needs the mid-code frequency of band {missing.band}")
        return {"stage": stage, "needs_band": missing.band}


async def cold_start(dut):
    stage, plant = plant_from_environment()
    bench = await start(dut, plant)
    bench.write_thermometer = lambda: write_code(bench)
    for band, (cp1, cp2) in TRIM_CODES.items():
        assert await bench.write(TRIM_TABLE + 4 * band, cp1 | (cp2 << 4)) == 0, "TRIM_TABLE write refused"

    # Time everything from the rising edge of enable
    enable_rises, lock_rises = [], []
    watch_rises(dut.enable, enable_rises)
    watch_rises(dut.lock, lock_rises)
    assert await bench.write(CTRL, ENABLE) == 0, "CTRL write refused"
    assert len(enable_rises) == 1, f"enable rose {len(enable_rises)} times on the CTRL write"
    enabled_at = enable_rises[0]

    def since_enable():
        return (get_sim_time("ps") - enabled_at) * 1e-6

    def where():
        return (f"state {STATE_NAMES[int(dut.state.value)]}, band {int(dut.band.value)}, "
                f"position {plant.position}, after {since_enable():.2f} us")

    # Run the search; the search stage ends before the plant sees the array released
    cycles = 0
    while cycles < SEARCH_CYCLES and int(dut.state.value) in (PRESET, SEARCH):
        await bench.run(1)
        cycles += 1
    state = int(dut.state.value)
    assert state != FAIL, f"the band search failed: {where()}"
    assert state == ACQUIRE, f"no search result within {SEARCH_CYCLES} reference cycles: {where()}"
    band = int(dut.band.value)
    search_us = since_enable()
    log(f"search chose band {band} after {search_us:.2f} us")
    if stage == "search":
        return {"stage": stage, "band": band, "search_us": search_us}

    # Run to the lock output and LOCKED, then hold
    while not (int(dut.state.value) == LOCKED and int(dut.lock.value) == 1):
        assert int(dut.state.value) != FAIL, f"calibration failed: {where()}"
        assert cycles < LOCK_CYCLES, f"no lock within {LOCK_CYCLES} reference cycles: {where()}"
        await bench.run(1)
        cycles += 1
    assert lock_rises, "LOCKED without a rising edge of lock"
    locked_state_us = since_enable()
    lock_us = (lock_rises[-1] - enabled_at) * 1e-6
    log(f"lock output after {lock_us:.3f} us, LOCKED after {locked_state_us:.3f} us, "
        f"position {plant.position}, {plant.pairs} PFD pairs, {len(plant.clamps)} clamps")
    rises = len(lock_rises)
    await check_lock_holds(bench, HOLD_CYCLES)
    assert len(lock_rises) == rises, "lock fell and rose again while it was held"
    return {"stage": stage, "band": band, "search_us": search_us, "lock_us": lock_us,
            "locked_state_us": locked_state_us, "position": plant.position,
            "clamps": len(plant.clamps)}


def write_code(bench):
    code = bench.loop.thermometer_code()
    if code != bench.thermometer:
        bench.dut.a.value = code
        bench.thermometer = code
