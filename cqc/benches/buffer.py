# ----------------------------------------------------------------------------
# buffer.py   Quadrature spacing and duty of the loaded clocks
# ----------------------------------------------------------------------------
import math
import re
import resource
import sys

from .. import measure
from ..bench import Bench, measures, read_table
from ..kit import pdk_root
from ..measure import PHASES, MeasureError
from ..run import SimulationError

CELLS = ["cqc_bias", "cqc_vco_vi", "cqc_vco_stage", "cqc_d2s", "cqc_div2", "cqc_lf"]

TARGET_MHZ    = {0: 384.0, 1: 576.0}
BANDS         = 16
PROBE_BANDS   = (4, 11)
SLOPE_V       = 0.10
WINDOW_V      = 0.30
PROBE_SETTLE  = 2e-9
PROBE_CYCLES  = 2
PROBE_STEPS   = 50
LOW_GUESS     = 220.0
GUESS_SHARE   = 0.9
SEARCHES      = 4

SETTLE_CYCLES = 3
CYCLES        = 20
STEPS         = 200
MARGIN        = 1.5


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


def _stdcells(netlist):
    if re.search(r"(?im)^\.subckt\s+sg13g2_inv_1\b|^\.include\s+\S*sg13g2_stdcell\.spice", netlist):
        return ""
    return f".include {pdk_root() / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}"


