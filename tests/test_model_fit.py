"""Model fit: known answers, both directions, garbled and missing input"""
import math

import pytest

from conftest import REPO  # noqa: F401  (puts the project on the path)
from model import bench, fit

OMEGA = 2 * math.pi * 10e9


def y_lines(state, entries, values):
    """Y-matrix figures as ngspice prints them, values in S."""
    lines = []
    for entry, y in zip(entries, values):
        lines.append(f"y_{state}_{entry}_re_ms = {y.real * 1e3:.9e}")
        lines.append(f"y_{state}_{entry}_im_ms = {y.imag * 1e3:.9e}")
    return lines


def cap(c):
    return 1j * OMEGA * c


def bdcell_text(gain_in=66e-3, gain_out=32e-3, unit_in=0.5, unit_out=0.5,
                low_in=60e-3, low_out=30e-3):
    lines = [f"i_unit_in_ma = {unit_in}", f"i_unit_out_ma = {unit_out}",
             f"i_unit_in_low_ma = {unit_in * 0.95}", f"i_unit_out_low_ma = {unit_out * 0.95}",
             "v_bias_in_v = 0.87", "v_bias_in_low_v = 0.868",
             "v_bias_out_v = 0.87", "v_bias_out_low_v = 0.868",
             "drive_in_v = 0.1", "compression_in = 0.9975",
             "drive_out_v = 0.2", "compression_out = 0.99"]
    lines += y_lines("in_low", ["io"], [low_in + cap(90e-15)])
    lines += y_lines("out_low", ["oi"], [low_out + cap(68e-15)])
    lines += y_lines("in", fit.BDCELL_ENTRIES,
                     [2e-3 + cap(200e-15), cap(-25e-15), gain_in + cap(90e-15), 7e-3 + cap(206e-15)])
    lines += y_lines("out", fit.BDCELL_ENTRIES,
                     [7e-3 + cap(210e-15), gain_out + cap(68e-15), cap(-25e-15), 1e-3 + cap(196e-15)])
    return "\n".join(lines)


def boost_text(gain_xy=52e-3, gain_yx=51e-3):
    lines = ["i_unit_xy_ma = 0.5", "i_unit_yx_ma = 0.5", "i_unit_xy_low_ma = 0.475",
             "i_unit_yx_low_ma = 0.475", "v_bias_xy_v = 0.87", "v_bias_xy_low_v = 0.868",
             "v_bias_yx_v = 0.87", "v_bias_yx_low_v = 0.868", "drive_xy_v = 0.3",
             "compression_xy = 0.95"]
    lines += y_lines("xy_low", ["yx"], [gain_xy * 0.95 + cap(166e-15)])
    lines += y_lines("yx_low", ["xy"], [gain_yx * 0.95 + cap(166e-15)])
    lines += y_lines("xy", fit.BOOST_ENTRIES,
                     [1e-3 + cap(135e-15), cap(-35e-15), gain_xy + cap(166e-15), 17e-3 + cap(204e-15)])
    lines += y_lines("yx", fit.BOOST_ENTRIES,
                     [17e-3 + cap(204e-15), gain_yx + cap(166e-15), cap(-35e-15), 1e-3 + cap(135e-15)])
    return "\n".join(lines)


BIAS_TEXT = """von_fwd_v = 0.87
von_rev_v = 0.87
unit_fwd_ma = 0.5
unit_rev_ma = 0.5
iref_ma = 2.0
iref_pin_v = 0.87
icell_fwd_ma = 1e-6
icell_rev_ma = 1e-6"""


def term_text(r=50.0, c=6.5e-12):
    return f"z_re_ohm = {r}\nz_im_ohm = {-1 / (OMEGA * c)}"


def dcblock_text(r=0.05, c=1.85e-12, cpad=8e-15, cline=16e-15):
    series = 1 / (r + 1 / cap(c))
    values = {"pp": series + cap(cpad), "pl": -series, "lp": -series, "ll": series + cap(cline)}
    lines = []
    for entry, y in values.items():
        lines.append(f"y_{entry}_re_ms = {y.real * 1e3:.12e}")
        lines.append(f"y_{entry}_im_ms = {y.imag * 1e3:.12e}")
    return "\n".join(lines)


def blocks(**texts):
    texts = {"bdcell": bdcell_text(), "boost": boost_text(), "bias": BIAS_TEXT,
             "term": term_text(), "dcblock": dcblock_text(), **texts}
    return {name: fit.read_figures(text, name) for name, text in texts.items()}


WIRED = {f"cw_{node}": 0.0 for node in fit.WIRED_NODES}


# ---------------------------------------------------------------- known answers

