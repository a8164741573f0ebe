# ----------------------------------------------------------------------------
# loop.py   Model and loop benches of the closed loop
# ----------------------------------------------------------------------------
# One script for two benches: the block runs of a corner, then the model's figures (--stage
# model), or then the acquisition runs of the whole core on transistors and the model against
# them (--stage loop, cqc.benches.acquisition). This module holds the runs' decks, solver
# ladder and the figures that both stages read.
import argparse
import csv
import re
import resource
import sys
from dataclasses import dataclass

import numpy as np

from .. import measure
from ..bench import Bench
from ..core import (CELLS, OPTRAN, OPTRAN_USED, PFD_FB, PFD_REF, code_levels, core_line, core_ports, core_supplies,
                    reference_drive, serializer_loads)
from ..measure import MeasureError
from ..run import SimulationError, SimulationStopped

F_REF          = 48e6
PERIOD         = 1 / F_REF
N_BY_MODE      = {0: 8, 1: 12}
EDGE           = 100e-12
SAMP_TRIM      = 4
JUDGED         = 20

# Transistor runs. The 384 MHz prescaler pulls in with a time constant of about
# 20 ns at tt, so its pre-run is the longer one.
PRE_ZERO       = 20e-9
PRE_RUN        = {0: 100e-9, 1: 60e-9}
LEAD           = 3e-9
TAIL           = 2e-9
WINDOW_CLK     = 12e-9
QUIET          = 3
STEP           = 300e-12
AFTER          = 10
QUIET_PS       = 30
CORRECTION     = 0.10
PRESCALER_LOCK = 1e-3


# The vco bench, whose band curves the model takes, integrates with the trapezoidal rule and a
# 1e10 ohm shunt, and the transistor runs do the same. With Gear's second order at 50 points a
# period the ring ran 1.5 % slow to 0.9 % fast against the same deck at 400 points a period, by
# band and corner, where the trapezoidal rule stayed within 0.24 % (failure note "the transistor
# runs integrated the ring with another method than the vco bench").
# Model evaluation is 90 % of the CPU (about 1050 PSP transistors, 9 ms a Newton iteration), and
# a fifth of the time points are rejected by the charge tolerance. chgtol 1e-13 cut a 30 ns
# stretch at tt from 49 s to 39 s of CPU, but the acquisition runs under it settled to phase
# offsets of 47 to 77 ps, and although CI's runs at the default tolerances later showed the same
# (failure note "the transistor runs of 2026-12-24 settled to a phase offset"), the tolerances
# stay at ngspice's defaults, as in the vco bench, at 1/50 of the VCO period.
# The trapezoidal rule rang on the reference pad's node, 50 ohm into 200 fF and a buffer's gate,
# until a run at ff stopped with "Timestep too small", so the source's 100 ps edges drive the kit
# buffer directly (core_deck).
# The whole core's operating point is fragile: each shunt setting below failed in at least one
# pre-run where another went through. A run that finds no operating point is run again with the
# next shunt setting. One that stops in its transient with "Timestep too small" moves the mode to
# Gear's method at the same shunts, and every run of the mode, pre-runs included, is made again
# there, since the two methods put the ring up to 1.5 % apart and a judged run on another setting
# than its pre-runs starts off lock. A 1e10 ohm shunt leaks at most 0.12 nA a node.
# The runs keep ngspice's default sparse solver. KLU took the same 1259 time points and 6123
# Newton iterations over 30 ns of the 576 MHz acquisition at tt, put every edge within 1e-17 s
# of it and cut the CPU by 8 %, but with it the 384 MHz frequency run at ff found no operating
# point at any shunt setting, where the sparse solver's dynamic gmin stepping finds one at the
# first. reltol 2e-3 cut that CPU by 30 %, but moved fb by 4 ps in the 30 ns, so the tolerances
# stay too.
POINTS         = 50
SOLVER_LADDER  = (
    ".options method=trap rshunt=1e10",
    ".options method=trap rshunt=1e10 gmin=1e-11",
    ".options method=trap rshunt=1e9 gmin=1e-11",
)
DAMPED         = ("method=trap", "method=gear maxord=2")
RUNGS          = 2
TIMESTEP       = re.compile(r"Timestep too small")
CONVERGENCE    = re.compile(r"Timestep too small|stepping failed|operating point could not")


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

