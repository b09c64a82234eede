"""Behavioural oscillator and divider for the settling run"""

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
