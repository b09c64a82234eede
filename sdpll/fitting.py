"""Block fits and loop figures of the model"""

import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sdpll import behavioural, decks, measure, model, spice
from sdpll.trim_table import TRIM_TABLE

CELLS = 32
BANDS = 16
TARGET_HZ = 4.0e9
F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 16

SEARCH_SETTLE = 2e-9
# Settle each code for 2 ns, since 0.4 ns left the fitted ring 2 to 2.7 MHz slow
TABLE_SETTLE = 2e-9
WINDOW = 1.9e-9
TABLE_CODES = tuple(range(0, CELLS + 1, 2))
PROP_STEPS = (-0.17, -0.12, -0.08, -0.04, 0.0, 0.04, 0.08, 0.12, 0.17)
B_STEP = 0.01

PULSE_PERIOD = 1e-9
PULSE_OFFSETS_PS = (-150, -60, -30, -20, -12, -8, -5, -3, -2, -1, 0, 1, 2, 3, 5, 8, 12, 20, 30, 60, 150)
PULSE_MAX_STEP = 5e-12
SOURCE_OHMS = 1000
OTHER_CELLS = 31

PRE_CYCLES = 1500
LOCK_CYCLES = 12500
SPREAD_CYCLES = 8000
SPREAD_PRE_CYCLES = 1000
WINDOW_CYCLES = 250
SPREAD_FRAC_MIN = 0.92
START_LEAD = 100e-12

# Area estimate, since nothing is drawn. A device takes its fins at a 27 nm pitch by its
# length plus one 54 nm gate pitch, doubled for diffusion breaks and spacing. A capacitor
# takes 2 fF/um2 of metal stack, and a resistor 500 Ohm a square at 100 nm width. Wire
# loads are left out.
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
DEVICE_SPACING = 2.0
CAP_FF_PER_UM2 = 2.0
RES_OHM_PER_SQUARE = 500.0
RES_WIDTH_UM = 0.1


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def child_cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def bits(value):
    return [(value >> bit) & 1 for bit in range(4)]


# Ring: band search, code table and prop

