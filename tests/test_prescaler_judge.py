# ----------------------------------------------------------------------------
# test_prescaler_judge.py   Lock judgement of the prescaler bench
# ----------------------------------------------------------------------------
import numpy as np

from cqc.benches.prescaler import adler, edge_search, judge, rising_edges

FIN  = 384e6
STOP = 200e-9


def _edges(period, start, stop=STOP):
    return np.arange(start, stop, period)


def test_rising_edges_interpolate():
    time = np.linspace(0, 10e-9, 1001)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * time)
    edges = rising_edges(time, value, 0.6)
    assert np.allclose(np.diff(edges), 1e-9, rtol=1e-4)
    assert abs(edges[0] - 1e-9) < 2e-12


def test_locked_at_half_rate():
    inj = _edges(1 / FIN, 0.0)
    out = _edges(2 / FIN, 0.3e-9)
    locked, fout, phase = judge(out, inj, STOP)
    assert locked
    assert abs(fout - FIN / 2) < 1e3
    assert abs(phase - 0.3e-9) < 1e-12


def test_full_rate_is_not_locked():
    inj = _edges(1 / FIN, 0.0)
    out = _edges(1 / FIN, 0.3e-9)
    assert not judge(out, inj, STOP)[0]


def test_slow_slip_is_not_locked():
    inj = _edges(1 / FIN, 0.0)
    out = _edges(2 / FIN * (1 + 1e-3), 0.3e-9)
    locked, fout, _ = judge(out, inj, STOP)
    assert not locked
    assert fout < FIN / 2


def test_phase_near_wrap_is_steady():
    inj = _edges(1 / FIN, 0.0)
    out = _edges(2 / FIN, 1 / FIN - 1e-12)
    out[::2] += 2e-12
    assert judge(out, inj, STOP)[0]


def test_truncated_run_is_not_locked():
    inj = _edges(1 / FIN, 0.0)
    out = _edges(2 / FIN, 0.3e-9, stop=0.4 * STOP)
    assert not judge(out, inj, STOP)[0]


def test_adler_recovers_range():
    natural, half_range = 200e6, 10e6
    low, high = 150e6, 260e6
    beat_low = np.sqrt((natural - low) ** 2 - half_range ** 2)
    beat_high = np.sqrt((high - natural) ** 2 - half_range ** 2)
    distance, found = adler(high - low, beat_low, beat_high)
    assert abs(distance - (natural - low)) < 1e3
    assert abs(found - half_range) < 1e3


def test_edge_search_converges_from_a_poor_guess():
    probes = []

    def locked_at(code):
        probes.append(code)
        return code >= 37, code

    inside, outside, best = edge_search(locked_at, 64, -1, 20.0, 2)
    assert inside == best == 38
    assert outside == 36
    assert len(probes) <= 8


def test_edge_search_keeps_last_locked_point():
    def locked_at(percent):
        return percent <= 13.3, percent

    inside, outside, best = edge_search(locked_at, 0, 25, 12.6, 1)
    assert (inside, outside, best) == (13, 14, 13)
