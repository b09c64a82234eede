"""Random jitter estimate of the locked loop"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sdpll import behavioural, decks, fitting, mash, measure, model, phase_noise, spice
from sdpll.trim_table import TRIM_TABLE

CELLS = 32
TARGET_HZ = 4.0e9
STAGE_NODES = fitting.RING_STAGES
RAIL_NODE = "iband"

# Kick transient: trap at 200 steps a cycle, cells stepped to the settled code at LEVELS_AT,
# kicks from KICKS_FROM, one every KICK_SLOT cycles round the six nodes
STEPS_PER_CYCLE = 200
LEVELS_AT = 1e-9
KICKS_FROM = 16e-9
KICKS_PER_NODE = 20
KICK_SLOT = 3
KICK_DECKS = 2
# Largest spread of the kick decks' ring periods, relative
PERIOD_AGREEMENT = 1e-3
KICK_SETTLE = 1.0
KICK_WIDTH = 2e-12
KICK_EDGE = 0.2e-12
STAGE_CHARGE = 5e-15
RAIL_CHARGE = 20e-15
GOLDEN = (5 ** 0.5 - 1) / 2
# Largest edge residual of a kick fit; the typical corner's run leaves about 16 fs
RESIDUAL_LIMIT = 0.3e-12

# Points of the cycle at which the stage devices' noise is taken
CYCLE_POINTS = 60

# Offsets of the estimate
OFFSETS = np.geomspace(1e6, 100e6, 21)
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


def settled_ring(corner, fit, levels, tstop, rail_bias=None):
    """Bias and ring at the fit's band, with the cells stepped to levels at LEVELS_AT.

    rail_bias, where given, stands in for the bias (see kick_bias).
    """
    ports = decks.netlist_ports(corner)
    return decks.ring_bench(corner, ports, fit.ring.band, [levels], [fit.pump1.rest], [LEVELS_AT, tstop],
                            rail_bias)


def kick_bias(corner, fit, workdir):
    """The bias's rail feeders with mf held where the bias alone puts it (behavioural.rail_bias).

    The core and the pump references do not see the ring, and leaving them out of the kick
    decks cut their CPU time by about a fifth at tt with the same sensitivities.
    """
    point = fitting.bias_point(corner, fit.ring.band, fit.ring.rail or fitting.RAIL_GUESS, workdir,
                               nodes=("xbias.mf",))
    log(f"kick decks' bias: the rail feeders alone, with mf held at {point['xbias.mf']:.5f} V")
    return behavioural.rail_bias(behavioural.subckt_text(Path(corner.netlist).read_text(), "bias"),
                                 point["xbias.mf"])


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


def kick_parts(kicks, parts=KICK_DECKS):
    """The schedule cut into parts of whole rounds, each moved to start at the first kick's time."""
    count = len(kicks) // parts
    rounds = len(STAGE_NODES) + 1
    if count * parts != len(kicks) or count % (2 * rounds):
        raise ValueError(f"{len(kicks)} kicks do not split into {parts} parts of whole rounds of both signs")
    first = kicks[0][0]
    cut = []
    for index in range(parts):
        mine = kicks[index * count:(index + 1) * count]
        shift = mine[0][0] - first - (mine[0][0] - first) % (1.0 / TARGET_HZ)
        cut.append([(when - shift, node, charge) for when, node, charge in mine])
    return cut


def sensitivity(corner, fit, levels, workdir):
    """Kick the settled ring at every stage node and its rail, and read each lasting phase shift.

    The schedule runs as KICK_DECKS decks side by side, each from its own settled start.
    """
    period = 1.0 / TARGET_HZ
    parts = kick_parts(kick_schedule(LEVELS_AT + KICKS_FROM, period))
    bias = kick_bias(corner, fit, Path(workdir) / "bias_point")
    names = [f"v({node})" for node in STAGE_NODES] + [f"v({RAIL_NODE})"]

    def run(index):
        kicks = parts[index]
        tstop = kicks[-1][0] + (KICK_SLOT + 2) * period
        lines = settled_ring(corner, fit, levels, tstop, bias)
        for node in list(STAGE_NODES) + [RAIL_NODE]:
            lines.append(kick_source(node.replace(".", "_"), node, [k for k in kicks if k[1] == node]))
        log(f"kick transient {index + 1} of {len(parts)}: {len(kicks)} kicks over {tstop * 1e9:.0f} ns "
            f"at {STEPS_PER_CYCLE} steps a cycle")
        return ring_transient(corner, "* ring impulse sensitivity", lines, tstop, names, f"kicks{index}", workdir)

    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        waves = list(pool.map(run, range(len(parts))))
    return read_sensitivity(list(zip(waves, parts)))