def mid_code_meter(corner, rest):
    """A function that measures a band's mid-code frequency once, and the table it fills."""
    measured = {}

    def mid_code(band):
        if not 0 <= band < BANDS:
            raise spice.SimulationError(f"band {band} outside 0..{BANDS - 1}")
        if band not in measured:
            hertz, _ = decks.ring_segments(corner, f"search_band{band:02d}", band, [CELLS // 2],
                                           [rest], SEARCH_SETTLE, WINDOW)[0]
            measured[band] = hertz
            log(f"search: band {band} mid-code {hertz / 1e9:.4f} GHz")
        return measured[band]

    return mid_code, measured


def search_band(mid_code):
    """Successive approximation on the mid-code, MSB first, then the nearer of the band and the next one."""
    band = 0
    for bit in reversed(range(4)):
        trial = band | (1 << bit)
        if mid_code(trial) <= TARGET_HZ:
            band = trial
    candidates = [band] + ([band + 1] if band + 1 < BANDS else [])
    return min(candidates, key=lambda b: abs(mid_code(b) - TARGET_HZ))


def fit_ring(corner, band, rest):
    """Frequency over the code at prop rest, then over prop at the code nearest 4.0 GHz."""
    codes = list(TABLE_CODES)
    results = decks.ring_segments(corner, "ring_table", band, codes, [rest] * len(codes),
                                  TABLE_SETTLE, WINDOW)
    freq = np.array([hertz for hertz, _ in results])
    rails = np.array([rail for _, rail in results])
    if np.any(np.diff(freq) <= 0):
        raise spice.SimulationError("the ring does not speed up with every code step: "
                                    + ", ".join(f"{f / 1e9:.4f}" for f in freq))
    if not freq[0] <= TARGET_HZ <= freq[-1]:
        raise spice.SimulationError(f"band {band} spans {freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f} GHz, "
                                    f"which misses 4.0 GHz")
    lock_code = int(round(float(np.interp(TARGET_HZ, freq, codes))))
    log(f"band {band}: {freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f} GHz, 4.0 GHz near code {lock_code}")

    props = [rest + step for step in PROP_STEPS]
    prop_results = decks.ring_segments(corner, "ring_prop", band, [lock_code] * len(props), props,
                                       TABLE_SETTLE, WINDOW)
    prop_freq = np.array([hertz for hertz, _ in prop_results])
    rail = float(np.interp(lock_code, codes, rails))
    ring = model.Ring(band=band, codes=np.array(codes, dtype=float), freq=freq, prop=np.array(props),
                      prop_freq=prop_freq, prop_rest=rest, rail=rail)
    return ring, lock_code, rail


# DC sweeps

def sweep_file(workdir, name, columns):
    return spice.read_wrdata(Path(workdir) / name, columns)


def bias_lines(ports, band, band_prefix="band"):
    nets = {f"band{k}": f"{band_prefix}{k}" for k in range(4)}
    nets.update(preset="0", iband="iband", vcell="vcell", icp1="icp1", icp2="icp2", vdd="vdd", vss="0")
    lines = [decks.instance("Xbias", "bias", nets, ports)]
    lines += [f"Vband{k} {band_prefix}{k} 0 {{{'vdd' if level else 0}}}"
              for k, level in enumerate(bits(band))]
    return lines


# Nodes of the bias core and its mirror, whose self-biased loop has a second, dead solution, with
# the filtered line, and of the two replica amplifiers, whose loops the solver can miss at ff. A hint
# of the amplifiers' inner nodes as well helped cp1's and the pulse decks at ff with the first
# rebuilt bias and stopped the rail's noise deck with the second, so decks take the outputs alone.
BIAS_CORE_NODES = ("xbias.b", "xbias.a", "xbias.g", "xbias.m", "xbias.mf")
BIAS_HINT = BIAS_CORE_NODES + ("xbias.vband", "xbias.vbrep", "xbias.vcrep", "vcell")
BIAS_NODES = BIAS_HINT + ("xbias.vbd", "xbias.vbtail", "xbias.vcd", "xbias.vctail")


def bias_point(corner, band, rail, workdir=None, nodes=BIAS_NODES, vdd=None):
    """The bias solved alone at band, with the rail held at rail: the voltage of each of the nodes.

    vdd, when given, replaces the corner's supply.

    The bias solved alone converges where a deck that holds it with more blocks may not: with
    cp2 at code 14, the storage cell's and the pulse decks at ff stopped on "trouble with node
    xbias.b" or a failed transient operating point. With the replica amplifiers, cp1's trim steps
    and the pulse deck at ff failed again until the hint held the amplifiers' nodes too. The bias
    alone takes a guess of its core and a 1 TOhm shunt on every node, without which its own
    operating point failed at some bands of the fast corner; the shunt moves mf by about 1 uV.
    """
    names = [f"v_{node.split('.')[-1]}" for node in nodes]
    commands = ["op"] + [f"let {name} = v({node})" for name, node in zip(names, nodes)]
    commands += [f"print {name}" for name in names]
    text = spice.run(bias_alone_deck(corner, band, rail, commands, vdd), "bias",
                     Path(workdir or tempfile.mkdtemp(prefix="bias_point_", dir=corner.workdir)))
    values = spice.printed(text, names)
    return {node: values[name] for name, node in zip(names, nodes)}


def bias_alone_deck(corner, band, rail, commands, vdd=None):
    """The deck of the bias alone at band with the rail held at rail, and its control commands."""
    ports = decks.netlist_ports(corner)
    vdd = corner.vdd if vdd is None else vdd
    lines = [f".param vdd={vdd}", "Vdd vdd 0 {vdd}", *bias_lines(ports, band),
             f"Vrail iband 0 {rail:.4f}",
             "Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4", "Nicp2 icp2 icp2 vdd vdd pmos_lvt l=40n nfin=4",
             f".nodeset v(xbias.a)=0.35 v(xbias.b)=0.26 v(xbias.g)={vdd - 0.43:.3f} v(xbias.m)=0.39 v(xbias.mf)=0.39",
             ".option rshunt=1e12"]
    body = "\n".join(lines) + "\n" + spice.control(*commands)
    return spice.deck(corner, "* bias operating point", body)


def bias_state(corner, band, rail, workdir):
    """Every node's voltage of the bias solved alone at band with the rail held at rail."""
    commands = ["op", "set filetype=ascii", "write bias_state.raw"]
    spice.run(bias_alone_deck(corner, band, rail, commands), "bias_state", Path(workdir), expect=["bias_state.raw"])
    return {name: float(values[0]) for name, values in spice.read_raw(Path(workdir) / "bias_state.raw").items()}


def bias_nodeset(corner, band, rail, workdir=None, nodes=BIAS_HINT, vdd=None):
    """A .nodeset line that holds the given nodes of the bias at its own operating point."""
    point = bias_point(corner, band, rail, workdir, nodes, vdd)
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in point.items())


