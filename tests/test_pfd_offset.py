# ----------------------------------------------------------------------------
# test_pfd_offset.py   Netlist edits and figures of the PFD offset script
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

_SPEC = importlib.util.spec_from_file_location(
    "pfd_offset", Path(__file__).resolve().parent.parent / "benches" / "dev" / "pfd_offset.py")
offset = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(offset)

PUMP = """.subckt cqc_cp vdd vss up upb dn dnb vctrl
XM48 vctrl upb pdrain vdd sg13_lv_pmos w=12u l=0.13u ng=1 m=1
XM49 dump up pdrain vdd sg13_lv_pmos w=12u l=0.13u ng=1 m=1
XM50 vctrl dn ndrain vss sg13_lv_nmos w=12u l=0.13u ng=1 m=1
XM51 dump dnb ndrain vss sg13_lv_nmos w=12u l=0.13u ng=1 m=1
.ends
"""

PFD = """.subckt cqc_pfd vdd vss pd ref fb up upb dn dnb
XM61 both_n q_u b1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM65 late0 both_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM66 late0 both_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XM67 late1 late0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM68 late1 late0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XM69 late2 late1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM70 late2 late1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XM71 both_n_late late2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM72 both_n_late late2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XM73 rst both_n_late r1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------

def test_each_switch_gets_its_own_probe():
    edited = offset.probe_switches(PUMP)
    assert "XM48 probe_up upb pdrain" in edited
    assert "XM49 probe_up_dump up pdrain" in edited
    assert "XM50 probe_dn dn ndrain" in edited
    assert "XM51 probe_dn_dump dnb ndrain" in edited
    assert "vprobe_up probe_up vctrl 0" in edited
    assert "vprobe_dn_dump probe_dn_dump dump 0" in edited
    assert edited.index("vprobe_up ") < edited.index(".ends")


def test_missing_switch_fails():
    with pytest.raises(offset.StudyError):
        offset.probe_switches(PUMP.replace("XM50 vctrl dn", "XM50 vctrl dn_other"))


def test_dump_is_tied_inside_the_pump():
    edited = offset.tie_dump(PUMP)
    assert "vtie_dump dump vss {vdd/2}\n.ends" in edited


def test_two_stages_join_both_n_to_the_reset_gate():
    edited = offset.reset_stages(PFD, 2)
    assert "XM65" not in edited and "XM71" not in edited
    assert "Xstage0n late0 both_n vss vss sg13_lv_nmos w=0.3u" in edited
    assert "Xstage1p both_n_late late0 vdd vdd sg13_lv_pmos w=0.45u" in edited
    assert "Xstage2n" not in edited
    assert "XM73 rst both_n_late r1" in edited


def test_six_stages_keep_the_chain_in_order():
    edited = offset.reset_stages(PFD, 6)
    assert edited.count("Xstage") == 12
    assert "Xstage4n late4 late3 vss" in edited
    assert "Xstage5n both_n_late late4 vss" in edited


def test_odd_stages_fail():
    with pytest.raises(offset.StudyError):
        offset.reset_stages(PFD, 3)


def test_pfd_without_the_delay_fails():
    with pytest.raises(offset.StudyError):
        offset.reset_stages(PUMP.replace("cqc_cp", "cqc_pfd"), 4)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_side_charges_in_fc_with_signs_dropped():
    values = {"qup0": 7.0e-15, "qup1": 7.1e-15, "qdn0": -6.9e-15, "qdn1": -7.2e-15}
    found = offset.side_charges(values, 2)
    assert found["up"] == pytest.approx([7.0, 7.1])
    assert found["dn"] == pytest.approx([6.9, 7.2])


def test_missing_side_charge_fails():
    with pytest.raises(offset.StudyError):
        offset.side_charges({"qup0": 1e-15, "qdn1": 1e-15, "qup1": 1e-15}, 2)


def test_deficit_of_a_known_tail():
    widths = [200, 300, 400, 800, 1200]
    line = [0.1 * width / 100 for width in widths]
    short = [0.40, 0.20, 0.05, 0.0, 0.0]
    deficits = offset.deficit(widths, [level - lost for level, lost in zip(line, short)])
    assert deficits == pytest.approx(short)


def test_deficit_needs_rising_widths():
    with pytest.raises(offset.StudyError):
        offset.deficit([400, 300, 800], [0.0, 0.1, 0.2])
    with pytest.raises(offset.StudyError):
        offset.deficit([300, 800], [0.1, 0.2])


def test_shift_shares_of_a_known_response():
    current = {"up": 20.0, "dn": 10.0}
    charges = [0.0, 1.0, 1.0 - 0.3, 1.0 + 0.3, 1.0 + 0.02, 1.0 - 0.02]
    shares = offset.shift_shares(charges, current, 20)
    assert shares["up"] == pytest.approx(75.0)
    assert shares["upb"] == pytest.approx(75.0)
    assert shares["dn"] == pytest.approx(10.0)
    assert shares["dnb"] == pytest.approx(10.0)


def test_shift_shares_need_every_cycle():
    with pytest.raises(offset.StudyError):
        offset.shift_shares([0.0, 1.0, 1.1], {"up": 20.0, "dn": 20.0}, 20)
