# ----------------------------------------------------------------------------
# test_pfd_figures.py   Charge, gain and dead zone of the PFD bench
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from cqc.bench import measures
from cqc.benches.pfd import OFFSETS_PS, FigureError, charges, figures
from cqc.run import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = OFFSETS_PS[1:]


def linear(gain_fc_per_ps, zero_fc, offsets=SWEEP):
    return [zero_fc + gain_fc_per_ps * offset for offset in offsets]


def dead(low_ps, high_ps, gain=0.02, zero=-0.3):
    """Charge that stays at zero's from -low_ps to +high_ps and then rises at the gain."""
    result = []
    for offset in SWEEP:
        if offset > high_ps:
            result.append(zero + gain * (offset - high_ps))
        elif offset < -low_ps:
            result.append(zero + gain * (offset + low_ps))
        else:
            result.append(zero)
    return result


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_linear_sweep_has_no_dead_zone():
    result = figures(SWEEP, linear(0.02, -0.3))
    assert result["gain_ua"] == pytest.approx(20.0)
    assert result["static_offset_ps"] == pytest.approx(15.0)
    assert result["near_zero_pct"] == pytest.approx(100.0)
    assert result["dead_zone_ps"] == 0


def test_doubled_gain_is_seen():
    assert figures(SWEEP, linear(0.04, -0.3))["gain_ua"] == pytest.approx(40.0)
    assert figures(SWEEP, linear(0.04, -0.3))["static_offset_ps"] == pytest.approx(7.5)


def test_static_offset_keeps_its_sign():
    assert figures(SWEEP, linear(0.02, 0.1))["static_offset_ps"] == pytest.approx(-5.0)


def test_dead_zone_of_ten_ps():
    result = figures(SWEEP, dead(10, 10))
    assert result["dead_zone_ps"] == 10
    assert result["near_zero_pct"] == pytest.approx(0.0)


def test_dead_zone_of_twenty_ps():
    assert figures(SWEEP, dead(20, 20))["dead_zone_ps"] == 20


def test_wider_side_sets_the_dead_zone_in_both_orders():
    assert figures(SWEEP, dead(5, 20))["dead_zone_ps"] == 20
    assert figures(SWEEP, dead(20, 5))["dead_zone_ps"] == 20


def test_reversed_sign_fails_every_lag():
    result = figures(SWEEP, linear(-0.02, -0.3))
    assert result["gain_ua"] == pytest.approx(-20.0)
    assert result["dead_zone_ps"] == max(SWEEP)


def test_half_gain_near_zero_is_still_followed():
    charges_fc = linear(0.02, -0.3)
    for index, offset in enumerate(SWEEP):
        if abs(offset) == 5:
            charges_fc[index] = -0.3 + 0.011 * offset
    assert figures(SWEEP, charges_fc)["dead_zone_ps"] == 0
    for index, offset in enumerate(SWEEP):
        if abs(offset) == 5:
            charges_fc[index] = -0.3 + 0.009 * offset
    assert figures(SWEEP, charges_fc)["dead_zone_ps"] == 5


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_sweep_without_the_gain_points_fails():
    offsets = [offset for offset in SWEEP if abs(offset) != 50]
    with pytest.raises(FigureError):
        figures(offsets, linear(0.02, -0.3, offsets))


def test_sweep_without_zero_fails():
    offsets = [offset for offset in SWEEP if offset != 0]
    with pytest.raises(FigureError):
        figures(offsets, linear(0.02, -0.3, offsets))


def test_unequal_lengths_fail():
    with pytest.raises(FigureError):
        figures(SWEEP, linear(0.02, -0.3)[:-1])


def test_nan_charge_fails():
    charges_fc = linear(0.02, -0.3)
    charges_fc[3] = math.nan
    with pytest.raises(FigureError):
        figures(SWEEP, charges_fc)


# ----------------------------------------------------------------------------
# Logs of the sweep
# ----------------------------------------------------------------------------

def test_good_log_gives_the_run_figures():
    found = charges(measures((CASES / "pfd_sweep_good.log").read_text()), len(OFFSETS_PS))
    assert found[1] == pytest.approx(-0.37949)
    result = figures(SWEEP, found[1:])
    assert result["gain_ua"] == pytest.approx(21.875, rel=1e-3)
    assert result["dead_zone_ps"] == 0


def test_log_with_a_missing_cycle_fails():
    with pytest.raises(FigureError):
        charges(measures((CASES / "pfd_sweep_missing.log").read_text()), len(OFFSETS_PS))


def test_log_with_a_failed_measure_fails():
    with pytest.raises(SimulationError):
        measures((CASES / "pfd_sweep_failed.log").read_text())
