# ----------------------------------------------------------------------------
# make_logic_corners.py   Writes the ss and ff plant parameters
# ----------------------------------------------------------------------------
import sys
from dataclasses import replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from cqc import model  # noqa: E402

# VCO figures of the vco bench at each corner (schematic, split-header converter at commit b1bbf62), against tt:
# the lowest and highest band at vdd/2, and the midpoint of the smallest and largest window Kvco.
MID_LOW_MHZ  = {"tt": 309.8, "ss": 265.0, "ff": 374.5}
MID_HIGH_MHZ = {"tt": 723.5, "ss": 615.3, "ff": 831.4}
KVCO_SCALE   = {"ss": 214.0 / 250.0, "ff": 262.5 / 250.0}

# Smaller side of the prescaler's lock range (prescaler bench, schematic), both modes
LOCK_HALF = {"ss": [0.22, 0.23], "ff": [0.09, 0.09]}

CORNERS = {"ss": (1.14, 125.0), "ff": (1.26, -40.0)}


def corner(name):
    """typical() moved to a corner by the recorded VCO and prescaler figures.

    The filter, the prescaler's free-running curves, the sampler and the
    injection shift keep their typical values, since no corner run of them
    is recorded.
    """
    params = model.typical()
    vdd, temp = CORNERS[name]
    span = (vdd / 2 - model.WINDOW_V) / (params.vdd / 2 - model.WINDOW_V)
    slope = KVCO_SCALE[name] * span
    low_scale = MID_LOW_MHZ[name] / MID_LOW_MHZ["tt"]
    high_scale = MID_HIGH_MHZ[name] / MID_HIGH_MHZ["tt"]

    bands = []
    for band, (low, mid, high) in enumerate(params.band_mhz):
        scale = low_scale + (high_scale - low_scale) * band / (model.BANDS - 1)
        centre = mid * scale
        bands.append([round(centre - (mid - low) * slope, 1), round(centre, 1),
                      round(centre + (high - mid) * slope, 1)])

    # Drift is relative to the corner's own temperature
    at_corner = model.drift(params, temp)
    drift = [round(ratio / at_corner, 4) for ratio in params.drift_ratio]

    return replace(
        params, corner=name, vdd=vdd, temp=temp, band_mhz=bands, drift_ratio=drift,
        pump_ua=[[current * vdd / params.vdd for current in row] for row in params.pump_ua],
        force_v=[model.WINDOW_V, round(vdd / 2, 3), round(vdd - model.WINDOW_V, 3)],
        lock_half=LOCK_HALF[name],
    )


def main():
    for name in CORNERS:
        corner(name).save(HERE / f"logic_{name}.json")


if __name__ == "__main__":
    main()
