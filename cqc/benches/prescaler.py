# ----------------------------------------------------------------------------
# prescaler.py   Centring, lock range and start of the prescaler
# ----------------------------------------------------------------------------
import argparse
import re
import resource
import sys

import numpy as np

from .. import kit
from ..bench import Bench, read_table
from ..kit import ROOT
from ..run import SimulationError

CELLS = ["cqc_prescaler", "cqc_d2s", "cqc_bias", "cqc_sampler"]

INPUT_MHZ  = {0: 384.0, 1: 576.0}
CODES      = 128
CAP_CODES  = 4
CAP_START  = 1
MIDDLE     = (32, 96)
CODE_STEP  = 2
FAR_CODES  = (0, 127)

# Lock runs are judged over their second half. At 120 ns the locked phase at ss still crept by
# about 10 ps over that half, enough to fail the frequency check well inside the lock range.
LOCK_NS    = 200
GUIDE_NS   = 60
GUIDE_FROM = 15e-9
JUDGE_FROM = 0.5
EXACT      = 1.5e-4
STEADY     = 0.02
NEAR       = 0.03
TAP_AMP    = 0.35
TAP_OHM    = 2e3
FAR_PCT    = 25
PCT_STEP   = 1
PROBES     = 8
WINDOW_PS  = 120
FREE_NS    = 60
SWEEP      = (0, 32, 64, 96, 127)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _control(net, level):
    """A static control input, driven through 1 kOhm like a gate output."""
    return f"v{net}_source {net}_source 0 {{{level}*vdd}}\nr{net}_source {net}_source {net} 1k"


def _controls(mode, code, cap, inj_en, pd):
    levels = {"pd": pd, "inj_en": inj_en, "mode": mode, "cap0": cap & 1, "cap1": (cap >> 1) & 1}
    levels.update({f"cur{k}": (code >> k) & 1 for k in range(7)})
    return "\n".join(_control(net, level) for net, level in levels.items())


def _tap(fin):
    """Stage-1-like differential sine of the VCO behind a source resistance."""
    return "\n".join([
        f"vtap_p tap_p_source 0 sin({{vdd/2}} {TAP_AMP} {fin:.6e} 0 0 0)",
        f"vtap_n tap_n_source 0 sin({{vdd/2}} {TAP_AMP} {fin:.6e} 0 0 180)",
        f"rtap_p tap_p_source tap_p {TAP_OHM:g}",
        f"rtap_n tap_n_source tap_n {TAP_OHM:g}",
    ])


# The prescaler has its own supply so that power counts the prescaler alone. The bias outputs that
# feed other blocks sink from stand-in diodes on a third supply. Left open, icp has only a drain on it
# and the bias's replica loop rails, so every output of the bias is loaded as in the core.
FIXED = """
vdd       vdd  0 {vdd}
vpre      vpre 0 {vdd}
vload     load 0 {vdd}
xbias     vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xicp      icp  icp  load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xivco     ivco ivco load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xinj      vdd 0 tap_p tap_n inj  cqc_d2s
xinjb     vdd 0 tap_n tap_p injb cqc_d2s
xpre      vpre 0 pd inj injb inj_en mode cap0 cap1 cur0 cur1 cur2 cur3 cur4 cur5 cur6 ipre out cqc_prescaler
xmux0     mux0_out out 0 0 vdd 0 sg13g2_mux2_1
xmux1     mux1_out 0 out 0 vdd 0 sg13g2_mux2_1
xsampler  vdd 0 0 out inj 0 0 0 0 0 early late slip_state cqc_sampler $ bypass held low, its D pin loads the bypass net in the core, not out
"""

# Search runs load out with a copy of the sampler's clock input stage instead of the whole sampler,
# whose latches cost four times the prescaler's own run time and add nothing seen from out.
SAMPLER_INPUT = """
xclock_p  clock_in out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xclock_n  clock_in out 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclock_wire clock_in 0 cparasitic C=2f
"""


def _body(mode, code, cap, fin, stop_ns, inj_en=1, initial="", sampler=False):
    fixed = FIXED if sampler else "\n".join(line for line in FIXED.splitlines() if not line.startswith("xsampler")) + SAMPLER_INPUT
    controls = _controls(mode, code, cap, inj_en, 0)
    # Keep 50 steps per input cycle. At 25 a point locked at 361 MHz read as free.
    step_ps = 1e12 / fin / 50
    return "\n".join([
        fixed, controls, _tap(fin), initial,
        ".save v(out) v(inj) i(vpre)",
        ".options method=trap",
        f".tran {step_ps:.3g}p {stop_ns}n",
        ".control",
        "run",
        "wrdata edges.txt v(out) v(inj)",
        f"meas tran prescaler_current avg i(vpre) from={stop_ns * 0.6:.4g}n to={stop_ns}n",
        ".endc",
    ])


