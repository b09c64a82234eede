"""Behavioural oscillator and divider for the settling run"""

import re

import numpy as np

CELLS = 32


def pwl_args(xs, ys):
    return ", ".join(f"{x:.6g},{y:.9g}" for x, y in zip(xs, ys))


def oscillator_divider(freq_by_code_ghz, shape_b, shape_on, kprop_ghz_per_v, prop_rest,
                       ratio=16, name="ring_divider_fit"):
    """Subcircuit of the ring and divider fitted to ring-bench runs at one corner.

    freq_by_code_ghz holds the ring frequency with 0..32 cells on, shape_b and
    shape_on how far one cell is on against its b voltage (0 off, 1 on), and
    kprop the signed proportional gain about prop_rest.
    """
    freq = np.asarray(freq_by_code_ghz, dtype=float)
    if freq.shape != (CELLS + 1,) or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise ValueError("the frequency table needs 33 finite, rising values")
    shape_b = np.asarray(shape_b, dtype=float)
    shape_on = np.asarray(shape_on, dtype=float)
    if shape_b.shape != shape_on.shape or len(shape_b) < 3 or np.any(np.diff(shape_b) <= 0):
        raise ValueError("the cell shape needs rising b values with a share each")
    if not np.isfinite(kprop_ghz_per_v) or kprop_ghz_per_v <= 0:
        raise ValueError(f"Kprop must be positive, got {kprop_ghz_per_v}")

    ports = " ".join(f"b{k}" for k in range(1, CELLS + 1))
    shape = pwl_args(shape_b, shape_on)
    cells_on = " + ".join(f"pwl(V(b{k}), {shape})" for k in range(1, CELLS + 1))
    table = pwl_args(range(CELLS + 1), freq)
    return f"""* ring and divider fitted to the ring bench
.subckt {name} {ports} prop fb phase fvco vdd vss
* cells on
Bon on vss V = {cells_on}

* frequency in GHz
Bfreq fvco vss V = pwl(V(on), {table}) + {kprop_ghz_per_v:.6g}*({prop_rest:.6g} - V(prop))

* divided phase in feedback cycles
* Hold the phase at its initial value through the operating point
Gphase vss phase cur = 'V(fvco)*1e9/{ratio}*u(time)'
Cphase phase vss 1

* feedback edge, rising as the phase passes a whole cycle
* The edge is kept slow (gain 8), because a sharp one that falls between
* two 40 ps steps stopped the settling run on a time-step failure.
Bfb fb vss V = 'vdd/2*(1 + tanh(8*sin(6.283185307179586*V(phase))))'
.ends {name}
"""


def settled_state(freq_by_code_ghz, target_ghz, shape_b, shape_on, vdd, offset_cells=0.0):
    """Storage voltages that put the fitted ring at the target, offset by whole cells.

    Returns (b voltages for cells 1..32, cells on). Cells below the active one
    are fully on (b = 0), the active cell holds the fraction, and the rest are off.
    """
    freq = np.asarray(freq_by_code_ghz, dtype=float)
    if not freq[0] <= target_ghz <= freq[-1]:
        raise ValueError(f"{target_ghz} GHz lies outside the band ({freq[0]:.4g} to {freq[-1]:.4g})")
    cells = float(np.interp(target_ghz, freq, np.arange(CELLS + 1))) + offset_cells
    if not 1.0 <= cells <= CELLS - 1:
        raise ValueError(f"settled code {cells:.2f} leaves no active pair")
    whole = int(np.floor(cells))
    fraction = cells - whole
    shape_b = np.asarray(shape_b, dtype=float)
    shape_on = np.asarray(shape_on, dtype=float)
    order = np.argsort(shape_on)
    b_active = float(np.interp(fraction, shape_on[order], shape_b[order]))
    levels = np.empty(CELLS)
    levels[:whole] = 0.0
    levels[whole] = b_active
    levels[whole + 1:] = vdd
    return levels, cells


# Settling run's array: the cells near the hand-over on transistors, the rest held

