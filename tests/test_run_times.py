"""tools/run_times.py: run spans from the files' times, groups, worst and
sum in either order, and a folder without runs that must fail."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import run_times  # noqa: E402


def make_run(top, rel, start, end, marker="run.log"):
    d = os.path.join(top, rel)
    os.makedirs(d, exist_ok=True)
    first = os.path.join(d, "run.sp" if marker == "run.log" else "command.log.cmd")
    last = os.path.join(d, marker)
    for p, t in ((first, start), (last, end)):
        with open(p, "w") as f:
            f.write("x\n")
        os.utime(p, (t, t))
    return d


class RunTimes(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.top = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def test_known_spans_and_sum(self):
        make_run(self.top, "spec/dco/tt", 1000.0, 1300.0)          # 300 s
        make_run(self.top, "spec/dco/ss_hot", 2000.0, 2120.0)      # 120 s
        make_run(self.top, "spec/model/tt", 5000.0, 5450.0, "command.log")
        g = run_times.find_runs(self.top)
        self.assertEqual(sorted(g["spec/dco"]), [120.0, 300.0])
        self.assertEqual(g["spec/model"], [450.0])
        lines, total = run_times.table(g)
        self.assertEqual(total, 870.0)
        self.assertIn("spec/dco 2 120 300 420", lines)
        # the largest sum first
        self.assertTrue(lines[1].startswith("spec/model "))

    def test_worst_in_either_order(self):
        make_run(self.top, "spec/b/one", 0.0, 50.0)
        make_run(self.top, "spec/b/two", 0.0, 70.0)
        lines, _ = run_times.table(run_times.find_runs(self.top))
        self.assertIn("spec/b 2 50 70 120", lines)
        for d in ("one", "two"):
            p = os.path.join(self.top, "spec/b", d, "run.log")
            os.utime(p, (70.0 if d == "one" else 50.0,) * 2)
        lines, _ = run_times.table(run_times.find_runs(self.top))
        self.assertIn("spec/b 2 50 70 120", lines)

    def test_no_run_fails(self):
        os.makedirs(os.path.join(self.top, "spec/empty"))
        self.assertRaises(ValueError, run_times.find_runs, self.top)
        self.assertRaises(ValueError, run_times.find_runs, os.path.join(self.top, "missing"))
        self.assertEqual(run_times.main(["run_times.py", self.top]), 1)


if __name__ == "__main__":
    unittest.main()
