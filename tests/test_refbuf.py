# ----------------------------------------------------------------------------
# test_refbuf.py   Edge times, delays and edge match of the receiver bench
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from cqc import measure
from cqc.benches import refbuf
from cqc.benches.refbuf import (FigureError, delays, edge_match_pct, fb_figures, mean_current,
                                reference_figures, single)

VDD = 1.2


def ramps(time, steps):
    """Sum of linear steps (start, duration 0 to 100 %, signed height)."""
    wave = np.zeros_like(time)
    for start, duration, height in steps:
        wave += height * np.clip((time - start) / duration, 0, 1)
    return wave


def pulse_steps(rises, edge_in, high_time, delay=0.0, edge_out=None):
    """Rising and falling steps of one pulse per rise, 10 to 90 % edges given."""
    full = (edge_out or edge_in) / 0.8
    steps = []
    for rise in rises:
        steps.append((rise + delay - full / 2, full, VDD))
        steps.append((rise + delay + high_time - full / 2, full, -VDD))
    return steps


# ----------------------------------------------------------------------------
# 10 to 90 % transitions
# ----------------------------------------------------------------------------

def test_transitions_of_unequal_edges():
    time = np.linspace(0, 2e-9, 20001)
    volts = ramps(time, [(0.2e-9, 100e-12, VDD), (1.0e-9, 200e-12, -VDD)])
    begins, lengths = measure.transitions(time, volts, 0.1 * VDD, 0.9 * VDD, rising=True)
    assert begins == pytest.approx([0.21e-9], abs=1e-13)
    assert lengths == pytest.approx([80e-12], abs=1e-13)
    begins, lengths = measure.transitions(time, volts, 0.1 * VDD, 0.9 * VDD, rising=False)
    assert begins == pytest.approx([1.02e-9], abs=1e-13)
    assert lengths == pytest.approx([160e-12], abs=1e-13)


def test_runt_and_ringing_add_no_swing():
    time = np.linspace(0, 3e-9, 30001)

    # rises to half and falls back, then a full rise that rings back across the far level
    volts = ramps(time, [(0.2e-9, 100e-12, 0.6), (0.4e-9, 100e-12, -0.6), (1.0e-9, 100e-12, VDD),
                         (1.2e-9, 20e-12, 0.1), (1.3e-9, 20e-12, -0.25), (1.4e-9, 20e-12, 0.15)])
    assert measure.edges(time, volts, 0.9 * VDD).size == 2
    begins, lengths = measure.transitions(time, volts, 0.1 * VDD, 0.9 * VDD, rising=True)
    assert lengths == pytest.approx([80e-12], abs=1e-13)
    assert measure.transitions(time, volts, 0.1 * VDD, 0.9 * VDD, rising=False)[0].size == 0


@pytest.mark.parametrize("low, high", [(0.6, 0.6), (1.08, 0.12), (math.nan, 1.08)])
def test_transitions_refuse_bad_levels(low, high):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.transitions(time, np.zeros_like(time), low, high)


def test_transitions_refuse_garbled_waves():
    time = np.linspace(0, 1e-9, 11)
    volts = np.zeros_like(time)
    volts[4] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.transitions(time, volts, 0.12, 1.08)
    with pytest.raises(measure.MeasureError):
        measure.transitions(time, np.zeros(10), 0.12, 1.08)


# ----------------------------------------------------------------------------
# Edge match
# ----------------------------------------------------------------------------

def test_edge_match_known_answer():
    assert edge_match_pct([(50, 45), (55, 45)], (50, 45)) == pytest.approx(10.0)
    assert edge_match_pct([(100, 45)], (50, 45)) == pytest.approx(100.0)


def test_edge_match_takes_the_worst_in_either_order():
    assert edge_match_pct([(62, 45), (44, 45)], (50, 45)) == pytest.approx(24.0)
    assert edge_match_pct([(44, 45), (62, 45)], (50, 45)) == pytest.approx(24.0)


def test_edge_match_counts_a_faster_reference():
    assert edge_match_pct([(35, 45)], (50, 45)) == pytest.approx(30.0)


def test_edge_match_compares_rise_with_rise():
    assert edge_match_pct([(45, 50)], (50, 45)) == pytest.approx(100 * (50 / 45 - 1))


@pytest.mark.parametrize("ref, fb", [
    ([(50, 45)], (0, 45)),
    ([(50, 45)], (50, -45)),
    ([(math.nan, 45)], (50, 45)),
    ([], (50, 45)),
    ([(50, 45, 40)], (50, 45)),
    ([(50, 45)], (50,)),
])
def test_edge_match_refuses_garbled_edges(ref, fb):
    with pytest.raises(FigureError):
        edge_match_pct(ref, fb)


