# ----------------------------------------------------------------------------
# ring_step_control.py   The ring's frequency at a held vctrl under several step controls
# ----------------------------------------------------------------------------
# Runs the core's VCO and bias alone (the four serializer loads on clk0 to clk270, and the
# core's wire capacitance plus an allowance for the prescaler's and the bypass divider's inputs
# on inj, injb and byp) from their operating point with vctrl held by a source, for 2 us, once
# for each solver setting below, and prints clk0's frequency over successive windows of four
# reference periods (83.3 ns) from 100 ns on, with the drift from the first window to the last
# and the spread of the windows about their mean.
# Nothing in the circuit moves the ring's frequency at a held vctrl, so whatever drift and
# spread a setting shows is the integration's own. Development script, outside sign-off:
#
#   python3 benches/dev/ring_step_control.py --corner ff --band 1 --vctrl 0.601
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cqc import measure                                   # noqa: E402
from cqc.bench import Bench                               # noqa: E402
from cqc.core import CELLS                                 # noqa: E402
from cqc.run import SimulationError                       # noqa: E402

STOP     = 2e-6       # s, run length
SKIP     = 100e-9     # s, start of the first window, after the operating point's kick
WINDOW   = 4 / 48e6   # s, four reference periods
# Label: (.options line, points a period at the target frequency, which set the maximum step).
# The loop bench's transistor runs use the first (ngspice's default trtol of 7).
SETTINGS = {
    "trtol7":    (".options method=trap rshunt=1e10", 50),
    "trtol3":    (".options method=trap rshunt=1e10 trtol=3", 50),
    "trtol2":    (".options method=trap rshunt=1e10 trtol=2", 50),
    "trtol1":    (".options method=trap rshunt=1e10 trtol=1", 50),
    "reltol1e-4": (".options method=trap rshunt=1e10 reltol=1e-4", 50),
    "points100": (".options method=trap rshunt=1e10", 100),
    "points200": (".options method=trap rshunt=1e10", 200),
}


def deck(bench, band, vctrl, options, points, target, output, stop):
    """The VCO and bias of the core, vctrl held, loads as in the core."""
    bits = [f"vband{i} band{i} 0 {bench.vdd if band >> i & 1 else 0}" for i in range(4)]
    step = 1 / (target * points)
    return "\n".join([
        ".include $ROOT/spice/cqc_vco.spice",
        ".include $ROOT/spice/cqc_core.spice",
        ".include $ROOT/spice/serializer_load.spice",
        f"vdd vdd 0 {bench.vdd}", f"vbench bench 0 {bench.vdd}",
        "vpd pd 0 0", "vsettle settle 0 0", *bits, f"vctrl vctrl 0 {vctrl}",
        "xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias",
        "xvco vdd 0 pd settle vctrl band0 band1 band2 band3 ivco clk0 clk90 clk180 clk270 inj injb byp cqc_vco",
        *[f"xload_{c} {c} bench 0 cqc_serializer_load" for c in ("clk0", "clk90", "clk180", "clk270")],
        # the core's wires (8, 5 and 5 fF) and about 12 and 10 fF of gate behind them
        "cinj inj 0 20f", "cinjb injb 0 20f", "cbyp byp 0 15f",
        options,
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        ".control", "optran 1 1 1 100p 1n 0", "run", "rusage totiter",
        f"wrdata {output} v(clk0) v(xvco.vbc) v(xvco.vbf)", ".endc",
    ])


def windows(folder, output, vdd, stop):
    """clk0's frequency in MHz over each window."""
    vectors = measure.read_wrdata(folder / output, ["v(clk0)", "v(xvco.vbc)", "v(xvco.vbf)"])
    edges = measure.edges(vectors["time"], vectors["v(clk0)"], vdd / 2)
    freqs = []
    for start in np.arange(SKIP, stop - WINDOW, WINDOW):
        inside = edges[(edges >= start) & (edges < start + WINDOW)]
        if inside.size < 3:
            raise SimulationError(f"{output}: fewer than three clk0 edges in the window at {start * 1e9:.0f} ns")
        freqs.append((inside.size - 1) / (inside[-1] - inside[0]) / 1e6)
    return np.array(freqs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ring_step_control")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True, help="band code of the run")
    parser.add_argument("--vctrl", type=float, required=True, help="held vctrl in V")
    parser.add_argument("--target", type=float, default=384e6, help="frequency in Hz that sets the step")
    parser.add_argument("--stop", type=float, default=STOP, help="run length in s (default 2 us)")
    parser.add_argument("--dir", help="run folder (default build/run/ring_step_control/CORNER)")
    parser.add_argument("--settings", help="comma-separated labels of SETTINGS to run (default all)")
    args, _ = parser.parse_known_args(argv)
    chosen = args.settings.split(",") if args.settings else list(SETTINGS)
    unknown = [label for label in chosen if label not in SETTINGS]
    if unknown:
        sys.exit(f"ring_step_control: unknown settings {', '.join(unknown)}")
    folder = Path(args.dir or Path(__file__).resolve().parents[2] / "build" / "run" / "ring_step_control" / args.corner)
    bench = Bench("vco", CELLS, ["--corner", args.corner, "--dir", str(folder)])
    for number, label in enumerate(chosen):
        options, points = SETTINGS[label]
        name = f"ring_{number}"
        log = bench.simulate(f"customquadclock ring step control {label}", deck(
            bench, args.band, args.vctrl, options, points, args.target, f"{name}.txt", args.stop), name)
        freqs = windows(folder, f"{name}.txt", bench.vdd, args.stop)
        iterations = measure.number(_iterations(log), "iterations")
        drift = 1e6 * (freqs[-1] / freqs[0] - 1)
        spread = 1e6 * np.std(freqs) / np.mean(freqs)
        print(f"{args.corner}  {label:<10} first {freqs[0]:9.4f} MHz  last {freqs[-1]:9.4f} MHz  "
              f"drift {drift:+6.0f} ppm  spread {spread:4.0f} ppm rms  {iterations:.0f} iterations", flush=True)


def _iterations(log):
    for line in log.splitlines():
        if line.strip().startswith("Total iterations"):
            return line.split("=")[1]
    raise SimulationError("the run's log holds no iteration count")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"ring_step_control: {error}")
