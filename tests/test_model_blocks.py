# ----------------------------------------------------------------------------
# test_model_blocks.py   Lag and lock points of the model's block runs
# ----------------------------------------------------------------------------
import math

import pytest

from cqc import model
from cqc.benches import blocks, loop
from cqc.run import SimulationError


def pole(tau, frequency, gain=-0.13):
    return gain / complex(1, 2 * math.pi * frequency * tau)


# ----------------------------------------------------------------------------
# VCO lag from the AC response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [5e-9, 15e-9, 40e-9])
@pytest.mark.parametrize("gain", [-0.13, 0.1])
def test_lag_of_one_pole(tau, gain):
    dc = pole(tau, blocks.LAG_DC_HZ, gain)
    response = pole(tau, blocks.LAG_HZ, gain)
    assert blocks.lag_from_response(dc, response, blocks.LAG_HZ) == pytest.approx(tau, rel=1e-6)


def test_a_response_that_leads_fails():
    with pytest.raises(SimulationError):
        blocks.lag_from_response(-0.13, -0.13 * complex(1, 0.1), blocks.LAG_HZ)


def test_a_response_that_rises_fails():
    with pytest.raises(SimulationError):
        blocks.lag_from_response(0.1, 0.2 * complex(1, -0.1), blocks.LAG_HZ)


# ----------------------------------------------------------------------------
# Lock points of the two later runs
# ----------------------------------------------------------------------------

class Corner:
    vdd, temp = 1.20, 27.0


def test_lock_points_are_the_loop_settings():
    params = model.typical()
    points = blocks.lock_points(Corner, params.band_mhz, params.drift_temps, params.drift_ratio, params.force_v)
    for mode in (0, 1):
        setting = loop.setting_from(params, mode)
        assert points[mode] == (setting.band, pytest.approx(setting.vctrl), setting.trim)


def test_a_failed_gain_check_stops_the_lock_points():
    params = model.typical()
    bands = [[f * 0.30 for f in row] for row in params.band_mhz]
    with pytest.raises(SimulationError):
        blocks.lock_points(Corner, bands, params.drift_temps, params.drift_ratio, params.force_v)
