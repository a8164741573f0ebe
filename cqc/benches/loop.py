# ----------------------------------------------------------------------------
# loop.py   Closed loop on transistors from a phase error
# ----------------------------------------------------------------------------
import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import kit, measure
from ..bench import Bench
from ..measure import MeasureError
from ..run import SimulationError

CELLS = [
    "cqc_bias", "cqc_pfd", "cqc_cp", "cqc_lf", "cqc_vco_vi", "cqc_vco_stage", "cqc_d2s",
    "cqc_prescaler", "cqc_div2", "cqc_fbsel", "cqc_tspc", "cqc_mondiv", "cqc_sampler",
]

F_REF            = 48e6
N_BY_MODE        = {0: 8, 1: 12}
LAG              = 2e-9
EDGE             = 100e-12
PRE_RUN          = 25e-9
TIMING_EDGE      = 20e-9
SETTLED          = 7e-9
STARTED          = 3e-9
PRESETS          = 3
PRESET_TOLERANCE = 2e-3
STOP             = 2e-6
STEPS            = 50
JUDGED           = 20
WINDOW           = 0.30
PUMP_TRIM        = 4
SAMP_TRIM        = 4
MODE0_LAG        = 300e-12
MODE0_REFS       = 10


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _bits(name, code, width):
    return {f"{name}{k}": (code >> k) & 1 for k in range(width)}


def _codes(mode, band, pre_cap, pre_code):
    """Static code levels, bit 0 first, as the register block holds them in lock."""
    levels = {"pd": 0, "mode": mode, "inj_en": 1, "force0": 0, "force1": 0, "fb_sel": 0}
    levels.update(_bits("band", band, 4))
    levels.update(_bits("pre_cap", pre_cap, 2))
    levels.update(_bits("pre_cur", pre_code, 7))
    levels.update(_bits("pump_trim", PUMP_TRIM, 3))
    levels.update(_bits("samp_trim", SAMP_TRIM, 3))
    return levels


CORE_PORTS = ("ref pd mode band0 band1 band2 band3 pre_cap0 pre_cap1 pre_cur0 pre_cur1 pre_cur2 "
              "pre_cur3 pre_cur4 pre_cur5 pre_cur6 inj_en pump_trim0 pump_trim1 pump_trim2 force0 "
              "force1 fb_sel samp_trim0 samp_trim1 samp_trim2 clk0 clk90 clk180 clk270 fb mon early late")


def deck(vdd, levels, vctrl, start, stop, step, saved, table, single=False):
    """Body of one loop run with the reference's first edge at start (a single edge if asked)."""
    period = 1 / F_REF
    repeat = 1.0 if single else period
    lines = [
        ".include $ROOT/spice/cqc_vco.spice",
        ".include $ROOT/spice/cqc_core.spice",
        ".include $ROOT/spice/serializer_load.spice",
        "",
        "* supplies: the IP's own, and the bench's for the reference buffer and loads",
        "vdd    vdd   0 {vdd}",
        "vbench bench 0 {vdd}",
        "",
        "* The codes are DC sources standing for register outputs. No logic output",
        "* changes within the run, so the logic itself is not simulated.",
    ]
    lines += [f"v{net:<11} {net:<11} 0 {level * vdd:g}" for net, level in levels.items()]
    lines += [
        "",
        "* reference: 50 ohm source, 100 ps edges, kit buffer",
        f"vref ref_source 0 pulse(0 {vdd:g} {start:.6e} {EDGE:g} {EDGE:g} "
        f"{period / 2 - EDGE:.6e} {repeat:.6e})",
        "rref ref_source ref_pad 50",
        "xref ref ref_pad bench 0 sg13g2_buf_2",
        "",
        f"xcore vdd 0 {CORE_PORTS} cqc_core",
        "",
        "* serializer inputs",
        *[f"xload_{clock} {clock} bench 0 cqc_serializer_load" for clock in ("clk0", "clk90", "clk180", "clk270")],
        "",
        "* One ring node is held during the operating point, so the ring starts at once",
        "* and every run starts from the same state.",
        f".ic v(xcore.vctrl)={vctrl:.6g} v(xcore.xfilter.plate)={vctrl:.6g}",
        f".ic v(xcore.xvco.outp0)={vdd:g} v(xcore.xvco.outn0)=0",
        "* A shunt of 1e12 ohm on every node lets the operating point converge, where",
        "* gmin and source stepping both fail without it.",
        ".options method=trap rshunt=1e12",
        f".save {' '.join(saved)}",
        f".tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        ".control",
        "run",
        f"wrdata {table} {' '.join(saved)}",
        "rusage time",
        ".endc",
    ]
    return "\n".join(lines)


