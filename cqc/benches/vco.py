# ----------------------------------------------------------------------------
# vco.py   Band curves, gain, drift and start-up of the VCO
# ----------------------------------------------------------------------------
import argparse
import re
import resource
import sys

from ..bench import Bench, measures
from ..kit import ROOT
from ..run import SimulationError

CELLS = ["cqc_bias", "cqc_vco_vi", "cqc_vco_stage", "cqc_d2s"]

BANDS        = 16
WINDOW_V     = 0.30
SETTLE       = 3e-9
CYCLES       = 1
STEPS        = 50
EDGE_STEP    = 40e-12
GUESS        = 0.85
DRIFT_BAND   = 8
COLD, HOT    = -40, 125
POWER_MHZ    = 576.0
START_OK     = 0.05
START_SETTLE = 20e-9
PD_HOLD      = (1e-9, 5e-9)
PD_SETTLE    = 15e-9

# Typical band 0 and band 15 at 0.3, 0.6 and 0.9 V, which size each run. A run
# lasts long enough for two crossings at GUESS times the typical frequency, so a
# point slower than 0.74 of typical fails its measure instead of passing unseen.
TYPICAL_V        = (0.3, 0.6, 0.9)
TYPICAL_LOW_MHZ  = (205.0, 320.0, 425.0)
TYPICAL_HIGH_MHZ = (580.0, 688.0, 795.0)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

# Bias, VCO and loads. cqc_bias sits on its own supply so that the VCO's
# supply current holds the ring and the V-I converter, and vd2s feeds the D2S.
LOADS = """
.include $ROOT/spice/serializer_load.spice
vdd      vdd      0 {vdd}
vd2s     vddd2s   0 {vdd}
vbias    vddbias  0 {vdd}
vload    vddload  0 {vdd}
vpd      pd       0 pwl(0 0 1 0)
vsettle  settle   0 0
vctrl    vctrl    0 {vdd/2}
vband0   band0    0 0
vband1   band1    0 0
vband2   band2    0 0
vband3   band3    0 0
xbias    vddbias 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xload0   clk0    vddload 0 cqc_serializer_load
xload90  clk90   vddload 0 cqc_serializer_load
xload180 clk180  vddload 0 cqc_serializer_load
xload270 clk270  vddload 0 cqc_serializer_load
xinj     injout  inj  vddload 0 sg13g2_inv_2
xinjb    injbout injb vddload 0 sg13g2_inv_2
xinjwire inj     0 cparasitic C=10f
xinjbwire injb   0 cparasitic C=10f
xbyp     bypout  byp  vddload 0 sg13g2_inv_1
"""

VCO = "xvco vdd 0 pd settle vctrl band0 band1 band2 band3 ivco clk0 clk90 clk180 clk270 inj injb byp cqc_vco\n"

# The bench's own decks use a copy whose D2S buffers have their own supply pin
VCO_SPLIT = VCO.replace(" byp cqc_vco", " byp vddd2s cqc_vco_split")

DIFFERENTIAL = ".ic v(xvco.outp0)={vdd} v(xvco.outn0)=0\n"

# Pairs 11, 00, 11, 00: the state a ring of pseudo-differential stages can hold.
COMMON_MODE = (".ic v(xvco.outp0)={vdd} v(xvco.outn0)={vdd} v(xvco.outp1)=0 v(xvco.outn1)=0\n"
               "+ v(xvco.outp2)={vdd} v(xvco.outn2)={vdd} v(xvco.outp3)=0 v(xvco.outn3)=0\n")

# The step is held under the clock edges as well as the period. Steps of
# 118 ps across 30 ps edges (band 0 at 0.3 V, ff) left the trapezoidal rule
# ringing on the models' gate nodes until the run stopped with a timestep error.

# A 10 GOhm shunt on every node lets the operating point converge in the cold,
# where the band capacitors cut off by their gates float on leakage alone.
OPTIONS = ".option method=trap rshunt=1e10"

SAVE = "save v(clk0) v(xvco.outp0) v(xvco.outn0) i(vdd) i(vd2s)"


