# ----------------------------------------------------------------------------
# test_model_ramp.py   Temperature ramp and tracking of the model
# ----------------------------------------------------------------------------
import dataclasses

import pytest

from cqc import model


def reachable(mode):
    """typical() with the sampler's delays moved so that the window holds the centred phase.

    The measured window misses the locked phase at tt (the failure note on the sampler's reach),
    and these cases check the model's tracking, not the sampler.
    """
    params = model.typical()
    period = 1 / (model.N_BY_MODE[mode] * model.F_REF)
    need = (period - params.window_s / 2 - params.phase_centre_s[mode]) % period
    shift = need - params.trim_delay_s[4]
    delays = [delay + shift for delay in params.trim_delay_s]
    return dataclasses.replace(params, trim_delay_s=delays)

SHORT = 1e-3


def test_typical_ramp_holds_lock():
    result = model.ramp_run(reachable(1), 1, duration_s=SHORT)
    assert result.slips == 0
    assert result.margin_v > 0.05
    assert result.code_steps > 0


def test_vco_drift_beyond_the_window_slips():
    # Planted case: 40 % of VCO drift over the ramp, far beyond the control window's reach
    params = dataclasses.replace(reachable(1), drift_ratio=[1.25, 1.0, 0.85])
    result = model.ramp_run(params, 1, duration_s=SHORT)
    assert result.margin_v <= 0
    assert result.loop_slips > 0


def test_prescaler_drift_without_tracking_slips():
    params = reachable(0)
    assert model.ramp_run(params, 0, duration_s=SHORT, tracking=True).prescaler_slips == 0
    assert model.ramp_run(params, 0, duration_s=SHORT, tracking=False).prescaler_slips > 0


def test_ramp_returns_slips_and_margin():
    slips, margin = model.ramp(reachable(0), 0, duration_s=SHORT)
    assert slips == 0 and margin > 0


def test_static_margin_matches_the_ramp_through_the_bypass():
    params = model.typical()
    result = model.ramp_run(params, 1, duration_s=SHORT, fb_sel=1)
    assert result.loop_slips == 0
    assert model.window_margin(params, 1) == pytest.approx(result.margin_v, abs=2e-3)
