"""Tests of the model's equations and of its reading of ngspice output."""
import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases")

from model import banlo_model as bm          # noqa: E402
from model import ngspice, blocks           # noqa: E402
from model import bench                     # noqa: E402


class TankEquations(unittest.TestCase):
    def test_lossless_known_answer(self):
        # 5 nH with 1 pF: 1/(2 pi sqrt(5e-21)) = 2.25079 GHz
        self.assertAlmostEqual(bm.tank_frequency(5e-9, 1e-12, 0.0) / 1e9, 2.250791, places=5)

    def test_series_loss_lowers_the_frequency(self):
        rs = bm.series_loss(5e-9)                       # Q 10 at 2.44 GHz: 7.665 ohm
        self.assertAlmostEqual(rs, 7.6655, places=3)
        f = bm.tank_frequency(5e-9, 1e-12, rs)
        # omega^2 = 1/LC - (R/L)^2 = 2.0e20 - 2.35e18: 0.59% below the lossless 2.2508 GHz
        self.assertAlmostEqual(f / 1e9, 2.237526, places=5)

    def test_capacitance_is_the_inverse(self):
        rs = bm.series_loss(5.38e-9)
        for c in (0.3e-12, 0.6e-12, 0.95e-12):
            f = bm.tank_frequency(5.38e-9, c, rs)
            self.assertAlmostEqual(bm.tank_capacitance(5.38e-9, f, rs) / c, 1.0, places=9)

    def test_too_much_loss_fails(self):
        with self.assertRaises(ValueError):
            bm.tank_frequency(1e-9, 1e-9, 100.0)


class Code(unittest.TestCase):
    def test_bits_in_follow_the_code_convention(self):
        # a unit is switched in when its bit is 0
        self.assertEqual(list(bm.bits_in(0)), [1] * 7)
        self.assertEqual(list(bm.bits_in(127)), [0] * 7)
        self.assertEqual(list(bm.bits_in(1)), [0, 1, 1, 1, 1, 1, 1])
        self.assertEqual(list(bm.bits_in(64)), [1, 1, 1, 1, 1, 1, 0])

    def test_code_out_of_range_fails(self):
        for c in (-1, 128):
            with self.assertRaises(ValueError):
                bm.bits_in(c)

    def test_side_adds_the_steps_of_bits_in(self):
        s = bm.Side(100e-15, [1e-15 * 2 ** i for i in range(7)], 20e-15)
        self.assertAlmostEqual(s.bank(127), 100e-15)
        self.assertAlmostEqual(s.bank(0), 227e-15)
        self.assertAlmostEqual(s.bank(126), 101e-15)
        self.assertAlmostEqual(s.load(127), 120e-15)
        self.assertAlmostEqual(s.load(0), 247e-15)

    def test_side_adds_the_swing_term(self):
        # -2 fF at code 0, -10 fF at 127: -6 fF at the middle of the line
        s = bm.Side(100e-15, [1e-15 * 2 ** i for i in range(7)], 20e-15, (-2e-15, -10e-15))
        self.assertAlmostEqual(s.bank(0), 225e-15)
        self.assertAlmostEqual(s.bank(127), 90e-15)
        self.assertAlmostEqual(s.bank_small_signal(127), 100e-15)
        self.assertAlmostEqual(bm.between((-2e-15, -10e-15), 63.5), -6e-15)

    def test_frequency_rises_with_the_code(self):
        s = bm.Side(290e-15, [2.5e-15 * 2 ** i for i in range(7)], 25e-15)
        core = bm.CoreCapacitance([(300e-15, 340e-15), (650e-15, 334e-15)])
        m = bm.Model(5.38e-9, s, s, core)
        c = m.curve()
        self.assertLess(c[0], c[64])
        self.assertLess(c[64], c[127])
        self.assertEqual(bm.reversals(c), 0)


