# ----------------------------------------------------------------------------
# test_model_adler.py   Adler's closed form against known answers
# ----------------------------------------------------------------------------
import math

import pytest

from cqc.model import PERIOD, adler_step

F_INJECT = 576e6


def integrate(theta, a, b, dt, steps=20000):
    """Fourth-order Runge-Kutta reference with a step far below 1/b."""
    h = dt / steps
    rate = lambda x: a - b * math.sin(x)
    for _ in range(steps):
        k1 = rate(theta)
        k2 = rate(theta + h * k1 / 2)
        k3 = rate(theta + h * k2 / 2)
        k4 = rate(theta + h * k3)
        theta += h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return theta


# ----------------------------------------------------------------------------
# One interval against a fine numerical solution
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("detuning", [0.0, 0.05, -0.09, 0.099, 0.101, -0.15, 0.3])
@pytest.mark.parametrize("start", [-3.0, -1.2, 0.4, 2.9, 7.0])
def test_one_cycle_matches_runge_kutta(detuning, start):
    lock = 0.10
    a, b = 2 * math.pi * F_INJECT * detuning, 2 * math.pi * F_INJECT * lock
    assert adler_step(start, a, b, PERIOD) == pytest.approx(integrate(start, a, b, PERIOD), abs=1e-6)


def test_no_injection_runs_at_the_detuning():
    assert adler_step(1.0, 3e8, 0.0, PERIOD) == pytest.approx(1.0 + 3e8 * PERIOD)


# ----------------------------------------------------------------------------
# Lock just inside the range, beat just outside it
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lock", [0.0183, 0.0693, 0.265])
def test_holds_lock_just_inside_the_range(lock):
    # b T of 2.3, 8.7 and 20 over a reference cycle, where an explicit step is unstable
    b = 2 * math.pi * F_INJECT * lock
    a = 0.98 * b
    theta = -2.5
    history = []
    for _ in range(2000):
        theta = adler_step(theta, a, b, PERIOD)
        history.append(theta)
    assert history[-1] == pytest.approx(math.asin(0.98), abs=1e-9)
    assert max(history) - min(history[100:]) < 1e-6
    assert all(-math.pi < value < math.pi for value in history)


@pytest.mark.parametrize("lock, detuning", [(0.10, 0.102), (0.10, -0.105), (0.0183, 0.02)])
def test_beats_just_outside_the_range(lock, detuning):
    a, b = 2 * math.pi * F_INJECT * detuning, 2 * math.pi * F_INJECT * lock
    beat_hz = F_INJECT * math.sqrt(detuning ** 2 - lock ** 2)
    cycles = 20000
    theta = 0.3
    for _ in range(cycles):
        theta = adler_step(theta, a, b, PERIOD)
    turns = (theta - 0.3) / (2 * math.pi)
    assert abs(turns) == pytest.approx(beat_hz * cycles * PERIOD, abs=1.0)
    assert math.copysign(1, turns) == math.copysign(1, detuning)


def test_stable_angle_stays_put_at_a_large_turn_count():
    # Recorded in the logic bench's highest-band case, where rounding once added a whole turn
    theta = 76114.56520293294
    after = adler_step(theta, 43276192.960143045, 741556609.5622746, 2.0833333333333335e-08)
    assert abs(after - theta) < 1e-6