RING_STAGES = ("xring.n1", "xring.n2", "xring.n3", "xring.n4", "xring.n5")
RAIL_GUESS = 0.40


def ring_nodeset(corner, band, workdir, vdd=None, bias=True):
    """A .nodeset line for a deck of the ring and bias: the bias solved alone, the rail and the stages.

    The stages are guessed at half the rail, where the ring's operating point sits; a guess of
    one stage at ground with the amplifiers in the bias failed the fast corner's operating point.
    Without bias, the line holds the rail and the stages alone.
    """
    stages = f"v(iband)={RAIL_GUESS} " + " ".join(f"v({node})={RAIL_GUESS / 2:.3f}" for node in RING_STAGES)
    if not bias:
        return ".nodeset " + stages
    return bias_nodeset(corner, band, RAIL_GUESS, workdir, BIAS_NODES, vdd) + " " + stages


def trim_sources(prefix, code, vdd):
    return [f"V{prefix}{k} {prefix}{k} 0 {vdd if level else 0.0}" for k, level in enumerate(bits(code))]


def trim_alters(prefix, code, vdd):
    return [f"alter V{prefix}{k} dc={vdd if level else 0.0}" for k, level in enumerate(bits(code))]


def branch_share(corner, band, code, rail, rest):
    """Share of one cell branch's current against its b, with the ring rail held at its running level."""
    ports = decks.netlist_ports(corner)
    vdd = corner.vdd
    active = code + 1
    ring_nets = {f"b{k}": f"b{k}" for k in range(1, CELLS + 1)}
    ring_nets.update(prop="prop", iband="iband", vcell="vcell", out="out", vdd="vdd", vss="0")
    lines = [f".param vdd={vdd}", "Vdd vdd 0 {vdd}", *bias_lines(ports, band),
             decks.instance("Xring", "ring", ring_nets, ports),
             f"Vrail iband 0 {rail:.4f}", f"Vprop prop 0 {rest:.4f}",
             "Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4",
             "Nicp2 icp2 icp2 vdd vdd pmos_lvt l=40n nfin=4",
             "Cw_out out 0 {1f*wire_scale}"]
    for cell in range(1, CELLS + 1):
        if cell == active:
            lines.append(f"Vsweep b{cell} 0 dc {vdd / 2:.4f} ac 1")
        else:
            lines.append(f"Vb{cell} b{cell} 0 {0.0 if cell < active else vdd}")
    body = "\n".join(lines) + "\n" + spice.control(
        f"dc Vsweep 0 {vdd:.4f} {B_STEP}", "wrdata branch.txt i(Vrail)",
        "ac lin 1 100meg 100meg", "let cgate = abs(imag(i(Vsweep)))/(2*pi*1e8)", "print cgate")
    workdir = Path(corner.workdir) / "branch"
    text = spice.run(spice.deck(corner, "* model fit, cell branch", body), "branch", workdir,
                     expect=["branch.txt"])
    data = sweep_file(workdir, "branch.txt", ["i"])
    b, current = data["time"], data["i"]
    span = current[0] - current[-1]
    if abs(span) < 1e-7:
        raise spice.SimulationError(f"cell {active}'s branch changes the rail current by only {span:.3g} A")
    share = (current - current[-1]) / span
    gate = spice.printed(text, ["cgate"])["cgate"]
    log(f"branch of cell {active}: {abs(span) * 1e6:.2f} uA, half on at "
        f"{float(np.interp(0.5, share[::-1], b[::-1])):.3f} V, gate load {gate * 1e15:.2f} fF")
    return b, share, gate


def integral_path_nets():
    """Nets of cp2 and one active storage cell, by port name."""
    cp2_nets = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ibias": "icp2", "upc": "upc",
                "dncb": "dncb", "vbp2": "vbp2", "vbn2": "vbn2", "vdd": "vdd", "vss": "0"}
    cp2_nets.update({f"trim{k}": f"trim2_{k}" for k in range(4)})
    cell_nets = {"l": "vdd", "h": "0", "a": "a", "b": "b", "upc": "upc", "dncb": "dncb",
                 "vbp2": "vbp2", "vbn2": "vbn2", "plo": "0", "phi": "0", "vdd": "vdd", "vss": "0"}
    return cp2_nets, cell_nets


