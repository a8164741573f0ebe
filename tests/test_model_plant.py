# ----------------------------------------------------------------------------
# test_model_plant.py   Plant as the logic sees it
# ----------------------------------------------------------------------------
import json

import numpy as np
import pytest

from cqc import model


def controls(mode, **changes):
    params = model.typical()
    values = {"mode": mode, "band": model.band_for(params, mode), "pre_cap": params.pre_cap[mode],
              "pre_cur": model.centre_code(params, mode, params.temp), "inj_en": 1, "pump_trim": 7,
              "force": 0, "fb_sel": 1, "samp_trim": 4, "pd": 0}
    values.update(changes)
    return values


def run(plant, settings, cycles):
    outputs = [plant.cycle(settings) for _ in range(cycles)]
    return (sum(len(o["fb_edges"]) for o in outputs), sum(len(o["mon_edges"]) for o in outputs), outputs)


def locked(mode, fb_sel=0):
    plant = model.Plant(model.typical(), mode)
    settings = controls(mode, fb_sel=fb_sel)
    plant.start_locked(settings)
    settings["samp_trim"] = plant.best_sampler_trim()
    run(plant, settings, 200)
    return plant, settings


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mode", [0, 1])
def test_gain_check_counts(mode):
    params = model.typical()
    plant = model.Plant(params, mode)
    counts = []
    for force in (1, 3):
        settings = controls(mode, force=force)
        run(plant, settings, 100)
        counts.append(run(plant, settings, 256)[0])
    expected = model.gain_counts(params, mode, model.band_for(params, mode))
    assert all(abs(c - e) <= 1 for c, e in zip(counts, expected))
    assert model.pump_trim_for(mode, *counts) == model.model_trim(params, mode)


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("fb_sel", [0, 1])
def test_lock_counts(mode, fb_sel):
    plant, settings = locked(mode, fb_sel)
    fb, mon, outputs = run(plant, settings, 256)
    assert fb == 256
    assert abs(mon - 32 * model.N_BY_MODE[mode]) <= 1
    assert all(0 <= t < model.PERIOD for o in outputs for t in o["fb_edges"] + o["mon_edges"])
    assert len({o["slip_state"] for o in outputs}) == 1


def test_window_holds_the_locked_phase():
    plant, settings = locked(1)
    outputs = run(plant, settings, 64)[2]
    assert not any(o["early"] or o["late"] for o in outputs)


def test_sampler_miss_of_the_measured_window():
    # Centred phase 165.4 ps and trim 1 at -229.2 ps sample 63.8 ps before the delayed tap edge, and
    # the window's centre wants 65.0 ps before it, so the edge lies 63.8 ps inside the window. The
    # centred code's residual detuning moves the phase by about 2 ps.
    miss = model.sampler_miss(model.typical(), 1)
    assert miss == pytest.approx(-63.8e-12, abs=5e-12)


@pytest.mark.parametrize("offset", [0.0, -30e-12, 20e-12])
def test_lock_from_the_forced_mid_level(offset):
    # The loop settles where the pump's pulse takes back the charge that each PFD reset leaves,
    # so fb ends late by the reset charge over the pump current when that charge is down.
    params = model.typical()
    params.pump_offset_s = [offset, offset]
    plant = model.Plant(params, 1)
    settings = controls(1, force=2)
    run(plant, settings, 120)
    settings["force"] = 0
    run(plant, settings, 3000)
    fb, _, outputs = run(plant, settings, 256)
    assert fb == 256
    errors = [(t + model.PERIOD / 2) % model.PERIOD - model.PERIOD / 2 for o in outputs[-20:] for t in o["fb_edges"]]
    assert np.max(np.abs(np.array(errors) + offset)) < 5e-12


# ----------------------------------------------------------------------------
# Test hooks
# ----------------------------------------------------------------------------

def test_loop_slip_adds_one_fb_cycle():
    plant, settings = locked(1)
    plant.slip_loop()
    fb, mon, _ = run(plant, settings, 256)
    assert fb == 257


def test_prescaler_slip_flips_slip_state():
    plant, settings = locked(1)
    before = plant.cycle(settings)["slip_state"]
    plant.slip_prescaler()
    outputs = run(plant, settings, 50)[2]
    assert outputs[-1]["slip_state"] != before


def test_unlocked_prescaler_moves_the_monitor():
    plant, settings = locked(1, fb_sel=1)
    plant.unlock_prescaler(0.97 * 288e6)
    run(plant, settings, 50)
    _, mon, _ = run(plant, settings, 256)
    assert abs(mon - 0.97 * 384) <= 1


