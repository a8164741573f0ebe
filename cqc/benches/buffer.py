# ----------------------------------------------------------------------------
# buffer.py   Quadrature spacing and duty of the loaded clocks
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .. import kit, measure
from ..bench import Bench, measures, read_table
from ..measure import PHASES, MeasureError
from ..run import SimulationError
from . import vco

CELLS = ["cqc_bias", "cqc_vco_vi", "cqc_vco_stage", "cqc_d2s", "cqc_div2", "cqc_lf"]

# Band search
TARGET_MHZ    = {0: 384.0, 1: 576.0}
SLOPE_V       = 0.10
KEEP_V        = 0.15
WINDOW_V      = 0.30
SEARCHES      = 4
RETUNE        = 0.005
TOLERANCE     = 0.01

# Nearest bands of the nominal models, where each corner's search starts
START_BANDS   = {"tt": (4, 11), "ss": (7, 15), "ff": (0, 8)}

# Probe runs
PROBE_SETTLE  = 3.5e-9
PROBE_SHARE   = 0.75
PROBE_STEP    = 40e-12

# Measured runs. The V-I bias settles about 4 ns after the ring's first edges, so
# the judged periods start after SETTLE in either mode. Steps of 26 ps put the
# 384 MHz spacing 0.05 degrees off at ff, and 17 ps holds it within 0.02.
SETTLE        = 4.5e-9
CYCLES        = 2
MARGIN        = 2.25
STEP          = 17e-12
REFINE        = 16

MISMATCH_LIBRARIES = ("MOSlv", "MOShv", "RES", "CAP", "HBT")


# ----------------------------------------------------------------------------
# Mismatch sample
# ----------------------------------------------------------------------------

def sample_seed(argv=None):
    """The mismatch seed of this run: SIGNOFF_SEED under signoff, --seed outside; None for nominal models."""
    parser = argparse.ArgumentParser(prog="cqc.benches.buffer")
    parser.add_argument("--seed", type=int, help="mismatch sample (1 or more); nominal models without it")
    args, _ = parser.parse_known_args(argv)
    if "SIGNOFF_DIR" in os.environ:
        if args.seed is not None:
            raise SimulationError("--seed is not taken under signoff, whose sample seed is SIGNOFF_SEED")
        text = os.environ.get("SIGNOFF_SEED", "").strip()
        if not text:
            return None
        if not text.isdigit() or int(text) < 1:
            raise SimulationError(f"SIGNOFF_SEED = {text!r} is not a seed of 1 or more")
        return int(text)
    if args.seed is not None and args.seed < 1:
        raise SimulationError(f"--seed {args.seed}: a mismatch seed is 1 or more")
    return args.seed


def mismatch_header(header, seed):
    """A kit header of kit.header's form, turned into one mismatch sample.

    The kit's _mismatch sections give every device agauss draws, which ngspice
    makes from .option seed when it expands the netlist.
    """
    lines, changed, seeded = [], 0, False
    for line in header.splitlines():
        found = re.fullmatch(r"\.lib\s+(\S+/corner(\w+)\.lib)\s+(\w+)", line.strip())
        if found and found[2] in MISMATCH_LIBRARIES:
            section = f"{found[3]}_mismatch"
            library = Path(found[1])
            if not library.is_file():
                raise SimulationError(f"{library} is missing")
            if not re.search(rf"(?im)^\.lib\s+{section}\s*$", library.read_text(errors="replace")):
                raise SimulationError(f"{library} has no section {section}")
            line = f".lib {library} {section}"
            changed += 1
        elif re.fullmatch(r"\.option\s+seed=\d+", line.strip()):
            line = f".option seed={seed}"
            seeded = True
        lines.append(line)
    if changed != len(MISMATCH_LIBRARIES) or not seeded:
        raise SimulationError(f"the header has {changed} of {len(MISMATCH_LIBRARIES)} mismatch libraries "
                              f"and {'a' if seeded else 'no'} seed option, so no sample can be drawn")
    return "\n".join(lines) + "\n"


