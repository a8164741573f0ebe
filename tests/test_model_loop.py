# ----------------------------------------------------------------------------
# test_model_loop.py   Bandwidth measurement and the nominal loop
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from cqc import model

R, C1, C2 = 10e3, 60e-12, 5e-12
NOMINAL = 600e-6 * 1e6


# ----------------------------------------------------------------------------
# -3 dB point of transfer functions with a known answer
# ----------------------------------------------------------------------------

def test_first_order():
    corner = 1.3e6
    assert model.minus_3db_hz(lambda f: 1 / (1 + 1j * f / corner)) == pytest.approx(corner, rel=1e-6)


@pytest.mark.parametrize("damping", [0.3, 0.5, 1 / math.sqrt(2), 1.2])
def test_second_order(damping):
    natural = 1.0e6
    transfer = lambda f: 1 / (1 - (f / natural) ** 2 + 2j * damping * f / natural)
    x = 1 - 2 * damping ** 2
    expected = natural * math.sqrt(x + math.sqrt(x * x + 1))
    assert model.minus_3db_hz(transfer) == pytest.approx(expected, rel=1e-6)


def test_no_corner_below_the_upper_frequency_fails():
    with pytest.raises(ValueError):
        model.minus_3db_hz(lambda f: 1 / (1 + 1j * f / 100e6))


# ----------------------------------------------------------------------------
# Nominal tt loop of the plan
# ----------------------------------------------------------------------------

def closed(k):
    return lambda f: (lambda g: g / (1 + g))(model.loop_gain(k, R, C1, C2, f))


def test_nominal_loop():
    crossover, margin, peaking = model.margins(NOMINAL, R, C1, C2)
    assert crossover == pytest.approx(0.89e6, rel=0.02)
    assert margin == pytest.approx(56, abs=1)
    assert peaking == pytest.approx(2.0, abs=0.1)
    assert model.minus_3db_hz(closed(NOMINAL)) == pytest.approx(1.49e6, rel=0.01)


# The plan rounds the low end to 1.29 MHz, and this loop gives 1.267 MHz there.
@pytest.mark.parametrize("gain, expected", [(0.85, 1.267e6), (1.15, 1.713e6)])
def test_gain_spread(gain, expected):
    assert model.minus_3db_hz(closed(gain * NOMINAL)) == pytest.approx(expected, rel=0.005)


# The VCO's control lag of about 2 ns raises the bandwidth from 1.51 to 1.53 MHz (384 MHz) and
# from 1.56 to 1.57 MHz (576 MHz).
@pytest.mark.parametrize("mode, trim, lagged, prompt", [(0, 8, 1.53, 1.51), (1, 8, 1.57, 1.56)])
def test_typical_parameters_give_the_nominal_bandwidth(mode, trim, lagged, prompt):
    params = model.typical()
    assert model.model_trim(params, mode) == trim
    assert model.bandwidth_mhz(params, mode, trim) == pytest.approx(lagged, abs=0.01)
    params.vco_lag_s = [0.0, 0.0]
    assert model.bandwidth_mhz(params, mode, trim) == pytest.approx(prompt, abs=0.01)


def test_open_loop_has_the_half_cycle_delay():
    params = model.typical()
    f = np.array([1e6, 5e6])
    gain = model.open_loop(params, 1, 7, f)
    k = model.loop_constant(params, 1, 7)
    lag = params.vco_lag_s[1]
    undelayed = model.loop_gain(k, params.r_ohm, params.c1_f, params.c2_f, f, lag) * np.exp(1j * np.pi * f * model.PERIOD)
    assert np.angle(undelayed / gain) == pytest.approx(np.pi * f * model.PERIOD)


def test_open_loop_has_the_vco_lag():
    params = model.typical()
    f = np.array([0.5e6, 1.5e6, 5e6])
    k = model.loop_constant(params, 1, 7)
    lagged = model.loop_gain(k, params.r_ohm, params.c1_f, params.c2_f, f, 15e-9)
    plain = model.loop_gain(k, params.r_ohm, params.c1_f, params.c2_f, f)
    assert np.angle(plain / lagged) == pytest.approx(np.arctan(2 * np.pi * f * 15e-9))
    assert np.abs(plain / lagged) == pytest.approx(np.hypot(1, 2 * np.pi * f * 15e-9))
