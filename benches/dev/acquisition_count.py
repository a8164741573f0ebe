# ----------------------------------------------------------------------------
# acquisition_count.py   The model's acquisition count against the filter's capacitor and the aims
# ----------------------------------------------------------------------------
# A study on the model alone (no simulation): from a block-run parameter file, the reference
# cycles that the acquisition run of cqc.benches.acquisition would be given (the model's first
# 20 cycles within the lock aim, the last three within the quiet aim, from the run's start),
# with the filter's C1 and R scaled, beside the bandwidth, phase margin and peaking of each
# mode. It judges nothing.
#
#   python3 benches/dev/acquisition_count.py build/run/lock/tt/parameters.json
import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cqc import model  # noqa: E402
from cqc.benches.acquisition import JUDGED, QUIET, START_PHASE  # noqa: E402
from cqc.benches.loop import setting_from  # noqa: E402

START_FREQ = 0.0185       # the starts of the acquisition runs at tt at commit 2b48919 lay 1.79 to 2.13 % fast
CYCLES     = 250


def count(params, mode, lock_aim, quiet_aim):
    """Reference cycles to the end of the model's first 20-cycle window within both aims."""
    setting = setting_from(params, mode)
    c0, c1, c2 = setting.curve
    wanted, level = setting.target * (1 + START_FREQ), setting.vctrl
    for _ in range(30):
        x = level - params.vdd / 2
        level -= (c0 + c1 * x + c2 * x * x - wanted) / (c1 + 2 * c2 * x)
    errors = np.asarray(model.step_response(params, mode, setting.trim, level, level, START_PHASE, CYCLES))
    for first in range(errors.size - JUDGED + 1):
        end = first + JUDGED
        if np.max(np.abs(errors[first:end])) <= lock_aim and np.max(np.abs(errors[end - QUIET:end])) <= quiet_aim:
            return end
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="block-run parameter file (parameters.json of a loop or model run)")
    args = parser.parse_args()
    base = model.Parameters.load(args.parameters)
    print("C1 x  R x  | mode: bandwidth, phase margin, peaking, count at 70 / 20 ps")
    for c1_scale, r_scale in [(1, 1), (0.75, 1), (0.6, 1), (0.5, 1), (0.6, 1.1), (0.5, 1.2)]:
        params = dataclasses.replace(base, c1_f=base.c1_f * c1_scale, r_ohm=base.r_ohm * r_scale)
        parts = []
        for mode in (0, 1):
            setting = setting_from(params, mode)
            k = model.loop_constant(params, mode, setting.trim)
            _, margin, peaking = model.margins(k, params.r_ohm, params.c1_f, params.c2_f, params.vco_lag_s[mode])
            parts.append(f"{mode}: {model.bandwidth_mhz(params, mode, setting.trim):.2f} MHz, {margin:.0f} deg, "
                         f"{peaking:.1f} dB, {count(params, mode, 70e-12, 20e-12)}")
        print(f"{c1_scale:<5} {r_scale:<4} | " + " | ".join(parts))
    print("lock / quiet aim (ps) | counts of both modes at the file's filter")
    for lock_aim, quiet_aim in [(70, 20), (85, 25), (100, 30)]:
        print(f"{lock_aim} / {quiet_aim} | " + ", ".join(str(count(base, mode, lock_aim * 1e-12, quiet_aim * 1e-12))
                                                   for mode in (0, 1)))


if __name__ == "__main__":
    main()