def test_block_known_answer():
    print("fit: bdcell Y-matrix with equal unit currents")
    params = fit.fit(blocks(), WIRED)
    assert params["bd_io_g_a"] == pytest.approx(66e-3, rel=1e-9)
    assert params["bd_io_c_a"] == pytest.approx(90e-15, rel=1e-9)
    assert params["bd_oo_c_a"] == pytest.approx(200e-15, rel=1e-9)
    assert params["bd_ii_g_a"] == pytest.approx(7e-3, rel=1e-9)
    assert params["bd_oi_c_a"] == pytest.approx(-25e-15, rel=1e-9)
    assert params["i_unit"] == pytest.approx(0.5e-3)
    assert params["r_iref"] == pytest.approx(435.0)


def test_termination_and_block_known_answer():
    print("fit: termination and DC block")
    params = fit.fit(blocks(), WIRED)
    assert params["term_r"] == pytest.approx(50.0)
    assert params["term_c"] == pytest.approx(6.5e-12, rel=1e-9)
    assert params["block_r"] == pytest.approx(0.05, rel=1e-6)
    assert params["block_c"] == pytest.approx(1.85e-12, rel=1e-9)
    assert params["block_cpad"] == pytest.approx(8e-15, rel=1e-6)
    assert params["block_cline"] == pytest.approx(16e-15, rel=1e-6)


def test_tanh_fundamental_small_drive():
    print("fit: tanh describing function against its series, 1 - a^2/4 + a^4/12")
    a = 0.1
    assert fit.tanh_fundamental(a) == pytest.approx(1 - a * a / 4 + a ** 4 / 12, abs=1e-7)
    # 0.9975 at 0.1 V drive: vsat = 0.1 / 0.1 = 1 V
    params = fit.fit(blocks(), WIRED)
    assert params["vsat_in"] == pytest.approx(1.0, rel=2e-3)


def test_core_bias_known_answer():
    print("fit: the gain moved to the core's bias line, 1 mV below the bench's")
    # bench line 0.870 V at 66 mS, 0.868 V at 60 mS: 63 mS at 0.869 V
    text = BIAS_TEXT.replace("von_fwd_v = 0.87", "von_fwd_v = 0.869")
    params = fit.fit(blocks(bias=text), WIRED)
    assert params["bd_io_g_a"] == pytest.approx(63e-3, rel=1e-9)
    assert params["bd_io_c_a"] == pytest.approx(90e-15, rel=1e-9)
    assert params["bd_oo_g_a"] == pytest.approx(2e-3)
    assert params["bo_yx_g_a"] == pytest.approx(52e-3 * 0.975, rel=1e-9)
    assert params["bd_oi_g_b"] == pytest.approx(32e-3, rel=1e-9)


# ---------------------------------------------------------------- both directions

@pytest.mark.parametrize("gain_in, gain_out", [(66e-3, 32e-3), (32e-3, 66e-3)])
def test_directions_land_in_their_states(gain_in, gain_out):
    print(f"fit: inward {gain_in * 1e3:g} mS and outward {gain_out * 1e3:g} mS")
    text = bdcell_text(gain_in, gain_out, low_in=gain_in * 0.9, low_out=gain_out * 0.9)
    params = fit.fit(blocks(bdcell=text), WIRED)
    assert params["bd_io_g_a"] == pytest.approx(gain_in)
    assert params["bd_oi_g_b"] == pytest.approx(gain_out)


@pytest.mark.parametrize("forward, reverse", [(0.869, 0.8705), (0.8705, 0.869)])
def test_core_bias_by_direction(forward, reverse):
    print(f"fit: core bias line {forward} V forward and {reverse} V reverse")
    text = BIAS_TEXT.replace("von_fwd_v = 0.87", f"von_fwd_v = {forward}") \
                    .replace("von_rev_v = 0.87", f"von_rev_v = {reverse}")
    params = fit.fit(blocks(bias=text), WIRED)
    # 6 mS and 2 mS less per 2 mV of line, inward and outward
    assert params["bd_io_g_a"] == pytest.approx(66e-3 + (forward - 0.87) / 0.002 * 6e-3)
    assert params["bd_oi_g_b"] == pytest.approx(32e-3 + (reverse - 0.87) / 0.002 * 2e-3)


def test_lower_reference_not_lower_fails():
    print("fit: a lower reference that did not lower the current must fail")
    text = bdcell_text().replace("i_unit_in_low_ma = 0.475", "i_unit_in_low_ma = 0.5")
    with pytest.raises(fit.FitError, match="not a few percent less"):
        fit.fit(blocks(bdcell=text), WIRED)


def test_boost_states():
    print("fit: boost x to y and y to x")
    params = fit.fit(blocks(boost=boost_text(52e-3, 40e-3)), WIRED)
    assert params["bo_yx_g_a"] == pytest.approx(52e-3)
    assert params["bo_xy_g_b"] == pytest.approx(40e-3)


# ---------------------------------------------------------------- wiring

CORE_SCHEMATIC = """.subckt core rfa rfb oa1 ia1
XA1 oa1 ia1 bdcell
XDA rfa oa1 dcblock
.ends core
"""

