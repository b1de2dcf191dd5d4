#!/usr/bin/env python3
"""Density, decision order and comparator levels of the modulator run, from its wrdata file."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nestle import waves  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--first-phi1", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--file", default="modulator.dat")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waves.read_wrdata(folder / args.file, ["d", "db", "dac1pb", "dac1nb"])
    for name, value in waves.modulator(data, vdd, args.period, args.first_phi1, args.cycles).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
