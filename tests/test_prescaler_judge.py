# ----------------------------------------------------------------------------
# test_prescaler_judge.py   Lock judgement of the prescaler bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cqc.benches.prescaler import (SWEEP, acquire, cap_step, code_edges, edge_search, hold, judge,
                                   phase_track, rising_edges)

FIN  = 384e6
STOP = 200e-9


def _edges(period, start, stop=STOP):
    return np.arange(start, stop, period)


# ----------------------------------------------------------------------------
# Fixed-length runs
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Slip count
# ----------------------------------------------------------------------------

def test_slip_count_is_flat_in_lock():
    inj = _edges(1 / FIN, 0.0)
    out = _edges(2 / FIN, 0.7e-9)
    _, slips = phase_track(out, inj)
    assert np.ptp(slips) < 1e-9


def test_slip_count_follows_lost_cycles():
    inj = _edges(1 / FIN, 0.0)
    fout = FIN / 2 * (1 - 0.01)
    out = _edges(1 / fout, 0.7e-9)
    times, slips = phase_track(out, inj)
    lost = (times[-1] - times[0]) * (FIN - 2 * fout)
    assert slips[-1] - slips[0] == pytest.approx(lost, rel=1e-3)


# ----------------------------------------------------------------------------
# Judgement of a paused run
# ----------------------------------------------------------------------------

class Recorded:
    """Stand-in for a Session that replays given edges up to the time it is run to."""

    def __init__(self, out, inj, fin=FIN):
        self.out, self.inj, self.fin = out, inj, fin
        self.time = 0.0
        self.table = None

    def now(self):
        return self.time

    def run_to(self, stop_ns):
        self.time = stop_ns * 1e-9
        grid = np.linspace(0, self.time, 200)
        self.table = {"time": grid, "current": np.full(grid.size, -50e-6)}

    def edges(self):
        return self.out[self.out <= self.time], self.inj[self.inj <= self.time]


def test_hold_accepts_lock():
    session = Recorded(_edges(2 / FIN, 0.5e-9, 1e-6), _edges(1 / FIN, 0.0, 1e-6))
    state = hold(session)
    assert state is not None
    assert state.phase == pytest.approx(0.5e-9, abs=1e-12)
    assert state.fout == pytest.approx(FIN / 2, rel=1e-6)
    assert state.current == pytest.approx(-50e-6)


def test_hold_accepts_slow_creep():
    inj = _edges(1 / FIN, 0.0, 1e-6)
    out = _edges(2 / FIN, 0.5e-9, 1e-6)
    out = out + 10e-12 * out / 60e-9
    assert hold(Recorded(out, inj)) is not None


def test_hold_rejects_drift_beyond_steady():
    inj = _edges(1 / FIN, 0.0, 1e-6)
    fout = FIN / 2 * (1 - 2e-3)
    assert hold(Recorded(_edges(1 / fout, 0.5e-9, 1e-6), inj)) is None


def test_hold_stops_at_a_slip():
    inj = _edges(1 / FIN, 0.0, 1e-6)
    fout = FIN / 2 * (1 - 0.05)
    session = Recorded(_edges(1 / fout, 0.5e-9, 1e-6), inj)
    assert hold(session) is None
    assert session.now() < 40e-9


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def test_code_edges_scale_with_the_curve():
    frequencies = np.array([100e6, 132e6, 164e6, 196e6, 227e6])
    lowest, highest = code_edges(frequencies, 64, 10.0, 10.0)
    assert lowest == int(np.ceil(np.interp(164e6 / 1.1, frequencies, SWEEP)))
    assert highest == int(np.floor(np.interp(164e6 / 0.9, frequencies, SWEEP)))


def test_code_edges_stop_at_the_dac_ends():
    frequencies = np.array([100e6, 132e6, 164e6, 196e6, 227e6])
    assert code_edges(frequencies, 64, 40.0, 70.0) == (0, 127)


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


def test_edge_search_in_half_percent_steps():
    def locked_at(percent):
        return percent <= 8.3, percent

    inside, outside, _ = edge_search(locked_at, 0.0, 25.0, 10.0, 0.5)
    assert inside <= 8.3 < outside
    assert outside - inside <= 0.5


def test_hold_ignores_alternate_edge_offsets():
    inj = _edges(1 / FIN, 0.0, 1e-6)
    out = _edges(2 / FIN, 0.5e-9, 1e-6)
    out[::2] += 6e-12
    assert hold(Recorded(out, inj)) is not None


def test_acquire_allows_pull_in():
    inj = _edges(1 / FIN, 0.0, 1e-6)
    out = _edges(2 / FIN, 0.5e-9, 1e-6)
    early = out < 40e-9
    out[early] += (40e-9 - out[early]) * 0.05
    session = Recorded(out, inj)
    assert hold(session) is None
    assert acquire(Recorded(out, inj)) is not None


def test_hold_waits_for_a_settling_phase():
    inj = _edges(1 / FIN, 0.0, 1e-6)
    out = _edges(2 / FIN, 0.5e-9, 1e-6)
    out = out + 60e-12 * np.exp(-out / 25e-9)
    assert hold(Recorded(out, inj)) is not None


def test_hold_gives_up_on_a_steady_drift():
    inj = _edges(1 / FIN, 0.0, 1e-6)
    fout = FIN / 2 * (1 - 1.5e-3)
    session = Recorded(_edges(1 / fout, 0.5e-9, 1e-6), inj)
    assert hold(session) is None
    assert session.now() < 70e-9


# ----------------------------------------------------------------------------
# Centring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, step", [(0, 1), (31, 1), (31.9, 1), (32, 0), (64, 0), (96, 0), (96.1, -1), (127, -1)])
def test_cap_step_points_towards_the_middle_half(code, step):
    assert cap_step(code) == step


def test_cap_step_slack_widens_the_middle_half():
    assert cap_step(30, slack=2) == 0 and cap_step(98, slack=2) == 0
    assert cap_step(29, slack=2) == 1 and cap_step(99, slack=2) == -1
