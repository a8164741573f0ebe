# ----------------------------------------------------------------------------
# test_buffer_tune.py   Band and control-voltage search of the buffer bench
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from cqc.benches import buffer
from cqc.run import SimulationError

VDD = 1.2
MIDDLE = VDD / 2


class Ladder:
    """Bands spaced by a ratio at vdd/2, each linear in vctrl; records every probed point."""

    def __init__(self, start=280.0, ratio=1.066, kvco=340.0, steps=None):
        self.start, self.ratio, self.kvco = start, ratio, kvco
        self.steps = steps or {}
        self.probed = []

    def mhz(self, band, vctrl):
        centre = self.start * self.ratio ** band * self.steps.get(band, 1.0)
        return centre + self.kvco * (vctrl - MIDDLE)

    def __call__(self, bench, points, name):
        self.probed += [(band, vctrl) for band, vctrl, _ in points]
        return {(band, vctrl): self.mhz(band, vctrl) for band, vctrl, _ in points}

    def nearest(self, target):
        return min(range(16), key=lambda band: abs(self.mhz(band, MIDDLE) / target - 1))


def bench(corner="tt"):
    return SimpleNamespace(vdd=VDD, corner=corner)


def check(ladder, settings, corner="tt"):
    """Each mode on its target, on the nearest band or on a start band close to vdd/2."""
    starts = buffer.START_BANDS.get(corner, ())
    for mode, (band, vctrl) in settings.items():
        target = buffer.TARGET_MHZ[mode]
        kept = starts and band == starts[mode] and abs(vctrl - MIDDLE) <= buffer.KEEP_V
        assert kept or band == ladder.nearest(target)
        assert ladder.mhz(band, vctrl) == pytest.approx(target, rel=1e-6)


# ----------------------------------------------------------------------------
# Known ladders
# ----------------------------------------------------------------------------

def placed(corner, offset=1.01, kvco=340.0):
    """A ladder whose start bands sit at offset times their targets at vdd/2."""
    low, high = buffer.START_BANDS[corner]
    ratio = 1.5 ** (1 / (high - low))
    return Ladder(start=384.0 * offset / ratio ** low, ratio=ratio, kvco=kvco)


@pytest.mark.parametrize("corner", sorted(buffer.START_BANDS))
def test_start_bands_take_four_points(corner):
    ladder = placed(corner)
    settings, unreached, _ = buffer.tune(bench(corner), ladder)
    check(ladder, settings, corner)
    assert [settings[mode][0] for mode in (0, 1)] == list(buffer.START_BANDS[corner])
    assert not unreached
    assert len(ladder.probed) == 4


@pytest.mark.parametrize("start", [230.0, 250.0, 280.0, 330.0, 372.0])
def test_slow_and_fast_ladders_move_to_the_nearest_band(start):
    ladder = Ladder(start=start, kvco=340.0 * start / 280.0)
    settings, unreached, _ = buffer.tune(bench("a corner without start bands"), ladder)
    check(ladder, settings)
    assert not unreached


def test_uneven_step_is_followed():
    ladder = Ladder(steps={4: 1.03})
    settings, _, _ = buffer.tune(bench(), ladder)
    check(ladder, settings)


def test_start_band_is_kept_near_the_middle():
    ladder = placed("tt", offset=1.04)
    settings, _, _ = buffer.tune(bench(), ladder)
    assert settings[0][0] == 4
    assert ladder.nearest(384.0) == 3
    check(ladder, settings)
    assert len(ladder.probed) == 4


def test_start_band_far_from_the_middle_is_left():
    ladder = placed("tt", offset=1.2)
    settings, _, _ = buffer.tune(bench(), ladder)
    assert settings[0][0] == ladder.nearest(384.0) == 1
    assert settings[1][0] == ladder.nearest(576.0) == 8
    check(ladder, settings)
    assert len(ladder.probed) == 6


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_target_beyond_the_top_band_is_unreached():
    ladder = Ladder(start=150.0, kvco=200.0)
    settings, unreached, _ = buffer.tune(bench(), ladder)
    assert settings[1][0] == 15
    assert settings[1][1] == pytest.approx(VDD - buffer.WINDOW_V)
    assert len(unreached) == 1 and "576 MHz" in unreached[0]


def test_falling_band_is_refused():
    with pytest.raises(SimulationError, match="does not rise"):
        buffer.tune(bench(), Ladder(kvco=-340.0))


def test_flat_ladder_is_refused():
    with pytest.raises(SimulationError, match="ladder does not rise"):
        buffer.tune(bench(), Ladder(ratio=1.0))
