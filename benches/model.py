#!/usr/bin/env python3
"""Block characterisation at this corner, then the real-number model's spectrum figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nestle import bench, characterise, model, noise_decks, params  # noqa: E402


def main():
    try:
        env = bench.environment()
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        netlists = [Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])]
        parameters = characterise.characterise(folder / "blocks", netlists, float(env["SIGNOFF_TEMP"]),
                                               float(env["SIGNOFF_VDD"]))
        parameter_file = folder / "parameters.txt"
        params.write(parameter_file, parameters, f"model parameters at {os.environ.get('SIGNOFF_CORNER', 'this corner')}")
        binary = model.build(folder / "model")
        figures = model.figures(binary, parameter_file, folder / "model_run")
    except (bench.BenchError, characterise.CharacterisationError, model.ModelError, params.ParameterError,
            noise_decks.NoiseRunError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("# real-number model; its noise is sized from .noise estimates, not a periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    for name, value in parameters.items():
        text = " ".join(f"{v:.4g}" for v in value) if isinstance(value, list) else f"{value:.5g}"
        print(f"# {name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