# Searches and measured runs share this text line for line, so that a mismatch
# sample draws the same devices in both and the tuned band and vctrl fit it.
def circuit(bench):
    """VCO, bias, filter and every load."""
    levels = {"pd": 0, **{f"band{k}": 0 for k in range(4)}}
    return "\n".join([
        _stdcells(bench.netlist),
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
        "xvco     vdd 0 pd vctrl band0 band1 band2 band3 ivco clk0 clk90 clk180 clk270 inj injb byp cqc_vco",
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
        ".option method=trap",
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

def probe(bench, points, name, guesses=None):
    """clk0 frequency in MHz at each (band, vctrl), from short runs in one deck.

    Each run is sized from a low guess of its frequency, so a slow corner still
    gives PROBE_CYCLES whole periods.
    """
    control = []
    for index, (band, vctrl) in enumerate(points):
        guess = 1e6 * (guesses[index] if guesses else LOW_GUESS * 1.05 ** band)
        step = 1 / (PROBE_STEPS * guess)
        stop = PROBE_SETTLE + (PROBE_CYCLES + MARGIN) / guess
        control += _setting(band, vctrl, bench.vdd) + [
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"meas tran first{index} when v(clk0)={bench.vdd / 2:g} rise=1 from={PROBE_SETTLE:.4g}",
            f"meas tran last{index} when v(clk0)={bench.vdd / 2:g} rise={PROBE_CYCLES + 1} from={PROBE_SETTLE:.4g}",
            f"let probe{index} = {PROBE_CYCLES}/(last{index}-first{index})/1e6",
            f"print probe{index}",
            "destroy all",
        ]
    values = measures(bench.simulate(f"customquadclock buffer {name}", _deck(bench, control), name))
    result = {}
    for index, point in enumerate(points):
        key = f"probe{index}"
        if key not in values or not values[key] > 0:
            raise SimulationError(f"{name}: no frequency for band {point[0]} at {point[1]:g} V")
        result[point] = values[key]
    return result


def tune(bench):
    """(band, vctrl) of each mode: the band nearest its target at vdd/2, then vctrl on that band's slope."""
    middle = bench.vdd / 2
    low, high = PROBE_BANDS
    ends = probe(bench, [(low, middle), (high, middle)], "probe_ends")
    ratio = (ends[(high, middle)] / ends[(low, middle)]) ** (1 / (high - low))
    if not ratio > 1:
        raise SimulationError(f"band {high} is not faster than band {low} at vdd/2")

    # first guess from a geometric band ladder
    bands = {}
    for mode, target in TARGET_MHZ.items():
        guess = low + math.log(target / ends[(low, middle)]) / math.log(ratio)
        bands[mode] = min(max(round(guess), 0), BANDS - 1)

    # slope of each guessed band, then step to a neighbour while it is nearer
    settings, seen, moves = {}, {}, {mode: 0 for mode in TARGET_MHZ}
    for search in range(SEARCHES):
        wanted = [(bands[m], middle + s) for m in TARGET_MHZ for s in (-SLOPE_V, SLOPE_V)]
        missing = sorted({p for p in wanted if p not in seen})
        if missing:
            guesses = [GUESS_SHARE * ends[(low, middle)] * ratio ** (band - low) for band, _ in missing]
            seen.update(probe(bench, missing, f"probe_slope{search}", guesses))
        moved = False
        for mode, target in TARGET_MHZ.items():
            band = bands[mode]
            below, above = seen[(band, middle - SLOPE_V)], seen[(band, middle + SLOPE_V)]
            slope = (above - below) / (2 * SLOPE_V)
            centre = (above + below) / 2
            if slope <= 0:
                raise SimulationError(f"band {band} does not rise with vctrl")
            shift = 1 if target > centre * math.sqrt(ratio) else -1 if target < centre / math.sqrt(ratio) else 0
            if shift and shift != -moves[mode] and 0 <= band + shift < BANDS and mode not in settings:
                bands[mode], moves[mode] = band + shift, shift
                moved = True
            else:
                settings[mode] = (band, middle + (target - centre) / slope)
        if not moved:
            break
    if len(settings) != len(TARGET_MHZ):
        raise SimulationError(f"band search did not settle in {SEARCHES} rounds: {bands}")

    # A target the bands cannot reach is run at the window's edge and then failed.
    unreached = []
    for mode, (band, vctrl) in settings.items():
        held = min(max(vctrl, WINDOW_V), bench.vdd - WINDOW_V)
        if held != vctrl:
            unreached.append(f"{TARGET_MHZ[mode]:g} MHz needs vctrl = {vctrl:.3f} V on band {band}, "
                             f"outside the control window")
            settings[mode] = (band, held)
    return {mode: settings[mode] for mode in TARGET_MHZ}, unreached


# ----------------------------------------------------------------------------
# Measured runs
# ----------------------------------------------------------------------------

def clocks(bench, settings):
    """The four clock waveforms of each mode, in one deck."""
    control = []
    for mode, (band, vctrl) in settings.items():
        period = 1 / (TARGET_MHZ[mode] * 1e6)
        step = period / STEPS
        stop = (SETTLE_CYCLES + CYCLES + MARGIN) * period
        control += _setting(band, vctrl, bench.vdd) + [
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"wrdata clocks_mode{mode}.txt v(clk0) v(clk90) v(clk180) v(clk270)",
            "destroy all",
        ]
    bench.simulate("customquadclock buffer clocks", _deck(bench, control), "clocks")
    return {mode: read_table(bench.folder / f"clocks_mode{mode}.txt", PHASES) for mode in settings}


def judge(table, level):
    """(MHz, worst spacing error in degrees, worst |duty - 50| in %) over the last CYCLES periods."""
    time = table["time"]
    try:
        period = measure.period(time, table["clk0"], level, CYCLES)
        start = measure.edges(time, table["clk0"], level)[-1 - CYCLES]
        trains = [measure.edges(time, table[name], level) for name in PHASES]
        trains = [train[train >= start - period / 8] for train in trains]
        spacing = measure.spacing_error_deg(trains, period)
        duty = [measure.duty(time, table[name], level, CYCLES) for name in PHASES]
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    return 1e-6 / period, spacing, max(abs(d - 50) for d in duty), duty


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    try:
        bench = Bench("buffer", CELLS, argv)
        figures(bench)
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"buffer: {error}")


def figures(bench):
    settings, unreached = tune(bench)
    tables = clocks(bench, settings)
    results = {mode: judge(tables[mode], bench.vdd / 2) for mode in settings}

    for mode, (band, vctrl) in settings.items():
        mhz, spacing, duty, duties = results[mode]
        label = round(TARGET_MHZ[mode])
        bench.report(f"f_{label}_mhz", mhz, "MHz")
        bench.report(f"phase_error_{label}_deg", spacing, "deg")
        bench.report(f"duty_error_{label}_pct", duty, "%")
        print(f"# {label} MHz: band {band}, vctrl {vctrl:.4f} V, duty "
              + " ".join(f"{name} {value:.3f}" for name, value in zip(PHASES, duties)) + " %")

    bench.report("phase_error_deg", max(r[1] for r in results.values()), "deg")
    bench.report("duty_error_pct", max(r[2] for r in results.values()), "%")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.report("cpu_s", used.ru_utime + used.ru_stime, "s")
    if unreached:
        raise SimulationError("; ".join(unreached))


if __name__ == "__main__":
    main()
