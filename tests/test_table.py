"""README results table"""
import sys

import pytest

from meas import table


def test_table_takes_the_worst_sample(tmp_path, monkeypatch):
    print("writing a configuration and two runs")
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "sparam.s21_db"\nmin = 9\nunit = "dB"\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                          '[[spec]]\nname = "delta"\nfigure = "match.delta_db"\nmax = 1\n')
    for bench, lines in (("sparam", ["gain,tt,19.5,dB,schematic", "gain,slow_hot,15.4,dB,schematic"]),
                         ("match", ["delta,tt sample 1,0.2,dB,schematic", "delta,tt sample 2,0.4,dB,schematic"])):
        folder = tmp_path / "runs" / f"cauda.sim.{bench}" / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"text\n{table.START}\nold\n{table.END}\nmore\n")
    monkeypatch.setattr(sys, "argv", ["table", str(tmp_path / "config.toml"), str(tmp_path / "runs"), str(readme)])
    table.main()
    text = readme.read_text()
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
    for bench, line in (("sparam", "gain,tt,16.8,dB,configured"), ("ind", "q,tt,10,,configured")):
        folder = tmp_path / "runs" / f"cauda.sim.{bench}" / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text(f"row,where,value,unit,netlist\n{line}\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"{table.START}\n{table.END}\n")
    monkeypatch.setattr(sys, "argv", ["table", str(tmp_path / "config.toml"), str(tmp_path / "runs"), str(readme)])
    table.main()
    text = readme.read_text()
    assert "| gain | sparam | s21_db | 16.8 | at least 9 | dB | extracted |" in text
    assert "| q | ind | q_10g | 10 | at least 9.99 |  | model only |" in text


def test_table_refuses_unknown_netlist(tmp_path, monkeypatch):
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "gain"\nfigure = "sparam.s21_db"\nmin = 9\n')
    folder = tmp_path / "runs" / "cauda.sim.sparam" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,16.8,dB,guessed\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"{table.START}\n{table.END}\n")
    monkeypatch.setattr(sys, "argv", ["table", str(tmp_path / "config.toml"), str(tmp_path / "runs"), str(readme)])
    with pytest.raises(SystemExit, match="unknown netlist"):
        table.main()
