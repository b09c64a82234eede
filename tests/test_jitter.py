"""Jitter decks: ring nets, device sensitivities and seeded noise sources"""

import numpy as np
import pytest

from sdpll import jitter, spice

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
