# ----------------------------------------------------------------------------
# sampler_slip.py   Slip detector timing against the bypass divider
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cqc import measure                                   # noqa: E402
from cqc.bench import Bench                               # noqa: E402
from cqc.benches import prescaler                         # noqa: E402
from cqc.run import SimulationError                       # noqa: E402

CELLS = ["cqc_bias", "cqc_d2s", "cqc_div2", "cqc_prescaler", "cqc_fbsel", "cqc_tspc", "cqc_mondiv",
         "cqc_sampler"]

INPUT_MHZ = {0: 384.0, 1: 576.0}
CAP       = 1
TAP_AMP   = 0.35
TAP_OHM   = 2e3
STOP_NS   = 200
JUDGED    = 0.5
STEADY    = 0.02
CLOCK     = "xsampler.slip_clock"
SAVED     = ["pre", "inj", "bypass", CLOCK, "xsampler.slip", "slip_state"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _source(net, level):
    return f"v{net}_source {net}_source 0 {{{level}*vdd}}\nr{net}_source {net}_source {net} 1k"


def deck(mode, code, cap, fin, samp_trim, initial=""):
    """Stage 1 and stage 3 taps of the ring, the core's feedback blocks around the prescaler, a reference."""
    levels = {"pd": 0, "inj_en": 1, "mode": mode, "fb_sel": 0, "cap0": cap & 1, "cap1": (cap >> 1) & 1}
    levels.update({f"cur{k}": (code >> k) & 1 for k in range(7)})
    levels.update({f"trim{k}": (samp_trim >> k) & 1 for k in range(3)})
    step_ps = 1e12 / fin / 50
    amplitude, ohms = TAP_AMP, TAP_OHM
    return "\n".join([
        "vdd   vdd  0 {vdd}",
        "vload load 0 {vdd}",
        *[_source(net, level) for net, level in levels.items()],
        "",
        "* ring taps: stage 3 lags stage 1 by a quarter of the VCO period",
        f"vtap1p tap1p_source 0 sin({{vdd/2}} {amplitude} {fin:.6e} 0 0 0)",
        f"vtap1n tap1n_source 0 sin({{vdd/2}} {amplitude} {fin:.6e} 0 0 180)",
        f"vtap3p tap3p_source 0 sin({{vdd/2}} {amplitude} {fin:.6e} 0 0 -90)",
        f"vtap3n tap3n_source 0 sin({{vdd/2}} {amplitude} {fin:.6e} 0 0 90)",
        *[f"rtap{tap} tap{tap}_source tap{tap} {ohms:g}" for tap in ("1p", "1n", "3p", "3n")],
        "xinj  vdd 0 pd tap1p tap1n inj  cqc_d2s",
        "xinjb vdd 0 pd tap1n tap1p injb cqc_d2s",
        "xbyp  vdd 0 pd tap3p tap3n byp  cqc_d2s",
        "",
        "* reference 48 MHz through 50 ohm and a kit buffer",
        "vref ref_source 0 pulse(0 {vdd} 3n 100p 100p 10.3167n 20.8333n)",
        "rref ref_source ref_pad 50",
        "xref ref ref_pad vdd 0 sg13g2_buf_2",
        "",
        "* the core between the taps and the sampler",
        "xbias      vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias",
        "xicp       icp  icp  load load sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "xivco      ivco ivco load load sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "xprescaler vdd 0 pd inj injb inj_en mode cap0 cap1 cur0 cur1 cur2 cur3 cur4 cur5 cur6 ipre pre cqc_prescaler",
        "xbypass    vdd 0 pd byp bypass cqc_div2",
        "xselect    vdd 0 fb_sel pre bypass divider_in monitor_in cqc_fbsel",
        "xdivider   vdd 0 pd mode divider_in fb cqc_tspc",
        "xmonitor   vdd 0 pd monitor_in mon cqc_mondiv",
        "xsampler   vdd 0 pd pre inj ref bypass trim0 trim1 trim2 early late slip_state cqc_sampler",
        "xwire_inj  inj  0 cparasitic C=8f",
        "xwire_injb injb 0 cparasitic C=5f",
        "xwire_pre  pre  0 cparasitic C=8f",
        "xwire_byp  byp  0 cparasitic C=5f",
        "",
        f".save {' '.join(f'v({net})' for net in SAVED)}",
        initial,
        "* A shunt of 1e12 ohm on every node lets the operating point converge, as in the loop bench.",
        ".options method=trap rshunt=1e12",
        f".tran {step_ps:.3g}p {STOP_NS}n",
        ".control",
        "run",
        f"wrdata slip.txt {' '.join(f'v({net})' for net in SAVED)}",
        "rusage time",
        ".endc",
    ])


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def margins(time, clock, bypass, level, start):
    """(least time from a bypass transition to a rising clock edge, least time to the next one) after start."""
    clocks = measure.edges(time, clock, level)
    clocks = clocks[clocks > start]
    transitions = np.sort(np.concatenate([measure.edges(time, bypass, level),
                                          measure.edges(time, bypass, level, rising=False)]))
    before, after = [], []
    for edge in clocks:
        last = transitions[transitions < edge]
        following = transitions[transitions > edge]
        if last.size and following.size:
            before.append(edge - last[-1])
            after.append(following[0] - edge)
    if not before:
        raise SimulationError("no clock edge between two bypass transitions")
    return min(before), min(after)


def run_point(bench, mode, code, cap, fin, samp_trim):
    tag = f"slip_m{mode}_f{fin / 1e6:.2f}"
    title = f"customquadclock slip detector, mode {mode}, {fin / 1e6:.2f} MHz"
    high, low = 0.9 * bench.vdd, 0.1 * bench.vdd
    kick = (f".ic v(xprescaler.ap)={high:.3f} v(xprescaler.an)={low:.3f} "
            f"v(xprescaler.bp)={high:.3f} v(xprescaler.bn)={low:.3f}")

    # Start ladder. Where the operating point fails, the ring is started apart as the prescaler
    # bench does. At ff_hot the trapezoidal run then still stopped on a too-small timestep at pd
    # 180 ns in, and Gear's method ran through, so it is the last step. Every failed step is
    # printed and its log kept.
    ladder = [("plain", "", "trap"), ("ring apart", kick, "trap"), ("ring apart, Gear", kick, "gear")]
    for step, (label, initial, method) in enumerate(ladder):
        text = deck(mode, code, cap, fin, samp_trim, initial).replace("slip.txt", f"{tag}.txt")
        text = text.replace("method=trap", f"method={method}")
        try:
            log = bench.simulate(title, text, tag)
            break
        except SimulationError as error:
            if step == len(ladder) - 1:
                raise
            failed = bench.folder / f"{tag}.log"
            if failed.exists():
                failed.replace(bench.folder / f"{tag}_{step}.log")
            print(f"# {tag}: {label} failed ({str(error).split(';')[0]}), next {ladder[step + 1][0]}",
                  flush=True)

    names = [net.replace(".", "_") for net in SAVED]
    table = measure.read_wrdata(bench.folder / f"{tag}.txt", names)
    level = bench.vdd / 2
    stop = STOP_NS * 1e-9
    start = stop * JUDGED
    pre = measure.edges(table["time"], table["pre"], level)
    inj = measure.edges(table["time"], table["inj"], level)
    locked, phase = judge(pre[pre > start], inj[inj > start], 1 / fin)
    if not locked:
        print(f"# prescaler output at {1e-6 / np.mean(np.diff(pre[pre > start])):.2f} MHz, not locked", flush=True)
    before, after = margins(table["time"], table[names[3]], table["bypass"], level, start)
    late = table["time"] > start
    slip_held = np.unique(table["xsampler_slip"][late] > level).size == 1
    state_held = np.unique(table["slip_state"][late] > level).size == 1
    cpu = [float(value) for value in
           re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)]
    return {"locked": locked, "phase": phase, "before": before, "after": after,
            "held": bool(slip_held and state_held), "cpu": sum(cpu)}


