# ----------------------------------------------------------------------------
# test_buffer_mismatch.py   Mismatch sample and seed of the buffer bench
# ----------------------------------------------------------------------------
import re

import pytest

from cqc import kit
from cqc.benches import buffer
from cqc.run import SimulationError

LIBRARIES = ("MOSlv", "MOShv", "RES", "CAP", "HBT")


def sections(header):
    return dict(re.findall(r"(?m)^\.lib\s+\S+/corner(\w+)\.lib\s+(\w+)$", header))


def signoff_header(seed):
    """The model lines that signoff writes for one ss sample."""
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    names = {"MOSlv": "mos_ss_mismatch", "MOShv": "mos_ss_mismatch", "RES": "res_wcs_mismatch",
             "CAP": "cap_wcs_mismatch", "HBT": "hbt_wcs_mismatch", "DIO": "dio_ss"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in names.items()]
    return "\n".join(["* ss seed", *lines, f".option seed={seed} ", ".temp 125", ".param vdd=1.14", ""])


# ----------------------------------------------------------------------------
# Header of a sample outside signoff
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff_hot"])
def test_every_library_draws_mismatch(corner):
    nominal = kit.header(corner)
    sample = buffer.mismatch_header(nominal, 17)
    before, after = sections(nominal), sections(sample)
    for name in LIBRARIES:
        assert after[name] == before[name] + "_mismatch"
    assert after["DIO"] == before["DIO"]
    assert re.search(r"(?m)^\.option seed=17$", sample)
    assert ".option seed=1\n" not in sample
    buffer.check_header(sample, 17)


def test_header_without_a_library_is_refused():
    nominal = kit.header("tt")
    cut = "\n".join(line for line in nominal.splitlines() if "cornerCAP" not in line)
    with pytest.raises(SimulationError, match="4 of 5"):
        buffer.mismatch_header(cut, 3)


def test_header_without_seed_option_is_refused():
    nominal = kit.header("tt").replace(".option seed=1\n", "")
    with pytest.raises(SimulationError, match="no seed"):
        buffer.mismatch_header(nominal, 3)


def test_unknown_section_is_refused():
    nominal = kit.header("tt").replace(" mos_tt", " mos_nokit")
    with pytest.raises(SimulationError, match="no section mos_nokit_mismatch"):
        buffer.mismatch_header(nominal, 3)


# ----------------------------------------------------------------------------
# Header check
# ----------------------------------------------------------------------------

def test_signoff_sample_header_is_accepted():
    buffer.check_header(signoff_header(5), 5)


def test_seed_against_nominal_header_is_refused():
    with pytest.raises(SimulationError, match="0 mismatch sections"):
        buffer.check_header(kit.header("tt"), 5)


def test_wrong_seed_is_refused():
    with pytest.raises(SimulationError, match="seed 6, not 5"):
        buffer.check_header(signoff_header(6), 5)


def test_nominal_run_with_mismatch_header_is_refused():
    with pytest.raises(SimulationError, match="no seed is given"):
        buffer.check_header(signoff_header(5), None)


def test_nominal_header_without_seed_is_accepted():
    buffer.check_header(kit.header("ff"), None)


# ----------------------------------------------------------------------------
# Seed of the run
# ----------------------------------------------------------------------------

def test_seed_argument_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert buffer.sample_seed(["--corner", "ss", "--seed", "12"]) == 12
    assert buffer.sample_seed(["--corner", "ss"]) is None


def test_seed_zero_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError):
        buffer.sample_seed(["--seed", "0"])


def test_seed_from_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "9")
    assert buffer.sample_seed([]) == 9
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert buffer.sample_seed([]) is None


def test_seed_argument_under_signoff_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "9")
    with pytest.raises(SimulationError, match="SIGNOFF_SEED"):
        buffer.sample_seed(["--seed", "9"])


def test_garbled_signoff_seed_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(SimulationError, match="not a seed"):
        buffer.sample_seed([])
