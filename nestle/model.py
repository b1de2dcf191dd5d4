"""Build and run the real-number model of the modulator, and its figures."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from nestle import params, spectrum

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "model" / "dsm_clock.sv",
    ROOT / "rtl" / "dsm_logic.sv",
    ROOT / "model" / "dsm_model.sv",
    ROOT / "model" / "model_top.sv",
]
TOP = "model_top"

# y[0], the first decision after the reset release, is read in phi1 of cycle 6
FIRST_DECISION = 6

SAMPLES = 65536
TONE_BIN = 13
SIGNAL_DBFS = -6.0
SMALL_DBFS = -60.0


class ModelError(Exception):
    pass


def _tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def build(folder, sources=None):
    """Verilate and compile the model run into folder (emptied first); returns the binary's path."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not on PATH")
    folder = Path(folder).resolve()
    objects = folder / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(s) for s in (sources or SOURCES)]
    missing = [str(s) for s in sources if not s.is_file()]
    if missing:
        raise ModelError(f"model sources missing: {', '.join(missing)}")
    # Edges are never closer than 1 ns, so no delay of the clock or the run is zero.
    command = [
        verilator, "--binary", "--timing", "--no-sched-zero-delay", "-j", "2",
        "--timescale", "1ns/1ps", "--top-module", TOP, "--Mdir", str(objects), "-o", TOP,
        *map(str, sources),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = objects / TOP
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"model build failed (exit {result.returncode}):\n{_tail(result.stdout + result.stderr)}")
    return binary


def run(binary, params_path, folder, samples, amplitude=None, tone_bin=TONE_BIN, dc=None, seed=1, noise=True,
        extra=()):
    """Decisions y[0..samples-1] (+1/-1) of one model run from reset, with a coherent sine or DC in.

    y[0] is the decision of the release cycle, the first one integrator 2's DAC takes after reset.
    The reset holds it at -1, where nestle.loop decides +1 on the cleared integrator.
    """
    if (amplitude is None) == (dc is None):
        raise ValueError("give exactly one of amplitude and dc")
    if int(samples) != samples or samples < 1:
        raise ValueError(f"samples must be a positive whole number, not {samples}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # a fresh name for every run, written by the model alone
    descriptor, name = tempfile.mkstemp(prefix="bits_", suffix=".txt", dir=folder)
    os.close(descriptor)
    bits_path = Path(name)
    bits_path.unlink()

    command = [
        str(binary),
        f"+params={params_path}",
        f"+samples={int(samples)}",
        f"+seed={int(seed)}",
        f"+noise={1 if noise else 0}",
        f"+bits={bits_path}",
    ]
    if dc is None:
        command += [f"+amplitude={float(amplitude):.17g}", f"+tone_bin={int(tone_bin)}"]
    else:
        command.append(f"+dc={float(dc):.17g}")
    command += list(extra)
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise ModelError(f"model run failed (exit {result.returncode}):\n{_tail(output)}")
    if not bits_path.is_file():
        raise ModelError(f"model run wrote no bits file {bits_path}:\n{_tail(output)}")

    lines = bits_path.read_text().split()
    expected = FIRST_DECISION + int(samples)
    if len(lines) != expected:
        raise ModelError(f"{bits_path}: {len(lines)} decisions, expected {expected}")
    if any(line not in ("0", "1") for line in lines):
        raise ModelError(f"{bits_path}: a line holds something other than 0 or 1")
    bits = np.array(lines[FIRST_DECISION:], dtype=int)
    return 2.0 * bits - 1.0


def figures(binary, params_path, folder, seed=1):
    """sndr_db at -6 dBFS, dr_db (SNDR at -60 dBFS + 60 dB) and noise_uvrms at -60 dBFS, with noise on;
    sfdr_db at -6 dBFS with the noise samples off, and sfdr_with_noise_db with them on.
    seed draws the noise samples of the runs with noise.

    At 65536 samples the largest in-band bin of a record with noise is a noise bin whenever the
    spurs lie below it, so the spurs are read from the same run without its noise samples.
    """
    full_scale_v = params.read(params_path)["full_scale_v"]
    amplitude = 10 ** (SIGNAL_DBFS / 20)
    large = run(binary, params_path, folder, SAMPLES, amplitude=amplitude, tone_bin=TONE_BIN, seed=seed)
    silent = run(binary, params_path, folder, SAMPLES, amplitude=amplitude, tone_bin=TONE_BIN, noise=False)
    small = run(binary, params_path, folder, SAMPLES, amplitude=10 ** (SMALL_DBFS / 20), tone_bin=TONE_BIN,
                seed=seed)
    at_signal = spectrum.analyse_bits(large, TONE_BIN)
    spurs = spectrum.analyse_bits(silent, TONE_BIN)
    at_small = spectrum.analyse_bits(small, TONE_BIN)
    return {
        "sndr_db": float(at_signal["sndr_db"]),
        "sfdr_db": float(spurs["sfdr_db"]),
        "dr_db": float(at_small["sndr_db"] - SMALL_DBFS),
        "noise_uvrms": float(at_small["noise_rms_fs"] * full_scale_v * 1e6),
        "sfdr_with_noise_db": float(at_signal["sfdr_db"]),
    }


def write_ideal(path, title="Ideal loop", **changes):
    """Parameter file of the ideal loop, with any field changed by keyword."""
    unknown = [name for name in changes if name not in params.FIELDS]
    if unknown:
        raise ValueError(f"no parameter named {', '.join(unknown)}")
    params.write(path, {**params.IDEAL, **changes}, title)
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the real-number model from a parameter file.")
    parser.add_argument("params", help="parameter file")
    parser.add_argument("--out", required=True, help="folder for the build and the bits files")
    args = parser.parse_args(argv)
    try:
        binary = build(Path(args.out) / "build")
        result = figures(binary, args.params, args.out)
    except (ModelError, params.ParameterError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print("# the model's noise comes from the parameter file's noise_uvrms, a .noise estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
