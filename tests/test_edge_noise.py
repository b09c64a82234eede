"""Timing noise of refbuf and the PFD: kick analysis and combination"""

from pathlib import Path

import numpy as np
import pytest

from sdpll import edge_noise as en
from sdpll import jitter, measure, phase_noise

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
LAG = 13.8e-12


def test_cubic_crossings_of_a_curved_edge_on_uneven_points():
    rng = np.random.default_rng(2)
    steps = rng.uniform(0.3e-12, 1.1e-12, size=400)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    centre, width = 100e-12, 4e-12
    scaled = (time - centre) / width
    rising = VDD / 2 * (1 + np.tanh(scaled + 0.3 * scaled ** 2 / (1 + scaled ** 2)))
    exact = centre
    cubic = en.cubic_crossings(time, rising, VDD / 2, "rise")
    linear = measure.crossings(time, rising, VDD / 2, "rise")
    assert cubic == pytest.approx([exact], abs=2e-15)
    assert abs(linear[0] - exact) > 5 * abs(cubic[0] - exact)
    falling = VDD - rising
    assert en.cubic_crossings(time, falling, VDD / 2, "fall") == pytest.approx([exact], abs=2e-15)
    assert en.cubic_crossings(time, falling, VDD / 2, "rise").size == 0


def test_edge_shifts_against_a_drifting_baseline():
    count = 30
    drift = 2e-15 * np.arange(count)
    quiet = np.zeros(count, dtype=bool)
    quiet[[0, 9, 18, 29]] = True
    kicked = ~quiet
    kicked[5] = False
    truth = np.linspace(-400e-15, 700e-15, kicked.sum())
    delays = 38e-12 + drift
    delays[kicked] += truth
    delays[5] += 50e-15
    shifts, scatter = en.edge_shifts(delays, kicked, quiet)
    assert shifts == pytest.approx(truth, abs=1e-20)
    assert scatter == pytest.approx(0.0, abs=1e-20)


def test_edge_shifts_refuses_garbled_flags_and_delays():
    delays = np.full(10, 30e-12)
    quiet = np.zeros(10, dtype=bool)
    quiet[[0, 5, 9]] = True
    with pytest.raises(ValueError, match="both kicked and quiet"):
        en.edge_shifts(delays, np.ones(10, dtype=bool), quiet)
    with pytest.raises(ValueError, match="bracket"):
        en.edge_shifts(delays, ~quiet, np.eye(10, dtype=bool)[0])
    with pytest.raises(ValueError):
        en.edge_shifts(np.where(np.arange(10) == 3, np.nan, delays), ~quiet, quiet)
    with pytest.raises(ValueError):
        en.edge_shifts(delays[:-1], ~quiet, quiet)


SCHEDULE = {
    "reference": [(node, tau) for node in ("ref", "xpfd.latch_ref_b", "up") for tau in (-10e-12, 14e-12, 38e-12)],
    "feedback": [(node, tau) for node in ("xpfd.latch_fb_b", "dnb") for tau in (-10e-12, 9e-12, 27e-12)],
}
TIMING = {"reference": {"output": 39e-12, "check": 29e-12}, "feedback": {"output": 28e-12, "check": 14e-12}}


