"""Bench figures from ngspice output"""
import argparse
import importlib
import math
import os
import sys

from .common import MeasError

BENCHES = ("sparam", "match", "function", "compress", "overdrive", "noise", "switchover", "units")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas",
                                     description="Print a bench's figures as `name = number`.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="folder of the data files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasError("no data folder: set SIGNOFF_DIR or give --dir")
        if not os.path.isdir(folder):
            raise MeasError(f"{folder}: not a folder")
        figures = importlib.import_module(f"meas.{args.bench}").run(folder)
        for name, value in figures:
            # -inf is let through: it is the true dB reading of an exactly zero
            # reflection (sparam s11, s22); the benches refuse every other zero
            if math.isnan(value) or value == math.inf:
                raise MeasError(f"{folder}: figure {name} is {value}")
    except MeasError as e:
        print(f"meas {args.bench}: error: {e}", file=sys.stderr)
        return 1
    except Exception as e:  # a bug here, still one line and no figures
        print(f"meas {args.bench}: internal error: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
