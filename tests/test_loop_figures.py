# ----------------------------------------------------------------------------
# test_loop_figures.py   Edge, sign, slip and comparison figures of the loop
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cqc import core, model
from cqc.benches import loop
from cqc.measure import MeasureError
from cqc.run import SimulationError

PERIOD = 1 / 48e6
STEP = 300e-12


def sampled_loop(gain, cycles=11, step=STEP, integral=0.04):
    """fb - ref after a reference step, from a type-2 loop sampled once a reference cycle."""
    errors, error, state = [], -step, 0.0
    for _ in range(cycles):
        errors.append(error)
        state += integral * gain * error
        error -= gain * error + state
    return np.array(errors)


# ----------------------------------------------------------------------------
# Edge offsets
# ----------------------------------------------------------------------------

def test_offsets_are_fb_minus_ref():
    ref = np.arange(6) * PERIOD + 10e-9
    fb = ref + np.array([-2e-9, -1e-9, 0.0, 50e-12, 1e-9, -30e-12])
    assert loop.edge_offsets(ref, fb) == pytest.approx([-2e-9, -1e-9, 0.0, 50e-12, 1e-9, -30e-12])


def test_a_missing_fb_edge_is_a_slip():
    ref = np.arange(6) * PERIOD
    fb = np.delete(ref + 20e-12, 3)
    with pytest.raises(MeasureError):
        loop.edge_offsets(ref, fb)


def test_an_extra_fb_edge_is_a_slip():
    ref = np.arange(4) * PERIOD
    fb = np.sort(np.append(ref + 20e-12, ref[1] + PERIOD / 2))
    with pytest.raises(MeasureError):
        loop.edge_offsets(ref, fb)


# ----------------------------------------------------------------------------
# Sign of the correction
# ----------------------------------------------------------------------------

def test_a_falling_vctrl_that_shrinks_the_error_is_right():
    assert loop.correction_sign_ok(sampled_loop(0.12), 0.60, 0.59)


def test_a_rising_vctrl_is_wrong():
    assert not loop.correction_sign_ok(sampled_loop(0.12), 0.60, 0.61)


def test_a_growing_error_is_wrong():
    assert not loop.correction_sign_ok(sampled_loop(-0.05), 0.60, 0.59)


def test_a_record_that_starts_late_is_refused():
    with pytest.raises(MeasureError):
        loop.correction_sign_ok(-sampled_loop(0.12), 0.60, 0.59)


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def test_the_same_response_agrees():
    error_pct, ours, theirs, ok = loop.compare(sampled_loop(0.12), sampled_loop(0.12), STEP)
    assert error_pct == pytest.approx(0.0)
    assert ours == pytest.approx(theirs) and ok


def test_a_tenth_more_gain_still_agrees():
    error_pct, _, _, ok = loop.compare(sampled_loop(0.12), sampled_loop(0.132), STEP)
    assert error_pct < 20 and ok


def test_a_doubled_loop_gain_fails_both_checks():
    error_pct, ours, theirs, ok = loop.compare(sampled_loop(0.12), sampled_loop(0.24), STEP)
    assert error_pct > 20
    assert not ok
    assert abs(ours) > abs(theirs)


def test_a_halved_loop_gain_fails_both_checks():
    error_pct, _, _, ok = loop.compare(sampled_loop(0.12), sampled_loop(0.06), STEP)
    assert error_pct > 20 and not ok


def test_unequal_records_are_refused():
    with pytest.raises(MeasureError):
        loop.compare(sampled_loop(0.12), sampled_loop(0.12, cycles=10), STEP)


def test_a_record_with_nan_is_refused():
    record = sampled_loop(0.12)
    record[4] = np.nan
    with pytest.raises(MeasureError):
        loop.compare(sampled_loop(0.12), record, STEP)


# ----------------------------------------------------------------------------
# Slip detector margin
# ----------------------------------------------------------------------------

def test_slip_margin_sides():
    period = 1 / 288e6
    bypass = np.arange(40) * period / 2
    pre = bypass[4:30:2] + 0.3 * period / 2
    setup, hold = loop.slip_margin(pre, bypass)
    assert setup == pytest.approx(0.3 * period / 2)
    assert hold == pytest.approx(0.7 * period / 2)


def test_slip_margin_needs_a_bracketed_edge():
    with pytest.raises(MeasureError):
        loop.slip_margin(np.array([5e-9]), np.array([6e-9, 7e-9]))


# ----------------------------------------------------------------------------
# Core header and codes
# ----------------------------------------------------------------------------

HEADER_OLD = """
.subckt cqc_core vdd vss ref pd mode band0 band1 band2 band3
+ pre_cap0 pre_cap1 pre_cur0 pre_cur1 pre_cur2 pre_cur3 pre_cur4 pre_cur5 pre_cur6
+ inj_en pump_trim0 pump_trim1 pump_trim2 force0 force1 fb_sel
+ samp_trim0 samp_trim1 samp_trim2 clk0 clk90 clk180 clk270 fb mon early late
"""

HEADER_NEW = HEADER_OLD.replace("pump_trim2 force0", "pump_trim2 pump_trim3 force0").replace(
    "early late\n", "early late slip_state\n")

CODES = {"pd": 0, "mode": 1, "inj_en": 1, "force": 0, "fb_sel": 0, "band": 11, "pre_cap": 1,
         "pre_cur": 63, "pump_trim": 7, "samp_trim": 4}