def check_header(header, seed):
    """Refuse a header that does not draw the sample it is said to draw."""
    sections = re.findall(r"(?im)^\.lib\s+\S+\s+(\w+)\s*$", header)
    mixed = [name for name in sections if name.lower().endswith("_mismatch")]
    seeds = re.findall(r"(?im)^\.option\s+.*\bseed=(\d+)", header)
    if seed is None:
        if mixed:
            raise SimulationError(f"no seed is given, yet the header loads {', '.join(mixed)}")
        return
    if len(mixed) != len(MISMATCH_LIBRARIES):
        raise SimulationError(f"seed {seed} is given, yet the header loads {len(mixed)} mismatch sections "
                              f"of {len(MISMATCH_LIBRARIES)}")
    if seeds != [str(seed)]:
        raise SimulationError(f"the header sets seed {', '.join(seeds) or 'none'}, not {seed}")


def open_bench(argv=None):
    seed = sample_seed(argv)
    bench = Bench("buffer", CELLS, argv)
    if seed is not None and not bench.signoff:
        bench.header = mismatch_header(bench.header, seed)
        (bench.folder / "models.spice").write_text(bench.header)
    check_header(bench.header, seed)
    return bench, seed


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _control(net, level):
    """A static control input, driven through 1 kOhm like a gate output."""
    return f"v{net}_source {net}_source 0 {level:g}\nr{net}_source {net}_source {net} 1k"


def _filter_resistor(netlist):
    """w and l of the loop filter's rppd, so vctrl is held through the same resistance."""
    body = re.search(r"(?ims)^\.subckt\s+cqc_lf\b(.*?)^\.ends", netlist)
    if not body:
        raise SimulationError("cqc_lf is not in the cell netlist")
    found = re.search(r"(?im)^x\S+\s+\S+\s+\S+\s+\S+\s+rppd\s+(.*)$", body.group(1))
    if not found:
        raise SimulationError("cqc_lf holds no rppd, so the hold resistor cannot be sized")
    return found.group(1).strip()


# Probes and measured runs share this text line for line, so that a mismatch
# sample draws the same devices in both and the tuned band and vctrl fit it.
def circuit(bench):
    """VCO, bias, filter and every load."""
    levels = {"pd": 0, "settle": 0, **{f"band{k}": 0 for k in range(4)}}
    return "\n".join([
        ".include $ROOT/spice/cqc_vco.spice",
        ".include $ROOT/spice/serializer_load.spice",
        "",
        "* supplies: the IP's own and the bench's for the loads",
        "vdd      vdd      0 {vdd}",
        "vbench   bench    0 {vdd}",
        "",
        "* codes",
        *[_control(net, level) for net, level in levels.items()],
        "",
        "* control voltage: bench source behind the filter's resistance, filter on the node",
        f"vhold    hold     0 {bench.vdd / 2:g}",
        f"xhold    hold     vctrl 0 rppd {_filter_resistor(bench.netlist)}",
        "xfilter  vctrl    0 cqc_lf",
        "",
        "* bias, with the pump's and prescaler's diodes standing in for their consumers",
        "xbias    vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias",
        "xicp     icp  icp  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "xipre    ipre ipre vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "",
        "* oscillator",
        "xvco     vdd 0 pd settle vctrl band0 band1 band2 band3 ivco clk0 clk90 clk180 clk270 inj injb byp cqc_vco",
        "",
        "* serializer inputs",
        "xload0   clk0   bench 0 cqc_serializer_load",
        "xload90  clk90  bench 0 cqc_serializer_load",
        "xload180 clk180 bench 0 cqc_serializer_load",
        "xload270 clk270 bench 0 cqc_serializer_load",
        "",
        "* The injecting taps see kit inverters of about the gate width they drive in the",
        "* loop (prescaler and sampler on inj, prescaler alone on injb), plus the core's wires.",
        "xinj     inj_out  inj  bench 0 sg13g2_inv_2",
        "xinjb    injb_out injb bench 0 sg13g2_inv_1",
        "xinjwire  inj  0 cparasitic C=8f",
        "xinjbwire injb 0 cparasitic C=5f",
        "",
        "* bypass divider",
        "xbypass  vdd 0 pd byp bypass cqc_div2",
        "xbypwire byp    0 cparasitic C=5f",
        "xdivwire bypass 0 cparasitic C=5f",
        "",
        "* ring started differentially",
        ".ic v(xvco.outp0)={vdd} v(xvco.outn0)=0",
        "",
        "* The 10 GOhm shunt on every node lets the cold operating point converge. Without it",
        "* the ff mismatch samples fell back to a transient operating point of 48 s a mode.",
        ".option method=trap rshunt=1e10",
    ])


