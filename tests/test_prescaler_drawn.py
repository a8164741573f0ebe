# ----------------------------------------------------------------------------
# test_prescaler_drawn.py   Set-up of the drawn prescaler bench
# ----------------------------------------------------------------------------
import pytest

from cqc.bench import Bench
from cqc.benches import prescaler
from cqc.benches.prescaler import OUT_WIRE, fixed, make_drawn_bench
from cqc.run import SimulationError


def test_drawn_bench_refuses_to_run_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError, match="extracted netlist"):
        make_drawn_bench(["--dir", str(tmp_path)])


def test_drawn_bench_refuses_a_netlist_without_the_prescaler(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt cqc_d2s vdd vss pd inp inn out\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": header,
                        "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SimulationError, match="no cqc_prescaler"):
        make_drawn_bench([])


def test_out_wire_in_every_deck():
    # The block's extraction ends at its out pin, so every deck loads out with the wire beyond it
    assert fixed(False).endswith(OUT_WIRE)
    assert fixed(True).endswith(OUT_WIRE)


# ----------------------------------------------------------------------------
# Extracted wiring and the schematic's second run
# ----------------------------------------------------------------------------

EXTRACTED = """* cqc_prescaler, extracted by Magic
.subckt cqc_prescaler vdd vss tail_a tail_b gate_a gate_b
X0 tail_a gate_a vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 tail_a vss 1.5e-15
Cw1 tail_a gate_a 0.5f
Cw2 tail_b vss 2.25e-15
Cw3 gate_b vdd 4e-15
.ends
"""

SCHEMATIC = """.subckt cqc_prescaler vdd vss tail_a tail_b gate_a gate_b
XMIA tail_a gate_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_wiring_sums_every_capacitor_on_the_net():
    wiring = prescaler.wiring_ff(EXTRACTED, prescaler.INJECTION_NETS)
    assert wiring == pytest.approx({"tail_a": 2.0, "tail_b": 2.25, "gate_a": 0.5, "gate_b": 4.0})


def test_wiring_refuses_a_net_with_no_capacitor():
    with pytest.raises(SimulationError, match="no capacitance on gate_b"):
        prescaler.wiring_ff(EXTRACTED.replace("Cw3 gate_b vdd 4e-15\n", ""), prescaler.INJECTION_NETS)


def test_wiring_refuses_an_unparsed_value():
    with pytest.raises(SimulationError, match="unparsed capacitance"):
        prescaler.wiring_ff(EXTRACTED.replace("4e-15", "4e-15x"), prescaler.INJECTION_NETS)


def test_extraction_is_told_from_the_schematic():
    assert prescaler.is_extracted(EXTRACTED)
    assert not prescaler.is_extracted(SCHEMATIC)
    with pytest.raises(SimulationError, match="no .subckt cqc_prescaler"):
        prescaler.is_extracted(".subckt cqc_d2s a b\n.ends\n")


def test_schematic_twin_swaps_only_the_prescaler(tmp_path, monkeypatch):
    monkeypatch.setattr(prescaler, "leaf", lambda cell: SCHEMATIC)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt cqc_d2s a b\n.ends\n" + EXTRACTED)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": header,
                        "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    bench = Bench("prescaler", [], [])
    bench.has_sampler = False
    twin = prescaler.schematic_twin(bench)
    assert twin.folder == tmp_path / "schematic"
    assert "XMIA" in twin.netlist and "Cw0" not in twin.netlist and "cqc_d2s" in twin.netlist
    assert (twin.folder / "cells.spice").read_text() == twin.netlist
    assert bench.netlist.count("Cw0") == 1


# ----------------------------------------------------------------------------
# Parallel devices of the extraction
# ----------------------------------------------------------------------------

FINGERS = """.subckt cqc_d2s vdd vss inp
X0 vdd inp vdd vdd sg13_lv_pmos w=1u l=1u
X1 vdd inp vdd vdd sg13_lv_pmos w=1u l=1u
.ends
.subckt cqc_prescaler vdd vss ipre vring gate6
X0 vdd ipre vring vdd sg13_lv_pmos ad=0.19p as=0.19p w=1u l=1u
X1 vring gate6 vdd vdd sg13_lv_pmos ad=0.19p as=0.19p w=1u l=1u
X2 vdd ipre vring vdd sg13_lv_pmos ad=0.19p as=0.19p w=1u l=1u
X3 vdd ipre vring vdd sg13_lv_pmos ad=0.34p as=0.19p w=1u l=1u
X4 vring gate6 vdd vdd sg13_lv_pmos ad=0.19p as=0.19p w=1u l=1u m=2
X5 vring gate6 vdd vdd sg13_lv_pmos ad=0.19p as=0.19p w=1u l=1u m=2
X6 vdd ipre vring vdd sg13_lv_pmos ad=0.19p as=0.19p
+ w=1u l=1u
X7 vdd ipre vring vdd sg13_lv_pmos ad=0.19p as=0.19p w=1u l=1u
C0 vring vss 1f
C1 vring vss 1f
.ends
"""


def test_fold_counts_identical_parallel_devices():
    folded = prescaler.subckt(prescaler.fold_parallel(FINGERS), "cqc_prescaler").splitlines()
    assert "X0 vdd ipre vring vdd sg13_lv_pmos ad=0.19p as=0.19p w=1u l=1u m=3" in folded
    assert not any(line.startswith(("X2 ", "X7 ")) for line in folded)
    # Other geometry, an m already given and a continued line stay as drawn
    assert "X1 vring gate6 vdd vdd sg13_lv_pmos ad=0.19p as=0.19p w=1u l=1u" in folded
    assert "X3 vdd ipre vring vdd sg13_lv_pmos ad=0.34p as=0.19p w=1u l=1u" in folded
    assert sum(line.startswith(("X4 ", "X5 ")) for line in folded) == 2
    assert "X6 vdd ipre vring vdd sg13_lv_pmos ad=0.19p as=0.19p" in folded and "+ w=1u l=1u" in folded
    assert sum(line.startswith("C") for line in folded) == 2


def test_fold_leaves_other_cells_alone():
    folded = prescaler.fold_parallel(FINGERS)
    assert prescaler.subckt(folded, "cqc_d2s") == prescaler.subckt(FINGERS, "cqc_d2s")
    assert prescaler.fold_parallel(SCHEMATIC) == SCHEMATIC


def test_extracted_option_refused_under_signoff(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(EXTRACTED)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": header,
                        "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SimulationError, match="outside signoff"):
        prescaler.make_bench(["--extracted", str(netlist)])


def test_extracted_option_refuses_a_schematic(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    with pytest.raises(SimulationError, match="no extracted capacitance"):
        prescaler.make_bench(["--dir", str(tmp_path / "run"), "--extracted", str(schematic)])