def _stdcells(bench):
    if ".subckt sg13g2_buf_2" in bench.netlist.lower() or "sg13g2_stdcell.spice" in bench.netlist:
        return ""
    return f".include {kit.pdk_root() / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}\n"


def run_loop(bench, name, levels, vctrl, kvco, lag, stop, vco_mhz, saved):
    """Pre-runs to set vctrl and find the first fb edge, then the run with the reference lagging it."""
    step = 1 / (vco_mhz * 1e6 * STEPS)

    # The VCO bench's curve sets vctrl only roughly for the loop's own loads and bias,
    # so vctrl is corrected from clk0 just before the first fb edge, after which the
    # PFD holds dn until the timing edge and pulls vctrl away.
    for attempt in range(PRESETS):
        pre = f"{name}_pre{attempt}"
        body = _stdcells(bench) + deck(bench.vdd, levels, vctrl, TIMING_EDGE - EDGE / 2, PRE_RUN, step,
                                       ["v(ref)", "v(fb)", "v(clk0)"], f"{pre}.txt", single=True)
        bench.simulate(f"customquadclock loop pre-run, {bench.corner}", body, pre)
        table = measure.read_wrdata(bench.folder / f"{pre}.txt", ["ref", "fb", "clk0"])
        first = measure.edges(table["time"], table["fb"], bench.vdd / 2)
        if first.size == 0 or first[0] > TIMING_EDGE - 1e-9:
            raise SimulationError(f"{name}: no fb edge in the first {(TIMING_EDGE - 1e-9) * 1e9:g} ns of the pre-run")
        clock = measure.edges(table["time"], table["clk0"], bench.vdd / 2)
        late = clock[(clock > max(first[0] - SETTLED, STARTED)) & (clock < first[0])]
        if late.size < 2:
            raise SimulationError(f"{name}: {late.size} clk0 edges before the first fb edge at {first[0] * 1e9:.3g} ns")
        frequency = (late.size - 1) / (late[-1] - late[0]) / 1e6
        bench.report(f"{name}_preset_{attempt}_mhz", frequency, f"MHz at vctrl {vctrl:.4f} V")
        if abs(frequency / vco_mhz - 1) < PRESET_TOLERANCE:
            break
        vctrl += (vco_mhz - frequency) / kvco
        if not WINDOW <= vctrl <= bench.vdd - WINDOW:
            raise SimulationError(f"{name}: vctrl {vctrl:.3f} V for {vco_mhz:g} MHz is outside the window")
    else:
        raise SimulationError(f"{name}: clk0 at {frequency:.1f} MHz after {PRESETS} presets, not {vco_mhz:g} MHz")

    # The single reference edge at TIMING_EDGE times the reference buffer.
    buffered = measure.edges(table["time"], table["ref"], bench.vdd / 2)
    if buffered.size != 1:
        raise SimulationError(f"{name}: {buffered.size} buffered reference edges in the pre-run, expected 1")
    delay = buffered[0] - TIMING_EDGE

    start = first[0] + lag - delay - EDGE / 2
    body = _stdcells(bench) + deck(bench.vdd, levels, vctrl, start, stop, step, saved, f"{name}.txt")
    log = bench.simulate(f"customquadclock loop, {bench.corner}", body, name)
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if not cpu:
        raise SimulationError(f"{name}: ngspice reported no analysis time")
    labels = [label.replace("v(xcore.", "").replace("v(", "").replace("i(", "i_").rstrip(")") for label in saved]
    return measure.read_wrdata(bench.folder / f"{name}.txt", labels), float(cpu.group(1))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def judged_edges(table, vdd, stop):
    """Reference edges with a full feedback window after them, and every fb edge."""
    ref = measure.edges(table["time"], table["ref"], vdd / 2)
    fb = measure.edges(table["time"], table["fb"], vdd / 2)
    ref = ref[ref < stop - 0.5 / F_REF]
    return ref, fb