def cell_sweeps(corner):
    """One active cell fed by cp2 and the bias: up, down and static current against b, and trims."""
    ports = decks.netlist_ports(corner)
    vdd = corner.vdd
    cp2_nets, cell_nets = integral_path_nets()
    lines = [f".param vdd={vdd}", "Vdd vdd 0 {vdd}", *bias_lines(ports, 8),
             f"Vrail iband 0 {vdd / 2:.4f}",
             "Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4",
             decks.instance("Xcp2", "cp2", cp2_nets, ports),
             decks.instance("Xcell", "storage_cell", cell_nets, ports),
             *trim_sources("trim2_", model.CP2_NOMINAL, vdd),
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             f"Vb b 0 dc {vdd / 2:.4f} ac 1",
             "Cw_b b 0 {2f*wire_scale}", "Cw_a a 0 {1f*wire_scale}",
             bias_nodeset(corner, 8, vdd / 2)]
    up_on = [f"alter Vup dc={vdd}", "alter Vupb dc=0"]
    up_off = ["alter Vup dc=0", f"alter Vupb dc={vdd}"]
    dn_on = [f"alter Vdn dc={vdd}", "alter Vdnb dc=0"]
    dn_off = ["alter Vdn dc=0", f"alter Vdnb dc={vdd}"]
    sweep = f"dc Vb 0 {vdd:.4f} {B_STEP}"
    commands = [sweep, "wrdata static.txt i(Vb) v(a)",
                *up_on, sweep, "wrdata up.txt i(Vb)", *up_off,
                *dn_on, sweep, "wrdata down.txt i(Vb)", *dn_off,
                "ac lin 1 100meg 100meg", "let ccell = abs(imag(i(Vb)))/(2*pi*1e8)", "print ccell"]

    # Step the trim code with up on at mid-swing
    commands += ["op", "let trim_off = i(Vb)", "print trim_off", *up_on]
    for code in range(model.TRIM_CODES):
        commands += [*trim_alters("trim2_", code, vdd), "op", f"let trim2_{code} = i(Vb)", f"print trim2_{code}"]
    body = "\n".join(lines) + "\n" + spice.control(*commands)
    workdir = Path(corner.workdir) / "cell"
    text = spice.run(spice.deck(corner, "* model fit, storage cell", body), "cell", workdir,
                     expect=["static.txt", "up.txt", "down.txt"])
    static = sweep_file(workdir, "static.txt", ["i", "a"])
    up = sweep_file(workdir, "up.txt", ["i"])
    down = sweep_file(workdir, "down.txt", ["i"])
    b = static["time"]
    names = ["ccell", "trim_off"] + [f"trim2_{code}" for code in range(model.TRIM_CODES)]
    values = spice.printed(text, names)

    # i(Vb) is the current that the cell drives into b
    i_static = static["i"]
    i_up = -(up["i"] - i_static)
    i_down = down["i"] - i_static
    crossing = measure.crossings(b, static["a"], vdd / 2, "fall")
    if crossing.size != 1:
        raise spice.SimulationError(f"the threshold inverter crossed {crossing.size} times over b")
    trim = np.array([-(values[f"trim2_{code}"] - values["trim_off"]) for code in range(model.TRIM_CODES)])
    log(f"cell: up {np.interp(vdd / 2, b, i_up) * 1e6:.3f} uA, down {np.interp(vdd / 2, b, i_down) * 1e6:.3f} uA "
        f"at mid-swing, static {np.interp(0.1, b, i_static) * 1e9:+.2f} nA at 0.1 V and "
        f"{np.interp(vdd - 0.1, b, i_static) * 1e9:+.2f} nA at {vdd - 0.1:.2f} V, "
        f"threshold {crossing[0]:.3f} V, {values['ccell'] * 1e15:.1f} fF")
    return b, i_up, i_down, i_static, float(crossing[0]), values["ccell"], trim