def kick_part(wave, kicks):
    """The lasting shifts of one kick deck, as samples by phase, and its quiet cycle before the kicks."""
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
    if max(residuals) > RESIDUAL_LIMIT:
        raise ValueError(f"an edge train leaves {max(residuals) * 1e15:.0f} fs of residual after the fit, "
                         f"more than {RESIDUAL_LIMIT * 1e15:.0f} fs: an edge was missed or doubled")
    shifts = np.array(shifts)
    period = float(np.mean(periods))

    # An edge lost or added at a kick moves one train by a whole period, which its own fit absorbs
    apart = np.abs(shifts - np.median(shifts, axis=0))
    if np.max(apart) > 0.25 * period:
        raise ValueError(f"one edge train reads a kick {np.max(apart) * 1e12:.1f} ps away from the others: "
                         f"an edge was missed or doubled")
    mean_shift = shifts.mean(axis=0)
    spread = float(np.max(np.std(shifts, axis=0) / np.maximum(np.abs(mean_shift), 1e-18)))
    charges = np.array([k[2] for k in kicks])
    samples = phase_noise.sensitivity(mean_shift, charges, period)

    # Place the stage kicks by their phase after their own node's rising edge
    reference = rises[STAGE_NODES[0]]
    stage_phases, stage_samples = [], []
    for node in STAGE_NODES:
        mine = np.array([k[1] == node for k in kicks])
        middle = kick_times[mine] + KICK_WIDTH / 2
        stage_phases.append(phase_noise.kick_phases(middle, rises[node], period))
        stage_samples.append(samples[mine])
    rail = np.array([k[1] == RAIL_NODE for k in kicks])

    # Take one quiet cycle after the last rising edge of n1 that leaves a whole cycle before the kicks
    start = reference[reference < first - period][-1]
    grid = phase_noise.uniform_phases(CYCLE_POINTS)
    at = start + grid * period
    voltages = {node: np.interp(at, time, wave[f"v({node})"]) for node in STAGE_NODES + (RAIL_NODE,)}
    delays = {node: float(np.mod((rises[node][rises[node] >= start][0] - start) / period, 1.0))
              for node in STAGE_NODES}
    return {"period": period, "residual": float(max(residuals)), "spread": spread,
            "stage_phases": np.concatenate(stage_phases), "stage_samples": np.concatenate(stage_samples),
            "rail_phases": phase_noise.kick_phases(kick_times[rail] + KICK_WIDTH / 2, reference, period),
            "rail_samples": samples[rail], "voltages": voltages, "delays": delays}


def read_sensitivity(parts):
    """Impulse sensitivity of each node from the (wave, kicks) pairs of the kick decks.

    The decks' samples are pooled by phase; the first deck gives the quiet cycle's voltages.
    """
    if not parts:
        raise ValueError("no kick deck to read")
    found = [kick_part(wave, kicks) for wave, kicks in parts]
    periods = np.array([part["period"] for part in found])
    if np.ptp(periods) > PERIOD_AGREEMENT * np.mean(periods):
        raise ValueError("the kick decks' periods disagree: "
                         + ", ".join(f"{value * 1e12:.3f} ps" for value in periods))
    period = float(np.mean(periods))
    pooled = {key: np.concatenate([part[key] for part in found])
              for key in ("stage_phases", "stage_samples", "rail_phases", "rail_samples")}
    grid = phase_noise.uniform_phases(CYCLE_POINTS)
    voltages, delays = found[0]["voltages"], found[0]["delays"]
    nodes = {node: phase_noise.periodic_profile(pooled["stage_phases"], pooled["stage_samples"],
                                                grid - delays[node])
             for node in STAGE_NODES}
    nodes[RAIL_NODE] = phase_noise.periodic_profile(pooled["rail_phases"], pooled["rail_samples"], grid)
    return Sensitivity(period=period, grid=grid, nodes=nodes, voltages=voltages,
                       rail_volts=float(np.mean(voltages[RAIL_NODE])), residual=max(p["residual"] for p in found),
                       spread=max(p["spread"] for p in found), **pooled)


