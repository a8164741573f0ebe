# ----------------------------------------------------------------------------
# test_pump_trim.py   Design ratios and table figures of the pump trim
# ----------------------------------------------------------------------------
import pytest

from cqc.benches.pump import design_ratio, table_figures

TABLE = (0.650, 0.693, 0.737, 0.780, 0.833, 0.889, 0.944, 1.000,
         1.067, 1.138, 1.209, 1.280, 1.333, 1.422, 1.511, 1.600)


def test_design_ratio_matches_the_table():
    for trim, ratio in enumerate(TABLE):
        assert design_ratio(trim) == pytest.approx(ratio, abs=1e-3)


def test_design_ratio_rejects_codes_outside_four_bits():
    for trim in (-1, 16):
        with pytest.raises(ValueError):
            design_ratio(trim)


def test_exact_table_has_no_error():
    step, error = table_figures([design_ratio(k) for k in range(16)])
    assert step == pytest.approx(100 * (design_ratio(4) / design_ratio(3) - 1))
    assert step < 7
    assert error == pytest.approx(0, abs=1e-9)


def test_worst_error_keeps_its_sign_in_both_orders():
    low = [design_ratio(k) for k in range(16)]
    high = list(low)
    low[3] *= 0.97
    low[12] *= 1.01
    high[3] *= 0.99
    high[12] *= 1.03
    assert table_figures(low)[1] == pytest.approx(-3.0)
    assert table_figures(high)[1] == pytest.approx(3.0)


def test_worst_step_is_found_in_both_orders():
    ratios = [design_ratio(k) for k in range(16)]
    first, last = list(ratios), list(ratios)
    first[1] *= 1.05
    last[15] *= 1.05
    assert table_figures(first)[0] == pytest.approx(100 * (first[1] / first[0] - 1))
    assert table_figures(last)[0] == pytest.approx(100 * (last[15] / last[14] - 1))


def test_a_doubled_code_is_a_large_error():
    ratios = [design_ratio(k) for k in range(16)]
    ratios[15] *= 2
    assert table_figures(ratios)[1] == pytest.approx(100.0)


def test_bad_tables_fail():
    ratios = [design_ratio(k) for k in range(16)]
    with pytest.raises(ValueError):
        table_figures(ratios[:15])
    with pytest.raises(ValueError):
        table_figures(ratios[:15] + [0.0])
    swapped = list(ratios)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    with pytest.raises(ValueError):
        table_figures(swapped)