class CoreLine(unittest.TestCase):
    def test_interpolates_in_either_order(self):
        a = bm.CoreCapacitance([(300e-15, 340e-15), (600e-15, 330e-15)])
        b = bm.CoreCapacitance([(600e-15, 330e-15), (300e-15, 340e-15)])
        for cc in (a, b):
            self.assertAlmostEqual(cc(450e-15), 335e-15)
            self.assertAlmostEqual(cc(100e-15), 340e-15)
            self.assertAlmostEqual(cc(900e-15), 330e-15)

    def test_no_run_fails(self):
        with self.assertRaises(ValueError):
            bm.CoreCapacitance()(1e-12)

    def test_core_point_takes_out_the_known(self):
        # 900 fF in the tank, 540 fF of it known: the core carries the rest
        l = 5.38e-9
        rs = bm.series_loss(l)
        f = bm.tank_frequency(l, 900e-15, rs)
        load, cc = bm.core_point(l, f, 540e-15)
        self.assertAlmostEqual(load / 1e-15, 540.0, places=6)
        self.assertAlmostEqual(cc / 1e-15, 360.0, places=4)

    def test_model_frequency_from_its_parts(self):
        # both sides 500 fF at code 127, a flat core of 400 fF: the tank
        # frequency of 900 fF
        s = bm.Side(480e-15, [1e-15] * 7, 20e-15)
        m = bm.Model(5.33e-9, s, s, bm.CoreCapacitance([(500e-15, 400e-15)]))
        self.assertAlmostEqual(m.capacitance(127) / 1e-15, 900.0, places=6)
        self.assertAlmostEqual(m.frequency(127),
                               float(bm.tank_frequency(5.33e-9, 900e-15, bm.series_loss(5.33e-9))),
                               delta=1.0)


class Monotonicity(unittest.TestCase):
    def test_step_ratio_known_answer(self):
        c = np.cumsum([0, 1, 2, 4, 3])
        self.assertAlmostEqual(bm.step_ratio(c), 4.0)
        self.assertAlmostEqual(bm.step_ratio(c[::-1] * -1), 4.0)

    def test_worst_in_either_order(self):
        up = np.cumsum([0, 5.0, 1.0, 2.0])
        down = np.cumsum([0, 1.0, 2.0, 5.0])
        self.assertAlmostEqual(bm.step_ratio(up), 5.0)
        self.assertAlmostEqual(bm.step_ratio(down), 5.0)

    def test_reversal_and_flat_step_count(self):
        self.assertEqual(bm.reversals([1, 2, 1.5, 3]), 1)
        self.assertEqual(bm.reversals([1, 2, 2, 3]), 1)
        self.assertEqual(bm.reversals([3, 2, 1, 0]), 3)
        self.assertEqual(bm.step_ratio([1, 2, 2, 3]), math.inf)


class Reading(unittest.TestCase):
    def read(self, name):
        with open(os.path.join(CASES, name)) as fh:
            return fh.read()

    def test_figures_known_answer(self):
        f = ngspice.parse_figures(self.read("model_log_ok.txt"), ["core_f_ghz"])
        self.assertAlmostEqual(f["core_f_ghz"], 2.1789)
        self.assertAlmostEqual(f["bank_c127_p_ff"], 250.0)   # the last print counts
        self.assertNotIn("some_text_value", f)

    def test_missing_figure_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.parse_figures(self.read("model_log_ok.txt"), ["core_vpp_v"])

    def test_nan_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.parse_figures(self.read("model_log_nan.txt"), ["core_f_ghz"])

    def test_error_line_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.parse_figures(self.read("model_log_error.txt"), ["core_f_ghz"])

    def test_empty_log_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.parse_figures("", ["core_f_ghz"])

    def test_fill_needs_every_field(self):
        self.assertEqual(ngspice.fill("a @X@ b", {"X": 1}), "a 1 b")
        with self.assertRaises(ngspice.SimulationError):
            ngspice.fill("a @X@ @Y@", {"X": 1})
        with self.assertRaises(ngspice.SimulationError):
            ngspice.fill("a @X@", {"X": 1, "Z": 2})

    def test_small_signal_variant_known_answer(self):
        # the variant's core line comes from each code's first core run: at
        # code 0 the bank's .ac 600 fF a side and 20 fF of loads, a run at
        # the tank frequency of 950 fF: the core carries 330 fF there
        l = 5.33e-9
        rs = bm.series_loss(l)
        sides = [bm.Side(280e-15, [320e-15 / 127 * 2 ** i for i in range(7)], 20e-15,
                         (-3e-15, -9e-15)) for _ in range(2)]
        full = bm.Model(l, sides[0], sides[1], bm.CoreCapacitance([(0.0, 0.0)]))
        runs = {0: {"c_ac": {"p": 600e-15, "n": 600e-15},
                    "f_ac": float(bm.tank_frequency(l, 950e-15, rs))},
                127: {"c_ac": {"p": 280e-15, "n": 280e-15},
                      "f_ac": float(bm.tank_frequency(l, 640e-15, rs))}}
        v = blocks.small_signal_variant(full, runs)
        self.assertEqual(v.tp.bank_swing, (0.0, 0.0))
        self.assertAlmostEqual(v.core(620e-15) / 1e-15, 330.0, places=4)
        self.assertAlmostEqual(v.core(300e-15) / 1e-15, 340.0, places=4)
        self.assertAlmostEqual(v.capacitance(0) / 1e-15, 950.0, places=3)

    def test_harness_inductor(self):
        self.assertAlmostEqual(blocks.harness_lh(text="* h\n.param lh=5.82n\n") / 1e-9, 5.82,
                               places=9)
        with self.assertRaises(ngspice.SimulationError):
            blocks.harness_lh(text="* h\n.param lh=5.82\n")       # no unit: not read
        # the project's harness reads as an inductor half of a few nH
        self.assertTrue(3e-9 < blocks.harness_lh() < 9e-9)

    def test_whole_circuit_on_another_inductor_fails(self):
        # the core runs took another L_half than the harness now holds: the
        # run stops before any simulation
        with self.assertRaises(ngspice.SimulationError):
            blocks.whole("/nonexistent", "header.spice", "cells.spice", (0,),
                         l_half=blocks.harness_lh() * 1.01)


