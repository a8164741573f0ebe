# ----------------------------------------------------------------------------
# acquisition.py   Acquisition runs of the whole core on transistors, one a mode
# ----------------------------------------------------------------------------
# The whole core, every leaf on transistors and the prescaler from its extraction, acquires lock
# from a frequency and a phase error, and the reference then steps twice in the same transient.
# It runs outside sign-off (make lock, make lock-corners). Run as the loop bench at tt, ss and ff
# side by side (commit c33cf72), each mode took 64 to about 84 minutes of CPU, 95 to 134 reference
# cycles before its steps, and the 576 MHz run at ff had not ended when the bench's 100-minute
# time-out stopped it, so with the rest of CI the loop bench would pass CI's two hours (Run
# times, section 18). CI's loop bench keeps its settling run and its runs started in lock.
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import measure
from ..bench import Bench
from ..core import CELLS, PFD_FB, PFD_REF
from ..measure import MeasureError
from ..run import SimulationError
from .loop import (AFTER, F_REF, JUDGED, N_BY_MODE, PERIOD, PRE_RUN, PRE_ZERO, PRESCALER_LOCK, QUIET, STEP, TAIL,
                   RUNGS, WINDOW_CLK, RungChanged, TransistorRun, _edges, _frequency, _snapshot_time, block_runs,
                   children_cpu, compare, compared_edges, pin_delay,
                   correction_sign_ok, edge_offsets, fresh_state, label_of, model_step, read_raw,
                   report_mode_rows, settled_time, slip_margin, snapshot, snapshot_lines, time_mean, timed,
                   write_csv)
from .standby import standby_figures

# Start, count and steps
LOCK_ROW_PS    = 100
CORRECTION     = 0.10

# Start of each acquisition run (design review, finding 19): vctrl at least 30 mV above the
# lock point and the oscillator at least 1.5 % fast, both placed 10 % beyond the larger of the
# two, and fb 2 ns early at the first reference edge. Both errors push fb early, so the phase
# error first grows from 2 ns; of the four sign choices the model settles fastest from this one.
START_VCTRL    = 30e-3
START_FREQ     = 0.015
START_MARGIN   = 1.10
START_PHASE    = 2e-9
# The frequency run and the pre-run may find their operating points at different shunt settings
# of the solver ladder, which move the ring by up to about 0.5 % (at ss the frequency run needed
# the 1e9 ohm shunt and the pre-run did not, and the pre-run then ran 1.44 % fast). A pre-run
# that finds the start less than START_FREQ fast is run again with the level raised by half as
# much again as its shortfall against START_MARGIN x START_FREQ, at most START_RUNS pre-runs.
START_RUNS     = 3

# The acquisition's count of reference cycles: the model's first 20-cycle window within
# LOCK_AIM_PS from the same start, plus those 20 judged cycles. The aim lies below the row's
# 100 ps because the transistor runs and the model differ by up to about a quarter in their
# ten-cycle corrections.
LOCK_AIM_PS    = 70
# The quiet row asks the last three cycles before the step within 30 ps; the count also waits
# until the model's last three are within a third less, 20 ps. At ff the model's count of 80
# cycles without this aim left the transistor run 61 ps out at the step.
QUIET_AIM_PS   = 20
ACQUIRE_MAX    = 200

# The pre-run's prescaler check compares the prescaler's and the VCO's mean frequencies over
# the same window before the snapshot.
WINDOW_PRE     = {0: 48e-9, 1: 24e-9}

