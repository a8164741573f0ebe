# ----------------------------------------------------------------------------
# test_prescaler_drawn.py   Set-up of the drawn prescaler bench
# ----------------------------------------------------------------------------
import pytest

from cqc.benches.prescaler import OUT_WIRE, _fixed, make_drawn_bench
from cqc.run import SimulationError


def test_drawn_bench_refuses_to_run_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError, match="extracted netlist"):
        make_drawn_bench(["--dir", str(tmp_path)])


def test_drawn_bench_refuses_a_netlist_without_the_prescaler(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt cqc_d2s vdd vss inp inn out\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": header,
                        "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SimulationError, match="no cqc_prescaler"):
        make_drawn_bench([])


def test_out_wire_in_every_deck():
    # The block's extraction ends at its out pin, so every deck loads out with the wire beyond it
    assert _fixed(False).endswith(OUT_WIRE)
    assert _fixed(True).endswith(OUT_WIRE)
