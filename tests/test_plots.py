"""Short tests of the datasheet plots' readers and of the start-up envelope
reduction (tools/plots.py, tools/startup_envelope.py); no matplotlib needed.

Known answers: a synthetic tank signal whose amplitude grows at a known rate
to a known final value; recorded-run files with known figures. Missing and
garbled inputs (tests/cases/plots_*) must fail.
"""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import banlo_wave as bw  # noqa: E402
import plots  # noqa: E402
import startup_envelope as se  # noqa: E402

F0 = 2.44e9
T_EN = 5e-9
DT = 2e-12
PHASE = 0.3
A0, AF, TAU = 1e-3, 1.0, 3e-9  # amplitude: from 1 mV, growth rate 1/TAU, to 1 V (2 V pp)


def amplitude(t_rel):
    """Logistic growth: A0 at the EN edge, rate 1/TAU while small, AF at the end."""
    return AF / (1 + (AF / A0 - 1) * np.exp(-t_rel / TAU))


def growing_tank(t_end=120e-9, swap=False):
    t = np.arange(0, t_end, DT)
    tr = t - T_EN
    vd = np.where(tr > 0, amplitude(np.maximum(tr, 0)) * np.sin(2 * np.pi * F0 * tr + PHASE), 0.0)
    return t, (-vd if swap else vd)


def case(name):
    return os.path.join(CASES, name)


def write_wrdata(path, cols):
    names = list(cols)
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in np.column_stack([cols[n] for n in names]):
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")


