# ----------------------------------------------------------------------------
# loop.py   Model and loop benches of the closed loop
# ----------------------------------------------------------------------------
import argparse
import csv
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from .. import measure
from ..bench import Bench
from ..core import (CELLS, OPTRAN, OPTRAN_USED, PFD_FB, PFD_REF, SUPPLIES, bus_widths, code_levels, core_line,
                    core_ports, core_supplies, receivers, reference_drive, serializer_loads, subckt_ports)
from ..measure import MeasureError
from ..run import SimulationError, SimulationStopped
from .standby import standby_figures

F_REF          = 48e6
PERIOD         = 1 / F_REF
N_BY_MODE      = {0: 8, 1: 12}
EDGE           = 100e-12
SAMP_TRIM      = 4
JUDGED         = 20

# Settling run
LAG            = 2e-9
FIRST_FB       = 5e-9
SETTLE_STOP    = 2e-6
SETTLE_STEP    = 50e-12
FB_EDGE        = 100e-12
START_ERROR    = 100e-12

# Transistor runs. The 384 MHz prescaler pulls in with a time constant of about
# 20 ns at tt, so its first pre-run is the longer one.
PRE_ZERO       = 20e-9
PRE_RUN        = {0: 100e-9, 1: 60e-9}
LEAD           = 3e-9
REFERENCE_PATH = 300e-12
TAIL           = 2e-9
WINDOW_CLK     = 12e-9
WINDOW_HELD    = 40e-9
HELD_FROM      = 15e-9
WINDOW_PRE     = 24e-9
QUIET          = 3
IN_LOCK        = 20
STEP           = 300e-12
AFTER          = 10
QUIET_PS       = 30
CORRECTION     = 0.10
SECOND_CYCLES  = 4
MEASURED       = 2
SLOPE_STEP     = 0.3e-3
SLOPE_RANGE    = (0.5, 2.0)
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
# stay at ngspice's defaults, as in the vco bench, at 1/50 of the VCO period, except the
# truncation tolerance: under the default trtol of 7 the ring alone at a held vctrl drifted by
# 310 to 875 ppm in 2 us and wandered by 100 to 200 ppm rms between windows of four reference
# periods, worth tens of ps of held phase error through the loop, and CI's runs started in lock
# drifted from zero over their 20 cycles. With trtol 1 those runs at tt held 25.5 and 9.1 ps over
# their last three cycles in lock where trtol 7 read 61.9 and 16.7 ps, for about 1.8 times the CPU
# (failure note "the ring's frequency at a held vctrl moved with the solver's step control").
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
# first (failure note "no operating point at ff with the KLU solver"). reltol 2e-3 cut that CPU
# by 30 %, but moved fb by 4 ps in the 30 ns, so the tolerances stay too.
POINTS         = 50
SOLVER_LADDER  = (
    ".options method=trap trtol=1 rshunt=1e10",
    ".options method=trap trtol=1 rshunt=1e10 gmin=1e-11",
    ".options method=trap trtol=1 rshunt=1e9 gmin=1e-11",
)
DAMPED         = ("method=trap", "method=gear maxord=2")
RUNGS          = 2
TIMESTEP       = re.compile(r"Timestep too small")

# The settling run's behavioural oscillator has no ring to resolve
SETTLE_OPTIONS = ".options method=gear maxord=2 rshunt=1e9 gmin=1e-11"
CONVERGENCE = re.compile(r"Timestep too small|stepping failed|operating point could not")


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


# ----------------------------------------------------------------------------
# Settling run: bias, PFD, pump and filter on transistors
# ----------------------------------------------------------------------------

