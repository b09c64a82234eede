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


def kick_source(name, node, kicks):
    """A PWL current of rectangular pulses into node, one a kick."""
    points = ["0 0"]
    for when, _, charge in kicks:
        amplitude = charge / KICK_WIDTH
        points += [f"{when:.7e} 0", f"{when + KICK_EDGE:.7e} {amplitude:.6e}",
                   f"{when + KICK_WIDTH:.7e} {amplitude:.6e}", f"{when + KICK_WIDTH + KICK_EDGE:.7e} 0"]
    return f"Ikick_{name} 0 {node} PWL({' '.join(points)})"


def settled_ring(corner, fit, levels, tstop):
    """Bias and ring at the fit's band, with the cells stepped to levels at LEVELS_AT."""
    ports = decks.netlist_ports(corner)
    return decks.ring_bench(corner, ports, fit.ring.band, [levels], [fit.pump1.rest], [LEVELS_AT, tstop])


def ring_transient(corner, title, lines, tstop, names, stem, workdir, commands=(), report=None):
    """Run a ring deck to tstop at STEPS_PER_CYCLE steps a cycle and read the named vectors.

    Only the named vectors are saved, which keeps a long run's memory small. commands go
    ahead of the transient.
    """
    max_step = 1.0 / TARGET_HZ / STEPS_PER_CYCLE
    output = f"{stem}.txt"
    body = "\n".join(lines) + "\n" + spice.control(*commands, "save " + " ".join(names),
                                                   f"tran 0.1p {tstop:.7e} 0 {max_step:.4e}",
                                                   f"wrdata {output} " + " ".join(names))
    spice.run(spice.deck(corner, title, body), stem, workdir, expect=[output], report=report)
    wave = spice.read_wrdata(Path(workdir) / output, names)
    spice.check_end(wave, tstop, max_step)
    return wave


def sensitivity(corner, fit, levels, workdir):
    """Kick the settled ring at every stage node and its rail, and read each lasting phase shift."""
    period = 1.0 / TARGET_HZ
    kicks = kick_schedule(LEVELS_AT + KICKS_FROM, period)
    tstop = kicks[-1][0] + (KICK_SLOT + 2) * period
    lines = settled_ring(corner, fit, levels, tstop)
    for node in list(STAGE_NODES) + [RAIL_NODE]:
        lines.append(kick_source(node.replace(".", "_"), node, [k for k in kicks if k[1] == node]))
    names = [f"v({node})" for node in STAGE_NODES] + [f"v({RAIL_NODE})"]
    log(f"kick transient: {len(kicks)} kicks over {tstop * 1e9:.0f} ns at {STEPS_PER_CYCLE} steps a cycle")
    wave = ring_transient(corner, "* ring impulse sensitivity", lines, tstop, names, "kicks", workdir)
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


# Seeded noise sources across ring devices, for the cross-check in transient

# Each source holds one gaussian sample for one time step of the ring transient
HOLD = 1.0 / TARGET_HZ / STEPS_PER_CYCLE
SUPPLIES = ("0", "vdd")


def ring_nets(lines, ports):
    """Deck net of each port of the ring instance in a ring deck."""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == "xring":
            if len(words) != len(ports["ring"]) + 2 or words[-1].lower() != "ring":
                raise spice.SimulationError(f"cannot read the ring instance {line!r}")
            return dict(zip(ports["ring"], (word.lower() for word in words[1:-1])))
    raise spice.SimulationError("the deck holds no ring instance Xring")


def deck_node(node, nets):
    return nets.get(node, f"xring.{node}")


def device_sensitivity(sens, device, nets):
    """h_d - h_s of a ring device over the cycle grid (rad/C); a supply node has none."""
    def node_sensitivity(node):
        name = deck_node(node, nets)
        if name in sens.nodes:
            return np.asarray(sens.nodes[name], dtype=float)
        if name in SUPPLIES:
            return np.zeros(sens.grid.size)
        raise ValueError(f"{device.name}: no sensitivity measured at {name}")
    return node_sensitivity(device.drain) - node_sensitivity(device.source)