def judge(pre, inj, period):
    """(locked, mean delay of a prescaler edge after the inj edge before it, in s)."""
    if pre.size < 4 or inj.size < 8:
        raise SimulationError("too few edges to judge lock")
    delays = np.array([edge - inj[inj <= edge][-1] for edge in pre if np.any(inj <= edge)])
    delays = np.unwrap(delays / period * 2 * np.pi) / (2 * np.pi) * period
    exact = abs(np.mean(np.diff(pre)) / (2 * period) - 1) < 1e-3
    return bool(exact and np.ptp(delays) < STEADY * period), float(np.mean(delays) % period)


def adler_fit(detunes, phases, period):
    """Centre phase and lock half-range of phase = centre + period / (2 pi) * asin((x - x0) / half), by grid search."""
    phases = np.unwrap(np.array(phases) / period * 2 * np.pi) / (2 * np.pi) * period
    best = None
    for x0 in np.linspace(-0.2, 0.2, 401):
        for half in np.linspace(0.04, 0.4, 181):
            arg = (np.array(detunes) - x0) / half
            if np.any(abs(arg) >= 1):
                continue
            shape = period / (2 * np.pi) * np.arcsin(arg)
            centre = float(np.mean(phases - shape))
            error = float(np.sum((phases - shape - centre) ** 2))
            if best is None or error < best[0]:
                best = (error, centre, x0, half)
    if best is None:
        raise SimulationError("no Adler fit to the locked phases")
    return best[1], best[2], best[3]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def extracted_prescaler(bench, path):
    """Put the extraction's cqc_prescaler in place of the schematic, folded as the prescaler bench folds it.

    The extraction stops at the cell's pins, so the deck keeps its own estimate of the wire on pre.
    """
    if path is None:
        print("# prescaler: schematic", flush=True)
        return
    if not Path(path).is_file():
        raise SimulationError(f"{path} is missing")
    cell = prescaler._subckt(Path(path).read_text(), "cqc_prescaler")
    if not prescaler.is_extracted(cell):
        raise SimulationError(f"the cqc_prescaler of {path} holds no extracted capacitance")
    bench.netlist = prescaler.fold_parallel(
        bench.netlist.replace(prescaler._subckt(bench.netlist, "cqc_prescaler"), cell))
    bench.write()
    print(f"# prescaler: extraction of {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="slip detector timing at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--samp-trim", type=int, default=4)
    parser.add_argument("--modes", default="0,1")
    parser.add_argument("--detunes", default="-3,0,3", help="input detuning in % of each run")
    parser.add_argument("--codes", required=True,
                        help=f"locked prescaler codes as mode:code or mode:code:cap,... (cap {CAP} if left out)")
    parser.add_argument("--extracted", help="netlist holding the extracted cqc_prescaler (signoff extract)")
    args = parser.parse_args(argv)
    bench = Bench("slip", CELLS, ["--corner", args.corner, "--dir", args.dir])
    extracted_prescaler(bench, args.extracted)
    known = {}
    for item in filter(None, args.codes.split(",")):
        fields = item.split(":")
        if len(fields) not in (2, 3) or not all(field.isdigit() for field in fields):
            raise SimulationError(f"--codes item {item!r} is not mode:code or mode:code:cap")
        known[fields[0]] = (int(fields[1]), int(fields[2]) if len(fields) == 3 else CAP)
    for mode in (int(text) for text in args.modes.split(",")):
        label = int(INPUT_MHZ[mode])
        fin = INPUT_MHZ[mode] * 1e6
        if str(mode) not in known:
            raise SimulationError(f"no prescaler code given for mode {mode}")
        code, cap = known[str(mode)]
        print(f"code_{label} = {code}   $ cap code {cap}", flush=True)
        period = 1 / fin
        points = []
        detunes = [float(text) / 100 for text in args.detunes.split(",")]
        for detune in detunes:
            point = run_point(bench, mode, code, cap, fin * (1 + detune), args.samp_trim)
            points.append(point)
            print(f"# {label} MHz {100 * detune:+.0f} %: locked {point['locked']}, phase {point['phase'] * 1e12:.0f} ps, "
                  f"from last bypass transition {point['before'] * 1e12:.0f} ps, to next {point['after'] * 1e12:.0f} ps, "
                  f"held {point['held']}, cpu {point['cpu']:.0f} s", flush=True)
        centre = points[detunes.index(0.0)] if 0.0 in detunes else points[0]
        print(f"slip_{label}_before_ps = {centre['before'] * 1e12:.1f}   $ ps from the last bypass transition")
        print(f"slip_{label}_after_ps = {centre['after'] * 1e12:.1f}   $ ps to the next bypass transition")
        if len(points) < 3:
            print(f"slip_{label}_edge_before_ps = {(centre['before'] - period / 4) * 1e12:.1f}   "
                  "$ ps from the last bypass transition, this point moved by a quarter period")
            print(f"slip_{label}_edge_after_ps = {(centre['after'] - period / 4) * 1e12:.1f}   "
                  "$ ps to the next bypass transition, this point moved by a quarter period")
        elif all(point["locked"] for point in points):
            offset, x0, half = adler_fit(detunes, [point["phase"] for point in points], period)
            shift = (offset - centre["phase"] + period / 2) % period - period / 2
            print(f"slip_{label}_centre_shift_ps = {shift * 1e12:.1f}   $ ps, lock-range centre less this point "
                  f"(centre {100 * x0:+.1f} %, half range {100 * half:.1f} %)")
            print(f"slip_{label}_edge_before_ps = {(centre['before'] + shift - period / 4) * 1e12:.1f}   "
                  "$ ps from the last bypass transition at the early lock edge")
            print(f"slip_{label}_edge_after_ps = {(centre['after'] - shift - period / 4) * 1e12:.1f}   "
                  "$ ps to the next bypass transition at the late lock edge")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"sampler_slip: {error}")
