"""The committed bank netlist is the one its generator writes, and the drawn
bank's floor plan places each bit as the layout notes say."""
import importlib.util
import os
import re
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_layout_script():
    spec = importlib.util.spec_from_file_location("banlo_bank_layout", os.path.join(ROOT, "layout", "banlo_bank.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


class GeneratedBank(unittest.TestCase):
    def test_bank_is_current(self):
        out = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gen_bank.py"), "--check"],
                             capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(out.returncode, 0, out.stdout + out.stderr)

    def test_127_units_each_its_own(self):
        with open(os.path.join(ROOT, "cells", "banlo_bank.spice")) as fh:
            lines = [l for l in fh if l.startswith("XB") and "banlo_bank_unit" in l]
        self.assertEqual(len(lines), 127)
        self.assertEqual(len({l.split()[0] for l in lines}), 127)
        for bit in range(7):
            n = sum(1 for l in lines if l.split()[0].startswith(f"XB{bit}U"))
            self.assertEqual(n, 2 ** bit, bit)
        self.assertFalse(any(" m=" in l for l in lines))

    def test_drawn_schematic_has_kit_devices_only(self):
        # the bank is drawn: no estimated wire load (an ideal element) is left,
        # and every transistor carries its junction areas
        with open(os.path.join(ROOT, "cells", "banlo_bank.spice")) as fh:
            body = [l for l in fh if l.strip() and not l.startswith("*") and not l.startswith(".")]
        for l in body:
            self.assertTrue(l.startswith("X"), l)
            if "fet_01v8" in l:
                for key in ("ad=", "as=", "pd=", "ps="):
                    self.assertIn(key, l)


class DrawnFloorPlan(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.lay = load_layout_script()
        cls.a = cls.lay.assignment()

    def test_bit_counts(self):
        for bit in range(7):
            self.assertEqual(sum(1 for b in self.a.values() if b == bit), 2 ** bit, bit)
        self.assertEqual(len(self.a), 127)

    def test_bit6_checkerboard(self):
        for (r, c), b in self.a.items():
            self.assertEqual(b == 6, (r + c) % 2 == 0, (r, c))

    def test_lower_bits_about_the_centre(self):
        nr, nc = self.lay.NROW, self.lay.NCOL
        for bit in range(1, 6):
            sites = {s for s, b in self.a.items() if b == bit}
            self.assertEqual(sites, {(nr - 1 - r, nc - 1 - c) for r, c in sites}, bit)
            # centroid exactly at the array centre
            self.assertAlmostEqual(sum(r for r, _ in sites) / len(sites), (nr - 1) / 2)
            self.assertAlmostEqual(sum(c for _, c in sites) / len(sites), (nc - 1) / 2)
        # bit 0 and the spare take the two squares next to the centre
        (r0, c0), = [s for s, b in self.a.items() if b == 0]
        spare = {(r, c) for r in range(nr) for c in range(nc)} - set(self.a)
        self.assertEqual(spare, {(nr - 1 - r0, nc - 1 - c0)})
        self.assertLessEqual(abs(r0 - (nr - 1) / 2) + abs(c0 - (nc - 1) / 2), 2.0)

    def test_site_names_are_the_schematic_instances(self):
        # each site's switch-node labels name one schematic instance XB<i>U<j>,
        # every instance once
        names = self.lay.instance_names(self.a)
        self.assertEqual(set(names), set(self.a))
        for site, (bit, j) in names.items():
            self.assertEqual(self.a[site], bit)
        with open(os.path.join(ROOT, "cells", "banlo_bank.spice")) as fh:
            inst = {l.split()[0].upper() for l in fh if l.startswith("XB")}
        self.assertEqual({"XB%dU%d" % bj for bj in names.values()}, inst)

    def test_drawn_sizes_match_the_schematic(self):
        # the generator's unit sizes are the ones the layout script draws
        with open(os.path.join(ROOT, "cells", "banlo_bank.spice")) as fh:
            text = fh.read()
        lay = self.lay
        sw = re.search(r"^XMS .* w=([\d.]+) l=([\d.]+)", text, re.M)
        pd = re.search(r"^XMPA .* w=([\d.]+) l=([\d.]+)", text, re.M)
        kp = re.search(r"^XKA .* w=([\d.]+) l=([\d.]+)", text, re.M)
        cu = re.search(r"^XCP .* w=([\d.]+) l=([\d.]+)", text, re.M)
        self.assertEqual((float(sw.group(1)), float(sw.group(2))), (lay.W_SW, lay.LG))
        self.assertEqual((float(pd.group(1)), float(pd.group(2))), (lay.W_PD, lay.LG))
        self.assertEqual((float(kp.group(1)), float(kp.group(2))), (lay.W_K, lay.LG))
        self.assertEqual((float(cu.group(1)), float(cu.group(2))), (lay.CU, lay.CU))


if __name__ == "__main__":
    unittest.main()
