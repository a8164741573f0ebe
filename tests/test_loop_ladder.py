# ----------------------------------------------------------------------------
# test_loop_ladder.py   Solver ladder of the loop bench's transistor runs
# ----------------------------------------------------------------------------
import pytest

from cqc import model
from cqc.benches import acquisition, loop
from cqc import core, run
from cqc.run import SimulationError, SimulationStopped

SETTING = loop.Setting(mode=1, band=8, curve=((0.3, 500e6), (0.9, 650e6)), kvco=300e6, vctrl=0.6, trim=7,
                       counts=(200, 300), pre_code=40, pre_cap=1)


class FakeBench:
    """Stands in for a Bench: hands back one log a run, in order, and records the decks."""

    def __init__(self, tmp_path, logs):
        self.folder, self.corner, self.vdd = tmp_path, "tt", 1.2
        self.logs, self.decks = list(logs), []

    def simulate(self, title, body, name, stop_on=None):
        self.decks.append(body)
        log = self.logs.pop(0)
        (self.folder / f"{name}.log").write_text(log)
        if stop_on is not None and stop_on.search(log):
            raise SimulationStopped(f"stopped; see {self.folder / (name + '.log')}")
        if log.startswith("Error"):
            raise SimulationError(f"ngspice failed; see {self.folder / (name + '.log')}")
        return log


def transistor_run(bench):
    return loop.TransistorRun(bench, SETTING, "mode1")


def run_once(bench):
    return transistor_run(bench)._run("mode1_pre0", [], [], 0.6, 20e-9, saved=["v(clk0)"])


def test_every_transistor_deck_bounds_the_transient_operating_point(tmp_path):
    bench = FakeBench(tmp_path, ["Note: Simulation executed"])
    run_once(bench)
    assert core.OPTRAN in bench.decks[0]
    assert bench.decks[0].index(core.OPTRAN) < bench.decks[0].index("\nrun")


def acquisition_once(bench):
    setting = loop.setting_from(model.typical(), 1)
    return acquisition.AcquisitionRun(bench, setting, None, "mode1")._run("mode1_pre0", [], [], 0.6, 20e-9,
                                                                          saved=["v(clk0)"])


RUNNERS = [(run_once, loop.SOLVER_LADDER), (acquisition_once, loop.SOLVER_LADDER)]


@pytest.mark.parametrize("runner, ladder", RUNNERS)
def test_a_transient_operating_point_moves_to_the_next_setting(tmp_path, runner, ladder):
    bench = FakeBench(tmp_path, ["Warning: source stepping failed\nNote: Transient op started\n",
                                 "Note: Simulation executed"])
    _, label = runner(bench)
    assert label == "mode1_pre0_s1"
    assert ladder[1] in bench.decks[1]


@pytest.mark.parametrize("runner, ladder", RUNNERS)
def test_a_transient_operating_point_at_every_setting_fails(tmp_path, runner, ladder):
    bench = FakeBench(tmp_path, ["Note: Transient op started\n"] * len(ladder))
    with pytest.raises(SimulationError, match="no operating point at any setting"):
        runner(bench)
    assert len(bench.decks) == len(ladder)


@pytest.mark.parametrize("runner, ladder", RUNNERS)
def test_a_convergence_failure_at_every_setting_fails(tmp_path, runner, ladder):
    bench = FakeBench(tmp_path, ["Error: gmin stepping failed\n"] * len(ladder))
    with pytest.raises(SimulationError):
        runner(bench)
    assert len(bench.decks) == len(ladder)


def test_a_fresh_run_starts_where_the_last_fresh_run_found_its_operating_point(tmp_path):
    stopped = "Note: Transient op started\n"
    bench = FakeBench(tmp_path, [stopped, stopped, "Note: Simulation executed"] + ["Note: Simulation executed"] * 2)
    run = transistor_run(bench)
    run._run("mode1_pre0", [], [], 0.6, 20e-9, saved=["v(clk0)"], fresh=True)
    assert loop.SOLVER_LADDER[2] in bench.decks[2]
    _, label = run._run("mode1_pre1", [], [], 0.6, 60e-9, fresh=True)
    assert label == "mode1_pre1"
    assert loop.SOLVER_LADDER[2] in bench.decks[3]
    # a run from a snapshot starts at the first setting again
    run._run("mode1", [], [], None, 2e-6, saved=["v(clk0)"])
    assert loop.SOLVER_LADDER[0] + "\n" in bench.decks[4]