def test_kick_plan_pairs_equal_kick_times_and_leaves_quiet_edges():
    plan, count = en.kick_plan(SCHEDULE, TIMING)
    by_edge = {}
    for kick in plan:
        by_edge.setdefault(kick.edge, []).append(kick)
    assert all(len({kick.path for kick in kicks}) == len(kicks) for kicks in by_edge.values())

    # Every edge carries the j-th tau of both paths
    taus = {name: sorted({tau for _, tau in kicks}) for name, kicks in SCHEDULE.items()}
    for kicks in by_edge.values():
        assert len(kicks) == 2
        indices = {taus[kick.path].index(kick.tau) for kick in kicks}
        assert len(indices) == 1

    # Count the kinds, and check the half kick and the quiet edges
    kinds = [kick.kind for kick in plan]
    assert kinds.count("sample") == 9 + 6
    assert kinds.count("half") == 2
    empties = {(kick.path, kick.tau) for kick in plan if kick.kind == "empty"}
    assert empties == {(name, tau) for name in taus for tau in taus[name]}
    half = next(kick for kick in plan if kick.kind == "half" and kick.path == "reference")
    assert (half.node, half.tau) == ("xpfd.latch_ref_b", 14e-12)
    whole = next(kick for kick in plan if kick.kind == "sample" and (kick.node, kick.tau) == (half.node, half.tau))
    assert half.charge == pytest.approx(0.5 * whole.charge)
    quiet = sorted(set(range(en.WARM_EDGES, count)) - set(by_edge))
    assert quiet[0] == en.WARM_EDGES and quiet[-1] == count - 1 and len(quiet) >= 3
    assert min(by_edge) > en.WARM_EDGES

    # Alternate the sign along each node and between neighbouring nodes
    signs = {}
    for kick in plan:
        if kick.kind == "sample":
            signs.setdefault(kick.node, []).append(np.sign(kick.charge))
    assert signs["ref"] == [1, -1, 1] and signs["xpfd.latch_ref_b"] == [-1, 1, -1]


def test_kick_plan_refuses_a_schedule_without_the_check_node():
    schedule = dict(SCHEDULE, feedback=[("dnb", tau) for tau in (-10e-12, 9e-12)])
    with pytest.raises(ValueError, match="check node"):
        en.kick_plan(schedule, TIMING)


def synthetic_wave(delays, lag):
    """up rising and dnb falling on straight ramps that cross mid-swing at the given delays."""
    middles = en.source_middle(en.edge_times(len(delays["reference"])))
    time, up, dnb = [0.0], [0.0], [VDD]
    for middle, up_at, dnb_at in zip(middles, delays["reference"], delays["feedback"]):
        up_cross, dnb_cross = middle + up_at, middle + lag + dnb_at
        for at in sorted([middle - 100e-12, up_cross - 3e-12, up_cross - 1e-12, up_cross + 1e-12, up_cross + 3e-12,
                          dnb_cross - 3e-12, dnb_cross - 1e-12, dnb_cross + 1e-12, dnb_cross + 3e-12,
                          middle + 300e-12]):
            time.append(at)
            up.append(float(np.clip(VDD / 2 + (at - up_cross) * VDD / 6e-12, 0.0, VDD)) if at < middle + 200e-12 else 0.0)
            dnb.append(float(np.clip(VDD / 2 - (at - dnb_cross) * VDD / 6e-12, 0.0, VDD)) if at < middle + 200e-12 else VDD)
    return {"time": np.array(time), "up": np.array(up), "dnb": np.array(dnb)}


def test_read_kicks_recovers_planted_sensitivities_past_the_kick_artifacts():
    plan, count = en.kick_plan(SCHEDULE, TIMING)
    truth = {("reference", node): 1e4 * (index + 1) * np.array([0.2, 1.0, -0.6])
             for index, node in enumerate(("ref", "xpfd.latch_ref_b", "up"))}
    truth.update({("feedback", node): 1e4 * (index + 2) * np.array([0.5, -1.0, 0.3])
                  for index, node in enumerate(("xpfd.latch_fb_b", "dnb"))})
    artifact = {"reference": [17e-15, 49e-15, -6e-15], "feedback": [-2e-15, 6e-15, -13e-15]}
    taus = {name: sorted({tau for _, tau in kicks}) for name, kicks in SCHEDULE.items()}
    delays = {name: 30e-12 + 1.5e-15 * np.arange(count) for name in taus}
    for kick in plan:
        index = taus[kick.path].index(kick.tau)
        sensitivity = truth.get((kick.path, kick.node), np.zeros(3))[index]
        delays[kick.path][kick.edge] += sensitivity * kick.charge + artifact[kick.path][index]
    found = en.read_kicks(synthetic_wave(delays, LAG), plan, count, LAG, VDD)
    for (name, node), values in truth.items():
        samples = found[name]["samples"][node]
        assert samples[:, 0] == pytest.approx(taus[name], abs=1e-18)
        assert samples[:, 1] == pytest.approx(values, rel=1e-4)
        assert found[name]["linearity"] == pytest.approx(1.0, abs=1e-4)
        assert found[name]["scatter"] == pytest.approx(0.0, abs=1e-18)


