"""Schematic against extracted table"""
import pytest

from meas import compare


def write_runs(folder, prefix, lines):
    path = folder / f"{prefix}.sparam" / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def config(folder):
    path = folder / "config.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "sparam.s21_db"\nmin = 9\nunit = "dB"\n'
                    '[[spec]]\nname = "peak"\nfigure = "sparam.vc_v"\nmax = 1.6\nunit = "V"\n')
    return path


def corners(name, values):
    return [f"{name},{corner},{value},x,y" for corner, value in zip(compare.CORNERS, values)]


def test_worst_corner_in_both_orders(tmp_path):
    print("writing two runs of four corners")
    write_runs(tmp_path, "schematic", corners("gain", [19.5, 16.0, 15.4, 22.0]) + corners("peak", [1.4, 1.3, 1.35, 1.5]))
    write_runs(tmp_path, "extracted", corners("gain", [16.8, 13.0, 13.5, 19.0]) + corners("peak", [1.45, 1.52, 1.3, 1.5]))
    text = compare.table(config(tmp_path), tmp_path, ("gain", "peak"))
    assert "     - 19.5 / 15.4 (slow_hot)" in text
    assert "     - 16.8 / 13 (slow_cold)" in text
    assert "     - 1.4 / 1.5 (fast_cold)" in text
    assert "     - 1.45 / 1.52 (slow_cold)" in text
    assert "at least 9 dB" in text and "at most 1.6 V" in text


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path, "schematic", corners("gain", [19.5, 16.0, 15.4, 22.0]))
    write_runs(tmp_path, "extracted", corners("gain", [16.8, 13.0, 13.5]))
    with pytest.raises(SystemExit, match="no value at fast_cold"):
        compare.table(config(tmp_path), tmp_path, ("gain",))


def test_missing_runs_fail(tmp_path):
    write_runs(tmp_path, "schematic", corners("gain", [19.5, 16.0, 15.4, 22.0]))
    with pytest.raises(SystemExit, match="no runs extracted"):
        compare.table(config(tmp_path), tmp_path, ("gain",))


def test_row_of_fewer_corners(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "idd"\nfigure = "supply.idd_ma"\nmax = 64\nunit = "mA"\ncorners = ["tt"]\n')
    write_runs(tmp_path, "schematic", ["idd,tt,29.2,mA,schematic"])
    write_runs(tmp_path, "extracted", ["idd,tt,29.4,mA,configured"])
    text = compare.table(path, tmp_path, ("idd",))
    assert "     - 29.2 / 29.2 (tt)" in text and "     - 29.4 / 29.4 (tt)" in text