# Steps after the acquisition: the reference steps 300 ps later for AFTER + 1 edges, then
# 150 ps back for AFTER + 1 more. The second step was added after the model's structure was
# chosen and was never used to choose it.
SECOND_STEP    = -150e-12

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class AcquisitionRun(TransistorRun):
    """One mode of the whole core: pre-runs with vctrl held, then the acquisition and the two
    steps in one transient from the last pre-run's state. Its runs integrate as the loop bench's
    transistor runs do (loop.SOLVER_LADDER)."""

    def __init__(self, bench, setting, params, tag):
        super().__init__(bench, setting, tag)
        self.params = params

    def prepare(self):
        """The start: a short run at a first start level above the model's lock voltage, raised if
        the core runs less than START_MARGIN x START_FREQ fast there, then a pre-run with vctrl held
        at the start level, whose last state starts the acquisition."""
        setting, vdd, n = self.setting, self.bench.vdd, self.setting.n
        aim = START_MARGIN * START_FREQ

        # The core's frequency at the first start level. The model's Kvco may exceed the core's
        # (by about a fifth at ss), so a shortfall is made up with half as much again.
        level = setting.vctrl + START_MARGIN * max(START_VCTRL, START_FREQ * setting.target / setting.kvco)
        self.first = level
        zero = f"{self.tag}_pre0"
        _, label = self._run(zero, "follow", fresh_state(level, vdd), level, PRE_ZERO, ["v(clk0)"], fresh=True)
        table = measure.read_wrdata(self.bench.folder / f"{label}.txt", ["clk0"])
        free = _frequency(_edges(table, "clk0", vdd), PRE_ZERO - WINDOW_CLK, PRE_ZERO)
        if free / setting.target - 1 < aim:
            level += 1.5 * (aim - (free / setting.target - 1)) * setting.target / setting.kvco
        # The core's own lock point, from its frequency at the first level and the model's Kvco,
        # may lie above the model's (at ss the start came 29.2 mV above it), so the start also
        # keeps START_MARGIN x START_VCTRL above that estimate. Where the core's Kvco lies below
        # the model's, as at ss, the estimate lies above the true lock point.
        self.lock_guess = self.first - (free / setting.target - 1) * setting.target / setting.kvco
        level = max(level, self.lock_guess + START_MARGIN * START_VCTRL)
        self.start = level

        # The start level held from the operating point, the reference following fb, so that the
        # PFD stays idle while the prescaler pulls in.
        for attempt in range(START_RUNS):
            first = f"{self.tag}_pre1" if attempt == 0 else f"{self.tag}_pre1_r{attempt}"
            driven, label = self._run(first, "follow", fresh_state(self.start, vdd), self.start,
                                      PRE_RUN[setting.mode], fresh=True)
            vectors = read_raw(self.bench.folder / f"{label}.raw")
            fb, clock = _edges(vectors, f"v({PFD_FB})", vdd), _edges(vectors, "v(clk0)", vdd)
            index = _snapshot_time(vectors, fb, n / setting.target, PRE_RUN[setting.mode])
            moment = vectors["time"][index]
            held = _frequency(clock, moment - WINDOW_CLK, moment)
            window = WINDOW_PRE[setting.mode]
            divided = _frequency(_edges(vectors, "v(xcore.pre)", vdd), moment - window, moment)
            if abs(2 * divided / _frequency(clock, moment - window, moment) - 1) > PRESCALER_LOCK:
                raise SimulationError(f"mode {setting.mode}: the prescaler runs at {divided / 1e6:.1f} MHz, not "
                                      f"half of {held / 1e6:.1f} MHz, at the end of the pre-run (code "
                                      f"{setting.pre_code}, cap {setting.pre_cap})")
            self.start_error = held / setting.target - 1
            if self.start_error >= START_FREQ:
                break
            if attempt + 1 == START_RUNS:
                raise MeasureError(f"mode {setting.mode}: the start runs {100 * self.start_error:.2f} % from the "
                                   f"target after {START_RUNS} pre-runs, not at least {100 * START_FREQ:g} %")
            raise_v = 1.5 * (aim - self.start_error) * setting.target / setting.kvco
            print(f"# {first}: the start runs {100 * self.start_error:.2f} % from the target, not at least "
                  f"{100 * START_FREQ:g} %; level raised by {1e3 * raise_v:.1f} mV", flush=True)
            self.start += raise_v

        # The reference's delay from the source to the PFD, from the copy of the fb pin that the
        # source carries here
        ref, source = _edges(vectors, f"v({PFD_REF})", vdd), _edges(vectors, "v(fb)", vdd)
        delays = [float(ref[np.searchsorted(ref, edge)] - edge) for edge in source
                  if edge < moment and np.searchsorted(ref, edge) < ref.size]
        if not delays:
            raise MeasureError(f"{first}: no reference edge after an fb edge to time the reference's path")
        self.delay = delays[-1]

        # The next fb edge, N cycles of the held frequency after the last one
        before = fb[fb < moment]
        if before.size < 1:
            raise MeasureError(f"{first}: no fb edge before the snapshot")
        self.next_fb = before[-1] + n / held - moment
        self.state = snapshot(vectors, index, driven)
        self.free_mhz, self.held_mhz = free / 1e6, held / 1e6

    def count(self):
        """Reference cycles of the acquisition, from the model's run from the same frequency error,
        the model's vctrl where its band curve runs start_error fast."""
        from .. import model
        setting = self.setting
        c0, c1, c2 = setting.curve
        wanted = setting.target * (1 + self.start_error)
        level = setting.vctrl
        for _ in range(30):
            x = level - self.params.vdd / 2
            level -= (c0 + c1 * x + c2 * x * x - wanted) / (c1 + 2 * c2 * x)
        errors = np.asarray(model.step_response(self.params, setting.mode, setting.trim, level, level,
                                                START_PHASE, ACQUIRE_MAX), dtype=float)
        for first in range(errors.size - JUDGED + 1):
            end = first + JUDGED
            if np.max(np.abs(errors[first:end])) <= LOCK_AIM_PS * 1e-12 and \
                    np.max(np.abs(errors[end - QUIET:end])) <= QUIET_AIM_PS * 1e-12:
                return end, errors
        raise SimulationError(f"mode {setting.mode}: the model does not settle within {LOCK_AIM_PS} ps for "
                              f"{JUDGED} cycles, the last {QUIET} within {QUIET_AIM_PS} ps, in {ACQUIRE_MAX} "
                              f"reference cycles")

    def acquire(self, count):
        """The acquisition of count reference cycles and both steps, from the pre-run's state."""
        self.rises = acquisition_rises(self.next_fb, count)
        edges = [rise - self.delay for rise in self.rises]
        stop = self.rises[-1] + TAIL
        label = f"{self.tag}"
        _, label = self._run(label, edges, snapshot_lines(self.state, self.start, False), None, stop, ACQUIRE_SAVED)
        return measure.read_wrdata(self.bench.folder / f"{label}.txt", [label_of(node) for node in ACQUIRE_SAVED])