def cp1_sweeps(corner):
    """cp1 current against prop with up or dn on, the prop divider, the prop capacitance and trims."""
    ports = decks.netlist_ports(corner)
    vdd = corner.vdd
    nets = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ibias": "icp1", "prop": "prop",
            "vdd": "vdd", "vss": "0"}
    nets.update({f"trim{k}": f"trim1_{k}" for k in range(4)})
    lines = [f".param vdd={vdd}", "Vdd vdd 0 {vdd}", *bias_lines(ports, 8),
             f"Vrail iband 0 {vdd / 2:.4f}",
             "Nicp2 icp2 icp2 vdd vdd pmos_lvt l=40n nfin=4",
             decks.instance("Xcp1", "cp1", nets, ports),
             *trim_sources("trim1_", model.CP1_NOMINAL, vdd),
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             f"Vprop prop 0 dc {vdd / 2:.4f} ac 1", "Cw_prop prop 0 {1f*wire_scale}",
             bias_nodeset(corner, 8, vdd / 2)]
    up_on = [f"alter Vup dc={vdd}", "alter Vupb dc=0"]
    up_off = ["alter Vup dc=0", f"alter Vupb dc={vdd}"]
    dn_on = [f"alter Vdn dc={vdd}", "alter Vdnb dc=0"]
    dn_off = ["alter Vdn dc=0", f"alter Vdnb dc={vdd}"]
    sweep = f"dc Vprop 0 {vdd:.4f} {B_STEP}"
    commands = [sweep, "wrdata off.txt i(Vprop)",
                *up_on, sweep, "wrdata up.txt i(Vprop)", *up_off,
                *dn_on, sweep, "wrdata down.txt i(Vprop)", *dn_off,
                "ac lin 1 10meg 10meg", "let cprop = abs(imag(i(Vprop)))/(2*pi*1e7)", "print cprop",
                "op", "let trim_off = i(Vprop)", "print trim_off", *up_on]
    for code in range(model.TRIM_CODES):
        commands += [*trim_alters("trim1_", code, vdd), "op", f"let trim1_{code} = i(Vprop)",
                     f"print trim1_{code}"]
    body = "\n".join(lines) + "\n" + spice.control(*commands)
    workdir = Path(corner.workdir) / "cp1"
    text = spice.run(spice.deck(corner, "* model fit, cp1", body), "cp1", workdir,
                     expect=["off.txt", "up.txt", "down.txt"])
    off = sweep_file(workdir, "off.txt", ["i"])
    up = sweep_file(workdir, "up.txt", ["i"])
    down = sweep_file(workdir, "down.txt", ["i"])
    prop = off["time"]
    values = spice.printed(text, ["cprop", "trim_off"] + [f"trim1_{code}" for code in range(model.TRIM_CODES)])

    # The divider's rest and resistance from the current with both switches off
    rests = measure.crossings(prop, -off["i"], 0.0, "rise")
    if rests.size != 1:
        raise spice.SimulationError(f"the prop divider's current crosses zero {rests.size} times")
    rest = float(rests[0])
    near = np.abs(prop - rest) <= 0.1
    resistance = -1.0 / float(np.polyfit(prop[near], off["i"][near], 1)[0])
    i_up = -(up["i"] - off["i"])
    i_down = down["i"] - off["i"]
    trim = np.array([-(values[f"trim1_{code}"] - values["trim_off"]) for code in range(model.TRIM_CODES)])
    log(f"cp1: rest {rest:.4f} V, R {resistance:.0f} Ohm, C {values['cprop'] * 1e12:.3f} pF, "
        f"up {np.interp(rest, prop, i_up) * 1e6:.2f} uA, down {np.interp(rest, prop, i_down) * 1e6:.2f} uA")
    keep = (prop > 0.02) & (prop < vdd - 0.02)
    return model.Pump1(prop=prop[keep], up=i_up[keep], down=i_down[keep], rest=rest,
                       resistance=resistance, capacitance=values["cprop"], trim=trim)


# PFD and pump pulses

