"""Compression bench"""
import numpy as np
import pytest

from conftest import write_cfg, write_wrdata

FREQ = 10e9
STEP = 2e-9                 # last half of a step = 10 periods
DT = 5e-12                  # 20 samples per period
LEVELS = 0.05 * 10 ** (np.arange(53) * 0.5 / 20)   # EMF 0.05 V to 1 V in 0.5 dB steps


def limiter(a, gain, vsat):
    """Output of the limiter out = vsat tanh(gain a / vsat) for incident wave a."""
    return vsat * np.tanh(gain * a / vsat)


def fundamental(amp, gain, vsat):
    """Amplitude of the fundamental out of the limiter for an incident sine of
    amplitude amp: 2 <f(amp sin th) sin th> over one period, finely sampled."""
    th = np.linspace(0, 2 * np.pi, 8192, endpoint=False)
    return 2 * np.mean(limiter(amp * np.sin(th), gain, vsat) * np.sin(th))


def dbm(v):
    return 10 * np.log10(v ** 2 / 100 / 1e-3)


def reference_p1db(gain, vsat, levels):
    """Output power in dBm where the gain is 1 dB below that of the first
    level, by bisection on the incident amplitude; and the step it falls in."""
    def gain_db(a):
        return 20 * np.log10(fundamental(a, gain, vsat) / a)
    target = gain_db(levels[0] / 2) - 1
    lo, hi = levels[0] / 2, levels[-1] / 2
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if gain_db(mid) > target else (lo, mid)
    step = next(k for k, v in enumerate(levels) if gain_db(v / 2) <= target)
    return dbm(fundamental(lo, gain, vsat)), step


def record(levels, gain, vsat, spikes=(), step=STEP):
    t = np.arange(0, len(levels) * step + DT / 2, DT)
    k = np.minimum((t / step).astype(int), len(levels) - 1)
    src = np.array(levels)[k] * np.sin(2 * np.pi * FREQ * t)
    out = limiter(src / 2, gain, vsat)
    vc_q2 = np.full_like(t, 1.0)
    for when, volts in spikes:
        vc_q2[np.argmin(abs(t - when))] = volts
    return {"time": t, "src": src, "out": out, "vc_q1": 2.0 + 0.3 * out, "vc_q2": vc_q2}


def bench(tmp_path, levels=LEVELS, fwd_spikes=(), rev_spikes=(), cfg_levels=None, step=STEP):
    levels_text = ", ".join(f"{v:.8g}" for v in (levels if cfg_levels is None else cfg_levels))
    write_cfg(tmp_path / "compress.cfg", {"freq": FREQ, "step": step, "levels": levels_text})
    write_wrdata(tmp_path / "compress_fwd.dat", record(levels, 4.0, 1.0, fwd_spikes, step))
    write_wrdata(tmp_path / "compress_rev.dat", record(levels, 3.0, 0.8, rev_spikes, step))
    return tmp_path


def test_p1db_and_collector_peak(tmp_path, run_meas):
    p1_fwd, k_fwd = reference_p1db(4.0, 1.0, LEVELS)
    p1_rev, k_rev = reference_p1db(3.0, 0.8, LEVELS)
    assert 5 < k_fwd < 50 and 5 < k_rev < 50
    # fwd: a spike in the step after the 1 dB step must not count, one in the
    # 1 dB step must; rev: a spike in the first step counts
    r = run_meas("compress", bench(
        tmp_path,
        fwd_spikes=[((k_fwd + 0.9) * STEP, 3.3), ((k_fwd + 1.5) * STEP, 5.0)],
        rev_spikes=[(0.5 * STEP, 3.4), ((k_rev + 1.2) * STEP, 5.0)]))
    assert r.code == 0, r.err
    assert r["p1db_fwd_dbm"] == pytest.approx(p1_fwd, abs=0.2)
    assert r["p1db_rev_dbm"] == pytest.approx(p1_rev, abs=0.2)
    assert abs(p1_fwd - p1_rev) > 1            # the two directions are told apart
    assert r["vc_peak_fwd_v"] == pytest.approx(3.3, abs=1e-6)
    assert r["vc_peak_rev_v"] == pytest.approx(3.4, abs=1e-6)
    assert r["vc_peak_v"] == pytest.approx(3.4, abs=1e-6)
    assert "vc_q2" in r.err                    # the node, as a progress line


def test_p1db_with_1ns_steps(tmp_path, run_meas):
    # 1 ns steps at 10 GHz, as the deck has: 5 whole periods in the last half
    r = run_meas("compress", bench(tmp_path, step=1e-9))
    assert r.code == 0, r.err
    assert r["p1db_fwd_dbm"] == pytest.approx(reference_p1db(4.0, 1.0, LEVELS)[0], abs=0.2)


def test_collector_peak_up_to_end_of_1db_step(tmp_path, run_meas):
    _, k_fwd = reference_p1db(4.0, 1.0, LEVELS)
    r = run_meas("compress", bench(tmp_path))
    t = np.arange(0, len(LEVELS) * STEP + DT / 2, DT)
    vc_q1 = record(LEVELS, 4.0, 1.0)["vc_q1"]
    assert r["vc_peak_fwd_v"] == pytest.approx(vc_q1[t <= (k_fwd + 1) * STEP].max(), abs=1e-4)
    assert r["vc_peak_fwd_v"] < vc_q1.max() - 0.01


def test_undecided_when_never_compressed(tmp_path, run_meas):
    r = run_meas("compress", bench(tmp_path, levels=LEVELS[:10]))   # up to 0.11 V EMF
    assert r.failed("compress_fwd.dat", "undecided", "drive harder")


def test_refuses_misplaced_steps(tmp_path, run_meas):
    r = run_meas("compress", bench(tmp_path, cfg_levels=LEVELS[1:]))
    assert r.failed("compress_fwd.dat", "step 0")


def test_refuses_falling_levels(tmp_path, run_meas):
    r = run_meas("compress", bench(tmp_path, cfg_levels=LEVELS[::-1]))
    assert r.failed("compress.cfg", "rising")


def test_refuses_record_shorter_than_the_steps(tmp_path, run_meas):
    bench(tmp_path)
    rec = record(LEVELS[:-3], 4.0, 1.0)
    write_wrdata(tmp_path / "compress_rev.dat", rec)
    r = run_meas("compress", tmp_path)
    assert r.failed("compress_rev.dat", "too short")


def test_refuses_steps_under_5_periods(tmp_path, run_meas):
    bench(tmp_path)
    write_cfg(tmp_path / "compress.cfg", {"freq": FREQ, "step": 0.8e-9, "levels": "0.1, 0.2"})
    r = run_meas("compress", tmp_path)
    assert r.failed("compress_fwd.dat", "too short", "4 whole periods")


def test_refuses_record_without_vc(tmp_path, run_meas):
    bench(tmp_path)
    rec = record(LEVELS, 4.0, 1.0)
    del rec["vc_q1"], rec["vc_q2"]
    write_wrdata(tmp_path / "compress_fwd.dat", rec)
    r = run_meas("compress", tmp_path)
    assert r.failed("compress_fwd.dat", "vc_")
