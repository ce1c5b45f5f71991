"""Datasheet table of every row"""
import pytest

from meas import rows

CONFIG = ('[[spec]]\nname = "gain"\nfigure = "sparam.s21_db"\nmin = 9\nunit = "dB"\n'
          '[[spec]]\nname = "delta"\nfigure = "match.delta_db"\nmax = 1\nunit = "dB"\n')


def write(folder, lines):
    (folder / "config.toml").write_text(CONFIG)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return rows.table(folder / "config.toml", folder / "values.csv", "signoff run")


def test_typical_and_worst_corner(tmp_path):
    print("rows: the worst corner of each row, against its own limit")
    text = write(tmp_path, ["gain,tt,16.8,dB,configured", "gain,slow_hot,14.2,dB,configured",
                            "gain,fast_cold,19.0,dB,configured",
                            "delta,\"tt, sample 1\",0.2,dB,configured",
                            "delta,\"tt, sample 2\",0.26,dB,configured",
                            "delta,\"fast_cold, sample 4\",0.30,dB,configured"])
    assert "   * - gain\n     - sparam\n     - 16.8 dB\n     - 14.2 dB\n     - slow_hot\n" \
           "     - at least 9 dB\n     - extracted" in text
    assert "   * - delta\n     - match\n     - 0.26 dB\n     - 0.3 dB\n     - fast_cold, sample 4\n" in text


def test_samples_and_conditions_at_typical(tmp_path):
    print("rows: places written as signoff writes them, with a sample and a condition")
    text = write(tmp_path, ["gain,tt dir_margin=0.3,16.8,dB,configured",
                            "gain,slow_hot dir_margin=0.3,14.2,dB,configured",
                            "delta,tt sample 1,0.2,dB,configured",
                            "delta,tt sample 2,0.26,dB,configured",
                            "delta,slow_hot sample 23,0.30,dB,configured"])
    assert "     - 16.8 dB\n     - 14.2 dB\n     - slow_hot dir_margin=0.3\n" in text
    assert "     - 0.26 dB\n     - 0.3 dB\n     - slow_hot sample 23\n" in text


@pytest.mark.parametrize("low, high", [("14.2", "19.0"), ("19.0", "14.2")])
def test_worst_in_either_order(tmp_path, low, high):
    print(f"rows: slow_hot {low} and fast_cold {high}")
    text = write(tmp_path, ["gain,tt,16.8,dB,configured", f"gain,slow_hot,{low},dB,configured",
                            f"gain,fast_cold,{high},dB,configured", "delta,tt,0.2,dB,configured"])
    at = "slow_hot" if float(low) < float(high) else "fast_cold"
    assert f"     - 14.2 dB\n     - {at}\n" in text


def test_missing_row_fails(tmp_path):
    print("rows: a row with no values must fail")
    with pytest.raises(SystemExit, match="no values for delta"):
        write(tmp_path, ["gain,tt,16.8,dB,configured"])


def test_garbled_value_fails(tmp_path):
    print("rows: a value that is not a number must fail")
    with pytest.raises(SystemExit, match="value 'x'"):
        write(tmp_path, ["gain,tt,x,dB,configured", "delta,tt,0.2,dB,configured"])


def test_missing_file_fails(tmp_path):
    print("rows: a run without values must fail")
    (tmp_path / "config.toml").write_text(CONFIG)
    with pytest.raises(SystemExit, match="missing file"):
        rows.table(tmp_path / "config.toml", tmp_path / "values.csv", "signoff run")
