"""The OpenROAD flow's report reader (flow/flow_report.py) on small reports
written for these cases (tests/cases/flow_*): known answers, the worst of
unequal slacks in either order, and reports that are missing or garbled,
which must fail and print no figure."""
import contextlib
import io
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(case):
    """The reader's command on one case folder: (exit code, stdout)."""
    d = CASES / case
    argv = ["--drc", str(d / "5_route_drc.rpt"),
            "--route-log", str(d / "5_2_route.log"),
            "--antenna", str(d / "drt_antennas.log"),
            "--slack", str(d / "slack_slow.rpt"), str(d / "slack_fast.rpt")]
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = flow_report.main(argv)
    run.stderr = err.getvalue()
    return code, out.getvalue()


def figures(stdout):
    figs = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name] = float(value)
    return figs


class KnownAnswers(unittest.TestCase):
    def test_known(self):
        # 2 DRC entries (router agrees), 1 antenna pin after the last repair,
        # 1 unrouted net; worst slack is the fast corner's hold
        code, out = run("flow_known")
        self.assertEqual(code, 0)
        self.assertEqual(out, "flow.violations = 4\nflow.slack_ns = 0.1288\n")

    def test_clean(self):
        code, out = run("flow_clean")
        self.assertEqual(code, 0)
        self.assertEqual(figures(out), {"flow.violations": 0, "flow.slack_ns": 0.1288})


class WorstSlack(unittest.TestCase):
    def check(self, case, worst):
        code, out = run(case)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures(out)["flow.slack_ns"], worst, places=6)

    def test_slow_setup_worse(self):
        self.check("flow_slow_setup_worse", -0.21)

    def test_fast_hold_worse(self):
        self.check("flow_fast_hold_worse", -0.03)

    def test_slow_hold_worse(self):
        self.check("flow_slow_hold_worse", 0.02)

    def test_fast_setup_worse(self):
        self.check("flow_fast_setup_worse", 0.07)

    def test_order_of_reports(self):
        d = CASES / "flow_fast_hold_worse"
        for order in ((d / "slack_slow.rpt", d / "slack_fast.rpt"),
                      (d / "slack_fast.rpt", d / "slack_slow.rpt")):
            corners = [flow_report.read_corner(p) for p in order]
            self.assertAlmostEqual(flow_report.worst_slack(corners), -0.03, places=6)


class Failures(unittest.TestCase):
    """Each must exit 1 and print no figure: never a zero for a missing report."""

    def check(self, case, reason):
        code, out = run(case)
        self.assertEqual(code, 1, case)
        self.assertEqual(out, "", case)
        self.assertIn(reason, run.stderr, case)

    def test_missing_corner_report(self):
        self.check("flow_missing_fast", "slack_fast.rpt: report missing")

    def test_missing_drc_report(self):
        self.check("flow_missing_drc", "5_route_drc.rpt: report missing")

    def test_truncated_route_log(self):
        self.check("flow_truncated_log", "no detailed-route violation count")

    def test_garbled_slack(self):
        self.check("flow_garbled_slack", "hold_slack_ns is not finite")

    def test_drc_report_disagrees_with_router(self):
        self.check("flow_drc_disagrees", "2 entries, route log says 0")

    def test_garbled_drc_report(self):
        self.check("flow_garbled_drc", "no 'violation type' entry")

    def test_no_path_timed(self):
        self.check("flow_no_path", "no path timed")

    def test_corner_given_twice(self):
        self.check("flow_corner_twice", "expected each of")

    def test_missing_slack_line(self):
        self.check("flow_no_slack_line", "no hold_slack_ns")

    def test_missing_folder(self):
        self.check("flow_no_such_case", "report missing")


if __name__ == "__main__":
    unittest.main()
