"""Timing noise of the reference buffer and the PFD"""

import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import interpolate

from sdpll import decks, fitting, jitter, measure, phase_noise, spice

F_REF = fitting.F_REF

# Edge train: one edge a nanosecond, so that the PFD resets and rearms between edges
EDGE_PERIOD = 1e-9
FIRST_EDGE = 2e-9
WARM_EDGES = 2
PROBE_EDGES = 2
MAX_STEP = 100e-12

# Kicks: both paths are kicked on every kicked edge, since neither path's output moves the other's.
# Every node of a path is kicked at the same KICKS_PER_NODE times, from KICK_FROM after the middle
# of the source edge to just before the output crossing. Noise before KICK_FROM is left out; it
# carried 2 % of the edge variance at tt with kicks from -80 ps.
KICKS_PER_NODE = 5
KICK_FROM = -10e-12
BASELINE_EVERY = 20
KICK_WIDTH = 1e-12
KICK_EDGE = 0.1e-12
EMPTY_SCALE = 1e-6
CHECK_LEAD = 5e-12
LINEARITY_TOLERANCE = 0.1
SKEW_LIMIT = 1e-12

# Points of the edge at which the devices' noise is taken
NOISE_STEP = 2e-12


@dataclass(frozen=True)
class TimingPath:
    """An input edge through refbuf or the PFD to a pump switch gate, and the nodes kicked along it."""
    name: str
    output: str
    edge: str
    nodes: tuple
    check: str


# Kick on each node, sized for a step of about 10 mV on its load
# latch_ref_b takes twice that: at 10 aC its half-charge check at ff moved between 0.42 and 0.59
# of the whole when the fb kicks moved by 0.1 fs, and at 20 aC it read 0.501 each time.
CHARGES = {
    "xrefbuf.mid": 8e-18, "ref": 15e-18, "up": 30e-18, "dnb": 30e-18,
    "xpfd.set_ref_stack": 4e-18, "xpfd.reset_foot_ref": 6e-18, "xpfd.latch_ref_b": 20e-18,
    "xpfd.latch_ref": 8e-18, "xpfd.hold_ref": 4e-18, "xpfd.arm_ref": 6e-18, "xpfd.arm_ref_b": 4e-18,
    "xpfd.set_fb_stack": 4e-18, "xpfd.reset_foot_fb": 6e-18, "xpfd.latch_fb_b": 10e-18,
    "xpfd.latch_fb": 8e-18, "xpfd.hold_fb": 4e-18, "xpfd.arm_fb": 6e-18, "xpfd.arm_fb_b": 4e-18,
}

# latch_ref only drives upb and the reset gate, and moves up by under 2e3 s/C, so it is not kicked
REFERENCE = TimingPath(
    "reference", "up", "rise",
    ("xrefbuf.mid", "ref", "xpfd.set_ref_stack", "xpfd.reset_foot_ref", "xpfd.latch_ref_b", "up",
     "xpfd.hold_ref", "xpfd.arm_ref", "xpfd.arm_ref_b"),
    "xpfd.latch_ref_b")
FEEDBACK = TimingPath(
    "feedback", "dnb", "fall",
    ("xpfd.set_fb_stack", "xpfd.reset_foot_fb", "xpfd.latch_fb_b", "xpfd.latch_fb", "dnb",
     "xpfd.hold_fb", "xpfd.arm_fb", "xpfd.arm_fb_b"),
    "xpfd.latch_fb_b")
PATHS = (REFERENCE, FEEDBACK)


def log(message):
    print(f"edge noise: {message}", file=sys.stderr, flush=True)


@dataclass
class DeviceNoise:
    name: str
    white: float
    flicker: np.ndarray

    @property
    def density(self):
        return self.white + self.flicker


