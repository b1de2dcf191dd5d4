#!/usr/bin/env python3
"""Longer runs of the real-number model from the parameter files of model bench runs."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nestle import model, params, spectrum  # noqa: E402

LEVELS_DBFS = list(range(-80, 1, 5))
STABLE_AMPLITUDES = [round(0.50 + 0.01 * k, 2) for k in range(51)]
BURSTS_FS = [0.85, 0.90, 0.95]
BURST_START = 4096
BURST_CYCLES = 1024
RECOVERY_SAMPLES = 16384
STATE_LIMIT_FS = 2.0
STABLE_DROP_DB = 6.0


class RunError(Exception):
    pass


def parameter_files(folder):
    """{corner: parameters.txt} under a model bench's output folder, one subfolder a corner."""
    found = {path.parent.name: path for path in sorted(Path(folder).glob("*/parameters.txt"))}
    if not found:
        raise RunError(f"{folder}: no <corner>/parameters.txt from a model bench run")
    return found


def run_states(binary, parameter_file, folder, samples, amplitude, burst=None):
    """Decisions and integrator states of one run with a -6 dBFS-style sine, optionally with a DC burst."""
    extra = []
    if burst is not None:
        extra = [f"+burst={burst}", f"+burst_start={BURST_START}", f"+burst_cycles={BURST_CYCLES}"]
    states = Path(folder) / "states.txt"
    bits = model.run(binary, parameter_file, folder, samples, amplitude=amplitude, extra=extra + [f"+states={states}"])
    table = np.loadtxt(states, ndmin=2)
    if table.shape != (model.FIRST_DECISION + samples, 2) or not np.all(np.isfinite(table)):
        raise RunError(f"{states}: expected {model.FIRST_DECISION + samples} rows of u1 and u2")
    return bits, table[model.FIRST_DECISION:]


def sndr(binary, parameter_file, folder, amplitude):
    bits = model.run(binary, parameter_file, folder, model.SAMPLES, amplitude=amplitude)
    return spectrum.analyse_bits(bits, model.TONE_BIN)


def level_sweep(binary, parameter_file, folder):
    return [(level, sndr(binary, parameter_file, folder, 10 ** (level / 20))["sndr_db"]) for level in LEVELS_DBFS]


def largest_stable(binary, parameter_file, folder):
    """Largest sine amplitude, from 0.5 FS up in 0.01 FS steps, that keeps the loop in range.

    In range means both integrator states within STATE_LIMIT_FS and the SNDR no more than
    STABLE_DROP_DB under the line that rises 1 dB a dB from the -6 dBFS figure.
    """
    reference = sndr(binary, parameter_file, folder, 10 ** (-6 / 20))["sndr_db"]
    largest = None
    rows = []
    for amplitude in STABLE_AMPLITUDES:
        bits, states = run_states(binary, parameter_file, folder, model.SAMPLES, amplitude)
        figure = spectrum.analyse(bits, model.TONE_BIN)["sndr_db"]
        expected = reference + 20 * math.log10(amplitude / 10 ** (-6 / 20))
        peak = float(np.abs(states).max())
        ok = peak <= STATE_LIMIT_FS and figure >= expected - STABLE_DROP_DB
        rows.append((amplitude, figure, peak, ok))
        if not ok:
            break
        largest = amplitude
    return largest, rows


def largest_stable_dc(binary, parameter_file, folder, samples=8192):
    """Largest DC input, from 0.5 FS up in 0.01 FS steps, whose density tracks it within 0.01 FS
    with both integrator states within STATE_LIMIT_FS."""
    largest = None
    rows = []
    for level in STABLE_AMPLITUDES:
        states = Path(folder) / "states.txt"
        bits = model.run(binary, parameter_file, folder, samples, dc=level, extra=[f"+states={states}"])
        table = np.loadtxt(states, ndmin=2)[model.FIRST_DECISION:]
        density = float(bits[256:].mean())
        peak = float(np.abs(table).max())
        ok = peak <= STATE_LIMIT_FS and abs(density - level) <= 0.01
        rows.append((level, density, peak, ok))
        if not ok:
            break
        largest = level
    return largest, rows