def _split_vco(bench):
    """A copy of cqc_vco whose D2S buffers have their own supply pin, written to the run folder."""
    source = (ROOT / "spice" / "cqc_vco.spice").read_text()
    split = re.sub(r"(?m)^(x(?:clk\d+|inj|injb|byp|dummy)\s+)vdd\s", r"\1vddd2s ", source)
    split = split.replace("+ clk0 clk90 clk180 clk270 inj injb byp", "+ clk0 clk90 clk180 clk270 inj injb byp vddd2s", 1)
    split = re.sub(r"(?m)^(\.(?:subckt|ends)\s+)cqc_vco\b", r"\1cqc_vco_split", split)
    if split.count("vddd2s") != 9 or split.count("cqc_vco_split") != 2:
        raise SimulationError("could not split the D2S supply in cqc_vco.spice")
    (bench.folder / "cqc_vco_split.spice").write_text(split)


def _typical_mhz(band, vctrl):
    low = _linear(vctrl, TYPICAL_V, TYPICAL_LOW_MHZ)
    high = _linear(vctrl, TYPICAL_V, TYPICAL_HIGH_MHZ)
    return low * (high / low) ** (band / (BANDS - 1))


def _linear(x, xs, ys):
    if x <= xs[1]:
        return ys[0] + (ys[1] - ys[0]) * (x - xs[0]) / (xs[1] - xs[0])
    return ys[1] + (ys[2] - ys[1]) * (x - xs[1]) / (xs[2] - xs[1])


def _name(band, vctrl, temp=None):
    return f"b{band}_{round(vctrl * 1000)}" + ("" if temp is None else f"_t{round(temp) + 100}")


def _point(band, vctrl, vdd, temp=None, settle=SETTLE):
    """Control lines of one run: set the band, vctrl and temperature, run, measure the period and supplies.

    The period is taken at the crossings of stage 0's outputs rather than at clk0,
    since the 30 ps clock edges fall between time points and moved a measured
    period by up to 1 % at ff.
    """
    name = _name(band, vctrl, temp)
    typical = _typical_mhz(band, vctrl) * 1e6
    stop = settle + (CYCLES + 1.3) / (GUESS * typical)
    step = min(1 / (STEPS * typical), EDGE_STEP)
    lines = [] if temp is None else [f"option temp={temp:g}"]
    lines += [f"alter vband{k} dc={vdd if (band >> k) & 1 else 0:g}" for k in range(4)]
    lines += [
        f"alter vctrl dc={vctrl:.6g}",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "let ring = v(xvco.outp0)-v(xvco.outn0)",
        f"meas tran {name}_first when ring=0 rise=1 from={settle:.4g}",
        f"meas tran {name}_last when ring=0 rise={CYCLES + 1} from={settle:.4g}",
        f"meas tran {name}_ring avg i(vdd) from=$&{name}_first to=$&{name}_last",
        f"meas tran {name}_d2s avg i(vd2s) from=$&{name}_first to=$&{name}_last",
        f"let {name}_mhz = {CYCLES}/({name}_last-{name}_first)/1e6",
        f"let {name}_ring_mw = -{name}_ring*{vdd:g}*1e3",
        f"let {name}_d2s_mw = -{name}_d2s*{vdd:g}*1e3",
        f"print {name}_mhz {name}_ring_mw {name}_d2s_mw",
    ]
    return lines


def _deck(bench, title, name, points, state=DIFFERENTIAL, settle=SETTLE):
    """Run points (band, vctrl, temp or None) in one deck; {point: (MHz, ring mW, D2S mW)}."""
    _split_vco(bench)
    control = []
    for band, vctrl, temp in points:
        control += _point(band, vctrl, bench.vdd, temp, settle)
    body = "\n".join([
        ".include $ROOT/spice/cqc_vco.spice", ".include cqc_vco_split.spice", LOADS, VCO_SPLIT, state,
        OPTIONS, ".control", SAVE, *control, ".endc",
    ])
    log = bench.simulate(title, body, name)
    check_temperatures(log, [bench.temp if temp is None else temp for _, _, temp in points], name)
    values = measures(log)
    result = {}
    for band, vctrl, temp in points:
        key = _name(band, vctrl, temp).lower()
        if any(f"{key}_{field}" not in values for field in ("mhz", "ring_mw", "d2s_mw")):
            raise SimulationError(f"{name}: no frequency for band {band} at {vctrl:g} V")
        result[(band, vctrl, temp)] = tuple(values[f"{key}_{field}"] for field in ("mhz", "ring_mw", "d2s_mw"))
    return result