@dataclass
class PathNoise:
    """Timing noise of one path at the PFD: densities in s^2/Hz, one-sided, over jitter.OFFSETS.

    white is flat, the per-edge variance sampled at F_REF; flicker is the slow part at each
    offset. samples holds each kicked node's (tau, s/C) pairs and checks the kick run's checks.
    """
    name: str
    white: float
    flicker: np.ndarray
    variance: float
    delay: float
    devices: list
    grid: np.ndarray
    samples: dict
    checks: dict
    details: dict = field(default_factory=dict)

    @property
    def density(self):
        return self.white + self.flicker

    @property
    def sigma(self):
        """Per-edge RMS timing error of the white part (s)."""
        return float(np.sqrt(self.variance))

    def largest(self, count=5):
        """The devices with the most timing variance over the offsets, largest first."""
        return sorted(self.devices, key=lambda device: -band_variance(device.density))[:count]


@dataclass
class EdgeNoise:
    """Both paths at one corner, fb's lag at its source for dt = 0, the skew left at the PFD, and
    the ngspice CPU seconds of the estimate."""
    reference: PathNoise
    feedback: PathNoise
    lag: float
    skew: float
    cpu: float
    details: dict = field(default_factory=dict)


def band_variance(density, offsets=jitter.OFFSETS):
    """Timing variance (s^2) of a density over the offsets, by the trapezoid rule."""
    return float(np.trapezoid(np.broadcast_to(density, offsets.shape), offsets))


# Deck

def edge_times(count):
    return FIRST_EDGE + EDGE_PERIOD * np.arange(count)


def edge_deck(corner, bench, count, lag, kicks, names, stem, tail=EDGE_PERIOD):
    """refbuf, PFD and pumps with count edges on ref_in and fb, fb lagging by lag, and the kicks.

    The run ends tail after the last rising edge.
    """
    ports = decks.netlist_ports(corner)
    vdd = corner.vdd
    rises = edge_times(count)
    falls = rises + EDGE_PERIOD / 2
    lines = list(bench)
    lines += [f"Vref ref_pad 0 {fitting.clock_pwl(rises, falls, vdd)}",
              f"Rref ref_pad ref_in {fitting.SOURCE_OHMS}",
              "Cw_ref_in ref_in 0 {1f*wire_scale}",
              decks.instance("Xrefbuf", "refbuf", {"in": "ref_in", "out": "ref", "vdd": "vdd", "vss": "0"}, ports),
              f"Vfb fb_pad 0 {fitting.clock_pwl(rises + lag, falls + lag, vdd)}",
              f"Rfb fb_pad fb {fitting.SOURCE_OHMS}"]
    for index, node in enumerate(sorted({kick[1] for kick in kicks})):
        mine = sorted(kick for kick in kicks if kick[1] == node)
        lines.append(jitter.kick_source(f"n{index}", node, mine, KICK_WIDTH, KICK_EDGE))
    stop = rises[-1] + tail
    body = "\n".join(lines) + "\n" + spice.control(f"tran 1p {stop:.6e} 0 {MAX_STEP:.3g}",
                                                   f"wrdata {stem}.txt " + " ".join(f"v({n})" for n in names))
    workdir = Path(corner.workdir) / "edge_noise"
    spice.run(spice.deck(corner, f"* edge noise, {stem}", body), stem, workdir, expect=[f"{stem}.txt"])
    wave = spice.read_wrdata(workdir / f"{stem}.txt", [f"v({n})" for n in names])
    spice.check_end(wave, stop, MAX_STEP)
    return {name: wave[f"v({name})"] for name in names} | {"time": wave["time"]}


