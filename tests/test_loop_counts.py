# ----------------------------------------------------------------------------
# test_loop_counts.py   Division count of the loop bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cqc.benches import loop
from cqc.measure import MeasureError

VDD = 1.2


def square(time, period, delay=0.0):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def table(n, cycles=6, f_vco=384e6, skip=None):
    step = 1 / f_vco / 64
    time = np.arange(0, cycles * n / f_vco, step)
    clock = square(time, 1 / f_vco, delay=step / 3)
    feedback = square(time, n / f_vco, delay=0.25 / f_vco)
    if skip is not None:
        start, stop = skip
        feedback[(time >= start) & (time < stop)] = 0.0
    return {"time": time, "clk0": clock, "fb": feedback}


@pytest.mark.parametrize("n", [8, 12])
def test_counts_match_the_division(n):
    counts = loop.cycle_counts(table(n), VDD)
    assert counts and all(count == n for count in counts)


def test_a_divide_by_5_is_seen():
    counts = loop.cycle_counts(table(5), VDD)
    assert all(count == 5 for count in counts)
    assert not all(count == 8 for count in counts)


def test_a_missing_fb_edge_doubles_one_count():
    period = 8 / 384e6
    counts = loop.cycle_counts(table(8, cycles=8, skip=(1.9 * period, 2.6 * period)), VDD)
    assert 16 in counts and counts.count(8) == len(counts) - 1


def test_too_few_fb_edges_raise():
    with pytest.raises(MeasureError):
        loop.cycle_counts(table(8, cycles=2), VDD)