@dataclass
class Setting:
    """Codes and oscillator curve of one mode at the bench's corner, as the model predicts them."""
    mode: int
    band: int
    curve: tuple
    kvco: float
    vctrl: float
    trim: int
    counts: tuple
    pre_code: int
    pre_cap: int

    @property
    def n(self):
        return N_BY_MODE[self.mode]

    @property
    def target(self):
        return self.n * F_REF

    def codes(self):
        return {"pd": 0, "settle": 0, "mode": self.mode, "inj_en": 1, "force": 0, "fb_sel": 0, "band": self.band,
                "pre_cap": self.pre_cap, "pre_cur": self.pre_code, "pump_trim": self.trim,
                "samp_trim": SAMP_TRIM}


def setting_from(params, mode):
    """The band search's band, the gain check's trim and the centred prescaler code of the model."""
    from .. import model
    band, vctrl, kvco = model.operating_point(params, mode)
    counts = model.gain_counts(params, mode, band)
    trim = model.pump_trim_for(mode, *counts)
    if trim is None:
        raise SimulationError(f"mode {mode}: the gain check fails on counts {counts[0]} and {counts[1]}")
    return Setting(mode=mode, band=band, curve=model.band_curve(params, band), kvco=kvco, vctrl=vctrl,
                   trim=trim, counts=counts, pre_code=model.centre_code(params, mode, params.temp),
                   pre_cap=params.pre_cap[mode])


def block_runs(bench, saved=None):
    """Model parameters from short block runs at this corner (or a saved file), and the loop's
    setting in each mode."""
    from .. import model
    from . import blocks
    if saved:
        params = model.Parameters.load(saved)
        print(f"# block figures read from {saved}, not simulated in this run")
    else:
        params = blocks.parameters(bench)
        params.save(bench.folder / "parameters.json")
    settings = {mode: setting_from(params, mode) for mode in (0, 1)}
    for setting in settings.values():
        label = f"{setting.target / 1e6:.0f}"
        bench.report(f"band_{label}", setting.band)
        bench.report(f"vctrl_{label}_v", setting.vctrl, "V, model's band curve at the target")
        bench.report(f"kvco_{label}_mhz_per_v", setting.kvco / 1e6, "MHz/V, model's band curve at the target")
        bench.report(f"trim_{label}", setting.trim, f"pump trim of the gain check on counts "
                     f"{setting.counts[0]} and {setting.counts[1]}")
        bench.report(f"loop_code_{label}", setting.pre_code, f"prescaler current code of the runs, cap code "
                     f"{setting.pre_cap}, model's centred code")
    return params, settings


def settled_time(times, errors, band_ps=100.0):
    """Time of the first reference edge after which every error stays within band_ps."""
    outside = np.flatnonzero(np.abs(errors) > band_ps)
    if outside.size == 0:
        return times[0]
    if outside[-1] + 1 >= times.size:
        return float("nan")
    return times[outside[-1] + 1]


# ----------------------------------------------------------------------------
# Transistor runs: every block on transistors
# ----------------------------------------------------------------------------

def reference_lines(vdd, reference):
    """The bench's reference source: a copy of fb (pre-runs) or a list of rising edges at vdd/2."""
    if reference == "follow":
        return ["* The reference follows fb during the pre-run, so the PFD stays idle.",
                "eref ref_source 0 fb 0 1"]
    points = [(0.0, 0.0)]
    for rise in reference:
        if rise - EDGE / 2 <= points[-1][0]:
            raise SimulationError(f"reference edge at {rise:.4g} s is too close to the one before")
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (rise + PERIOD / 2 - EDGE / 2, vdd), (rise + PERIOD / 2 + EDGE / 2, 0.0)]
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return [f"vref ref_source 0 pwl({body})"]


def core_deck(bench, ports, setting, reference, initial, hold, stop, step, saved, output, options):
    """One run of the whole core with its serializer loads; output is a raw file or a wrdata table."""
    vdd = bench.vdd
    levels = code_levels(ports, setting.codes())
    drive = [*reference_lines(vdd, reference), *reference_drive("ref_source")]
    lines = [
        *core_supplies(vdd),
        "* The codes are DC sources standing for register outputs. No logic output",
        "* changes within the run, so the logic itself is not simulated.",
        *[f"v{net:<11} {net:<11} 0 {level * vdd:g}" for net, level in levels.items()],
        "",
        *drive,
        "",
        core_line(ports),
        "",
        *serializer_loads(),
    ]
    if hold is not None:
        lines += ["* The pre-run holds vctrl, so the oscillator runs where it is set.",
                  f"vhold xcore.vctrl 0 {hold:.6g}", ""]
    lines += initial
    lines += [
        "* solver setting, with a shunt on every node for the operating point",
        options,
    ]
    if saved:
        lines.append(f".save {' '.join(saved)}")
    lines += [f".tran {step:.4g} {stop:.6e} 0 {step:.4g}", ".control", OPTRAN, "run"]
    lines.append(f"wrdata {output} {' '.join(saved)}" if saved else f"write {output}")
    lines.append(".endc")
    return "\n".join(lines), set(levels) | {"vdd", "bench", "ref_source"}