def test_an_error_other_than_convergence_is_not_retried(tmp_path):
    bench = FakeBench(tmp_path, ["Error: unknown subckt cqc_core\n", "Note: Simulation executed"])
    with pytest.raises(SimulationError):
        run_once(bench)
    assert len(bench.decks) == 1


def acquisition_run(bench):
    return acquisition.AcquisitionRun(bench, loop.setting_from(model.typical(), 1), None, "mode1")


MAKERS = [transistor_run, acquisition_run]


def pre_zero(run):
    return run._run("mode1_pre0", [], [], 0.6, 20e-9, saved=["v(clk0)"])


@pytest.mark.parametrize("make", MAKERS)
def test_a_timestep_too_small_moves_every_run_of_the_mode_to_gear_at_the_same_shunts(tmp_path, make):
    bench = FakeBench(tmp_path, ["Error: Timestep too small at 995 ns\n", "Note: Simulation executed"])
    run = make(bench)
    with pytest.raises(loop.RungChanged):
        pre_zero(run)
    assert run.rung == 1
    assert loop.SOLVER_LADDER[0] in bench.decks[0]
    _, label = pre_zero(run)
    assert label == "mode1_pre0_s1"
    assert loop.SOLVER_LADDER[0].replace(*loop.DAMPED) in bench.decks[1]


@pytest.mark.parametrize("make", MAKERS)
def test_a_timestep_too_small_under_gear_moves_to_the_next_shunt_under_gear(tmp_path, make):
    bench = FakeBench(tmp_path, ["Error: Timestep too small at 995 ns\n"] * 2 + ["Note: Simulation executed"])
    run = make(bench)
    with pytest.raises(loop.RungChanged):
        pre_zero(run)
    _, label = pre_zero(run)
    assert label == "mode1_pre0_s2"
    assert loop.SOLVER_LADDER[1].replace(*loop.DAMPED) in bench.decks[2]


def test_a_step_run_makes_every_run_again_when_the_setting_changes(monkeypatch):
    calls = []

    class Run:
        def __init__(self, *args):
            self.next_fb, self.rung = 1e-9, 0

        def prepare(self):
            calls.append(("prepare", self.rung))

        def judged(self, *args):
            calls.append(("judged", self.rung))
            if self.rung == 0:
                self.rung = 1
                raise loop.RungChanged("mode1")
            return "table"

    monkeypatch.setattr(loop, "TransistorRun", Run)
    _, table, _ = loop.step_run(None, SETTING)
    assert table == "table"
    assert calls == [("prepare", 0), ("judged", 0), ("prepare", 1), ("judged", 1)]


def test_the_reference_drives_the_buffer_without_the_pad(tmp_path):
    bench = FakeBench(tmp_path, ["Note: Simulation executed"])
    run_once(bench)
    assert "ref_pad" not in bench.decks[0]
    assert "xref ref ref_source bench 0 sg13g2_buf_2" in bench.decks[0]
    assert "croute ref 0 50f" in bench.decks[0]


# ----------------------------------------------------------------------------
# Watched runs
# ----------------------------------------------------------------------------

FAKE_NGSPICE = """#!/bin/sh
echo "Circuit: fake"
echo "Warning: source stepping failed" >&2
echo "Note: Transient op started" >&2
sleep 3
echo "Note: Transient op finished successfully" >&2
"""


def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def test_a_watched_run_stops_at_the_transient_operating_point(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(SimulationStopped, match="Transient op started"):
        run.ngspice("fake deck\n.end\n", tmp_path, "watched", stop_on=core.OPTRAN_USED)
    log = (tmp_path / "watched.log").read_text()
    assert "Circuit: fake" in log and "source stepping failed" in log
    assert "finished successfully" not in log


def test_an_unwatched_run_goes_to_its_end(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    log = run.ngspice("fake deck\n.end\n", tmp_path, "whole")
    assert "finished successfully" in log
