# ----------------------------------------------------------------------------
# loop_tolerances.py   One mode's judged run at two tolerance settings
# ----------------------------------------------------------------------------
# The loop bench's pre-runs of one mode at its own setting (the trapezoidal rule, 1e10 ohm shunt,
# ngspice's default tolerances), then its judged run twice from their snapshot: once at that
# setting and once with the looser charge and current tolerances (chgtol 1e-13, abstol 1e-10).
# The frequency run at the band curve's vctrl is also made at both settings, for the ring's
# frequency against the vco bench's curve. Prints both sets of figures and the CPU of each run.
# Development script, outside sign-off, on the extracted prescaler:
#
#   python3 benches/dev/loop_tolerances.py --corner ss --mode 0 \
#       --extracted build/extracted/cqc_prescaler.spice --parameters build/run/X/parameters.json
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cqc import measure                                   # noqa: E402
from cqc.bench import Bench, children_cpu                 # noqa: E402
from cqc.benches import loop                              # noqa: E402
from cqc.benches.prescaler import extracted_prescaler, fold_parallel, subckt  # noqa: E402
from cqc.core import CELLS                                # noqa: E402

LOOSE = " chgtol=1e-13 abstol=1e-10"


def ladder(loose):
    return tuple(line + LOOSE for line in loop.SOLVER_LADDER) if loose else loop.SOLVER_LADDER


def free_frequency(run, setting, vdd, tag):
    """The core's clk0 frequency with vctrl held at the band curve's vctrl (the pre0 run)."""
    name = f"{run.tag}_{tag}_free"
    _, label = run._run(name, "follow", loop.fresh_state(setting.vctrl, vdd), setting.vctrl, loop.PRE_ZERO,
                        ["v(clk0)"])
    table = measure.read_wrdata(run.bench.folder / f"{label}.txt", ["clk0"])
    return loop._frequency(loop._edges(table, "clk0", vdd), loop.PRE_ZERO - loop.WINDOW_CLK, loop.PRE_ZERO)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loop_tolerances")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", type=int, choices=(0, 1), default=0)
    parser.add_argument("--dir", help="run folder (default build/run/loop_tolerances/CORNER)")
    parser.add_argument("--extracted", required=True, help="netlist holding the extracted cqc_prescaler")
    parser.add_argument("--parameters", help="block figures as JSON from an earlier run at the same corner")
    args, _ = parser.parse_known_args(argv)
    folder = args.dir or str(Path(__file__).resolve().parents[2] / "build" / "run" / "loop_tolerances" / args.corner)
    bench = Bench("loop", CELLS, ["--corner", args.corner, "--dir", folder])
    bench.netlist = bench.netlist.replace(subckt(bench.netlist, "cqc_prescaler"), extracted_prescaler(args.extracted))
    bench.netlist = fold_parallel(bench.netlist)
    bench.write()
    params, settings = loop.block_runs(bench, args.parameters)
    setting = settings[args.mode]

    # Pre-runs and the default judged run
    run = loop.TransistorRun(bench, setting, f"mode{args.mode}")
    start = children_cpu()
    run.prepare()
    prepared = children_cpu() - start
    if run.rung:
        sys.exit("loop_tolerances: the pre-runs left the trapezoidal rule; no comparison")
    rises = loop.step_rises(run.next_fb)
    results = {}
    for tag, loose in (("default", False), ("loose", True)):
        loop.SOLVER_LADDER = ladder(loose)
        first = children_cpu()
        free = free_frequency(run, setting, bench.vdd, tag)
        middle = children_cpu()
        table = run.judged(f"mode{args.mode}_{tag}", rises, rises[-1] + loop.TAIL, loop.STEP_SAVED)
        cpu = children_cpu() - middle
        figures = loop.step_figures(bench, setting, table, rises)
        predicted = loop.model_step(params, setting, figures, figures["vctrl"], figures["plate"], loop.STEP)
        error_pct, ours, theirs, ok = loop.compare(predicted, figures["after"], loop.STEP)
        results[tag] = {
            "free_mhz": free / 1e6, "free_cpu": middle - first, "in_lock_ps": figures["in_lock"] * 1e12,
            "quiet_ps": figures["quiet"] * 1e12, "correction_ps": ours * 1e12, "model_ps": theirs * 1e12,
            "model_error_pct": error_pct, "judged_cpu": cpu,
        }
        if run.rung:
            print(f"# {tag}: the judged run left the trapezoidal rule")
            run.rung = 0
    loop.SOLVER_LADDER = ladder(False)

    print(f"# {args.corner}, mode {args.mode}: pre-runs {prepared:.0f} s of CPU at the default tolerances; the vco "
          f"bench's band curve gives {setting.target / 1e6:.3f} MHz at {setting.vctrl:.4f} V")
    for tag, row in results.items():
        print(f"{args.corner} mode{args.mode} {tag:<8} " + " ".join(f"{key}={value:.4g}" for key, value in row.items()))
    default, loose = results["default"], results["loose"]
    agree = (abs(default["in_lock_ps"] - loose["in_lock_ps"]) <= 5 and abs(default["quiet_ps"] - loose["quiet_ps"]) <= 5
             and abs(default["correction_ps"] - loose["correction_ps"]) <= 5
             and abs(default["model_error_pct"] - loose["model_error_pct"]) <= 2)
    ring = {tag: 100 * (row["free_mhz"] * 1e6 / setting.target - 1) for tag, row in results.items()}
    print(f"{args.corner} mode{args.mode} agree={int(agree)} ring_against_band_curve_pct default={ring['default']:.3f} "
          f"loose={ring['loose']:.3f} "
          f"cpu_ratio={loose['judged_cpu'] / default['judged_cpu']:.3f}")


if __name__ == "__main__":
    main()
