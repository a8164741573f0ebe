# ----------------------------------------------------------------------------
# test_noise_spectra.py   Jitter integration and loop shaping of noise
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from cqc import noise, oscillator_noise

CARRIER = 576e6


def flat_dbc(level_dbc, frequencies):
    return np.full(frequencies.size, 2 * 10 ** (level_dbc / 10))


def stand_in_loop(bandwidth_hz=1.5e6, damping=0.8):
    """Second-order type-2 jitter transfer, standing in for the model's."""
    natural = 2 * math.pi * bandwidth_hz / 2

    def closed_loop(frequencies):
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)
        return (2 * damping * natural * s + natural ** 2) / (s ** 2 + 2 * damping * natural * s + natural ** 2)
    return closed_loop


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_flat_phase_noise_gives_known_jitter():
    grid = noise.band_grid()
    expected = math.sqrt(2e-10 * (20e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.jitter_s(grid, flat_dbc(-100, grid), CARRIER) == pytest.approx(expected, rel=1e-9)
    assert expected * 1e12 == pytest.approx(17.47, abs=0.01)


def test_twenty_db_per_decade_phase_noise_gives_known_jitter():
    grid = noise.band_grid(20000)
    density = 1e-10 * (1e6 / grid) ** 2
    expected = math.sqrt(1e-10 * 1e12 * (1 / 10e3 - 1 / 20e6)) / (2 * math.pi * CARRIER)
    assert noise.jitter_s(grid, density, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_only_the_band_is_integrated():
    wide = np.geomspace(1e3, 1e9, 6001)
    density = np.where((wide >= 10e3) & (wide <= 20e6), 2e-10, 1.0)
    inside = noise.jitter_s(wide, density, CARRIER)
    grid = noise.band_grid()
    assert inside == pytest.approx(noise.jitter_s(grid, flat_dbc(-100, grid), CARRIER), rel=2e-3)


def test_dbc_of_a_known_density():
    assert noise.dbc(np.array([2e-10]))[0] == pytest.approx(-100.0)


@pytest.mark.parametrize("case", ["short band", "nan", "negative", "unsorted", "lengths"])
def test_bad_spectra_are_refused(case):
    grid = noise.band_grid(100)
    density = flat_dbc(-100, grid)
    if case == "short band":
        grid = np.geomspace(10e3, 10e6, 100)
    elif case == "nan":
        density[40] = np.nan
    elif case == "negative":
        density[3] = -1e-12
    elif case == "unsorted":
        grid = grid.copy()
        grid[[10, 11]] = grid[[11, 10]]
    else:
        density = density[:-1]
    with pytest.raises(noise.NoiseError):
        noise.jitter_s(grid, density, CARRIER)


def test_interpolation_refuses_to_extrapolate():
    frequencies = np.geomspace(1e3, 1e9, 61)
    with pytest.raises(oscillator_noise.NoiseError, match="outside"):
        oscillator_noise.log_interpolate(frequencies, np.ones(61), [10e9])


def test_interpolation_is_exact_for_power_laws():
    frequencies = np.geomspace(1e2, 1e10, 81)
    density = 1e-20 * 1e6 / frequencies
    at = np.array([3.3e3, 1.7e6, 4.2e8])
    assert oscillator_noise.log_interpolate(frequencies, density, at) == pytest.approx(1e-14 / at, rel=1e-9)


# ----------------------------------------------------------------------------
# Sources at the control input and in the pump
# ----------------------------------------------------------------------------

def test_control_noise_is_turned_into_phase_by_kvco():
    frequencies = np.geomspace(1e2, 1e10, 81)
    density = oscillator_noise.control_phase_density(frequencies, np.full(81, 1e-16), 340e6, [1e6])
    assert density[0] == pytest.approx(1e-16 * 340 ** 2)


def test_switched_white_noise_scales_with_duty():
    frequencies = np.geomspace(1e2, 1e10, 81)
    white = np.full(81, 4e-24)
    assert noise.switched_density(frequencies, white, 0.03, 480e6) == pytest.approx(0.03 * white)


def test_switched_flicker_scales_with_duty_squared():
    frequencies = np.geomspace(1e2, 1e10, 81)
    density = 1e-24 + 1e-18 / frequencies
    gated = noise.switched_density(frequencies, density, 0.03, 480e6)
    flicker = gated - 0.03 * (1 - 0.03) * oscillator_noise.log_interpolate(frequencies, density, [480e6])[0]
    assert flicker == pytest.approx(0.03 ** 2 * density, rel=1e-6)


@pytest.mark.parametrize("duty", [0, 1.5, float("nan")])
def test_bad_duty_is_refused(duty):
    frequencies = np.geomspace(1e2, 1e10, 81)
    with pytest.raises(ValueError):
        noise.switched_density(frequencies, np.ones(81), duty, 480e6)


# ----------------------------------------------------------------------------
# Shaping by the loop
# ----------------------------------------------------------------------------

def test_vco_noise_is_high_passed_and_loop_noise_low_passed():
    grid = noise.band_grid()
    closed_loop = stand_in_loop()
    vco_phase = {"ring": flat_dbc(-100, grid)}
    current = {"pump": np.full(grid.size, 1e-24)}
    shaped = noise.shape(grid, closed_loop, 12, 21e-6, vco_phase, current)
    low_pass = closed_loop(grid)
    assert shaped["ring"] == pytest.approx(flat_dbc(-100, grid) * np.abs(1 - low_pass) ** 2)
    assert shaped["pump"] == pytest.approx(1e-24 * (2 * math.pi * 12 / 21e-6) ** 2 * np.abs(low_pass) ** 2)
    assert shaped["ring"][0] < 1e-4 * shaped["ring"][-1]
    assert shaped["pump"][-1] < 1e-2 * shaped["pump"][0]


def test_shaped_jitter_of_a_flat_vco_noise():
    grid = noise.band_grid(20000)
    closed_loop = stand_in_loop()
    shaped = noise.shape(grid, closed_loop, 12, 21e-6, {"ring": flat_dbc(-100, grid)}, {})
    fine = np.geomspace(10e3, 20e6, 200000)
    expected = math.sqrt(np.trapezoid(2e-10 * np.abs(1 - closed_loop(fine)) ** 2, fine)) / (2 * math.pi * CARRIER)
    assert noise.jitter_s(grid, shaped["ring"], CARRIER) == pytest.approx(expected, rel=1e-3)


def test_transfer_is_normalised_to_its_value_in_band():
    grid = noise.band_grid(50)
    closed_loop = stand_in_loop()
    assert noise.transfer(lambda f: 1.02 * closed_loop(f), grid) == pytest.approx(closed_loop(grid), rel=1e-3)


@pytest.mark.parametrize("scale", [8.0, 0.0, float("nan")])
def test_transfer_that_is_not_a_jitter_transfer_is_refused(scale):
    closed_loop = stand_in_loop()
    with pytest.raises(noise.NoiseError):
        noise.transfer(lambda f: scale * closed_loop(f), noise.band_grid(50))
