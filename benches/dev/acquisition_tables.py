# ----------------------------------------------------------------------------
# acquisition_tables.py   Figures of acquisition runs from the tables that a run folder holds
# ----------------------------------------------------------------------------
# For a run of cqc.benches.acquisition (or of the loop bench's stage that it came from) that
# stopped before it printed, this script takes each mode whose acquisition table is complete (or
# holds at least the acquisition and the first step, whose figures alone it then prints),
# runs the start step again on its recorded pre-runs (no simulation), and prints the figures that
# the stage prints, with the same functions. It adds both model comparisons with the lock point
# moved by the judged cycles' drift through the model's Kvco, a diagnosis that judges nothing.
# Development script, outside sign-off:
#
#   python3 benches/dev/acquisition_tables.py FOLDER --corner ss
import argparse
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cqc import kit, measure, model                      # noqa: E402
from cqc.benches import acquisition, loop                # noqa: E402
from cqc.run import SimulationError                       # noqa: E402


def recorded(folder):
    """A stand-in for AcquisitionRun._run that hands back the last recorded run of each name."""
    def run(name, reference, initial, hold, stop, saved=None, fresh=False):
        found = sorted(folder.glob(f"{name}.{'txt' if saved else 'raw'}")) + \
            sorted(folder.glob(f"{name}_s*.{'txt' if saved else 'raw'}"))
        if not found:
            raise SimulationError(f"{folder} holds no run {name}")
        return set(), found[-1].stem
    return run


def mode_figures(folder, params, setting, vdd):
    table_path = sorted(folder.glob(f"mode{setting.mode}.txt")) + sorted(folder.glob(f"mode{setting.mode}_s*.txt"))
    if not table_path:
        return None
    bench = SimpleNamespace(folder=folder, vdd=vdd, corner="")
    run = acquisition.AcquisitionRun(bench, setting, params, f"mode{setting.mode}")
    run._run = recorded(folder)
    run.prepare()

    # The start level and the count as the run used them, from its deck and its table, since the
    # start and count rules may have changed since
    # the last pre-run written, after any run again at another setting or a raised level
    decks = sorted(folder.glob(f"mode{setting.mode}_pre1*.sp"), key=lambda path: path.stat().st_mtime)
    held = re.search(r"(?m)^vhold xcore\.vctrl 0 (\S+)", decks[-1].read_text()) if decks else None
    if not held:
        raise SimulationError(f"{folder} holds no pre-run deck with vctrl held for mode {setting.mode}")
    run.start = float(held.group(1))
    table = measure.read_wrdata(table_path[-1], [loop.label_of(node) for node in acquisition.ACQUIRE_SAVED])
    placed = placed_rises(folder, table_path[-1].stem)
    count = placed - 2 * (loop.AFTER + 1)
    _, predicted = run.count()
    if measure.edges(table["time"], table["ref"], vdd / 2).size < placed:
        return partial_figures(bench, params, setting, run, table, table_path[-1], count, predicted)
    figures = acquisition.acquisition_figures(bench, setting, table, count)
    first = loop.model_step(params, setting, figures, figures["first_vctrl"], figures["first_plate"], loop.STEP)
    error_pct, ours, theirs, ok = loop.compare(first, figures["after"], loop.STEP)
    begin = float(figures["again"][0])
    second = loop.model_step(params, setting, figures, figures["second_vctrl"], figures["second_plate"], -begin)
    error2_pct, ours2, theirs2, _ = loop.compare(second, figures["again"], abs(acquisition.SECOND_STEP))

    # The lock point less the drift of the judged cycles through the model's Kvco, a diagnosis of
    # the comparisons' sensitivity to it, which judges nothing
    judged = figures["errors"][count - loop.JUDGED:count]
    slope = np.polyfit(np.arange(judged.size), judged, 1)[0]
    drift_v = -slope / loop.PERIOD * setting.target / setting.kvco
    moved = dict(figures, lock_vctrl=figures["lock_vctrl"] - drift_v)
    first_moved = loop.model_step(params, setting, moved, moved["first_vctrl"], moved["first_plate"], loop.STEP)
    second_moved = loop.model_step(params, setting, moved, moved["second_vctrl"], moved["second_plate"], -begin)
    begin_s, end_s = figures["window"]
    c0, c1, c2 = setting.curve
    x = run.first - params.vdd / 2
    curve = c0 + c1 * x + c2 * x * x
    return {
        "table": table_path[-1].name,
        "start_pct": 100 * run.start_error,
        "start_mv": 1e3 * (run.start - figures["lock_vctrl"]),
        "start_ps": figures["start"] * 1e12,
        "core_curve_pct": 100 * (run.free_mhz * 1e6 / curve - 1),
        "acquire_cycles": count,
        "model_lock_ps": 1e12 * float(np.max(np.abs(predicted[count - loop.JUDGED:count]))),
        "lock_ps": figures["lock"] * 1e12,
        "settled_us": figures["settled"] * 1e6,
        "quiet_ps": figures["quiet"] * 1e12,
        "count": f"{min(figures['counts'])} to {max(figures['counts'])}",
        "sign_ok": int(figures["sign_ok"]),
        "model_error_pct": error_pct,
        "correction_ps": f"{ours * 1e12:.1f} against the model's {theirs * 1e12:.1f}",
        "correction_ok": int(ok),
        "model_error2_pct": error2_pct,
        "correction2_ps": f"{ours2 * 1e12:.1f} against the model's {theirs2 * 1e12:.1f}",
        "judged_drift_ps": slope * 1e12,
        "drift_mv": drift_v * 1e3,
        "model_error_drift_pct": loop.compare(first_moved, figures["after"], loop.STEP)[0],
        "model_error2_drift_pct": loop.compare(second_moved, figures["again"], abs(acquisition.SECOND_STEP))[0],
        "power_mw": measure.power_mw(table["time"], table["i_vdd"], vdd, begin_s, end_s),
        "spur_dbc": measure.output_spur_dbc(table["time"], table["clk0"] - table["clk180"], loop.F_REF, setting.n,
                                            begin_s, end_s),
        "spur_ripple_dbc": measure.spur_dbc(table["time"], table["vctrl"], loop.F_REF, setting.kvco, begin_s, end_s),
        "slip_margin_ps": 1e12 * min(figures["setup"], figures["hold"]),
        "slip_constant": int(figures["slip_constant"]),
    }