ACQUIRE_SAVED = ["v(ref)", "v(fb)", f"v({PFD_REF})", f"v({PFD_FB})", "v(clk0)", "v(clk180)", "v(xcore.vctrl)", "v(xcore.xfilter.plate)",
                 "v(xcore.pre)", "v(xcore.xsampler.slip_clock)", "v(xcore.bypass)", "v(slip_state)", "i(vdd)"]


def acquisition_rises(next_fb, count):
    """Reference edges at the PFD: count from START_PHASE after fb, then AFTER + 1 delayed by
    STEP, then AFTER + 1 delayed by STEP + SECOND_STEP."""
    first = next_fb + START_PHASE
    shifts = [0.0] * count + [STEP] * (AFTER + 1) + [STEP + SECOND_STEP] * (AFTER + 1)
    return [first + k * PERIOD + shift for k, shift in enumerate(shifts)]


def acquisition_run(bench, setting, params, rung=0):
    """Transistor run of one mode: its pre-runs, its count and its record, every run from the
    solver ladder's integration setting rung on."""
    run = AcquisitionRun(bench, setting, params, f"mode{setting.mode}")
    run.rung = rung
    while True:
        try:
            run.prepare()
            count, predicted = run.count()
            table = run.acquire(count)
            return run, count, predicted, table
        except RungChanged:
            continue


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def cycle_counts(table, vdd, start):
    """clk0 rising edges between each pair of successive fb rising edges after start."""
    fb = measure.edges(table["time"], table["fb"], vdd / 2)
    fb = fb[fb >= start]
    clock = measure.edges(table["time"], table["clk0"], vdd / 2)
    if fb.size < 3:
        raise MeasureError(f"{fb.size} fb edges after {start:.4g} s, at least 3 are needed for a count")
    return [int(np.count_nonzero((clock >= a) & (clock < b))) for a, b in zip(fb[:-1], fb[1:])]


