"""Run settings that signoff gives a command bench."""

import os

CORNER_RUN = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]


class BenchError(Exception):
    pass


def environment(names=CORNER_RUN):
    """The named variables, or BenchError naming those missing."""
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it through signoff sim")
    return {n: os.environ[n] for n in names}