class EstimateCorner(unittest.TestCase):
    """Where the model bench runs the phase-noise estimate and the tail's
    +-2% runs: the phase_noise row's conditions, or everywhere on request."""
    SS_HOT = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "1.62"}

    def test_slow_hot_low_supply_runs_it(self):
        self.assertTrue(bench.estimate_here(dict(self.SS_HOT)))

    def test_each_condition_apart_does_not(self):
        for key, value in (("SIGNOFF_PROCESS", "ff"), ("SIGNOFF_PROCESS", "tt"),
                           ("SIGNOFF_TEMP", "-40"), ("SIGNOFF_TEMP", "27"),
                           ("SIGNOFF_VDD", "1.98"), ("SIGNOFF_VDD", "1.8")):
            e = dict(self.SS_HOT, **{key: value})
            self.assertFalse(bench.estimate_here(e), (key, value))

    def test_every_locked_corner(self):
        corners = {"tt": ("tt", "27", "1.8"), "ss_hot": ("ss", "125", "1.62"),
                   "ss_cold": ("ss", "-40", "1.62"), "ff_cold": ("ff", "-40", "1.98")}
        got = {n: bench.estimate_here({"SIGNOFF_PROCESS": p, "SIGNOFF_TEMP": t,
                                       "SIGNOFF_VDD": v}) for n, (p, t, v) in corners.items()}
        self.assertEqual(got, {"tt": False, "ss_hot": True, "ss_cold": False, "ff_cold": False})

    def test_request_runs_it_everywhere(self):
        e = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
             "BANLO_MODEL_PN_ALL": "1"}
        self.assertTrue(bench.estimate_here(e))
        e["BANLO_MODEL_PN_ALL"] = "0"
        self.assertFalse(bench.estimate_here(e))

    def test_missing_or_garbled_fails(self):
        for e in ({"SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "1.62"},
                  dict(self.SS_HOT, SIGNOFF_TEMP="hot"),
                  dict(self.SS_HOT, SIGNOFF_VDD=""),
                  dict(self.SS_HOT, SIGNOFF_PROCESS="nokit"),
                  dict(self.SS_HOT, BANLO_MODEL_PN_ALL="yes")):
            with self.assertRaises(ngspice.SimulationError):
                bench.estimate_here(e)


class Window(unittest.TestCase):
    def test_window_fields_known_answer(self):
        f = blocks._window_fields()
        self.assertEqual((f["TD"], f["TEND"], f["TSTOP"], f["MAXSTEP"]), ("6n", "10n", "11n", "5p"))
        self.assertEqual((f["NPER"], f["NPER1"]), (8, 9))
        self.assertEqual((f["VA1"], f["VA2"], f["VB1"], f["VB2"]), ("6n", "7.5n", "9n", "10.5n"))


if __name__ == "__main__":
    unittest.main()
