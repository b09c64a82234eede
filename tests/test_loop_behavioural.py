"""Behavioural loop tests"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

import bench_loader

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "loop_behavioural.py"
FIGURES = ["locked", "div_count", "offset_mean_ps", "array_cells_moved",
           "fb_period_change_ps", "ref_spur_dbc", "settle_time_ns", "cpu_s"]


def report(name, value):
    print(f"{name}: {value}", file=sys.stderr)


def load_bench():
    return bench_loader.load("loop_behavioural", "loop_behavioural")


bench = load_bench()


def parse_figures(text):
    """Figures of 'name = number' lines; any other line fails."""
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"(\w+) = ([-+0-9.eE]+|nan|inf)", line.strip())
        if not found:
            raise ValueError(f"unparsed line: {line!r}")
        figures[found.group(1)] = float(found.group(2))
    return figures


# whole_crossings

def test_whole_crossings_ramp():
    time_axis = np.linspace(0, 10e-9, 101)
    cycles = 0.25 + time_axis / 4e-9
    edges = bench.whole_crossings(time_axis, cycles)
    report("ramp edges", edges)
    assert np.allclose(edges, [3e-9, 7e-9], atol=1e-15)


def test_whole_crossings_refuses_falling_count():
    time_axis = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        bench.whole_crossings(time_axis, 3 - time_axis / 1e-10)


def test_whole_crossings_refuses_flat_count():
    time_axis = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        bench.whole_crossings(time_axis, np.full(11, 0.5))


# step_prediction

@pytest.mark.parametrize("zeta", [1.6, 1.0, 0.5])
def test_step_prediction_matches_ode(zeta):
    wc = 1.6e7
    ki = (wc / (2 * zeta)) ** 2
    offset0, drift0 = 100e-12, 2.25e-3
    times = np.linspace(0, 400e-9, 41)

    # Solve the same loop numerically
    def loop(_, state):
        return [state[1], -wc * state[1] - ki * state[0]]

    solved = solve_ivp(loop, (0, times[-1]), [offset0, drift0 - wc * offset0],
                       t_eval=times, rtol=1e-10, atol=1e-22)
    predicted = bench.step_prediction(wc, ki, offset0, drift0, times)
    report(f"zeta {zeta} largest difference", np.max(np.abs(predicted - solved.y[0])))
    assert np.allclose(predicted, solved.y[0], atol=1e-15)


def test_step_prediction_drift_sign():
    # A slow ring lets the offset grow at first, a fast one lets it shrink
    times = np.array([0.0, 4e-9])
    slow = bench.step_prediction(1.6e7, 2.5e13, 0.0, 2e-3, times)
    fast = bench.step_prediction(1.6e7, 2.5e13, 0.0, -2e-3, times)
    assert slow[1] > 0 > fast[1]


# settle_time and pulse_widths

def test_settle_time_after_a_late_slip():
    period = 4e-9
    ref = 1e-9 + period * np.arange(60)
    offset = np.where(np.arange(60) < 30, 50e-12 * np.cos(np.arange(60)), 10e-12)
    fb = ref + offset
    out = np.arange(0, 60 * 16 + 16) * period / 16
    settled = bench.settle_time(ref, fb, out)
    report("settle time", settled)
    assert settled == pytest.approx(ref[30 + bench.WINDOW - 1], abs=1e-15)


def test_settle_time_never():
    period = 4e-9
    ref = 1e-9 + period * np.arange(40)
    fb = ref + 40e-12 * np.sin(np.arange(40))
    out = np.arange(0, 40 * 16 + 16) * period / 16
    assert bench.settle_time(ref, fb, out) is None


def test_pulse_widths():
    time_axis = np.linspace(0, 10e-9, 10001)
    value = ((time_axis % 4e-9) < 40e-12).astype(float)
    widths = bench.pulse_widths(time_axis, value, 0.5, 1e-9)
    report("pulse widths", widths)
    assert np.allclose(widths, [40e-12], atol=2e-12)
    with pytest.raises(ValueError):
        bench.pulse_widths(time_axis, value, 0.5, 9e-9)


def test_parse_figures_refuses_garbage():
    assert parse_figures("locked = 1\ncpu_s = 2.5\n") == {"locked": 1.0, "cpu_s": 2.5}
    with pytest.raises(ValueError):
        parse_figures("locked = 1\nlocked\n")


# Whole deck at typical

def test_loop_locks_at_typical(tmp_path):
    report("running", f"{BENCH.name} at tt_0v70_25c in {tmp_path}")
    result = subprocess.run([sys.executable, str(BENCH), "--corner", "tt_0v70_25c",
                             "--workdir", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr, file=sys.stderr)
    assert result.returncode == 0, result.stderr[-2000:]
    figures = parse_figures(result.stdout)
    for name in FIGURES:
        assert name in figures, f"no {name} printed"
        assert math.isfinite(figures[name]), f"{name} = {figures[name]}"
        report(name, figures[name])

    assert figures["locked"] == 1
    assert figures["div_count"] == 16
    assert figures["array_cells_moved"] > 0
    assert figures["fb_period_change_ps"] < 0