def back_in_range(states, limit, start, hold=256):
    """Cycles after start until every state stays within limit for hold cycles, or None if never.

    Single later samples just outside the limit are the tail of the states' spread, not a failed
    recovery, so they do not count.
    """
    inside = np.all(np.abs(states[start:]) <= limit, axis=1)
    runs = np.convolve(inside.astype(int), np.ones(hold, dtype=int), mode="valid")
    found = np.flatnonzero(runs == hold)
    return int(found[0]) if found.size else None


def recovery(binary, parameter_file, folder, burst, limit):
    """Cycles after a DC burst until both states are back inside limit, the largest state in the
    burst, and the largest state from then to the end of the run."""
    _, states = run_states(binary, parameter_file, folder, RECOVERY_SAMPLES, 10 ** (-6 / 20), burst=burst)
    end = BURST_START + BURST_CYCLES
    peak = float(np.abs(states[BURST_START:end]).max())
    cycles = back_in_range(states, limit, end)
    later = float(np.abs(states[end + cycles:]).max()) if cycles is not None else None
    return cycles, peak, later


def crossings(log):
    """Figures ({crossing: {name: value}}) and failures ({crossing: message}) of the model bench at the
    crossings, from the output of signoff sim."""
    figures, failures = {}, {}
    for line in Path(log).read_text().splitlines():
        head, _, rest = line.partition(": ")
        words = head.split()
        if len(words) != 2 or words[0] != "model":
            continue
        if "exited" in rest:
            failures[words[1]] = rest
            continue
        pairs = [item.split("=") for item in rest.split(", ")]
        try:
            figures[words[1]] = {name: float(value) for name, value in pairs}
        except ValueError:
            raise RunError(f"{log}: cannot read {line!r}") from None
    if not figures and not failures:
        raise RunError(f"{log}: no model bench lines")
    return figures, failures


