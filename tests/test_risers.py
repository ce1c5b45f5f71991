"""Riser resistance from an extracted netlist"""
import sys

import pytest

from conftest import REPO

sys.path.insert(0, str(REPO / "layout"))
import risers  # noqa: E402


def netlist(tmp_path, lines):
    path = tmp_path / "core.spice"
    path.write_text("* extracted\n.subckt core oa1 vss\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_series_and_parallel(tmp_path):
    # 0.2 ohm, then two 0.6 ohm paths to two capacitor plates: 0.5 ohm
    path = netlist(tmp_path, [
        "Rw0 oa1 oa1__n1 0.2",
        "Rw1 oa1__n1 oa1__a 0.6",
        "Rw2 oa1__n1 oa1__b 0.6",
        "X0 oa1__a vss cap_cmim l=8u w=8u",
        "X1 oa1__b vss cap_cmim l=8u w=8u",
        "Rw3 vss vss__n1 0.1"])
    resistors, terminals = risers.read_netlist(path)
    assert risers.riser(resistors, terminals, "oa1") == pytest.approx(0.5, rel=1e-9)


def test_other_nets_do_not_count(tmp_path):
    path = netlist(tmp_path, [
        "Rw0 oa1 oa1__a 0.3",
        "Rw1 oa10 oa10__a 5.0",
        "X0 oa1__a vss cap_cmim l=8u w=8u",
        "X1 oa10__a vss cap_cmim l=8u w=8u"])
    resistors, terminals = risers.read_netlist(path)
    assert risers.riser(resistors, terminals, "oa1") == pytest.approx(0.3, rel=1e-9)


def test_refuses_an_open_riser(tmp_path):
    path = netlist(tmp_path, [
        "Rw0 oa1 oa1__n1 0.2",
        "X0 oa1__a vss cap_cmim l=8u w=8u"])
    resistors, terminals = risers.read_netlist(path)
    with pytest.raises(risers.RiserError):
        risers.riser(resistors, terminals, "oa1")


def test_refuses_a_garbled_resistor(tmp_path):
    path = netlist(tmp_path, ["Rw0 oa1 oa1__n1 ohm"])
    with pytest.raises(risers.RiserError):
        risers.read_netlist(path)


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(risers.RiserError):
        risers.read_netlist(tmp_path / "none.spice")


def test_wire_capacitors_are_no_devices(tmp_path):
    # a wire capacitor halfway up the riser must not end it there
    path = netlist(tmp_path, [
        "Rw0 oa1 oa1__n1 0.2",
        "Rw1 oa1__n1 oa1__a 0.3",
        "Cw0 oa1__n1 vss 1e-15",
        "X0 oa1__a vss cap_cmim l=8u w=8u"])
    resistors, terminals = risers.read_netlist(path)
    assert risers.riser(resistors, terminals, "oa1") == pytest.approx(0.5, rel=1e-9)