def settling_deck(bench, setting, table):
    vdd = bench.vdd
    pump_ports = subckt_ports(bench.netlist, "cqc_cp")
    trims = bus_widths(pump_ports).get("trim", 0)
    if not 0 <= setting.trim < 2 ** trims:
        raise SimulationError(f"pump trim {setting.trim} does not fit the pump's {trims} trim bits")
    pump_nets = [SUPPLIES.get(port, re.sub(r"^trim(\d+)$", r"pump_trim\1", port)) for port in pump_ports]
    levels = {"pd": 0, "mode": setting.mode, "force0": 0, "force1": 0}
    levels.update({f"pump_trim{k}": (setting.trim >> k) & 1 for k in range(trims)})

    # The fb edge is sharpened so that its 10-90 % time matches the reference source's.
    sharpness = 2.2 / (2 * np.pi * F_REF * FB_EDGE)
    offset = (setting.target * FIRST_FB / setting.n) % 1
    c0, c1, c2 = setting.curve
    return "\n".join([
        ".include $ROOT/spice/loop_behavioural.spice",
        "",
        "* supplies: the IP's own, and the bench's for the edge buffers and stand-ins",
        f"vdd    vdd   0 {vdd:g}",
        f"vbench bench 0 {vdd:g}",
        "",
        "* codes",
        *[f"v{net:<11} {net:<11} 0 {level * vdd:g}" for net, level in levels.items()],
        "",
        "* ----------------------------------------------------------------------------",
        "* Bias, PFD, pump and filter on transistors",
        "* ----------------------------------------------------------------------------",
        "xbias   vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias",
        *receivers("ref", "fb"),
        "xpfd    vdd 0 pd ref_pfd fb_pfd up upb dn dnb cqc_pfd",
        "xpump   " + " ".join(pump_nets) + " cqc_cp",
        "xfilter vctrl 0 cqc_lf",
        "xwire_ref   ref   0 cparasitic C=10f",
        "xwire_fb    fb    0 cparasitic C=10f",
        "xwire_vctrl vctrl 0 cparasitic C=10f",
        "",
        "* The oscillator's and prescaler's bias inputs are stand-in diodes.",
        "xivco ivco ivco bench bench sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "xipre ipre ipre bench bench sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "",
        "* ----------------------------------------------------------------------------",
        "* Behavioural oscillator and dividers, on the model's band curve at this corner",
        "* ----------------------------------------------------------------------------",
        f"xoscillator vctrl fb_source cqc_loop_behavioural vdd={vdd:g} vmid={vdd / 2:g} c0={c0:.9e} "
        f"c1={c1:.9e} c2={c2:.9e} target={setting.target:.9e} n={setting.n} offset={offset:.9f} "
        f"sharpness={sharpness:.4g}",
        "",
        f"vref ref_source 0 pulse(0 {vdd:g} {FIRST_FB + LAG - EDGE / 2:.6e} {EDGE:g} {EDGE:g} "
        f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        *reference_drive("ref_source"),
        "* fb: the stand-in divider's output through the same buffer and route as the reference,",
        "* so that the run starts LAG apart at the PFD",
        "xfb fb fb_source bench 0 sg13g2_buf_2",
        "cfbroute fb 0 50f",
        "",
        f".ic v(vctrl)={setting.vctrl:.6g} v(xfilter.plate)={setting.vctrl:.6g} v(xoscillator.excess)=0",
        SETTLE_OPTIONS,
        ".save v(ref_pfd) v(fb_pfd) v(vctrl)",
        f".tran {SETTLE_STEP:.4g} {SETTLE_STOP:.6e} 0 {SETTLE_STEP:.4g}",
        ".control",
        "run",
        f"wrdata {table} v(ref_pfd) v(fb_pfd) v(vctrl)",
        ".endc",
    ])