def cubic_crossings(time, value, level, edge):
    """Times where value crosses level, from a cubic through the two points either side.

    A straight line between the simulator's points, 0.3 to 1 ps apart on these edges, put the
    crossings of up and dnb up to 8 fs early, by an amount that moves with the placement of the
    points, which every kick changes.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rough = measure.crossings(time, value, level, edge)
    index = np.searchsorted(time, rough, side="right") - 1
    result = []
    for at, left in zip(rough, index):
        if left < 1 or left + 2 >= time.size:
            result.append(at)
            continue
        points = slice(left - 1, left + 3)
        scale = time[left + 1] - time[left]
        local = (time[points] - time[left]) / scale
        coefficients = np.polyfit(local, value[points] - level, 3)
        roots = np.roots(coefficients)
        inside = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
        if len(inside) != 1:
            raise spice.SimulationError(f"no single cubic crossing near {at:.6e} s")
        result.append(time[left] + inside[0] * scale)
    return np.array(result)


def output_crossings(wave, node, edge, starts, vdd):
    """The one crossing of node at mid-swing in the given direction within half a period of each start."""
    found = cubic_crossings(wave["time"], wave[node], vdd / 2, edge)
    result = []
    for start in starts:
        inside = found[(found >= start) & (found < start + EDGE_PERIOD / 2)]
        if inside.size != 1:
            raise spice.SimulationError(f"{node} has {inside.size} {edge} crossings after the edge at "
                                        f"{start * 1e9:.3f} ns, not one")
        result.append(inside[0])
    return np.array(result)


# Edge probe: alignment and output timing

def source_middle(rises):
    """Middle of each source edge, the origin of tau."""
    return rises + decks.EDGE / 2


def probe(corner, bench):
    """An unkicked run with ref_in and fb together: fb's lag for dt = 0 and each path's timing."""
    vdd = corner.vdd
    names = sorted({"ref", "fb", "up", "dnb", REFERENCE.check, FEEDBACK.check})
    wave = edge_deck(corner, bench, PROBE_EDGES, 0.0, [], names, "probe", tail=EDGE_PERIOD / 4)
    origin = source_middle(edge_times(PROBE_EDGES))[-1]
    at_ref = output_crossings(wave, "ref", "rise", [origin - decks.EDGE], vdd)[0]
    at_fb = output_crossings(wave, "fb", "rise", [origin - decks.EDGE], vdd)[0]
    lag = at_ref - at_fb
    timing = {}
    for path in PATHS:
        out = output_crossings(wave, path.output, path.edge, [origin - decks.EDGE], vdd)[0] - origin
        input_at = (at_ref if path is REFERENCE else at_fb) - origin
        check = np.concatenate([measure.crossings(wave["time"], wave[path.check], vdd / 2, edge)
                                for edge in ("rise", "fall")])
        check = check[(check > origin - decks.EDGE) & (check < origin + out)]
        if check.size != 1:
            raise spice.SimulationError(f"{path.check} crosses mid-swing {check.size} times before "
                                        f"{path.output}, not once")
        timing[path.name] = {"output": float(out), "input": float(input_at), "check": float(check[0] - origin)}
        log(f"{path.name}: input at {input_at * 1e12:.1f} ps, {path.output} {path.edge} at "
            f"{out * 1e12:.1f} ps after the source edge")
    log(f"fb lags ref_in by {lag * 1e12:.2f} ps for dt = 0 at the PFD")
    return lag, timing


# Kick schedule

def kick_taus(path, output):
    """(node, tau) of each kick of a path: every node at the same times up to the output crossing."""
    if output - KICK_WIDTH <= KICK_FROM:
        raise spice.SimulationError(f"{path.name}: {path.output} crosses {output * 1e12:.1f} ps after "
                                    f"the source edge, before the first kick")
    taus = np.linspace(KICK_FROM, output - KICK_WIDTH, KICKS_PER_NODE)
    return [(node, float(tau)) for node in path.nodes for tau in taus]


@dataclass(frozen=True)
class Kick:
    """One kick: a sample of the sensitivity, an empty kick or the half-charge check."""
    path: str
    edge: int
    node: str
    tau: float
    charge: float
    kind: str


def kick_plan(schedule, timing):
    """Every kick of both paths on its edge, and the number of edges.

    schedule gives each path's (node, tau) samples. The j-th tau of one path shares its edges
    with the j-th tau of the other, so every edge of index j carries the same kick times: ngspice
    cuts its step at every corner of a kick, which alone moved an edge by up to 60 fs, and that
    shift depends on the kick times of both paths. An empty kick (EMPTY_SCALE of a charge) on the
    check node shows it at each index, fills the place of a missing sample, and is subtracted.
    Samples alternate in sign from node to node and from tau to tau. The half-charge check repeats
    the sample on the check node nearest CHECK_LEAD before that node crosses mid-swing. Every
    BASELINE_EVERY-th edge after the warm edges carries no kick, as does the last, so that the
    quiet delay can be interpolated under every kicked edge.
    """
    taus = {path.name: sorted({tau for _, tau in schedule[path.name]}) for path in PATHS}
    depth = max(len(values) for values in taus.values())

    def empty(path, index):
        if index >= len(taus[path.name]):
            return None
        return Kick(path.name, -1, path.check, taus[path.name][index], EMPTY_SCALE * CHARGES[path.check], "empty")

    # Take the samples of each path by the index of their tau
    groups = {path.name: [[] for _ in range(depth)] for path in PATHS}
    halves = []
    for path in PATHS:
        nodes = list(dict.fromkeys(node for node, _ in schedule[path.name]))
        for node, tau in schedule[path.name]:
            index = taus[path.name].index(tau)
            sign = 1.0 if (nodes.index(node) + index) % 2 == 0 else -1.0
            groups[path.name][index].append(Kick(path.name, -1, node, tau, sign * CHARGES[node], "sample"))
        mine = [kick for group in groups[path.name] for kick in group if kick.node == path.check]
        if not mine:
            raise ValueError(f"{path.name}: the schedule never kicks the check node {path.check}")
        aim = timing[path.name]["check"] - CHECK_LEAD
        whole = min(mine, key=lambda kick: abs(kick.tau - aim))
        halves.append((path, replace(whole, charge=0.5 * whole.charge, kind="half")))

    # Pair the two paths' kicks edge by edge
    pairs = [(empty(REFERENCE, index), empty(FEEDBACK, index)) for index in range(depth)]
    for index in range(depth):
        reference, feedback = groups[REFERENCE.name][index], groups[FEEDBACK.name][index]
        for number in range(max(len(reference), len(feedback))):
            pairs.append((reference[number] if number < len(reference) else empty(REFERENCE, index),
                          feedback[number] if number < len(feedback) else empty(FEEDBACK, index)))
    for path, half in halves:
        index = taus[path.name].index(half.tau)
        pairs.append((half, empty(FEEDBACK, index)) if path is REFERENCE else (empty(REFERENCE, index), half))

    # Leave every BASELINE_EVERY-th edge quiet, and at least one between the first and the last
    every = min(BASELINE_EVERY, len(pairs) // 2 + 1)
    plan, edge = [], WARM_EDGES
    for pair in pairs:
        if (edge - WARM_EDGES) % every == 0:
            edge += 1
        plan += [replace(kick, edge=edge) for kick in pair if kick is not None]
        edge += 1
    return plan, edge + 1


# Sensitivity from the kicked run

def edge_shifts(delays, kicked, quiet):
    """Shift of each kicked edge's delay against the quiet delays interpolated under it.

    delays holds one delay an edge, and kicked and quiet mark the edges that carry a kick of
    this path and no kick at all. Also returns the scatter of the quiet delays, the RMS of each
    inner one against the line through its two neighbours.
    """
    delays = np.asarray(delays, dtype=float)
    kicked = np.asarray(kicked, dtype=bool)
    quiet = np.asarray(quiet, dtype=bool)
    if (delays.ndim != 1 or kicked.shape != delays.shape or quiet.shape != delays.shape
            or not np.all(np.isfinite(delays))):
        raise ValueError("each edge needs one finite delay and its kicked and quiet flags")
    if np.any(kicked & quiet):
        raise ValueError("an edge cannot be both kicked and quiet")
    index = np.arange(delays.size)
    calm = index[quiet]
    if not np.any(kicked) or calm.size < 3 or calm[0] > index[kicked][0] or calm[-1] < index[kicked][-1]:
        raise ValueError("at least three quiet edges must bracket the kicked ones")
    baseline = np.interp(index, calm, delays[calm])
    between = (calm[1:-1] - calm[:-2]) / (calm[2:] - calm[:-2])
    neighbours = delays[calm[:-2]] + between * (delays[calm[2:]] - delays[calm[:-2]])
    scatter = float(np.sqrt(np.mean((delays[calm[1:-1]] - neighbours) ** 2)))
    return (delays - baseline)[kicked], scatter


def read_kicks(wave, plan, count, lag, vdd):
    """Sensitivity samples (tau, s/C) of each node of each path, the linearity check and the scatter."""
    middles = source_middle(edge_times(count))
    results = {}
    for path in PATHS:
        origins = middles + (lag if path is FEEDBACK else 0.0)
        delays = output_crossings(wave, path.output, path.edge, origins - decks.EDGE, vdd) - origins
        mine = sorted((kick for kick in plan if kick.path == path.name), key=lambda kick: kick.edge)
        kicked = np.zeros(count, dtype=bool)
        kicked[[kick.edge for kick in mine]] = True
        quiet = np.ones(count, dtype=bool)
        quiet[[kick.edge for kick in plan]] = False
        warm = slice(WARM_EDGES, None)
        shifts, scatter = edge_shifts(delays[warm], kicked[warm], quiet[warm])
        shift = {kick.edge: value for kick, value in zip(mine, shifts)}

        # Take the mean empty kick's shift at its tau from every sample there
        empties = {}
        for kick in mine:
            if kick.kind == "empty":
                empties.setdefault(kick.tau, []).append(shift[kick.edge])
        empty = {tau: float(np.mean(values)) for tau, values in empties.items()}
        samples, full = {}, {}
        for kick in mine:
            if kick.kind == "sample":
                if kick.tau not in empty:
                    raise ValueError(f"{path.name}: no empty kick at {kick.tau * 1e12:.2f} ps")
                moved = shift[kick.edge] - empty[kick.tau]
                samples.setdefault(kick.node, []).append((kick.tau, moved / kick.charge))
                full[kick.node, kick.tau] = moved
        half = next(kick for kick in mine if kick.kind == "half")
        whole = full[half.node, half.tau]
        ratio = (shift[half.edge] - empty[half.tau]) / whole
        largest = max(abs(value) for value in empty.values())
        spread = max(np.ptp(values) for values in empties.values())
        results[path.name] = {
            "samples": {node: np.array(sorted(values)) for node, values in samples.items()},
            "linearity": float(2.0 * ratio),
            "check_shift": float(whole),
            "empty": np.array(sorted(empty.items())),
            "empty_spread": float(spread),
            "scatter": scatter,
            "delay": float(np.median(delays[warm][quiet[warm]])),
        }
        log(f"{path.name}: half the charge on {half.node} at {half.tau * 1e12:.1f} ps moves {path.output} by "
            f"{ratio:.3f} of the whole ({whole * 1e15:+.1f} fs); empty kicks move it by up to "
            f"{largest * 1e15:.1f} fs, within {spread * 1e15:.1f} fs of each other at one tau; "
            f"quiet edges scatter by {scatter * 1e15:.2f} fs")
    return results


def profile(samples, grid):
    """A node's sensitivity on grid: a monotone cubic through its kicks, and zero outside them.

    A straight line between kicks some 10 ps apart cut the edge variance by 10 to 15 % against
    kicks 2 ps apart; the cubic came within 10 % either way.
    """
    grid = np.asarray(grid, dtype=float)
    if samples.shape[0] < 2:
        return np.where(np.isclose(grid, samples[0, 0]), samples[0, 1], 0.0)
    inside = (grid >= samples[0, 0]) & (grid <= samples[-1, 0])
    result = np.zeros(grid.size)
    result[inside] = interpolate.PchipInterpolator(samples[:, 0], samples[:, 1])(grid[inside])
    return result


# Device noise along the edge

def top_level(device, instance, nets):
    """A device with its terminals named as in the deck."""
    def name(node):
        return nets.get(node, f"{instance}.{node}")
    return replace(device, name=f"{instance}.{device.name}", drain=name(device.drain), gate=name(device.gate),
                   source=name(device.source), bulk=name(device.bulk))


REFBUF_NETS = {"in": "ref_in", "out": "ref", "vdd": "vdd", "vss": "0"}


def path_devices(netlist, nodes):
    """Devices of refbuf and the PFD whose drain or source is one of nodes."""
    devices = [top_level(d, "xrefbuf", REFBUF_NETS) for d in jitter.subckt_devices(netlist, "refbuf", "")]
    devices += [top_level(d, "xpfd", fitting.PFD_NETS) for d in jitter.subckt_devices(netlist, "pfd", "")]
    return [d for d in devices if d.drain in nodes or d.source in nodes]


def combine(devices, grid, sensitivity, white, flicker, f_ref=F_REF):
    """Each device's timing noise and the path's sums: white density, flicker density and edge variance.

    sensitivity maps a node to its profile on grid (a node left out has none); white has one
    row a device, and flicker one plane a device, as jitter.split_density gives them. A noise
    current from drain to source takes charge from the drain and gives it to the source.
    """
    grid = np.asarray(grid, dtype=float)
    zero = np.zeros(grid.size)
    shares, variance, flicker_sum = [], 0.0, 0.0
    for index, device in enumerate(devices):
        weight = sensitivity.get(device.drain, zero) - sensitivity.get(device.source, zero)
        edge = phase_noise.edge_white_variance(grid, weight, white[index])
        slow = phase_noise.edge_flicker_density(grid, weight, flicker[index])
        shares.append(DeviceNoise(device.name, phase_noise.sampled_white(edge, f_ref), slow))
        variance += edge
        flicker_sum = flicker_sum + slow
    if not shares:
        raise ValueError("no devices to combine")
    return shares, phase_noise.sampled_white(variance, f_ref), flicker_sum, variance


def noise_grid(samples, output):
    """Points of tau for the device noise, NOISE_STEP apart or closer, from the first kick to the
    output crossing."""
    begin = min(values[0, 0] for values in samples.values())
    return np.linspace(begin, output, int(np.ceil((output - begin) / NOISE_STEP - 1e-9)) + 1)


# Whole estimate

def input_timing_noise(corner, schedule=None):
    """Timing noise at the PFD of the reference path (refbuf and the PFD to the rise of up) and the
    feedback path (the PFD from fb to the fall of dnb) at the corner, as an EdgeNoise.

    A probe run aligns fb with ref at the PFD; one kicked run gives each node's timing sensitivity,
    and .noise on copies of the devices held at points along an unkicked edge gives their drain
    noise. schedule, each path's (node, tau) samples, replaces the default kicks when given.
    """
    began = fitting.child_cpu_seconds()
    wall = time.time()
    vdd = corner.vdd
    netlist = Path(corner.netlist).read_text()
    bench = fitting.pulse_bench(corner, decks.netlist_ports(corner), [])
    lag, timing = probe(corner, bench)
    if schedule is None:
        schedule = {path.name: kick_taus(path, timing[path.name]["output"]) for path in PATHS}
    plan, count = kick_plan(schedule, timing)

    # Kick both paths and keep every terminal of their devices
    devices = {path.name: path_devices(netlist, {node for node, _ in schedule[path.name]}) for path in PATHS}
    terminals = {node for group in devices.values() for d in group for node in (d.drain, d.gate, d.source, d.bulk)}
    names = sorted((terminals | {"ref", "fb", "up", "dnb"}) - {"0", "vdd"})
    middles = source_middle(edge_times(count))
    kicks = []
    for kick in plan:
        origin = middles[kick.edge] + (lag if kick.path == FEEDBACK.name else 0.0)
        kicks.append((origin + kick.tau - (KICK_WIDTH + KICK_EDGE) / 2, kick.node, kick.charge))
    log(f"kick run: {count} edges, {len(plan)} kicks of {KICK_WIDTH * 1e12:g} ps")
    wave = edge_deck(corner, bench, count, lag, kicks, names, "kicks")
    found = read_kicks(wave, plan, count, lag, vdd)

    # Check that ref and fb meet at the PFD and that the kicks are small enough
    quiet = sorted(set(range(WARM_EDGES, count)) - {kick.edge for kick in plan})
    at_ref = output_crossings(wave, "ref", "rise", middles[quiet] - decks.EDGE, vdd)
    at_fb = output_crossings(wave, "fb", "rise", middles[quiet] + lag - decks.EDGE, vdd)
    skew = float(np.median(at_fb - at_ref))
    log(f"fb reaches the PFD {skew * 1e12:+.2f} ps after ref on the quiet edges")
    if abs(skew) > SKEW_LIMIT:
        raise spice.SimulationError(f"fb reaches the PFD {skew * 1e12:+.2f} ps after ref, not at dt = 0")
    for path in PATHS:
        linearity = found[path.name]["linearity"]
        if abs(linearity - 1.0) > LINEARITY_TOLERANCE:
            raise spice.SimulationError(f"{path.name}: half the charge moves {path.output} by {linearity / 2:.3f} "
                                        f"of the whole, so the kicks are not small")

    # Take each path's devices along the last edge, which is quiet
    paths = {}
    for path in PATHS:
        mine = found[path.name]
        grid = noise_grid(mine["samples"], timing[path.name]["output"])
        at = middles[-1] + (lag if path is FEEDBACK else 0.0) + grid
        voltages = {"0": np.zeros(grid.size), "vdd": np.full(grid.size, vdd)}
        for node in {n for d in devices[path.name] for n in (d.drain, d.gate, d.source, d.bulk)} - {"0", "vdd"}:
            voltages[node] = np.interp(at, wave["time"], wave[node])
        density, _, _ = jitter.device_noise(corner, devices[path.name], voltages,
                                            Path(corner.workdir) / "edge_noise", f"noise_{path.name}")
        white, flicker = jitter.split_density(density)
        sensitivity = {node: profile(values, grid) for node, values in mine["samples"].items()}
        shares, white_sum, flicker_sum, variance = combine(devices[path.name], grid, sensitivity, white, flicker)
        checks = {key: mine[key] for key in ("linearity", "check_shift", "empty", "empty_spread", "scatter")}
        paths[path.name] = PathNoise(path.name, white_sum, flicker_sum, variance, mine["delay"], shares, grid,
                                     mine["samples"], checks,
                                     details={"devices": devices[path.name], "white": white, "flicker": flicker})
        log(f"{path.name}: {len(devices[path.name])} devices at {grid.size} points, {np.sqrt(variance) * 1e15:.1f} fs "
            f"an edge, {white_sum + flicker_sum[0]:.3e} s^2/Hz at 1 MHz, "
            f"{flicker_sum[0] / (white_sum + flicker_sum[0]) * 100:.1f} % of it flicker")

    cpu = fitting.child_cpu_seconds() - began
    log(f"took {time.time() - wall:.0f} s of wall time")
    return EdgeNoise(paths[REFERENCE.name], paths[FEEDBACK.name], lag, skew, cpu,
                     details={"timing": timing, "plan": plan, "edges": count})