# ----------------------------------------------------------------------------
# Waveform judgement
# ----------------------------------------------------------------------------

def rising_edges(time, value, threshold):
    """Times where value rises through threshold, interpolated."""
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) == 0:
        return np.array([])
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def judge(out_edges, inj_edges, stop, judge_from=JUDGE_FROM):
    """(locked, output frequency in Hz, mean phase of out after an inj edge in s) over the late part of a run."""
    start = stop * judge_from
    late = out_edges[out_edges > start]
    inputs = inj_edges[inj_edges > start]
    fout = 1.0 / np.diff(late).mean() if len(late) > 2 else 0.0
    if len(late) < 6 or len(inputs) < 6:
        return False, fout, float("nan")
    period_in = np.diff(inputs).mean()
    offsets = np.array([edge - inj_edges[inj_edges <= edge][-1] for edge in late])
    # Unwrap against the input period, so a steady phase near the wrap point is not read as a slip.
    phases = np.unwrap(offsets / period_in * 2 * np.pi) / (2 * np.pi) * period_in
    # The injecting buffers' own bias still settles late in a run, so the output is held against the
    # measured input period rather than the source's.
    exact = abs(2 * period_in * fout - 1) < EXACT
    steady = np.ptp(phases) < STEADY * period_in
    return bool(exact and steady), fout, float(np.mean(phases) % period_in)


class Point:
    """One transient of the prescaler with its injecting buffers and loads."""

    def __init__(self, bench, mode, code, cap, fin, stop_ns=LOCK_NS, inj_en=1, **options):
        self.bench, self.mode, self.code, self.cap, self.fin = bench, mode, code, cap, fin
        self.stop = stop_ns * 1e-9
        tag = f"m{mode}_c{code}_k{cap}_f{fin / 1e6:.2f}_e{inj_en}" + "".join(f"_{key}" for key in sorted(options) if options[key])
        title = f"customquadclock prescaler mode {mode} code {code} cap {cap} input {fin / 1e6:.2f} MHz"
        options.setdefault("sampler", False)
        options["sampler"] = options["sampler"] and bench.has_sampler
        body = _body(mode, code, cap, fin, stop_ns, inj_en=inj_en, **options)
        body = bench.stdcells + "\n" + body
        log = bench.simulate(title, body.replace("edges.txt", f"{tag}.txt"), tag)
        self.current = _measure(log, "prescaler_current")
        table = read_table(bench.folder / f"{tag}.txt", ["out", "inj"])
        threshold = bench.vdd / 2
        self.out_edges = rising_edges(table["time"], table["out"], threshold)
        self.inj_edges = rising_edges(table["time"], table["inj"], threshold)
        if table["time"][-1] < self.stop * 0.999:
            raise SimulationError(f"{tag}: run ended at {table['time'][-1]:.3g} s")
        self.locked, self.fout, self.phase = judge(self.out_edges, self.inj_edges, self.stop)
        settled = self.out_edges[self.out_edges > GUIDE_FROM]
        self.mean_fout = 1.0 / np.diff(settled).mean() if len(settled) > 2 else 0.0
        bench.runs += 1
        print(f"# {tag}: {'locked' if self.locked else 'free'} at {self.fout / 1e6:.3f} MHz", file=sys.stderr, flush=True)

    def side(self):
        """0 when locked, -1 when the output runs slow of fin/2, +1 when fast."""
        if self.locked:
            return 0
        return -1 if self.fout < self.fin / 2 else 1


def _measure(log, name):
    if re.search(rf"(?im)^\s*error.*{name}|{name}.*failed", log):
        raise SimulationError(f"measure {name} failed")
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise SimulationError(f"measure {name} missing")
    return float(found[-1])