def acquisition_figures(bench, setting, table, count):
    """Lock, quiet, count, sign and slip figures of one mode's acquisition run, and the records
    after each step, from the locked offset."""
    vdd = bench.vdd
    ref, fb = compared_edges(table, vdd)
    expected = count + 2 * (AFTER + 1)
    if ref.size != expected:
        raise MeasureError(f"mode {setting.mode}: {ref.size} reference edges, {expected} were placed")
    errors = edge_offsets(ref, fb)
    judged = slice(count - JUDGED, count)
    first, second = count, count + AFTER + 1

    # The step responses are taken from the locked offset, which the model does not hold.
    offset = float(np.mean(errors[count - QUIET:count]))
    after = errors[first:second] - offset
    again = errors[second:] - offset
    before = float(np.interp(ref[first] - 1e-9, table["time"], table["vctrl"]))
    later = float(np.interp(ref[first + 1] - 1e-9, table["time"], table["vctrl"]))
    locked = ref[count - JUDGED]
    figures = {
        "ref": ref, "errors": errors,
        "start": errors[0],
        "lock": float(np.max(np.abs(errors[judged]))),
        "settled": settled_time(ref[:count], errors[:count] * 1e12),
        "quiet": float(np.max(np.abs(errors[count - QUIET:count]))),
        "offset": offset,
        "counts": cycle_counts(table, vdd, locked),
        "after": after, "again": again,
        "sign_ok": correction_sign_ok(after, before, later),
        "vctrl_step": later - before,
        "lock_vctrl": time_mean(table["time"], table["vctrl"], locked, locked + JUDGED * PERIOD),
        "window": (locked, locked + JUDGED * PERIOD),
        "pin_delay": pin_delay(table, vdd, ref[count - QUIET] - 1e-9, ref[first] - 1e-9),
    }
    for name, edge in (("first", ref[first]), ("second", ref[second])):
        figures[f"{name}_vctrl"] = float(np.interp(edge, table["time"], table["vctrl"]))
        figures[f"{name}_plate"] = float(np.interp(edge, table["time"], table["plate"]))

    # The slip flip-flop is clocked through a kit delay gate after the prescaler output
    clock = measure.edges(table["time"], table["xsampler.slip_clock"], vdd / 2)
    bypass = np.sort(np.concatenate([measure.edges(table["time"], table["bypass"], vdd / 2, rising)
                                     for rising in (True, False)]))
    figures["setup"], figures["hold"] = slip_margin(clock[clock > locked], bypass)
    state = table["slip_state"][table["time"] > locked]
    figures["slip_constant"] = bool(np.all(state > vdd / 2) or np.all(state < vdd / 2))
    return figures