def settling_run(bench, setting):
    """lock_ps of the settling run and the time it settles to within 100 ps."""
    name = "settling"
    bench.simulate(f"customquadclock settling run, {bench.corner}", settling_deck(bench, setting, f"{name}.txt"), name)
    table = measure.read_wrdata(bench.folder / f"{name}.txt", ["ref", "fb", "vctrl"])
    ref, fb = judged_edges(table, bench.vdd, SETTLE_STOP)
    times, errors = measure.phase_error_ps(ref, fb)
    if abs(errors[0] + LAG * 1e12) > START_ERROR * 1e12:
        raise MeasureError(f"the settling run starts from {errors[0]:.0f} ps, not {-LAG * 1e12:.0f} ps")
    lock = measure.lock_error_ps(ref, fb, JUDGED)
    write_csv(bench.folder / f"{name}.csv", times, errors, table)
    return lock, settled_time(times, errors)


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
    """Pre-runs that bring one mode into lock, then the judged run from their last state."""

    def __init__(self, bench, setting, tag):
        self.bench, self.setting, self.tag = bench, setting, tag
        self.ports = core_ports()
        self.step = 1 / (setting.target * POINTS)
        # Integration setting of every run of the mode: 0 the trapezoidal rule, 1 Gear's method
        # (DAMPED); and the runs made of each name so far
        self.rung, self.tries = 0, {}
        # Shunt setting, as an offset into the ladder, at which the mode's last run from a fresh
        # operating point found one (runs made with fresh=True, the acquisition's pre-runs). The
        # next such run starts there, since at ff each failed search costs about 40 s of CPU and a
        # later pre-run failed where the earlier one had.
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

    def prepare(self):
        """A short run from the operating point at the band curve's vctrl for the oscillator's
        frequency, then two pre-runs with vctrl held, from the operating point at the corrected
        vctrl and then from its snapshot at a vctrl corrected again, each giving the oscillator's
        frequency; the last also gives the snapshot of the judged run and the reference's delay from the
        source to the PFD."""
        setting, vdd, n = self.setting, self.bench.vdd, self.setting.n

        # Frequency at the band curve's vctrl. The long pre-run then starts from the operating
        # point at the corrected vctrl, because a step of vctrl held in a pre-run is followed over
        # tens of ns by the V-I converter, which left the judged runs at ff off lock.
        zero = f"{self.tag}_pre0"
        _, label = self._run(zero, "follow", fresh_state(setting.vctrl, vdd), setting.vctrl, PRE_ZERO, ["v(clk0)"])
        table = measure.read_wrdata(self.bench.folder / f"{label}.txt", ["clk0"])
        free = _frequency(_edges(table, "clk0", vdd), PRE_ZERO - WINDOW_CLK, PRE_ZERO)
        start = setting.vctrl + (setting.target - free) / setting.kvco

        # from the operating point
        first = f"{self.tag}_pre1"
        driven, label = self._run(first, "follow", fresh_state(start, vdd), start, PRE_RUN[setting.mode])
        vectors = read_raw(self.bench.folder / f"{label}.raw")
        fb, clock = _edges(vectors, f"v({PFD_FB})", vdd), _edges(vectors, "v(clk0)", vdd)
        index = _snapshot_time(vectors, fb, n / setting.target, PRE_RUN[setting.mode])
        moment = vectors["time"][index]
        held = _frequency(clock, moment - WINDOW_CLK, moment)
        divided = _frequency(_edges(vectors, "v(xcore.pre)", vdd), moment - WINDOW_PRE, moment)
        if abs(2 * divided / held - 1) > PRESCALER_LOCK:
            raise SimulationError(f"mode {setting.mode}: the prescaler runs at {divided / 1e6:.1f} MHz, not half of "
                                  f"{held / 1e6:.1f} MHz, at the end of the first pre-run (code {setting.pre_code}, "
                                  f"cap {setting.pre_cap})")
        # The correction and the slope take a longer window than the prescaler's check, since
        # 20 ns windows of the held ring scatter by about 0.02 %; it leaves out the ring's first
        # HELD_FROM, over which it still settles from its start.
        held = _frequency(clock, max(moment - WINDOW_HELD, HELD_FROM), moment)
        corrected = start + (setting.target - held) / setting.kvco
        state = snapshot(vectors, index, driven)

        # From that snapshot, vctrl corrected. At ss the oscillator takes tens of ns to follow a
        # step of vctrl, so this pre-run lasts SECOND_CYCLES fb cycles and its last MEASURED are
        # measured together: single fb periods scatter by about 0.03 %, which left a judged run
        # at tt 0.03 % slow and 62 ps off after its 20 cycles in lock. Each fb edge gets a
        # reference edge, so the PFD is idle at the snapshot, and the first one times the
        # reference's path from the source to the PFD.
        second = f"{self.tag}_pre2"
        ahead = LEAD * held / setting.target
        sources = [ahead - REFERENCE_PATH + k * PERIOD for k in range(SECOND_CYCLES)]
        stop = ahead + SECOND_CYCLES * n / setting.target + 1e-9
        _, label = self._run(second, sources, snapshot_lines(state, corrected, True), corrected, stop)
        vectors = read_raw(self.bench.folder / f"{label}.raw")
        fb, clock = _edges(vectors, f"v({PFD_FB})", vdd), _edges(vectors, "v(clk0)", vdd)
        buffered = _edges(vectors, f"v({PFD_REF})", vdd)
        if fb.size < SECOND_CYCLES or buffered.size != SECOND_CYCLES:
            raise MeasureError(f"{second}: {fb.size} fb edges and {buffered.size} reference edges")
        self.delay = buffered[0] - sources[0]
        index = _snapshot_time(vectors, fb, n / setting.target, stop)
        moment = vectors["time"][index]
        before = fb[fb < moment]
        if before.size < MEASURED + 1:
            raise MeasureError(f"{second}: {before.size} fb edges before the snapshot, {MEASURED + 1} are needed")
        last = before[-1]
        measured = MEASURED * n / (last - before[-1 - MEASURED])

        # The last correction takes the core's own slope between the two held pre-runs, since
        # the model's Kvco at the target lay 30 % below it at tt at 384 MHz and left the judged
        # run 0.025 % slow. A step too small to time, or a slope far from the model's, falls back
        # to the model's.
        step = corrected - start
        slope = (measured - held) / step if abs(step) >= SLOPE_STEP else 0.0
        self.kvco = slope if SLOPE_RANGE[0] <= slope / setting.kvco <= SLOPE_RANGE[1] else setting.kvco
        self.vctrl = corrected + (setting.target - measured) / self.kvco
        self.state = snapshot(vectors, index, driven)

        # The next fb edge: the cycles left at the measured rate, then at the target.
        left = n - measured * (moment - last)
        self.next_fb = left / setting.target
        self.start_mhz = (free / 1e6, held / 1e6, measured / 1e6)
        print(f"# {self.tag}: core's slope {self.kvco / 1e6:.1f} MHz/V between the held pre-runs "
              f"({slope / 1e6:.1f} MHz/V measured over {step * 1e3:.2f} mV, model {setting.kvco / 1e6:.1f} MHz/V)",
              flush=True)

    def judged(self, name, rises, stop, saved):
        """The judged run from the last snapshot, with reference edges rises (at the PFD input)."""
        edges = [rise - self.delay for rise in rises]
        _, label = self._run(name, edges, snapshot_lines(self.state, self.vctrl, False), None, stop, saved)
        labels = [label_of(node) for node in saved]
        return measure.read_wrdata(self.bench.folder / f"{label}.txt", labels)


