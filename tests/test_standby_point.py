# ----------------------------------------------------------------------------
# test_standby_point.py   Operating point checks of the standby bench
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from cqc.benches import standby
from cqc.benches.standby import FalsePoint, check_point, inside_rails, read_point
from cqc.run import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
VDD   = 1.2
SHUNT = 1e11


def point(name):
    return read_point(CASES / f"standby_{name}.txt")


# ----------------------------------------------------------------------------
# Checks on print all
# ----------------------------------------------------------------------------

def test_a_true_point_passes():
    voltages, currents = point("good")
    check_point(voltages, currents, VDD, SHUNT)
    assert currents["vdd"] == pytest.approx(-2.423065874e-07)
    assert voltages["xcore.xpfd.x4.net1"] == pytest.approx(1.19999968)
    assert not any("#flow" in name for name in voltages)


def test_a_node_above_vdd_fails():
    voltages, currents = point("above_vdd")
    with pytest.raises(FalsePoint, match=r"node xcore\.xpfd\.x4\.net1 at 1\.25 V lies outside the rails"):
        check_point(voltages, currents, VDD, SHUNT)


def test_a_node_within_the_tolerance_passes_the_rails():
    voltages, currents = point("good")
    voltages = dict(voltages, **{"xcore.xmonitor.a_n": VDD + 0.6e-3})
    assert standby.outside_rails(voltages, VDD) == {}


def test_an_unbalanced_supply_current_fails():
    voltages, currents = point("unbalanced")
    with pytest.raises(FalsePoint, match=r"vdd supplies -11\.77 uA but .* return 0\.2423 uA \(1\.202e\+04 nA apart\)"):
        check_point(voltages, currents, VDD, SHUNT)


def test_the_balance_counts_the_shunts():
    voltages, currents = point("good")
    with pytest.raises(FalsePoint, match="apart"):
        check_point(voltages, currents, VDD, SHUNT / 100)


def test_a_garbled_file_fails():
    with pytest.raises(SimulationError, match=r"standby_garbled\.txt:\d+: not a 'name = value' line"):
        point("garbled")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="is missing"):
        read_point(tmp_path / "standby_nodes.txt")


def test_a_file_without_the_vss_return_fails():
    with pytest.raises(SimulationError, match="no current of vvss"):
        point("no_return")


def test_an_empty_file_fails(tmp_path):
    path = tmp_path / "standby_nodes.txt"
    path.write_text("")
    with pytest.raises(SimulationError, match="no current of vdd"):
        read_point(path)


def test_the_nodeset_keeps_circuit_nodes_inside_the_rails():
    voltages, _ = point("above_vdd")
    nodeset = inside_rails(voltages, VDD)
    assert nodeset["xcore.xpfd.x4.net1"] == VDD
    assert not any("#" in node for node in nodeset)
    assert all(0.0 <= value <= VDD for value in nodeset.values())


# ----------------------------------------------------------------------------
# Bench: a rejected point is solved again from itself
# ----------------------------------------------------------------------------

class FakeBench:
    """Stands in for a Bench: writes one print all a run, in order, and records the decks."""

    def __init__(self, tmp_path, points):
        self.folder, self.corner, self.vdd = tmp_path, "tt", VDD
        self.points, self.decks = list(points), []

    def simulate(self, title, body, name):
        self.decks.append(body)
        text = (CASES / f"standby_{self.points.pop(0)}.txt").read_text()
        nodes = re.search(r"print all > (\S+)", body).group(1)
        (self.folder / nodes).write_text(text)
        current = -float(re.search(r"(?m)^vdd#branch = (\S+)", text).group(1)) * 1e6
        return f"standby_ua = {current:.10e}\n"


def test_a_rejected_point_is_solved_again_from_inside_the_rails(tmp_path):
    bench = FakeBench(tmp_path, ["above_vdd", "good"])
    current, shunt, bound = standby.standby_current(bench)
    assert current == pytest.approx(0.2423065874)
    assert shunt == SHUNT and bound > 0
    assert ".nodeset" not in bench.decks[0]
    assert ".nodeset v(xcore.xpfd.x4.net1)=1.2\n" in bench.decks[1]


def test_a_second_rejected_point_fails(tmp_path):
    bench = FakeBench(tmp_path, ["unbalanced", "above_vdd"])
    with pytest.raises(FalsePoint, match="standby_nodeset: node xcore.xpfd.x4.net1"):
        standby.standby_current(bench)


def test_every_return_to_ground_is_metered(tmp_path):
    bench = FakeBench(tmp_path, ["good"])
    standby.standby_current(bench)
    deck = bench.decks[0]
    assert "vvss   vss   0 0" in deck
    assert re.search(r"(?m)^xcore vdd vss ", deck)
    assert not [line for line in deck.splitlines() if re.match(r"^x\S* .* 0( |$)", line)]