def make_bench(argv=None):
    # The sampler's clock input loads out once its schematic exists.
    sampler = (ROOT / "xschem" / "cqc_sampler.sch").exists()
    cells = CELLS if sampler else [cell for cell in CELLS if cell != "cqc_sampler"]
    bench = Bench("prescaler", cells, argv)
    bench.has_sampler = sampler
    bench.runs = 0
    bench.code_edges = {}
    bench.stdcells = ""
    if ".subckt sg13g2_mux2_1" not in bench.netlist.lower() and "sg13g2_stdcell.spice" not in bench.netlist:
        bench.stdcells = f".include {kit.pdk_root() / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}"
    return bench


# ----------------------------------------------------------------------------
# Search guides
# ----------------------------------------------------------------------------

def adler(span, beat_low, beat_high):
    """(distance of the low point from the natural frequency, lock half-range) from two unlocked points.

    span is the detuning between the two points and each beat is the distance of the mean output from
    half the input. With beat**2 = detuning**2 - half_range**2 on both sides, both unknowns follow.
    """
    low = (span + (beat_low ** 2 - beat_high ** 2) / span) / 2
    half_range = np.sqrt(max(low ** 2 - beat_low ** 2, 0.0))
    return low, half_range


def _guide(bench, mode, code, cap, fin):
    """Short unjudged run whose mean output frequency steers the search; None when it may be locked."""
    point = Point(bench, mode, code, cap, fin, stop_ns=GUIDE_NS)
    if point.mean_fout <= 0 or abs(2 * point.mean_fout / fin - 1) < NEAR:
        return None
    return point


def _code_of(frequencies, frequency):
    return float(np.interp(frequency, frequencies, SWEEP))


def edge_search(locked_at, inside, outside, guess, resolution, refine=None):
    """Bounded search for the lock edge between a locked and an unlocked position.

    The first probe goes to the guess, then probes walk towards the edge in doubling steps until the
    verdict changes, and bisect from there. An unlocked probe can give refine a better guess instead.
    Returns (inside, outside, last locked result), where inside is the last position measured locked.
    """
    direction = 1 if outside > inside else -1
    best, last, step = None, None, resolution
    probe = guess
    for _ in range(PROBES):
        if abs(outside - inside) <= resolution:
            break
        if probe is None or not min(inside, outside) < probe < max(inside, outside):
            probe = (inside + outside) / 2
        if resolution >= 1:
            probe = int(round(probe))
            if probe in (inside, outside):
                probe = inside + direction * resolution
        locked, result = locked_at(probe)
        if locked:
            inside, best = probe, result
        else:
            outside = probe
        better = None if locked or refine is None else refine(result)
        if better is not None and min(inside, outside) < better < max(inside, outside):
            probe, step, locked = better - direction * resolution / 2, resolution, None
        elif step and last in (None, locked):
            probe = probe + (direction if locked else -direction) * step
            step *= 2
        else:
            step, probe = 0, None
        last = locked
    if abs(outside - inside) > resolution:
        print(f"# edge left between {inside} and {outside} after {PROBES} probes", file=sys.stderr)
    return inside, outside, best


# ----------------------------------------------------------------------------
# Centring and lock range
# ----------------------------------------------------------------------------

def free_running(bench, mode, cap):
    """Output frequency in Hz at each SWEEP code with both injectors held on (inj_en low)."""
    frequencies = []
    for code in SWEEP:
        point = Point(bench, mode, code, cap, INPUT_MHZ[mode] * 1e6, stop_ns=FREE_NS, inj_en=0)
        if point.fout <= 0:
            raise SimulationError(f"mode {mode} code {code}: no oscillation with injection held")
        frequencies.append(point.fout)
    frequencies = np.array(frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"mode {mode} cap {cap}: free-running frequency not rising with code")
    return frequencies


def predicted_codes(bench, mode, cap, frequencies):
    """(lower edge, upper edge, offset in Hz) guessed from the end codes, or None when one may lock.

    Injection shifts the natural frequency from the free-running curve by a constant offset, which the
    two end points give along with the lock range.
    """
    fin = INPUT_MHZ[mode] * 1e6
    low, high = (_guide(bench, mode, code, cap, fin) for code in FAR_CODES)
    if low is None or high is None or low.mean_fout > fin / 2 or high.mean_fout < fin / 2:
        return None
    span = frequencies[-1] - frequencies[0]
    distance, half_range = adler(span, fin / 2 - low.mean_fout, high.mean_fout - fin / 2)
    offset = fin / 2 - distance - frequencies[0]
    return (_code_of(frequencies, fin / 2 - half_range - offset),
            _code_of(frequencies, fin / 2 + half_range - offset), offset)


