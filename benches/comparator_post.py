#!/usr/bin/env python3
"""Strobes in which D changes state after the decision, before the precharge, from the comparator run."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nestle import waves  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=float, required=True, help="end of the decision after PHC rises, s")
    parser.add_argument("--strobes", type=int, required=True, help="whole strobes that the run must hold")
    parser.add_argument("--file", default="comparator.dat")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waves.read_wrdata(folder / args.file, ["phc", "d"])
    result = waves.decision_holds(data, vdd, args.settle)
    if result["strobes"] < args.strobes:
        raise SystemExit(f"comparator: {result['strobes']} whole strobes, {args.strobes} expected")
    for name, value in result.items():
        print(f"hold_{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