NETLIST = """.subckt bdcell outer inner
C1 outer vss 10f
C2 inner outer 2f
.ends
.subckt dcblock pad line
C1 line vss 3f
.ends
.subckt core rfa rfb oa1 ia1
C1 oa1 vss 30f
C2 ia1 oa1 2f
C3 ia1 vss 5f
C4 rfa vss 1f
C5 rfb vss 1f
""" + "".join(f"C{n} {node} vss 1f\n" for n, node in enumerate(
    ["oa0", "oa2", "oa3", "ia0", "ia2", "x", "y", "ib2", "ib1", "ib0", "ob3", "ob2",
     "ob1", "ob0"], 10)) + ".ends\n"


def test_wiring_known_answer():
    print("fit: wiring is the core's capacitance less the leaves' own")
    wired = fit.wiring(NETLIST, CORE_SCHEMATIC)
    assert wired["cw_oa1"] == pytest.approx(32e-15 - 12e-15 - 3e-15)
    assert wired["cw_ia1"] == pytest.approx(7e-15 - 2e-15)
    assert wired["cw_rfa"] == pytest.approx(1e-15)


# ---------------------------------------------------------------- garbled and missing

def test_garbled_figure_fails():
    print("fit: a garbled Y-matrix figure must fail")
    text = bdcell_text().replace("y_in_io_re_ms = ", "y_in_io_re_ms = x")
    with pytest.raises(fit.FitError, match="missing figures y_in_io_re_ms"):
        fit.fit(blocks(bdcell=text), WIRED)


def test_missing_block_fails():
    print("fit: a block deck with no figures must fail")
    figures = blocks()
    del figures["bias"]
    with pytest.raises(fit.FitError, match="bias"):
        fit.fit(figures, WIRED)


def test_swapped_sign_fails():
    print("fit: a transconductance of the wrong sign must fail")
    with pytest.raises(fit.FitError, match="no forward transconductance"):
        fit.fit(blocks(bdcell=bdcell_text(gain_in=-66e-3)), WIRED)


def test_inductive_termination_fails():
    print("fit: a termination with the wrong sign of reactance must fail")
    text = term_text().replace("z_im_ohm = -", "z_im_ohm = ")
    with pytest.raises(fit.FitError, match="term"):
        fit.fit(blocks(term=text), WIRED)


def test_netlist_without_core_fails():
    print("fit: a netlist without the core must fail")
    with pytest.raises(fit.FitError, match="no .subckt core"):
        fit.wiring(".subckt bdcell outer inner\n.ends\n", CORE_SCHEMATIC)


def test_missing_deck_fails(tmp_path):
    print("bench: a missing deck must fail")
    with pytest.raises(bench.BenchError, match="missing file"):
        bench.expand(tmp_path / "absent.sp", set())


def test_bench_without_signoff_fails(monkeypatch, capsys):
    print("bench: no netlist from signoff must fail with exit status 1")
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_with_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    print("bench: a netlist path that does not exist must fail")
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main() == 1
    assert "missing file" in capsys.readouterr().err


# ---------------------------------------------------------------- sweep and table

def test_compression_point_known_answer():
    print("sweep: output P1dB interpolated between the two drives around it")
    from model import sweep
    powers = [-40, -30, -20, -10]
    outputs = [p + g for p, g in zip(powers, [10.0, 10.0, 9.5, 8.5])]
    assert sweep.compression_point(powers, outputs) == pytest.approx(-6.0)
    assert sweep.compression_point(powers, [p + 10 for p in powers]) is None


def test_available_power_known_answer():
    print("sweep: 0 dBm available from 50 ohm is 0.632 V open-circuit")
    from model import sweep
    assert sweep.available_dbm_to_source(0) == pytest.approx(math.sqrt(0.4))
    assert sweep.available_dbm_to_source(-20) == pytest.approx(math.sqrt(0.4) / 10)


def test_sweep_point_without_data_fails(tmp_path):
    print("sweep: a point whose run wrote nothing is recorded as failed")
    from model import sweep
    output, reason = sweep.run_point(tmp_path, tmp_path, "fwd", 10, -40)
    assert output is None and reason


def test_figures_table_from_logs(tmp_path):
    print("figures: the agreement table reads every corner's log")
    from model import figures
    for corner in figures.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(
            "s21_fwd_db = 16.8\nmodel_s21_fwd_db = 16.7\ns21_rev_db = 16.6\n"
            "model_s21_rev_db = 16.5\ns21_error_db = 0.1\nidd_ma = 29.2\nmodel_idd_ma = 29.1\n")
    text = figures.table(tmp_path)
    assert "     - 16.70 dB" in text and "     - 0.100 dB" in text and "     - 29.1 mA" in text


def test_figures_table_with_missing_corner_fails(tmp_path):
    print("figures: a corner without its log must fail")
    from model import figures
    with pytest.raises(fit.FitError, match="missing file"):
        figures.table(tmp_path)
