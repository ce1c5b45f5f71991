"""Noise figure bench"""
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, write_wrdata
from meas import noise
from meas.common import MeasError


def write_noise(path, source, load, others=(), extra=""):
    """A print-all file: output densities (V/sqrt(Hz)) of the source, the load and other devices."""
    total = math.sqrt(source ** 2 + load ** 2 + sum(density ** 2 for _, density in others))
    lines = [f"inoise_spectrum = {total / 9:.10e}", f"onoise_spectrum = {total:.10e}"]
    devices = [("rsa", source), ("rsb", load), *others]
    for name, density in devices:
        lines.append(f"onoise_{name} = {density:.10e}")
        lines.append(f"onoise_{name}_thermal = {density:.10e}")
        lines.append(f"onoise_{name}_1overf = 0.0000000000e+00")
    path.write_text("\n".join(lines) + "\n" + extra)
    write_temperature(path.parent, 290.0)


def write_temperature(folder, kelvin):
    """The deck's temperature file, as ngspice prints it."""
    (folder / "noise_temp.txt").write_text(f"v(tempk) = {kelvin:.6e}\n")


def swap(path):
    """The same file with the ports exchanged, for the reverse direction."""
    text = path.read_text().replace("rsa", "tmp").replace("rsb", "rsa").replace("tmp", "rsb")
    path.write_text(text)


def test_noise_figure_and_shares(tmp_path, run_meas):
    # Added noise of three times the source's: F = 4, NF = 6.0206 dB.
    others = [("q.xdut.xcore.xa1.xi1.xq.q1", 1.0), ("q.xdut.xcore.xa1.xi2.xq.q1", 1.0),
              ("n.xdut.xcore.xtoa.xr.nr1", math.sqrt(0.5)), ("n.xdut.xcore.xa2.xrbi.nr1", math.sqrt(0.5))]
    write_noise(tmp_path / "noise_fwd.txt", 1.0, 0.3, others)
    write_noise(tmp_path / "noise_rev.txt", 1.0, 0.3, others)
    swap(tmp_path / "noise_rev.txt")
    result = run_meas("noise", tmp_path)
    assert result.code == 0, result.err
    assert result["nf_fwd_db"] == pytest.approx(6.0206, abs=1e-4)
    assert result["nf_rev_db"] == pytest.approx(6.0206, abs=1e-4)
    assert "  xa1.xi*.xq.q1 66.7 %" in result.err.splitlines()


def test_load_noise_is_left_out(tmp_path, run_meas):
    # A loud load must not move the figure, a loud source lowers it.
    write_noise(tmp_path / "noise_fwd.txt", 1.0, 5.0, [("r1", 1.0)])
    write_noise(tmp_path / "noise_rev.txt", 2.0, 0.1, [("r1", 1.0)])
    swap(tmp_path / "noise_rev.txt")
    result = run_meas("noise", tmp_path)
    assert result["nf_fwd_db"] == pytest.approx(3.0103, abs=1e-4)
    assert result["nf_rev_db"] == pytest.approx(10 * math.log10(1.25), abs=1e-4)


def test_reverse_source_is_rsb(tmp_path, run_meas):
    # Read with the forward ports, this reverse file would give 10.8 dB.
    write_noise(tmp_path / "noise_fwd.txt", 1.0, 0.3, [("r1", 1.0)])
    write_noise(tmp_path / "noise_rev.txt", 0.3, 1.0, [("r1", 1.0)])
    result = run_meas("noise", tmp_path)
    assert result["nf_rev_db"] == pytest.approx(3.0103, abs=1e-4)


def test_refuses_factor_below_one(tmp_path, run_meas):
    write_noise(tmp_path / "noise_fwd.txt", 1.0, 0.3)
    (tmp_path / "noise_rev.txt").write_text("onoise_spectrum = 0.5\nonoise_rsa = 0.1\nonoise_rsb = 1.0\n")
    result = run_meas("noise", tmp_path)
    assert result.failed("noise_rev.txt", "below 1")


def test_refuses_missing_port(tmp_path, run_meas):
    write_noise(tmp_path / "noise_fwd.txt", 1.0, 0.3)
    (tmp_path / "noise_rev.txt").write_text("onoise_spectrum = 1e-9\nonoise_rsb = 1e-9\n")
    result = run_meas("noise", tmp_path)
    assert result.failed("noise_rev.txt", "onoise_rsa")


def test_refuses_garbled_value(tmp_path, run_meas):
    write_noise(tmp_path / "noise_fwd.txt", 1.0, 0.3, extra="onoise_q1 = 1e-9V\n")
    write_noise(tmp_path / "noise_rev.txt", 1.0, 0.3)
    result = run_meas("noise", tmp_path)
    assert result.failed("noise_fwd.txt", "not a number")


