# ----------------------------------------------------------------------------
# test_noise_injection.py   Injection-locked prescaler in the jitter estimate
# ----------------------------------------------------------------------------
import functools
import math

import numpy as np
import pytest

from cqc import noise, oscillator_noise, prescaler_noise

INPUT = 1.0
FORCE = 0.3


def flat_dbc(level_dbc, frequencies):
    return np.full(frequencies.size, 2 * 10 ** (level_dbc / 10))


def stand_in_loop(bandwidth_hz=1.5e6, damping=0.8):
    natural = 2 * math.pi * bandwidth_hz / 2

    def closed_loop(frequencies):
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)
        return (2 * damping * natural * s + natural ** 2) / (s ** 2 + 2 * damping * natural * s + natural ** 2)
    return closed_loop


# ----------------------------------------------------------------------------
# Divide-by-2 oscillator under injection
# ----------------------------------------------------------------------------

def excess_rate(excess, detuning, force=FORCE):
    """d(excess)/dt of the output's phase against half the input's, in units of the input period.

    The output runs at (1 + detuning) / 2 of the input, and the injection at twice the output
    frequency pulls it with force (rad per unit time) through sin(2 excess).
    """
    return math.pi * detuning * INPUT - force * np.sin(2 * excess)


def run(excess, rate, steps, dt):
    """Fourth-order Runge-Kutta of d(excess)/dt = rate(time, excess)."""
    time = 0.0
    history = np.empty((steps,) + np.shape(excess))
    for index in range(steps):
        k1 = rate(time, excess)
        k2 = rate(time + dt / 2, excess + dt / 2 * k1)
        k3 = rate(time + dt / 2, excess + dt / 2 * k2)
        k4 = rate(time + dt, excess + dt * k3)
        excess = excess + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time += dt
        history[index] = excess
    return history