def check_temperatures(log, expected, name):
    """Each analysis must have run at the temperature its point asked for."""
    found = [float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if len(found) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
        raise SimulationError(f"{name}: ran at TEMP {found}, not {expected}")


def window(vdd):
    return WINDOW_V, vdd / 2, vdd - WINDOW_V


# ----------------------------------------------------------------------------
# Functions for other benches
# ----------------------------------------------------------------------------

def sweep(bench, points, name, state=DIFFERENTIAL, options="", settle=SETTLE):
    """Frequency in MHz of clk0 at each (band, vctrl) of points, all in one deck.

    options may hold ".temp T" to run every point at T instead of the corner's temperature.
    """
    found = re.search(r"^\.temp\s+(\S+)", options)
    temp = float(found.group(1)) if found else None
    rows = _deck(bench, f"customquadclock vco {name}", name, [(b, v, temp) for b, v in points], state, settle)
    return {(b, v): rows[(b, v, temp)][0] for b, v in points}


def band_table(bench):
    """{(band, vctrl): MHz} of all 16 bands at 0.30 V, vdd/2 and vdd - 0.30 V."""
    volts = window(bench.vdd)
    return sweep(bench, [(band, v) for band in range(BANDS) for v in volts], "bands")


def drift(bench, band=DRIFT_BAND):
    """(f_hot - f_cold) / f_cold of one band at vdd/2 between -40 and 125 C, signed."""
    mid = bench.vdd / 2
    rows = _deck(bench, "customquadclock vco drift", f"drift_band{band}", [(band, mid, COLD), (band, mid, HOT)])
    return rows[(band, mid, HOT)][0] / rows[(band, mid, COLD)][0] - 1


def kvco_at(bench, band, mode="local"):
    """(f at vdd/2 in MHz, Kvco in MHz/V) of one band from a short run.

    mode "local" takes the slope over vdd/2 +- 0.1 V, which the loop sees in
    lock; mode "window" takes it between the force levels, as the gain check
    does. The loop modes 0 and 1 select "local".
    """
    low, mid, high = window(bench.vdd)
    if mode in (0, 1, "local"):
        low, high = mid - 0.1, mid + 0.1
    elif mode != "window":
        raise ValueError(f"kvco_at: unknown mode {mode!r}")
    freqs = sweep(bench, [(band, low), (band, mid), (band, high)], f"kvco_band{band}")
    return freqs[(band, mid)], (freqs[(band, high)] - freqs[(band, low)]) / (high - low)


def band_for(bench, target_mhz):
    """The band whose frequency at vdd/2 is nearest target_mhz (binary search, then neighbours)."""
    mid = bench.vdd / 2
    low, high = 0, BANDS - 1
    seen = {}

    def frequency(band):
        if band not in seen:
            seen[band] = sweep(bench, [(band, mid)], f"band_search_{band}")[(band, mid)]
        return seen[band]

    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) < target_mhz:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(frequency(band) - target_mhz))


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def summary(table, vdd):
    low, mid, high = window(vdd)
    kvco = [(table[(b, high)] - table[(b, low)]) / (high - low) for b in range(BANDS)]
    overlap = [100 * (table[(b, high)] / table[(b + 1, low)] - 1) for b in range(BANDS - 1)]
    steps = [100 * (table[(b + 1, mid)] / table[(b, mid)] - 1) for b in range(BANDS - 1)]
    if min(steps) <= 0:
        raise SimulationError("band curves are not monotonic at vdd/2")
    return {
        "f_min_mhz":           min(table[(b, low)] for b in range(BANDS)),
        "f_max_mhz":           max(table[(b, high)] for b in range(BANDS)),
        "overlap_min_pct":     min(overlap),
        "step_max_pct":        max(steps),
        "kvco_min_mhz_per_v":  min(kvco),
        "kvco_max_mhz_per_v":  max(kvco),
        "f_low_band_mid_mhz":  table[(0, mid)],
        "f_high_band_mid_mhz": table[(BANDS - 1, mid)],
    }


def power_at(rows, vdd, target_mhz=POWER_MHZ):
    """(ring mW, D2S mW, band, vctrl) at target_mhz, interpolated along the band nearest to it at vdd/2."""
    low, mid, high = window(vdd)
    band = min(range(BANDS), key=lambda b: abs(rows[(b, mid)][0] - target_mhz))
    curve = sorted(rows[(band, v)] + (v,) for v in (low, mid, high))
    for below, above in zip(curve[:-1], curve[1:]):
        if below[0] <= target_mhz <= above[0]:
            share = (target_mhz - below[0]) / (above[0] - below[0])
            ring, d2s, vctrl = (b + share * (a - b) for a, b in zip(above[1:], below[1:]))
            return ring, d2s, band, vctrl
    raise SimulationError(f"power: band {band} does not reach {target_mhz:g} MHz inside the window")


