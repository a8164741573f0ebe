# ----------------------------------------------------------------------------
# test_buffer_judge.py   Spacing and duty judgement of the buffer bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cqc.benches import buffer
from cqc.run import SimulationError

VDD    = 1.2
F_OUT  = 576e6
PERIOD = 1 / F_OUT
EDGE   = 50e-12
STEP   = 5e-12
STOP   = buffer.SETTLE + (buffer.CYCLES + buffer.MARGIN) * PERIOD


# ----------------------------------------------------------------------------
# Synthetic clocks
# ----------------------------------------------------------------------------

def clock(time, delay, duty=0.5, period=PERIOD):
    """Clock with tanh edges of about EDGE from 10 to 90 %, crossing VDD/2 at the given times."""
    phase = np.mod(time - delay + period / 4, period) - period / 4
    rise = np.tanh(phase / (EDGE / 4.4))
    fall = np.tanh((duty * period - phase) / (EDGE / 4.4))
    return VDD / 2 * (1 + np.minimum(rise, fall))


def table(skews=(0, 0, 0, 0), duties=(0.5, 0.5, 0.5, 0.5), stop=STOP, step=STEP, period=PERIOD):
    time = np.arange(0, stop, step)
    delays = [0.3e-9 + k * period / 4 + skew for k, skew in enumerate(skews)]
    result = {"time": time}
    for name, delay, duty in zip(buffer.PHASES, delays, duties):
        result[name] = clock(time, delay, duty, period)
    return result


def degrees(seconds):
    return seconds * 360 / PERIOD


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_clocks_give_zero():
    mhz, spacing, duty, duties = buffer.judge(table(), VDD / 2)
    assert mhz == pytest.approx(576.0, rel=1e-5)
    assert spacing < 0.01
    assert duty < 0.005


def test_late_clk90_gives_its_skew():
    mhz, spacing, duty, _ = buffer.judge(table(skews=(0, 5e-12, 0, 0)), VDD / 2)
    assert spacing == pytest.approx(degrees(5e-12), abs=0.02)
    assert duty < 0.005


def test_early_clk270_gives_its_skew():
    _, spacing, _, _ = buffer.judge(table(skews=(0, 0, 0, -8e-12)), VDD / 2)
    assert spacing == pytest.approx(degrees(8e-12), abs=0.02)


def test_duty_of_one_phase():
    _, spacing, duty, duties = buffer.judge(table(duties=(0.5, 0.5, 0.512, 0.5)), VDD / 2)
    assert duty == pytest.approx(1.2, abs=0.01)
    assert duties[2] == pytest.approx(51.2, abs=0.01)
    assert spacing < 0.01


def test_low_duty_counts_as_its_distance():
    _, _, duty, duties = buffer.judge(table(duties=(0.488, 0.5, 0.5, 0.5)), VDD / 2)
    assert duty == pytest.approx(1.2, abs=0.01)
    assert duties[0] == pytest.approx(48.8, abs=0.01)


def test_refine_follows_a_cubic():
    """A not-a-knot spline reproduces a cubic exactly, between the samples too."""
    time = np.linspace(0, 4e-9, 60)
    shape = lambda x: 0.1 + 0.3 * (x / 4e-9) - 0.2 * (x / 4e-9) ** 2 + 0.7 * (x / 4e-9) ** 3
    fine = buffer.refine({"time": time, **{name: shape(time) for name in buffer.PHASES}})
    assert fine["time"].size == buffer.REFINE * 59 + 1
    assert np.allclose(fine["clk90"], shape(fine["time"]), atol=1e-12)


def test_swapped_phases_are_far_off():
    swapped = table()
    swapped["clk90"], swapped["clk180"] = swapped["clk180"], swapped["clk90"]
    _, spacing, _, _ = buffer.judge(swapped, VDD / 2)
    assert spacing > 80


def test_half_rate_clock_is_far_off():
    slow = table()
    slow["clk90"] = clock(slow["time"], 0.3e-9 + PERIOD / 4, 0.5, 2 * PERIOD)
    _, spacing, _, _ = buffer.judge(slow, VDD / 2)
    assert spacing > 80


# ----------------------------------------------------------------------------
# Worst of the two modes
# ----------------------------------------------------------------------------

def test_worst_takes_either_mode():
    first = {0: (384.0, 1.5, 0.4, []), 1: (576.0, 0.9, 1.1, [])}
    second = {0: (384.0, 0.9, 1.1, []), 1: (576.0, 1.5, 0.4, [])}
    assert buffer.worst(first) == (1.5, 1.1)
    assert buffer.worst(second) == (1.5, 1.1)


def test_worst_of_nothing_fails():
    with pytest.raises(SimulationError):
        buffer.worst({})


def test_off_target_frequency_is_listed():
    results = {0: (384.0 * 1.02, 1.0, 1.0, []), 1: (576.0 * 0.995, 1.0, 1.0, [])}
    problems = buffer.off_target(results)
    assert len(problems) == 1 and "384 MHz" in problems[0]


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_short_run_is_refused():
    with pytest.raises(SimulationError, match="too short|rising edges"):
        buffer.judge(table(stop=buffer.SETTLE + 2.2 * PERIOD), VDD / 2)


def test_run_without_settling_is_refused():
    early = table(stop=buffer.SETTLE * 0.6 + (buffer.CYCLES + buffer.MARGIN) * PERIOD)
    with pytest.raises(SimulationError, match="settled"):
        buffer.judge(early, VDD / 2)


def test_nan_sample_is_refused():
    broken = table()
    broken["clk180"][100] = np.nan
    with pytest.raises(SimulationError):
        buffer.judge(broken, VDD / 2)


def test_time_that_stalls_is_refused():
    broken = table()
    broken["time"][50] = broken["time"][49]
    with pytest.raises(SimulationError):
        buffer.judge(broken, VDD / 2)


def test_stopped_clock_is_refused():
    stopped = table()
    stopped["clk270"][:] = 0.0
    with pytest.raises(SimulationError):
        buffer.judge(stopped, VDD / 2)