@pytest.mark.parametrize("header", [HEADER_OLD, HEADER_NEW])
def test_instance_follows_the_header(header):
    ports = core.subckt_ports(header, "cqc_core")
    line = core.core_line(ports)
    assert line.split()[1:3] == ["vdd", "0"] and line.endswith(" cqc_core")
    assert len(line.split()) == len(ports) + 2
    levels = core.code_levels(ports, CODES)
    assert [levels[f"band{k}"] for k in range(4)] == [1, 1, 0, 1]
    assert [levels[f"pre_cur{k}"] for k in range(7)] == [1, 1, 1, 1, 1, 1, 0]
    assert [levels[f"pump_trim{k}"] for k in range(3)] == [1, 1, 1]


def test_four_trim_bits_carry_codes_above_seven():
    ports = core.subckt_ports(HEADER_NEW, "cqc_core")
    levels = core.code_levels(ports, dict(CODES, pump_trim=12))
    assert [levels[f"pump_trim{k}"] for k in range(4)] == [0, 0, 1, 1]


def test_a_code_too_wide_for_its_bus_is_refused():
    ports = core.subckt_ports(HEADER_OLD, "cqc_core")
    with pytest.raises(SimulationError):
        core.code_levels(ports, dict(CODES, pump_trim=12))


def test_an_unknown_port_is_refused():
    ports = core.subckt_ports(HEADER_NEW.replace("fb_sel", "fb_sel spare"), "cqc_core")
    with pytest.raises(SimulationError):
        core.code_levels(ports, CODES)


# ----------------------------------------------------------------------------
# Snapshot and fitted oscillator
# ----------------------------------------------------------------------------

def test_snapshot_leaves_out_sources_and_device_internals():
    vectors = {
        "time": np.array([0.0, 1e-9]),
        "v(vdd)": np.array([1.2, 1.2]),
        "v(xcore.xvco.outp0)": np.array([0.1, 0.9]),
        "v(n.xcore.xpfd.xm1.nsg13_lv_nmos#gp)": np.array([0.2, 0.3]),
        "i(vdd)": np.array([-1e-3, -1e-3]),
        "v(xcore.xfilter.plate)": np.array([0.6, 0.6]),
    }
    state = loop.snapshot(vectors, 1, {"vdd"})
    assert state == {"xcore.xvco.outp0": 0.9, "xcore.xfilter.plate": 0.6}
    lines = loop.snapshot_lines(state, 0.55, held=False)
    assert ".ic v(xcore.xvco.outp0)=0.9" in lines
    assert ".ic v(xcore.xfilter.plate)=0.55" in lines and ".ic v(xcore.vctrl)=0.55" in lines
    assert not any("0.6" in line for line in lines)
    assert ".ic v(xcore.vctrl)=0.55" not in loop.snapshot_lines(state, 0.55, held=True)


@pytest.mark.parametrize("mode", [0, 1])
def test_typical_setting_follows_the_model(mode):
    params = model.typical()
    setting = loop.setting_from(params, mode)
    assert setting.trim == model.model_trim(params, mode)
    assert abs(setting.trim - model.TRIM_RESET) <= 2
    assert 0.30 < setting.vctrl < 0.90
    c0, c1, c2 = setting.curve
    x = setting.vctrl - 0.60
    assert c0 + c1 * x + c2 * x * x == pytest.approx(setting.target, rel=1e-6)


def test_a_slow_corner_asks_for_more_pump_current():
    params = model.typical()
    params.band_mhz = [[f * 0.70 for f in row] for row in params.band_mhz]
    setting = loop.setting_from(params, 1)
    assert setting.trim > model.TRIM_RESET


def test_a_failed_gain_check_is_an_error():
    params = model.typical()
    params.band_mhz = [[f * 0.30 for f in row] for row in params.band_mhz]
    with pytest.raises(SimulationError):
        loop.setting_from(params, 1)


def test_reference_edges_step_once():
    rises = loop.step_rises(5e-9)
    steps = np.diff(rises)
    assert len(rises) == loop.IN_LOCK + loop.AFTER + 1
    assert steps[loop.IN_LOCK - 1] == pytest.approx(PERIOD + STEP)
    assert np.delete(steps, loop.IN_LOCK - 1) == pytest.approx(np.full(steps.size - 1, PERIOD))


# ----------------------------------------------------------------------------
# Comparison on the model's own step response
# ----------------------------------------------------------------------------

def model_step(pump_scale, mode=1):
    params = model.typical()
    params.pump_ua = [[current * pump_scale for current in row] for row in params.pump_ua]
    setting = loop.setting_from(model.typical(), mode)
    return model.step_response(params, mode, setting.trim, setting.vctrl, setting.vctrl, STEP, loop.AFTER + 1)


@pytest.mark.parametrize("mode", [0, 1])
def test_the_model_against_itself_agrees(mode):
    error_pct, _, _, ok = loop.compare(model_step(1.0, mode), model_step(1.0, mode), STEP)
    assert error_pct < 1 and ok


@pytest.mark.parametrize("mode", [0, 1])
def test_the_model_with_doubled_pump_current_fails(mode):
    error_pct, ours, theirs, ok = loop.compare(model_step(1.0, mode), model_step(2.0, mode), STEP)
    assert error_pct > 20
    assert not ok