# ----------------------------------------------------------------------------
# Windows and delays
# ----------------------------------------------------------------------------

def test_single_needs_exactly_one():
    assert single([1.0, 5.0, 9.0], [10, 50, 90], 5.2, 1.0, "edges") == 50
    with pytest.raises(FigureError):
        single([1.0, 9.0], [10, 90], 5.0, 1.0, "edges")
    with pytest.raises(FigureError):
        single([4.8, 5.4], [48, 54], 5.0, 1.0, "edges")


def test_delays_known_answer_and_faults():
    assert delays([1.0, 3.0], [1.25, 3.5], 1.0) == pytest.approx([0.25, 0.5])
    with pytest.raises(FigureError):
        delays([1.0, 3.0], [1.25], 1.0)
    with pytest.raises(FigureError):
        delays([1.0], [1.2, 1.4], 1.0)
    with pytest.raises(measure.MeasureError):
        delays([3.0, 1.0], [1.25, 3.5], 1.0)


def test_mean_current_of_a_pulse_train():
    time = np.linspace(0, 4e-9, 4001)

    # 2 uA drawn, with 30 uA for 0.1 ns in each of two nanoseconds
    current = -2e-6 - 30e-6 * ((np.mod(time, 1e-9) > 0.45e-9) & (np.mod(time, 1e-9) < 0.55e-9))
    assert mean_current({"time": time, "supply": current}, "supply", 1e-9, 3e-9) == pytest.approx(5e-6, rel=1e-2)


def test_mean_current_refuses_a_negated_or_garbled_current():
    time = np.linspace(0, 4e-9, 41)
    with pytest.raises(measure.MeasureError):
        mean_current({"time": time, "supply": np.full_like(time, 2e-6)}, "supply", 1e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        mean_current({"time": time, "supply": np.full(40, -2e-6)}, "supply", 1e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        mean_current({"time": time, "supply": np.full_like(time, -2e-6)}, "supply", 1e-9, 5e-9)


# ----------------------------------------------------------------------------
# Figures of one synthetic run
# ----------------------------------------------------------------------------

def synthetic_run(reference_delay=200e-12, fb_delay=180e-12, double=False):
    """ref with the bench's edges, out 45 ps late by reference_delay; fb 90 ps, out 50 ps."""
    period = refbuf.PERIOD
    time = np.arange(0, refbuf.STOP, 1e-12)
    table = {"time": time}
    rises = [refbuf.FIRST + k * period for k in range(len(refbuf.EDGES_PS))]
    steps = []
    for rise, edge in zip(rises, refbuf.EDGES_PS):
        steps += pulse_steps([rise], 1e-12 * edge, period / 2)
    table["ref"] = ramps(time, steps)
    table["ref_pfd"] = ramps(time, pulse_steps(rises, 45e-12, period / 2, delay=reference_delay))
    if double:
        table["ref_pfd"] += ramps(time, [(rises[1] + 2e-9, 50e-12, -VDD), (rises[1] + 2.2e-9, 50e-12, VDD)])
    fb_rises = [2e-9 + k * period for k in range(4)]
    table["fb"] = ramps(time, pulse_steps(fb_rises, 90e-12, period / 2))
    table["fb_pfd"] = ramps(time, pulse_steps(fb_rises, 90e-12, period / 2, delay=fb_delay, edge_out=50e-12))
    return table


def test_reference_figures_known_answer():
    found = reference_figures(synthetic_run(), VDD)
    assert len(found) == len(refbuf.EDGES_PS)
    for cycle, edge in zip(found, refbuf.EDGES_PS):
        assert cycle["input"] == pytest.approx((1e-12 * edge, 1e-12 * edge), abs=2e-12)
        assert cycle["output"] == pytest.approx((45e-12, 45e-12), abs=2e-12)
        assert cycle["delay"] == pytest.approx(200e-12, abs=2e-12)


def test_reference_figures_refuse_a_double_edge():
    with pytest.raises(FigureError):
        reference_figures(synthetic_run(double=True), VDD)


def test_fb_figures_known_answer():
    found = fb_figures(synthetic_run(), VDD, refbuf.FIRST, refbuf.STOP)
    assert found["input"] == pytest.approx((90e-12, 90e-12), abs=2e-12)
    assert found["output"] == pytest.approx((50e-12, 50e-12), abs=2e-12)
    assert found["delay"] == pytest.approx(180e-12, abs=2e-12)


def test_fb_figures_refuse_a_missing_output():
    table = synthetic_run()
    table["fb_pfd"] = np.zeros_like(table["time"])
    with pytest.raises(FigureError):
        fb_figures(table, VDD, refbuf.FIRST, refbuf.STOP)