def test_refuses_repeated_device(tmp_path, run_meas):
    write_noise(tmp_path / "noise_fwd.txt", 1.0, 0.3, [("q1", 1.0), ("q1", 2.0)])
    write_noise(tmp_path / "noise_rev.txt", 1.0, 0.3)
    result = run_meas("noise", tmp_path)
    assert result.failed("noise_fwd.txt", "given twice")


def test_refuses_missing_file(tmp_path, run_meas):
    write_noise(tmp_path / "noise_fwd.txt", 1.0, 0.3)
    result = run_meas("noise", tmp_path)
    assert result.failed("noise_rev.txt", "missing file")


def test_refers_to_290_kelvin(tmp_path, run_meas):
    # F = 4 read at 358 K is F = 1 + 3 * 358/290 = 4.7034 at 290 K, 6.7242 dB.
    write_noise(tmp_path / "noise_fwd.txt", 1.0, 0.3, [("r1", math.sqrt(3))])
    write_noise(tmp_path / "noise_rev.txt", 1.0, 0.3, [("r1", math.sqrt(3))])
    swap(tmp_path / "noise_rev.txt")
    write_temperature(tmp_path, 358.0)
    result = run_meas("noise", tmp_path)
    assert result.code == 0, result.err
    assert result["nf_fwd_db"] == pytest.approx(6.7242, abs=1e-4)
    assert result["nf_rev_db"] == pytest.approx(6.7242, abs=1e-4)


def test_refuses_missing_temperature(tmp_path, run_meas):
    write_noise(tmp_path / "noise_fwd.txt", 1.0, 0.3)
    write_noise(tmp_path / "noise_rev.txt", 1.0, 0.3)
    (tmp_path / "noise_temp.txt").unlink()
    result = run_meas("noise", tmp_path)
    assert result.failed("noise_temp.txt", "missing file")


def test_refuses_temperature_in_celsius(tmp_path, run_meas):
    write_noise(tmp_path / "noise_fwd.txt", 1.0, 0.3)
    write_noise(tmp_path / "noise_rev.txt", 1.0, 0.3)
    write_temperature(tmp_path, 27.0)
    result = run_meas("noise", tmp_path)
    assert result.failed("noise_temp.txt", "outside")


def write_band(folder, direction, factors, load=0.3):
    """A band file as the deck's wrdata writes it, with a unit source density and the given F."""
    source, other = ("onoise_rsa", "onoise_rsb") if direction == "fwd" else ("onoise_rsb", "onoise_rsa")
    factors = np.asarray(factors, dtype=float)
    columns = {"frequency": np.linspace(7e9, 13e9, len(factors)),
               "onoise_spectrum": np.sqrt(factors + load ** 2),
               source: np.ones(len(factors)), other: np.full(len(factors), load)}
    write_wrdata(folder / f"noise_band_{direction}.dat", columns)


def test_band_figures(tmp_path):
    # F of 2, 4 and 8 reads 3.0103, 6.0206 and 9.0309 dB, and F = 4 at 358 K reads 6.7242 dB.
    write_band(tmp_path, "fwd", [2, 4, 8])
    write_band(tmp_path, "rev", [4, 4, 4])
    f, nf = noise.band_figure(tmp_path, "fwd", 290.0)
    assert f == pytest.approx([7e9, 10e9, 13e9])
    assert nf == pytest.approx([3.0103, 6.0206, 9.0309], abs=1e-4)
    _, nf = noise.band_figure(tmp_path, "rev", 358.0)
    assert nf == pytest.approx([6.7242] * 3, abs=1e-4)


def test_band_of_ngspice_pad(tmp_path):
    # cases/pad_noise.cir: a matched 6 dB pad at 27 C reads 6.1332 dB against 290 K
    shutil.copy(CASES / "pad_noise.dat", tmp_path / "noise_band_fwd.dat")
    f, nf = noise.band_figure(tmp_path, "fwd", 300.15)
    assert len(f) == 13
    assert nf == pytest.approx([6.1332] * 13, abs=1e-3)


def test_band_refuses_bad_input(tmp_path):
    write_band(tmp_path, "fwd", [2, 4, 8])
    with pytest.raises(MeasError, match="missing file"):
        noise.band_figure(tmp_path, "rev", 290.0)

    path = tmp_path / "noise_band_fwd.dat"
    path.write_text(path.read_text().replace("1.00000000e+00", "1.0e+00V", 1))
    with pytest.raises(MeasError, match="not a number"):
        noise.band_figure(tmp_path, "fwd", 290.0)

    # cut after the 10 GHz row
    write_band(tmp_path, "fwd", [2, 4, 8])
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(MeasError, match="does not cover"):
        noise.band_figure(tmp_path, "fwd", 290.0)
