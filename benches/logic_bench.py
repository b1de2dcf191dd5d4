#!/usr/bin/env python3
"""Loop logic in Icarus around the real-number model: the self-checking testbench and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nestle import params  # noqa: E402

LOGIC_PATH = "model.logic_core"
SOURCES = ["rtl/dsm_logic.sv", "model/dsm_model.sv", "model/dsm_clock.sv"]

# testbench: the count that it prints
COUNTS = {"logic_tb": "failures", "reset_tb": "unknown_outputs"}


class BenchError(Exception):
    pass


def read_count(text, name):
    """The count that a testbench printed once as 'name = N'."""
    found = re.findall(rf"^\s*{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no '{name} = N' line in the testbench's output")
    if len(found) > 1:
        raise BenchError(f"'{name}' printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} = {found[0]!r} is not a count")
    return int(found[0])


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def testbench(name, folder, parameter_file):
    binary = folder / f"{name}.vvp"
    sources = [f"tb/{name}.sv"] + SOURCES
    missing = [s for s in sources if not (ROOT / s).is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    run(["iverilog", "-g2012", f"-DLOGIC_PATH={LOGIC_PATH}", "-s", name, "-o", str(binary)] + sources,
        folder / f"{name}.compile.log")
    output = run(["vvp", "-n", str(binary), f"+params={parameter_file}", "+noise=0", "+seed=1"],
                 folder / f"{name}.log")
    if re.search(r"^(FATAL|ERROR)\b", output, re.MULTILINE):
        raise BenchError(f"{name} stopped on an error (log {folder / name}.log)")
    return output


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR not set; run it through signoff sim")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "ideal.params"
    params.write(parameter_file, params.IDEAL, "ideal loop, for the logic bench")

    for name, count in COUNTS.items():
        output = testbench(name, folder, parameter_file)
        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN", "DAC1 order")) or "samples of" in line:
                print(f"{name}: {line}")
        print(f"{count} = {read_count(output, count)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, params.ParameterError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