def fresh_state(vctrl, vdd):
    """Operating point with the filter plate set and one ring node held."""
    return [
        f".ic v(xcore.xfilter.plate)={vctrl:.6g}",
        f".ic v(xcore.xvco.outp0)={vdd:g} v(xcore.xvco.outn0)=0",
    ]


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real analysis, by name."""
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    if not re.search(r"(?m)^Flags:\s*real", header):
        raise SimulationError(f"{path} holds no real analysis")
    variables = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", header).group(1))
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[1])
    if len(names) != variables:
        raise SimulationError(f"{path}: {len(names)} vector names for {variables} variables")
    values = np.frombuffer(data, dtype="<f8", offset=marker + 8, count=points * variables)
    values = values.reshape(points, variables)
    return {name.lower(): values[:, k] for k, name in enumerate(names)}


def snapshot(vectors, index, driven):
    """Node voltages at one time point, without nodes driven by sources and device internals."""
    state = {}
    for name, values in vectors.items():
        found = re.fullmatch(r"v\((.+)\)", name) or (re.fullmatch(r"([^()#]+)", name) if name != "time" else None)
        if not found or "#" in found.group(1):
            continue
        node = found.group(1)
        if node in driven or node == "0":
            continue
        state[node] = float(values[index])
    return state


VCTRL_NODES = re.compile(r"^xcore\.(vctrl$|xfilter\.|xwire_vctrl\.)")


def snapshot_lines(state, vctrl, held):
    """.ic lines for a snapshot, with the filter reset to vctrl, and vctrl too unless a source holds it."""
    lines = [f".ic v({node})={value:.9g}" for node, value in sorted(state.items()) if not VCTRL_NODES.match(node)]
    lines.append(f".ic v(xcore.xfilter.plate)={vctrl:.9g}")
    if not held:
        lines.append(f".ic v(xcore.vctrl)={vctrl:.9g}")
    return lines


def _edges(vectors, node, vdd, rising=True):
    return measure.edges(vectors["time"], vectors[node], vdd / 2, rising)


def _frequency(clock, start, stop):
    inside = clock[(clock >= start) & (clock <= stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} clock edges between {start:.4g} and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def _snapshot_time(vectors, fb, period, stop):
    """Index of the last time point before an fb edge, LEAD ahead of it, that the run reached."""
    candidates = [edge + period - LEAD for edge in fb if edge + period - LEAD <= stop]
    if not candidates:
        raise MeasureError("no fb edge early enough for a snapshot in the pre-run")
    index = int(np.searchsorted(vectors["time"], candidates[-1]))
    return min(index, vectors["time"].size - 1)


class RungChanged(Exception):
    """A run stopped in its transient and the mode moves to the ladder's next integration setting;
    every run of the mode is made again there, so that pre-runs and judged run share one setting."""


class TransistorRun:
    """The runs of one mode of the whole core on transistors, each at the mode's integration
    setting (cqc.benches.acquisition.AcquisitionRun makes them)."""

    def __init__(self, bench, setting, tag):
        self.bench, self.setting, self.tag = bench, setting, tag
        self.ports = core_ports()
        self.step = 1 / (setting.target * POINTS)
        # Integration setting of every run of the mode: 0 the trapezoidal rule, 1 Gear's method
        # (DAMPED); and the runs made of each name so far
        self.rung, self.tries = 0, {}
        # Shunt setting, as an offset into the ladder, at which the mode's last run from a fresh
        # operating point found one. The next such run starts there, since at ff each failed
        # search costs about 40 s of CPU and a later pre-run failed where the earlier one had.
        self.fresh_from = 0

    def _run(self, name, reference, initial, hold, stop, saved=None, fresh=False):
        """One run at the mode's integration setting, repeated with the next shunt setting while it
        finds no operating point; the name of the run that finished, whose output is NAME.raw or
        NAME.txt. A run from a fresh operating point (fresh) starts at the shunt setting where the
        mode's last such run found one. A run that stops in its transient with "Timestep too small"
        moves the mode to the next integration setting and raises RungChanged, unless it ran under
        Gear's method."""
        settings = [options for line in SOLVER_LADDER for options in (line, line.replace(*DAMPED))]
        attempt = self.rung + (self.fresh_from if fresh else 0)
        while True:
            options = settings[attempt]
            tried = self.tries.get(name, 0)
            self.tries[name] = tried + 1
            label = name if tried == 0 else f"{name}_s{tried}"
            output = f"{label}.txt" if saved else f"{label}.raw"
            body, driven = core_deck(self.bench, self.ports, self.setting, reference, initial, hold, stop,
                                     self.step, saved, output, options)
            last = attempt + RUNGS >= len(settings)
            try:
                self.bench.simulate(f"customquadclock transistor loop {label}, {self.bench.corner}", body, label,
                                    stop_on=OPTRAN_USED)
            except SimulationStopped:
                if last:
                    raise SimulationError(f"{name}: no operating point at any setting of the solver ladder; "
                                          f"see {self.bench.folder / (label + '.log')}") from None
                print(f"# {label}: operating point only by transient, stopped there, next setting", flush=True)
                attempt += RUNGS
                continue
            except SimulationError:
                log = self.bench.folder / f"{label}.log"
                text = log.read_text() if log.exists() else ""
                if TIMESTEP.search(text) and self.rung < RUNGS - 1:
                    self.rung += 1
                    print(f"# {label}: timestep too small in the transient; every run of {self.tag} again "
                          f"with Gear's method", flush=True)
                    raise RungChanged(label) from None
                if not CONVERGENCE.search(text) or last:
                    raise
                attempt += RUNGS
                continue
            if fresh:
                self.fresh_from = attempt - self.rung
            if tried > 0 or attempt > self.rung:
                print(f"# {name}: converged with {options.removeprefix('.options ')} (run {tried + 1})")
            return driven, label


