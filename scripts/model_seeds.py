#!/usr/bin/env python3
"""SNDR and dynamic range of the model at one corner over several noise seeds."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nestle import model, params, spectrum  # noqa: E402
from scripts.model_runs import RunError, parameter_files  # noqa: E402

SEEDS = [1, 2, 3]


def spread(by_seed):
    """Lowest, highest and spread of each figure over {seed: {figure: dB}}, with the seed of the lowest."""
    if not by_seed:
        raise ValueError("no seeds to compare")
    names = set(next(iter(by_seed.values())))
    if any(set(f) != names for f in by_seed.values()):
        raise ValueError("every seed must give the same figures")
    result = {}
    for name in sorted(names):
        values = {seed: f[name] for seed, f in by_seed.items()}
        low_seed, low = spectrum.worst(values, "higher")
        high = max(values.values())
        result[name] = {"low": low, "low_seed": low_seed, "high": high, "spread": high - low}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_runs", help="output folder of a model bench run (signoff sim ... --out X gives X/spec/model)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS)
    parser.add_argument("--work", default="build/model_seeds")
    parser.add_argument("--doc", default="doc/model_seeds.md")
    parser.add_argument("--source", required=True, help="the command that made the parameter file")
    args = parser.parse_args(argv)
    work = Path(args.work)
    try:
        files = parameter_files(args.model_runs)
        if args.corner not in files:
            raise RunError(f"{args.model_runs}: no parameter file for {args.corner}")
        binary = model.build(work / "build")
        by_seed = {}
        for seed in args.seeds:
            figures = model.figures(binary, files[args.corner], work, seed=seed)
            by_seed[seed] = {"sndr_db": figures["sndr_db"], "dr_db": figures["dr_db"]}
        summary = spread(by_seed)
    except (RunError, model.ModelError, params.ParameterError, ValueError, OSError) as error:
        print(f"model_seeds: {error}", file=sys.stderr)
        return 1

    lines = [
        "# Model noise seeds",
        "",
        f"Written by scripts/model_seeds.py (`make seeds`) from the parameter file of `{args.source}` at {args.corner}.",
        "Each figure comes from the real-number model with its noise sized from the .noise estimate,",
        "and only the seed of the noise samples changes between the columns.",
        "",
        "| Seed | SNDR at -6 dBFS (dB) | Dynamic range (dB) |",
        "|---|---|---|",
    ]
    for seed, figures in by_seed.items():
        lines.append(f"| {seed} | {figures['sndr_db']:.2f} | {figures['dr_db']:.2f} |")
    sndr, dr = summary["sndr_db"], summary["dr_db"]
    lines += [
        "",
        f"SNDR spans {sndr['low']:.2f} dB to {sndr['high']:.2f} dB ({sndr['spread']:.2f} dB) and the dynamic range "
        f"{dr['low']:.2f} dB to {dr['high']:.2f} dB ({dr['spread']:.2f} dB).",
    ]
    Path(args.doc).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