# Gate load of one fin at l = 20 nm, for cells that a deck leaves out or holds
GATE_FF_PER_FIN = 0.042
GATE_L_NM = 20.0
SHARED_LINES = ("upc", "dncb", "vbp2", "vbn2")
HOLD_OHMS = 10e3


def length_nm(text):
    """A device length such as 20n or 3u, in nm."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([nu]?)", text)
    if not match:
        raise ValueError(f"unreadable length {text}")
    scale = {"n": 1.0, "u": 1e3, "": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


def subckt_text(netlist, name):
    """Lines of one subcircuit of a netlist, from .subckt to .ends."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def gate_loads_ff(cell_text):
    """Gate capacitance that one cell puts on each shared line, in fF, from its devices.

    A device adds GATE_FF_PER_FIN for each fin and each 20 nm of its length. The load goes to
    vdd for a PMOS gate and to vss for an NMOS gate.
    """
    loads = {line: 0.0 for line in SHARED_LINES}
    rails = {}
    for line in re.sub(r"\n\+", " ", cell_text).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0][:1].lower() == "n":
            continue
        gate, device = words[2].lower(), words[5].lower()
        if gate not in loads:
            continue
        params = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
        if "l" not in params or "nfin" not in params:
            raise ValueError(f"device {words[0]} on {gate} gives no l or nfin")
        loads[gate] += GATE_FF_PER_FIN * int(params["nfin"]) * length_nm(params["l"]) / GATE_L_NM
        rail = "vdd" if device.startswith("pmos") else "vss"
        if rails.setdefault(gate, rail) != rail:
            raise ValueError(f"line {gate} drives both NMOS and PMOS gates")
    missing = [line for line, value in loads.items() if value <= 0]
    if missing:
        raise ValueError(f"no gate found on {', '.join(missing)}")
    return loads, rails


def held_cell(kind, loads, rails):
    """A cell held at its rail: b and a through the hold resistance, its gate loads on the lines."""
    b_rail, a_rail = ("vss", "vdd") if kind == "on" else ("vdd", "vss")
    lines = [f".subckt storage_cell_held_{kind} l h a b upc dncb vbp2 vbn2 plo phi vdd vss",
             f"Rb b {b_rail} {HOLD_OHMS:g}",
             f"Ra a {a_rail} {HOLD_OHMS:g}"]
    lines += [f"Cg_{line} {line} {rails[line]} {loads[line]:.4f}f" for line in SHARED_LINES]
    lines.append(f".ends storage_cell_held_{kind}")
    return "\n".join(lines)


def held_array(array_text, cell_text, first, last, name="storage_array_settle"):
    """The storage array with cells first..last (1-based) on transistors and the others held.

    Cells below `first` are held on (b at vss) and cells above `last` held off (b at vdd). Their
    only links to the cells that move are the shared lines, which they load by their gate
    capacitance, and their a outputs, which are static.
    """
    if not 1 <= first <= last <= CELLS:
        raise ValueError(f"window {first}..{last} lies outside 1..{CELLS}")
    loads, rails = gate_loads_ff(cell_text)
    out = []
    found = set()
    for line in array_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1].lower() != "storage_array":
                raise ValueError(f"expected the storage_array subcircuit, found {words[1]}")
            words[1] = name
            line = " ".join(words)
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        match = re.match(r"xcell(\d+)$", words[0].lower()) if words else None
        if match:
            index = int(match.group(1))
            found.add(index)
            if words[-1].lower() != "storage_cell":
                raise ValueError(f"{words[0]} is not a storage_cell")
            if index < first:
                line = " ".join(words[:-1] + ["storage_cell_held_on"])
            elif index > last:
                line = " ".join(words[:-1] + ["storage_cell_held_off"])
        out.append(line)
    if found != set(range(1, CELLS + 1)):
        raise ValueError(f"the array holds cells {sorted(found)}, not 1..{CELLS}")
    return "\n".join([held_cell("on", loads, rails), held_cell("off", loads, rails), *out])


