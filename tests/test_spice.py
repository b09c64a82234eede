"""ngspice runner tests"""

import numpy as np
import pytest

from sdpll import spice


def wave_to(t_end):
    return {"time": np.linspace(0.0, t_end, 101)}


def test_check_end_full_run():
    spice.check_end(wave_to(10e-9), 10e-9, 2e-12)


def test_check_end_within_one_step():
    spice.check_end(wave_to(10e-9 - 1.5e-12), 10e-9, 2e-12)


def test_check_end_short_run_fails():
    # Two steps short must fail, however small against tstop
    with pytest.raises(spice.SimulationError):
        spice.check_end(wave_to(1e-6 - 4e-12), 1e-6, 2e-12)


def test_check_end_empty_or_bad_step():
    with pytest.raises(spice.SimulationError):
        spice.check_end({"time": np.array([])}, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        spice.check_end(wave_to(1e-9), 1e-9, 0.0)
