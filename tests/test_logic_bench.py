import importlib.util
import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_bench = load("logic_bench")
flow = load("flow")


class Counts(unittest.TestCase):
    def test_passing_run(self):
        self.assertEqual(logic_bench.read_count((CASES / "logic_tb_pass.log").read_text(), "failures"), 0)

    def test_failing_run(self):
        self.assertEqual(logic_bench.read_count((CASES / "logic_tb_fault.log").read_text(), "failures"), 383)

    def test_other_name_is_not_read(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "no 'unknown_outputs = N' line"):
            logic_bench.read_count((CASES / "logic_tb_pass.log").read_text(), "unknown_outputs")

    def test_garbled_count(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "not a count"):
            logic_bench.read_count((CASES / "logic_tb_garbled.log").read_text(), "failures")

    def test_count_printed_twice(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "printed 2 times"):
            logic_bench.read_count((CASES / "logic_tb_twice.log").read_text(), "failures")

    def test_run_cut_short(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "no 'failures = N' line"):
            logic_bench.read_count((CASES / "logic_tb_cut.log").read_text(), "failures")


class LogicBench(unittest.TestCase):
    """The bench on a copy of the project, as it stands and with the planted L2 fault."""

    def run_copy(self, patch=None):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "project"
            for part in ("benches", "model", "nestle", "rtl", "tb"):
                shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
            if patch:
                subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / patch)], cwd=copy, check=True)
            env = dict(os.environ, SIGNOFF_DIR=str(Path(folder) / "run"))
            result = subprocess.run(["python3", "benches/logic_bench.py"], cwd=copy, env=env,
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        return (logic_bench.read_count(result.stdout, "failures"),
                logic_bench.read_count(result.stdout, "unknown_outputs"))

    def test_logic_passes(self):
        self.assertEqual(self.run_copy(), (0, 0))

    def test_l2_in_phi2_is_caught(self):
        failures, unknown = self.run_copy("tests/faults/logic_l2_phase.patch")
        self.assertGreater(failures, 100)
        self.assertEqual(unknown, 0)


class CornerSlack(unittest.TestCase):
    def test_known_report(self):
        slack = flow.read_corner_slack(CASES / "logic_corner_slack.rpt")
        self.assertEqual(slack[("slow", "setup")], 0.9711)
        self.assertEqual(slack[("fast", "hold")], 0.4415)

    def test_worst_of_each_corner_in_both_orders(self):
        # setup is the worse one at slow and hold at fast in the first report, the other way round
        # in the second, whose lines also come in another order
        with tempfile.TemporaryDirectory() as folder:
            for report, slow, fast in (("logic_corner_slack.rpt", 0.9711, 0.4415),
                                       ("logic_corner_slack_reordered.rpt", -0.05, 1.25)):
                work = make_work(Path(folder) / report, slack=report)
                figures = flow.figures(work)
                self.assertEqual(figures["slack_slow_ns"], slow)
                self.assertEqual(figures["slack_fast_ns"], fast)

    def test_missing_corner(self):
        with self.assertRaisesRegex(flow.FlowError, "no slack for fast hold"):
            flow.read_corner_slack(CASES / "logic_corner_slack_missing.rpt")

    def test_garbled_number(self):
        with self.assertRaisesRegex(flow.FlowError, "not a number"):
            flow.read_corner_slack(CASES / "logic_corner_slack_garbled.rpt")

    def test_unconstrained_corner(self):
        with self.assertRaisesRegex(flow.FlowError, "not a timed figure"):
            flow.read_corner_slack(CASES / "logic_corner_slack_unconstrained.rpt")

    def test_missing_report(self):
        with self.assertRaisesRegex(flow.FlowError, "no slack report"):
            flow.read_corner_slack(CASES / "logic_corner_slack_absent.rpt")


class Violations(unittest.TestCase):
    def test_router_count(self):
        self.assertEqual(flow.read_route_violations(CASES / "logic_route.json"), 3)

    def test_router_without_count(self):
        with self.assertRaisesRegex(flow.FlowError, "no count of routing violations"):
            flow.read_route_violations(CASES / "logic_route_no_count.json")

    def test_drc_items(self):
        self.assertEqual(flow.read_drc_violations(CASES / "logic_drc.lyrdb"), 2)

    def test_drc_cut_short(self):
        with self.assertRaisesRegex(flow.FlowError, "cannot read the DRC report"):
            flow.read_drc_violations(CASES / "logic_drc_cut.lyrdb")

    def test_drc_of_another_cell(self):
        with self.assertRaisesRegex(flow.FlowError, "'dsm_top', not dsm_logic"):
            flow.read_drc_violations(CASES / "logic_drc_other_top.lyrdb")

    def test_routing_and_drc_add_up(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(flow.figures(make_work(Path(folder)))["violations"], 5)

    def test_missing_drc_report(self):
        with tempfile.TemporaryDirectory() as folder:
            work = make_work(Path(folder))
            (work / "reports" / flow.DESIGN / "6_drc.lyrdb").unlink()
            with self.assertRaisesRegex(flow.FlowError, "cannot read the DRC report"):
                flow.figures(work)


def make_work(work, slack="logic_corner_slack.rpt"):
    """A flow work folder laid out as ORFS leaves it, from the recorded reports."""
    reports = work / "reports" / flow.DESIGN
    logs = work / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "corner_slack.rpt")
    shutil.copy(CASES / "logic_drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "logic_route.json", logs / "5_2_route.json")
    return work


if __name__ == "__main__":
    unittest.main()
