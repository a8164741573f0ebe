# ----------------------------------------------------------------------------
# vco.py   Band curves, gain, drift and start-up of the VCO
# ----------------------------------------------------------------------------
import argparse
import re
import resource
import sys

from ..bench import Bench, measures
from ..kit import ROOT, pdk_root
from ..run import SimulationError

CELLS = ["cqc_bias", "cqc_vco_vi", "cqc_vco_stage", "cqc_d2s"]

BANDS        = 16
WINDOW_V     = 0.30
SETTLE       = 3e-9
CYCLES       = 2
STEPS        = 50
EDGE_STEP    = 40e-12
DRIFT_BAND   = 8
COLD, HOT    = -40, 125
POWER_MHZ    = 576.0
START_OK     = 0.05
START_SETTLE = 30e-9

# Typical band 0 and band 15 at 0.3, 0.6 and 0.9 V, which size each run
TYPICAL_V        = (0.3, 0.6, 0.9)
TYPICAL_LOW_MHZ  = (170.0, 280.0, 375.0)
TYPICAL_HIGH_MHZ = (640.0, 740.0, 840.0)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

# Bias, VCO and loads. cqc_bias sits on its own supply so that the VCO's
# supply current holds the ring, the V-I converter and the D2S only.
LOADS = """
.include {stdcells}
.include $ROOT/spice/serializer_load.spice
vdd      vdd      0 {vdd}
vbias    vddbias  0 {vdd}
vload    vddload  0 {vdd}
vpd      pd       0 0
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

VCO = "xvco vdd 0 pd vctrl band0 band1 band2 band3 ivco clk0 clk90 clk180 clk270 inj injb byp cqc_vco\n"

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


def _loads(bench):
    """Bench loads, with the kit's cell netlist unless the bench's own cells already hold it."""
    if "sg13g2_stdcell.spice" in bench.netlist or ".subckt sg13g2_" in bench.netlist.lower():
        return LOADS.replace(".include {stdcells}\n", "")
    cells = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return LOADS.replace("{stdcells}", str(cells))


def _guess_mhz(band, vctrl):
    """A low estimate of the frequency (0.65 of typical), used only to size the run."""
    low = _linear(vctrl, TYPICAL_V, TYPICAL_LOW_MHZ)
    high = _linear(vctrl, TYPICAL_V, TYPICAL_HIGH_MHZ)
    return 0.65 * low * (high / low) ** (band / (BANDS - 1))


def _linear(x, xs, ys):
    if x <= xs[1]:
        return ys[0] + (ys[1] - ys[0]) * (x - xs[0]) / (xs[1] - xs[0])
    return ys[1] + (ys[2] - ys[1]) * (x - xs[1]) / (xs[2] - xs[1])


def _point(name, band, vctrl, vdd, settle=SETTLE):
    """Control lines of one run: set the band and vctrl, run, measure clk0."""
    guess = _guess_mhz(band, vctrl) * 1e6
    stop = settle + (CYCLES + 1.3) / guess
    step = min(0.65 / (STEPS * guess), EDGE_STEP)
    lines = [f"alter vband{k} dc={vdd if (band >> k) & 1 else 0:g}" for k in range(4)]
    lines += [
        f"alter vctrl dc={vctrl:.6g}",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"meas tran {name}_first when v(clk0)={vdd / 2:g} rise=1 from={settle:.4g}",
        f"meas tran {name}_last when v(clk0)={vdd / 2:g} rise={CYCLES + 1} from={settle:.4g}",
        f"let {name}_mhz = {CYCLES}/({name}_last-{name}_first)/1e6",
        f"print {name}_mhz",
    ]
    return lines


def _name(band, vctrl):
    return f"b{band}_{round(vctrl * 1000)}"


def sweep(bench, points, name, state=DIFFERENTIAL, options="", settle=SETTLE):
    """Frequency in MHz of clk0 at each (band, vctrl) of points, all in one deck."""
    control = []
    for band, vctrl in points:
        control += _point(_name(band, vctrl), band, vctrl, bench.vdd, settle)
    body = "\n".join([
        ".include $ROOT/spice/cqc_vco.spice", options, _loads(bench), VCO, state,
        OPTIONS, ".control", "save v(clk0)", *control, ".endc",
    ])
    log = bench.simulate(f"customquadclock vco {name}", body, name)
    _check_temperature(log, options, name)
    values = measures(log)
    result = {}
    for band, vctrl in points:
        key = f"{_name(band, vctrl)}_mhz".lower()
        if key not in values:
            raise SimulationError(f"{name}: no frequency for band {band} at {vctrl:g} V")
        result[(band, vctrl)] = values[key]
    return result


def _check_temperature(log, options, name):
    found = re.search(r"^\.temp\s+(\S+)", options)
    if not found:
        return
    temps = set(re.findall(r"Doing analysis at TEMP = (\S+)", log))
    if not temps or any(abs(float(t) - float(found.group(1))) > 1e-6 for t in temps):
        raise SimulationError(f"{name}: ran at TEMP {sorted(temps)}, not {found.group(1)}")


def window(vdd):
    return WINDOW_V, vdd / 2, vdd - WINDOW_V


# ----------------------------------------------------------------------------
# Functions for other benches
# ----------------------------------------------------------------------------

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

def curves(bench):
    """Frequency of every band at the low end, middle and high end of the window."""
    volts = window(bench.vdd)
    return sweep(bench, [(band, v) for band in range(BANDS) for v in volts], "bands")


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


def drift(bench):
    """Change in % of the middle band at vdd/2 between -40 and 125 C, as |f_hot - f_cold| / f_cold."""
    mid = bench.vdd / 2
    point = (DRIFT_BAND, mid)
    cold = sweep(bench, [point], "drift_cold", options=f".temp {COLD}")[point]
    hot = sweep(bench, [point], "drift_hot", options=f".temp {HOT}")[point]
    return 100 * abs(hot - cold) / cold, cold, hot


def start_check(bench, table):
    """1 when the ring starts from the common-mode state at both ends of its range, and after pd."""
    low, mid, high = window(bench.vdd)
    points = [(0, low), (BANDS - 1, high)]
    common = _unless_stopped(lambda: sweep(bench, points, "start_common_mode", state=COMMON_MODE,
                                           settle=START_SETTLE))
    released = _unless_stopped(lambda: sweep_after_pd(bench, (BANDS // 2, mid)))
    if common is None or released is None:
        return False
    return all(abs(common[p] / table[p] - 1) < START_OK for p in points) and released > 0


def _unless_stopped(run):
    """The run's result, or None when its only errors are clk0 measures that found no edge."""
    try:
        return run()
    except SimulationError as error:
        log = re.search(r"see (\S+\.log)$", str(error))
        if not log:
            raise
        errors = re.findall(r"(?m)^\s*Error\b.*$", open(log.group(1)).read())
        if errors and all(re.search(r"measure\s+\w+_(first|last)\b.*out of interval|RHS|Can't evaluate", e)
                          for e in errors):
            return None
        raise


