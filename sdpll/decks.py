"""Block decks for the model fit"""

import re
import tempfile
from pathlib import Path

import numpy as np

from sdpll import measure, spice

CELLS = 32
START = 10e-9
EDGE = 15e-12
MAX_STEP = 4e-12


# The divider's first cell and outbuf as inverter loads on the ring's output
OUT_LOADS = ("Cw_out out 0 {1f*wire_scale}",
             "Nloadp1 load1 out vdd vdd pmos_lvt l=20n nfin=8",
             "Nloadn1 load1 out 0 0 nmos_lvt l=20n nfin=8",
             "Nloadp2 load2 out vdd vdd pmos_lvt l=20n nfin=4",
             "Nloadn2 load2 out 0 0 nmos_lvt l=20n nfin=4",
             "Cload1 load1 0 {2f*cscale}",
             "Cload2 load2 0 {2f*cscale}")


def subckt_ports(text):
    """Port names of every subcircuit in a netlist, by lower-case name."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [w.lower() for w in words[2:] if "=" not in w]
    return ports


def instance(name, subckt, nets, ports):
    """An instance line that connects ports by name; a port left out fails."""
    if subckt not in ports:
        raise spice.SimulationError(f"no subcircuit {subckt} in the netlist")
    missing = [port for port in ports[subckt] if port not in nets]
    if missing:
        raise spice.SimulationError(f"{subckt}: no net given for ports {', '.join(missing)}")
    return f"{name} " + " ".join(nets[port] for port in ports[subckt]) + f" {subckt}"


def netlist_ports(corner):
    return subckt_ports(Path(corner.netlist).read_text())


def pwl(levels, starts, edge=EDGE):
    """PWL text that holds levels[i] from starts[i]."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [(starts[index], levels[index - 1]), (starts[index] + edge, levels[index])]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def segment_starts(count, settle, window):
    return [START + index * (settle + window) for index in range(count + 1)]


def cell_level(code, cell, vdd):
    """b of a cell in a segment given by a whole code or by the levels of all 32 cells."""
    if np.ndim(code) == 0:
        return 0.0 if cell <= code else vdd
    if len(code) != CELLS:
        raise spice.SimulationError(f"a segment needs {CELLS} b levels, got {len(code)}")
    return float(code[cell - 1])


def ring_bench(corner, ports, band, codes, props, starts, rail_bias=None):
    """Bias and ring with their loads; one code and one prop level a segment, prop through 4 kOhm.

    rail_bias, where given, is the text of a subcircuit with the bias's ports that stands in for it.
    """
    from sdpll import fitting  # imported here, since fitting builds on this module

    vdd = corner.vdd
    ring_nets = {f"b{k}": f"b{k}" for k in range(1, CELLS + 1)}
    ring_nets.update(prop="prop", iband="iband", vcell="vcell", out="out", vdd="vdd", vss="0")
    bias_nets = {f"band{k}": f"band{k}" for k in range(4)}
    bias_nets.update(preset="0", iband="iband", vcell="vcell", icp1="icp1", icp2="icp2", vdd="vdd", vss="0")
    if rail_bias is not None:
        name = rail_bias.split()[1]
        ports = {**ports, name: ports["bias"]}
    lines = [f"Vdd vdd 0 {vdd}",
             *([] if rail_bias is None else [rail_bias]),
             instance("Xbias", "bias" if rail_bias is None else name, bias_nets, ports),
             instance("Xring", "ring", ring_nets, ports),
             "Cw_iband iband 0 {1f*wire_scale}",
             "Cw_vcell vcell 0 {1f*wire_scale}",
             "Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4",
             "Nicp2 icp2 icp2 vdd vdd pmos_lvt l=40n nfin=4",
             "Cw_icp1 icp1 0 {1f*wire_scale}",
             "Cw_icp2 icp2 0 {1f*wire_scale}"]

    # Drive the band code through 1 kOhm
    for bit in range(4):
        level = vdd if (band >> bit) & 1 else 0.0
        lines += [f"Vband{bit} bandsrc{bit} 0 {level}",
                  f"Rband{bit} bandsrc{bit} band{bit} 1k",
                  f"Cw_band{bit} band{bit} 0 {{1f*wire_scale}}"]

    # Turn cells 1..code on in each segment, or set every b where a segment gives 32 levels
    # Every cell starts off, as in the ring bench's first segment, because the operating
    # point with half the cells on failed to converge at the fast corner.
    for cell in range(1, CELLS + 1):
        levels = [vdd] + [cell_level(code, cell, vdd) for code in codes]
        lines += [f"Vb{cell} bsrc{cell} 0 {pwl(levels, [0.0] + list(starts))}",
                  f"Rb{cell} bsrc{cell} b{cell} 1k",
                  f"Cw_b{cell} b{cell} 0 {{2f*wire_scale}}"]

    # Drive prop through the divider's Thevenin resistance
    lines += [f"Vprop propsrc 0 {pwl(props, starts)}",
              "Rprop propsrc prop {4k*rscale}",
              "Cw_prop prop 0 {1f*wire_scale}"]

    # Load out with the divider's first cell and outbuf
    lines += [*OUT_LOADS,
              ".option method=trap"]

    # Guess the operating point from the bias solved alone in a folder of its own
    if rail_bias is not None:
        lines.append(fitting.ring_nodeset(corner, band, None, bias=False))
        return lines
    folder = tempfile.mkdtemp(prefix=f"bias_point_band{band:02d}_", dir=corner.workdir)
    lines.append(fitting.ring_nodeset(corner, band, folder))
    return lines


def ring_segments(corner, stem, band, codes, props, settle, window):
    """One transient over the segments: frequency and mean rail voltage of each."""
    ports = netlist_ports(corner)
    count = len(codes)
    starts = segment_starts(count, settle, window)
    names = ["v(out)", "v(iband)"]
    workdir = Path(corner.workdir) / stem
    body = "\n".join(ring_bench(corner, ports, band, codes, props, starts))
    body += "\n" + spice.control(f"tran 1p {starts[-1]:.6g} 0 {MAX_STEP:.3g}",
                                 "wrdata wave.txt " + " ".join(names))
    spice.run(spice.deck(corner, f"* model ring fit, {stem}", body), stem, workdir, expect=["wave.txt"])
    wave = spice.read_wrdata(workdir / "wave.txt", names)
    spice.check_end(wave, starts[-1], MAX_STEP)
    results = []
    for index in range(count):
        begin = starts[index] + settle
        end = begin + window
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        try:
            hertz = measure.ring_frequency(wave["time"], wave["v(out)"], begin, end, 0.0, corner.vdd)
        except ValueError as failure:
            raise spice.SimulationError(f"{stem}, segment {index} (code {codes[index]}, "
                                        f"prop {props[index]:.3f} V): {failure}") from None
        results.append((hertz, float(np.mean(wave["v(iband)"][inside]))))
    return results