def _setting(band, vctrl, vdd):
    lines = [f"alter vband{k}_source dc={vdd if (band >> k) & 1 else 0:g}" for k in range(4)]
    return lines + [f"alter vhold dc={vctrl:.6g}"]


def _deck(bench, control):
    return "\n".join([circuit(bench), ".control", "save v(clk0) v(clk90) v(clk180) v(clk270)",
                      *control, ".endc"])


# ----------------------------------------------------------------------------
# Band and control voltage
# ----------------------------------------------------------------------------

def probe(bench, points, name):
    """clk0 frequency in MHz at each (band, vctrl, target MHz), from short runs in one deck.

    Each run lasts two periods at PROBE_SHARE of its target after PROBE_SETTLE,
    so a band that falls short of its target still shows one whole period.
    """
    control = []
    for index, (band, vctrl, target) in enumerate(points):
        stop = PROBE_SETTLE + 2 / (PROBE_SHARE * target * 1e6)
        control += _setting(band, vctrl, bench.vdd) + [
            f"tran {PROBE_STEP:.4g} {stop:.4g} 0 {PROBE_STEP:.4g}",
            f"meas tran first{index} when v(clk0)={bench.vdd / 2:g} rise=1 from={PROBE_SETTLE:.4g}",
            f"meas tran last{index} when v(clk0)={bench.vdd / 2:g} rise=2 from={PROBE_SETTLE:.4g}",
            f"let probe{index} = 1/(last{index}-first{index})/1e6",
            f"print probe{index}",
            "destroy all",
        ]
    log = bench.simulate(f"customquadclock buffer {name}", _deck(bench, control), name)
    values = measures(log)
    result = {}
    for index, (band, vctrl, _) in enumerate(points):
        key = f"probe{index}"
        if key not in values or not values[key] > 0:
            raise SimulationError(f"{name}: no frequency for band {band} at {vctrl:g} V")
        result[(band, vctrl)] = values[key]
    return result


