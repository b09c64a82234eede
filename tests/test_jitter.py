"""Jitter estimate decks and readers: known answers"""

import numpy as np
import pytest

from sdpll import jitter, spice

PERIOD = 250e-12


def stage_isf(phase):
    return 2e12 + 3e12 * np.cos(2 * np.pi * phase)


RAIL_ISF = 5e12


def synthetic_kicks(step=0.5e-12, ramp_cycles=0.4, kicks=None, period=PERIOD):
    """Node waveforms of a ring whose every kick shifts it by a known impulse sensitivity."""
    PERIOD = period
    if kicks is None:
        kicks = jitter.kick_schedule(jitter.LEVELS_AT + jitter.KICKS_FROM, PERIOD)
    delays = {node: 0.6 * index for index, node in enumerate(jitter.STAGE_NODES)}
    shift, steps = 0.0, []
    for when, node, charge in kicks:
        middle = when + jitter.KICK_WIDTH / 2
        own = delays.get(node, 0.0)
        phase = ((middle - shift) / PERIOD - own) % 1.0
        h = RAIL_ISF if node == jitter.RAIL_NODE else stage_isf(phase)
        shift += -h * charge * PERIOD / (2 * np.pi)
        steps.append((when + jitter.KICK_WIDTH, shift))
    time = np.arange(0.0, kicks[-1][0] + 5 * PERIOD, step)
    moved = np.zeros(time.size)
    before = 0.0
    for at, total in steps:
        # Move the phase over part of a cycle, as a ring does, so that no crossing doubles
        ramp = np.clip((time - at) / (ramp_cycles * PERIOD), 0.0, 1.0)
        moved += (total - before) * ramp
        before = total
    wave = {"time": time}
    for node, delay in delays.items():
        wave[f"v({node})"] = 0.19 + 0.19 * np.sin(2 * np.pi * ((time - moved) / PERIOD - delay))
    wave[f"v({jitter.RAIL_NODE})"] = np.full(time.size, 0.367)
    return wave, kicks


def test_read_sensitivity_recovers_a_known_isf():
    wave, kicks = synthetic_kicks()
    sens = jitter.read_sensitivity([(wave, kicks)])
    assert sens.period == pytest.approx(PERIOD, rel=1e-5)
    assert sens.stage_samples == pytest.approx(stage_isf(sens.stage_phases), rel=0.02, abs=0.02e12)
    assert sens.rail_samples == pytest.approx(np.full(sens.rail_samples.size, RAIL_ISF), rel=0.01)

    # Each node's profile is the pooled one moved to its own rising edge
    profile = sens.nodes["xring.n3"]
    assert profile == pytest.approx(stage_isf(sens.grid - 0.2), rel=0.05, abs=0.1e12)
    assert np.mean(sens.nodes["xring.n1"]) == pytest.approx(2e12, rel=0.02)


def test_read_sensitivity_sees_a_swapped_sign():
    wave, kicks = synthetic_kicks()
    flipped = [(when, node, -charge) for when, node, charge in kicks]
    sens = jitter.read_sensitivity([(wave, flipped)])
    assert np.mean(sens.rail_samples) == pytest.approx(-RAIL_ISF, rel=0.01)


def test_read_sensitivity_refuses_a_doubled_edge():
    # A phase step within a step of the waveform makes the sine cross its middle twice
    wave, kicks = synthetic_kicks(ramp_cycles=1e-4)
    with pytest.raises(ValueError, match="missed or doubled"):
        jitter.read_sensitivity([(wave, kicks)])


def test_read_sensitivity_refuses_a_dead_node():
    wave, kicks = synthetic_kicks(step=1e-12)
    wave["v(xring.n2)"] = np.full(wave["time"].size, 0.2)
    with pytest.raises(ValueError, match="swings only"):
        jitter.read_sensitivity([(wave, kicks)])