@functools.cache
def simulated_lock_half():
    """Half lock range of the stand-in divider as a fraction of the input, found by running it."""
    detunings = np.linspace(0.08, 0.12, 101)
    history = run(np.zeros_like(detunings), lambda time, excess: excess_rate(excess, detunings), 10000, 0.2)
    drift = np.abs(history[-1] - history[history.shape[0] // 2])
    locked = detunings[drift < math.pi / 2]
    assert locked.size and locked.max() < detunings[-1]
    return float(locked.max())


def simulated_response(modulations):
    """Own phase response of the locked divider to a small wobble of its natural frequency at each
    modulation frequency, against that of the same divider running free (power ratio)."""
    modulations = np.asarray(modulations, dtype=float)
    depth = 1e-5

    def rate(time, excess):
        wobble = 2 * math.pi * depth * np.sin(2 * math.pi * modulations * time)
        return excess_rate(excess, 0.0) + wobble

    dt = 0.05
    steps = int(30 / modulations.min() / dt)
    history = run(np.zeros_like(modulations), rate, steps, dt)
    time = dt * np.arange(1, steps + 1)
    late = time > time[-1] / 2
    ratios = []
    for column, frequency in enumerate(modulations):
        basis = np.column_stack([np.sin(2 * math.pi * frequency * time[late]),
                                 np.cos(2 * math.pi * frequency * time[late]), np.ones(late.sum())])
        fit, *_ = np.linalg.lstsq(basis, history[late, column], rcond=None)
        amplitude = math.hypot(fit[0], fit[1])
        ratios.append((amplitude * frequency / depth) ** 2)
    return np.array(ratios)


def test_simulated_divider_locks_within_its_adler_range():
    assert simulated_lock_half() == pytest.approx(FORCE / (math.pi * INPUT), abs=1e-3)


def test_corner_matches_the_simulated_divider():
    """The corner from the simulated lock range places the divider's own noise correctly; half of it,
    which is the half lock range seen at the output, does not."""
    corner = oscillator_noise.injection_corner_hz(INPUT, simulated_lock_half())
    modulations = corner * np.array([0.3, 1.0, 3.0])
    measured = simulated_response(modulations)
    expected = oscillator_noise.injection_shaped(modulations, np.ones(3), corner)
    assert measured == pytest.approx(expected, rel=0.03)

    halved = oscillator_noise.injection_shaped(modulations, np.ones(3), corner / 2)
    assert np.max(np.abs(measured / halved - 1)) > 0.2


# ----------------------------------------------------------------------------
# Corner and shaping
# ----------------------------------------------------------------------------

def test_corner_is_the_half_lock_range_at_the_input():
    assert oscillator_noise.injection_corner_hz(576e6, 0.185) == pytest.approx(106.56e6)


def test_detuning_narrows_the_corner():
    centred = oscillator_noise.injection_corner_hz(384e6, 0.2)
    assert oscillator_noise.injection_corner_hz(384e6, 0.2, 0.12) == pytest.approx(0.8 * centred)
    assert oscillator_noise.injection_corner_hz(384e6, 0.2, -0.12) == pytest.approx(0.8 * centred)


@pytest.mark.parametrize("lock_half, detuning", [(0.2, 0.2), (0.2, -0.25), (0.0, 0.0), (-0.1, 0.0),
                                                 (1.2, 0.0), (float("nan"), 0.0), (0.2, float("nan"))])
def test_lock_outside_the_range_or_bad_figures_are_refused(lock_half, detuning):
    with pytest.raises(ValueError):
        oscillator_noise.injection_corner_hz(384e6, lock_half, detuning)


def test_own_noise_is_halved_at_the_corner_and_falls_as_f_squared_below():
    frequencies = np.array([1e4, 1e5, 70e6, 1e10])
    shaped = oscillator_noise.injection_shaped(frequencies, np.ones(4), 70e6)
    assert shaped[2] == pytest.approx(0.5)
    assert shaped[:2] == pytest.approx((frequencies[:2] / 70e6) ** 2, rel=1e-5)
    assert shaped[3] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("case", ["negative density", "zero frequency", "nan", "lengths", "corner"])
def test_bad_shaping_inputs_are_refused(case):
    frequencies, density, corner = np.geomspace(1e4, 1e7, 4), np.ones(4), 70e6
    if case == "negative density":
        density[1] = -1
    elif case == "zero frequency":
        frequencies[0] = 0
    elif case == "nan":
        density[2] = np.nan
    elif case == "lengths":
        density = np.ones(3)
    else:
        corner = 0.0
    with pytest.raises(ValueError):
        oscillator_noise.injection_shaped(frequencies, density, corner)


# ----------------------------------------------------------------------------
# Feedback path
# ----------------------------------------------------------------------------

def test_divide_by_two_output_is_referred_with_a_factor_four():
    assert noise.output_referred(np.array([1e-12]), 192e6, 384e6) == pytest.approx([4e-12])


def test_referred_noise_keeps_its_timing_jitter():
    grid = noise.band_grid()
    own = flat_dbc(-120, grid)
    at_output = noise.output_referred(own, 288e6, 576e6)
    assert noise.jitter_s(grid, at_output, 576e6) == pytest.approx(noise.jitter_s(grid, own, 288e6), rel=1e-12)


def test_feedback_noise_is_low_passed_by_the_loop():
    grid = noise.band_grid()
    closed_loop = stand_in_loop()
    density = flat_dbc(-120, grid)
    shaped = noise.shape(grid, closed_loop, 12, 21e-6, {}, {}, {"prescaler": density})
    assert shaped["prescaler"] == pytest.approx(density * np.abs(closed_loop(grid)) ** 2)
    assert shaped["prescaler"][0] == pytest.approx(density[0], rel=1e-3)
    assert shaped["prescaler"][-1] < 1e-2 * density[-1]


# ----------------------------------------------------------------------------
# Frequency of a run
# ----------------------------------------------------------------------------

def test_frequency_over_the_first_cycles():
    anchors = 1e-9 + np.arange(10) / 210e6
    assert prescaler_noise.frequency_over(anchors, 6) == pytest.approx(210e6)


def test_too_few_cycles_are_refused():
    with pytest.raises(prescaler_noise.PrescalerNoiseError, match="whole cycles"):
        prescaler_noise.frequency_over(np.arange(5) / 210e6, 6)