def plot(levels, spectrum_bits, corner, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot([level for level, _ in levels], [value for _, value in levels], "o-")
    axis.set_xlabel("Input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"SNDR against input level, model at {corner}")
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(folder / "sndr_vs_level.png", metadata={"Software": "scripts/model_runs.py"})
    plt.close(figure)

    power = spectrum.power_spectrum(spectrum_bits)
    frequency = np.arange(power.size) * 5.12e6 / spectrum_bits.size
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5 + 1e-30), linewidth=0.6)
    axis.axvline(20e3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlim(100, 2.56e6)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power (dBFS)")
    axis.set_title(f"Output spectrum at -6 dBFS, model at {corner}, 65536 samples")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / "spectrum.png", metadata={"Software": "scripts/model_runs.py"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_runs", help="output folder of a model bench run (signoff sim ... --out X gives X/spec/model)")
    parser.add_argument("--crossings", help="output of signoff sim of the model bench at the crossings")
    parser.add_argument("--work", default="build/model_runs")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--source", required=True, help="the command that made the parameter files")
    args = parser.parse_args(argv)
    work, doc = Path(args.work), Path(args.doc)
    try:
        files = parameter_files(args.model_runs)
        binary = model.build(work / "build")
        at_signal = {corner: model.figures(binary, path, work) for corner, path in files.items()}
        worst, _ = spectrum.worst({c: f["sndr_db"] for c, f in at_signal.items()}, "higher")
        path = files[worst]
        levels = level_sweep(binary, path, work)
        largest, stable_rows = largest_stable(binary, path, work)
        largest_dc, dc_rows = largest_stable_dc(binary, path, work)
        # The range without the burst spans whole periods of the tone, which the samples before
        # the burst do not.
        _, clean = run_states(binary, path, work, RECOVERY_SAMPLES, 10 ** (-6 / 20))
        limit = np.abs(clean[1024:]).max(axis=0) * 1.05
        bursts = {burst: recovery(binary, path, work, burst, limit) for burst in BURSTS_FS}
        spectrum_bits = model.run(binary, path, work, model.SAMPLES, amplitude=10 ** (-6 / 20))
        crossing, failed = crossings(args.crossings) if args.crossings else ({}, {})
        plot(levels, spectrum_bits, worst, doc)
    except (RunError, model.ModelError, params.ParameterError, ValueError, OSError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 1

    lines = [
        "# Longer runs of the model",
        "",
        f"Written by scripts/model_runs.py (`make longruns`) from the parameter files of `{args.source}`.",
        "Every figure here comes from the real-number model, whose block figures come from the",
        "schematic with integrator 1 extracted, and whose noise is sized from .noise estimates.",
        f"The worst corner by SNDR at -6 dBFS is {worst}, and the sweeps run there.",
        "",
        "## Figures at each corner",
        "",
        "| Corner | SNDR (dB) | SFDR, spurs without noise (dB) | DR (dB) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {c} | {f['sndr_db']:.1f} | {f['sfdr_db']:.1f} | {f['dr_db']:.1f} |" for c, f in at_signal.items()]
    lines += ["", "## SNDR against input level", "", "| Level (dBFS) | SNDR (dB) |", "|---|---|"]
    lines += [f"| {level} | {value:.1f} |" for level, value in levels]
    lines += [
        "",
        "## Largest stable input",
        "",
        f"A sine counts as stable while both integrator states stay within {STATE_LIMIT_FS} FS and its SNDR",
        f"stays within {STABLE_DROP_DB:.0f} dB of the line that rises 1 dB a dB from the -6 dBFS figure.",
        f"Largest stable amplitude: {largest if largest is not None else 'none'} FS"
        + (" (the sweep stops at 1.0 FS)" if largest == STABLE_AMPLITUDES[-1] else "") + ".",
        "",
        "| Amplitude (FS) | SNDR (dB) | Largest state (FS) | Stable |",
        "|---|---|---|---|",
    ]
    lines += [f"| {a:.2f} | {s:.1f} | {p:.2f} | {'yes' if ok else 'no'} |" for a, s, p, ok in stable_rows]
    lines += [
        "",
        f"A DC input counts as stable while both states stay within {STATE_LIMIT_FS} FS and the density of",
        "8192 cycles, less the first 256, matches it within 0.01 FS.",
        f"Largest stable DC input: {largest_dc if largest_dc is not None else 'none'} FS"
        + (" (the sweep stops at 1.0 FS)" if largest_dc == STABLE_AMPLITUDES[-1] else "") + ".",
        "",
        "| DC input (FS) | Density | Largest state (FS) | Stable |",
        "|---|---|---|---|",
    ]
    lines += [f"| {a:.2f} | {d:.4f} | {p:.2f} | {'yes' if ok else 'no'} |" for a, d, p, ok in dc_rows]
    lines += [
        "",
        "## Recovery from an overload burst",
        "",
        f"A -6 dBFS sine runs, and input samples {BURST_START} to {BURST_START + BURST_CYCLES - 1} are replaced",
        "by a DC burst. Recovery is the count of cycles after the burst until both states stay for 256",
        f"cycles inside the range that the same sine gives without the burst over samples 1024 to {RECOVERY_SAMPLES - 1}",
        "(plus 5%). The last column is the largest state from then to the end of the run.",
        "",
        "| Burst (FS) | Largest state in the burst (FS) | Recovery (cycles) | Largest state after it (FS) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {b:.2f} | {p:.2f} | {r} | {q:.2f} |" if r is not None else f"| {b:.2f} | {p:.2f} | not recovered | - |"
              for b, (r, p, q) in bursts.items()]
    if crossing or failed:
        lines += ["", "## Model at the crossings", "",
                  f"From the output of `signoff sim corners/crossings.toml model` ({args.crossings}).", "",
                  "| Crossing | SNDR (dB) | SFDR (dB) | DR (dB) | Noise (uVrms) |", "|---|---|---|---|---|"]
        for where, row in crossing.items():
            cells = [f"{row[k]:.1f}" if k in row else "-" for k in ("sndr_db", "sfdr_db", "dr_db", "noise_uvrms")]
            lines.append(f"| {where} | " + " | ".join(cells) + " |")
        for where, message in failed.items():
            lines.append(f"| {where} | no figures | - | - | - |")
        for where, message in failed.items():
            lines += ["", f"At {where} the model bench stopped: {message}"]
    (doc / "longer_runs.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
