# ----------------------------------------------------------------------------
# vco_integration.py   The ring's frequency under the vco bench's and the loop bench's solver settings
# ----------------------------------------------------------------------------
# Runs the vco bench's sweep deck at two points (band 4 at 0.60 V and band 11 at 0.65 V, near
# the two lock settings at tt) with 20 ns of settling and five cycles measured, under the
# trapezoidal rule with a 1e10 ohm shunt (the vco bench) and under Gear's second order with a
# 1e9 ohm shunt and gmin of 1e-11 (the loop bench's earlier first setting), each at 50 and at
# 400 points a period, and under the trapezoidal rule with the acquisition runs' looser charge and
# current tolerances (chgtol 1e-13, abstol 1e-10) at 25, 50 and 400 points a period, and with
# those and xmu = 0.4 at 50 points.
# Development script, outside sign-off:
#
#   python3 benches/dev/vco_integration.py --corner ff
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cqc.bench import Bench                               # noqa: E402
from cqc.benches import vco                               # noqa: E402
from cqc.run import SimulationError                       # noqa: E402

POINTS = [(4, 0.60), (11, 0.65)]
SETTINGS = {
    "trap, 1e10 ohm": ".option method=trap rshunt=1e10",
    "gear 2, 1e9 ohm, gmin 1e-11": ".option method=gear maxord=2 rshunt=1e9 gmin=1e-11",
    "trap, 1e10 ohm, loose": ".option method=trap rshunt=1e10 chgtol=1e-13 abstol=1e-10",
    "trap, xmu 0.4, loose": ".option method=trap xmu=0.4 rshunt=1e10 chgtol=1e-13 abstol=1e-10",
}
# Points a period at which each setting runs
STEPS = {"trap, 1e10 ohm": (50, 400), "gear 2, 1e9 ohm, gmin 1e-11": (50, 400), "trap, 1e10 ohm, loose": (25, 50, 400),
         "trap, xmu 0.4, loose": (50,)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vco_integration")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/run/vco_integration/CORNER)")
    parser.add_argument("--settings", help="comma-separated labels of SETTINGS to run (default all)")
    args, _ = parser.parse_known_args(argv)
    chosen = args.settings.split(",") if args.settings else list(SETTINGS)
    unknown = [label for label in chosen if label not in SETTINGS]
    if unknown:
        sys.exit(f"vco_integration: unknown settings {', '.join(unknown)}")
    folder = Path(args.dir or Path(__file__).resolve().parents[2] / "build" / "run" / "vco_integration" / args.corner)
    vco.CYCLES = 5
    rows = {}
    for label, options in ((label, SETTINGS[label]) for label in chosen):
        for steps in STEPS[label]:
            vco.STEPS = steps
            vco.OPTIONS = options
            bench = Bench("vco", vco.CELLS, ["--corner", args.corner, "--dir", str(folder)])
            tag = (f"{'trap' if 'trap' in options else 'gear'}{'_xmu' if 'xmu' in options else ''}"
                   f"{'_loose' if 'loose' in label else ''}_{steps}")
            rows[(label, steps)] = vco.sweep(bench, POINTS, tag, settle=20e-9)
    for (label, steps), freqs in rows.items():
        print(f"{args.corner}  {label:<28} {steps:>3} points a period  " +
              "  ".join(f"band {b} at {v:.2f} V {f:8.3f} MHz" for (b, v), f in freqs.items()))


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"vco_integration: {error}")
