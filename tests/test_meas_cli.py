"""Post command as sign-off runs it"""
import os
import re
import subprocess
import sys

from conftest import REPO


def post(bench, env_dir=None, args=()):
    env = {k: v for k, v in os.environ.items() if k not in ("SIGNOFF_DIR", "PYTHONPATH")}
    env["HOME"] = ""
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, "-m", "meas", bench, *args], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=120)


def noise_files(folder):
    # the amplifier adds as much noise as the source: F = 2
    for d in ("fwd", "rev"):
        (folder / f"noise_{d}.txt").write_text("onoise_spectrum = 1.732051e-09\nonoise_rsa = 1e-09\nonoise_rsb = 1e-09\n")
    (folder / "noise_temp.txt").write_text("v(tempk) = 2.900000e+02\n")


def test_figures_from_signoff_dir(tmp_path):
    noise_files(tmp_path)
    p = post("noise", env_dir=tmp_path)
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["nf_fwd_db", "nf_rev_db"]
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?[0-9.]+(e[+-][0-9]+)?", line) for line in lines)
    assert abs(float(lines[0].split(" = ")[1]) - 3.0103) < 1e-3


def test_dir_option_wins(tmp_path):
    noise_files(tmp_path)
    p = post("noise", env_dir=tmp_path / "nowhere", args=["--dir", str(tmp_path)])
    assert p.returncode == 0, p.stderr


def test_failure_is_one_line_and_no_figure(tmp_path):
    noise_files(tmp_path)
    (tmp_path / "noise_rev.txt").write_text("onoise_spectrum = 1.4e-9\nonoise_rsa = warm\n")
    p = post("noise", env_dir=tmp_path)
    assert p.returncode != 0 and p.stdout == ""
    errors = [line for line in p.stderr.splitlines() if line.startswith("meas noise: error:")]
    assert len(errors) == 1       # besides progress lines
    assert "noise_rev.txt" in errors[0] and "not a number" in errors[0]


def test_no_folder_given(tmp_path):
    p = post("sparam")
    assert p.returncode != 0 and p.stdout == ""
    assert "SIGNOFF_DIR" in p.stderr


def test_missing_folder(tmp_path):
    p = post("match", env_dir=tmp_path / "absent")
    assert p.returncode != 0 and p.stdout == ""
    assert "absent" in p.stderr
