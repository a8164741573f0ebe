# ----------------------------------------------------------------------------
# test_model_ramp.py   Temperature ramp and tracking of the model
# ----------------------------------------------------------------------------
import dataclasses

import pytest

from cqc import model


SHORT = 1e-3

# Mode 0 takes 49 tracking steps from -40 to 125 C at tt, more than the 46 decision periods of a
# 1 ms ramp, so its cases run for 2 ms.
SHORT_384 = 2e-3


def test_typical_ramp_holds_lock():
    result = model.ramp_run(model.typical(), 1, duration_s=SHORT)
    assert result.slips == 0
    assert result.margin_v > 0.05
    assert result.code_steps > 0


def test_vco_drift_beyond_the_window_slips():
    # Planted case: 40 % of VCO drift over the ramp, far beyond the control window's reach
    params = dataclasses.replace(model.typical(), drift_ratio=[1.25, 1.0, 0.85])
    result = model.ramp_run(params, 1, duration_s=SHORT)
    assert result.margin_v <= 0
    assert result.loop_slips > 0


def test_prescaler_drift_without_tracking_slips():
    params = model.typical()
    assert model.ramp_run(params, 0, duration_s=SHORT_384, tracking=True).prescaler_slips == 0
    assert model.ramp_run(params, 0, duration_s=SHORT_384, tracking=False).prescaler_slips > 0


def test_ramp_returns_slips_and_margin():
    slips, margin = model.ramp(model.typical(), 0, duration_s=SHORT_384)
    assert slips == 0 and margin > 0


def test_static_margin_matches_the_ramp_through_the_bypass():
    params = model.typical()
    result = model.ramp_run(params, 1, duration_s=SHORT, fb_sel=1)
    assert result.loop_slips == 0
    assert model.window_margin(params, 1) == pytest.approx(result.margin_v, abs=2e-3)