def clock_pwl(rises, falls, vdd):
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points += [f"{rise:.6e} 0", f"{rise + decks.EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}",
                   f"{fall + decks.EDGE:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


# The PFD's ports on the nets of the pulse bench, named as its own
PFD_NETS = {"ref": "ref", "fb": "fb", "en": "en", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
            "vdd": "vdd", "vss": "0"}


def pulse_bench(corner, ports, drive):
    """Bias core and pump references, PFD, cp1, cp2 and a storage cell at the nominal trims, with en rising at 1 ns.

    drive holds the lines that drive ref and fb.
    """
    vdd = corner.vdd
    cp1_nets = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ibias": "icp1", "prop": "prop",
                "vdd": "vdd", "vss": "0"}
    cp1_nets.update({f"trim{k}": f"trim1_{k}" for k in range(4)})
    cp2_nets, cell_nets = integral_path_nets()
    # Keep only the bias's core and pump references, since the rail feeders feed nothing here
    pumps = behavioural.pump_bias(behavioural.subckt_text(Path(corner.netlist).read_text(), "bias"))
    band = [line for line in bias_lines(ports, 8) if not line.startswith("Xbias ")]
    lines = [f".param vdd={vdd}", "Vdd vdd 0 {vdd}", pumps,
             "Xbias band0 band1 band2 band3 0 iband vcell icp1 icp2 vdd 0 bias_pumps", *band,
             f"Vrail iband 0 {vdd / 2:.4f}",
             decks.instance("Xpfd", "pfd", PFD_NETS, ports),
             decks.instance("Xcp1", "cp1", cp1_nets, ports),
             decks.instance("Xcp2", "cp2", cp2_nets, ports),
             decks.instance("Xcell", "storage_cell", cell_nets, ports),
             *trim_sources("trim1_", model.CP1_NOMINAL, vdd), *trim_sources("trim2_", model.CP2_NOMINAL, vdd),
             *drive,
             f"Ven en_src 0 PWL(0 0 1e-9 0 {1e-9 + decks.EDGE:.4e} {vdd})", f"Ren en_src en {SOURCE_OHMS}",
             f"Vb b 0 {vdd / 2:.4f}",
             f"Cload_upc upc 0 {OTHER_CELLS * behavioural.GATE_FF_PER_FIN * 2:.3f}f",
             f"Cload_dncb dncb vdd {OTHER_CELLS * behavioural.GATE_FF_PER_FIN * 2:.3f}f",
             *[f"Cw_{net} {net} 0 {{1f*wire_scale}}" for net in ("ref", "fb", "en", "up", "upb", "dn", "dnb",
                                                                  "prop", "icp1", "icp2")],
             *[f"Cw_{net} {net} 0 {{8f*wire_scale}}" for net in ("upc", "dncb", "vbp2", "vbn2")],
             "Cw_a a 0 {1f*wire_scale}",
             # Shunt every node by 1 TOhm, since a cell slip at ff left the operating point unsolved
             ".option method=trap chgtol=1e-18 rshunt=1e12",
             bias_nodeset(corner, 8, vdd / 2, nodes=BIAS_CORE_NODES)]
    return lines


def pulse_widths(corner):
    """Gate widths of cp1 and cp2 against the PFD error, from one transient of the PFD, cp1 and cp2."""
    ports = decks.netlist_ports(corner)
    vdd = corner.vdd
    offsets = np.array(PULSE_OFFSETS_PS) * 1e-12
    first = 2e-9
    refs = first + PULSE_PERIOD * np.arange(offsets.size)
    fbs = refs + offsets
    falls = refs + PULSE_PERIOD / 2
    stop = refs[-1] + PULSE_PERIOD
    drive = [f"Vref ref_src 0 {clock_pwl(refs, falls, vdd)}", f"Rref ref_src ref {SOURCE_OHMS}",
             f"Vfb fb_src 0 {clock_pwl(fbs, falls, vdd)}", f"Rfb fb_src fb {SOURCE_OHMS}"]
    lines = pulse_bench(corner, ports, drive)
    names = ["v(up)", "v(dnb)", "v(upc)", "v(dncb)"]
    body = "\n".join(lines) + "\n" + spice.control(f"tran 1p {stop:.6e} 0 {PULSE_MAX_STEP:.3g}",
                                                   "wrdata pulses.txt " + " ".join(names))
    workdir = Path(corner.workdir) / "pulses"
    spice.run(spice.deck(corner, "* model fit, PFD and pump pulses", body), "pulses", workdir,
              expect=["pulses.txt"])
    wave = spice.read_wrdata(workdir / "pulses.txt", names)
    spice.check_end(wave, stop, PULSE_MAX_STEP)
    starts = refs - PULSE_PERIOD / 4
    stops = refs + PULSE_PERIOD / 4
    widths = {
        "up": measure.pulse_widths(wave["time"], wave["v(up)"], starts, stops, 0.0, vdd),
        "down": measure.pulse_widths(wave["time"], wave["v(dnb)"], starts, stops, 0.0, vdd, invert=True),
        "upc": measure.pulse_widths(wave["time"], wave["v(upc)"], starts, stops, 0.0, vdd),
        "dnc": measure.pulse_widths(wave["time"], wave["v(dncb)"], starts, stops, 0.0, vdd, invert=True),
    }
    pulses = model.Pulses(dt=offsets, **widths)
    zero = int(np.flatnonzero(offsets == 0)[0])
    log(f"pulses at dt = 0: up {widths['up'][zero] * 1e12:.1f} ps, dn {widths['down'][zero] * 1e12:.1f} ps, "
        f"upc {widths['upc'][zero] * 1e12:.2f} ps, dnc {widths['dnc'][zero] * 1e12:.2f} ps; "
        f"cp2 dead zone {pulses.dead_zone() * 1e12:.1f} ps")
    return pulses