class Envelope(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        t, vd = growing_tank()
        cls.t_rel, cls.vpp = se.envelope(t, vd, T_EN)

    def test_period_starts_known(self):
        # Rising crossings of sin(2 pi F0 tr + PHASE): tr = (k - PHASE / 2 pi) / F0.
        k = np.arange(1, len(self.t_rel) + 1)
        want = (k - PHASE / (2 * np.pi)) / F0
        self.assertLess(np.max(np.abs(self.t_rel - want)), 0.2e-12)

    def test_swing_is_peak_to_peak(self):
        # Per period, about twice the amplitude at mid-period (not the amplitude,
        # not four times it): within 2% while growing, within 0.1% at the end.
        mid = self.t_rel + 0.5 / F0
        ratio = self.vpp / (2 * amplitude(mid))
        self.assertLess(np.max(np.abs(ratio - 1)), 0.02)
        self.assertLess(np.max(np.abs(ratio[-16:] - 1)), 1e-3)

    def test_growth_rate_known(self):
        # While the amplitude is small, ln(vpp) rises at 1/TAU.
        sel = self.vpp < 0.05 * 2 * AF
        slope = np.polyfit(self.t_rel[sel], np.log(self.vpp[sel]), 1)[0]
        self.assertAlmostEqual(slope * TAU, 1.0, delta=0.02)

    def test_t90_known(self):
        final, t90 = se.settle_marks(self.t_rel, self.vpp)
        self.assertAlmostEqual(final, 2 * AF, delta=2e-3)
        # A reaches 0.9 AF at t_a = TAU ln(9 (AF/A0 - 1)); t90 is the start of
        # the first period whose swing (2 A at mid-period) holds 90%, so it lies
        # within half a period of t_a.
        t_a = TAU * np.log(9 * (AF / A0 - 1))
        self.assertLess(abs(t90 - t_a), 0.5 / F0)

    def test_t90_matches_bench_measurement(self):
        # The same crossings, swings and rule as the start-up bench's t90_ns.
        t, vd = growing_tank()
        r = bw.startup(t, vd, T_EN)
        final, t90 = se.settle_marks(self.t_rel, self.vpp)
        self.assertAlmostEqual(t90, r["t90"], delta=1e-15)
        self.assertAlmostEqual(final, r["vpp_final"], delta=1e-12)

    def test_inverted_tank_same_swing(self):
        # Swapping TP and TN moves the crossings by half a period, not the swing.
        t, vd = growing_tank(swap=True)
        tr, vpp = se.envelope(t, vd, T_EN)
        self.assertAlmostEqual(tr[0] * F0, 0.5 - PHASE / (2 * np.pi), delta=1e-3)
        self.assertAlmostEqual(se.settle_marks(tr, vpp)[0], 2 * AF, delta=2e-3)

    def test_t90_takes_the_last_dip(self):
        # Dips below 90% of final: the later dip decides, in either order of size.
        t = np.arange(30) * 0.4
        for dips in ((5, 12), (12, 5)):
            v = np.full(30, 2.0)
            v[:3] = [0.1, 0.5, 1.0]
            v[dips[0]] = 1.5
            v[dips[1]] = 1.7
            self.assertAlmostEqual(se.settle_marks(t, v)[1], t[13])

    def test_window_means_known(self):
        # Periods at 0.5, 1.5, ... 9.5 with swings 1..10: 2-unit windows hold
        # two periods each; their means are 1.5, 3.5, ...
        t = np.arange(10) + 0.5
        v = np.arange(1.0, 11.0)
        m = se.window_means(t, v, 2.0)
        self.assertEqual([w[0] for w in m], [0, 2, 4, 6, 8])
        self.assertTrue(np.allclose([w[1] for w in m], [1.5, 3.5, 5.5, 7.5, 9.5]))
        self.assertEqual([w[2] for w in m], [2] * 5)
        with self.assertRaises(se.EnvelopeError):
            se.window_means(t, v, 0)

    def test_settled_from_known(self):
        # Out, in, out again, then in to the end: the last entry decides.
        means = [(0, 0.5, 1), (10, 1.0, 1), (20, 0.97, 1), (30, 0.995, 1), (40, 1.001, 1)]
        self.assertEqual(se.settled_from(means, 1.0, 0.01), 30)
        self.assertEqual(se.settled_from(means, 1.0, 0.05), 10)
        self.assertIsNone(se.settled_from(means + [(50, 0.9, 1)], 1.0, 0.01))

    def test_window_marks_on_a_rising_record(self):
        # A swing still rising through a short run's window reads low against
        # the settled one, and t90 against it reads early.
        t_ns = self.t_rel * 1e9
        final, t90 = se.settle_marks(t_ns, self.vpp)
        wf, wt90, n = se.window_marks(t_ns, self.vpp, 15.0, 20.0)
        sel = (t_ns >= 15.0) & (np.append(t_ns[1:], np.inf) <= 20.0)
        self.assertEqual(n, int(np.count_nonzero(sel)))
        self.assertAlmostEqual(wf, float(np.mean(self.vpp[sel])))
        self.assertLess(wf, final)
        self.assertLessEqual(wt90, t90)
        # the window at the record's end is the final swing (the last 16
        # periods span about 6.6 ns)
        wf_end, wt90_end, _ = se.window_marks(t_ns, self.vpp, t_ns[-17], t_ns[-1] + 1)
        self.assertAlmostEqual(wf_end, final, delta=1e-3)
        self.assertAlmostEqual(wt90_end, t90)
        with self.assertRaises(se.EnvelopeError):  # too few periods in it
            se.window_marks(t_ns, self.vpp, 15.0, 16.0)

    def test_no_oscillation_fails(self):
        t = np.arange(0, 50e-9, DT)
        with self.assertRaises(se.EnvelopeError):
            se.envelope(t, np.zeros_like(t), T_EN)

    def test_never_settles_fails(self):
        t = np.arange(30) * 0.4
        v = np.full(30, 2.0)
        v[-3] = 1.0
        with self.assertRaises(se.EnvelopeError):
            se.settle_marks(t, v)


class RunFolder(unittest.TestCase):
    """tools/startup_envelope.py on a run folder as the start-up bench leaves it."""

    def make_run(self, d, skip=(), garble=None, bench="startup"):
        run = os.path.join(d, "out", "spec", bench, "ss_hot")
        os.makedirs(run)
        if "params" not in skip:
            with open(os.path.join(run, "startup.params"), "w") as fh:
                fh.write(f"t_en = {T_EN}\nvdd = 1.62\n")
        t, vd = growing_tank(t_end=60e-9)
        for code in (0, 127):
            if f"code{code}" in skip:
                continue
            path = os.path.join(run, f"startup_code{code}_seed.dat")
            write_wrdata(path, {"time": t, "vd": vd * (1.0 if code == 0 else 0.9), "clk": 0 * t})
            if garble == code:
                with open(path, "a") as fh:
                    fh.write("6.0e-08 0.1 garbled\n")
        return os.path.join(d, "out")

    def run_script(self, out, dest, extra=()):
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "startup_envelope.py"),
                               "--out", out, "--corner", "ss_hot", "--dest", dest, *extra],
                              capture_output=True, text=True)

    def test_other_bench_named(self):
        # The long run's folder is spec/startup_long/C; the Source line names
        # its bench, configuration and folder, and plots reads them back.
        with tempfile.TemporaryDirectory() as d:
            dest = os.path.join(d, "env.txt")
            out = self.make_run(d, bench="startup_long")
            r = self.run_script(out, dest, ("--bench", "startup_long"))
            self.assertEqual(r.returncode, 0, r.stderr)
            env, header = plots.read_envelope(dest)
            self.assertEqual(plots.envelope_run(header),
                             ("signoff sim signoff/banlo.toml startup_long --corner ss_hot", out))
            self.assertTrue(any("benches/startup_long.sp" in h for h in header))
            # the startup bench's folder is not read for it
            r = self.run_script(out, dest + "2")
            self.assertEqual(r.returncode, 1)
            self.assertFalse(os.path.exists(dest + "2"))

    def test_read_prints_reading(self):
        with tempfile.TemporaryDirectory() as d:
            dest = os.path.join(d, "env.txt")
            self.assertEqual(self.run_script(self.make_run(d), dest).returncode, 0)
            r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "startup_envelope.py"),
                                "--read", dest, "--step", "10", "--window", "40", "50"],
                               capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stderr)
            env, _ = se.read_file(dest)
            final, t90 = se.settle_marks(*env[0])
            self.assertIn(f"code 0: final swing {final:.4f} V pp", r.stdout)
            self.assertIn(f"t90 {t90:.3f} ns", r.stdout)
            self.assertIn("code 127: 10 ns means within 1% of the final swing from", r.stdout)
            self.assertIn("code 0: window 40 to 50 ns: swing", r.stdout)
            # garbled or missing files fail
            for name in ("plots_env_garbled.txt", "plots_no_such_file.txt", "plots_env_no127.txt"):
                with self.subTest(name), self.assertRaises(se.EnvelopeError):
                    se.read_file(case(name))

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as d:
            dest = os.path.join(d, "env.txt")
            r = self.run_script(self.make_run(d), dest)
            self.assertEqual(r.returncode, 0, r.stderr)
            env, header = plots.read_envelope(dest)
            self.assertEqual(plots.envelope_corner(header), "ss_hot")
            f0, _ = se.settle_marks(*env[0])
            f127, _ = se.settle_marks(*env[127])
            self.assertAlmostEqual(f0, 2 * AF, delta=3e-3)
            self.assertAlmostEqual(f127, 0.9 * 2 * AF, delta=3e-3)
            self.assertAlmostEqual(env[0][0][0] * 1e-9 * F0, 1 - PHASE / (2 * np.pi), delta=1e-3)

    def test_missing_or_garbled_fails(self):
        for kw in ({"skip": ("code127",)}, {"skip": ("params",)}, {"garble": 0}):
            with self.subTest(**kw), tempfile.TemporaryDirectory() as d:
                dest = os.path.join(d, "env.txt")
                r = self.run_script(self.make_run(d, **kw), dest)
                self.assertEqual(r.returncode, 1, r.stdout)
                self.assertIn("error", r.stderr)
                self.assertFalse(os.path.exists(dest))

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = self.run_script(os.path.join(d, "nothing"), os.path.join(d, "env.txt"))
            self.assertEqual(r.returncode, 1)


