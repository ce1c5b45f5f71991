"""Signal-path resistance of an extracted boost"""
import sys

import pytest

from conftest import REPO

sys.path.insert(0, str(REPO / "layout"))
import stacks  # noqa: E402
import wiring  # noqa: E402

# Two units from x to y and one from y to x, each with its ballast; CCF
# couples x to bf, CCR y to br
BOOST = [
    "Rw0 x x__a 0.2",
    "Rw1 x__a x__ccf 0.6",
    "Rw2 x__a x__ccf 0.6",
    "X0 y br__p cap_cmim l=8.11u w=8.11u",
    "X1 x__ccf bf__p cap_cmim l=8.11u w=8.11u",
    "Rw3 bf__p bf 1.5",
    "Rw4 br__p br 4.0",
    "Rw5 br br__rb 20.0",
    "X2 br__rb bias_yx vss rppd l=0.5u w=0.79u",
    "X3 y bf e1 vss npn13g2 nx=1",
    "X4 y bf e2 vss npn13g2 nx=1",
    "X5 x br e3 vss npn13g2 nx=1",
    "X9 vss vss vss vss npn13g2 nx=1",
    "Rw6 e1 e1__b 1.0",
    "Rw7 e2 e2__b 0.5",
    "Rw8 e2__b e2__c 0.5",
    "Rw9 e3 e3__b 0.25",
    "X6 e1__b vss vss rppd l=0.5u w=4.5u",
    "X7 e2__c vss vss rppd l=0.5u w=4.5u",
    "X8 e3__b vss vss rppd l=0.5u w=4.5u",
]


def netlist(tmp_path, lines):
    path = tmp_path / "boost.spice"
    path.write_text("* extracted\n.subckt boost x y bias_xy bias_yx vss\n"
                    + "\n".join(lines) + "\n.ends\n")
    return path


def figures(path):
    return {name: value for name, value, _ in stacks.figures("boost", path)}


def test_known_boost(tmp_path):
    values = figures(netlist(tmp_path, BOOST))
    assert values["boost_ccf_plate_ohm"] == pytest.approx(0.5, rel=1e-9)
    assert values["boost_ccr_plate_ohm"] == pytest.approx(0.0, abs=1e-12)
    assert values["boost_ccf_base_ohm"] == pytest.approx(1.5, rel=1e-9)
    # the bias branch beyond the bases is not in the signal path
    assert values["boost_ccr_base_ohm"] == pytest.approx(4.0, rel=1e-9)
    assert values["boost_emitter_max_ohm"] == pytest.approx(1.0, rel=1e-9)
    assert values["boost_emitter_min_ohm"] == pytest.approx(0.25, rel=1e-9)


def test_worst_emitter_in_either_order(tmp_path):
    swapped = [line.replace("e1", "eA").replace("e3", "e1").replace("eA", "e3") for line in BOOST]
    values = figures(netlist(tmp_path, swapped))
    assert values["boost_emitter_max_ohm"] == pytest.approx(1.0, rel=1e-9)
    assert values["boost_emitter_min_ohm"] == pytest.approx(0.25, rel=1e-9)


def test_refuses_a_missing_capacitor(tmp_path):
    path = netlist(tmp_path, [line for line in BOOST if not line.startswith("X0 ")])
    with pytest.raises(wiring.WiringError):
        figures(path)


def test_refuses_an_open_base_path(tmp_path):
    path = netlist(tmp_path, [line for line in BOOST if not line.startswith("Rw3 ")])
    with pytest.raises(wiring.WiringError):
        figures(path)


def test_refuses_a_garbled_resistor(tmp_path):
    path = netlist(tmp_path, BOOST + ["Rw10 y y__z ohm"])
    with pytest.raises(wiring.WiringError):
        figures(path)


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(wiring.WiringError):
        figures(tmp_path / "none.spice")
