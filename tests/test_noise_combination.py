# ----------------------------------------------------------------------------
# test_noise_combination.py   Hajimiri-Lee combination and noise tables
# ----------------------------------------------------------------------------
import math
from types import SimpleNamespace

import numpy as np
import pytest

from cqc import noise, oscillator_noise
from cqc.run import SimulationError

CARRIER     = 576e6
FREQUENCIES = np.geomspace(1e2, 1e10, 81)
OFFSETS     = np.array([1e4, 1e5, 1e6, 1e7])
AMPLITUDE   = 6e12
AVERAGE     = 1e12


def cosine_isf(points=200):
    phase = (np.arange(points) + 0.5) / points
    return phase, AMPLITUDE * np.cos(2 * math.pi * phase) + AVERAGE


def stationary(white, flicker=0.0, points=16):
    row = white + flicker / FREQUENCIES
    return np.arange(points) / points, np.tile(row, (points, 1))


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------

def test_white_noise_gives_the_rms_of_the_isf():
    phase, values = cosine_isf()
    bias_phase, density = stationary(1e-22)
    result = oscillator_noise.ring_phase_density(phase, values, bias_phase, FREQUENCIES, density, CARRIER,
                                                 OFFSETS, nodes=8, grid_points=2000)
    rms_squared = AMPLITUDE ** 2 / 2 + AVERAGE ** 2
    expected = 8 * rms_squared * 1e-22 / (2 * math.pi * OFFSETS) ** 2
    assert result == pytest.approx(expected, rel=1e-3)


def test_flicker_noise_is_converted_by_the_average_of_the_isf():
    """Noise at the offset goes through the ISF's average, and the harmonics take the level at the carrier."""
    phase, values = cosine_isf()
    bias_phase, density = stationary(1e-22, 1e-15)
    result = oscillator_noise.ring_phase_density(phase, values, bias_phase, FREQUENCIES, density, CARRIER,
                                                 OFFSETS, nodes=1, grid_points=2000)
    converted = AVERAGE ** 2 * (1e-22 + 1e-15 / OFFSETS)
    harmonics = AMPLITUDE ** 2 / 2 * (1e-22 + 1e-15 / CARRIER)
    assert result == pytest.approx((converted + harmonics) / (2 * math.pi * OFFSETS) ** 2, rel=1e-3)


def test_noise_in_half_the_cycle_weights_the_isf_there():
    phase, values = cosine_isf(400)
    bias_phase = (np.arange(400) + 0.5) / 400
    density = np.outer(np.where(bias_phase < 0.5, 1e-22, 0.0), np.ones(FREQUENCIES.size))
    result = oscillator_noise.ring_phase_density(phase, values, bias_phase, FREQUENCIES, density, CARRIER,
                                                 OFFSETS, nodes=1, grid_points=4000)
    inside = AMPLITUDE ** 2 / 4 + AVERAGE ** 2 / 2
    assert result == pytest.approx(inside * 1e-22 / (2 * math.pi * OFFSETS) ** 2, rel=2e-2)


def test_density_rows_must_match_the_bias_points():
    phase, values = cosine_isf()
    _, density = stationary(1e-22, points=16)
    with pytest.raises(oscillator_noise.NoiseError, match="bias points"):
        oscillator_noise.ring_phase_density(phase, values, np.arange(12) / 12, FREQUENCIES, density, CARRIER,
                                            OFFSETS, nodes=8)


def test_isf_phases_out_of_order_are_refused():
    phase, values = cosine_isf()
    bias_phase, density = stationary(1e-22)
    with pytest.raises(oscillator_noise.NoiseError, match="phases"):
        oscillator_noise.ring_phase_density(phase[::-1], values, bias_phase, FREQUENCIES, density, CARRIER,
                                            OFFSETS, nodes=8)


def test_offsets_beyond_the_noise_sweep_are_refused():
    phase, values = cosine_isf()
    bias_phase, density = stationary(1e-22)
    with pytest.raises(oscillator_noise.NoiseError, match="outside"):
        oscillator_noise.ring_phase_density(phase, values, bias_phase, FREQUENCIES, density, CARRIER,
                                            [50.0], nodes=8)


def test_periodic_interpolation_wraps_at_one():
    grid = np.array([0.0, 0.95])
    assert oscillator_noise.periodic(np.array([0.1, 0.9]), np.array([1.0, 3.0]), grid) == pytest.approx([2.0, 2.5])


# ----------------------------------------------------------------------------
# Noise tables
# ----------------------------------------------------------------------------

def table_text(frequencies=FREQUENCIES, amplitude=1e-11):
    return "".join(f" {f:.10e}  {amplitude:.10e} \n" for f in frequencies)


def test_a_good_noise_table_is_read_as_a_squared_density(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(table_text())
    frequencies, density = oscillator_noise.read_noise(path)
    assert frequencies == pytest.approx(FREQUENCIES)
    assert density == pytest.approx(np.full(FREQUENCIES.size, 1e-22))


@pytest.mark.parametrize("fault", ["truncated", "garbled", "short sweep", "nan", "empty", "missing"])
def test_bad_noise_tables_are_refused(tmp_path, fault):
    text = table_text()
    if fault == "truncated":
        text = text[: len(text) // 2 + 9]
    elif fault == "garbled":
        text = text.replace("e-11", "x-11", 1)
    elif fault == "short sweep":
        text = table_text(FREQUENCIES[:-10])
    elif fault == "nan":
        text = text.replace("1.0000000000e-11", "nan", 1)
    elif fault == "empty":
        text = ""
    path = tmp_path / "table.dat"
    if fault != "missing":
        path.write_text(text)
    with pytest.raises(SimulationError):
        oscillator_noise.read_noise(path)


# ----------------------------------------------------------------------------
# Instances by port name
# ----------------------------------------------------------------------------

PUMP_HEADER = (".subckt cqc_cp vdd vss pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1\n"
               "+ icp vlo vmid vhi vctrl\n.ends\n")


def test_instance_follows_the_subckt_header():
    nets = {port: f"n_{port}" for port in noise.subckt_ports(PUMP_HEADER, "cqc_cp")}
    line = noise.instance(PUMP_HEADER, "cqc_cp", "xpump", nets)
    assert line.split()[0] == "xpump" and line.split()[-1] == "cqc_cp"
    assert line.split()[9:13] == ["n_trim0", "n_trim1", "n_trim2", "n_trim3"]
    assert line.split()[-2] == "n_vctrl"


def test_instance_with_an_undriven_port_is_refused():
    nets = {port: port for port in noise.subckt_ports(PUMP_HEADER, "cqc_cp") if port != "vmid"}
    with pytest.raises(SimulationError, match="vmid"):
        noise.instance(PUMP_HEADER, "cqc_cp", "xpump", nets)


def test_pump_with_a_three_bit_trim_is_refused():
    header = PUMP_HEADER.replace(" trim3", "")
    bench = SimpleNamespace(netlist=header, vdd=1.2)
    with pytest.raises(SimulationError, match="4-bit"):
        noise.pump_lines(bench, 1, 7, "vctrl", up=1, dn=1)


def test_missing_subckt_is_refused():
    with pytest.raises(SimulationError, match="cqc_lf"):
        noise.subckt_ports(PUMP_HEADER, "cqc_lf")