def write_csv(path, ref, fb, table):
    times, errors = measure.phase_error_ps(ref, fb)
    vctrl = np.interp(times, table["time"], table["vctrl"])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ref_ns", "fb_ns", "phase_error_ps", "vctrl_v"])
        for time, error, level in zip(times, errors, vctrl):
            writer.writerow([f"{time * 1e9:.4f}", f"{time * 1e9 + error * 1e-3:.4f}", f"{error:.2f}", f"{level:.5f}"])
    return times, errors


def plot(path, times, errors, table, lock_ps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    top.plot(times * 1e6, errors, ".-", markersize=3, linewidth=0.8)
    top.axhspan(-100, 100, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Lock from a 2 ns phase error, last 20 cycles within {lock_ps:.0f} ps", fontsize=9)
    keep = slice(None, None, max(1, table["time"].size // 4000))
    bottom.plot(table["time"][keep] * 1e6, table["vctrl"][keep], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def cycle_counts(table, vdd):
    """clk0 rising edges between each pair of successive fb rising edges."""
    fb = measure.edges(table["time"], table["fb"], vdd / 2)
    clock = measure.edges(table["time"], table["clk0"], vdd / 2)
    if fb.size < 3:
        raise MeasureError(f"{fb.size} fb edges, at least 3 are needed for a count")
    return [int(np.count_nonzero((clock >= a) & (clock < b))) for a, b in zip(fb[:-1], fb[1:])]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="cqc.benches.loop")
    parser.add_argument("--plot", help="write the lock transient as a PNG here")
    args, _ = parser.parse_known_args(argv)
    bench = Bench("loop", CELLS, argv)
    try:
        figures(bench, args.plot)
    except (SimulationError, MeasureError, ImportError, ValueError) as error:
        sys.exit(f"loop: {error}")


def figures(bench, plot_path):
    # ------------------------------------------------------------------------
    # Block figures at this corner
    # ------------------------------------------------------------------------
    blocks = block_figures(bench, 1)
    bench.report("kvco_mhz_per_v", blocks["kvco"], "MHz/V, local slope at vdd/2")
    bench.report("icp_ua", blocks["icp"], "uA, mean of up and down at trim 4")
    bench.report("band", blocks["band"])
    bench.report("pre_code", blocks["pre_code"], f"cap code {blocks['pre_cap']}")

    # The long loop run goes first, and the short runs share its wall time in a
    # second ngspice process, each on one thread.
    with ThreadPoolExecutor(2) as pool:
        loop = pool.submit(lock_figures, bench, blocks, plot_path)
        side = pool.submit(short_runs, bench, blocks)
        for job in (side, loop):
            job.result()


def short_runs(bench, blocks):
    # ------------------------------------------------------------------------
    # Prescaler lock range at the code the loop runs with
    # ------------------------------------------------------------------------
    from . import prescaler
    (low, _), (high, _) = prescaler.frequency_edges(bench, 1, blocks["pre_code"], blocks["pre_cap"])
    bench.report("prescaler_low_pct", low, "% below 576 MHz")
    bench.report("prescaler_high_pct", high, "% above 576 MHz")

    # ------------------------------------------------------------------------
    # Ten reference cycles at 384 MHz, started near lock
    # ------------------------------------------------------------------------
    mode0(bench, block_figures(bench, 0))


def lock_figures(bench, blocks, plot_path):
    """Loop at 576 MHz from a 2 ns phase error: lock, power, spur and CPU time."""
    levels = _codes(1, blocks["band"], blocks["pre_cap"], blocks["pre_code"])
    saved = ["v(ref)", "v(fb)", "v(xcore.vctrl)", "i(vdd)"]
    table, cpu = run_loop(bench, "loop", levels, blocks["vctrl"], blocks["kvco"], LAG, STOP, 576.0, saved)
    bench.report("cpu_s", cpu, "s, loop run")
    ref, fb = judged_edges(table, bench.vdd, STOP)
    times, errors = write_csv(bench.folder / "lock.csv", ref, fb, table)
    if plot_path:
        plot(plot_path, times, errors, table, np.max(np.abs(errors[-JUDGED:])))
    lock = measure.lock_error_ps(ref, fb, JUDGED)
    stop = table["time"][-1]
    start = stop - JUDGED / F_REF
    power = measure.power_mw(table["time"], table["i_vdd"], bench.vdd, start, stop)
    spur = measure.spur_dbc(table["time"], table["vctrl"], F_REF, blocks["kvco"] * 1e6, start, stop)
    bench.report("lock_ps", lock, "ps, transistors")
    bench.report("power_mw", power, "mW, transistors, serializer loads excluded")
    bench.report("spur_dbc", spur, "dBc, estimate from vctrl ripple")


def mode0(bench, blocks):
    levels = _codes(0, blocks["band"], blocks["pre_cap"], blocks["pre_code"])
    saved = ["v(ref)", "v(fb)", "v(xcore.vctrl)", "v(clk0)"]
    stop = (MODE0_REFS + 1.5) / F_REF
    table, cpu = run_loop(bench, "mode0", levels, blocks["vctrl"], blocks["kvco"], MODE0_LAG, stop, 384.0, saved)
    counts = cycle_counts(table, bench.vdd)
    count_ok = all(count == N_BY_MODE[0] for count in counts)

    # The reference lags, so fb is early and the pump must pull vctrl down.
    ref, fb = judged_edges(table, bench.vdd, stop)
    times, errors = measure.phase_error_ps(ref, fb)
    before = np.interp(times[0] - 1e-9, table["time"], table["vctrl"])
    after = np.interp(times[0] + 2e-9, table["time"], table["vctrl"])
    sign_ok = after < before and abs(errors[-1]) < abs(errors[0])
    bench.report("mode0_count_ok", int(count_ok), f"clk0 cycles per fb cycle {min(counts)} to {max(counts)}")
    bench.report("mode0_sign_ok", int(sign_ok), f"vctrl step {1e3 * (after - before):.3g} mV, "
                 f"error {errors[0]:.0f} to {errors[-1]:.0f} ps")
    bench.report("mode0_cpu_s", cpu, "s")


def block_figures(bench, mode):
    """Band, gain, pump current and prescaler centre of one mode, from the block benches."""
    from . import pump, vco
    target = F_REF * N_BY_MODE[mode] / 1e6
    band = vco.band_for(bench, target)
    centre, kvco = vco.kvco_at(bench, band, mode)
    vctrl = min(max(bench.vdd / 2 + (target - centre) / kvco, WINDOW), bench.vdd - WINDOW)
    up, down = pump.pump_current(bench, mode, PUMP_TRIM)
    code, cap = prescaler_preset(bench, mode)
    return {"band": band, "kvco": kvco, "vctrl": vctrl, "icp": (up + down) / 2, "pre_code": code, "pre_cap": cap}


def prescaler_preset(bench, mode):
    """Current and cap codes for the prescaler: the middle of the lock edges that the free-running curve
    and two end-code runs predict, confirmed by one locked run, else the prescaler bench's full centring."""
    from . import prescaler

    # The prescaler's helpers keep their state on the bench.
    bench.has_sampler, bench.runs, bench.code_edges, bench.stdcells = False, 0, {}, ""
    cap = prescaler.CAP_START
    fin = prescaler.INPUT_MHZ[mode] * 1e6
    frequencies = prescaler.free_running(bench, mode, cap)
    guess = prescaler.predicted_codes(bench, mode, cap, frequencies)
    if guess is not None:
        code = min(max(int(round((guess[0] + guess[1]) / 2)), 0), prescaler.CODES - 1)
        if prescaler.Point(bench, mode, code, cap, fin).locked:
            return code, cap
    code, cap, _ = prescaler.centre_code(bench, mode)
    return code, cap


if __name__ == "__main__":
    main()
