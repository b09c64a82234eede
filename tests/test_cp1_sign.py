"""cp1 sign check"""

import sys

import numpy as np
import pytest

from sdpll import spice

CORNER = "tt_0v70_25c"
PERIOD = 4e-9
OFFSET = 100e-12
CYCLES = 2
ICP1 = 42.5e-6
RPROP = 4e3


def bench(fb_delay):
    return f"""
.option method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vref ref_src 0 PULSE(0 {{vdd}} 1n 15p 15p {PERIOD / 2 - 15e-12} {PERIOD})
Vfb fb_src 0 PULSE(0 {{vdd}} {1e-9 + fb_delay} 15p 15p {PERIOD / 2 - 15e-12} {PERIOD})
Iref ibias vss 10u
Vtrim3 trim3 0 {{vdd}}
Ven en 0 PWL(0 0 500p 0 515p {{vdd}})

* drive through kit inverters
Npr1 ref_mid ref_src vdd vdd pmos_rvt l=20n nfin=2
Nnr1 ref_mid ref_src vss vss nmos_rvt l=20n nfin=2
Npr2 ref ref_mid vdd vdd pmos_rvt l=20n nfin=2
Nnr2 ref ref_mid vss vss nmos_rvt l=20n nfin=2
Npf1 fb_mid fb_src vdd vdd pmos_rvt l=20n nfin=2
Nnf1 fb_mid fb_src vss vss nmos_rvt l=20n nfin=2
Npf2 fb fb_mid vdd vdd pmos_rvt l=20n nfin=2
Nnf2 fb fb_mid vss vss nmos_rvt l=20n nfin=2

* pfd held in reset for the first 500 ps
Xpfd ref fb en up upb dn dnb vdd vss pfd
Xcp1 up upb dn dnb vss vss vss trim3 ibias prop vdd vss cp1

* stand in for the cp2 inputs
Npl1 l_up up vdd vdd pmos_rvt l=20n nfin=2
Nnl1 l_up up vss vss nmos_rvt l=20n nfin=2
Npl2 l_upb upb vdd vdd pmos_rvt l=20n nfin=2
Nnl2 l_upb upb vss vss nmos_rvt l=20n nfin=2
Npl3 l_dn dn vdd vdd pmos_rvt l=20n nfin=2
Nnl3 l_dn dn vss vss nmos_rvt l=20n nfin=2
Npl4 l_dnb dnb vdd vdd pmos_rvt l=20n nfin=2
Nnl4 l_dnb dnb vss vss nmos_rvt l=20n nfin=2

* block to block wires
Cw_ref ref vss {{1f*wire_scale}}
Cw_fb fb vss {{1f*wire_scale}}
Cw_up up vss {{1f*wire_scale}}
Cw_upb upb vss {{1f*wire_scale}}
Cw_dn dn vss {{1f*wire_scale}}
Cw_dnb dnb vss {{1f*wire_scale}}
Cw_prop prop vss {{1f*wire_scale}}
Cw_ibias ibias vss {{1f*wire_scale}}
"""


def prop_shift(fb_delay, tmp_path, stem):
    """Mean of prop less VDD/2 over the last reference period."""
    corner = spice.corner_from_environment(
        "test_cp1_sign", ["--corner", CORNER, "--workdir", str(tmp_path)])
    tstop = 1e-9 + CYCLES * PERIOD

    # Cap the step at 1 ps, because at 2 ps ngspice stops on a pulse edge with a time step too small.
    text = spice.deck(corner, f"* cp1 sign, fb delay {fb_delay:g}",
                      bench(fb_delay) + f".tran 1p {tstop} 0 1p\n"
                      + spice.control("run", f"wrdata {stem}.dat v(prop)"))
    print(f"running {stem} at {CORNER}", file=sys.stderr)
    spice.run(text, stem, tmp_path, expect=[f"{stem}.dat"])

    # Average the last period
    wave = spice.read_wrdata(tmp_path / f"{stem}.dat", ["prop"])
    spice.check_end(wave, tstop, 1e-12)
    time, prop = wave["time"], wave["prop"]
    window = time >= tstop - PERIOD
    shift = np.trapezoid(prop[window] - corner.vdd / 2, time[window]) / (time[window][-1] - time[window][0])
    print(f"{stem}: prop shift {shift * 1e3:+.2f} mV", file=sys.stderr)
    return shift


def test_lead_lowers_prop(tmp_path):
    expected = ICP1 * RPROP * OFFSET / PERIOD
    shift = prop_shift(OFFSET, tmp_path, "lead")
    assert -2 * expected < shift < -expected / 2


def test_lag_raises_prop(tmp_path):
    expected = ICP1 * RPROP * OFFSET / PERIOD
    shift = prop_shift(-OFFSET, tmp_path, "lag")
    assert expected / 2 < shift < 2 * expected


def test_missing_model_fails(tmp_path):
    corner = spice.corner_from_environment(
        "test_cp1_sign", ["--corner", CORNER, "--workdir", str(tmp_path)])
    text = spice.deck(corner, "* cp1 with no model", "Nbad a b c c nokit_nmos l=20n nfin=1\n"
                      "Va a 0 0.7\nVb b 0 0.7\nVc c 0 0\n.tran 1p 10p\n"
                      + spice.control("run", "wrdata bad.dat v(a)"))
    with pytest.raises(spice.SimulationError):
        spice.run(text, "bad", tmp_path, expect=["bad.dat"])