def tune(bench, probe=probe):
    """(band, vctrl) of each mode, the targets that the window cannot reach, and Kvco in MHz/V.

    Two points at vdd/2 +- SLOPE_V on each mode's start band give its Kvco and its
    frequency at vdd/2. A mode keeps its start band while vctrl stays within KEEP_V
    of vdd/2, which covers what mismatch moves, and otherwise moves to the band
    nearest its target at vdd/2, as the band search picks it, with one more point.
    """
    middle = bench.vdd / 2
    starts = dict(zip(TARGET_MHZ, START_BANDS.get(bench.corner, START_BANDS["tt"])))

    # Kvco and the band ladder
    found = probe(bench, [(starts[mode], middle + side, target) for mode, target in TARGET_MHZ.items()
                          for side in (-SLOPE_V, SLOPE_V)], "probe0")
    kvco, visited = {}, {}
    for mode, band in starts.items():
        low, high = found[(band, middle - SLOPE_V)], found[(band, middle + SLOPE_V)]
        kvco[mode] = (high - low) / (2 * SLOPE_V)
        if not kvco[mode] > 0:
            raise SimulationError(f"band {band} does not rise with vctrl ({kvco[mode]:.4g} MHz/V)")
        visited[mode] = {band: (middle, (low + high) / 2)}
    current = dict(starts)

    def centre(mode, band):
        vctrl, mhz = visited[mode][band]
        return mhz - kvco[mode] * (vctrl - middle)

    ratio = (centre(1, starts[1]) / centre(0, starts[0])) ** (1 / (starts[1] - starts[0])) \
        if starts[1] > starts[0] else 0
    if not ratio > 1:
        raise SimulationError(f"bands {starts[0]} and {starts[1]} give {centre(0, starts[0]):.1f} and "
                              f"{centre(1, starts[1]):.1f} MHz at vdd/2, so the ladder does not rise")

    # keep the start band, or move to the nearest by the ladder with one point on each new band
    settings = {}
    for search in range(1, SEARCHES + 1):
        points = {}
        for mode, target in TARGET_MHZ.items():
            if mode in settings:
                continue
            band = current[mode]
            vctrl, mhz = visited[mode][band]
            if search == 1 and abs(vctrl + (target - mhz) / kvco[mode] - middle) <= KEEP_V:
                settings[mode] = (band, vctrl + (target - mhz) / kvco[mode])
                continue
            step = round(math.log(target / centre(mode, band)) / math.log(ratio))
            nearest = min(max(band + step, 0), vco.BANDS - 1)
            if nearest not in visited[mode]:
                guess = centre(mode, band) * ratio ** (nearest - band)
                points[mode] = (nearest, middle + (target - guess) / kvco[mode], target)
                continue
            band = min(visited[mode], key=lambda seen: abs(math.log(target / centre(mode, seen))))
            vctrl, mhz = visited[mode][band]
            settings[mode] = (band, vctrl + (target - mhz) / kvco[mode])
        if not points:
            break
        if search == SEARCHES:
            raise SimulationError(f"band search did not settle in {SEARCHES} runs: bands {current}")
        found = probe(bench, list(points.values()), f"probe{search}")
        for mode, (band, vctrl, _) in points.items():
            current[mode] = band
            visited[mode][band] = (vctrl, found[(band, vctrl)])

    # A target the bands cannot reach is run at the window's edge and then failed.
    unreached = []
    for mode, (band, vctrl) in settings.items():
        held = min(max(vctrl, WINDOW_V), bench.vdd - WINDOW_V)
        if held != vctrl:
            unreached.append(f"{TARGET_MHZ[mode]:g} MHz needs vctrl = {vctrl:.3f} V on band {band}, "
                             f"outside the control window")
            settings[mode] = (band, held)
    return {mode: settings[mode] for mode in TARGET_MHZ}, unreached, kvco


# ----------------------------------------------------------------------------
# Measured runs
# ----------------------------------------------------------------------------

def clocks(bench, settings, name="clocks"):
    """The four clock waveforms of each mode, in one deck."""
    control = []
    for mode, (band, vctrl) in settings.items():
        stop = SETTLE + (CYCLES + MARGIN) / (TARGET_MHZ[mode] * 1e6)
        control += _setting(band, vctrl, bench.vdd) + [
            f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}",
            f"wrdata clocks_mode{mode}.txt v(clk0) v(clk90) v(clk180) v(clk270)",
            "destroy all",
        ]
    bench.simulate(f"customquadclock buffer {name}", _deck(bench, control), name)
    return {mode: read_table(bench.folder / f"clocks_mode{mode}.txt", PHASES) for mode in settings}


