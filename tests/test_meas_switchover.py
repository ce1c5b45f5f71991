"""Switchover bench"""
import numpy as np
import pytest

from conftest import write_cfg, write_wrdata

NS = 1e-9
F_FWD, F_REV = 10e9, 11e9


def envelope(t, steps):
    """Piecewise constant gain: steps = [(from time, value), ...]."""
    g = np.zeros_like(t)
    for start, value in steps:
        g[t >= start] = value
    return g


def record(end=60 * NS, rev_steps=None, fwd_steps=None):
    t = np.arange(0, end + 2.5e-12, 5e-12)
    fwd = envelope(t, fwd_steps or [(0, 1.0), (20 * NS, 0.01), (40.6 * NS, 1.0)])
    rev = envelope(t, rev_steps or [(0, 0.01), (21.4 * NS, 0.5), (40 * NS, 0.01)])
    dir_pin = 1.2 * np.clip((t - 20 * NS) / (0.05 * NS), 0, 1) * (t < 40 * NS) \
        + 1.2 * np.clip(1 - (t - 40 * NS) / (0.05 * NS), 0, 1) * (t >= 40 * NS)
    bump = (lambda at, width: np.clip(1 - abs(t - at) / width, 0, None))
    return {
        "time": t,
        "dir": dir_pin,
        "out_b": fwd * np.sin(2 * np.pi * F_FWD * t + 0.3) + 0.01 * np.sin(2 * np.pi * F_REV * t),
        "out_a": rev * np.sin(2 * np.pi * F_REV * t + 1.1) + 0.01 * np.sin(2 * np.pi * F_FWD * t),
        "vdd": 1.2 - 0.05 * bump(20.1 * NS, 0.1 * NS) + 0.03 * bump(40.2 * NS, 0.1 * NS),
        "vc_q1": 2.5 + 0.4 * bump(20.5 * NS, 0.2 * NS),
        "vc_q2": np.full_like(t, 2.0),
    }


def bench(tmp_path, rec=None, **cfg):
    values = {"freq_fwd": F_FWD, "freq_rev": F_REV, "window": 1 * NS,
              "vdd_nominal": 1.2, "edges": "20e-9, 40e-9"}
    values.update(cfg)
    write_cfg(tmp_path / "switchover.cfg", values)
    write_wrdata(tmp_path / "switchover.dat", rec or record())
    return tmp_path


def test_settle_and_peaks(tmp_path, run_meas):
    r = run_meas("switchover", bench(tmp_path))
    assert r.code == 0, r.err
    assert r["settle_up_ns"] == pytest.approx(2.5, abs=1e-3)
    assert r["settle_down_ns"] == pytest.approx(1.75, abs=1e-3)
    assert r["settle_ns"] == pytest.approx(2.5, abs=1e-3)
    assert r["vc_switch_peak_v"] == pytest.approx(2.9, abs=1e-4)
    assert r["vdd_peak_v"] == pytest.approx(1.23, abs=1e-4)
    assert r["vdd_dip_v"] == pytest.approx(0.05, abs=1e-4)
    assert "vc_q1" in r.err


def test_a_later_dip_moves_the_settle_time(tmp_path, run_meas):
    # reverse dips to half (-6 dB) from 24.0 to 24.2 ns: the windows that hold the
    # dip read -0.9 dB; the last of them starts at 24.0 ns, so it settles at
    # the end of the window 24.25..25.25 ns, 5.25 ns after the edge
    rev = [(0, 0.01), (21.4 * NS, 0.5), (24.0 * NS, 0.25), (24.2 * NS, 0.5), (40 * NS, 0.01)]
    r = run_meas("switchover", bench(tmp_path, record(rev_steps=rev)))
    assert r["settle_up_ns"] == pytest.approx(5.25, abs=1e-3)
    assert r["settle_ns"] == pytest.approx(5.25, abs=1e-3)


def test_never_settles(tmp_path, run_meas):
    # reverse drops out at 39.8 ns: the last two windows differ by 1.9 dB
    rev = [(0, 0.01), (21.4 * NS, 0.5), (39.8 * NS, 0.01)]
    r = run_meas("switchover", bench(tmp_path, record(rev_steps=rev)))
    assert r.failed("switchover.dat", "undecided", "does not settle")


def test_refuses_too_short_after_last_edge(tmp_path, run_meas):
    r = run_meas("switchover", bench(tmp_path, record(end=41.2 * NS)))
    assert r.failed("switchover.dat", "too short")


def test_refuses_edge_without_dir_change(tmp_path, run_meas):
    r = run_meas("switchover", bench(tmp_path, edges="20e-9, 30e-9, 40e-9"))
    assert r.failed("switchover.dat", "does not change")


def test_refuses_window_of_broken_periods(tmp_path, run_meas):
    r = run_meas("switchover", bench(tmp_path, freq_rev=10.5e9))
    assert r.failed("switchover.cfg", "freq_rev")


def test_refuses_missing_column(tmp_path, run_meas):
    rec = record()
    del rec["vdd"]
    r = run_meas("switchover", bench(tmp_path, rec))
    assert r.failed("switchover.dat", "missing column 'vdd'")
