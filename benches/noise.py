#!/usr/bin/env python3
"""In-band input-referred noise and dynamic range of the modulator, from per-phase .noise runs."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nestle import bench, noise_decks  # noqa: E402
from nestle.noise_estimate import breakdown, estimate  # noqa: E402
from scripts import budget  # noqa: E402


def netlists(env):
    files = [Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])]
    for path in files:
        if not path.is_file():
            raise noise_decks.NoiseRunError(f"{path}: no such file")
    subckts, _ = noise_decks.parse_netlist(files[1].read_text())
    missing = [name for name in ("bias", "sampler", "int1_core", "int2_core", "comparator") if name not in subckts]
    if missing:
        raise noise_decks.NoiseRunError(f"the bench's netlist lacks {', '.join(missing)}")
    return files


def main():
    notes = ["figures are .noise estimates of each sampling configuration, not a periodic noise analysis"]
    try:
        env = bench.environment(["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"])
        files = netlists(env)
        folder = Path(env["SIGNOFF_DIR"])
        phases = {phase: noise_decks.run_phase(phase, folder, files) for phase in noise_decks.PHASES}
        settings = budget.read_inputs(budget.DEFAULT_INPUTS)["loop"]
        figures = estimate(phases, float(env["SIGNOFF_TEMP"]), settings)
        shares, rest = breakdown(phases)
    except (bench.BenchError, noise_decks.NoiseRunError, budget.BudgetError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for note in notes + rest:
        print(f"# {note}")
    for name, value in {**figures, **shares}.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
