# ----------------------------------------------------------------------------
# test_model_trim.py   Pump trim table and the gain check's rule
# ----------------------------------------------------------------------------
import pytest

from cqc import model

TABLE = (0.650, 0.693, 0.737, 0.780, 0.833, 0.889, 0.944, 1.000,
         1.067, 1.138, 1.209, 1.280, 1.333, 1.422, 1.511, 1.600)


def test_ratios_follow_the_table():
    for k, ratio in enumerate(TABLE):
        assert model.trim_ratio(k) == pytest.approx(ratio, abs=1.1e-3)
    assert model.TRIM_QUANT[0] == 167 and model.TRIM_QUANT[7] == 256 and model.TRIM_QUANT[15] == 410


# Hand-worked: mode 1 aims at 256 x 70 = 17920 and mode 0 at 256 x 105 = 26880.
@pytest.mark.parametrize("mode, low, high, expected", [
    (1, 209, 279, 7),     # D = 70: 256 x 70 is exact
    (0, 190, 295, 7),     # D = 105: exact
    (1, 150, 196, 14),    # D = 46: 387 x 46 = 17802 beats 364 x 46 and 410 x 46
    (0, 100, 247, 1),     # D = 147: 178 x 147 = 26166 (714 off) beats 189 x 147 = 27783 (903 off)
    (1, 100, 144, 15),    # D = 44: 410 x 44 = 18040, 120 off, inside 17920 / 16 = 1120
    (1, 100, 207, 0),     # D = 107: 167 x 107 = 17869, 51 off
])
def test_picks_the_hand_worked_code(mode, low, high, expected):
    assert model.pump_trim_for(mode, low, high) == expected


@pytest.mark.parametrize("mode, low, high", [
    (1, 200, 200),        # D = 0
    (1, 210, 205),        # D < 0
    (1, 100, 130),        # D = 30: 410 x 30 = 12300, 5620 off
    (1, 100, 215),        # D = 115: 167 x 115 = 19205, 1285 off
    (0, 100, 145),        # D = 45: 410 x 45 = 18450, 8430 off
])
def test_fails_beyond_the_table(mode, low, high):
    assert model.pump_trim_for(mode, low, high) is None
