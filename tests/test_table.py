"""README results table"""
import sys

import pytest

from meas import table


def write_run(folder, bench, lines):
    path = folder / "runs" / f"cauda.sim.{bench}" / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def run_table(folder, monkeypatch, readme_text):
    readme = folder / "README.md"
    readme.write_text(readme_text)
    monkeypatch.setattr(sys, "argv", ["table", str(folder / "config.toml"), str(folder / "runs"), str(readme)])
    table.main()
    return readme.read_text()


def test_table_takes_the_worst_sample(tmp_path, monkeypatch):
    print("writing a configuration and two runs")
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "sparam.s21_db"\nmin = 9\nunit = "dB"\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                          '[[spec]]\nname = "delta"\nfigure = "match.delta_db"\nmax = 1\n')
    write_run(tmp_path, "sparam", ["gain,tt,19.5,dB,schematic", "gain,slow_hot,15.4,dB,schematic"])
    write_run(tmp_path, "match", ["delta,tt sample 1,0.2,dB,schematic", "delta,tt sample 2,0.4,dB,schematic"])
    text = run_table(tmp_path, monkeypatch, f"text\n{table.START}\nold\n{table.END}\nmore\n")
    assert "| delta | match | delta_db | 0.4 (worst of 2 samples) | at most 1 | dB | schematic |" in text
    assert "| gain | sparam | s21_db | 19.5 | at least 9 | dB | schematic |" in text
    assert "old" not in text and text.startswith("text\n") and text.endswith("more\n")


def test_table_fails_without_runs(tmp_path, monkeypatch):
    (tmp_path / "config.toml").write_text("")
    (tmp_path / "README.md").write_text(f"{table.START}\n{table.END}\n")
    monkeypatch.setattr(sys, "argv", ["table", str(tmp_path / "config.toml"), str(tmp_path), str(tmp_path / "README.md")])
    with pytest.raises(SystemExit, match="no typical values"):
        table.main()


def test_table_names_the_extracted_netlist(tmp_path, monkeypatch):
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "gain"\nfigure = "sparam.s21_db"\nmin = 9\n'
                                          '[[spec]]\nname = "q"\nfigure = "ind.q_10g"\nmin = 9.99\n')
    write_run(tmp_path, "sparam", ["gain,tt,16.8,dB,configured"])
    write_run(tmp_path, "ind", ["q,tt,10,,configured"])
    text = run_table(tmp_path, monkeypatch, f"{table.START}\n{table.END}\n")
    assert "| gain | sparam | s21_db | 16.8 | at least 9 | dB | extracted |" in text
    assert "| q | ind | q_10g | 10 | at least 9.99 |  | model only |" in text


def test_table_refuses_unknown_netlist(tmp_path, monkeypatch):
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "gain"\nfigure = "sparam.s21_db"\nmin = 9\n')
    write_run(tmp_path, "sparam", ["gain,tt,16.8,dB,guessed"])
    with pytest.raises(SystemExit, match="unknown netlist"):
        run_table(tmp_path, monkeypatch, f"{table.START}\n{table.END}\n")
