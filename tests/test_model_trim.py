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


# Hand-worked: mode 1 aims at 256 x 91 = 23296 and mode 0 at 256 x 136 = 34816.
@pytest.mark.parametrize("mode, low, high, expected", [
    (1, 209, 300, 7),     # D = 91: 256 x 91 is exact
    (0, 190, 326, 7),     # D = 136: exact
    (1, 150, 210, 14),    # D = 60: 387 x 60 = 23220 beats 364 x 60 and 410 x 60
    (0, 100, 290, 1),     # D = 190: 178 x 190 = 33820 (996 off) beats 189 x 190 = 35910 (1094 off)
    (1, 100, 158, 15),    # D = 58: 410 x 58 = 23780, 484 off, inside 23296 / 16 = 1456
    (1, 100, 240, 0),     # D = 140: 167 x 140 = 23380, 84 off
])
def test_picks_the_hand_worked_code(mode, low, high, expected):
    assert model.pump_trim_for(mode, low, high) == expected


@pytest.mark.parametrize("mode, low, high", [
    (1, 200, 200),        # D = 0
    (1, 210, 205),        # D < 0
    (1, 100, 140),        # D = 40: 410 x 40 = 16400, 6896 off
    (1, 100, 250),        # D = 150: 167 x 150 = 25050, 1754 off
    (0, 100, 160),        # D = 60: 410 x 60 = 24600, 10216 off
])
def test_fails_beyond_the_table(mode, low, high):
    assert model.pump_trim_for(mode, low, high) is None
