#!/usr/bin/env python3
"""The loop logic through the stock OpenROAD flow: worst slack at each corner, violations after routing."""

import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path("sky130hd/dsm_logic/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(Exception):
    pass


def read_corner_slack(path):
    """Worst slack by (corner, check) from lines 'CORNER CHECK SLACK_NS'."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no slack report")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise FlowError(f"{path}:{number}: expected 'corner check slack', got {line!r}")
        corner, check, text = fields
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"{path}:{number}: unknown corner or check in {line!r}")
        if (corner, check) in slack:
            raise FlowError(f"{path}:{number}: {corner} {check} given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: {text!r} is not a number") from None
        # OpenSTA reports an unconstrained corner as a huge slack, and a failed one can print nan.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}:{number}: slack {text} is not a timed figure")
        slack[(corner, check)] = value
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def read_route_violations(path):
    """Violations left by the detailed router, from its metrics."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: cannot read the router's metrics ({error})") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: no count of routing violations")
    return value


def read_drc_violations(path, top="dsm_logic"):
    """Items in KLayout's DRC report of the final layout."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"{path}: cannot read the DRC report ({error})") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError(f"{path}: not a KLayout report database")
    if root.findtext("top-cell") != top:
        raise FlowError(f"{path}: the DRC report is of {root.findtext('top-cell')!r}, not {top}")
    return len(root.findall("items/item"))


def figures(work):
    work = Path(work)
    slack = read_corner_slack(work / "reports" / DESIGN / "corner_slack.rpt")
    routing = read_route_violations(work / "logs" / DESIGN / "5_2_route.json")
    drc = read_drc_violations(work / "reports" / DESIGN / "6_drc.lyrdb")
    return {
        "slack_slow_ns": min(slack[("slow", check)] for check in CHECKS),
        "slack_fast_ns": min(slack[("fast", check)] for check in CHECKS),
        "violations": routing + drc,
    }


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run([str(ROOT / "flow" / "flow.sh"), str(work)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").strip().splitlines()[-20:])
        raise FlowError(f"flow.sh exited with {result.returncode} (log {log}):\n{tail}")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR not set; run it through signoff sim")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    run_flow(work)
    for name, value in figures(work).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
