"""S-parameter bench"""
import shutil

import numpy as np
import pytest

from conftest import CASES, from_db, s_matrix, write_s2p

F = np.linspace(0.1e9, 40e9, 400)  # 100 MHz steps: 7, 8, 10, 12 and 13 GHz are samples
DB6 = 20 * np.log10(0.5)            # -6.0206 dB


def bench(tmp_path, fwd, rev=None, f=F):
    write_s2p(tmp_path / "sparam_fwd.s2p", f, fwd)
    write_s2p(tmp_path / "sparam_rev.s2p", f, fwd if rev is None else rev)
    return tmp_path


def test_thru_and_attenuator(tmp_path, run_meas):
    thru = s_matrix(0, 1, 1, 0)
    atten = s_matrix(0, 0.5, 0.5, 0)  # matched 6 dB attenuator
    r = run_meas("sparam", bench(tmp_path, thru, atten))
    assert r.code == 0
    assert r["s21_fwd_db"] == pytest.approx(0, abs=1e-6)
    assert r["s12_fwd_db"] == pytest.approx(0, abs=1e-6)
    assert r["ripple_fwd_db"] == pytest.approx(0, abs=1e-6)
    assert r["s11_fwd_db"] == -np.inf  # exactly matched
    # thru: D = -1, K = (1 + 1) / 2 = 1; mu = 1 / (0 + 1) = 1
    assert r["k_fwd_min"] == pytest.approx(1, abs=1e-6)
    assert r["mu_fwd_min"] == pytest.approx(1, abs=1e-6)
    assert r["s21_rev_db"] == pytest.approx(DB6, abs=1e-5)
    assert r["s12_rev_db"] == pytest.approx(DB6, abs=1e-5)
    # attenuator: D = -0.25, K = (1 + 0.0625) / (2 * 0.25) = 2.125; mu = 1 / 0.25 = 4
    assert r["k_rev_min"] == pytest.approx(2.125, abs=1e-5)
    assert r["mu_rev_min"] == pytest.approx(4, abs=1e-5)