def plot(path, records):
    """Phase error and vctrl of both modes' acquisition runs against time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    for mode, (ref, errors, table, lock_ps, count) in sorted(records.items()):
        label = f"{N_BY_MODE[mode] * F_REF / 1e6:.0f} MHz"
        top.plot(ref * 1e6, errors * 1e12, ".-", markersize=2.5, linewidth=0.7,
                 label=f"{label}: {JUDGED} cycles before the steps within {lock_ps:.0f} ps")
        top.axvline(ref[count] * 1e6, color="0.6", linewidth=0.5)
        keep = slice(None, None, max(1, table["time"].size // 4000))
        bottom.plot(table["time"][keep] * 1e6, table["vctrl"][keep], linewidth=0.7, label=label)
    top.axhspan(-LOCK_ROW_PS, LOCK_ROW_PS, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.set_title("Acquisition from 1.5 % or more in frequency and 2 ns in phase, then two steps", fontsize=9)
    top.legend(fontsize=7)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def replot(folder, path, vdd):
    """Draw plot() again from the acquisition tables that an acquisition run left in folder, for
    each mode whose table holds the whole acquisition and both steps."""
    records = {}
    for mode in (0, 1):
        tables = sorted(Path(folder).glob(f"mode{mode}.txt")) + sorted(Path(folder).glob(f"mode{mode}_s*.txt"))
        if not tables:
            print(f"# mode {mode}: no acquisition table in {folder}")
            continue
        table = measure.read_wrdata(tables[-1], [label_of(node) for node in ACQUIRE_SAVED])
        ref, fb = compared_edges(table, vdd)
        count = ref.size - 2 * (AFTER + 1)
        spacing = np.diff(ref)
        if count < JUDGED or abs(spacing[count - 1] - PERIOD - STEP) > 5e-12 or \
                abs(spacing[count + AFTER] - PERIOD - SECOND_STEP) > 5e-12:
            print(f"# mode {mode}: {tables[-1].name} stops before the end of its acquisition and steps")
            continue
        errors = edge_offsets(ref, fb)
        records[mode] = (ref, errors, table, 1e12 * float(np.max(np.abs(errors[count - JUDGED:count]))), count)
    if not records:
        raise SimulationError(f"{folder} holds no whole acquisition table")
    plot(path, records)


# ----------------------------------------------------------------------------
# Stage and command
# ----------------------------------------------------------------------------

def acquisition_stage(bench, saved=None, plot_path=None, modes=(0, 1), rung=0):
    params, settings = block_runs(bench, saved)
    bench.report("cpu_blocks_s", getattr(bench, "blocks_cpu_s", 0.0), "s, block runs")
    start = children_cpu()
    standby_figures(bench)

    # The two modes' acquisition runs each have a worker process running one ngspice at a time,
    # so that each mode's CPU time is its own.
    with ProcessPoolExecutor(len(modes)) as pool:
        jobs = {mode: pool.submit(timed, acquisition_run, bench, settings[mode], params, rung)
                for mode in sorted(modes)[::-1]}
        results = {mode: jobs[mode].result() for mode in sorted(modes)}

    worst_lock, worst_model, worst_spur, margins, constant, records = 0.0, 0.0, -np.inf, [], True, {}
    for mode in sorted(modes):
        setting = settings[mode]
        (run, count, predicted, table), cpu = results[mode]
        figures = acquisition_figures(bench, setting, table, count)
        source = f"transistor run mode {mode}"

        # Start and acquisition
        bench.report(f"mode{mode}_start_pct", 100 * run.start_error, f"% fast, {source}, vctrl held at "
                     f"{run.start:.4f} V ({run.held_mhz:.2f} MHz; {run.free_mhz:.2f} MHz at the first start level)")
        c0, c1, c2 = setting.curve
        x = run.first - params.vdd / 2
        curve = c0 + c1 * x + c2 * x * x
        bench.report(f"mode{mode}_core_curve_pct", 100 * (run.free_mhz * 1e6 / curve - 1), f"% of the core's "
                     f"frequency at {run.first:.4f} V against the model's band curve there ({curve / 1e6:.2f} MHz)")
        bench.report(f"mode{mode}_start_mv", 1e3 * (run.start - figures["lock_vctrl"]), f"mV above the run's "
                     f"mean vctrl over its {JUDGED} judged cycles")
        bench.report(f"mode{mode}_start_ps", figures["start"] * 1e12, f"ps, {source}, fb - ref at the first "
                     f"reference edge")
        bench.report(f"mode{mode}_acquire_cycles", count, f"reference cycles before the steps, the model's first "
                     f"{JUDGED} within {LOCK_AIM_PS} ps plus those {JUDGED}")
        bench.report(f"mode{mode}_model_lock_ps", 1e12 * float(np.max(np.abs(predicted[count - JUDGED:count]))),
                     f"ps, the model's {JUDGED} cycles before the steps from the same start")
        bench.report(f"mode{mode}_lock_ps", figures["lock"] * 1e12, f"ps, {source}, the {JUDGED} cycles before "
                     f"the steps")
        bench.report(f"mode{mode}_settled_us", figures["settled"] * 1e6, f"us to within {LOCK_ROW_PS} ps, {source}")
        worst_lock = max(worst_lock, figures["lock"] * 1e12)

        # Lock and the first step
        bench.report(f"mode{mode}_quiet_ps", figures["quiet"] * 1e12, f"ps, {source}, worst of the last {QUIET} "
                     f"cycles before the step")
        bench.report(f"mode{mode}_pin_delay_ps", figures["pin_delay"] * 1e12, f"ps, {source}, fb pin after ref pin "
                     f"over the last {QUIET} cycles before the step")
        report_mode_rows(bench, mode, setting, figures, source, " from the judged cycles on")
        model_first = model_step(params, setting, figures, figures["first_vctrl"], figures["first_plate"], STEP)
        error_pct, ours, theirs, ok = compare(model_first, figures["after"], STEP)
        bench.report(f"mode{mode}_model_error_pct", error_pct, f"% of the step, model against {source}, "
                     f"300 ps step, from its locked offset of {figures['offset'] * 1e12:.1f} ps")
        bench.report(f"mode{mode}_correction_ok", int(ok), f"{source} corrects {ours * 1e12:.1f} ps in "
                     f"{AFTER} cycles, model {theirs * 1e12:.1f} ps")

        # The second step, never used to choose the model: the model starts from the run's error
        # at its first edge.
        begin = float(figures["again"][0])
        model_second = model_step(params, setting, figures, figures["second_vctrl"], figures["second_plate"], -begin)
        second_pct, ours2, theirs2, _ = compare(model_second, figures["again"], abs(SECOND_STEP))
        bench.report(f"mode{mode}_model_error2_pct", second_pct, f"% of the step, model against {source}, "
                     f"-150 ps step from {begin * 1e12:.1f} ps, never used to choose the model")
        bench.report(f"mode{mode}_correction2_ps", ours2 * 1e12, f"ps in {AFTER} cycles after the second step, "
                     f"model {theirs2 * 1e12:.1f} ps")
        worst_model = max(worst_model, error_pct, second_pct)

        # Power and the spur over the judged cycles, a whole number of reference periods
        begin_s, end_s = figures["window"]
        power = measure.power_mw(table["time"], table["i_vdd"], bench.vdd, begin_s, end_s)
        spur = measure.output_spur_dbc(table["time"], table["clk0"] - table["clk180"], F_REF, setting.n, begin_s, end_s)
        ripple = measure.spur_dbc(table["time"], table["vctrl"], F_REF, setting.kvco, begin_s, end_s)
        bench.report(f"mode{mode}_power_mw", power, f"mW, {source}, the {JUDGED} judged cycles, serializer loads excluded")
        bench.report(f"mode{mode}_spur_dbc", spur, f"dBc, {source}, spectrum of clk0 - clk180 over the {JUDGED} "
                     f"judged cycles, Hann window")
        bench.report(f"mode{mode}_spur_ripple_dbc", ripple, "dBc, the same cycles, vctrl ripple through Kvco, "
                     "a cross-check, not judged")
        worst_spur = max(worst_spur, spur)
        if mode == 1:
            bench.report("power_mw", power, f"mW, {source}, locked at 576 MHz, serializer loads excluded")
        bench.report(f"mode{mode}_cpu_s", cpu, f"s, {source} with its pre-runs")
        margins.append(min(figures["setup"], figures["hold"]))
        constant = constant and figures["slip_constant"]
        print(f"# {source}: slip setup {figures['setup'] * 1e12:.0f} ps, hold {figures['hold'] * 1e12:.0f} ps")
        records[mode] = (figures["ref"], figures["errors"], table, figures["lock"] * 1e12, count)
        write_csv(bench.folder / f"mode{mode}_acquisition.csv", figures["ref"], figures["errors"] * 1e12, table)

    bench.report("lock_ps", worst_lock, f"ps, transistor runs, worse mode, {JUDGED} cycles before the steps")
    bench.report("model_error_pct", worst_model, "%, model against transistor runs, worse mode and step")
    bench.report("slip_margin_ps", min(margins) * 1e12, "ps, transistor runs, worse side and mode")
    bench.report("slip_state_ok", int(constant), "transistor runs, 1 = slip_state constant in lock")
    bench.report("spur_dbc", worst_spur, "dBc, transistor runs, worse mode, output spectrum")
    if plot_path:
        plot(plot_path, records)
    bench.report("cpu_s", getattr(bench, "blocks_cpu_s", 0.0) + children_cpu() - start,
                 "s, whole bench, Python workers of the transistor runs included")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cqc.benches.acquisition")
    parser.add_argument("--plot", help="write both modes' acquisition transients as a PNG here")
    parser.add_argument("--parameters", help="block figures as JSON from an earlier run, for runs outside sign-off")
    parser.add_argument("--extracted", help="netlist holding the extracted cqc_prescaler (signoff extract), "
                                            "for runs outside sign-off")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--modes", default="0,1", help="modes to run, comma-separated (default 0,1)")
    parser.add_argument("--rung", type=int, default=0,
                        help="integration setting to start every run from: 0 the trapezoidal rule (default), 1 "
                             "Gear's method, for a mode whose earlier runs recorded a stop under the rule")
    parser.add_argument("--replot", help="with --plot, draw the PNG again from the acquisition tables of this "
                                         "run folder, at the corner's vdd, and run nothing")
    args, _ = parser.parse_known_args(argv)
    try:
        if args.rung not in range(RUNGS):
            raise ValueError(f"--rung {args.rung}: the settings are 0 to {RUNGS - 1}")
        if args.replot:
            if not args.plot:
                raise SimulationError("--replot needs --plot")
            from .. import kit
            replot(args.replot, args.plot, float(kit.corner(args.corner)["vdd"]))
            return
        from .prescaler import extracted_prescaler, fold_parallel, subckt
        extracted = extracted_prescaler(args.extracted) if args.extracted else None
        bench = Bench("loop", CELLS, argv)
        if extracted:
            bench.netlist = bench.netlist.replace(subckt(bench.netlist, "cqc_prescaler"), extracted)
        bench.netlist = fold_parallel(bench.netlist)
        bench.write()
        modes = tuple(sorted({int(mode) for mode in args.modes.split(",")}))
        if not modes or not set(modes) <= {0, 1}:
            raise ValueError(f"--modes {args.modes}: modes are 0 and 1")
        acquisition_stage(bench, args.parameters, args.plot, modes, args.rung)
    except (SimulationError, MeasureError, ImportError, ValueError, OSError) as error:
        sys.exit(f"acquisition: {error}")


if __name__ == "__main__":
    main()
