# ----------------------------------------------------------------------------
# test_loop_acquisition.py   Acquisition runs: edges, count, ladder and figures on a written record
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from cqc import model
from cqc.benches import acquisition, loop

VDD = 1.2
GRID = 10e-12

# Receiver delays from the pins to the PFD, unequal so that the pin delay differs from the error
REF_RECEIVER = 150e-12
FB_RECEIVER = 100e-12


def square(time, rises, half):
    """0 to VDD with 20 ps linear edges, rising at rises and falling half later."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - rise - half) / 20e-12 + 0.5, 0, 1)
    return VDD * np.clip(level, 0, 1)


def record(count, mode=1, lock_ps=40.0, quiet_ps=10.0):
    """A run whose error decays from -2 ns, sits within quiet_ps before the steps and then
    follows a first-order correction of each step."""
    n = loop.N_BY_MODE[mode]
    rises = np.array(acquisition.acquisition_rises(3e-9, count))
    k = np.arange(rises.size)
    errors = -2e-9 * np.exp(-k / 12.0)
    errors[count - loop.JUDGED:count] = np.where(np.arange(loop.JUDGED) % 2, 1, -1) * lock_ps * 1e-12
    errors[count - loop.QUIET:count] = np.array([1, -1, 1]) * quiet_ps * 1e-12
    after = np.arange(loop.AFTER + 1)
    errors[count:count + loop.AFTER + 1] = -loop.STEP * 0.8 ** after
    errors[count + loop.AFTER + 1:] = 0.6 * -acquisition.SECOND_STEP * 0.8 ** after
    fb = rises + errors
    time = np.arange(0, rises[-1] + loop.TAIL, GRID)
    vco_edges = np.concatenate([a + (b - a) * np.arange(n) / n for a, b in zip(fb[:-1], fb[1:])])
    vco_half = loop.PERIOD / n / 2
    vctrl = 0.60 + 0.03 * np.exp(-time / 400e-9) - 2e-3 * (time > rises[count])
    return {
        "time": time,
        "ref": square(time, rises - REF_RECEIVER, loop.PERIOD / 2),
        "fb": square(time, fb - FB_RECEIVER, loop.PERIOD / 2),
        "ref_pfd": square(time, rises, loop.PERIOD / 2),
        "fb_pfd": square(time, fb, loop.PERIOD / 2),
        "clk0": square(time, vco_edges, vco_half),
        "clk180": square(time, vco_edges + vco_half, vco_half),
        "vctrl": vctrl,
        "plate": vctrl - 1e-3,
        "pre": square(time, fb, loop.PERIOD / 4),
        "xsampler.slip_clock": square(time, fb + 4e-9, 1e-9),
        "bypass": square(time, fb + 1e-9, 10e-9),
        "slip_state": np.full_like(time, VDD),
        "i_vdd": np.full_like(time, -2.5e-3),
    }, errors


def bench():
    return SimpleNamespace(vdd=VDD, corner="tt")


def test_figures_read_the_lock_window_and_both_steps():
    count = 40
    table, errors = record(count)
    setting = loop.setting_from(model.typical(), 1)
    figures = acquisition.acquisition_figures(bench(), setting, table, count)
    assert figures["start"] == pytest.approx(-2e-9, abs=2e-12)
    assert figures["lock"] == pytest.approx(40e-12, abs=2e-12)
    assert figures["quiet"] == pytest.approx(10e-12, abs=2e-12)
    assert set(figures["counts"]) == {12}
    assert figures["sign_ok"]
    assert figures["after"][0] == pytest.approx(-loop.STEP - figures["offset"], abs=2e-12)
    assert figures["again"][0] == pytest.approx(-0.6 * acquisition.SECOND_STEP - figures["offset"], abs=2e-12)
    assert figures["slip_constant"]
    assert figures["window"][1] - figures["window"][0] == pytest.approx(loop.JUDGED * loop.PERIOD, rel=1e-9)


def test_the_error_is_read_at_the_pfd_and_the_pin_delay_beside_it():
    count = 40
    table, errors = record(count, quiet_ps=10.0)
    setting = loop.setting_from(model.typical(), 1)
    figures = acquisition.acquisition_figures(bench(), setting, table, count)
    mean = float(np.mean(errors[count - loop.QUIET:count]))
    assert figures["offset"] == pytest.approx(mean, abs=2e-12)
    assert figures["pin_delay"] == pytest.approx(mean + REF_RECEIVER - FB_RECEIVER, abs=2e-12)

    # the pins swapped with the PFD's inputs move the error by the receivers' difference
    swapped = dict(table, ref_pfd=table["ref"], fb_pfd=table["fb"], ref=table["ref_pfd"], fb=table["fb_pfd"])
    moved = acquisition.acquisition_figures(bench(), setting, swapped, count)
    assert moved["offset"] == pytest.approx(mean + REF_RECEIVER - FB_RECEIVER, abs=2e-12)


def test_a_missing_reference_edge_is_refused():
    count = 40
    table, _ = record(count)
    setting = loop.setting_from(model.typical(), 1)
    with pytest.raises(ValueError):
        acquisition.acquisition_figures(bench(), setting, table, count + 1)


COUNT = 40


def fake_run(_, setting, __, rung=0):
    """Stands in for the acquisition run of one mode (module level, so the bench's pool can pickle it)."""
    table, _ = record(COUNT, setting.mode)
    run = SimpleNamespace(start_error=0.02, held_mhz=setting.target * 1.02 / 1e6, free_mhz=setting.target / 1e6,
                          start=setting.vctrl + 0.035, first=setting.vctrl + 0.033)
    return run, COUNT, np.zeros(COUNT), table


class FakeBench:
    def __init__(self, folder):
        self.vdd, self.corner, self.folder, self.blocks_cpu_s = VDD, "tt", folder, 0.0

    def report(self, name, value, unit=""):
        print(f"{name} = {value:.6g}")


def test_the_stage_reports_every_row_from_the_acquisition(monkeypatch, tmp_path, capsys):
    params = model.typical()
    settings = {mode: loop.setting_from(params, mode) for mode in (0, 1)}
    monkeypatch.setattr(acquisition, "block_runs", lambda bench, saved: (params, settings))
    monkeypatch.setattr(acquisition, "standby_figures", lambda bench: None)
    monkeypatch.setattr(acquisition, "acquisition_run", fake_run)
    acquisition.acquisition_stage(FakeBench(tmp_path), plot_path=tmp_path / "lock.png")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in ("lock_ps", "model_error_pct", "power_mw", "spur_dbc", "slip_state_ok", "mode0_quiet_ok",
                 "mode1_count_ok", "mode0_sign_ok", "mode1_correction_ok", "mode0_model_error2_pct"):
        assert name in printed
    assert float(printed["lock_ps"]) == pytest.approx(40.0, abs=2)
    assert (tmp_path / "lock.png").exists()


def test_replot_draws_both_modes_from_written_tables(tmp_path):
    for mode in (0, 1):
        table, _ = record(COUNT, mode)
        names = [loop.label_of(node) for node in acquisition.ACQUIRE_SAVED]
        columns = [column for name in names for column in (table["time"], table[name])]
        np.savetxt(tmp_path / f"mode{mode}.txt", np.column_stack(columns))
    acquisition.replot(tmp_path, tmp_path / "lock.png", VDD)
    assert (tmp_path / "lock.png").stat().st_size > 0


def test_replot_of_a_folder_without_tables_fails(tmp_path):
    with pytest.raises(RuntimeError):
        acquisition.replot(tmp_path, tmp_path / "lock.png", VDD)


# ----------------------------------------------------------------------------
# Reference edges and the count
# ----------------------------------------------------------------------------

def test_reference_edges_acquire_then_step_twice():
    count = 90
    rises = acquisition.acquisition_rises(3e-9, count)
    steps = np.diff(rises)
    assert len(rises) == count + 2 * (loop.AFTER + 1)
    assert rises[0] == pytest.approx(3e-9 + acquisition.START_PHASE)
    first, second = count - 1, count + loop.AFTER
    assert steps[first] == pytest.approx(loop.PERIOD + loop.STEP)
    assert steps[second] == pytest.approx(loop.PERIOD + acquisition.SECOND_STEP)
    assert np.delete(steps, [first, second]) == pytest.approx(np.full(steps.size - 2, loop.PERIOD))


@pytest.mark.parametrize("mode", [0, 1])
def test_the_count_is_the_models_settling_plus_the_judged_cycles(mode):
    params = model.typical()
    setting = loop.setting_from(params, mode)
    run = acquisition.AcquisitionRun(None, setting, params, f"mode{mode}")
    run.start_error = acquisition.START_MARGIN * acquisition.START_FREQ
    count, errors = run.count()
    aim = acquisition.LOCK_AIM_PS * 1e-12
    assert np.max(np.abs(errors[count - loop.JUDGED:count])) <= aim
    assert np.max(np.abs(errors[count - loop.JUDGED - 1:count - 1])) > aim
    assert errors[0] == pytest.approx(-acquisition.START_PHASE)