def label_of(node):
    return node.replace("v(xcore.xfilter.", "v(").replace("v(xcore.", "").replace("v(", "").replace("i(", "i_").rstrip(")")


STEP_SAVED = ["v(ref)", "v(fb)", f"v({PFD_REF})", f"v({PFD_FB})", "v(clk0)", "v(clk180)", "v(xcore.vctrl)", "v(xcore.xfilter.plate)", "v(xcore.pre)",
              "v(xcore.xsampler.slip_clock)", "v(xcore.bypass)", "v(slip_state)", "i(vdd)"]


def step_rises(next_fb):
    """Reference edges at the PFD: IN_LOCK in lock, then AFTER + 1 delayed by STEP. The cycles in
    lock are a whole number of reference periods for the output spectrum."""
    return [next_fb + k * PERIOD + (STEP if k >= IN_LOCK else 0.0) for k in range(IN_LOCK + AFTER + 1)]


def step_run(bench, setting):
    """Transistor run of one mode: quiet cycles, then a reference step; its record."""
    run = TransistorRun(bench, setting, f"mode{setting.mode}")
    while True:
        try:
            run.prepare()
            rises = step_rises(run.next_fb)
            table = run.judged(f"mode{setting.mode}", rises, rises[-1] + TAIL, STEP_SAVED)
            return run, table, rises
        except RungChanged:
            continue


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