def _locked_code(bench, mode, cap, fin, start=64):
    """Any locked code, by bisection on the side the output runs; (code, low bound, high bound)."""
    low, high = 0, CODES - 1
    code = start
    while low <= high:
        side = Point(bench, mode, code, cap, fin).side()
        if side == 0:
            return code, low, high
        if side < 0:
            low = code + 1
        else:
            high = code - 1
        code = (low + high) // 2
    return None, low, high


def code_edges(bench, mode, cap, frequencies):
    """(lowest, highest) locked code at the mode's input, or None when no code locks."""
    fin = INPUT_MHZ[mode] * 1e6
    guess = predicted_codes(bench, mode, cap, frequencies)
    start = int(round((guess[0] + guess[1]) / 2)) if guess else 64
    start = min(max(start, 0), CODES - 1)
    code, low, high = _locked_code(bench, mode, cap, fin, start)
    if code is None:
        return None

    def locked_at(probe):
        point = Point(bench, mode, probe, cap, fin)
        return point.locked, point

    def refine(point):
        # A probe near the edge holds the lock range far better than the end codes do.
        if guess is None or point.mean_fout <= 0:
            return None
        natural = float(np.interp(point.code, SWEEP, frequencies)) + guess[2]
        beat = abs(point.mean_fout - fin / 2)
        if beat >= abs(natural - fin / 2):
            return None
        half_range = np.sqrt((natural - fin / 2) ** 2 - beat ** 2)
        target = fin / 2 - half_range if point.mean_fout < fin / 2 else fin / 2 + half_range
        return _code_of(frequencies, target - guess[2])

    edges = []
    for direction, bound, predicted in ((-1, max(low - 1, -1), guess and guess[0]),
                                        (1, min(high + 1, CODES), guess and guess[1])):
        inside, _, _ = edge_search(locked_at, code, bound, predicted, CODE_STEP, refine)
        # An edge that reaches the end of the code range is checked at the end code itself.
        if abs(inside - bound) <= CODE_STEP and not 0 <= bound < CODES:
            end = bound - direction
            if end != inside and Point(bench, mode, end, cap, fin).locked:
                inside = end
        edges.append(inside)
    return tuple(edges)


def centre_code(bench, mode):
    """(current code, cap code, free-running curve) whose code lock range is centred on the input."""
    cap = CAP_START
    tried = set()
    while True:
        tried.add(cap)
        frequencies = free_running(bench, mode, cap)
        edges = code_edges(bench, mode, cap, frequencies)
        if edges is None:
            # Slow everywhere wants less capacitance, fast everywhere more.
            step = -1 if frequencies[-1] < INPUT_MHZ[mode] * 1e6 / 2 else 1
        else:
            centre = (edges[0] + edges[1] + 1) // 2
            bench.code_edges[mode] = edges
            if MIDDLE[0] <= centre <= MIDDLE[1]:
                return centre, cap, frequencies
            step = -1 if centre > MIDDLE[1] else 1
        if not 0 <= cap + step < CAP_CODES or cap + step in tried:
            if edges is None:
                raise SimulationError(f"mode {mode}: no locked code at any cap code")
            return centre, cap, frequencies
        cap += step


def frequency_edges(bench, mode, code, cap):
    """((low %, last locked point), (high %, last locked point)) about the mode's input."""
    fin = INPUT_MHZ[mode] * 1e6

    def input_at(percent, direction):
        return fin * (1 + direction * percent / 100)

    far = {direction: _guide(bench, mode, code, cap, input_at(FAR_PCT, direction)) for direction in (-1, 1)}
    guess = {-1: None, 1: None}
    natural = None
    if far[-1] is not None and far[1] is not None:
        low_in, high_in = input_at(FAR_PCT, -1), input_at(FAR_PCT, 1)
        distance, half_range = adler((high_in - low_in) / 2, far[-1].mean_fout - low_in / 2,
                                     high_in / 2 - far[1].mean_fout)
        natural = low_in / 2 + distance
        guess = {-1: 100 * (1 - 2 * (natural - half_range) / fin), 1: 100 * (2 * (natural + half_range) / fin - 1)}

    results = []
    for direction in (-1, 1):
        def locked_at(percent, direction=direction):
            point = Point(bench, mode, code, cap, input_at(percent, direction))
            return point.locked, point

        def refine(point, direction=direction):
            if natural is None or point.mean_fout <= 0:
                return None
            beat = abs(point.mean_fout - point.fin / 2)
            if beat >= abs(natural - point.fin / 2):
                return None
            half_range = np.sqrt((natural - point.fin / 2) ** 2 - beat ** 2)
            return direction * 100 * (2 * (natural + direction * half_range) / fin - 1)
        outside = FAR_PCT
        if far[direction] is None:
            point = Point(bench, mode, code, cap, input_at(FAR_PCT, direction))
            if point.locked:
                results.append((FAR_PCT, point))
                continue
        inside, _, best = edge_search(locked_at, 0, outside, guess[direction], PCT_STEP, refine)
        results.append((inside, best))
    return results


