"""Function bench and tone measurement"""
import shutil

import numpy as np
import pytest

from conftest import CASES, write_cfg, write_wrdata
from meas.common import tone

FREQ = 10e9
T = np.arange(0, 5e-9 + 1e-15, 1e-12)   # 5 ns at 1 ps: 100 samples per period
RNG = np.random.default_rng(1)


def sine(amp, deg=0.0, f=FREQ, t=T):
    return amp * np.sin(2 * np.pi * f * t + np.radians(deg))


def test_tone_amplitude_uniform():
    x = 0.37 * np.cos(2 * np.pi * FREQ * T + 1) + 0.2 + 0.1 * sine(1, f=2 * FREQ)
    assert tone(T, x, FREQ, 1e-9, 5e-9) == pytest.approx(0.37, rel=1e-9)


def test_tone_amplitude_nonuniform():
    # time steps from 1 to 9 ps, as a variable-step transient gives
    t = np.cumsum(np.concatenate(([0], RNG.uniform(1e-12, 9e-12, 1200))))
    x = 0.37 * np.cos(2 * np.pi * FREQ * t + 1) + 0.2
    assert tone(t, x, FREQ, t[-1] - 2e-9, t[-1]) == pytest.approx(0.37, rel=2e-3)


def record(gain, settle_junk=True):
    """src: 0.2 V EMF tone; out: gain times the incident wave src/2, with a
    DC offset, a harmonic and a large start-up transient before 1 ns."""
    src = sine(0.2)
    out = gain * sine(0.1, deg=-70) + 0.3 + 0.05 * sine(1, f=2 * FREQ)
    if settle_junk:
        out = out + np.where(T < 1e-9, 5.0, 0.0)
    return {"time": T, "src": src, "out": out}


def bench(tmp_path, fwd=2.0, rev=4.0, fwd_leak=0.01, rev_leak=0.001, settle=1e-9):
    write_cfg(tmp_path / "function.cfg", {"freq": FREQ, "settle": settle})
    for name, gain in (("fwd", fwd), ("rev", rev), ("fwd_leak", fwd_leak), ("rev_leak", rev_leak)):
        write_wrdata(tmp_path / f"function_{name}.dat", record(gain))
    return tmp_path


def test_gains(tmp_path, run_meas):
    r = run_meas("function", bench(tmp_path))
    assert r.code == 0, r.err
    assert r["gain_fwd_db"] == pytest.approx(6.0206, abs=1e-3)   # out = 2 * src/2
    assert r["gain_rev_db"] == pytest.approx(12.0412, abs=1e-3)
    assert r["gain_min_db"] == pytest.approx(6.0206, abs=1e-3)
    assert r["leak_fwd_db"] == pytest.approx(-40, abs=1e-3)
    assert r["leak_rev_db"] == pytest.approx(-60, abs=1e-3)


def test_gain_min_picks_reverse(tmp_path, run_meas):
    r = run_meas("function", bench(tmp_path, fwd=4.0, rev=2.0))
    assert r["gain_min_db"] == pytest.approx(6.0206, abs=1e-3)
    assert r["gain_fwd_db"] == pytest.approx(12.0412, abs=1e-3)


def test_refuses_window_under_10_periods(tmp_path, run_meas):
    r = run_meas("function", bench(tmp_path, settle=4.1e-9))   # 9 whole periods left
    assert r.failed("function_fwd.dat", "too short")


def test_refuses_missing_file(tmp_path, run_meas):
    bench(tmp_path)
    (tmp_path / "function_rev_leak.dat").unlink()
    r = run_meas("function", tmp_path)
    assert r.failed("function_rev_leak.dat", "missing file")


def test_refuses_missing_column(tmp_path, run_meas):
    bench(tmp_path)
    rec = record(2.0)
    del rec["out"]
    write_wrdata(tmp_path / "function_rev.dat", rec)
    r = run_meas("function", tmp_path)
    assert r.failed("function_rev.dat", "missing column 'out'")


@pytest.mark.parametrize("bad", ["1.2.3", "abc", "nan", "inf"])
def test_refuses_garbled_number(tmp_path, run_meas, bad):
    bench(tmp_path)
    path = tmp_path / "function_fwd_leak.dat"
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    fields[2] = bad
    lines[300] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    r = run_meas("function", tmp_path)
    assert r.failed("function_fwd_leak.dat:301")


def test_refuses_truncated_row(tmp_path, run_meas):
    bench(tmp_path)
    path = tmp_path / "function_fwd.dat"
    path.write_text(path.read_text()[:-20])
    r = run_meas("function", tmp_path)
    assert r.failed("function_fwd.dat", "fields")


def test_refuses_missing_cfg_key(tmp_path, run_meas):
    bench(tmp_path)
    write_cfg(tmp_path / "function.cfg", {"freq": FREQ})
    r = run_meas("function", tmp_path)
    assert r.failed("function.cfg", "missing key 'settle'")


def test_refuses_coarse_sampling(tmp_path, run_meas):
    bench(tmp_path)
    rec = {k: v[::20] for k, v in record(2.0).items()}   # 5 samples per period
    write_wrdata(tmp_path / "function_fwd.dat", rec)
    r = run_meas("function", tmp_path)
    assert r.failed("function_fwd.dat", "too coarse")


def test_real_ngspice_record(tmp_path, run_meas):
    # ngspice-45 wrdata of a 25/100/25 ohm tee between 50 ohm ports (cases/tee_wrdata.cir):
    # out / (src / 2) = 16/33, -6.288 dB
    for name in ("fwd", "rev", "fwd_leak", "rev_leak"):
        shutil.copy(CASES / "tee_wrdata.dat", tmp_path / f"function_{name}.dat")
    write_cfg(tmp_path / "function.cfg", {"freq": 10e9, "settle": 0.2e-9})
    r = run_meas("function", tmp_path)
    assert r.code == 0, r.err
    assert r["gain_fwd_db"] == pytest.approx(20 * np.log10(16 / 33), abs=1e-3)
    assert r["leak_rev_db"] == pytest.approx(20 * np.log10(16 / 33), abs=1e-3)