def test_kick_parts_keep_whole_rounds_of_both_signs():
    kicks = jitter.kick_schedule(1e-9, PERIOD)
    parts = jitter.kick_parts(kicks, 2)
    assert [len(part) for part in parts] == [len(kicks) // 2] * 2
    assert parts[0] == kicks[:len(kicks) // 2]
    assert parts[1][0][0] == pytest.approx(kicks[0][0] + (kicks[len(kicks) // 2][0] - kicks[0][0]) % PERIOD)
    for part in parts:
        charges = [charge for _, node, charge in part if node == jitter.RAIL_NODE]
        assert sum(charge > 0 for charge in charges) == sum(charge < 0 for charge in charges)
    with pytest.raises(ValueError, match="whole rounds"):
        jitter.kick_parts(kicks, 7)


def test_read_sensitivity_pools_two_decks():
    kicks = jitter.kick_schedule(jitter.LEVELS_AT + jitter.KICKS_FROM, PERIOD)
    parts = jitter.kick_parts(kicks, 2)
    pairs = [(synthetic_kicks(kicks=part)[0], part) for part in parts]
    sens = jitter.read_sensitivity(pairs)
    assert sens.stage_samples.size == sum(1 for k in kicks if k[1] != jitter.RAIL_NODE)
    assert sens.rail_samples == pytest.approx(np.full(sens.rail_samples.size, RAIL_ISF), rel=0.01)
    assert sens.nodes["xring.n3"] == pytest.approx(stage_isf(sens.grid - 0.2), rel=0.05, abs=0.1e12)


def test_read_sensitivity_refuses_decks_of_other_periods_or_none():
    kicks = jitter.kick_schedule(jitter.LEVELS_AT + jitter.KICKS_FROM, PERIOD)
    parts = jitter.kick_parts(kicks, 2)
    pairs = [(synthetic_kicks(kicks=parts[0])[0], parts[0]),
             (synthetic_kicks(kicks=parts[1], period=PERIOD * 1.01)[0], parts[1])]
    with pytest.raises(ValueError, match="disagree"):
        jitter.read_sensitivity(pairs)
    with pytest.raises(ValueError, match="no kick deck"):
        jitter.read_sensitivity([])


def test_kick_schedule_alternates_and_spreads():
    kicks = jitter.kick_schedule(0.0, PERIOD)
    rail = [k for k in kicks if k[1] == jitter.RAIL_NODE]
    assert len(rail) == jitter.KICKS_PER_NODE
    assert [np.sign(k[2]) for k in rail[:4]] == [1, -1, 1, -1]
    phases = np.sort([(k[0] / PERIOD) % 1.0 for k in rail])
    assert np.max(np.diff(phases)) < 2.5 / jitter.KICKS_PER_NODE


NETLIST = """* test
.subckt ring n1 n2 iband vdd vss
Nstage1p n2 n1 iband vdd pmos_slvt l=40n nfin=800 $ note
Nstage1n n2 n1 vss vss nmos_slvt l=40n nfin=800
Cst1 n1 vss {250f*cscale}
Cw_n1 n1 vss {0.15f*wire_scale}
Ccpl n1 rin {10f*cscale}
Nprop iband prop vdd vdd pmos_slvt l=40n nfin=36
.ends ring
"""


def test_subckt_devices_and_capacitance():
    devices = jitter.subckt_devices(NETLIST, "ring", r"stage")
    assert [(d.name, d.drain, d.gate, d.source, d.bulk) for d in devices] == [
        ("nstage1p", "n2", "n1", "iband", "vdd"), ("nstage1n", "n2", "n1", "vss", "vss")]
    assert devices[0].params == "l=40n nfin=800"
    assert jitter.explicit_capacitance(NETLIST, "ring", "n1", 1.1) == pytest.approx(275.15e-15)
    with pytest.raises(spice.SimulationError):
        jitter.subckt_devices(NETLIST, "ring", r"nothing")
    with pytest.raises(spice.SimulationError):
        jitter.explicit_capacitance(NETLIST.replace("{250f*cscale}", "{250f*other}"), "ring", "n1", 1.0)


def test_groups_of_the_rail_feeders():
    assert jitter.group_of("n.xbias.nref3p") == "bias"
    assert jitter.group_of("r.xbias.rref") == "bias"
    assert jitter.group_of("n.xring.nsource12") == "branches"
    assert jitter.group_of("n.xring.nprop") == "prop"
    assert jitter.group_of("r.xcp1.r1") == "prop"
    assert jitter.group_of("n.xcell.nbleedn1") == "cell"
    assert jitter.group_of("n.xring.nstage3n") == "stages"
    assert jitter.group_of("n.xring.nrestore1p") == "restoring"
    with pytest.raises(spice.SimulationError):
        jitter.group_of("n.xpfd.nup_pmos")


def test_split_density():
    flat = np.full((2, 3, jitter.SWEEP_FREQ.size), 1e-22)
    flat[0, 0] += 1e-16 / jitter.SWEEP_FREQ
    white, flicker = jitter.split_density(flat)
    assert white[0, 0] == pytest.approx(1e-22 + 1e-27)
    assert flicker[0, 0, 0] == pytest.approx(1e-22, rel=1e-4)
    assert np.all(flicker[1] == 0)


PORTS = {"ring": ["b1", "prop", "iband", "vdd", "vss"]}
LINES = ["Vdd vdd 0 0.7", "Xring b1 prop iband vdd 0 ring", "Rprop propsrc prop 4k"]
P_DEVICE = jitter.Device("nstage1p", "n2", "n1", "iband", "vdd", "pmos_slvt", "l=40n nfin=800")
N_DEVICE = jitter.Device("nstage1n", "n2", "n1", "vss", "vss", "nmos_slvt", "l=40n nfin=800")


def sensitivity(points=4):
    grid = np.arange(points) / points
    nodes = {"xring.n1": np.array([1.0, 2.0, 3.0, 4.0]), "xring.n2": np.array([5.0, -1.0, 0.5, 2.0]),
             "iband": np.array([3.0, 3.0, 3.5, 3.0])}
    voltages = {"xring.n1": np.array([0.1, 0.3, 0.2, 0.0]), "xring.n2": np.array([0.2, 0.0, 0.1, 0.3]),
                "iband": np.full(points, 0.37)}
    return jitter.Sensitivity(period=250e-12, grid=grid, nodes=nodes, voltages=voltages, rail_volts=0.37,
                              stage_phases=grid, stage_samples=grid, rail_phases=grid, rail_samples=grid,
                              residual=0.0, spread=0.0)


def test_ring_nets_follow_the_instance():
    nets = jitter.ring_nets(LINES, PORTS)
    assert nets == {"b1": "b1", "prop": "prop", "iband": "iband", "vdd": "vdd", "vss": "0"}
    assert [jitter.deck_node(node, nets) for node in ("vss", "iband", "n3")] == ["0", "iband", "xring.n3"]
    with pytest.raises(spice.SimulationError):
        jitter.ring_nets(["Xring b1 prop iband vdd ring"], PORTS)
    with pytest.raises(spice.SimulationError):
        jitter.ring_nets(LINES[:1], PORTS)


def test_device_sensitivity_takes_drain_minus_source():
    sens = sensitivity()
    nets = jitter.ring_nets(LINES, PORTS)
    assert jitter.device_sensitivity(sens, P_DEVICE, nets) == pytest.approx([2.0, -4.0, -3.0, -1.0])
    assert jitter.device_sensitivity(sens, N_DEVICE, nets) == pytest.approx([5.0, -1.0, 0.5, 2.0])
    lost = jitter.Device("nx", "n7", "n1", "vss", "vss", "nmos_slvt", "")
    with pytest.raises(ValueError):
        jitter.device_sensitivity(sens, lost, nets)


def test_device_voltages_hold_supplies_and_ring_nodes():
    voltages = jitter.device_voltages(sensitivity(), [P_DEVICE, N_DEVICE], jitter.ring_nets(LINES, PORTS), 0.7)
    assert voltages["vdd"] == pytest.approx(np.full(4, 0.7))
    assert voltages["vss"] == pytest.approx(np.zeros(4))
    assert voltages["n1"] == pytest.approx([0.1, 0.3, 0.2, 0.0])
    assert voltages["iband"] == pytest.approx(np.full(4, 0.37))


def test_held_values_read_the_middle_of_each_hold():
    hold = 1e-12
    time = np.array([0.0, 0.3, 1.0, 1.6, 2.0, 2.5, 3.0]) * hold
    values = np.array([5.0, 5.0, 5.0, -2.0, -2.0, 7.0, 7.0])
    assert jitter.held_values(time, values, hold, 0.0, 3 * hold) == pytest.approx([5.0, -2.0, 7.0])
    with pytest.raises(ValueError):
        jitter.held_values(time[::-1], values, hold, 0.0, 3 * hold)
    with pytest.raises(ValueError):
        jitter.held_values(time, np.where(values > 6, np.nan, values), hold, 0.0, 3 * hold)
    with pytest.raises(ValueError):
        jitter.held_values(time, values, hold, 0.0, 9 * hold)


def test_noise_sources_refuse_wrong_amplitudes():
    nets = {"a": "a", "vss": "0"}
    device = jitter.Device("na", "a", "g", "vss", "vss", "nmos_slvt", "")
    with pytest.raises(ValueError):
        jitter.noise_sources([device], nets, np.ones((2, 4)), 0.0, 1e-10)
    with pytest.raises(ValueError):
        jitter.noise_sources([device], nets, -np.ones((1, 4)), 0.0, 1e-10)


def test_noise_sources_in_ngspice(tmp_path):
    """Each source drives its unit sample times its amplitude at the cycle's phase, fresh every hold."""
    hold = jitter.HOLD
    nets = {"a": "a", "b": "b", "vss": "0"}
    devices = [jitter.Device("na", "a", "g", "vss", "vss", "nmos_slvt", ""),
               jitter.Device("nb", "vss", "g", "b", "vss", "nmos_slvt", "")]
    amplitudes = np.array([[1.0, 0.0, 2.0, 0.5], [3.0, 3.0, 3.0, 3.0]])
    start, period, on, tstop = 7.3 * hold, 40 * hold, 100 * hold, 2000 * hold
    lines = jitter.noise_sources(devices, nets, amplitudes, start, period, on) + ["Ra a 0 1", "Rb b 0 1"]
    names = ["v(a)", "v(b)", "v(noise_na)", "v(noise_nb)"]
    deck = ("* noise sources\n" + "\n".join(lines) + "\n.control\nset num_threads=1\nset numdgt=15\nsetseed 5\n"
            f"save {' '.join(names)}\ntran {hold:.6e} {tstop:.6e} 0 {hold:.6e}\n"
            f"wrdata wave.txt {' '.join(names)}\nquit\n.endc\n.end\n")
    spice.run(deck, "noise", tmp_path, expect=["wave.txt"])
    wave = spice.read_wrdata(tmp_path / "wave.txt", names)
    spice.check_end(wave, tstop, hold)

    # Current leaves the drain node through the source: v(a) = -i for na, v(b) = +i for nb
    phase = np.mod((wave["time"] - start) / period, 1.0)
    envelope = np.interp(phase, [0.0, 0.25, 0.5, 0.75, 1.0], [1.0, 0.0, 2.0, 0.5, 1.0])
    after = wave["time"] > on
    assert np.all(wave["v(a)"][~after] == 0) and np.all(wave["v(b)"][~after] == 0)
    assert -wave["v(a)"][after] == pytest.approx((envelope * wave["v(noise_na)"])[after], abs=1e-9)
    assert wave["v(b)"][after] == pytest.approx(3.0 * wave["v(noise_nb)"][after], abs=1e-9)

    # Check that each source is a fresh unit gaussian each hold, apart from the other
    first = jitter.held_values(wave["time"], wave["v(noise_na)"], hold, on, tstop)
    second = jitter.held_values(wave["time"], wave["v(noise_nb)"], hold, on, tstop)
    assert first.size == 1900 and np.unique(first).size == 1900
    assert np.var(first) == pytest.approx(1.0, abs=0.16)
    assert abs(np.corrcoef(first, second)[0, 1]) < 0.12
    assert abs(np.corrcoef(first[1:], first[:-1])[0, 1]) < 0.12


def write_sweep(path, freq, density):
    np.savetxt(path, np.column_stack([freq, density]))
    return path


def test_sweep_holds_the_offsets_first():
    """The estimate takes the first points of one sweep as its offsets."""
    assert jitter.SWEEP_FREQ[:jitter.OFFSETS.size] == pytest.approx(jitter.OFFSETS, rel=1e-9)


def test_read_sweep_takes_the_project_sweep(tmp_path):
    density = np.linspace(1e-22, 2e-22, jitter.SWEEP_FREQ.size)
    data = jitter.read_sweep(write_sweep(tmp_path / "good.txt", jitter.SWEEP_FREQ, density), ["density"])
    assert data["density"] == pytest.approx(density)


@pytest.mark.parametrize("freq", [np.logspace(6, 11, 41), np.logspace(6, 10, 51)])
def test_read_sweep_refuses_another_sweep(tmp_path, freq):
    path = write_sweep(tmp_path / "other.txt", freq, np.ones(freq.size))
    with pytest.raises(spice.SimulationError, match="noise sweep"):
        jitter.read_sweep(path, ["density"])


def test_read_sweep_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e6 oops\n")
    with pytest.raises(ValueError):
        jitter.read_sweep(path, ["density"])