def refine(table):
    """The clocks on a grid REFINE times finer, through a cubic spline of each.

    Linear crossings between 17 ps samples put the spacing up to 0.1 degrees off,
    because the serializer's inputs switch in 30 to 50 ps; the spline brings that
    within 0.03 degrees of a run at a quarter of the step.
    """
    time = np.asarray(table["time"], dtype=float)
    if time.ndim != 1 or time.size < 4 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must hold at least 4 finite, strictly increasing samples")
    grid = np.linspace(time[0], time[-1], REFINE * (time.size - 1) + 1)
    fine = {"time": grid}
    for name in PHASES:
        values = np.asarray(table[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} must hold one finite sample for each time point")
        fine[name] = CubicSpline(time, values)(grid)
    return fine


def judge(table, level):
    """(MHz, worst spacing error in degrees, worst |duty - 50| in %, duties) over CYCLES periods.

    The judged periods end one period before the last clk0 edge, so that every
    phase has edges on both sides of each place where it is expected.
    """
    try:
        fine = refine(table)
        time = fine["time"]
        ends = measure.edges(time, fine["clk0"], level)
        if ends.size < CYCLES + 3:
            raise MeasureError(f"{ends.size} clk0 rising edges, {CYCLES + 3} are needed")
        start = ends[-2 - CYCLES]
        if start < SETTLE:
            raise MeasureError(f"the judged periods start at {start:.4g} s, before the ring has "
                               f"settled at {SETTLE:.4g} s, so the run is too short")

        # window of the judged periods
        inside = time <= ends[-2] + (ends[-1] - ends[-2]) / 2
        window = {name: values[inside] for name, values in fine.items()}
        period = measure.period(window["time"], window["clk0"], level, CYCLES)
        duty = [measure.duty(window["time"], window[name], level, CYCLES) for name in PHASES]

        # spacing from each judged clk0 edge
        trains = [ends[-2 - CYCLES:-1]] + [measure.edges(time, fine[name], level) for name in PHASES[1:]]
        spacing = measure.spacing_error_deg(trains, period)
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    return 1e-6 / period, spacing, max(abs(d - 50) for d in duty), duty


def worst(results):
    """(worst spacing error, worst duty error) over the modes' results."""
    if not results:
        raise SimulationError("no mode was judged")
    return max(result[1] for result in results.values()), max(result[2] for result in results.values())


def off_target(results):
    """Modes whose measured frequency is more than TOLERANCE from the target."""
    return [f"{TARGET_MHZ[mode]:g} MHz mode runs at {result[0]:.2f} MHz"
            for mode, result in results.items() if abs(result[0] / TARGET_MHZ[mode] - 1) > TOLERANCE]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    try:
        bench, seed = open_bench(argv)
        figures(bench, seed)
    except (SimulationError, kit.KitError, ValueError, OSError) as error:
        sys.exit(f"buffer: {error}")


def figures(bench, seed):
    print(f"# {bench.corner}, " + (f"mismatch sample of seed {seed}" if seed else "nominal models, no mismatch"))
    settings, unreached, kvco = tune(bench)
    tables = clocks(bench, settings)
    results = {mode: judge(tables[mode], bench.vdd / 2) for mode in settings}

    # A mode more than RETUNE off its target is moved along its Kvco and run again. The line
    # through the probes put the ff sample of seed 10 1.2 % off, past the tolerance.
    again = {}
    for mode, (band, vctrl) in settings.items():
        moved = vctrl + (TARGET_MHZ[mode] - results[mode][0]) / kvco[mode]
        moved = min(max(moved, WINDOW_V), bench.vdd - WINDOW_V)
        if abs(results[mode][0] / TARGET_MHZ[mode] - 1) > RETUNE and moved != vctrl:
            again[mode] = (band, moved)
    if again:
        tables = clocks(bench, again, "clocks_again")
        results.update({mode: judge(tables[mode], bench.vdd / 2) for mode in again})
        settings.update(again)

    for mode, (band, vctrl) in settings.items():
        mhz, spacing, duty, duties = results[mode]
        label = round(TARGET_MHZ[mode])
        bench.report(f"f_{label}_mhz", mhz, "MHz")
        bench.report(f"phase_error_{label}_deg", spacing, "deg")
        bench.report(f"duty_error_{label}_pct", duty, "%")
        print(f"# {label} MHz: band {band}, vctrl {vctrl:.4f} V, duty "
              + " ".join(f"{name} {value:.3f}" for name, value in zip(PHASES, duties)) + " %")

    spacing, duty = worst(results)
    bench.report("phase_error_deg", spacing, "deg")
    bench.report("duty_error_pct", duty, "%")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.report("cpu_s", used.ru_utime + used.ru_stime, "s")
    problems = unreached + off_target(results)
    if problems:
        raise SimulationError("; ".join(problems))


if __name__ == "__main__":
    main()
