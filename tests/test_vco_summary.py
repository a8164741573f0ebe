# ----------------------------------------------------------------------------
# test_vco_summary.py   Band-table figures of the vco bench
# ----------------------------------------------------------------------------
import pytest

from cqc.benches import vco
from cqc.run import SimulationError

VDD = 1.2


def table(start=300.0, step=0.05, kvco=340.0, changes=None):
    """Bands spaced by a ratio, each linear in vctrl with slope kvco."""
    low, mid, high = vco.window(VDD)
    rows = {}
    for band in range(vco.BANDS):
        centre = start * (1 + step) ** band
        for vctrl in (low, mid, high):
            rows[(band, vctrl)] = centre + kvco * (vctrl - mid)
    rows.update(changes or {})
    return rows


def test_known_band_table():
    figures = vco.summary(table(), VDD)
    low, mid, high = vco.window(VDD)
    assert figures["f_min_mhz"] == pytest.approx(300.0 - 340.0 * 0.3)
    assert figures["f_max_mhz"] == pytest.approx(300.0 * 1.05 ** 15 + 340.0 * 0.3)
    assert figures["step_max_pct"] == pytest.approx(5.0)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(340.0)
    assert figures["f_low_band_mid_mhz"] == pytest.approx(300.0)
    assert figures["f_high_band_mid_mhz"] == pytest.approx(300.0 * 1.05 ** 15)
    top = 300.0 * 1.05 ** 14 + 340.0 * 0.3
    bottom = 300.0 * 1.05 ** 15 - 340.0 * 0.3
    assert figures["overlap_min_pct"] == pytest.approx(100 * (top / bottom - 1))


@pytest.mark.parametrize("band", [2, 12])
def test_smallest_overlap_is_found_at_either_end(band):
    low, mid, high = vco.window(VDD)
    rows = table()
    base = vco.summary(rows, VDD)["overlap_min_pct"]
    rows[(band, high)] -= 120.0
    assert vco.summary(rows, VDD)["overlap_min_pct"] < base - 3


@pytest.mark.parametrize("slow, fast", [(3, 9), (9, 3)])
def test_kvco_extremes_in_both_orders(slow, fast):
    low, mid, high = vco.window(VDD)
    rows = table()
    rows[(slow, high)] -= 30.0
    rows[(fast, high)] += 30.0
    figures = vco.summary(rows, VDD)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(340.0 - 30.0 / 0.6)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(340.0 + 30.0 / 0.6)


def test_bands_out_of_order_raise():
    low, mid, high = vco.window(VDD)
    rows = table()
    rows[(7, mid)] = rows[(6, mid)] - 1.0
    with pytest.raises(SimulationError):
        vco.summary(rows, VDD)


def test_missing_point_raises():
    low, mid, high = vco.window(VDD)
    rows = table()
    del rows[(4, low)]
    with pytest.raises(KeyError):
        vco.summary(rows, VDD)


# ----------------------------------------------------------------------------
# Power near 576 MHz and run temperatures
# ----------------------------------------------------------------------------

def power_rows(step=0.05):
    """Each point's (MHz, ring mW, D2S mW), with power proportional to frequency."""
    return {point: (mhz, mhz / 400.0, mhz / 500.0) for point, mhz in table(step=step).items()}


def test_power_is_interpolated_at_576_mhz():
    ring, d2s, band, vctrl = vco.power_at(power_rows(), VDD)
    low, mid, high = vco.window(VDD)
    assert band == min(range(vco.BANDS), key=lambda b: abs(300.0 * 1.05 ** b - 576.0))
    assert ring == pytest.approx(576.0 / 400.0)
    assert d2s == pytest.approx(576.0 / 500.0)
    assert vctrl == pytest.approx(mid + (576.0 - 300.0 * 1.05 ** band) / 340.0)


def test_power_out_of_reach_raises():
    with pytest.raises(SimulationError):
        vco.power_at(power_rows(step=0.01), VDD)


@pytest.mark.parametrize("found", [[27.0, 27.0, -40.0], [27.0, 125.0, -40.0], [27.0, 27.0]])
def test_wrong_run_temperature_raises(found):
    log = "".join(f"Doing analysis at TEMP = {t:f} and TNOM = 27.000000\n" for t in found)
    with pytest.raises(SimulationError):
        vco.check_temperatures(log, [27.0, -40.0, 125.0], "deck")


def test_right_run_temperatures_pass():
    log = "".join(f"Doing analysis at TEMP = {t:f} and TNOM = 27.000000\n" for t in (27.0, -40.0, 125.0))
    vco.check_temperatures(log, [27.0, -40.0, 125.0], "deck")