# Nets of the bias that feed only the ring's rail
RAIL_FEEDER_NETS = {"iband", "vcell", "vband", "vbrep", "vbmid", "vbtail", "vbd", "vcrep", "vcmid",
                    "vctail", "vcd", "vcs0", "vcs1", "vcs2", "vcs3", "bandb0", "bandb1", "bandb2", "bandb3",
                    "bmid0", "bmid1", "bmid2", "bmid3", "bmid4"}
# Source nodes of the replicas' degenerated sinks and tails, one a unit
RAIL_FEEDER_PREFIXES = ("svbsink", "svcsink", "svbtail", "svctail", "vcr")


def rail_feeder(net):
    net = net.lower()
    return net in RAIL_FEEDER_NETS or net.startswith(RAIL_FEEDER_PREFIXES)

# Element letters and how many of their first fields after the name are nets
ELEMENT_NETS = {"n": 4, "r": 2, "c": 2}


def bias_elements(bias_text):
    """(line, nets) of every element of the bias subcircuit, with its .subckt line's ports.

    Raises ValueError for another subcircuit or a line it cannot read.
    """
    ports, elements = None, []
    for line in re.sub(r"\n\+", " ", bias_text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1].lower() != "bias":
                raise ValueError(f"expected the bias subcircuit, found {words[1]}")
            ports = words[2:]
            continue
        if head == ".ends":
            continue
        count = ELEMENT_NETS.get(head[:1])
        if count is None:
            raise ValueError(f"cannot read the bias line {line!r}")
        nets = [net.lower() for net in words[1:1 + count]]
        model_ok = head[:1] != "n" or (len(words) > 5 and re.fullmatch(r"[np]mos_\w+", words[5].lower()))
        if len(words) < count + 2 or any("=" in net for net in nets) or not model_ok:
            raise ValueError(f"cannot read the bias line {line!r}")
        elements.append((line, nets))
    if ports is None:
        raise ValueError("no .subckt line for the bias")
    return ports, elements


def pump_bias(bias_text, name="bias_pumps"):
    """The bias with only its core, filter and pump references, for a deck whose rail is held.

    Every element on a net of RAIL_FEEDER_NETS goes: the band sources and switches, the replicas,
    their amplifiers and the band inverters, which feed only the ring's rail. The fitted
    oscillator of the settling run stands in for the ring with that rail, so they would only
    load its solver. The pump reference sinks and the core are kept exactly.
    """
    ports, elements = bias_elements(bias_text)
    out = [" ".join([".subckt", name] + ports)]
    kept = set()
    for line, nets in elements:
        if not any(rail_feeder(net) for net in nets):
            out.append(line)
            kept.update(nets)
    for net in ("icp1", "icp2", "mf", "preset"):
        if net not in kept:
            raise ValueError(f"no element of the bias is left on {net}")
    out.append(f".ends {name}")
    return "\n".join(out)


def rail_bias(bias_text, mf_volts, name="bias_rail"):
    """The bias's rail feeders alone, with mf held: the band sources, replicas, amplifiers and switches.

    The core, its filter and the pump references go, and mf, which the 2.5 kHz filter holds
    still over any ring deck, is held by a source at mf_volts. The amplifiers stay, because
    they answer a rail kick within about a nanosecond.
    """
    ports, elements = bias_elements(bias_text)
    allowed = {"vdd", "vss", "mf", *(f"band{k}" for k in range(4))}
    out = [" ".join([".subckt", name] + ports)]
    kept = set()
    for line, nets in elements:
        if any(rail_feeder(net) for net in nets) and all(rail_feeder(net) or net in allowed for net in nets):
            out.append(line)
            kept.update(nets)
    for net in ("iband", "vband", "vcell", "mf"):
        if net not in kept:
            raise ValueError(f"no element of the bias's rail feeders is left on {net}")
    out += [f"Vheld_mf mf vss {mf_volts:.6f}", f".ends {name}"]
    return "\n".join(out)
