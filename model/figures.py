"""Model agreement table for the datasheet"""
import sys
from pathlib import Path

from . import fit

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
NAMES = ("s21_fwd_db", "model_s21_fwd_db", "s21_rev_db", "model_s21_rev_db", "s21_error_db",
         "idd_ma", "model_idd_ma")


def read_corner(folder, corner):
    log = Path(folder) / corner / "command.log"
    if not log.is_file():
        raise fit.FitError(f"{log}: missing file")
    figures = fit.read_figures(log.read_text(), str(log))
    return dict(zip(NAMES, fit.need(figures, NAMES, str(log))))


def table(folder):
    lines = [".. Written by make model-table (model/figures.py) from",
             f".. {folder}; do not edit.", "",
             ".. list-table:: S21 at 10 GHz and supply current, transistors against the model",
             "   :header-rows: 1", "",
             "   * - Corner", "     - S21 fwd", "     - Model", "     - S21 rev", "     - Model",
             "     - Larger error", "     - Supply current", "     - Model"]
    for corner in CORNERS:
        values = read_corner(folder, corner)
        print(f"model figures: {corner}: error {values['s21_error_db']:.3f} dB", file=sys.stderr)
        lines.append(f"   * - {corner}")
        lines += [f"     - {values[name]:.2f} dB" for name in NAMES[:4]]
        lines.append(f"     - {values['s21_error_db']:.3f} dB")
        lines += [f"     - {values[name]:.1f} mA" for name in NAMES[5:]]
    lines += ["", "The figures come from the model bench (``signoff sim signoff/cauda.toml model",
              "--samples 0``) on the extracted core at each corner. The supply current",
              "includes iref, as in the supply bench.", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m model.figures RUN_FOLDER TABLE", file=sys.stderr)
        return 2
    try:
        text = table(argv[0])
    except fit.FitError as e:
        print(f"model figures: error: {e}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    print(f"model figures: wrote {argv[1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