def start_check(bench, table):
    """1 when the ring starts from the common-mode state at both ends of its range, and after pd."""
    low, mid, high = window(bench.vdd)
    points = [(0, low, None), (BANDS - 1, high, None)]
    released = (DRIFT_BAND, mid, None)

    hold, end = PD_HOLD
    pulse = f"alter @vpd[pwl] = [ 0 0 {hold:g} 0 {hold + 0.1e-9:g} {bench.vdd:g} {end:g} {bench.vdd:g} {end + 0.1e-9:g} 0 ]"
    common = []
    for band, vctrl, temp in points:
        common += _point(band, vctrl, bench.vdd, temp, START_SETTLE)
    control = common + [pulse] + _point(DRIFT_BAND, mid, bench.vdd, settle=end + PD_SETTLE)
    _split_vco(bench)
    body = "\n".join([
        ".include $ROOT/spice/cqc_vco.spice", ".include cqc_vco_split.spice", LOADS, VCO_SPLIT, COMMON_MODE,
        OPTIONS, ".control", SAVE, *control, ".endc",
    ])
    log = _unless_stopped(lambda: bench.simulate("customquadclock vco start", body, "start"))
    if log is None:
        return False
    values = measures(log)
    keys = [_name(b, v).lower() + "_mhz" for b, v, _ in points + [released]]
    if any(key not in values for key in keys):
        raise SimulationError("start: a frequency is missing from the log")
    started = all(abs(values[key] / table[(b, v)] - 1) < START_OK for key, (b, v, _) in zip(keys, points))
    return started and values[keys[-1]] > 0


def _unless_stopped(run):
    """The run's log, or None when its only errors are measures that found no crossing."""
    try:
        return run()
    except SimulationError as error:
        log = re.search(r"see (\S+\.log)$", str(error))
        if not log:
            raise
        errors = re.findall(r"(?m)^\s*Error\b.*$", open(log.group(1)).read())
        missing = r"measure\s+b\d+_\w+|&b\d+_\w+: no such variable|RHS|Can't evaluate|cannot evaluate"
        if errors and all(re.search(missing, e) for e in errors):
            return None
        raise


def plot(table, vdd, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    volts = window(vdd)
    figure, axes = plt.subplots(figsize=(8, 5))
    for band in range(BANDS):
        axes.plot(volts, [table[(band, v)] for v in volts], marker="o", markersize=3, label=f"{band}",
                  color=plt.cm.viridis(band / (BANDS - 1)))
    for level in (384, 576):
        axes.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("VCO tuning curves, all 16 bands")
    axes.legend(title="band", ncol=2, fontsize=6, title_fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="cqc.benches.vco")
    parser.add_argument("--plot", help="write the tuning curves as a PNG here")
    args, _ = parser.parse_known_args(argv)
    try:
        bench = Bench("vco", CELLS, argv)
        figures(bench, args.plot)
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"vco: {error}")


def figures(bench, plot_path):
    low, mid, high = volts = window(bench.vdd)

    # Band table and drift, one deck
    points = [(band, v, None) for band in range(BANDS) for v in volts]
    points += [(DRIFT_BAND, mid, COLD), (DRIFT_BAND, mid, HOT)]
    rows = _deck(bench, "customquadclock vco bands and drift", "bands", points)
    table = {(b, v): rows[(b, v, None)][0] for b in range(BANDS) for v in volts}

    for name, value in summary(table, bench.vdd).items():
        bench.report(name, value)
    for band in range(BANDS):
        print(f"# band {band:2d}: " + "  ".join(f"{table[(band, v)]:7.1f}" for v in volts) + "  MHz")

    cold, hot = rows[(DRIFT_BAND, mid, COLD)][0], rows[(DRIFT_BAND, mid, HOT)][0]
    bench.report("drift_pct", 100 * abs(hot - cold) / cold)
    bench.report("f_cold_mhz", cold)
    bench.report("f_hot_mhz", hot)

    # Start-up, second deck
    bench.report("start_cm_ok", 1 if start_check(bench, table) else 0)

    ring_mw, d2s_mw, band, vctrl = power_at({(b, v): rows[(b, v, None)] for b in range(BANDS) for v in volts},
                                            bench.vdd)
    bench.report("power_ring_mw", ring_mw)
    bench.report("power_d2s_mw", d2s_mw)
    print(f"# power at {POWER_MHZ:g} MHz: band {band}, vctrl {vctrl:.3f} V, interpolated between the band's points")

    if plot_path:
        plot(table, bench.vdd, plot_path)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.report("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    main()