class Readers(unittest.TestCase):
    def test_figures_known(self):
        figs = plots.read_figures(case("plots_model_ok/model_tt.txt"), ["f_tr_code64_ghz"])
        self.assertEqual(figs["f_tr_code64_ghz"], 2.393)
        self.assertEqual(figs["pn_dbc_hz"], -113)
        self.assertEqual(figs["pn_code"], 80)  # printed twice, equal

    def test_figures_bad_fail(self):
        for name in ("plots_figures_garbled.txt", "plots_figures_conflict.txt",
                     "plots_figures_text.txt", "plots_figures_nan.txt", "plots_no_such_file.txt"):
            with self.subTest(name), self.assertRaises(plots.PlotDataError):
                plots.read_figures(case(name))
        with self.assertRaises(plots.PlotDataError):
            plots.read_figures(case("plots_model_ok/model_tt.txt"), ["f_tr_code63_ghz"])

    def test_curve_and_step_known(self):
        f = plots.read_curve(case("plots_model_ok/curve_tt.txt"))
        self.assertEqual(len(f), 128)
        self.assertEqual(f[127], 2.2e9 + 3e6 * 127)
        s = plots.step_mhz(f)
        self.assertEqual(len(s), 127)
        self.assertTrue(np.allclose(s, 3.0))  # f(c+1) - f(c), positive, in MHz
        s = plots.step_mhz([1e9, 1.001e9, 1.003e9])
        self.assertTrue(np.allclose(s, [1.0, 2.0]))

    def test_curve_bad_fail(self):
        for name in ("plots_curve_short.txt", "plots_curve_order.txt", "plots_curve_nan.txt",
                     "plots_curve_nocomment.txt", "plots_no_such_file.txt"):
            with self.subTest(name), self.assertRaises(plots.PlotDataError):
                plots.read_curve(case(name))

    def test_pn_known(self):
        pn = plots.read_pn_curve(case("plots_model_ok/pn_curve_tt.txt"))
        self.assertEqual(pn["code"], 80)
        i = int(np.argmin(np.abs(pn["offset_hz"] - 1e6)))
        self.assertAlmostEqual(pn["offset_hz"][i], 1e6)
        self.assertAlmostEqual(pn["l_dbc_hz"][i], -113.0)
        self.assertAlmostEqual(pn["l_underated_dbc_hz"][i], -112.0)  # the third column, not the second

    def test_pn_bad_fail(self):
        for name in ("plots_pn_short_range.txt", "plots_pn_falling.txt", "plots_pn_fields.txt",
                     "plots_no_such_file.txt"):
            with self.subTest(name), self.assertRaises(plots.PlotDataError):
                plots.read_pn_curve(case(name))

    def test_model_runs(self):
        runs = plots.read_model_runs(case("plots_model_ok"), corners=("tt",))
        self.assertEqual(runs["tt"]["figs"]["f_tr_code127_ghz"], 2.58)
        with self.assertRaises(plots.PlotDataError):  # curve of another run
            plots.read_model_runs(case("plots_model_mixed"), corners=("tt",))
        with self.assertRaises(plots.PlotDataError):  # a corner with no files
            plots.read_model_runs(case("plots_model_ok"), corners=("tt", "ss_hot"))

    def test_envelope_known(self):
        env, header = plots.read_envelope(case("plots_env_ok.txt"))
        self.assertEqual(sorted(env), [0, 127])
        self.assertEqual(len(env[0][0]), 24)
        self.assertAlmostEqual(env[0][0][1], 0.615)
        self.assertAlmostEqual(env[127][1][-1], 1.8 * (1 - np.exp(-0.41 * 23.5)), delta=1e-4)
        with self.assertRaises(plots.PlotDataError):  # its Source line names no corner
            plots.envelope_corner(header)
        with self.assertRaises(plots.PlotDataError):  # nor a run
            plots.envelope_run(header)

    def test_envelope_bad_fail(self):
        for name in ("plots_env_no127.txt", "plots_env_garbled.txt", "plots_env_noheader.txt",
                     "plots_env_unsorted.txt", "plots_no_such_file.txt"):
            with self.subTest(name), self.assertRaises(plots.PlotDataError):
                plots.read_envelope(case(name))

    def test_plots_cli_fails_before_drawing(self):
        # A garbled recorded run: exit status 1 and no plot written.
        with tempfile.TemporaryDirectory() as d:
            r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plots.py"),
                                "--model", case("plots_model_mixed"),
                                "--startup", case("plots_env_ok.txt"), "--img", d],
                               capture_output=True, text=True)
            self.assertEqual(r.returncode, 1, r.stdout)
            self.assertIn("plots: error", r.stderr)
            self.assertEqual(os.listdir(d), [])

    def test_limits(self):
        rows = plots.read_limits()
        self.assertEqual(plots.limit(rows, "code0_below", "max"), 2.36)
        self.assertEqual(plots.limit(rows, "code127_above", "min"), 2.52)
        self.assertEqual(plots.limit(rows, "phase_noise", "max"), -105)
        self.assertEqual(plots.limit(rows, "startup_time", "max"), 150)
        with self.assertRaises(plots.PlotDataError):
            plots.limit(rows, "phase_noise", "min")
        with self.assertRaises(plots.PlotDataError):
            plots.read_limits(case("plots_no_such_file.toml"))


if __name__ == "__main__":
    unittest.main()
