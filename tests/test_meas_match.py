"""Match bench"""
import numpy as np
import pytest

from conftest import from_db, s_matrix, write_s2p


def bench(tmp_path, fwd_s21, rev_s21, f=(10e9,)):
    for d, s21 in (("fwd", fwd_s21), ("rev", rev_s21)):
        s = [s_matrix(0.1, x, 0.01, 0.1) for x in np.broadcast_to(s21, len(f))]
        write_s2p(tmp_path / f"match_{d}.s2p", np.array(f), np.array(s))
    return tmp_path


@pytest.mark.parametrize("fwd_db, rev_db", [(15.0, 14.2), (14.2, 15.0)])
def test_delta_db_is_a_magnitude(tmp_path, run_meas, fwd_db, rev_db):
    r = run_meas("match", bench(tmp_path, from_db(fwd_db, 20), from_db(rev_db, 30)))
    assert r.code == 0
    assert r["s21_fwd_db"] == pytest.approx(fwd_db, abs=1e-5)
    assert r["s21_rev_db"] == pytest.approx(rev_db, abs=1e-5)
    assert r["s21_delta_db"] == pytest.approx(0.8, abs=1e-5)
    assert r["s21_delta_deg"] == pytest.approx(10, abs=1e-4)


@pytest.mark.parametrize("fwd_deg, rev_deg", [(179, -179), (-179, 179)])
def test_delta_deg_wraps(tmp_path, run_meas, fwd_deg, rev_deg):
    r = run_meas("match", bench(tmp_path, from_db(15, fwd_deg), from_db(15, rev_deg)))
    assert r["s21_delta_deg"] == pytest.approx(2, abs=1e-4)
    assert r["s21_delta_db"] == pytest.approx(0, abs=1e-5)


def test_interpolates_around_10ghz(tmp_path, run_meas):
    # two points around 10 GHz; S21 linear in f: 2 at 9 GHz, 4 at 11 GHz -> 3 at 10 GHz
    r = run_meas("match", bench(tmp_path, np.array([2, 4]), np.array([-2, -4]), f=(9e9, 11e9)))
    assert r["s21_fwd_db"] == pytest.approx(20 * np.log10(3), abs=1e-5)
    assert r["s21_delta_deg"] == pytest.approx(180, abs=1e-4)


def test_refuses_file_without_10ghz(tmp_path, run_meas):
    r = run_meas("match", bench(tmp_path, 4, 4, f=(9e9,)))
    assert r.failed("match_fwd.s2p", "outside the sweep")


def test_refuses_empty_touchstone(tmp_path, run_meas):
    bench(tmp_path, 4, 4)
    path = tmp_path / "match_rev.s2p"
    path.write_text("".join(path.read_text().splitlines(True)[:5]))  # header only
    r = run_meas("match", tmp_path)
    assert r.failed("match_rev.s2p", "no data rows")
