"""The self-test bench's curve (tests/cases/selftest_curve_tt.txt, written
by `make curve`) is the model run it names (doc/runs/model/curve_tt.txt,
recorded by `make model`): any difference in a code or a frequency fails."""
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CURVE = os.path.join(ROOT, "tests", "cases", "selftest_curve_tt.txt")
SOURCE = os.path.join(ROOT, "doc", "runs", "model", "curve_tt.txt")


def data_lines(path):
    """The 'code f_hz' lines of a curve file, comments dropped; 128 codes
    0..127 in order, each frequency a finite positive number."""
    with open(path) as f:
        rows = [ln.split() for ln in f if ln.strip() and not ln.startswith("#")]
    if len(rows) != 128:
        raise ValueError("%s: %d curve lines, expected 128" % (path, len(rows)))
    for k, r in enumerate(rows):
        if len(r) != 2 or r[0] != str(k) or not float(r[1]) > 0:
            raise ValueError("%s: line for code %d is %r" % (path, k, " ".join(r)))
    return rows


class SelftestCurve(unittest.TestCase):
    def test_names_its_source(self):
        with open(CURVE) as f:
            head = f.readline()
        self.assertIn("GENERATED FILE", head)
        self.assertIn("doc/runs/model/curve_tt.txt", head)

    def test_equals_the_model_run(self):
        self.assertEqual(data_lines(CURVE), data_lines(SOURCE))

    def test_reader_rejects_a_short_or_garbled_curve(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "c.txt")
            with open(p, "w") as f:
                f.write("".join("%d 2.4e9\n" % k for k in range(127)))
            self.assertRaises(ValueError, data_lines, p)
            with open(p, "w") as f:
                f.write("".join("%d 2.4e9\n" % k for k in range(128)).replace("5 2.4e9", "5 x"))
            self.assertRaises(ValueError, data_lines, p)
            with open(p, "w") as f:
                f.write("".join("%d 2.4e9\n" % (127 - k) for k in range(128)))
            self.assertRaises(ValueError, data_lines, p)

    def test_a_changed_frequency_is_a_difference(self):
        rows = data_lines(SOURCE)
        changed = [list(r) for r in rows]
        changed[64][1] = "%.6f" % (float(changed[64][1]) + 1.0)
        self.assertNotEqual(rows, changed)


if __name__ == "__main__":
    unittest.main()
