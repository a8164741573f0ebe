# ----------------------------------------------------------------------------
# test_measure.py   Known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from cqc import measure

F_OUT = 576e6
T_OUT = 1 / F_OUT
F_REF = 48e6
T_REF = 1 / F_REF
VDD = 1.2


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def uneven_grid(stop, step, seed=1):
    """Time points with steps between 0.2 and 1 times step, like a trapezoidal transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2 * step, step, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def trapezoid(time, period, duty, rise=50e-12, delay=0.0, high=VDD):
    """Clock with linear edges; duty is measured at half swing."""
    phase = np.mod(time - delay, period)
    width = duty * period
    wave = np.clip(phase / rise + 0.5, 0, 1)
    wave = np.where(phase > width - rise / 2, np.clip((width + rise / 2 - phase) / rise, 0, 1), wave)
    wave = np.where(phase > period - rise / 2, np.clip((phase - period + rise / 2) / rise, 0, 1), wave)
    return high * wave


def edge_train(first, period, count):
    return first + period * np.arange(count)


# ----------------------------------------------------------------------------
# Edges, period, frequency, duty
# ----------------------------------------------------------------------------

def test_edges_of_a_ramp_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 0.4, 1.2, 1.2, 0.0])
    assert measure.edges(time, volts, 0.6) == pytest.approx([1.25])
    assert measure.edges(time, volts, 0.6, rising=False) == pytest.approx([3.5])


def test_touching_the_level_is_no_edge():
    time = np.arange(5.0)
    volts = np.array([0.0, 0.6, 0.0, 0.6, 0.0])
    assert measure.edges(time, volts, 0.6).size == 0
    assert measure.edges(time, volts, 0.6, rising=False).size == 0


@pytest.mark.parametrize("time, volts", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
    ([0.0, math.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
    ([], []),
])
def test_bad_waveforms_raise(time, volts):
    with pytest.raises(ValueError):
        measure.edges(time, volts, 0.6)


def test_period_frequency_and_duty_of_a_trapezoid():
    time = uneven_grid(40 * T_OUT, 5e-12)
    volts = trapezoid(time, T_OUT, 0.47, delay=0.3e-9)
    assert measure.period(time, volts, VDD / 2) == pytest.approx(T_OUT, rel=1e-9)
    assert measure.frequency(time, volts, VDD / 2, cycles=20) == pytest.approx(F_OUT, rel=1e-9)
    assert measure.duty(time, volts, VDD / 2) == pytest.approx(47.0, abs=1e-6)
    assert measure.duty(time, VDD - volts, VDD / 2) == pytest.approx(53.0, abs=1e-6)


def test_period_and_duty_of_a_sampled_square():
    time = np.linspace(0, 20 * T_OUT, 20001)
    volts = np.where(np.mod(time, T_OUT) < 0.47 * T_OUT, VDD, 0.0)
    assert measure.period(time, volts, VDD / 2) == pytest.approx(T_OUT, rel=1e-3)
    assert measure.duty(time, volts, VDD / 2) == pytest.approx(47.0, abs=0.1)


def test_period_uses_the_last_cycles():
    early, late = 1 / 384e6, 1 / 576e6
    time = uneven_grid(10 * early + 12 * late, 5e-12)
    volts = np.where(time < 10 * early, trapezoid(time, early, 0.5, delay=0.2e-9),
                     trapezoid(time, late, 0.3, delay=10 * early + 0.2e-9))
    assert measure.period(time, volts, VDD / 2, cycles=10) == pytest.approx(late, rel=1e-9)
    assert measure.duty(time, volts, VDD / 2, cycles=10) == pytest.approx(30.0, abs=1e-6)
    whole = measure.period(time, volts, VDD / 2)
    assert late < whole < early


def test_period_needs_enough_edges():
    time = uneven_grid(3 * T_OUT, 5e-12)
    volts = trapezoid(time, T_OUT, 0.5, delay=0.1e-9)
    assert measure.period(time, volts, VDD / 2, cycles=2) == pytest.approx(T_OUT, rel=1e-9)
    with pytest.raises(ValueError):
        measure.period(time, volts, VDD / 2, cycles=3)
    with pytest.raises(ValueError):
        measure.period(time, volts, VDD / 2, cycles=0)
    with pytest.raises(ValueError):
        measure.period(time, np.zeros_like(time), VDD / 2)


def test_duty_rejects_a_glitch():
    time = uneven_grid(6 * T_OUT, 5e-12)
    volts = trapezoid(time, T_OUT, 0.5, delay=0.1e-9)
    dip = (time > 0.1e-9 + 3.2 * T_OUT) & (time < 0.1e-9 + 3.3 * T_OUT)
    volts[dip] = 0.0
    with pytest.raises(ValueError):
        measure.duty(time, volts, VDD / 2)


def test_period_rejects_a_missing_edge():
    time = uneven_grid(8 * T_OUT, 5e-12)
    volts = trapezoid(time, T_OUT, 0.5, delay=0.1e-9)
    runt = (time > 0.1e-9 + 3.9 * T_OUT) & (time < 0.1e-9 + 4.6 * T_OUT)
    volts[runt] = np.minimum(volts[runt], 0.4)
    with pytest.raises(ValueError, match="missing edge"):
        measure.period(time, volts, VDD / 2)


# ----------------------------------------------------------------------------
# Quadrature spacing
# ----------------------------------------------------------------------------

def four_phases(skews, count=20):
    return [edge_train(1e-9 + k * T_OUT / 4 + skews[k], T_OUT, count) for k in range(4)]


def degrees(seconds):
    return seconds * 360 / T_OUT


def test_spacing_of_ideal_phases_is_zero():
    assert measure.spacing_error_deg(four_phases([0, 0, 0, 0]), T_OUT) == pytest.approx(0, abs=1e-9)


def test_spacing_of_known_skews():
    # clk90 3 ps late and clk180 5 ps early give a 90-to-180 spacing 8 ps short
    error = measure.spacing_error_deg(four_phases([0, 3e-12, -5e-12, 0]), T_OUT)
    assert error == pytest.approx(degrees(8e-12), rel=1e-6)
    error = measure.spacing_error_deg(four_phases([0, -3e-12, 5e-12, 0]), T_OUT)
    assert error == pytest.approx(degrees(8e-12), rel=1e-6)


@pytest.mark.parametrize("skews, expected", [
    ([0, 2e-12, 0, -7e-12], 7e-12),
    ([0, -7e-12, 0, 2e-12], 7e-12),
    ([4e-12, 0, 0, 0], 4e-12),
    ([0, 0, 0, 4e-12], 4e-12),
    ([0, 2e-12, 4e-12, 6e-12], 6e-12),
    ([0, -2e-12, -4e-12, -6e-12], 6e-12),
])
def test_spacing_picks_the_worst_in_either_order(skews, expected):
    assert measure.spacing_error_deg(four_phases(skews), T_OUT) == pytest.approx(degrees(expected), rel=1e-6)


def test_spacing_worst_cycle_in_either_order():
    for late in (2, 17):
        phases = four_phases([0, 0, 0, 0])
        phases[2] = phases[2].copy()
        phases[2][late] += 6e-12
        assert measure.spacing_error_deg(phases, T_OUT) == pytest.approx(degrees(6e-12), rel=1e-6)


@pytest.mark.parametrize("order", [(0, 3, 2, 1), (1, 0, 2, 3), (2, 1, 0, 3)])
def test_swapped_phases_give_a_large_error(order):
    phases = four_phases([0, 1e-12, -1e-12, 2e-12])
    swapped = [phases[k] for k in order]
    assert measure.spacing_error_deg(swapped, T_OUT) > 80


def test_spacing_skips_cycles_at_the_ends():
    phases = four_phases([0, 0, 0, 5e-12])
    phases[3] = np.concatenate(([phases[3][0] - T_OUT], phases[3][:-3]))
    phases[1] = phases[1][2:]
    assert measure.spacing_error_deg(phases, T_OUT) == pytest.approx(degrees(5e-12), rel=1e-6)


def test_spacing_rejects_a_wrong_period_or_missing_phase():
    phases = four_phases([0, 0, 0, 0])
    with pytest.raises(ValueError):
        measure.spacing_error_deg(phases, 2 * T_OUT)
    with pytest.raises(ValueError):
        measure.spacing_error_deg(phases[:3], T_OUT)
    with pytest.raises(ValueError):
        measure.spacing_error_deg(phases[:3] + [np.array([])], T_OUT)


# ----------------------------------------------------------------------------
# Lock and phase error
# ----------------------------------------------------------------------------

def settling_pair(initial=2e-9, tau=8, count=60):
    ref = edge_train(0.5e-9, T_REF, count)
    error = initial * np.exp(-np.arange(count) / tau)
    return ref, ref + error, error


def test_phase_error_sign_and_size():
    ref, fb, error = settling_pair()
    times, offset = measure.phase_error_ps(ref, fb)
    assert times == pytest.approx(ref)
    assert offset == pytest.approx(error * 1e12, rel=1e-9, abs=1e-6)
    assert offset[0] == pytest.approx(2000, rel=1e-9)

    times, offset = measure.phase_error_ps(ref, ref - error)
    assert offset[0] == pytest.approx(-2000, rel=1e-9)


def test_lock_error_of_a_decaying_error():
    ref, fb, error = settling_pair()
    assert measure.lock_error_ps(ref, fb, cycles=20) == pytest.approx(error[-20] * 1e12, rel=1e-9)
    assert measure.lock_error_ps(ref, fb, cycles=5) == pytest.approx(error[-5] * 1e12, rel=1e-9)
    assert measure.lock_error_ps(ref, ref - error, cycles=20) == pytest.approx(error[-20] * 1e12, rel=1e-9)


def test_lock_error_picks_the_worst_in_either_order():
    ref = edge_train(0.5e-9, T_REF, 30)
    growing = np.linspace(1e-12, 9e-12, 30)
    assert measure.lock_error_ps(ref, ref + growing) == pytest.approx(9, rel=1e-9)
    shrinking = -growing[::-1]
    assert measure.lock_error_ps(ref, ref + shrinking) == pytest.approx(growing[19] * 1e12, rel=1e-9)


def test_lock_error_detects_a_missing_feedback_edge():
    ref, fb, _ = settling_pair()
    with pytest.raises(ValueError, match="slip|feedback"):
        measure.lock_error_ps(ref, np.delete(fb, 50))
    with pytest.raises(ValueError, match="slip|feedback"):
        measure.phase_error_ps(ref, np.delete(fb, 30))


def test_lock_error_detects_an_extra_feedback_edge():
    ref, fb, _ = settling_pair()
    with pytest.raises(ValueError, match="slip|feedback"):
        measure.lock_error_ps(ref, np.sort(np.append(fb, fb[50] + 0.4 * T_REF)))
    with pytest.raises(ValueError, match="slip"):
        measure.phase_error_ps(ref, np.sort(np.append(fb, fb[30] + 0.4 * T_REF)))


def test_lock_error_detects_a_feedback_period_jump():
    ref = edge_train(0.5e-9, T_REF, 30)
    offset = np.full(30, 0.45 * T_REF)
    offset[20:] = -0.45 * T_REF
    with pytest.raises(ValueError, match="slip"):
        measure.lock_error_ps(ref, ref + offset)


def test_lock_error_needs_enough_edges():
    ref, fb, _ = settling_pair(count=15)
    with pytest.raises(ValueError):
        measure.lock_error_ps(ref, fb, cycles=20)
    ref, fb, _ = settling_pair(count=30)
    with pytest.raises(ValueError):
        measure.lock_error_ps(ref, fb[:-1], cycles=20)
    with pytest.raises(ValueError):
        measure.lock_error_ps(ref, [], cycles=20)
    with pytest.raises(ValueError):
        measure.lock_error_ps(ref, fb[::-1], cycles=20)


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def test_power_of_a_known_mean_current():
    time = uneven_grid(20 * T_OUT, 10e-12)
    time = np.append(time, 20 * T_OUT)
    current = -(5e-3 + 2e-3 * np.sin(2 * np.pi * F_OUT * time))
    assert measure.power_mw(time, current, VDD, 2 * T_OUT, 20 * T_OUT) == pytest.approx(6.0, rel=1e-4)
    supply = np.full_like(time, 1.14)
    assert measure.power_mw(time, current, supply, 0.0, 20 * T_OUT) == pytest.approx(5.7, rel=1e-4)


def test_power_of_a_stepped_current_between_samples():
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 3e-9, 4e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3, -3e-3])
    assert measure.power_mw(time, current, 1.0, 0.5e-9, 1.5e-9) == pytest.approx(1.0 + 2 * 0.5, rel=1e-5)
    assert measure.power_mw(time, current, 1.0, 0.0, 1e-9) == pytest.approx(1.0, rel=1e-12)


def test_power_rejects_a_negated_current_and_a_bad_window():
    time = np.linspace(0, 1e-6, 101)
    current = np.full_like(time, -1e-3)
    with pytest.raises(ValueError):
        measure.power_mw(time, -current, VDD, 0, 1e-6)
    with pytest.raises(ValueError):
        measure.power_mw(time, current, VDD, 0, 2e-6)
    with pytest.raises(ValueError):
        measure.power_mw(time, current, VDD, -1e-9, 1e-6)
    with pytest.raises(ValueError):
        measure.power_mw(time, current, VDD, 5e-7, 5e-7)
    with pytest.raises(ValueError):
        measure.power_mw(time, current[:-1], VDD, 0, 1e-6)


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

KVCO = 600e6


def ripple(time, amplitude, phase=0.7):
    return (0.6 + amplitude * np.sin(2 * np.pi * F_REF * time + phase)
            + 0.5 * amplitude * np.sin(4 * np.pi * F_REF * time) + 1e-4 * time / 1e-6)


def test_spur_matches_the_hand_formula():
    time = uneven_grid(1e-6, 50e-12)
    hand = 20 * math.log10(KVCO * 1e-3 / (2 * F_REF))
    assert hand == pytest.approx(-44.08, abs=0.01)
    spur = measure.spur_dbc(time, ripple(time, 1e-3), F_REF, KVCO, 0.2e-6, time[-1])
    assert spur == pytest.approx(hand, abs=0.05)
    double = measure.spur_dbc(time, ripple(time, 2e-3, phase=2.0), F_REF, KVCO, 0.2e-6, time[-1])
    assert double - spur == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_window_and_flat_control_raise():
    time = uneven_grid(1e-6, 50e-12)
    vctrl = ripple(time, 1e-3)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, vctrl, F_REF, KVCO, 0.5e-6, 0.5e-6 + 0.9 * T_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, vctrl, F_REF, KVCO, 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, np.full_like(time, 0.6), F_REF, KVCO, 0.2e-6, 0.8e-6)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, vctrl, F_REF, -KVCO, 0.2e-6, 0.8e-6)


def modulated_clock(time, beta, harmonic=12):
    """A limited clock at harmonic x F_REF, phase-modulated by beta rad at F_REF."""
    return 0.6 + 0.6 * np.tanh(3 * np.sin(2 * np.pi * harmonic * F_REF * time + beta * np.sin(2 * np.pi * F_REF * time)))


@pytest.mark.parametrize("beta", [2e-3, 2e-2])
def test_output_spur_is_the_phase_modulation_sideband(beta):
    time = np.linspace(0, 21 * T_REF, 400001)
    spur = measure.output_spur_dbc(time, modulated_clock(time, beta), F_REF, 12, T_REF, 21 * T_REF)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.1)


def test_an_unmodulated_clock_has_no_spur():
    time = np.linspace(0, 20 * T_REF, 400001)
    assert measure.output_spur_dbc(time, modulated_clock(time, 0.0), F_REF, 12, 0, 20 * T_REF) < -100


def test_output_spur_needs_whole_periods_and_a_carrier():
    time = np.linspace(0, 20 * T_REF, 400001)
    clock = modulated_clock(time, 2e-3)
    with pytest.raises(ValueError):
        measure.output_spur_dbc(time, clock, F_REF, 12, 0, 19.5 * T_REF)
    with pytest.raises(ValueError):
        measure.output_spur_dbc(time, clock, F_REF, 8, 0, 20 * T_REF)


# ----------------------------------------------------------------------------
# Closed-loop bandwidth
# ----------------------------------------------------------------------------

def test_bandwidth_of_a_first_order_low_pass():
    freqs = np.logspace(4, 8, 81)
    corner = 1.5e6
    magnitude = 3.0 / np.sqrt(1 + (freqs / corner) ** 2)
    assert measure.bandwidth_3db(freqs, magnitude) == pytest.approx(corner, rel=5e-3)


def test_bandwidth_with_peaking():
    damping, natural = 0.4, 1.0e6
    freqs = np.logspace(4, 8, 201)
    ratio = freqs / natural
    magnitude = 1 / np.sqrt((1 - ratio ** 2) ** 2 + (2 * damping * ratio) ** 2)
    assert magnitude.max() > 1.2
    zeta2 = damping ** 2
    exact = natural * math.sqrt(1 - 2 * zeta2 + math.sqrt(4 * zeta2 ** 2 - 4 * zeta2 + 2))
    assert measure.bandwidth_3db(freqs, magnitude) == pytest.approx(exact, rel=5e-3)


def test_bandwidth_raises_when_never_reached():
    freqs = np.logspace(4, 6, 21)
    magnitude = 1 / np.sqrt(1 + (freqs / 1.5e7) ** 2)
    with pytest.raises(ValueError):
        measure.bandwidth_3db(freqs, magnitude)
    with pytest.raises(ValueError):
        measure.bandwidth_3db(freqs, 20 * np.log10(magnitude))


# ----------------------------------------------------------------------------
# Worst-case pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([1.0, -5.0, 3.0], (-5.0, 1)),
    ([3.0, -5.0, 1.0], (-5.0, 1)),
    ([2.0, 7.0], (7.0, 1)),
    ([7.0, 2.0], (7.0, 0)),
    ([-2.0, -7.0], (-7.0, 1)),
    ([-7.0, -2.0], (-7.0, 0)),
    ([-4.0, 4.0], (-4.0, 0)),
    ([4.0, -4.0], (4.0, 0)),
])
def test_worst_in_both_orders(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [[1.0, 2.0]]])
def test_worst_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

NAMES = ["out", "ref"]
CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return CASES / f"wrdata_{name}.dat"


def test_wrdata_reads_columns():
    columns = measure.read_wrdata(case("good"), NAMES)
    assert columns["time"] == pytest.approx(np.linspace(0, 1e-9, 11))
    assert columns["out"][-1] == pytest.approx(1.0)
    assert columns["ref"][-1] == pytest.approx(-1.0)
    columns = measure.read_wrdata(case("named"), NAMES)
    assert columns["out"].size == 11


def test_wrdata_truncated_file_raises():
    assert not case("truncated").read_text().endswith("\n")
    with pytest.raises(ValueError, match="truncated"):
        measure.read_wrdata(case("truncated"), NAMES)


def test_wrdata_short_line_raises():
    with pytest.raises(ValueError, match="fields"):
        measure.read_wrdata(case("short_line"), NAMES)


def test_wrdata_garbled_field_raises():
    with pytest.raises(ValueError, match="non-numeric"):
        measure.read_wrdata(case("garbled"), NAMES)
    with pytest.raises(ValueError, match="NaN"):
        measure.read_wrdata(case("nan"), NAMES)


def test_wrdata_empty_missing_and_wrong_columns_raise(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        measure.read_wrdata(case("empty"), NAMES)
    with pytest.raises(ValueError, match="missing"):
        measure.read_wrdata(tmp_path / "absent.dat", NAMES)
    with pytest.raises(ValueError, match="fields"):
        measure.read_wrdata(case("good"), NAMES + ["extra"])
    with pytest.raises(ValueError, match="header"):
        measure.read_wrdata(case("half_header"), NAMES)


def test_wrdata_unequal_scales_raise():
    with pytest.raises(ValueError, match="scale"):
        measure.read_wrdata(case("unequal_scales"), NAMES)
