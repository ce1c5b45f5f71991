"""Overdrive bench"""
import numpy as np
import pytest

from conftest import write_cfg, write_wrdata
from test_meas_compress import dbm, fundamental, limiter

FREQ = 10e9
STEP = 1e-9                 # as the deck steps
DT = 5e-12
LEVELS = 0.02 * 10 ** (np.arange(81) * 0.5 / 20)   # EMF 0.02 V to 2 V, -30 to +10 dBm
PIN = dbm(LEVELS / 2)
SOFT = (4.0, 1.0)           # input 1 dB point near -5.0 dBm
HARD = (3.0, 0.5)           # input 1 dB point near -8.5 dBm
SLOPE = 0.05                # collector rise, V/dB


def reference_pin_1db(gain, vsat):
    """Available input where the limiter's gain is 1 dB under that of the
    first level, by bisection."""
    def gain_db(a):
        return 20 * np.log10(fundamental(a, gain, vsat) / a)
    target = gain_db(LEVELS[0] / 2) - 1
    lo, hi = LEVELS[0] / 2, LEVELS[-1] / 2
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if gain_db(mid) > target else (lo, mid)
    return dbm(lo)


def record(levels, limit, cross, first="vc_q1", spikes=()):
    """Steps through a limiter. Each collector sits on a level that rises
    SLOPE V a dB of available input: `first` reaches 1.6 V at `cross` dBm,
    the other 1.5 dB later."""
    t = np.arange(0, len(levels) * STEP + DT / 2, DT)
    k = np.minimum(np.ceil(t / STEP - 1e-9).astype(int) - 1, len(levels) - 1).clip(0)
    src = np.array(levels)[k] * np.sin(2 * np.pi * FREQ * t)
    pin = dbm(np.array(levels) / 2)[k]
    second = "vc_q2" if first == "vc_q1" else "vc_q1"
    rec = {"time": t, "src": src, "out": limiter(src / 2, *limit),
           first: 1.6 + SLOPE * (pin - cross),
           second: 1.6 + SLOPE * (pin - cross - 1.5)}
    for when, volts in spikes:
        rec["vc_q2"][np.argmin(abs(t - when))] = volts
    return {n: rec[n] for n in ("time", "src", "out", "vc_q1", "vc_q2")}


def bench(tmp_path, fwd, rev, levels=LEVELS, cfg_levels=None, fwd_spikes=()):
    """fwd and rev are (limiter, crossing in dBm, node that crosses first)."""
    text = ", ".join(f"{v:.8g}" for v in (levels if cfg_levels is None else cfg_levels))
    write_cfg(tmp_path / "compress.cfg", {"freq": FREQ, "step": STEP, "levels": text})
    write_wrdata(tmp_path / "overdrive_fwd.dat", record(levels, *fwd, spikes=fwd_spikes))
    write_wrdata(tmp_path / "overdrive_rev.dat", record(levels, *rev))
    return tmp_path


def test_reverse_reaches_first_forward_has_less_margin(tmp_path, run_meas):
    soft, hard = reference_pin_1db(*SOFT), reference_pin_1db(*HARD)
    assert soft - hard > 3
    r = run_meas("overdrive", bench(tmp_path, (SOFT, soft + 4.0, "vc_q1"),
                                    (HARD, hard + 7.0, "vc_q2")))
    assert r.code == 0, r.err
    assert r["pin_1db_fwd_dbm"] == pytest.approx(soft, abs=0.2)
    assert r["pin_1db_rev_dbm"] == pytest.approx(hard, abs=0.2)
    assert r["max_input_fwd_dbm"] == pytest.approx(soft + 4.0, abs=1e-3)
    assert r["max_input_rev_dbm"] == pytest.approx(hard + 7.0, abs=1e-3)
    assert r["overdrive_margin_fwd_db"] == pytest.approx(4.0, abs=0.2)
    assert r["overdrive_margin_rev_db"] == pytest.approx(7.0, abs=0.2)
    assert r["max_input_dbm"] == pytest.approx(hard + 7.0, abs=1e-3)
    assert r["overdrive_margin_db"] == pytest.approx(4.0, abs=0.2)
    assert "overdrive_fwd.dat: vc_q1 reaches" in r.err
    assert "overdrive_rev.dat: vc_q2 reaches" in r.err