def test_profile_follows_the_kicks_and_is_zero_outside():
    samples = np.array([[0.0, 0.0], [5e-12, 3e4], [10e-12, 1e4]])
    grid = np.linspace(-2e-12, 12e-12, 15)
    values = en.profile(samples, grid)
    assert values[grid < 0] == pytest.approx(0.0) and values[grid > 10e-12] == pytest.approx(0.0)
    assert values[np.isclose(grid, 5e-12, rtol=0, atol=1e-16)] == pytest.approx([3e4])
    assert np.all(values <= 3e4 + 1e-9) and np.all(values >= -1e-9)


def test_combine_takes_the_difference_of_drain_and_source():
    grid = np.linspace(0.0, 20e-12, 41)
    bump = 2e4 * np.sin(np.pi * grid / grid[-1])
    devices = [jitter.Device("between", "a", "g", "b", "0", "nmos_rvt", ""),
               jitter.Device("to_rail", "a", "g", "vdd", "vdd", "pmos_rvt", ""),
               jitter.Device("from_ground", "0", "g", "a", "0", "nmos_rvt", "")]
    white = np.array([np.full(grid.size, 4e-24), np.full(grid.size, 1e-24), np.full(grid.size, 2e-24)])
    flicker = np.zeros((3, grid.size, 2))
    flicker[1] = np.array([9e-24, 1e-24])
    shares, white_sum, flicker_sum, variance = en.combine(devices, grid, {"a": bump, "b": bump}, white, flicker)
    rail = np.trapezoid(bump ** 2 * 1e-24 / 2, grid)
    ground = np.trapezoid(bump ** 2 * 2e-24 / 2, grid)
    assert shares[0].white == pytest.approx(0.0, abs=1e-40)
    assert shares[1].white == pytest.approx(2 * rail / en.F_REF)
    assert variance == pytest.approx(rail + ground)
    assert white_sum == pytest.approx(2 * (rail + ground) / en.F_REF)
    slow = np.trapezoid(bump, grid) ** 2 * np.array([9e-24, 1e-24])
    assert flicker_sum == pytest.approx(slow)
    assert shares[1].density == pytest.approx(shares[1].white + slow)
    assert variance == pytest.approx(sum(phase_noise.edge_white_variance(grid, w, white[i])
                                         for i, w in enumerate([0 * bump, bump, -bump])))
    with pytest.raises(ValueError):
        en.combine([], grid, {}, white, flicker)


def test_path_devices_name_terminals_as_in_the_deck():
    netlist = (ROOT / "circuits" / "refbuf.sp").read_text() + (ROOT / "circuits" / "pfd.sp").read_text()
    devices = {d.name: d for d in en.path_devices(netlist, {"xrefbuf.mid", "up"})}
    assert set(devices) == {"xrefbuf.np1", "xrefbuf.nn1", "xpfd.nup_pmos", "xpfd.nup_nmos"}
    assert (devices["xrefbuf.np1"].drain, devices["xrefbuf.np1"].gate, devices["xrefbuf.np1"].source) == \
        ("xrefbuf.mid", "ref_in", "vdd")
    assert (devices["xrefbuf.nn1"].source, devices["xrefbuf.nn1"].bulk) == ("0", "0")
    assert (devices["xpfd.nup_pmos"].drain, devices["xpfd.nup_pmos"].gate) == ("up", "xpfd.latch_ref_b")
    assert devices["xpfd.nup_pmos"].params == "l=20n nfin=3"