# Area

def analog_area_um2(corner):
    """Estimated area of the top level from the fins, lengths, capacitors and resistors of its netlist."""
    text = "\n".join(Path(path).read_text() for path in
                     [corner.netlist] + [spice.CIRCUITS / f"{parent}.sp" for parent in spice.PARENTS])
    bodies = {}
    name = None
    for raw in re.sub(r"\n\+", " ", text).splitlines():
        words = raw.partition("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            bodies[name].append(words)
    if "sdpll" not in bodies:
        raise spice.SimulationError("no sdpll top level for the area estimate")

    def value(word):
        word = word.strip("{}").lower().split("*")[0]
        found = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", word)
        if not found:
            raise spice.SimulationError(f"cannot read the value {word!r}")
        scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
        return float(found.group(1)) * scale[found.group(2)]

    def area(cell, depth=0):
        if depth > 8:
            raise spice.SimulationError("subcircuit nesting too deep")
        total = 0.0
        for words in bodies[cell]:
            kind = words[0][0].lower()
            if kind == "n":
                params = dict(w.lower().split("=", 1) for w in words if "=" in w)
                length = value(params["l"]) * 1e6
                total += (DEVICE_SPACING * int(params["nfin"]) * FIN_PITCH_UM
                          * (length + GATE_PITCH_UM))
            elif kind == "c" and not words[0].lower().startswith("cw_"):
                total += value(words[3]) * 1e15 / CAP_FF_PER_UM2
            elif kind == "r":
                squares = value(words[3]) / RES_OHM_PER_SQUARE
                total += squares * RES_WIDTH_UM ** 2
            elif kind == "x":
                total += area(words[-1].lower(), depth + 1)
        return total

    return area("sdpll")


# Model runs

def spread_figures(fit, trims, start_levels):
    """Depth and profile error of the 1 us averaged output frequency over one triangle."""
    loop = model.Loop(fit, *trims)
    state = loop.start(start_levels, fit.pump1.rest, 0.0)
    loop.run(state, SPREAD_PRE_CYCLES)
    moduli = model.spread_moduli(SPREAD_CYCLES + WINDOW_CYCLES + 1, SPREAD_FRAC_MIN)
    record = loop.run(state, moduli.size, moduli=moduli)
    counts = record.moduli[:-1]
    times, freqs = measure.moving_average_frequency(record.fb, counts, WINDOW_CYCLES)
    top = RATIO * F_REF
    depth_ideal = (1.0 - SPREAD_FRAC_MIN) * F_REF
    depth_pct, error_pct, _, _ = measure.spread_profile(times, freqs, SPREAD_CYCLES * T_REF, depth_ideal, top)
    return depth_pct, error_pct, record


def measure_blocks(corner, search=search_band):
    """Fit every block of the model at the corner.

    search gets a function that measures a band's mid-code frequency and returns the band
    at which the ring table is fitted. Every band that it measured stays in the fit.
    """
    pump1 = cp1_sweeps(corner)

    # Sweep the cell and time the pulses on a second worker while the ring is fitted
    with ThreadPoolExecutor(max_workers=1) as pool:
        cell_job = pool.submit(cell_sweeps, corner)
        pulses_job = pool.submit(pulse_widths, corner)
        mid_code, band_mid = mid_code_meter(corner, pump1.rest)
        band = int(search(mid_code))
        if not 0 <= band < BANDS:
            raise spice.SimulationError(f"band {band} chosen for the ring table")
        ring, lock_code, rail = fit_ring(corner, band, pump1.rest)
        log(f"band {band} at mid-code: {ring.code_frequency(CELLS // 2) / 1e9:.4f} GHz in the code table, "
            f"{mid_code(band) / 1e9:.4f} GHz in its search transient")
        share_b, share, c_gate = branch_share(corner, band, lock_code, rail, pump1.rest)
        b, i_up, i_down, i_static, threshold, c_cell, trim2 = cell_job.result()
        pulses = pulses_job.result()
    cells = model.Cells(b=b, up=i_up, down=i_down, static=i_static, capacitance=c_cell + c_gate,
                        threshold=threshold, share_b=share_b, share=share, trim=trim2)
    fit = model.Fit(ring=ring, pump1=pump1, cells=cells, pulses=pulses, vdd=corner.vdd,
                    f_ref=F_REF, ratio=RATIO, band_mid=band_mid)
    log(f"Kprop {ring.kprop() / 1e9:.3f} GHz/V at rest, {ring.kprop(-0.1) / 1e9:.3f} at -0.1 V and "
        f"{ring.kprop(0.1) / 1e9:.3f} at +0.1 V; Kstep {ring.kstep(lock_code) / 1e6:.2f} MHz; "
        f"Cs {cells.capacitance * 1e15:.1f} fF")
    return fit


def evaluate(fit):
    """Bandwidth, peaking, steady lock and spread of the fitted model with the table's trims."""
    trims = TRIM_TABLE[fit.ring.band]
    figures = model.loop_figures(fit, *trims)
    log(f"trims cp1 {trims[0]} cp2 {trims[1]} for band {fit.ring.band}: "
        f"wc {figures['wc'] / 2 / np.pi / 1e6:.2f} MHz, Ki {figures['ki_min']:.3g} to {figures['ki_max']:.3g} s^-2")

    # Kb over the active cell's travel
    kb_b, kb, kb_ratio = model.kb_profile(fit)
    log("Kb in 10 mV steps of b, MHz/V: " + ", ".join(f"{b:.3f} V {k / 1e6:.1f}" for b, k in zip(kb_b, kb)))

    # Run 50 us of steady lock, spread off
    loop = model.Loop(fit, *trims)
    start_levels = model.settled_levels(fit, TARGET_HZ)
    state = loop.start(start_levels, fit.pump1.rest, START_LEAD)
    log(f"{PRE_CYCLES} cycles to settle from code {loop.cells_on(state.b):.2f} "
        f"with a {START_LEAD * 1e12:.0f} ps lead")
    loop.run(state, PRE_CYCLES)
    state.clamps.clear()
    log(f"{LOCK_CYCLES} cycles of steady lock")
    lock = loop.run(state, LOCK_CYCLES)
    offset_max = float(np.max(np.abs(lock.dt)))
    log(f"lock: offset {np.mean(lock.dt) * 1e12:+.2f} ps mean, {offset_max * 1e12:.2f} ps largest, "
        f"code {lock.cells_on.min():.3f} to {lock.cells_on.max():.3f}, {len(lock.clamps)} mid-swing clamps")
    for when, cell, level, rail_level in lock.clamps[:5]:
        log(f"clamp at {when * 1e6:.3f} us: cell {cell} from {level:.3f} V to {rail_level:.2f} V")

    # Run one triangle with spread on
    log(f"one triangle of {SPREAD_CYCLES} cycles with spread on")
    depth_pct, profile_pct, _ = spread_figures(fit, trims, start_levels)
    return {
        "band": fit.ring.band,
        "trim1": trims[0],
        "trim2": trims[1],
        "kprop_ghz_per_v": fit.ring.kprop() / 1e9,
        "kb_max_over_mean": kb_ratio,
        "bw_min_mhz": figures["bw_min_hz"] / 1e6,
        "bw_max_mhz": figures["bw_max_hz"] / 1e6,
        "peaking_db": figures["peaking_db"],
        "spread_depth_pct": depth_pct,
        "spread_profile_err_pct": profile_pct,
        "lock_offset_max_ps": offset_max * 1e12,
        "lock_offset_mean_ps": float(np.mean(lock.dt)) * 1e12,
        "midswing_clamps": len(lock.clamps),
    }