# ----------------------------------------------------------------------------
# Free-running frequency, phase and start
# ----------------------------------------------------------------------------

def _relative(phase, reference, period):
    return (phase - reference + period / 2) % period - period / 2


def common_mode_state(bench):
    """Stage A high on both sides and stage B low, the latch state of an even ring."""
    high = 0.8 * bench.vdd
    return f".ic v(xpre.ap)={high:.3f} v(xpre.an)={high:.3f} v(xpre.bp)=0 v(xpre.bn)=0"


def _plot(path, sweeps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for mode, (cap, frequencies) in sweeps.items():
        axis.plot(SWEEP, frequencies / 1e6, "o-", label=f"mode {mode}, cap {cap}")
    axis.set_xlabel("current code")
    axis.set_ylabel("free-running output (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="cqc.benches.prescaler")
    parser.add_argument("--plot", help="PNG of free-running frequency against code")
    args, _ = parser.parse_known_args(argv)
    bench = make_bench(argv)
    sweeps = {}
    lsb = []
    start = False

    for mode in (0, 1):
        mhz = int(INPUT_MHZ[mode])
        fin = INPUT_MHZ[mode] * 1e6
        period = 1 / fin
        code, cap, frequencies = centre_code(bench, mode)
        sweeps[mode] = (cap, frequencies)

        # The 576 MHz centre run starts from the common-mode latch state, so it also gives the start
        # figure. When it does not lock from there, the centre is run again from the operating point.
        initial = common_mode_state(bench) if mode == 1 else ""
        centre = Point(bench, mode, code, cap, fin, sampler=True, initial=initial)
        if mode == 1:
            start = centre.locked
            if not start:
                centre = Point(bench, mode, code, cap, fin, sampler=True)
        if not centre.locked:
            raise SimulationError(f"mode {mode}: not locked at the centred code {code}")
        (low, low_point), (high, high_point) = frequency_edges(bench, mode, code, cap)
        if low_point is None or high_point is None:
            raise SimulationError(f"mode {mode}: no locked point between the centre and an edge")

        # Phases relative to the centre, so none wraps around the input period
        edge_phases = [_relative(point.phase, centre.phase, period) for point in (low_point, high_point)]
        span = max(edge_phases + [0.0]) - min(edge_phases + [0.0])
        middle = (centre.phase + sum(edge_phases) / 2) % period

        bench.report(f"code_{mhz}", code)
        bench.report(f"cap_{mhz}", cap)
        bench.report(f"lock_{mhz}_low_pct", low, "%")
        bench.report(f"lock_{mhz}_high_pct", high, "%")
        bench.report(f"lock_{mhz}_pct", min(low, high), "%")
        bench.report(f"phase_centre_{mhz}_ps", centre.phase * 1e12, "ps after the inj rising edge")
        bench.report(f"phase_span_{mhz}_ps", span * 1e12, "ps")
        bench.report(f"window_{mhz}_low_ps", (middle - WINDOW_PS * 1e-12 / 2) * 1e12, "ps")
        bench.report(f"window_{mhz}_high_ps", (middle + WINDOW_PS * 1e-12 / 2) * 1e12, "ps")
        if mode == 1:
            bench.report("power_uw", abs(centre.current) * bench.vdd * 1e6, "uW")

        segment = min(max(int(np.searchsorted(SWEEP, code, side="right")) - 1, 0), len(SWEEP) - 2)
        slope = (frequencies[segment + 1] - frequencies[segment]) / (SWEEP[segment + 1] - SWEEP[segment])
        lsb.append(100 * slope / np.interp(code, SWEEP, frequencies))

    bench.report("lsb_pct", max(lsb), "%")
    bench.report("start_cm_ok", 1 if start else 0)

    if args.plot:
        _plot(args.plot, sweeps)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# {bench.runs} runs, {cpu:.0f} s CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        sys.exit(f"prescaler: {error}")