def judged_edges(table, vdd, stop):
    """Reference edges with a full feedback window after them, and every fb edge."""
    ref = measure.edges(table["time"], table["ref"], vdd / 2)
    fb = measure.edges(table["time"], table["fb"], vdd / 2)
    ref = ref[ref < stop - 0.5 / F_REF]
    return ref, fb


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


def step_figures(bench, setting, table, rises):
    """Quiet, count and sign figures of one mode's transistor run, and its record after the step."""
    vdd = bench.vdd
    ref, fb = compared_edges(table, vdd)
    if ref.size != len(rises):
        raise MeasureError(f"mode {setting.mode}: {ref.size} reference edges, {len(rises)} were placed")
    errors = edge_offsets(ref, fb)
    quiet = float(np.max(np.abs(errors[IN_LOCK - QUIET:IN_LOCK])))

    # The step response is taken from the locked offset, which the model does not hold.
    offset = float(np.mean(errors[IN_LOCK - QUIET:IN_LOCK]))
    after = errors[IN_LOCK:] - offset
    counts = cycle_counts(table, vdd)
    moment = ref[IN_LOCK]
    before = float(np.interp(moment - 1e-9, table["time"], table["vctrl"]))
    later = float(np.interp(ref[IN_LOCK + 1] - 1e-9, table["time"], table["vctrl"]))
    figures = {
        "in_lock": float(np.max(np.abs(errors[:IN_LOCK]))),
        "quiet": quiet,
        "offset": offset,
        "counts": counts,
        "after": after,
        "sign_ok": correction_sign_ok(after, before, later),
        "vctrl_step": later - before,
        "vctrl": float(np.interp(moment, table["time"], table["vctrl"])),
        "plate": float(np.interp(moment, table["time"], table["plate"])),
        "lock_vctrl": time_mean(table["time"], table["vctrl"], ref[0], ref[IN_LOCK]),
        "settled": (ref[0], ref[0] + IN_LOCK * PERIOD),
        "pin_delay": pin_delay(table, vdd, ref[IN_LOCK - QUIET] - 1e-9, moment - 1e-9),
    }
    # The slip flip-flop is clocked through a kit delay gate after the prescaler output
    clock = measure.edges(table["time"], table["xsampler.slip_clock"], vdd / 2)
    bypass = np.sort(np.concatenate([measure.edges(table["time"], table["bypass"], vdd / 2, rising)
                                     for rising in (True, False)]))
    figures["setup"], figures["hold"] = slip_margin(clock[clock > ref[0]], bypass)
    state = table["slip_state"][table["time"] > ref[0]]
    figures["slip_constant"] = bool(np.all(state > vdd / 2) or np.all(state < vdd / 2))
    return figures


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


