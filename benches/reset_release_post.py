#!/usr/bin/env python3
"""Cycles in which RSTI or latch L2 moves when it must not, from the reset-release run."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nestle import waves  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, required=True, help="cycles after RST_N rises that the run must hold")
    parser.add_argument("--file", default="reset_release.dat")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waves.read_wrdata(folder / args.file, ["ph1", "ph2", "rst_n", "rsti", "l2"])
    result = waves.reset_release(data, vdd)
    if result["cycles"] < args.cycles:
        raise SystemExit(f"reset_release: {result['cycles']} cycles after the release, {args.cycles} expected")
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