def device_voltages(sens, devices, nets, vdd):
    """Voltage at each point of the cycle grid of every terminal node of the devices, for device_noise."""
    voltages = {}
    for device in devices:
        for node in (device.drain, device.gate, device.source, device.bulk):
            name = deck_node(node, nets)
            if name in sens.voltages:
                voltages[node] = np.asarray(sens.voltages[name], dtype=float)
            elif name in SUPPLIES:
                voltages[node] = np.full(sens.grid.size, vdd if name == "vdd" else 0.0)
            else:
                raise ValueError(f"{device.name}: no voltage recorded at {name}")
    return voltages


def noise_sources(devices, nets, amplitudes, start, period, on=0.0):
    """Deck lines of a held gaussian current across each device, scaled over the cycle.

    amplitudes holds each device's RMS current (A) at the points of a uniform grid of one
    cycle, whose phase is (t - start) / period wrapped to one cycle. Each device has a
    trrandom voltage of unit deviation held for HOLD from the time on and zero before it,
    which a B-source scales into a current from drain to source.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 2 or amplitudes.shape[0] != len(devices) or amplitudes.shape[1] < 2:
        raise ValueError(f"{len(devices)} devices need one row of amplitudes each, got {amplitudes.shape}")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise ValueError("the amplitudes must be finite and non-negative")
    grid = phase_noise.uniform_phases(amplitudes.shape[1])
    cycles = f"(time-{start:.12e})/{period:.12e}"
    lines = []
    for index, device in enumerate(devices):
        points = list(zip(grid, amplitudes[index])) + [(1.0, amplitudes[index][0])]
        table = ", ".join(f"{phase:.6f}, {value:.6e}" for phase, value in points)
        # Every source starts at on, so all share one grid of breakpoints
        lines.append(f"Vnoise_{device.name} noise_{device.name} 0 dc 0 trrandom(2 {HOLD:.6e} {on:.12e} 1 0)")
        lines.append(f"Bnoise_{device.name} {deck_node(device.drain, nets)} {deck_node(device.source, nets)} "
                     f"I = v(noise_{device.name}) * pwl({cycles} - floor({cycles}), {table})")
    return lines


def held_values(time, values, hold, first, last):
    """Value of a sequence held for hold seconds at the middle of each hold from first to last."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size != values.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must be one rising column as long as the values")
    if not np.all(np.isfinite(values)):
        raise ValueError("the held values hold NaN or infinite values")
    middles = (np.arange(np.ceil(first / hold - 1e-6), np.floor(last / hold + 1e-6)) + 0.5) * hold
    if middles.size < 2 or middles[0] < time[0] or middles[-1] > time[-1]:
        raise ValueError(f"{first:g} to {last:g} s holds too few samples inside the waveform")
    return values[np.searchsorted(time, middles)]


# DC check of the impulse sensitivity: mean h / (2 pi) of a node is its df/dI

DC_SETTLE = 20
DC_WINDOW = 40


def dc_gains(corner, fit, levels, currents, workdir):
    """df/dI (Hz/A) of a small DC current into each node, from the ring's frequency in one transient.

    currents maps a deck node to the current (A) that is driven into it, then out of it, in
    segments of DC_SETTLE + DC_WINDOW cycles after a first segment with none. Returns the
    gains by node and the frequency of the first segment.
    """
    period = 1.0 / TARGET_HZ
    segment = (DC_SETTLE + DC_WINDOW) * period
    nodes = list(currents)
    starts = [LEVELS_AT + KICKS_FROM + index * segment for index in range(2 * len(nodes) + 1)]
    tstop = starts[-1] + segment
    lines = settled_ring(corner, fit, levels, tstop)
    for index, node in enumerate(nodes):
        steps = [0.0] * (2 * len(nodes) + 2)
        steps[2 * index + 2], steps[2 * index + 3] = currents[node], -currents[node]
        lines.append(f"Idc_{node.replace('.', '_')} 0 {node} {decks.pwl(steps, [0.0] + starts)}")
    log(f"DC transient: {', '.join(f'{node} +-{amps * 1e6:g} uA' for node, amps in currents.items())}")
    wave = ring_transient(corner, "* ring frequency against DC currents", lines, tstop, ["v(out)"],
                          "dc_gain", workdir)
    hertz = [measure.ring_frequency(wave["time"], wave["v(out)"], start + DC_SETTLE * period,
                                    start + segment, 0.0, corner.vdd) for start in starts]
    gains = {node: (hertz[2 * index + 1] - hertz[2 * index + 2]) / (2.0 * currents[node])
             for index, node in enumerate(nodes)}
    return gains, hertz[0]
