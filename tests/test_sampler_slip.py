# ----------------------------------------------------------------------------
# test_sampler_slip.py   Timing helpers of the slip detector deck
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from cqc.run import SimulationError

_SPEC = importlib.util.spec_from_file_location(
    "sampler_slip", Path(__file__).resolve().parent.parent / "benches" / "dev" / "sampler_slip.py")
slip = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(slip)

PERIOD = 1 / 576e6
STEP   = 1e-12


def _square(time, period, delay, duty=0.5):
    return np.where(((time - delay) % period) < duty * period, 1.2, 0.0)


def test_margins_of_a_known_offset():
    time = np.arange(0, 40 * PERIOD, STEP)
    bypass = _square(time, 2 * PERIOD, 0.0)
    clock = _square(time, 2 * PERIOD, 300e-12)
    before, after = slip.margins(time, clock, bypass, 0.6, 5 * PERIOD)
    assert before == pytest.approx(300e-12, abs=3e-12)
    assert after == pytest.approx(PERIOD - 300e-12, abs=3e-12)


def test_margins_take_the_worse_of_unequal_gaps_in_both_orders():
    time = np.arange(0, 40 * PERIOD, STEP)
    clock = _square(time, PERIOD, 300e-12)
    expected = {0.45: (300e-12, 0.9 * PERIOD - 300e-12), 0.55: (300e-12 - 0.1 * PERIOD, PERIOD - 300e-12)}
    for duty, (least_before, least_after) in expected.items():
        bypass = _square(time, 2 * PERIOD, 0.0, duty)
        before, after = slip.margins(time, clock, bypass, 0.6, 5 * PERIOD)
        assert before == pytest.approx(least_before, abs=3e-12)
        assert after == pytest.approx(least_after, abs=3e-12)


def test_margins_without_bypass_edges_fail():
    time = np.arange(0, 40 * PERIOD, STEP)
    clock = _square(time, 2 * PERIOD, 300e-12)
    with pytest.raises(SimulationError):
        slip.margins(time, clock, np.zeros_like(time), 0.6, 5 * PERIOD)


def test_judge_sees_lock_and_a_wrong_ratio():
    inj = np.arange(0, 100 * PERIOD, PERIOD)
    locked, phase = slip.judge(inj[::2] + 200e-12, inj, PERIOD)
    assert locked and phase == pytest.approx(200e-12)
    locked, _ = slip.judge(np.arange(0, 100 * PERIOD, 2.1 * PERIOD), inj, PERIOD)
    assert not locked


def test_adler_fit_finds_the_centre_phase():
    centre, x0, half = 100e-12, 0.02, 0.10
    detunes = [-0.03, 0.0, 0.03]
    phases = [centre + PERIOD / (2 * np.pi) * np.arcsin((x - x0) / half) for x in detunes]
    fitted, fitted_x0, fitted_half = slip.adler_fit(detunes, phases, PERIOD)
    assert fitted == pytest.approx(centre, abs=3e-12)
    assert fitted_x0 == pytest.approx(x0, abs=2e-3)
    assert fitted_half == pytest.approx(half, abs=4e-3)
