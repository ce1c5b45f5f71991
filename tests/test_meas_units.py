"""Unit current bench"""
import pytest

from conftest import write_cfg

IREF = 2e-3
SHARE = IREF / 4


def write_show(path, devices):
    """Write (ic, vbc) pairs three to a block, as ngspice `show q : ic vbc` does."""
    lines = []
    for k in range(0, len(devices), 3):
        block = devices[k:k + 3]
        lines += [" VBIC: Vertical Bipolar Inter-Company Model",
                  "     device " + " ".join(f"q.xdut.xcore.x{k + j}.qnp" for j in range(len(block))),
                  "      model " + " ".join(f"xdut.xcore.x{k + j}:npn13" for j in range(len(block))),
                  "         ic " + " ".join(f"{ic:21.6g}" for ic, _ in block),
                  "        vbc " + " ".join(f"{vbc:21.6g}" for _, vbc in block), ""]
    path.write_text("\n".join(lines) + "\n")


def units(gain, off=3, reference=SHARE * 0.96, vbc=-0.3):
    return ([(reference, 0.04)] * 4 + [(ic, vbc) for ic in gain]
            + [(1e-12, -1.2)] * off)


def bench(tmp_path, fwd, rev, gain_units=5, iref=IREF, vbc=-0.3):
    write_cfg(tmp_path / "units.cfg", {"gain_units": gain_units, "reference_units": 4,
                                       "iref_fwd": iref, "iref_rev": iref})
    write_show(tmp_path / "units_fwd.txt", units(fwd, vbc=vbc))
    write_show(tmp_path / "units_rev.txt", units(rev, vbc=vbc))
    return tmp_path


def test_known_currents(tmp_path, run_meas):
    fwd = [SHARE * x for x in (1.0, 1.01, 0.98, 1.02, 1.0)]
    rev = [SHARE * x for x in (1.0, 0.99, 1.0, 1.0, 1.005)]
    r = run_meas("units", bench(tmp_path, fwd, rev))
    assert r.code == 0
    assert r["unit_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert r["unit_low_pct"] == pytest.approx(-2.0, abs=1e-3)
    assert r["unit_high_pct"] == pytest.approx(2.0, abs=1e-3)
    assert r["reference_error_pct"] == pytest.approx(-4.0, abs=1e-3)


@pytest.mark.parametrize("low, high", [(0.97, 1.01), (0.99, 1.03)])
def test_worst_unit_either_side(tmp_path, run_meas, low, high):
    fwd = [SHARE * x for x in (low, 1.0, 1.0, 1.0, 1.0)]
    rev = [SHARE * x for x in (1.0, 1.0, high, 1.0, 1.0)]
    expected = 100 * max(1 - low, high - 1)
    for first, second in ((fwd, rev), (rev, fwd)):
        r = run_meas("units", bench(tmp_path, first, second))
        assert r["unit_error_pct"] == pytest.approx(expected, abs=1e-3)


def test_gain_units_near_saturation(tmp_path, run_meas):
    # gain collectors 23 mV above their bases, as at slow_hot with the feeds
    fwd = [SHARE * x for x in (1.0, 1.01, 0.98, 1.02, 1.0)]
    r = run_meas("units", bench(tmp_path, fwd, fwd, vbc=-0.023))
    assert r.code == 0
    assert r["unit_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert r["reference_error_pct"] == pytest.approx(-4.0, abs=1e-3)


def test_refers_to_iref_over_four(tmp_path, run_meas):
    # the same currents read against twice the reference are 50% low
    r = run_meas("units", bench(tmp_path, [SHARE] * 5, [SHARE] * 5, iref=2 * IREF))
    assert r["unit_error_pct"] == pytest.approx(50, abs=1e-3)
    assert r["unit_low_pct"] == pytest.approx(-50, abs=1e-3)


def test_refuses_a_missing_unit(tmp_path, run_meas):
    r = run_meas("units", bench(tmp_path, [SHARE] * 5, [SHARE] * 5, gain_units=6))
    assert r.code != 0
    assert "expected 6" in r.err


def test_refuses_a_garbled_listing(tmp_path, run_meas):
    path = bench(tmp_path, [SHARE] * 5, [SHARE] * 5)
    text = (path / "units_rev.txt").read_text().replace("-0.3", "?????????", 1)
    (path / "units_rev.txt").write_text(text)
    assert run_meas("units", path).code != 0


def test_refuses_a_missing_listing(tmp_path, run_meas):
    path = bench(tmp_path, [SHARE] * 5, [SHARE] * 5)
    (path / "units_fwd.txt").unlink()
    r = run_meas("units", path)
    assert r.code != 0
    assert "missing file" in r.err