def placed_rises(folder, name):
    """Reference edges that the run's deck placed, from its PWL source."""
    deck = (folder / f"{name}.sp").read_text()
    found = re.search(r"vref ref_source 0 pwl\((.*?)\)", deck, re.S)
    if not found:
        raise SimulationError(f"{folder / name}.sp holds no PWL reference")
    values = [float(value) for value in re.sub(r"\n\+", " ", found.group(1)).split()]
    levels = values[1::2]
    return sum(1 for a, b in zip(levels, levels[1:]) if a < 0.5 * max(levels) <= b)


def partial_figures(bench, params, setting, run, table, path, count, predicted):
    """The lock and first-step figures of a run that stopped after its first step's AFTER + 1
    edges, as acquisition.acquisition_figures takes them; the second step is not reached."""
    vdd = bench.vdd
    ref = measure.edges(table["time"], table["ref"], vdd / 2)
    fb = measure.edges(table["time"], table["fb"], vdd / 2)
    if ref.size < count + loop.AFTER + 1:
        raise ValueError(f"{ref.size} reference edges, fewer than the acquisition and the first step")
    errors = loop.edge_offsets(ref, fb)
    first = count
    offset = float(np.mean(errors[count - loop.QUIET:count]))
    after = errors[first:first + loop.AFTER + 1] - offset
    locked = ref[count - loop.JUDGED]
    figures = {"offset": offset, "after": after,
               "lock_vctrl": loop.time_mean(table["time"], table["vctrl"], locked, locked + loop.JUDGED * loop.PERIOD)}
    vctrl = float(np.interp(ref[first], table["time"], table["vctrl"]))
    plate = float(np.interp(ref[first], table["time"], table["plate"]))
    model_run = loop.model_step(params, setting, figures, vctrl, plate, loop.STEP)
    error_pct, ours, theirs, ok = loop.compare(model_run, after, loop.STEP)
    begin_s, end_s = locked, locked + loop.JUDGED * loop.PERIOD
    return {
        "table": f"{path.name}, stopped at {table['time'][-1] * 1e9:.1f} ns after {ref.size} of {count + 2 * (loop.AFTER + 1)} edges",
        "start_pct": 100 * run.start_error,
        "start_mv": 1e3 * (run.start - figures["lock_vctrl"]),
        "start_ps": float(errors[0]) * 1e12,
        "acquire_cycles": count,
        "model_lock_ps": 1e12 * float(np.max(np.abs(predicted[count - loop.JUDGED:count]))),
        "lock_ps": 1e12 * float(np.max(np.abs(errors[count - loop.JUDGED:count]))),
        "quiet_ps": 1e12 * float(np.max(np.abs(errors[count - loop.QUIET:count]))),
        "model_error_pct": error_pct,
        "correction_ps": f"{ours * 1e12:.1f} against the model's {theirs * 1e12:.1f}",
        "correction_ok": int(ok),
        "model_error2_pct": "not reached",
        "power_mw": measure.power_mw(table["time"], table["i_vdd"], vdd, begin_s, end_s),
        "spur_dbc": measure.output_spur_dbc(table["time"], table["clk0"] - table["clk180"], loop.F_REF, setting.n,
                                            begin_s, end_s),
        "spur_ripple_dbc": measure.spur_dbc(table["time"], table["vctrl"], loop.F_REF, setting.kvco, begin_s, end_s),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="acquisition_tables")
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    params = model.Parameters.load(folder / "parameters.json")
    vdd = float(kit.corner(args.corner)["vdd"])
    for mode in (0, 1):
        try:
            figures = mode_figures(folder, params, loop.setting_from(params, mode), vdd)
        except ValueError as error:
            print(f"{args.corner} mode{mode}: the table is not a whole acquisition ({error})")
            continue
        if figures is None:
            print(f"{args.corner} mode{mode}: no complete acquisition table in {folder}")
            continue
        for name, value in figures.items():
            print(f"{args.corner} mode{mode}_{name} = {value:.6g}" if isinstance(value, float)
                  else f"{args.corner} mode{mode}_{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"acquisition_tables: {error}")