def sweep_after_pd(bench, point):
    """Frequency in MHz after pd is held from 1 ns to 5 ns."""
    band, vctrl = point
    name = _name(band, vctrl)
    lines = _point(name, band, vctrl, bench.vdd, settle=5e-9 + START_SETTLE)
    body = "\n".join([
        ".include $ROOT/spice/cqc_vco.spice", _loads(bench).replace("vpd      pd       0 0",
        "vpd      pd       0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)"), VCO, DIFFERENTIAL,
        OPTIONS, ".control", "save v(clk0)", *lines, ".endc",
    ])
    values = measures(bench.simulate("customquadclock vco start after pd", body, "start_pd"))
    key = f"{name}_mhz".lower()
    if key not in values:
        raise SimulationError("start_pd: no frequency after pd")
    return values[key]


def power(bench, table):
    """Power in mW of ring with V-I and of the eight D2S, near 576 MHz."""
    low, mid, high = window(bench.vdd)
    band = min(range(BANDS), key=lambda b: abs(table[(b, mid)] - POWER_MHZ))
    curve = sorted((table[(band, v)], v) for v in (low, mid, high))
    vctrl = _interpolate(curve, POWER_MHZ, low, high)

    # D2S supply split out in a copy of the VCO level
    source = (ROOT / "spice" / "cqc_vco.spice").read_text()
    split = re.sub(r"(?m)^(x(?:clk\d+|inj|injb|byp|dummy)\s+)vdd\s", r"\1vddd2s ", source)
    split = split.replace("+ clk0 clk90 clk180 clk270 inj injb byp", "+ clk0 clk90 clk180 clk270 inj injb byp vddd2s", 1)
    if split.count("vddd2s") != 9:
        raise SimulationError("power: could not split the D2S supply in cqc_vco.spice")
    (bench.folder / "cqc_vco_split.spice").write_text(split)

    name = _name(band, vctrl)
    lines = _point(name, band, vctrl, bench.vdd)
    lines += [
        f"meas tran ring_current avg i(vdd) from=$&{name}_first to=$&{name}_last",
        f"meas tran d2s_current avg i(vd2s) from=$&{name}_first to=$&{name}_last",
        f"let ring_mw = -ring_current*{bench.vdd:g}*1e3",
        f"let d2s_mw = -d2s_current*{bench.vdd:g}*1e3",
        "print ring_mw d2s_mw",
    ]
    body = "\n".join([
        ".include cqc_vco_split.spice", _loads(bench), "vd2s vddd2s 0 {vdd}",
        VCO.replace(" cqc_vco", " vddd2s cqc_vco"), DIFFERENTIAL,
        OPTIONS, ".control", "save v(clk0) i(vdd) i(vd2s)", *lines, ".endc",
    ])
    values = measures(bench.simulate("customquadclock vco power", body, "power"))
    for key in (f"{name}_mhz".lower(), "ring_mw", "d2s_mw"):
        if key not in values:
            raise SimulationError(f"power: no value for {key}")
    return values["ring_mw"], values["d2s_mw"], values[f"{name}_mhz".lower()], band, vctrl


def _interpolate(curve, target, low, high):
    """vctrl giving target on a piecewise-linear curve of (f, v), held inside the window."""
    for (f0, v0), (f1, v1) in zip(curve[:-1], curve[1:]):
        if f0 <= target <= f1:
            return v0 + (v1 - v0) * (target - f0) / (f1 - f0)
    return low if target < curve[0][0] else high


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
    table = curves(bench)
    for name, value in summary(table, bench.vdd).items():
        bench.report(name, value)
    low, mid, high = window(bench.vdd)
    for band in range(BANDS):
        print(f"# band {band:2d}: " + "  ".join(f"{table[(band, v)]:7.1f}" for v in (low, mid, high)) + "  MHz")

    drift_pct, cold, hot = drift(bench)
    bench.report("drift_pct", drift_pct)
    bench.report("f_cold_mhz", cold)
    bench.report("f_hot_mhz", hot)

    bench.report("start_cm_ok", 1 if start_check(bench, table) else 0)

    ring_mw, d2s_mw, f_power, band, vctrl = power(bench, table)
    bench.report("power_ring_mw", ring_mw)
    bench.report("power_d2s_mw", d2s_mw)
    bench.report("f_power_mhz", f_power)
    print(f"# power at band {band}, vctrl {vctrl:.3f} V")

    if plot_path:
        plot(table, bench.vdd, plot_path)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.report("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    main()