# Device noise at points of a cycle

# One .noise sweep holds the offsets (its first 21 points) and the white density far above them
NOISE_SWEEP = "dec 10 1e6 1e11"
SWEEP_FREQ = np.logspace(6, 11, 51)
VECTORS_A_FILE = 80


def read_sweep(path, names):
    """Densities of a .noise sweep written by wrdata, by name; a sweep other than NOISE_SWEEP fails."""
    data = spice.read_wrdata(Path(path), names)
    if data["time"].size != SWEEP_FREQ.size or not np.allclose(data["time"], SWEEP_FREQ, rtol=1e-6):
        raise spice.SimulationError(f"{Path(path).name}: the noise sweep is not {NOISE_SWEEP}")
    return data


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
    # The spectrum is the plot before the integrated noise that the sweep leaves current
    commands += [f"noise v(out) Vin {NOISE_SWEEP} 1", "setplot previous"]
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
        data = read_sweep(Path(workdir) / name, chunk)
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


# Stationary sources into the rail, prop and the active cell

# Groups of the elements that feed the rail, by instance and name
GROUPS = (("stages", r"xring\.nstage"), ("bias", r"xbias\."), ("branches", r"xring\.n(switch|source)"),
          ("prop", r"xring\.nprop|xcp1\."), ("cell", r"xcell\.|xcp2\."), ("restoring", r"xring\."))
# Inductance that holds the active cell's b at its level for the operating point and lets it float above 10 kHz
HOLD_HENRY = 1e3


def noisy_elements(netlist, instances):
    """Noise vector stems of every transistor and resistor of the given instances, by subcircuit."""
    stems = []
    for instance, subckt in instances.items():
        text = re.sub(r"\n\+", " ", behavioural.subckt_text(netlist, subckt))
        for line in text.splitlines()[1:-1]:
            words = line.split()
            if words and words[0][0].lower() in "nr":
                stems.append(f"{words[0][0].lower()}.{instance}.{words[0].lower()}")
    return stems


def group_of(stem):
    name = stem.split(".", 1)[1]
    for group, pattern in GROUPS:
        if re.match(pattern, name):
            return group
    raise spice.SimulationError(f"no source group for {stem}")