def test_forward_reaches_first_reverse_has_less_margin(tmp_path, run_meas):
    soft, hard = reference_pin_1db(*SOFT), reference_pin_1db(*HARD)
    r = run_meas("overdrive", bench(tmp_path, (HARD, hard + 7.0, "vc_q2"),
                                    (SOFT, soft + 4.0, "vc_q1")))
    assert r.code == 0, r.err
    assert r["max_input_dbm"] == pytest.approx(hard + 7.0, abs=1e-3)
    assert r["overdrive_margin_db"] == pytest.approx(4.0, abs=0.2)
    assert r["overdrive_margin_rev_db"] == pytest.approx(4.0, abs=0.2)


def test_spike_at_the_start_of_a_step_counts_in_that_step(tmp_path, run_meas):
    # vc_q2 spikes to 1.7 V just after the start of step 40 (-10 dBm), where
    # both collectors are still far below 1.6 V
    soft, hard = reference_pin_1db(*SOFT), reference_pin_1db(*HARD)
    r = run_meas("overdrive", bench(tmp_path, (SOFT, soft + 4.0, "vc_q1"),
                                    (HARD, hard + 7.0, "vc_q2"),
                                    fwd_spikes=[(40.02 * STEP, 1.7)]))
    assert r.code == 0, r.err
    below = 1.6 + SLOPE * (PIN[39] - soft - 4.0)
    expected = PIN[39] + (1.6 - below) / (1.7 - below) * (PIN[40] - PIN[39])
    assert r["max_input_fwd_dbm"] == pytest.approx(expected, abs=1e-3)
    assert "vc_q2 reaches" in r.err


def test_no_collector_reaches_the_limit(tmp_path, run_meas):
    soft, hard = reference_pin_1db(*SOFT), reference_pin_1db(*HARD)
    r = run_meas("overdrive", bench(tmp_path, (SOFT, 12.0, "vc_q1"), (HARD, 14.0, "vc_q2")))
    assert r.code == 0, r.err
    assert r["max_input_dbm"] == pytest.approx(10.0, abs=1e-3)
    assert r["overdrive_margin_db"] == pytest.approx(10.0 - soft, abs=0.2)
    assert r.err.count("lower bound") == 2


def test_undecided_when_never_compressed(tmp_path, run_meas):
    r = run_meas("overdrive", bench(tmp_path, (SOFT, -22.0, "vc_q1"), (HARD, -22.0, "vc_q2"),
                                    levels=LEVELS[:20]))
    assert r.failed("overdrive_fwd.dat", "undecided", "drive harder")


def test_undecided_when_over_the_limit_in_the_first_step(tmp_path, run_meas):
    r = run_meas("overdrive", bench(tmp_path, (SOFT, 0.0, "vc_q1"), (HARD, -31.0, "vc_q2")))
    assert r.failed("overdrive_rev.dat", "undecided", "first step")


def test_refuses_misplaced_steps(tmp_path, run_meas):
    r = run_meas("overdrive", bench(tmp_path, (SOFT, 0.0, "vc_q1"), (HARD, 0.0, "vc_q2"),
                                    cfg_levels=LEVELS * 1.05))
    assert r.failed("overdrive_fwd.dat", "step 0", "level")


def test_refuses_garbled_line(tmp_path, run_meas):
    bench(tmp_path, (SOFT, 0.0, "vc_q1"), (HARD, 0.0, "vc_q2"))
    path = tmp_path / "overdrive_rev.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    r = run_meas("overdrive", tmp_path)
    assert r.failed("overdrive_rev.dat:501", "not a number")


def test_refuses_missing_direction(tmp_path, run_meas):
    bench(tmp_path, (SOFT, 0.0, "vc_q1"), (HARD, 0.0, "vc_q2"))
    (tmp_path / "overdrive_rev.dat").unlink()
    r = run_meas("overdrive", tmp_path)
    assert r.failed("overdrive_rev.dat", "missing file")


def test_refuses_record_without_vc(tmp_path, run_meas):
    bench(tmp_path, (SOFT, 0.0, "vc_q1"), (HARD, 0.0, "vc_q2"))
    rec = record(LEVELS, SOFT, 0.0)
    del rec["vc_q1"], rec["vc_q2"]
    write_wrdata(tmp_path / "overdrive_fwd.dat", rec)
    r = run_meas("overdrive", tmp_path)
    assert r.failed("overdrive_fwd.dat", "vc_")
