"""Random jitter estimate of the locked loop"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sdpll import behavioural, decks, measure, model, phase_noise, spice

CELLS = 32
TARGET_HZ = 4.0e9
STAGE_NODES = ("xring.n1", "xring.n2", "xring.n3", "xring.n4", "xring.n5")
RAIL_NODE = "iband"

# Kick transient: trap at 200 steps a cycle, cells stepped to the settled code at LEVELS_AT,
# kicks from KICKS_FROM, one every KICK_SLOT cycles round the six nodes
STEPS_PER_CYCLE = 200
LEVELS_AT = 1e-9
KICKS_FROM = 16e-9
KICKS_PER_NODE = 20
KICK_SLOT = 3
KICK_SETTLE = 1.0
KICK_WIDTH = 2e-12
KICK_EDGE = 0.2e-12
STAGE_CHARGE = 5e-15
RAIL_CHARGE = 20e-15
GOLDEN = (5 ** 0.5 - 1) / 2

# Points of the cycle at which the stage devices' noise is taken
CYCLE_POINTS = 60

# Offsets of the estimate, and the white density taken far above any flicker corner
OFFSETS = np.geomspace(1e6, 100e6, 21)
WHITE_AT = 20e9
HARMONICS = 4


def log(message):
    print(f"jitter: {message}", file=sys.stderr, flush=True)


@dataclass
class Sensitivity:
    """The ring's impulse sensitivity at the corner's settled code, from the kick transient."""
    period: float
    grid: np.ndarray
    nodes: dict
    voltages: dict
    rail_volts: float
    stage_phases: np.ndarray
    stage_samples: np.ndarray
    rail_phases: np.ndarray
    rail_samples: np.ndarray
    residual: float
    spread: float
    details: dict = field(default_factory=dict)


def kick_schedule(start, period):
    """(time, node, charge) of every kick, round the stage nodes and the rail.

    Each node's kicks alternate in sign. Kicks of one sign would walk the ring's phase by
    their Gamma_dc, which can bunch the later kicks at a few phases of the cycle.
    """
    nodes = list(STAGE_NODES) + [RAIL_NODE]
    kicks = []
    for index in range(KICKS_PER_NODE * len(nodes)):
        node = nodes[index % len(nodes)]
        phase = (index * GOLDEN) % 1.0
        sign = 1 if (index // len(nodes)) % 2 == 0 else -1
        charge = sign * (RAIL_CHARGE if node == RAIL_NODE else STAGE_CHARGE)
        kicks.append((start + (index * KICK_SLOT + phase) * period, node, charge))
    return kicks


def kick_source(name, node, kicks, width=KICK_WIDTH, edge=KICK_EDGE):
    """A PWL current of rectangular pulses into node, one a kick starting at its time."""
    points = ["0 0"]
    for when, _, charge in kicks:
        amplitude = charge / width
        points += [f"{when:.7e} 0", f"{when + edge:.7e} {amplitude:.6e}",
                   f"{when + width:.7e} {amplitude:.6e}", f"{when + width + edge:.7e} 0"]
    return f"Ikick_{name} 0 {node} PWL({' '.join(points)})"


def sensitivity(corner, fit, levels, workdir):
    """Kick the settled ring at every stage node and its rail, and read each lasting phase shift."""
    period = 1.0 / TARGET_HZ
    kicks = kick_schedule(LEVELS_AT + KICKS_FROM, period)
    tstop = kicks[-1][0] + (KICK_SLOT + 2) * period
    max_step = period / STEPS_PER_CYCLE
    ports = decks.netlist_ports(corner)
    lines = decks.ring_bench(corner, ports, fit.ring.band, [levels], [fit.pump1.rest], [LEVELS_AT, tstop])
    for node in list(STAGE_NODES) + [RAIL_NODE]:
        lines.append(kick_source(node.replace(".", "_"), node, [k for k in kicks if k[1] == node]))
    names = [f"v({node})" for node in STAGE_NODES] + [f"v({RAIL_NODE})"]
    body = "\n".join(lines) + "\n" + spice.control(f"tran 0.1p {tstop:.7e} 0 {max_step:.4e}",
                                                   "wrdata kicks.txt " + " ".join(names))
    log(f"kick transient: {len(kicks)} kicks over {tstop * 1e9:.0f} ns at {STEPS_PER_CYCLE} steps a cycle")
    spice.run(spice.deck(corner, "* ring impulse sensitivity", body), "kicks", workdir, expect=["kicks.txt"])
    wave = spice.read_wrdata(Path(workdir) / "kicks.txt", names)
    spice.check_end(wave, tstop, max_step)
    return read_sensitivity(wave, kicks)


def read_sensitivity(wave, kicks):
    """Impulse sensitivity of each node from the kick transient's waveforms."""
    time = wave["time"]
    kick_times = np.array([k[0] for k in kicks])
    first = kick_times[0]
    quiet = (time > first - 4 / TARGET_HZ) & (time < first)
    if np.count_nonzero(quiet) < STEPS_PER_CYCLE:
        raise ValueError("the kick transient holds too little time before its first kick")

    # Find every stage node's edges at the middle of its own swing
    rises, series = {}, []
    for node in STAGE_NODES:
        values = wave[f"v({node})"]
        low, high = values[quiet].min(), values[quiet].max()
        if high - low < 0.1:
            raise ValueError(f"{node} swings only {high - low:.3f} V before the kicks")
        for edge in ("rise", "fall"):
            found = measure.crossings(time, values, 0.5 * (low + high), edge)
            found = found[found > first - 12 / TARGET_HZ]
            series.append(found)
            if edge == "rise":
                rises[node] = found

    # Read the lasting shift of every kick from each edge train, and average the trains
    shifts, residuals, periods = [], [], []
    for edges in series:
        found, residual, period = phase_noise.kick_shifts(edges, kick_times, KICK_SETTLE / TARGET_HZ)
        shifts.append(found)
        residuals.append(residual)
        periods.append(period)
    shifts = np.array(shifts)
    mean_shift = shifts.mean(axis=0)
    period = float(np.mean(periods))
    spread = float(np.max(np.std(shifts, axis=0) / np.maximum(np.abs(mean_shift), 1e-18)))
    charges = np.array([k[2] for k in kicks])
    samples = phase_noise.sensitivity(mean_shift, charges, period)

    # Pool the stage kicks by their phase after their own node's rising edge
    reference = rises[STAGE_NODES[0]]
    stage_phases, stage_samples = [], []
    for node in STAGE_NODES:
        mine = np.array([k[1] == node for k in kicks])
        middle = kick_times[mine] + KICK_WIDTH / 2
        stage_phases.append(phase_noise.kick_phases(middle, rises[node], period))
        stage_samples.append(samples[mine])
    stage_phases = np.concatenate(stage_phases)
    stage_samples = np.concatenate(stage_samples)
    rail = np.array([k[1] == RAIL_NODE for k in kicks])
    rail_phases = phase_noise.kick_phases(kick_times[rail] + KICK_WIDTH / 2, reference, period)

    # Take one quiet cycle after the last rising edge of n1 that leaves a whole cycle before the kicks
    start = reference[reference < first - period][-1]
    grid = phase_noise.uniform_phases(CYCLE_POINTS)
    at = start + grid * period
    voltages = {node: np.interp(at, time, wave[f"v({node})"]) for node in STAGE_NODES}
    voltages[RAIL_NODE] = np.interp(at, time, wave[f"v({RAIL_NODE})"])
    nodes = {}
    for node in STAGE_NODES:
        delay = float(np.mod((rises[node][rises[node] >= start][0] - start) / period, 1.0))
        nodes[node] = phase_noise.periodic_profile(stage_phases, stage_samples, grid - delay)
    nodes[RAIL_NODE] = phase_noise.periodic_profile(rail_phases, samples[rail], grid)
    return Sensitivity(period=period, grid=grid, nodes=nodes, voltages=voltages,
                       rail_volts=float(np.mean(voltages[RAIL_NODE])),
                       stage_phases=stage_phases, stage_samples=stage_samples,
                       rail_phases=rail_phases, rail_samples=samples[rail],
                       residual=float(max(residuals)), spread=spread)