def rail_noise(corner, fit, levels, rail_volts, trims, workdir):
    """Current noise into the rail, held at its running voltage, of every element that feeds it.

    The ring's cell branches see the settled code. The active cell is a storage cell with cp2,
    its b held only at DC, and prop is cp1's, so their noise reaches the rail through Kb and
    Kprop. Returns the densities (A^2/Hz) over SWEEP_FREQ by noise vector stem, and the rail's
    current step for one cell branch (A).
    """
    ports = decks.netlist_ports(corner)
    vdd = corner.vdd
    active = int(np.flatnonzero((levels > 0) & (levels < vdd))[0]) + 1
    ring_nets = {f"b{k}": f"b{k}" for k in range(1, CELLS + 1)}
    ring_nets.update(prop="prop", iband="iband", vcell="vcell", out="out", vdd="vdd", vss="0")
    cp1_nets = {"up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "ibias": "icp1", "prop": "prop",
                "vdd": "vdd", "vss": "0"}
    cp1_nets.update({f"trim{k}": f"trim1_{k}" for k in range(4)})
    cp2_nets, cell_nets = fitting.integral_path_nets()
    cp2_nets.update({"up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd"})
    cell_nets["b"] = f"b{active}"
    lines = [f".param vdd={vdd}", "Vdd vdd 0 {vdd}", "Vin in 0 dc 0 ac 1", "Rin in 0 1k",
             *fitting.bias_lines(ports, fit.ring.band),
             decks.instance("Xring", "ring", ring_nets, ports),
             decks.instance("Xcp1", "cp1", cp1_nets, ports),
             decks.instance("Xcp2", "cp2", cp2_nets, ports),
             decks.instance("Xcell", "storage_cell", cell_nets, ports),
             *fitting.trim_sources("trim1_", trims[0], vdd), *fitting.trim_sources("trim2_", trims[1], vdd),
             f"Vrail iband 0 {rail_volts:.5f}", "Hsense out_noise 0 Vrail 1",
             f"Lhold b{active} bset {HOLD_HENRY:g}", f"Vbset bset 0 {levels[active - 1]:.5f}",
             "Cw_out out 0 {1f*wire_scale}", "Cw_prop prop 0 {1f*wire_scale}",
             f"Cw_b{active} b{active} 0 {{2f*wire_scale}}",
             *[f"Cw_{net} {net} 0 {{8f*wire_scale}}" for net in ("upc", "dncb", "vbp2", "vbn2")],
             "Cw_a a 0 {1f*wire_scale}", "Cw_icp1 icp1 0 {1f*wire_scale}", "Cw_icp2 icp2 0 {1f*wire_scale}",
             fitting.bias_nodeset(corner, fit.ring.band, rail_volts)]
    lines += [f"Vb{k} b{k} 0 {levels[k - 1]:.5f}" for k in range(1, CELLS + 1) if k != active]
    stems = noisy_elements(Path(corner.netlist).read_text(),
                           {"xbias": "bias", "xring": "ring", "xcp1": "cp1", "xcp2": "cp2", "xcell": "storage_cell"})
    commands = ["set sqrnoise", "op", "let rail_now = i(Vrail)", "print rail_now",
                "alter Vbset dc=0", "op", "let rail_on = i(Vrail)", "print rail_on",
                f"alter Vbset dc={vdd}", "op", "let rail_off = i(Vrail)", "print rail_off",
                f"alter Vbset dc={levels[active - 1]:.5f}",
                f"noise v(out_noise) Vin {NOISE_SWEEP} 1", "setplot previous"]
    files = []
    for first in range(0, len(stems), VECTORS_A_FILE):
        files.append(f"rail{len(files)}.txt")
        commands.append(f"wrdata {files[-1]} " + " ".join(f"onoise_{stem}" for stem in stems[first:first + VECTORS_A_FILE]))
    body = "\n".join(lines) + "\n" + spice.control(*commands)
    text = spice.run(spice.deck(corner, "* rail feeders' noise", body), "rail_noise", workdir, expect=files)
    density = {}
    for number, name in enumerate(files):
        chunk = stems[number * VECTORS_A_FILE:(number + 1) * VECTORS_A_FILE]
        data = read_sweep(Path(workdir) / name, chunk)
        density.update({stem: data[stem] for stem in chunk})
    currents = spice.printed(text, ["rail_now", "rail_on", "rail_off"])
    branch = abs(currents["rail_on"] - currents["rail_off"])
    log(f"rail held at {rail_volts:.4f} V: {abs(currents['rail_now']) * 1e3:.3f} mA, one cell branch "
        f"{branch * 1e6:.2f} uA (cell {active})")
    return density, branch