def loop_stage(bench, saved=None):
    params, settings = block_runs(bench, saved)
    bench.report("cpu_blocks_s", getattr(bench, "blocks_cpu_s", 0.0), "s, block runs")
    start = children_cpu()
    standby_figures(bench)

    # The two transistor runs and the settling run each have a worker process running one
    # ngspice at a time, so that each part's CPU time is its own.
    with ProcessPoolExecutor(3) as pool:
        jobs = {mode: pool.submit(timed, step_run, bench, settings[mode]) for mode in (1, 0)}
        settling = pool.submit(timed, settling_run, bench, settings[1])
        results = {mode: jobs[mode].result() for mode in (0, 1)}
        (lock, settled), settling_cpu = settling.result()

    # ------------------------------------------------------------------------
    # Settling run
    # ------------------------------------------------------------------------
    bench.report("lock_ps", lock, f"ps, settling run, 576 MHz, pump trim {settings[1].trim}, "
                 f"behavioural oscillator and dividers")
    bench.report("settled_us", settled * 1e6, "us to within 100 ps, settling run")
    bench.report("cpu_settling_s", settling_cpu, "s, settling run")

    # ------------------------------------------------------------------------
    # Transistor runs and the model
    # ------------------------------------------------------------------------
    worst_model, worst_spur, margins, constant = 0.0, -np.inf, [], True
    for mode in (0, 1):
        setting = settings[mode]
        (run, table, rises), cpu = results[mode]
        figures = step_figures(bench, setting, table, rises)
        source = f"transistor run mode {mode}"
        bench.report(f"mode{mode}_start_mhz", run.start_mhz[2], f"MHz, {source}, held pre-run before the "
                     f"judged run ({run.start_mhz[0]:.2f} MHz at the band curve's vctrl, "
                     f"{run.start_mhz[1]:.2f} MHz after the first correction)")
        bench.report(f"mode{mode}_in_lock_ps", figures["in_lock"] * 1e12, f"ps, {source}, worst of the {IN_LOCK} "
                     f"cycles before the step")
        bench.report(f"mode{mode}_quiet_ps", figures["quiet"] * 1e12, f"ps, {source}, worst of the last {QUIET} "
                     f"cycles before the step")
        bench.report(f"mode{mode}_pin_delay_ps", figures["pin_delay"] * 1e12, f"ps, {source}, fb pin after ref pin "
                     f"over the last {QUIET} cycles before the step")
        report_mode_rows(bench, mode, setting, figures, source)
        predicted = model_step(params, setting, figures, figures["vctrl"], figures["plate"], STEP)
        error_pct, ours, theirs, ok = compare(predicted, figures["after"], STEP)
        worst_model = max(worst_model, error_pct)
        bench.report(f"mode{mode}_model_error_pct", error_pct, f"% of the step, model against {source}, "
                     f"from its locked offset of {figures['offset'] * 1e12:.1f} ps")
        bench.report(f"mode{mode}_correction_ok", int(ok), f"{source} corrects {ours * 1e12:.1f} ps in "
                     f"{AFTER} cycles, model {theirs * 1e12:.1f} ps")
        bench.report(f"mode{mode}_cpu_s", cpu, f"s, {source} with its pre-runs")
        margins.append(min(figures["setup"], figures["hold"]))
        constant = constant and figures["slip_constant"]
        print(f"# {source}: slip setup {figures['setup'] * 1e12:.0f} ps, hold {figures['hold'] * 1e12:.0f} ps")

        # Power and the spur over the cycles in lock, a whole number of reference periods
        start, stop = figures["settled"]
        spur = measure.output_spur_dbc(table["time"], table["clk0"] - table["clk180"], F_REF, setting.n, start, stop)
        ripple = measure.spur_dbc(table["time"], table["vctrl"], F_REF, setting.kvco, start, stop)
        bench.report(f"mode{mode}_spur_dbc", spur, f"dBc, {source}, spectrum of clk0 - clk180 over the {IN_LOCK} "
                     f"cycles before the step, Hann window")
        bench.report(f"mode{mode}_spur_ripple_dbc", ripple, "dBc, the same cycles, vctrl ripple through Kvco, "
                     "a cross-check, not judged")
        worst_spur = max(worst_spur, spur)
        if mode == 1:
            power = measure.power_mw(table["time"], table["i_vdd"], bench.vdd, start, stop)

    bench.report("model_error_pct", worst_model, "%, model against transistor runs, worse mode")
    bench.report("slip_margin_ps", min(margins) * 1e12, "ps, transistor runs, worse side and mode")
    bench.report("slip_state_ok", int(constant), "transistor runs, 1 = slip_state constant in lock")
    bench.report("power_mw", power, "mW, transistor run mode 1, locked at 576 MHz, serializer loads excluded")
    bench.report("spur_dbc", worst_spur, "dBc, transistor runs, worse mode, output spectrum")
    bench.report("cpu_s", getattr(bench, "blocks_cpu_s", 0.0) + children_cpu() - start,
                 "s, whole bench, Python workers of the transistor runs included")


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
            loop_stage(bench, args.parameters)
    except (SimulationError, MeasureError, ImportError, ValueError, OSError) as error:
        sys.exit(f"loop: {error}")


if __name__ == "__main__":
    main()
