"""Short tests of the waveform measurements in benches/post/banlo_wave.py.

Each test builds a signal with a known answer: tight enough to catch a
factor of 2 or a swapped edge, worst-of picks in both orders, and missing or
garbled inputs, which must fail.
"""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import banlo_wave as bw  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "post", "banlo_wave.py")
F0 = 2.44e9
DT = 4e-12


def write_wrdata(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in data:
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def tank(t, f=F0, amp=None, phase=0.0):
    a = 1.0 if amp is None else amp
    return a * np.sin(2 * np.pi * f * t + phase)


class Crossings(unittest.TestCase):
    def test_frequency_known(self):
        t = np.arange(0, 40e-9, DT)
        f = bw.frequency(t, tank(t), 5e-9, periods=32)
        self.assertAlmostEqual(f / F0, 1.0, delta=1e-4)

    def test_rising_not_falling(self):
        # A sawtooth: slow rise through 0 at 0.25 of each period, fast fall
        # through 0 near 0.95. Rising crossings must be at 0.25 only.
        t = np.arange(0, 10e-9, 1e-12)
        period = 1e-9
        ph = (t / period) % 1.0
        v = np.where(ph < 0.9, ph - 0.25, 0.65 - 9 * (ph - 0.9) * 1.0)
        tc = bw.rising_crossings(t, v)
        self.assertGreater(len(tc), 8)
        frac = (tc / period) % 1.0
        self.assertTrue(np.all(np.abs(frac - 0.25) < 0.002), frac)

    def test_too_few_periods_fails(self):
        t = np.arange(0, 5e-9, DT)
        with self.assertRaises(bw.MeasureError):
            bw.frequency(t, tank(t), 0.0, periods=32)


class Startup(unittest.TestCase):
    def make(self, t_en=10e-9, tau=8e-9, delay=20e-9, final=1.2, clk_delay=None, vdd=1.8):
        t = np.arange(0, 200e-9, DT)
        x = np.clip(t - t_en - delay, 0, None)
        env = final * (1 - np.exp(-x / tau))
        env = np.where(t > t_en, np.maximum(env, 1e-4), 0.0)
        vd = env / 2 * np.sin(2 * np.pi * F0 * t)
        clk = None
        if clk_delay is not None:
            on = t > t_en + clk_delay
            sq = (np.sin(2 * np.pi * F0 * t) > 0).astype(float)
            clk = np.where(on, sq * vdd, 0.5 * vdd + 0.05 * vdd * np.sin(2 * np.pi * F0 * t))
        return t, vd, clk

    def test_t90_known(self):
        t_en, tau, delay = 10e-9, 8e-9, 20e-9
        t, vd, clk = self.make(t_en, tau, delay, clk_delay=30e-9)
        r = bw.startup(t, vd, t_en, clk, 1.8)
        expect = delay + tau * np.log(10)  # 90% of final
        self.assertAlmostEqual(r["t90"], expect, delta=1.0 / F0 + 0.3e-9)
        self.assertAlmostEqual(r["vpp_final"], 1.2, delta=0.01)
        self.assertAlmostEqual(r["t_clk"], 30e-9, delta=1.0 / F0 + 1e-12)

    def test_t90_takes_last_dip(self):
        # The swing reaches 90%, dips to 50% at 80-90 ns, then recovers: t90
        # is the recovery, not the first crossing of 90%.
        t, vd, clk = self.make(clk_delay=30e-9)
        dip = (t > 80e-9) & (t < 90e-9)
        vd = np.where(dip, vd * 0.5, vd)
        r = bw.startup(t, vd, 10e-9, clk, 1.8)
        self.assertGreater(r["t90"], 79e-9)
        self.assertLess(r["t90"], 81e-9)

    def test_final_window_reads_its_own_span(self):
        # The envelope overshoots and falls: 1.2 V pp settling towards 1.0 V
        # with tau 30 ns after reaching full swing. The final swing read from
        # a window at 150 ns is the envelope there, not the end's.
        t_en = 10e-9
        t, vd, clk = self.make(t_en=t_en, clk_delay=30e-9)
        x = np.clip(t - 60e-9, 0, None)
        vd = vd * (1.0 - (0.2 / 1.2) * (1 - np.exp(-x / 30e-9)))
        r_late = bw.startup(t, vd, t_en, clk, 1.8, t_final=190e-9)
        sel = t < 110e-9   # a record that ends at 110 ns, window from 100 ns
        r_mid = bw.startup(t[sel], vd[sel], t_en, clk[sel], 1.8, t_final=100e-9)
        env = lambda tt: 1.2 - 0.2 * (1 - np.exp(-(tt - 60e-9) / 30e-9))  # noqa: E731
        self.assertAlmostEqual(r_late["vpp_final"], env(195e-9), delta=0.005)
        self.assertAlmostEqual(r_mid["vpp_final"], env(105e-9), delta=0.005)
        self.assertAlmostEqual(r_mid["t_clk"], 30e-9, delta=1.0 / F0 + 1e-12)

    def test_final_window_too_short_fails(self):
        t, vd, clk = self.make(clk_delay=30e-9)
        with self.assertRaises(bw.MeasureError):
            bw.startup(t, vd, 10e-9, clk, 1.8, t_final=t[-1] - 2e-9)

    def test_restored_clock_alone_short_run(self):
        # The restorer's figure from a 60 ns record: the same t_clk as the
        # long record.
        t, vd, clk = self.make(clk_delay=30e-9)
        sel = t < 60e-9
        tc_short = bw.restored_clock(t[sel], vd[sel], clk[sel], 1.8, 10e-9)
        tc_long = bw.restored_clock(t, vd, clk, 1.8, 10e-9)
        self.assertAlmostEqual(tc_short, 30e-9, delta=1.0 / F0 + 1e-12)
        self.assertAlmostEqual(tc_short, tc_long, delta=1e-13)

    def test_restored_clock_too_late_in_a_short_run_fails(self):
        t, vd, clk = self.make(clk_delay=55e-9)
        sel = t < 58e-9
        with self.assertRaises(bw.MeasureError):
            bw.restored_clock(t[sel], vd[sel], clk[sel], 1.8, 10e-9)

    def _run_startup(self, d, long_run, later=None, extra=(), codes="0 127"):
        t_en = 10e-9
        for code in ("code0", "code127"):
            delay = 45e-9 if code == later else 30e-9
            t, vd, clk = self.make(t_en=t_en, delay=delay - 10e-9, clk_delay=delay)
            write_wrdata(os.path.join(d, f"startup_{code}_seed.dat"),
                         {"time": t, "vd": vd, "clk": clk})
        with open(os.path.join(d, "startup.params"), "w") as fh:
            fh.write(f"t_en = {t_en}\nvdd = 1.8\nlong = {long_run}\nswing_from = 150e-9\n")
            if codes is not None:
                fh.write(f"codes = {codes}\n")
        return subprocess.run([sys.executable, SCRIPT, "startup", *extra], capture_output=True,
                              text=True, env=dict(os.environ, SIGNOFF_DIR=d))

    def test_cli_short_run_prints_the_clock_alone(self):
        for later in ("code0", "code127"):
            with tempfile.TemporaryDirectory() as d:
                out = self._run_startup(d, 0, later)
                self.assertEqual(out.returncode, 0, out.stderr)
                self.assertNotIn("t90_ns", out.stdout)
                self.assertNotIn("vpp_final", out.stdout)
                line = [x for x in out.stdout.splitlines() if x.startswith("t_clk_ns = ")]
                self.assertEqual(len(line), 1)
                # the later code's clock (45 ns) is the figure, in either order
                self.assertAlmostEqual(float(line[0].split("=")[1]), 45.0, delta=0.5)

    def test_cli_short_run_reads_only_the_codes_run(self):
        # code 0 alone: code 127's record (45 ns, later) is not read
        with tempfile.TemporaryDirectory() as d:
            out = self._run_startup(d, 0, "code127", codes="0")
            self.assertEqual(out.returncode, 0, out.stderr)
            self.assertNotIn("t_clk_code127", out.stdout)
            t_clk = float(out.stdout.split("t_clk_ns = ")[1].split()[0])
            self.assertAlmostEqual(t_clk, 30.0, delta=0.5)
        # code 127 alone: the later record is the figure
        with tempfile.TemporaryDirectory() as d:
            out = self._run_startup(d, 0, "code127", codes="127")
            self.assertEqual(out.returncode, 0, out.stderr)
            t_clk = float(out.stdout.split("t_clk_ns = ")[1].split()[0])
            self.assertAlmostEqual(t_clk, 45.0, delta=0.5)

    def test_cli_codes_missing_garbled_or_short_in_a_long_run_fails(self):
        for long_run, codes in ((0, None), (0, ""), (0, "0 x"), (0, "0 0"), (0, "128"),
                                (1, "0"), (1, "127 0")):
            with tempfile.TemporaryDirectory() as d:
                out = self._run_startup(d, long_run, codes=codes)
                self.assertNotEqual(out.returncode, 0, (long_run, codes))
                self.assertNotIn("t_clk_ns =", out.stdout)

    def test_cli_long_run_prints_every_figure(self):
        for later in ("code0", "code127"):
            with tempfile.TemporaryDirectory() as d:
                out = self._run_startup(d, 1, later)
                self.assertEqual(out.returncode, 0, out.stderr)
                for name in ("t90_ns = ", "vpp_final = ", "t_clk_ns = "):
                    self.assertIn(name, out.stdout)
                t_clk = float(out.stdout.split("t_clk_ns = ")[1].split()[0])
                self.assertAlmostEqual(t_clk, 45.0, delta=0.5)

    def test_cli_bad_mode_or_seed_shift_in_short_run_fails(self):
        with tempfile.TemporaryDirectory() as d:
            out = self._run_startup(d, 0, extra=("seed", "seed_tenth"))
            self.assertNotEqual(out.returncode, 0)
            self.assertNotIn("t_clk_ns =", out.stdout)
        with tempfile.TemporaryDirectory() as d:
            out = self._run_startup(d, 2)
            self.assertNotEqual(out.returncode, 0)
            self.assertNotIn("t_clk_ns =", out.stdout)

    def test_no_oscillation_fails(self):
        t = np.arange(0, 100e-9, DT)
        with self.assertRaises(bw.MeasureError):
            bw.startup(t, np.zeros_like(t) + 1e-3, 10e-9)

    def test_clock_at_half_rate_fails(self):
        t, vd, _ = self.make()
        clk = ((np.sin(np.pi * F0 * t) > 0).astype(float)) * 1.8
        with self.assertRaises(bw.MeasureError):
            bw.startup(t, vd, 10e-9, clk, 1.8)


class Prescale(unittest.TestCase):
    def make(self, missing_at=None, lag=0.3):
        t = np.arange(0, 300e-9, 2e-12)
        vd = tank(t)
        tc = bw.rising_crossings(t, vd)
        edges = tc[::16]
        if missing_at is not None:
            # one prescaler period 17 tank periods long (a missed edge)
            k = missing_at
            edges = np.concatenate([edges[:k], tc[16 * k + 1::16]])
        edges = edges + lag / F0
        div = np.zeros_like(t)
        for a, b in zip(edges[:-1], edges[1:]):
            mid = a + (b - a) / 2
            div[(t >= a) & (t < mid)] = 1.8
        return t, vd, div

    def test_exact(self):
        t, vd, div = self.make()
        err, n, _ = bw.count_error(t, vd, div, 1.8, 0.0)
        self.assertEqual(err, 0)
        self.assertGreater(n, 16 * 16)

    def test_lag_near_a_tank_edge(self):
        for lag in (0.0, 0.999, 1.0, 2.5):
            t, vd, div = self.make(lag=lag)
            err, _, _ = bw.count_error(t, vd, div, 1.8, 0.0)
            self.assertEqual(err, 0, lag)

    def test_missed_edge(self):
        t, vd, div = self.make(missing_at=5)
        err, _, _ = bw.count_error(t, vd, div, 1.8, 0.0)
        self.assertEqual(err, 1)

    def test_divide_by_8_is_caught(self):
        t = np.arange(0, 300e-9, 2e-12)
        vd = tank(t)
        div = (np.sin(2 * np.pi * F0 / 8 * t) > 0) * 1.8
        err, _, _ = bw.count_error(t, vd, div, 1.8, 0.0)
        self.assertEqual(err, 8)

    def _run_main(self, d, worse, periods=16):
        t, vd, div = self.make()
        _, _, bad = self.make(missing_at=3)
        for tag in ("code0", "code127"):
            write_wrdata(os.path.join(d, f"prescale_{tag}.dat"),
                         {"time": t, "vd": vd, "div16": bad if tag == worse else div})
        with open(os.path.join(d, "prescale.params"), "w") as fh:
            fh.write(f"vdd = 1.8\nt_from = 0\nperiods = {periods}\n")
        out = subprocess.run([sys.executable, SCRIPT, "prescale"], capture_output=True, text=True,
                             env=dict(os.environ, SIGNOFF_DIR=d))
        if periods > 40:
            return out
        self.assertEqual(out.returncode, 0, out.stderr)
        return out.stdout

    def test_periods_counted(self):
        # 300 ns at 2.44 GHz holds 45 prescaler periods; the window ends cut
        # one on each side.
        t, vd, div = self.make()
        err, n, nper = bw.count_error(t, vd, div, 1.8, 0.0, min_periods=8)
        self.assertEqual(err, 0)
        self.assertEqual(n, 16 * nper)
        self.assertGreaterEqual(nper, 43)
        self.assertLessEqual(nper, 45)

    def test_fewer_periods_than_the_deck_asks_fails(self):
        t, vd, div = self.make()
        sel = t < 60e-9   # about 8 prescaler periods
        with self.assertRaises(bw.MeasureError):
            bw.count_error(t[sel], vd[sel], div[sel], 1.8, 0.0, min_periods=16)
        err, _, nper = bw.count_error(t[sel], vd[sel], div[sel], 1.8, 0.0, min_periods=6)
        self.assertEqual(err, 0)
        self.assertGreaterEqual(nper, 6)

    def test_cli_periods_missing_or_too_many_fails(self):
        with tempfile.TemporaryDirectory() as d:
            out = self._run_main(d, "code0", periods=50)
            self.assertNotEqual(out.returncode, 0)
            self.assertNotIn("count_err =", out.stdout)
        with tempfile.TemporaryDirectory() as d:
            self._run_main(d, "code0")
            with open(os.path.join(d, "prescale.params"), "w") as fh:
                fh.write("vdd = 1.8\nt_from = 0\n")
            out = subprocess.run([sys.executable, SCRIPT, "prescale"], capture_output=True,
                                 text=True, env=dict(os.environ, SIGNOFF_DIR=d))
            self.assertNotEqual(out.returncode, 0)
            self.assertNotIn("count_err =", out.stdout)

    def test_worst_in_both_orders(self):
        for worse in ("code0", "code127"):
            with tempfile.TemporaryDirectory() as d:
                out = self._run_main(d, worse)
                self.assertIn("count_err = 1\n", out)
                self.assertIn(f"count_err_{worse} = 1\n", out)


class Settle(unittest.TestCase):
    def test_settle_known(self):
        # frequency 2.40 GHz before 50 ns, then 2.44 GHz settling with tau = 20
        # ns from an initial error of 40 MHz; LSB 2 MHz: error < LSB after
        # tau*ln(20) = 59.9 ns.
        t = np.arange(0, 400e-9, DT)
        f = np.where(t < 50e-9, 2.40e9, 2.44e9 - 40e6 * np.exp(-(t - 50e-9) / 20e-9))
        phase = 2 * np.pi * np.cumsum(f) * DT
        s, fin = bw.settle_time(t, np.sin(phase), 50e-9, 2e6)
        self.assertAlmostEqual(fin / 2.44e9, 1.0, delta=2e-4)
        self.assertAlmostEqual(s, 20e-9 * np.log(20), delta=4e-9)

    def test_unsettled_fails(self):
        t = np.arange(0, 200e-9, DT)
        f = 2.40e9 + 0.4e6 * (t / 1e-9)   # keeps ramping
        phase = 2 * np.pi * np.cumsum(f) * DT
        with self.assertRaises(bw.MeasureError):
            bw.settle_time(t, np.sin(phase), 10e-9, 1e6)


class Inputs(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(bw.MeasureError):
            bw.read_wrdata("/nonexistent/x.dat", ["time"])

    def test_garbled_line(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "a.dat")
            with open(p, "w") as fh:
                fh.write("time v(a)\n0 1\n1e-12 2\n2e-12 x3\n3e-12 4\n")
            with self.assertRaises(bw.MeasureError):
                bw.read_wrdata(p, ["time", "v(a)"])

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "a.dat")
            write_wrdata(p, {"time": np.arange(5) * 1e-12, "vd": np.zeros(5)})
            with self.assertRaises(bw.MeasureError):
                bw.read_wrdata(p, ["time", "div16"])

    def test_repeated_stop_time_is_dropped(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "a.dat")
            with open(p, "w") as fh:
                fh.write("time vd\n0 1\n1e-12 2\n2e-12 3\n3e-12 4\n3e-12 4.0000001\n")
            w = bw.read_wrdata(p, ["time", "vd"])
            self.assertEqual(list(w["time"]), [0, 1e-12, 2e-12, 3e-12])
            self.assertEqual(w["vd"][-1], 4.0)

    def test_repeated_time_before_the_end_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "a.dat")
            with open(p, "w") as fh:
                fh.write("time vd\n0 1\n1e-12 2\n1e-12 3\n3e-12 4\n4e-12 5\n")
            with self.assertRaises(bw.MeasureError):
                bw.read_wrdata(p, ["time", "vd"])
            with open(p, "w") as fh:
                fh.write("time vd\n0 1\n2e-12 2\n1e-12 3\n3e-12 4\n")
            with self.assertRaises(bw.MeasureError):
                bw.read_wrdata(p, ["time", "vd"])

    def test_cli_fails_without_files(self):
        with tempfile.TemporaryDirectory() as d:
            out = subprocess.run([sys.executable, SCRIPT, "prescale"], capture_output=True,
                                 text=True, env=dict(os.environ, SIGNOFF_DIR=d))
            self.assertNotEqual(out.returncode, 0)
            self.assertNotIn("count_err =", out.stdout)


if __name__ == "__main__":
    unittest.main()
