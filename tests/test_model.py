"""Loop model tests"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from sdpll import model

CASES = Path(__file__).resolve().parent / "cases"
T_REF = 4e-9
PS = 1e-12


# Synthetic fits with known gains

VDD = 0.7
KPROP = 1.5e9
KSTEP = 12.5e6
ICP1 = 42.5e-6
R_PROP = 4e3
C_PROP = 0.5e-12
I2 = 3.6e-6
CS = 200e-15
OVERLAP = 40e-12


def synthetic_ring(kprop=KPROP, kstep=KSTEP, base=3.8e9, band=8):
    codes = np.arange(33.0)
    prop = np.linspace(0.1, 0.6, 11)
    return model.Ring(band=band, codes=codes, freq=base + kstep * codes, prop=prop,
                      prop_freq=4.0e9 - kprop * (prop - VDD / 2), prop_rest=VDD / 2)


def synthetic_pump1(icp1=ICP1, resistance=R_PROP, capacitance=C_PROP):
    prop = np.linspace(0.0, VDD, 15)
    trim = (4 + 3 * np.arange(16)) / 16
    return model.Pump1(prop=prop, up=np.full(prop.size, icp1), down=np.full(prop.size, icp1),
                       rest=VDD / 2, resistance=resistance, capacitance=capacitance, trim=trim)


def synthetic_cells(i2=I2, static=0.0, share_low=0.15, share_high=0.55, threshold=VDD / 2):
    b = np.linspace(0.0, VDD, 71)
    share_b = np.linspace(0.0, VDD, 71)
    share = np.clip((share_high - share_b) / (share_high - share_low), 0.0, 1.0)
    return model.Cells(b=b, up=np.full(b.size, i2), down=np.full(b.size, i2),
                       static=np.where(b < threshold, -static, static), capacitance=CS,
                       threshold=threshold, share_b=share_b, share=share,
                       trim=(2 + np.arange(16)) / 16)


def synthetic_pulses(overlap=OVERLAP, dead_zone=0.0):
    dt = np.linspace(-200e-12, 200e-12, 81)
    net_up = np.clip(dt - dead_zone, 0.0, None)
    net_down = np.clip(-dt - dead_zone, 0.0, None)
    return model.Pulses(dt=dt, up=np.clip(dt, 0.0, None) + overlap,
                        down=np.clip(-dt, 0.0, None) + overlap, upc=net_up, dnc=net_down)


def synthetic_fit(**changes):
    parts = {"ring": synthetic_ring(), "pump1": synthetic_pump1(), "cells": synthetic_cells(),
             "pulses": synthetic_pulses()}
    parts.update(changes)
    return model.Fit(vdd=VDD, **parts)


def report(name, value):
    print(f"{name}: {value}", file=sys.stderr)


def proportional_fit(kprop=KPROP, capacitance=C_PROP):
    """A loop whose cells move no frequency, so only cp1 acts."""
    flat = synthetic_cells()
    flat.share = np.full(flat.share_b.size, 0.5)
    return synthetic_fit(ring=synthetic_ring(kprop=kprop), pump1=synthetic_pump1(capacitance=capacitance),
                     cells=flat, pulses=synthetic_pulses(overlap=0.0))


def proportional_z(dt0, cycles, kprop, tau):
    """Closed form of E[i+1] = E[i] - c S[i], S[i] = a S[i-1] + E[i], from the roots of
    z^2 - (1 + a - c) z + a = 0, with a = exp(-T/tau) and c = K (1 - a), K = Kprop Icp1 R / f0."""
    a = math.exp(-T_REF / tau)
    c = kprop * ICP1 * R_PROP / 4e9 * (1 - a)
    roots = np.roots([1.0, -(1 + a - c), a]).astype(complex)
    first, second = dt0, dt0 * (1 - c)
    weights = np.linalg.solve(np.array([[1, 1], roots]), np.array([first, second], dtype=complex))
    index = np.arange(cycles)
    return np.real(weights[0] * roots[0] ** index + weights[1] * roots[1] ** index)


# Proportional loop against its z-domain solution

def test_proportional_step_matches_z_domain():
    fit = proportional_fit()
    tau = fit.pump1.tau
    errors = model.phase_errors(fit, model.settled_levels(fit, 4.0e9), fit.pump1.rest, 20 * PS, 60)
    expected = proportional_z(20 * PS, 60, KPROP, tau)
    report("model dt (ps)", np.round(errors[:8] / PS, 3))
    report("z-domain dt (ps)", np.round(expected[:8] / PS, 3))
    assert np.max(np.abs(errors - expected)) < 0.2 * PS

    # A doubled gain or a flipped sign must land far from the model
    doubled = proportional_z(20 * PS, 60, 2 * KPROP, tau)
    flipped = proportional_z(20 * PS, 60, -KPROP, tau)
    assert np.max(np.abs(errors - doubled)) > 2 * PS
    assert np.max(np.abs(errors - flipped)) > 2 * PS


def test_proportional_sign_lead_speeds_ring():
    fit = proportional_fit()
    errors = model.phase_errors(fit, model.settled_levels(fit, 4.0e9), fit.pump1.rest, 50 * PS, 4)
    report("errors after a 50 ps lead (ps)", errors / PS)
    assert errors[0] == pytest.approx(50 * PS, abs=0.5 * PS)
    assert 0 < errors[1] < errors[0]
    lagging = model.phase_errors(fit, model.settled_levels(fit, 4.0e9), fit.pump1.rest, -50 * PS, 4)
    assert lagging[0] < lagging[1] < 0


def test_proportional_pole_changes_response():
    slow = proportional_fit(capacitance=2e-12)
    fast = proportional_fit(capacitance=0.1e-12)
    levels = model.settled_levels(slow, 4.0e9)
    a = model.phase_errors(slow, levels, slow.pump1.rest, 20 * PS, 3)
    b = model.phase_errors(fast, levels, fast.pump1.rest, 20 * PS, 3)
    report("second error, slow and fast pole (ps)", (a[1] / PS, b[1] / PS))
    assert a[1] > b[1] + 0.3 * PS


# Second-order loop bandwidth and peaking

def second_order(zeta, wn):
    return model.Gains(kprop=2 * zeta * wn * 16 / (ICP1 * R_PROP),
                       icp1_r=ICP1 * R_PROP, tau=1e-15, ki=wn ** 2, ratio=16, t_ref=1e-15)


@pytest.mark.parametrize("zeta", [0.7, 1.0, 1.6])
def test_bandwidth_of_second_order_loop(zeta):
    wn = 2 * math.pi * 1e6
    f3, peak = model.bandwidth_peaking(second_order(zeta, wn))
    expected = wn / (2 * math.pi) * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))

    # Take the peak at its closed-form frequency
    wp = wn / (2 * zeta) * math.sqrt(math.sqrt(1 + 8 * zeta ** 2) - 1)
    s = 1j * wp
    gain = abs((2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2))
    report(f"zeta {zeta}: bandwidth and peaking", (f3, peak, expected, 20 * math.log10(gain)))
    assert f3 == pytest.approx(expected, rel=2e-3)
    assert peak == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_bandwidth_catches_doubled_gain():
    wn = 2 * math.pi * 1e6
    base, _ = model.bandwidth_peaking(second_order(1.0, wn))
    gains = second_order(1.0, wn)
    gains.kprop *= 2
    doubled, _ = model.bandwidth_peaking(gains)
    report("bandwidth, Kprop doubled", (base, doubled))
    assert doubled > 1.5 * base


def test_delay_and_pole_add_peaking():
    gains = model.Gains(kprop=1.5e9, icp1_r=0.17, tau=1e-15, ki=2.5e13, ratio=16, t_ref=1e-15)
    clean = model.bandwidth_peaking(gains)[1]
    gains.tau, gains.t_ref = 2e-9, 4e-9
    real = model.bandwidth_peaking(gains)[1]
    report("peaking without and with the pole and delay", (clean, real))
    assert real > clean


# Linear transfer against the edge-by-edge model

@pytest.mark.parametrize("f_mod", [1e6, 3e6, 8e6])
def test_transfer_matches_edge_model(f_mod):
    # Lock with cell 17 half on, away from its threshold, so that one cell integrates
    fit = synthetic_fit(ring=synthetic_ring(base=4.0e9 - 16.5 * KSTEP), cells=synthetic_cells(threshold=0.2))
    gains = model.loop_gains(fit, model.CP1_NOMINAL, model.CP2_NOMINAL, 0.35)
    expected = abs(complex(model.closed_loop(gains, [f_mod])[0]))

    # Modulate the reference phase and read the fb phase at the modulation frequency
    cycles = 3000
    amplitude = 10 * PS
    index = np.arange(cycles)
    ref_offsets = amplitude * np.sin(2 * math.pi * f_mod * index * T_REF)
    loop = model.Loop(fit)
    state = loop.start(model.settled_levels(fit, 4.0e9), fit.pump1.rest, 0.0)
    record = loop.run(state, cycles, ref_offsets=ref_offsets)
    keep = index >= 1000
    fb_phase = record.fb[keep] - (state.ref_time - T_REF * (cycles - index[keep]))
    angle = 2 * math.pi * f_mod * index[keep] * T_REF
    columns = np.column_stack([np.sin(angle), np.cos(angle), np.ones(angle.size)])
    solution, *_ = np.linalg.lstsq(columns, fb_phase, rcond=None)
    measured = math.hypot(solution[0], solution[1]) / amplitude
    report(f"|H| at {f_mod / 1e6:g} MHz, edge model and transfer", (measured, expected))
    assert measured == pytest.approx(expected, rel=0.08)


# Storage array

def test_thermometer_modes():
    a = np.array([1] * 10 + [0] * 22)
    modes = model.cell_modes(a)
    assert modes[0] == model.LOW
    assert modes[9] == model.ACTIVE and modes[10] == model.ACTIVE
    assert modes[8] == model.LOW and modes[11] == model.HIGH
    assert model.cell_modes(np.zeros(32, dtype=int))[0] == model.ACTIVE
    assert model.cell_modes(np.ones(32, dtype=int))[31] == model.ACTIVE


def test_hand_over_moves_up_the_array():
    fit = synthetic_fit()
    loop = model.Loop(fit)
    state = loop.start(model.settled_levels(fit, 4.0e9, -3.0), fit.pump1.rest, 0.0)

    # Start three cells slow: the array must fill upward and settle at code 16
    record = loop.run(state, 1500)
    report("code at the start and the end", (record.cells_on[0], record.cells_on[-1]))
    assert record.cells_on[0] < 13.5
    assert record.cells_on[-1] == pytest.approx(16.0, abs=0.05)
    assert np.all(np.diff(record.b_end) >= 0)
    assert abs(record.dt[-1]) < 1 * PS


def test_bleed_holds_resting_partner():
    fit = synthetic_fit(cells=synthetic_cells(static=8e-9))
    loop = model.Loop(fit)
    state = loop.start(model.settled_levels(fit, 4.0e9, 0.3), fit.pump1.rest, 0.0)
    record = loop.run(state, 3000)
    report("clamps and last offset (ps)", (len(record.clamps), record.dt[-1] / PS))
    assert len(record.clamps) == 0
    assert abs(record.dt[-1]) < 40 * PS


# Spread moduli

def test_spread_moduli_mean_follows_triangle():
    moduli = model.spread_moduli(8000, 0.92)
    assert set(np.unique(moduli)) <= {14, 15, 16, 17}
    first, middle = moduli[:200].mean(), moduli[3900:4100].mean()
    report("mean modulus at the top and the bottom", (first, middle))
    assert first == pytest.approx(16.0, abs=0.02)
    assert middle == pytest.approx(15.92, abs=0.02)


# Fit input

def test_fit_round_trip(tmp_path):
    path = tmp_path / "fit.json"
    model.save_fit(synthetic_fit(), path)
    again = model.load_fit(path)
    assert again.ring.kprop() == pytest.approx(KPROP, rel=1e-6)


def test_garbled_fit_fails():
    with pytest.raises(model.FitError):
        model.load_fit(CASES / "model_fit_garbled.json")


def test_missing_fit_fails(tmp_path):
    with pytest.raises(model.FitError):
        model.load_fit(tmp_path / "absent.json")


def test_fit_with_wrong_kprop_sign_fails():
    with pytest.raises(model.FitError):
        model.load_fit(CASES / "model_fit_kprop_sign.json")


def test_fit_with_missing_table_fails(tmp_path):
    data = json.loads((CASES / "model_fit_kprop_sign.json").read_text())
    data["ring"]["prop_freq"] = sorted(data["ring"]["prop_freq"], reverse=True)
    del data["cells"]["share"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.FitError):
        model.load_fit(path)


def test_nan_in_table_fails():
    with pytest.raises(model.FitError):
        synthetic_fit(pump1=model.Pump1(prop=[0.1, 0.2, 0.3], up=[1e-5, math.nan, 1e-5], down=[1e-5] * 3,
                                    rest=0.2, resistance=4e3, capacitance=5e-13,
                                    trim=(8 + np.arange(16)) / 16))


# Trim table

def test_trim_table_covers_every_band():
    from sdpll.trim_table import TRIM_TABLE
    assert sorted(TRIM_TABLE) == list(range(16))
    for band, codes in TRIM_TABLE.items():
        assert len(codes) == 2 and all(0 <= code <= 15 for code in codes), band



def test_margin_trims_follow_the_gain():
    fit = synthetic_fit()
    nominal = model.margin_trims(fit)
    slow = model.margin_trims(synthetic_fit(ring=synthetic_ring(kprop=KPROP * 0.5)))
    fast = model.margin_trims(synthetic_fit(ring=synthetic_ring(kprop=KPROP * 2.0)))
    report("trims at Kprop, 0.5 Kprop and 2 Kprop", [(t1, t2, round(model.trim_margin(f), 3))
                                                     for t1, t2, f in (nominal, slow, fast)])
    for trim1, trim2, figures in (nominal, slow, fast):
        assert model.trim_margin(figures) >= model.TRIM_MARGIN
    assert nominal[2] == model.loop_figures(fit, nominal[0], nominal[1])
    assert slow[0] > nominal[0] > fast[0]

    # The pair kept has the most cp2 current: one code more loses the margin at every cp1 code
    trim1, trim2, _ = nominal
    if trim2 < model.TRIM_CODES - 1:
        assert all(model.trim_margin(model.loop_figures(fit, code, trim2 + 1)) < model.TRIM_MARGIN
                   for code in range(model.TRIM_CODES))


def test_margin_trims_meet_a_crossing_without_giving_up_the_corner():
    fit = synthetic_fit()
    alone = model.margin_trims(fit)
    crossing = synthetic_fit(ring=synthetic_ring(kprop=KPROP * 1.35))
    report("crossing margin of the pair chosen alone", model.trim_margin(model.loop_figures(crossing, *alone[:2])))
    trim1, trim2, figures = model.margin_trims(fit, crossings=[crossing])
    report("trims with the crossing", (trim1, trim2))
    assert model.trim_margin(figures) >= model.TRIM_MARGIN
    assert model.trim_margin(model.loop_figures(crossing, trim1, trim2)) >= 0

    # A crossing that no pair can meet leaves the corner's own choice in place, cp2 included
    far = synthetic_fit(ring=synthetic_ring(kprop=KPROP * 4))
    trim1, trim2, figures = model.margin_trims(fit, crossings=[far])
    assert model.trim_margin(figures) >= model.TRIM_MARGIN
    assert (trim1, trim2) == alone[:2]


def test_trim_margin_takes_the_worst_limit_either_way():
    assert model.trim_margin({"bw_min_hz": 2.2e6, "bw_max_hz": 3.0e6, "peaking_db": 0.3}) == pytest.approx(0.1)
    assert model.trim_margin({"bw_min_hz": 3.0e6, "bw_max_hz": 3.6e6, "peaking_db": 0.3}) == pytest.approx(0.1)
    assert model.trim_margin({"bw_min_hz": 3.0e6, "bw_max_hz": 3.0e6, "peaking_db": 1.65}) == pytest.approx(-0.1)
    assert model.trim_margin({"bw_min_hz": 1.0e6, "bw_max_hz": 3.0e6, "peaking_db": 0.0}) == pytest.approx(-0.5)


def test_margin_trims_without_a_kept_pair_give_the_least_miss():
    # Ki swings far more than any cp2 code can hold, so no pair keeps the margin
    steep = synthetic_cells(i2=I2 * 40)
    fit = synthetic_fit(cells=steep)
    trim1, trim2, figures = model.margin_trims(fit)
    best = max(model.trim_margin(model.loop_figures(fit, t1, t2)) for t1 in range(16) for t2 in range(16))
    assert model.trim_margin(figures) == pytest.approx(best)
    assert model.trim_margin(figures) < model.TRIM_MARGIN


def test_start_refuses_another_band():
    fit = synthetic_fit()
    with pytest.raises(model.FitError):
        model.phase_errors(fit, model.settled_levels(fit, 4.0e9), fit.pump1.rest, 0.0, 2, band=9)


# Worst cases in either order

def test_loop_figures_pick_the_steep_end_either_way():
    steep_low = synthetic_cells()
    b = steep_low.share_b
    steep_low.share = 1 - np.sqrt(np.clip((b - 0.15) / 0.4, 0, 1))
    steep_high = synthetic_cells()
    steep_high.share = np.sqrt(np.clip((0.55 - b) / 0.4, 0, 1))
    low = model.loop_figures(synthetic_fit(cells=steep_low), model.CP1_NOMINAL, model.CP2_NOMINAL)
    high = model.loop_figures(synthetic_fit(cells=steep_high), model.CP1_NOMINAL, model.CP2_NOMINAL)
    flat = model.loop_figures(synthetic_fit(), model.CP1_NOMINAL, model.CP2_NOMINAL)
    report("bw_max with the steep end low, high and a linear branch",
           (low["bw_max_hz"], high["bw_max_hz"], flat["bw_max_hz"]))
    assert low["bw_max_hz"] == pytest.approx(high["bw_max_hz"], rel=0.02)
    assert low["peaking_db"] == pytest.approx(high["peaking_db"], abs=0.05)
    assert low["peaking_db"] > flat["peaking_db"]


def test_kb_profile_known_answer_and_steep_end_either_way():
    # A branch linear from 0.15 to 0.55 V: Kb is the cell step over 0.4 V everywhere inside
    b, kb, ratio = model.kb_profile(synthetic_fit())
    inside = (b > 0.2) & (b < 0.5)
    assert np.allclose(kb[inside], KSTEP / 0.4, rtol=0.02)
    assert ratio == pytest.approx(1.0, abs=0.05)
    assert np.diff(b) == pytest.approx(np.full(b.size - 1, 0.01))

    # A square-root branch is steep at one end, whichever end that is
    ratios = []
    for shape in (lambda x: 1 - np.sqrt(np.clip((x - 0.15) / 0.4, 0, 1)),
                  lambda x: np.sqrt(np.clip((0.55 - x) / 0.4, 0, 1))):
        cells = synthetic_cells()
        cells.share = shape(cells.share_b)
        ratios.append(model.kb_profile(synthetic_fit(cells=cells))[2])
    report("Kb largest over mean, steep low and steep high", ratios)
    assert ratios[0] > 1.5 and ratios[0] == pytest.approx(ratios[1], rel=0.05)


def test_kb_profile_rejects_a_flat_branch():
    flat = synthetic_cells()
    flat.share = np.full(flat.share_b.size, 0.5)
    with pytest.raises(model.FitError):
        model.kb_profile(synthetic_fit(cells=flat))


def test_dead_zone_takes_the_wider_side_either_way():
    dt = np.linspace(-200e-12, 200e-12, 81)

    def pulses(up_zone, down_zone):
        return model.Pulses(dt=dt, up=np.clip(dt, 0, None) + 40e-12, down=np.clip(-dt, 0, None) + 40e-12,
                            upc=np.clip(dt - up_zone, 0, None), dnc=np.clip(-dt - down_zone, 0, None))

    assert pulses(5e-12, 15e-12).dead_zone() == pytest.approx(15e-12)
    assert pulses(15e-12, 5e-12).dead_zone() == pytest.approx(15e-12)
    assert pulses(0.0, 0.0).dead_zone() == pytest.approx(0.0)


# Linear step response against the edge-by-edge model

def linear_error_step(gains, times, f_top=5e8, points=100001):
    """Phase error after a unit reference step, e(t) = (2/pi) int Re{E(jw)} cos(wt) dw with
    E(s) = 1 / (s (1 + L(s))), for t > 0."""
    freq = np.linspace(0.0, f_top, points)[1:]
    omega = 2 * math.pi * freq
    loop = model.open_loop(gains, freq)
    real = np.real(1.0 / (1j * omega * (1 + loop)))
    step = omega[1] - omega[0]
    return np.array([2 / math.pi * np.sum(real * np.cos(omega * t)) * step for t in times])


def test_step_response_matches_transfer():
    fit = synthetic_fit(ring=synthetic_ring(base=4.0e9 - 16.5 * KSTEP), cells=synthetic_cells(threshold=0.2))
    gains = model.loop_gains(fit, model.CP1_NOMINAL, model.CP2_NOMINAL, 0.35)
    step = 10 * PS
    settle = 200
    cycles = settle + 200
    offsets = np.where(np.arange(cycles) >= settle, step, 0.0)
    loop = model.Loop(fit)
    state = loop.start(model.settled_levels(fit, 4.0e9), fit.pump1.rest, 0.0)
    record = loop.run(state, cycles, ref_offsets=offsets)
    measured = -record.dt[settle:] / step

    # Sample the linear response at the reference edges after the step
    expected = linear_error_step(gains, T_REF * (np.arange(cycles - settle) + 0.5))
    rms = float(np.sqrt(np.mean((measured - expected) ** 2)))
    report("edge model and linear step error, first cycles", (np.round(measured[:6], 3), np.round(expected[:6], 3)))
    report("RMS difference as a share of the step", rms)
    assert rms < 0.05

    # The same transfer with a doubled integral gain must sit further off
    doubled = model.Gains(gains.kprop, gains.icp1_r, gains.tau, 2 * gains.ki, gains.ratio, gains.t_ref)
    wrong = linear_error_step(doubled, T_REF * (np.arange(cycles - settle) + 0.5))
    assert float(np.sqrt(np.mean((measured - wrong) ** 2))) > 2 * rms


# Ring frequency offset against time

def test_frequency_offset_integral_known_answer():
    offset = model.FrequencyOffset([0.0, 1e-6], [0.0, 10e6])
    assert offset.cycles(0.0, 1e-6) == pytest.approx(5.0)
    assert offset.cycles(0.5e-6, 2e-6) == pytest.approx(3.75 + 10.0)
    assert offset.cycles(-1e-6, 0.0) == 0.0
    assert offset.cycles(1e-6, 0.5e-6) == pytest.approx(-3.75)
    assert offset.at(0.25e-6) == pytest.approx(2.5e6)
    assert offset.at(3e-6) == pytest.approx(10e6)


def test_frequency_offset_rejects_garbled_points():
    for times, hertz in (([0.0, 0.0], [0.0, 1e6]), ([1e-6, 0.0], [0.0, 1e6]), ([0.0, 1e-6], [0.0]),
                         ([0.0, 1e-6], [0.0, float("nan")]), ([0.0], [0.0])):
        with pytest.raises(model.FitError):
            model.FrequencyOffset(times, hertz)


@pytest.mark.parametrize("shift", [40e6, -40e6])
def test_offset_moves_the_first_fb_edge(shift):
    # With fb leading, the first edge comes before any pump acts, after exactly its cycles
    fit = proportional_fit()
    levels = model.settled_levels(fit, 4.0e9)
    lead = -100 * PS
    plain = model.Loop(fit).run(model.Loop(fit).start(levels, fit.pump1.rest, lead), 1).dt[0]
    loop = model.Loop(fit, offset=model.FrequencyOffset([0.0, 1e-6], [shift, shift]))
    moved = loop.run(loop.start(levels, fit.pump1.rest, lead), 1).dt[0]
    expected = (0.5 * T_REF + lead) * 4.0e9 / (4.0e9 + shift) - 0.5 * T_REF
    report("first offset without and with the shift (ps)", (plain / PS, moved / PS, expected / PS))
    assert plain == pytest.approx(lead, abs=0.01 * PS)
    assert moved == pytest.approx(expected, abs=0.01 * PS)
    assert abs(moved - plain) > 0.5 * abs(expected - lead)


def test_offset_acts_from_its_own_time():
    fit = proportional_fit()
    levels = model.settled_levels(fit, 4.0e9)
    later = model.Loop(fit, offset=model.FrequencyOffset([20e-9, 20.1e-9], [0.0, 40e6]))
    plain = model.Loop(fit)
    first = later.run(later.start(levels, fit.pump1.rest, 20 * PS), 12).dt
    second = plain.run(plain.start(levels, fit.pump1.rest, 20 * PS), 12).dt
    assert np.array_equal(first[:4], second[:4])
    assert np.all(first[6:] < second[6:] - 1 * PS)


@pytest.mark.parametrize("shift", [25e6, -25e6])
def test_loop_takes_a_frequency_step_into_the_array(shift):
    fit = synthetic_fit()
    loop = model.Loop(fit, offset=model.FrequencyOffset([1e-6, 1.1e-6], [0.0, shift]))
    state = loop.start(model.settled_levels(fit, 4.0e9), fit.pump1.rest, 0.0)
    record = loop.run(state, 3000)
    report("code before the step and at the end", (record.cells_on[200], record.cells_on[-1]))
    assert record.cells_on[200] == pytest.approx(16.0, abs=0.05)
    assert record.cells_on[-1] == pytest.approx(16.0 - shift / KSTEP, abs=0.05)
    assert abs(record.dt[-1]) < 1 * PS
    assert np.array_equal(record.a[-1], model.thermometer(record.b_end, fit.cells.threshold))