def test_injection_shift_moves_the_natural_frequency():
    params = model.typical()
    plant = model.Plant(params, 1)
    plant.injection_shift = 0.0
    settings = controls(1, inj_en=1)
    plant.cycle(settings)
    assert plant._natural == pytest.approx(model.prescaler_free_hz(params, 1, settings["pre_cap"],
                                                                    settings["pre_cur"], params.temp))


def test_mon_offset_delays_every_edge():
    def absolute(outputs):
        return np.array([n * model.PERIOD + t for n, o in enumerate(outputs) for t in o["mon_edges"]])

    plant, settings = locked(1)
    reference = absolute(run(plant, settings, 10)[2])
    other, _ = locked(1)
    other.mon_offset_s = 1e-9
    shifted = absolute(run(other, settings, 10)[2])
    count = min(len(reference), len(shifted))
    assert count >= 14
    assert np.allclose(shifted[:count] - 1e-9, reference[:count], atol=1e-15)


def test_power_down_stops_the_outputs():
    plant, settings = locked(1)
    settings["pd"] = 1
    output = plant.cycle(settings)
    assert output == {"fb_edges": [], "mon_edges": [], "early": 0, "late": 0, "slip_state": 0}


# ----------------------------------------------------------------------------
# Parameters and step response
# ----------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    params = model.typical()
    params.save(tmp_path / "tt.json")
    assert model.Parameters.load(tmp_path / "tt.json") == params
    data = json.loads((tmp_path / "tt.json").read_text())
    del data["window_s"]
    (tmp_path / "broken.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="window_s"):
        model.Parameters.load(tmp_path / "broken.json")


@pytest.mark.parametrize("mode", [0, 1])
def test_step_response_corrects(mode):
    params = model.typical()
    _, vctrl, _ = model.operating_point(params, mode)
    errors = model.step_response(params, mode, 7, vctrl, vctrl, 300e-12, 120)
    assert errors[0] == pytest.approx(-300e-12, abs=1e-15)
    assert abs(errors[10]) < 0.5 * 300e-12
    # The error settles at the static offset that the PFD's reset charge leaves.
    assert abs(errors[-1] + params.pump_offset_s[mode]) < 3e-12


# ----------------------------------------------------------------------------
# VCO control lag and PFD reset charge
# ----------------------------------------------------------------------------

def numerical_advance(plant, dt, current, points=200000):
    """Phase advance over dt by small steps of the filter and of the lagged control."""
    params = plant.params
    c1, c2, r = params.c1_f, params.c2_f, params.r_ohm
    vctrl, plate, control = plant.vctrl, plant.plate, plant.control
    step = dt / points
    advance = 0.0
    for _ in range(points):
        through = (vctrl - plate) / r
        vctrl += (current - through) / c2 * step
        plate += through / c1 * step
        control += (vctrl - control) / plant._lag * step
        advance += plant._frequency(control) * step
    return advance, vctrl, control


@pytest.mark.parametrize("current", [0.0, -20e-6, 15e-6])
def test_lagged_control_has_the_closed_form(current):
    params = model.typical()
    plant = model.Plant(params, 1)
    plant.start_locked(controls(1, pump_trim=7), 0.6, 0.6015)
    plant.control = 0.5985
    dt = 3e-9
    charge, difference, phase, _, control = plant._advance(dt, current, 0.0)
    advance, vctrl, expected = numerical_advance(plant, dt, current, 100000)
    assert (charge + params.c1_f * difference) / (params.c1_f + params.c2_f) == pytest.approx(vctrl, abs=2e-7)
    assert control == pytest.approx(expected, abs=2e-7)
    # The closed form is linearised about the control at the interval's start.
    assert (phase - plant.phase) == pytest.approx(advance, abs=2e-3)


def test_a_lag_slows_the_first_correction():
    params = model.typical()
    _, vctrl, _ = model.operating_point(params, 1)
    lagged = model.step_response(params, 1, 7, vctrl, vctrl, 300e-12, 3)
    params.vco_lag_s = [0.0, 0.0]
    prompt = model.step_response(params, 1, 7, vctrl, vctrl, 300e-12, 3)
    assert lagged[1] - lagged[0] < prompt[1] - prompt[0]


def test_a_down_reset_charge_lowers_vctrl():
    params = model.typical()
    params.pump_offset_s = [-40e-12, -40e-12]
    plant = model.Plant(params, 1)
    settings = controls(1, pump_trim=7)
    plant.start_locked(settings)
    before = plant.charge
    plant.cycle(settings)
    plant.cycle(settings)
    expected = -40e-12 * params.pump_ua[1][7] * 1e-6
    assert plant.charge - before == pytest.approx(expected, rel=0.05)