def pump_noise(corner, fit, trims, b_level, workdir):
    """Current noise of cp1 with up and dn on into prop at rest, and of cp2 with up on into a cell's b."""
    ports = decks.netlist_ports(corner)
    vdd = corner.vdd
    results = {}
    cp1_nets = {"up": "vdd", "upb": "0", "dn": "vdd", "dnb": "0", "ibias": "icp1", "prop": "prop",
                "vdd": "vdd", "vss": "0"}
    cp1_nets.update({f"trim{k}": f"trim1_{k}" for k in range(4)})
    cp2_nets, cell_nets = fitting.integral_path_nets()
    cp2_nets.update({"up": "vdd", "upb": "0", "dn": "0", "dnb": "vdd"})
    common = [f".param vdd={vdd}", "Vdd vdd 0 {vdd}", "Vin in 0 dc 0 ac 1", "Rin in 0 1k",
              *fitting.bias_lines(ports, 8), f"Vrail iband 0 {vdd / 2:.4f}",
              "Cw_icp1 icp1 0 {1f*wire_scale}", "Cw_icp2 icp2 0 {1f*wire_scale}",
              fitting.bias_nodeset(corner, 8, vdd / 2)]
    decks_by_pump = {
        "cp1": [decks.instance("Xcp1", "cp1", cp1_nets, ports), *fitting.trim_sources("trim1_", trims[0], vdd),
                "Nicp2 icp2 icp2 vdd vdd pmos_lvt l=40n nfin=4",
                f"Vhold prop 0 {fit.pump1.rest:.5f}"],
        "cp2": [decks.instance("Xcp2", "cp2", cp2_nets, ports), decks.instance("Xcell", "storage_cell", cell_nets, ports),
                *fitting.trim_sources("trim2_", trims[1], vdd), "Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4",
                *[f"Cw_{net} {net} 0 {{8f*wire_scale}}" for net in ("upc", "dncb", "vbp2", "vbn2")],
                "Cw_a a 0 {1f*wire_scale}", f"Vhold b 0 {b_level:.5f}"],
    }
    for pump, lines in decks_by_pump.items():
        body = "\n".join(common + lines + ["Hsense out_noise 0 Vhold 1"]) + "\n" + spice.control(
            "set sqrnoise", f"noise v(out_noise) Vin {NOISE_SWEEP}", "setplot previous",
            "wrdata pump.txt onoise_spectrum")
        folder = Path(workdir) / pump
        spice.run(spice.deck(corner, f"* {pump} noise while on", body), pump, folder, expect=["pump.txt"])
        results[pump] = read_sweep(folder / "pump.txt", ["density"])["density"]
    return results


# The estimate

# The reference's own phase noise is taken as a flat floor at 250 MHz, a good crystal
# oscillator's buffer; it is the one source not simulated here
REFERENCE_DBC = -150.0
SPREAD_CYCLES = 65536
SPREAD_FRAC_MIN = 0.92
SPREAD_HALF = 4000
VCO_GROUPS = ("stages", "bias", "branches", "prop", "cell", "restoring")
FILTER_RESISTOR = "xbias.rfilt"
INPUT_GROUPS = ("pumps", "edges", "reference")


def explicit_capacitance(netlist, subckt, node, cscale, wire_scale=1.0):
    """Sum of the capacitors from node to vss in a subcircuit, with their scale parameters.

    A capacitor to another signal node (the restoring stage's coupling capacitor) is left out.
    """
    total = 0.0
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    for line in behavioural.subckt_text(netlist, subckt).splitlines():
        words = line.partition("$")[0].split()
        if len(words) < 4 or words[0][0].lower() != "c" or node not in (words[1].lower(), words[2].lower()):
            continue
        if "vss" not in (words[1].lower(), words[2].lower()):
            continue
        found = re.fullmatch(r"\{?([0-9.]+)([fpn])\*(cscale|wire_scale)\}?", words[3].lower())
        if not found:
            raise spice.SimulationError(f"{subckt}: cannot read the capacitor {line!r}")
        scale = cscale if found.group(3) == "cscale" else wire_scale
        total += float(found.group(1)) * units[found.group(2)] * scale
    return total


def band_jitter(offsets, density):
    """Integrated jitter of one source's spectrum, zero where it has none."""
    density = np.asarray(density, dtype=float)
    if np.all(density <= 0):
        return 0.0
    return phase_noise.integrated_jitter(offsets, np.maximum(density, 1e-300), TARGET_HZ)


def spread_phase(fit, offsets):
    """Quantisation phase of the MASH 1-1 on the triangle at the divider, in VCO rad^2/Hz."""
    low = mash.frac_word(SPREAD_FRAC_MIN)
    step = (mash.FRAC_ONE - 1 - low) // SPREAD_HALF
    words = model.triangle_words(SPREAD_CYCLES, low, step, half=SPREAD_HALF)
    moduli = 15 + mash.mash11(words)
    ideal = 15 + words / mash.FRAC_ONE
    return phase_noise.mash_phase(moduli, ideal, fit.f_ref, offsets)