# Device noise at points of a cycle

# One .noise sweep holds the offsets (its first 21 points) and the white density far above them
NOISE_SWEEP = "dec 10 1e6 1e11"
SWEEP_FREQ = np.logspace(6, 11, 51)
VECTORS_A_FILE = 80


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: str


def subckt_devices(netlist, subckt, pattern=r"n"):
    """The transistors of a subcircuit whose names match pattern (after the leading N)."""
    text = re.sub(r"\n\+", " ", behavioural.subckt_text(netlist, subckt))
    devices = []
    for line in text.splitlines()[1:-1]:
        words = line.partition("$")[0].split()
        if not words or words[0][0].lower() != "n" or not re.match(pattern, words[0][1:], re.I):
            continue
        if len(words) < 6:
            raise spice.SimulationError(f"{subckt}: cannot read the device line {line!r}")
        devices.append(Device(words[0].lower(), *[w.lower() for w in words[1:6]], " ".join(words[6:])))
    if not devices:
        raise spice.SimulationError(f"{subckt}: no device matches {pattern!r}")
    return devices


def device_noise(corner, devices, voltages, workdir, stem="device_noise"):
    """Drain current noise of each device held at each point's terminal voltages.

    voltages maps each terminal node to its voltage at every point. Every device copy has its
    own drain source, whose current is summed into the output, so each copy's contribution
    is its own drain noise density (A^2/Hz). Returns densities of shape (devices, points,
    sweep) over SWEEP_FREQ and the drain and gate capacitances of shape (devices, points).
    """
    points = len(next(iter(voltages.values())))
    lines = ["Vin in 0 dc 0 ac 1", "Rin in 0 1k"]
    held = {}

    def level(node, point):
        if node not in voltages:
            raise spice.SimulationError(f"no voltage given for node {node}")
        key = (node, point)
        if key not in held:
            held[key] = f"h{len(held)}"
            lines.append(f"V{held[key]} {held[key]} 0 {voltages[node][point]:.6f}")
        return held[key]

    copies = []
    for point in range(points):
        for index, device in enumerate(devices):
            copy = f"nc{index}p{point}"
            drain = f"d{index}p{point}"
            lines.append(f"Vd{index}p{point} {drain} 0 {voltages[device.drain][point]:.6f}")
            lines.append(f"{copy} {drain} {level(device.gate, point)} {level(device.source, point)} "
                         f"{level(device.bulk, point)} {device.model} {device.params}")
            copies.append(copy)

    # Sum every drain current into one output through a chain of 1 Ohm sensors
    for number, copy in enumerate(copies):
        tail = "0" if number == len(copies) - 1 else f"s{number + 1}"
        head = "out" if number == 0 else f"s{number}"
        lines.append(f"Hs{number} {head} {tail} Vd{copy[2:]} 1")
    commands = ["set sqrnoise", "op"]
    commands += [f"print @{copy}[cdd] @{copy}[cgg]" for copy in copies]
    commands += [f"noise v(out) Vin {NOISE_SWEEP} 1", "setplot noise1"]
    files = []
    for first in range(0, len(copies), VECTORS_A_FILE):
        files.append(f"noise{len(files)}.txt")
        names = " ".join(f"onoise_{copy}" for copy in copies[first:first + VECTORS_A_FILE])
        commands.append(f"wrdata {files[-1]} {names}")
    body = "\n".join(lines) + "\n" + spice.control(*commands)
    text = spice.run(spice.deck(corner, f"* {stem}", body), stem, workdir, expect=files)
    density = []
    for number, name in enumerate(files):
        chunk = copies[number * VECTORS_A_FILE:(number + 1) * VECTORS_A_FILE]
        data = spice.read_wrdata(Path(workdir) / name, chunk)
        if data["time"].size != SWEEP_FREQ.size or not np.allclose(data["time"], SWEEP_FREQ, rtol=1e-6):
            raise spice.SimulationError(f"{name}: the noise sweep is not {NOISE_SWEEP}")
        density += [data[copy] for copy in chunk]
    values = spice.printed(text, [f"@{copy}[cdd]" for copy in copies] + [f"@{copy}[cgg]" for copy in copies])
    shape = (points, len(devices))
    density = np.array(density).reshape(points, len(devices), -1).transpose(1, 0, 2)
    cdd = np.array([values[f"@{copy}[cdd]"] for copy in copies]).reshape(shape).T
    cgg = np.array([values[f"@{copy}[cgg]"] for copy in copies]).reshape(shape).T
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise spice.SimulationError(f"{stem}: negative or unreadable noise densities")
    return density, cdd, cgg


def split_density(density):
    """White part (at the top of the sweep) and the excess over it at each offset."""
    white = density[..., -1]
    flicker = np.clip(density[..., :OFFSETS.size] - white[..., None], 0.0, None)
    return white, flicker