def test_series_resistor(tmp_path, run_meas):
    # 50 ohm in series between 50 ohm ports:
    # S11 = S22 = R / (R + 2 Z0) = 1/3, S21 = S12 = 2 Z0 / (R + 2 Z0) = 2/3
    series = s_matrix(1 / 3, 2 / 3, 2 / 3, 1 / 3)
    r = run_meas("sparam", bench(tmp_path, series))
    assert r["s11_fwd_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-5)  # -9.542
    assert r["s22_rev_db"] == pytest.approx(-9.5424, abs=1e-4)
    assert r["s21_fwd_db"] == pytest.approx(-3.5218, abs=1e-4)
    # D = 1/9 - 4/9 = -1/3: K = (1 - 2/9 + 1/9) / (8/9) = 1, as for any single series element
    assert r["k_fwd_min"] == pytest.approx(1, abs=1e-5)


def test_known_rollett_k(tmp_path, run_meas):
    # S11 = S22 = 0.5, S21 = 4j, S12 = 0.1j: D = 0.25 + 0.4 = 0.65,
    # K = (1 - 0.25 - 0.25 + 0.4225) / (2 * 0.4) = 1.153125
    # mu = 0.75 / (|0.5 - 0.65 * 0.5| + 0.4) = 0.75 / 0.575 = 1.304348
    amp = s_matrix(0.5, 4j, 0.1j, 0.5)
    r = run_meas("sparam", bench(tmp_path, amp))
    assert r["k_fwd_min"] == pytest.approx(1.153125, abs=1e-5)
    assert r["mu_fwd_min"] == pytest.approx(1.304348, abs=1e-5)
    assert r["s21_fwd_db"] == pytest.approx(12.0412, abs=1e-4)
    assert r["s12_fwd_db"] == pytest.approx(-20.0, abs=1e-4)
    assert r["s11_fwd_db"] == pytest.approx(DB6, abs=1e-4)


def test_real_ngspice_file(tmp_path, run_meas):
    # tee 25/100/25 ohm, 81 points: 10 GHz is not a sample.
    # S11 = 5/33, S21 = 16/33, D = -7/33: K = (1088/1089) / (512/1089) = 2.125,
    # mu = (1064/1089) / (200/1089 + 256/1089) = 7/3
    for d in ("fwd", "rev"):
        shutil.copy(CASES / "tee_wrs2p.s2p", tmp_path / f"sparam_{d}.s2p")
    r = run_meas("sparam", tmp_path)
    assert r.code == 0
    assert r["s21_fwd_db"] == pytest.approx(20 * np.log10(16 / 33), abs=1e-4)
    assert r["s11_rev_db"] == pytest.approx(20 * np.log10(5 / 33), abs=1e-4)
    assert r["k_fwd_min"] == pytest.approx(2.125, abs=1e-4)
    assert r["mu_rev_min"] == pytest.approx(7 / 3, abs=1e-4)


@pytest.mark.parametrize("name, s", [
    ("tee_wrs2p.s2p", s_matrix(5 / 33, 16 / 33, 16 / 33, 5 / 33)),
    ("amp_wrs2p.s2p", s_matrix(1 / 15, -8 / 3, -2 / 75, 1 / 15))])
def test_writer_matches_ngspice_format(tmp_path, name, s):
    real = (CASES / name).read_text().splitlines()
    f = np.array([float(line.split()[0]) for line in real[5:]])
    write_s2p(tmp_path / "t.s2p", f, s)
    ours = (tmp_path / "t.s2p").read_text().splitlines()
    assert ours[3:] == real[3:]


def test_interpolates_at_10ghz(tmp_path, run_meas):
    # S21 linear in f, 10 GHz between samples: S21(10 GHz) = 1 + 1j exactly, 3.0103 dB
    f = np.linspace(0.1e9, 40e9, 81)
    s = np.array([s_matrix(0.1, 1 + 1j * fk / 10e9, 0.01, 0.1) for fk in f])
    r = run_meas("sparam", bench(tmp_path, s, f=f))
    assert 10e9 not in f
    assert r["s21_fwd_db"] == pytest.approx(10 * np.log10(2), abs=1e-5)


def test_ripple_uses_interpolated_band_edges(tmp_path, run_meas):
    # real S21 = 1 + 0.1 (f - 10 GHz) / 1 GHz: 0.7 at 7 GHz, 1.3 at 13 GHz, neither a sample
    f = np.linspace(0.1e9, 40e9, 81)
    s = np.array([s_matrix(0.1, 1 + 0.1 * (fk - 10e9) / 1e9, 0.01, 0.1) for fk in f])
    r = run_meas("sparam", bench(tmp_path, s, f=f))
    assert r["ripple_fwd_db"] == pytest.approx(20 * np.log10(1.3 / 0.7), abs=1e-5)  # 5.377


@pytest.mark.parametrize("worst_at", ["first", "last"])
def test_worst_picks(tmp_path, run_meas, worst_at):
    """The worst value sits at the first sample inside the band (or sweep) in
    one case and at the last in the other; values just outside must not count."""
    s = np.array([s_matrix(from_db(-20), from_db(10), 0.01j, from_db(-25)) for _ in F])
    i = {fk: k for k, fk in enumerate(np.round(F / 1e8))}  # index by 100 MHz
    ghz = (lambda g: i[round(g * 10)])
    s[ghz(6.9), 1, 0] = from_db(0)      # outside 7..13 GHz: no ripple
    s[ghz(13.1), 1, 0] = from_db(0)
    s[ghz(7.9), 0, 0] = from_db(-3)     # outside 8..12 GHz: not the worst S11
    s[ghz(12.1), 1, 1] = from_db(-3)
    if worst_at == "first":
        s[ghz(7.1), 1, 0] = from_db(7)
        s[ghz(8.1), 0, 0] = from_db(-8)
        s[ghz(8.1), 1, 1] = from_db(-9)
        s[0] = s_matrix(0.5, 4j, 0.2j, 0.5)   # K = 1.0015625 at the first point
    else:
        s[ghz(12.9), 1, 0] = from_db(7)
        s[ghz(11.9), 0, 0] = from_db(-8)
        s[ghz(11.9), 1, 1] = from_db(-9)
        s[-1] = s_matrix(0.5, 4j, 0.2j, 0.5)  # ... or at the last
    r = run_meas("sparam", bench(tmp_path, s))
    assert r.code == 0, r.err
    assert r["ripple_fwd_db"] == pytest.approx(3, abs=1e-4)
    assert r["s11_fwd_db"] == pytest.approx(-8, abs=1e-4)
    assert r["s22_fwd_db"] == pytest.approx(-9, abs=1e-4)
    # D = 0.25 + 0.8 = 1.05: K = (0.5 + 1.1025) / 1.6 = 1.0015625 (others 1.153125)
    assert r["k_fwd_min"] == pytest.approx(1.0015625, abs=1e-5)
    # mu = 0.75 / (|0.5 - 1.05 * 0.5| + 0.8) = 0.75 / 0.825
    assert r["mu_fwd_min"] == pytest.approx(0.75 / 0.825, abs=1e-5)


def test_refuses_short_sweep(tmp_path, run_meas):
    f = np.linspace(0.1e9, 20e9, 200)
    r = run_meas("sparam", bench(tmp_path, s_matrix(0, 1, 1, 0), f=f))
    assert r.failed("sparam_fwd.s2p", "does not cover")


def test_refuses_sweep_without_band_points(tmp_path, run_meas):
    f = np.array([0.1e9, 5e9, 9e9, 11e9, 20e9, 40e9])
    r = run_meas("sparam", bench(tmp_path, s_matrix(0, 1, 1, 0), f=f))
    assert r.failed("sparam_fwd.s2p", "points in the band")


def test_refuses_unilateral(tmp_path, run_meas):
    r = run_meas("sparam", bench(tmp_path, s_matrix(0, 4, 0, 0)))
    assert r.failed("sparam_fwd.s2p", "S12 = 0")


def test_refuses_truncated_touchstone(tmp_path, run_meas):
    bench(tmp_path, s_matrix(0, 1, 1, 0))
    path = tmp_path / "sparam_rev.s2p"
    path.write_text(path.read_text()[:-60])  # cut in the middle of the last row
    r = run_meas("sparam", tmp_path)
    assert r.failed("sparam_rev.s2p", "fields")


def test_refuses_garbled_touchstone(tmp_path, run_meas):
    bench(tmp_path, s_matrix(0, 1, 1, 0))
    path = tmp_path / "sparam_fwd.s2p"
    path.write_text(path.read_text().replace("1.000000e+00", "1.0x0e+00", 1))
    r = run_meas("sparam", tmp_path)
    assert r.failed("sparam_fwd.s2p", "not a number")


def test_refuses_missing_file(tmp_path, run_meas):
    write_s2p(tmp_path / "sparam_fwd.s2p", F, s_matrix(0, 1, 1, 0))
    r = run_meas("sparam", tmp_path)
    assert r.failed("sparam_rev.s2p", "missing file")


def test_refuses_wrong_reference_impedance(tmp_path, run_meas):
    bench(tmp_path, s_matrix(0, 1, 1, 0))
    path = tmp_path / "sparam_fwd.s2p"
    path.write_text(path.read_text().replace("R 50", "R 75"))
    r = run_meas("sparam", tmp_path)
    assert r.failed("sparam_fwd.s2p", "option line")


def test_real_ngspice_file_non_reciprocal(tmp_path, run_meas):
    # cases/amp_wrs2p.cir: port 1 sees 50 ohm less 0.1 S * 25 ohm * 1 mS = 1/57.14 ohm,
    # S11 = S22 = 1/15, S21 = -8/3, S12 = -2/75; D = 1/225 - 16/225 = -1/15,
    # K = (224/225) / (32/225) = 7, mu = (224/225) / (16/225 + 16/225) = 7
    shutil.copy(CASES / "amp_wrs2p.s2p", tmp_path / "sparam_fwd.s2p")
    shutil.copy(CASES / "tee_wrs2p.s2p", tmp_path / "sparam_rev.s2p")
    r = run_meas("sparam", tmp_path)
    assert r["s21_fwd_db"] == pytest.approx(20 * np.log10(8 / 3), abs=1e-4)
    assert r["s12_fwd_db"] == pytest.approx(20 * np.log10(2 / 75), abs=1e-4)
    assert r["s11_fwd_db"] == pytest.approx(20 * np.log10(1 / 15), abs=1e-4)
    assert r["k_fwd_min"] == pytest.approx(7, abs=1e-4)
    assert r["mu_fwd_min"] == pytest.approx(7, abs=1e-4)
