#!/usr/bin/env python3
"""Common-mode start-up time of both integrators after the supply ramp, from the run's wrdata file."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nestle import waves  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp-end", type=float, required=True)
    parser.add_argument("--file", default="cm_startup.dat")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waves.read_wrdata(folder / args.file, ["ph1", "ph2", "o1p", "o1n", "o2p", "o2n"])
    settle = waves.common_mode_settling(data, vdd, args.ramp_end)
    # never settled: the whole run after the ramp, which fails the row
    if settle is None:
        settle = data["time"][-1] - args.ramp_end
        print("settled = 0")
    else:
        print("settled = 1")
    print(f"settle_us = {settle * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