def label_of(node):
    return node.replace("v(xcore.xfilter.", "v(").replace("v(xcore.", "").replace("v(", "").replace("i(", "i_").rstrip(")")


# ----------------------------------------------------------------------------
# Figures of the runs
# ----------------------------------------------------------------------------

def compared_edges(table, vdd):
    """Rising edges of the reference and fb where the loop compares them, at the PFD's inputs."""
    return (measure.edges(table["time"], table[label_of(f"v({PFD_REF})")], vdd / 2),
            measure.edges(table["time"], table[label_of(f"v({PFD_FB})")], vdd / 2))


def pin_delay(table, vdd, start, stop):
    """Mean delay (s) from the ref pin's rising edges to the fb pin's nearest ones between start and stop."""
    ref = measure.edges(table["time"], table["ref"], vdd / 2)
    fb = measure.edges(table["time"], table["fb"], vdd / 2)
    ref = ref[(ref >= start) & (ref <= stop)]
    if ref.size < 1:
        raise MeasureError(f"no ref pin edge between {start:.4g} and {stop:.4g} s")
    return float(np.mean(edge_offsets(ref, fb)))


def edge_offsets(ref, fb):
    """fb - ref (s) at each reference edge, nearest fb edge, a slip raising."""
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size < 1 or fb.size < ref.size:
        raise MeasureError(f"{ref.size} reference edges and {fb.size} fb edges")
    after = np.searchsorted(fb, ref)
    before = np.clip(after - 1, 0, fb.size - 1)
    after = np.clip(after, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    if np.any(np.diff(nearest) != 1):
        raise MeasureError("cycle slip: the reference edges do not each have their own fb edge")
    offsets = fb[nearest] - ref
    if np.any(np.abs(offsets) >= PERIOD / 2):
        raise MeasureError("an fb edge is half a reference period or more from its reference edge")
    return offsets


def cycle_counts(table, vdd):
    """clk0 rising edges between each pair of successive fb rising edges."""
    fb = measure.edges(table["time"], table["fb"], vdd / 2)
    clock = measure.edges(table["time"], table["clk0"], vdd / 2)
    if fb.size < 3:
        raise MeasureError(f"{fb.size} fb edges, at least 3 are needed for a count")
    return [int(np.count_nonzero((clock >= a) & (clock < b))) for a, b in zip(fb[:-1], fb[1:])]


def correction_sign_ok(errors, vctrl_before, vctrl_after):
    """A later reference leaves fb early (negative error): vctrl must fall and the error shrink."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or errors[0] >= 0:
        raise MeasureError(f"the step record starts at {errors[0] if errors.size else float('nan'):.3g} s, "
                           f"not with fb early")
    return bool(vctrl_after < vctrl_before and errors[0] < errors[-1] <= 0.5 * abs(errors[0]))


def compare(model_errors, transistor_errors, step):
    """(largest |model - transistor| as % of the step, transistor correction, model correction, ok).

    The correction is the change of phase error from the first to the last edge, and ok means the
    transistor's is within CORRECTION of the model's.
    """
    model = np.asarray(model_errors, dtype=float)
    run = np.asarray(transistor_errors, dtype=float)
    if model.shape != run.shape or model.size < 2:
        raise MeasureError(f"{model.size} model and {run.size} transistor samples; equal and at least 2")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(run)):
        raise MeasureError("the model or the transistor record holds NaN")
    if step <= 0:
        raise MeasureError("the step must be positive")
    error_pct = 100 * float(np.max(np.abs(model - run))) / step
    ours, theirs = run[-1] - run[0], model[-1] - model[0]
    ok = abs(ours - theirs) <= CORRECTION * abs(theirs)
    return error_pct, float(ours), float(theirs), bool(ok)


def slip_margin(pre, bypass):
    """(setup, hold) in s: bypass transitions before and after each rising pre edge, worst case."""
    pre = np.asarray(pre, dtype=float)
    bypass = np.sort(np.asarray(bypass, dtype=float))
    inside = pre[(pre > bypass[0]) & (pre < bypass[-1])] if bypass.size else pre[:0]
    if inside.size == 0:
        raise MeasureError("no prescaler edge between two bypass transitions")
    index = np.searchsorted(bypass, inside)
    return float(np.min(inside - bypass[index - 1])), float(np.min(bypass[index] - inside))


def report_mode_rows(bench, mode, setting, figures, source, counted=""):
    """The quiet, count and sign rows of one mode's transistor run."""
    counts = figures["counts"]
    bench.report(f"mode{mode}_quiet_ok", int(figures["quiet"] * 1e12 <= QUIET_PS), f"{source}, 1 = within {QUIET_PS} ps")
    bench.report(f"mode{mode}_count_ok", int(all(c == setting.n for c in counts)),
                 f"{source}, clk0 cycles per fb cycle {min(counts)} to {max(counts)}{counted}")
    bench.report(f"mode{mode}_sign_ok", int(figures["sign_ok"]),
                 f"{source}, vctrl step {figures['vctrl_step'] * 1e3:.3g} mV, error "
                 f"{figures['after'][0] * 1e12:.0f} to {figures['after'][-1] * 1e12:.0f} ps")


def model_step(params, setting, figures, vctrl, plate, step):
    """The model's errors at AFTER + 1 edges after a step, from a transistor run's vctrl and plate.

    The core's lock point sits a few mV from the model's, since the VCO bench loads the ring
    differently, so the model starts from the run's vctrl and plate relative to each lock point.
    """
    from .. import model
    shift = setting.vctrl - figures["lock_vctrl"]
    return np.asarray(model.step_response(params, setting.mode, setting.trim, vctrl + shift, plate + shift, step,
                                          AFTER + 1), dtype=float)


def time_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(times, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (stop - start))


def write_csv(path, times, errors, table):
    vctrl = np.interp(times, table["time"], table["vctrl"])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ref_ns", "fb_ns", "phase_error_ps", "vctrl_v"])
        for time, error, level in zip(times, errors, vctrl):
            writer.writerow([f"{time * 1e9:.4f}", f"{time * 1e9 + error * 1e-3:.4f}", f"{error:.2f}", f"{level:.5f}"])


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def timed(function, *args):
    """function(*args) and the CPU seconds of the ngspice runs it made, in a worker process of its own."""
    start = children_cpu()
    result = function(*args)
    return result, children_cpu() - start


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def model_stage(bench):
    from . import blocks
    params = blocks.parameters(bench)
    middle = children_cpu()
    blocks.model_figures(bench, params)
    bench.report("cpu_blocks_s", bench.blocks_cpu_s, "s, block runs")
    bench.report("cpu_model_s", children_cpu() - middle, "s, model figures")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="cqc.benches.loop")
    parser.add_argument("--stage", choices=("model", "loop"), default="loop")
    parser.add_argument("--parameters", help="block figures as JSON from an earlier run, for runs outside sign-off")
    args, _ = parser.parse_known_args(argv)
    try:
        bench = Bench("model" if args.stage == "model" else "loop", CELLS, argv)
        from .prescaler import fold_parallel
        bench.netlist = fold_parallel(bench.netlist)
        bench.write()
        if args.stage == "model":
            model_stage(bench)
        else:
            from .acquisition import acquisition_stage
            acquisition_stage(bench, args.parameters)
    except (SimulationError, MeasureError, ImportError, ValueError, OSError) as error:
        sys.exit(f"loop: {error}")


if __name__ == "__main__":
    main()