def estimate(corner, fit, lock_offset, edge_timing=None):
    """Random jitter of the locked loop at the corner, by source group.

    lock_offset is the model's fb-to-ref offset in steady lock, which sets the pump pulse
    widths. edge_timing, where given, maps a path to its timing density (s^2/Hz) at OFFSETS, or is a
    function that returns that map.
    Returns the printed figures and a record of every spectrum.
    """
    workdir = Path(corner.workdir) / "jitter"
    band = fit.ring.band
    trims = TRIM_TABLE[band]
    levels = model.settled_levels(fit, TARGET_HZ)
    active = int(np.flatnonzero((levels > 0) & (levels < corner.vdd))[0])
    code = float(np.interp(TARGET_HZ, fit.ring.freq, fit.ring.codes))
    offsets = OFFSETS
    netlist = Path(corner.netlist).read_text()

    # Impulse sensitivity of the ring
    sens = sensitivity(corner, fit, levels, workdir / "kicks")
    log(f"kicks: period {sens.period * 1e12:.2f} ps, edge residual {sens.residual * 1e15:.1f} fs, "
        f"rail {sens.rail_volts:.4f} V")
    h = {node.split(".")[-1]: profile for node, profile in sens.nodes.items()}
    h["vdd"] = h["vss"] = np.zeros(CYCLE_POINTS)

    # Stage devices over the cycle
    stage = subckt_devices(netlist, "ring", r"stage")
    voltages = {node.split(".")[-1]: volts for node, volts in sens.voltages.items()}
    voltages["vdd"] = np.full(CYCLE_POINTS, corner.vdd)
    voltages["vss"] = np.zeros(CYCLE_POINTS)
    density, cdd, cgg = device_noise(corner, stage, voltages, workdir / "stages", "stage_noise")
    white, flicker = split_density(density)
    devices = {}
    for index, device in enumerate(stage):
        effective = h[device.drain] - h[device.source]
        coefficient = (phase_noise.white_cyclostationary(effective, white[index])
                       + phase_noise.flicker_cyclostationary(effective, flicker[index]))
        devices[f"xring.{device.name}"] = ("stages", phase_noise.phase_from_coefficient(offsets, coefficient))

    # Gamma of a stage node, with q_max from its charge swing
    node = "n1"
    driving = [i for i, d in enumerate(stage) if d.drain == node]
    loading = [i for i, d in enumerate(stage) if d.gate == node]
    capacitance = (np.mean(cdd[driving].sum(axis=0) + cgg[loading].sum(axis=0))
                   + explicit_capacitance(netlist, "ring", node, corner.cscale))
    q_max = capacitance * float(np.ptp(voltages[node]))

    # Stationary sources into the rail
    rail_density, branch = rail_noise(corner, fit, levels, sens.rail_volts, trims, workdir / "rail")
    power = phase_noise.fourier_power(h["iband"], HARMONICS)
    harmonics = TARGET_HZ * np.arange(1, HARMONICS + 1)
    for stem, values in rail_density.items():
        group = group_of(stem)
        if group == "stages":
            continue
        at_harmonics = np.exp(np.interp(np.log(harmonics), np.log(SWEEP_FREQ), np.log(np.maximum(values, 1e-300))))
        coefficient = phase_noise.stationary(power, values[:offsets.size], at_harmonics)
        devices[stem.split(".", 1)[1]] = (group, phase_noise.phase_from_coefficient(offsets, coefficient))
    dfdi = fit.ring.kstep(code) / branch
    rail_check = float(np.mean(h["iband"]) / (2 * np.pi * dfdi))

    # Pumps while on, referred to the PFD
    widths = fit.pulses.widths(lock_offset)
    pumps = pump_noise(corner, fit, trims, levels[active], workdir / "pumps")
    i_up, i_down = fit.pump1.currents(fit.pump1.rest, trims[0])
    cp1_white, cp1_flicker = split_density(pumps["cp1"])
    timing = {"cp1": phase_noise.pump_timing(cp1_white, cp1_flicker, max(widths[0], widths[1]),
                                             0.5 * (i_up + i_down), fit.f_ref)}
    # The edge paths may still be running on another worker
    if callable(edge_timing):
        edge_timing = edge_timing()
    for path, values in (edge_timing or {}).items():
        timing[path] = np.asarray(values, dtype=float)

    # cp2 moves only the active cell, so its noise while on is a charge on b, seen through Kb
    duty = (widths[2] + widths[3]) * fit.f_ref
    cp2_white, cp2_flicker = split_density(pumps["cp2"])
    kb = fit.ring.kstep(code) * fit.cells.slope(levels[active])
    on_b = (cp2_white * duty + cp2_flicker * duty ** 2) / (2 * np.pi * offsets * fit.cells.capacitance) ** 2
    devices["cp2"] = ("cell", phase_noise.phase_from_frequency(offsets, kb ** 2 * on_b))

    # Shape every source by the loop at the table's trims
    gains = model.loop_gains(fit, *trims, levels[active], 1, code)
    closed = model.closed_loop(gains, offsets)
    vco = phase_noise.vco_shaping(closed)
    into = phase_noise.input_shaping(closed, fit.ratio)
    free = {group: np.zeros(offsets.size) for group in VCO_GROUPS}
    shaped = {group: np.zeros(offsets.size) for group in VCO_GROUPS + INPUT_GROUPS}
    shares = {}
    for name, (group, spectrum) in devices.items():
        free[group] += spectrum
        shaped[group] += vco * spectrum
        shares[name] = band_jitter(offsets, vco * spectrum)
    for path, values in timing.items():
        group = "pumps" if path == "cp1" else "edges"
        spectrum = into * phase_noise.phase_from_timing(values, fit.f_ref)
        shaped[group] += spectrum
        shares[path] = band_jitter(offsets, spectrum)
    reference = np.full(offsets.size, 2 * 10 ** (REFERENCE_DBC / 10))
    shaped["reference"] = into * reference
    total = sum(shaped.values())
    spread = np.abs(closed) ** 2 * spread_phase(fit, offsets)
    ring_free = sum(free.values())

    figures = {"jitter_rms_ps": band_jitter(offsets, total) * 1e12,
               "jitter_ssc_rms_ps": band_jitter(offsets, total + spread) * 1e12}
    for group in VCO_GROUPS + INPUT_GROUPS:
        figures[f"jitter_{group}_ps"] = band_jitter(offsets, shaped[group]) * 1e12
    if FILTER_RESISTOR not in shares:
        raise spice.SimulationError(f"no noise of the core filter's resistor {FILTER_RESISTOR} in the rail deck")
    figures["jitter_filter_ps"] = shares[FILTER_RESISTOR] * 1e12
    figures["ring_l1mhz_dbc"] = float(phase_noise.single_sideband_dbc(ring_free[:1])[0])
    figures["gamma_rms_stage"] = float(np.sqrt(np.mean(h[node] ** 2))) * q_max
    figures["gamma_dc_stage"] = float(np.mean(h[node])) * q_max
    figures["rail_dc_check"] = rail_check

    # Log the largest contributors
    log(f"stage node {node}: {capacitance * 1e15:.1f} fF, swing {np.ptp(voltages[node]):.3f} V, "
        f"h rms {np.sqrt(np.mean(h[node] ** 2)):.3g} and dc {np.mean(h[node]):.3g} rad/C; rail h dc "
        f"{np.mean(h['iband']):.3g} rad/C against 2 pi df/dI {2 * np.pi * dfdi:.3g} from the cell step")
    log(f"loop at trims {trims}: bandwidth {model.bandwidth_peaking(gains)[0] / 1e6:.2f} MHz; "
        f"pulses at {lock_offset * 1e12:.1f} ps: up {widths[0] * 1e12:.1f}, dn {widths[1] * 1e12:.1f}, "
        f"net {(widths[2] + widths[3]) * 1e12:.1f} ps")
    log(f"bias group {figures['jitter_bias_ps']:.3f} ps of {figures['jitter_rms_ps']:.3f} ps; the core filter's "
        f"resistor {FILTER_RESISTOR} alone {figures['jitter_filter_ps']:.3f} ps")
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    log("largest sources after the loop, ps: " + ", ".join(f"{name} {value * 1e12:.3f}"
                                                             for name, value in ranked[:12]))
    record = {"corner": corner.name, "band": band, "trims": list(trims), "offsets_hz": offsets.tolist(),
              "ring_free": ring_free.tolist(), "free": {g: v.tolist() for g, v in free.items()},
              "shaped": {g: v.tolist() for g, v in shaped.items()}, "spread": spread.tolist(),
              "total": total.tolist(), "shares_ps": {n: v * 1e12 for n, v in ranked},
              "figures": figures}
    return figures, record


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
