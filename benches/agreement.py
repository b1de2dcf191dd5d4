#!/usr/bin/env python3
"""Bitstream of the transistor modulator against the model's, over the same 256 cycles at +0.3 FS."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nestle import bench, characterise, model, noise_decks, params, waves  # noqa: E402

DECK = ROOT / "benches" / "modulator.sp"
TOP = ROOT / "circuits" / "dsm_top.spice"
PERIOD = 195.3125e-9
FIRST_PHI1 = 5 * PERIOD
CYCLES = 256
INPUT_FS = 0.3


class AgreementError(Exception):
    pass


def transistor_deck(netlists, vdd):
    """benches/modulator.sp with the corner's netlists and supply in place of its own."""
    text = DECK.read_text()
    include = ".include ../circuits/dsm_top.spice"
    if include not in text or not re.search(r"^\.param vdd=\S+$", text, re.MULTILINE):
        raise AgreementError(f"{DECK}: its include of the top level or its vdd line has moved")
    lines = [f".include {Path(n).resolve()}" for n in netlists] + [f".include {TOP}"]
    text = text.replace(include, "\n".join(lines))
    text = re.sub(r"^\.param vdd=\S+$", f".param vdd={vdd}", text, flags=re.MULTILINE)
    return text.replace(".control\n", ".control\nset num_threads=1\n", 1)


def start_transistors(folder, netlists, vdd):
    deck = folder / "modulator.sp"
    deck.write_text(transistor_deck(netlists, vdd))
    log = open(folder / "modulator.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    return process, log


def finish_transistors(process, log, folder, vdd):
    code = process.wait()
    log.close()
    text = (folder / "modulator.log").read_text(errors="replace")
    if code != 0:
        raise AgreementError(f"the transistor run exited with {code}, see {folder / 'modulator.log'}")
    characterise.check_log(text, folder / "modulator.log")
    data = waves.read_wrdata(folder / "modulator.dat", ["d", "db"])
    y, _, _ = waves.decisions(data, vdd, PERIOD, FIRST_PHI1, CYCLES)
    if np.any(y == 0):
        raise AgreementError(f"{np.count_nonzero(y == 0)} transistor decisions are not at the rails")
    return y


def compare(transistors, model_bits):
    transistors, model_bits = np.asarray(transistors, dtype=float), np.asarray(model_bits, dtype=float)
    if transistors.shape != model_bits.shape or transistors.size == 0:
        raise AgreementError(f"the records differ in length ({transistors.size} and {model_bits.size})")
    for record in (transistors, model_bits):
        if not np.all(np.isin(record, (-1.0, 1.0))):
            raise AgreementError("a bitstream holds only -1 and +1")
    return {
        "density_gap": abs(float(transistors.mean() - model_bits.mean())),
        "bits_differ": int(np.count_nonzero(transistors != model_bits)),
        "density_transistors": float(transistors.mean()),
        "density_model": float(model_bits.mean()),
    }


def main():
    try:
        env = bench.environment()
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        netlists = [Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])]
        vdd = float(env["SIGNOFF_VDD"])
        process, log = start_transistors(folder, netlists, vdd)
        # a failure on the model's side must not leave the transistor run going
        try:
            parameters = characterise.characterise(folder / "blocks", netlists, float(env["SIGNOFF_TEMP"]), vdd)
            parameter_file = folder / "parameters.txt"
            params.write(parameter_file, parameters,
                         f"model parameters at {os.environ.get('SIGNOFF_CORNER', 'this corner')}")
            binary = model.build(folder / "model")
            bits = model.run(binary, parameter_file, folder / "model_run", samples=CYCLES, dc=INPUT_FS, noise=False)
            figures = compare(finish_transistors(process, log, folder, vdd), bits)
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    except (AgreementError, bench.BenchError, characterise.CharacterisationError, model.ModelError,
            params.ParameterError, noise_decks.NoiseRunError, ValueError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print("# model without noise, since the transistor transient is silent")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
