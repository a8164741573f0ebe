# ----------------------------------------------------------------------------
# test_noise_isf.py   Impulse sensitivity from kicked and reference edges
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from cqc import oscillator_noise

PERIOD  = 1 / 576e6
CHARGE  = 1e-15
STEP    = PERIOD / 200
STAGES  = 4
SETTLED = 0.75


def known_isf(phase):
    return 6e12 * np.cos(2 * math.pi * phase) + 1e12


def stage_signals(time, excess, stages=4):
    """Differential outputs of a ring, half a period over the stages apart."""
    return {k: np.sin(2 * math.pi * time / PERIOD - math.pi * k / stages + excess) for k in range(stages)}


def edges_of(time, signals):
    return np.sort(np.concatenate([oscillator_noise.crossings(time, signal) for signal in signals.values()]))


def runs(kicks=24, cycles=32, scale=1.0, settle=0.3, stages=4):
    """Reference and kicked edges of a ring whose phase steps by the known ISF at each kick.

    Each step is spread over `settle` periods after its kick, as a ring's
    amplitude recovers.
    """
    time = np.arange(0, cycles * PERIOD, STEP)
    anchors = np.arange(cycles) * PERIOD
    plan = oscillator_noise.kick_plan(anchors[2:], PERIOD, kicks=kicks, spacing=1)
    phases = ((plan - anchors[2:kicks + 2]) / PERIOD) % 1
    steps = scale * known_isf(phases) * CHARGE
    excess = np.zeros_like(time)
    for when, size in zip(plan, steps):
        progress = np.clip((time - when) / (settle * PERIOD), 0, 1)
        excess += size * (1 - np.cos(math.pi * progress)) / 2
    reference = edges_of(time, stage_signals(time, 0, stages))
    kicked = edges_of(time, stage_signals(time, excess, stages))
    return reference, kicked, plan, anchors, phases


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_of_a_sampled_sine_are_exact_to_femtoseconds():
    time = np.arange(0, 10 * PERIOD, STEP) + 0.37 * STEP
    found = oscillator_noise.crossings(time, np.sin(2 * math.pi * time / PERIOD + 0.3))
    expected = (np.arange(1, 21) * math.pi - 0.3) / (2 * math.pi) * PERIOD
    assert found.size == expected.size
    assert np.max(np.abs(found - expected)) < 1e-16


def test_rising_crossings_keep_only_rising_edges():
    time = np.arange(0, 4 * PERIOD, STEP) + 0.5 * STEP
    found = oscillator_noise.rising_crossings(time, np.sin(2 * math.pi * time / PERIOD))
    assert found == pytest.approx(np.arange(1, 4) * PERIOD, abs=1e-16)


def test_crossings_refuse_a_garbled_waveform():
    time = np.arange(0, 4 * PERIOD, STEP)
    signal = np.sin(2 * math.pi * time / PERIOD)
    signal[100] = np.nan
    with pytest.raises(ValueError):
        oscillator_noise.crossings(time, signal)


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

def test_known_phase_steps_give_the_known_isf():
    reference, kicked, plan, anchors, phases = runs()
    phase, values, spread = oscillator_noise.isf(reference, kicked, plan, CHARGE, PERIOD, anchors,
                                                 stages=STAGES, settled=SETTLED)
    assert phase == pytest.approx(np.sort(phases), abs=1e-9)
    assert values == pytest.approx(known_isf(phase), abs=1e-3 * 7e12)
    assert spread < 1e-16


def test_two_stage_ring_read_half_a_period_after_each_kick_gives_the_known_isf():
    reference, kicked, plan, anchors, phases = runs(kicks=8, cycles=16, stages=2)
    phase, values, spread = oscillator_noise.isf(reference, kicked, plan, CHARGE, PERIOD, anchors,
                                                 stages=2, settled=0.5)
    assert phase == pytest.approx(np.sort(phases), abs=1e-9)
    assert values == pytest.approx(known_isf(phase), abs=1e-3 * 7e12)


def test_kick_plan_steps_through_the_cycle():
    anchors = np.arange(30) * PERIOD
    plan = oscillator_noise.kick_plan(anchors, PERIOD, kicks=24, spacing=1)
    assert ((plan - anchors[:24]) / PERIOD) == pytest.approx((np.arange(24) + 0.5) / 24)


def test_kick_plan_refuses_a_short_run():
    with pytest.raises(oscillator_noise.NoiseError, match="reference cycles"):
        oscillator_noise.kick_plan(np.arange(20) * PERIOD, PERIOD, kicks=24, spacing=1)


def test_truncated_kicked_run_is_refused():
    reference, kicked, plan, anchors, _ = runs()
    with pytest.raises(oscillator_noise.NoiseError, match="truncated"):
        oscillator_noise.isf(reference, kicked[: kicked.size * 3 // 4], plan, CHARGE, PERIOD, anchors,
                             stages=STAGES, settled=SETTLED)


def test_kick_too_large_for_a_linear_answer_is_refused():
    reference, kicked, plan, anchors, _ = runs(scale=25)
    with pytest.raises(oscillator_noise.NoiseError, match="too large"):
        oscillator_noise.isf(reference, kicked, plan, CHARGE, PERIOD, anchors, stages=STAGES, settled=SETTLED)


def test_kicks_closer_than_the_settling_time_are_refused():
    reference, kicked, plan, anchors, _ = runs()
    crowded = plan.copy()
    crowded[5] = crowded[4] + 0.5 * PERIOD
    with pytest.raises(oscillator_noise.NoiseError, match="settled"):
        oscillator_noise.isf(reference, kicked, crowded, CHARGE, PERIOD, anchors, stages=STAGES, settled=SETTLED)


def test_kicks_beyond_the_run_are_refused():
    reference, kicked, plan, anchors, _ = runs()
    late = np.append(plan, reference[-1] - 0.5 * PERIOD)
    with pytest.raises(oscillator_noise.NoiseError, match="inside the edges"):
        oscillator_noise.isf(reference, kicked, late, CHARGE, PERIOD, anchors, stages=STAGES, settled=SETTLED)


def test_garbled_edge_times_are_refused():
    reference, kicked, plan, anchors, _ = runs()
    kicked = kicked.copy()
    kicked[10] = np.nan
    with pytest.raises(ValueError):
        oscillator_noise.isf(reference, kicked, plan, CHARGE, PERIOD, anchors, stages=STAGES, settled=SETTLED)
