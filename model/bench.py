"""CAUDA model against the transistors"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import fit

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("bdcell", "boost", "bias", "term", "dcblock")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FAILED = re.compile(r"^\s*(Error\b|.*simulation\(s\) aborted|.*Timestep too small)",
                    re.IGNORECASE)


class BenchError(Exception):
    """A run or file that the model bench needs is missing or failed."""


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def expand(path, cells, seen=()):
    """The deck's lines with its project includes written in, and without its
    own copies of the cells that the netlist supplies. An include that is not
    beside the file is left for ngspice to find in the run folder."""
    if not path.is_file():
        raise BenchError(f"{path}: missing file")
    if path in seen:
        raise BenchError(f"{path}: includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        target = path.parent / match.group(1) if match else None
        if target is not None and target.is_file():
            lines += expand(target, cells, seen + (path,))
        else:
            lines.append(line)
    kept, dropping = [], False
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in cells:
            dropping = True
        if not dropping:
            kept.append(line)
        if dropping and words and words[0].lower() == ".ends":
            dropping = False
    return kept


def run_deck(name, deck, folder, header, netlist, cells):
    """Run one deck on the signed-off netlist and return what it printed."""
    lines = expand(deck, cells)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])
    run = folder / f"{name}.sp"
    run.write_text(text + "\n")
    log(f"running {deck.relative_to(ROOT)}")
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{run}: ngspice exited with {result.returncode}, see {name}.log")
    for line in output.splitlines():
        if FAILED.match(line):
            raise BenchError(f"{run}: {line.strip()}")
    return output


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
        values[key] = os.environ[key]
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise BenchError(f"{key}: missing file {values[key]}")
    return values


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        netlist_text = Path(netlist).read_text()
        cells = set(fit.subcircuits(netlist_text))

        # fit the model from the block decks at this corner
        blocks = {}
        for block in BLOCKS:
            output = run_deck(block, ROOT / "benches" / f"{block}.sp", folder, header,
                              netlist, cells)
            blocks[block] = fit.read_figures(output, block)
        wired = fit.wiring(netlist_text, (ROOT / "src" / "core.spice").read_text())
        params = fit.fit(blocks, wired)
        (folder / "model_card.spice").write_text(fit.model_card(params))
        log("fitted " + ", ".join(f"{key}={params[key]:.4g}" for key in (
            "bd_io_g_a", "bd_oi_g_b", "bo_yx_g_a", "vsat_in", "vsat_out", "vsat_boost",
            "term_r", "block_c", "i_unit")))

        # run both amplifiers in one 10 GHz .sp
        output = run_deck("compare", ROOT / "benches" / "model.sp", folder, header, netlist,
                          cells)
        figures = fit.read_figures(output, "model.sp")
        names = ["s21_fwd_db", "model_s21_fwd_db", "s21_rev_db", "model_s21_rev_db"]
        amp_fwd, model_fwd, amp_rev, model_rev = fit.need(figures, names, "model.sp")
    except (BenchError, fit.FitError, OSError) as e:
        print(f"model: error: {e}", file=sys.stderr)
        return 1

    error_fwd = model_fwd - amp_fwd
    error_rev = model_rev - amp_rev
    results = [("s21_fwd_db", amp_fwd), ("model_s21_fwd_db", model_fwd),
               ("s21_rev_db", amp_rev), ("model_s21_rev_db", model_rev),
               ("s21_error_fwd_db", error_fwd), ("s21_error_rev_db", error_rev),
               ("s21_error_db", max(abs(error_fwd), abs(error_rev))),
               ("model_s21_min_db", min(model_fwd, model_rev))]
    for name in ("model_s11_fwd_db", "model_s22_fwd_db", "model_idd_ma", "idd_ma"):
        if name in figures:
            results.append((name, figures[name]))
    for name, value in results:
        if not math.isfinite(value):
            print(f"model: error: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
