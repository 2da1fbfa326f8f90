"""Short tests of the phase-noise estimate in model/phase_noise.py.

Known answers worked by hand, tight enough to catch a factor of 2 in F, Q or
P_sig; the voltage-limit derating in both orders; and missing or garbled
simulation output, which must raise. The inputs are written by the tests
themselves in ngspice's ASCII raw form (write_raw), each a small table of
hand-chosen values. ngspice is stood in for by a short script that leaves
the files a run would leave, so no test needs the kit.
"""
import math
import os
import shutil
import stat
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

sys.path.insert(0, ROOT)
from model import phase_noise as pn   # noqa: E402

F0 = 2.44e9
T_HOT = 398.15  # 125 C


NOISE_PLOT = "Noise Spectral Density Curves"


def write_raw(path, plotname, variables, points, flags="real", npoints=None):
    """An ngspice ASCII raw file: variables [(name, kind)], points a list of
    rows of values (complex for a complex plot); npoints may claim another
    count of points than the rows hold."""
    lines = ["Title: hand-written case for tests/test_phase_noise.py", "Date: (none)",
             f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(variables)}",
             f"No. Points: {len(points) if npoints is None else npoints}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(variables)]
    lines.append("Values:")
    fmt = (lambda v: f"{v.real!r},{v.imag!r}") if flags == "complex" else repr
    for i, row in enumerate(points):
        lines.append(f" {i}\t{fmt(row[0])}")
        lines += [f"\t{fmt(v)}" for v in row[1:]]
        lines.append("")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


# The noise case at F0: pair 2 x 9e-18 V^2/Hz (each as its total, thermal and
# flicker parts), inductor 2 x 1e-18, a driver, the core's tail and fill, the
# tail gates' filter and the core-alone circuit at zero; onoise^2 = 2e-17,
# |Z| = 400 ohm, so inoise = sqrt(2e-17) / 400. The core's devices are those
# of the cut-down schematic CORE_NETLIST.
CASES = os.path.join(HERE, "cases")
CORE_NETLIST = os.path.join(CASES, "model_core_schematic.spice")
CORE = pn.core_classes(CORE_NETLIST)
PAIR1 = "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8"
PAIR2 = "onoise.m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8"
NOISE_OK = [
    ("frequency", "frequency", 2.44e9),
    ("inoise_spectrum", "current-density", math.sqrt(2e-17) / 400),
    ("onoise_spectrum", "voltage-density", math.sqrt(2e-17)),
    (PAIR1, "voltage-density", 3.0e-09),
    (PAIR1 + ".id", "voltage-density", 2.9e-09),
    (PAIR1 + ".1overf", "voltage-density", math.sqrt(9e-18 - 2.9e-09 ** 2)),
    (PAIR2, "voltage-density", 3.0e-09),
    (PAIR2 + ".id", "voltage-density", 3.0e-09),
    ("onoise_r.xind.r1", "voltage-density", 1.0e-09),
    ("onoise_r.xind.r1_thermal", "voltage-density", 1.0e-09),
    ("onoise_r.xind.r2", "voltage-density", 1.0e-09),
    ("onoise_r.xind.r2_thermal", "voltage-density", 1.0e-09),
    ("onoise_rd0", "voltage-density", 0.0),
    ("onoise.m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt", "voltage-density", 0.0),
    ("onoise.m.xdut.xcore.xmc.msky130_fd_pr__pfet_01v8_lvt", "voltage-density", 0.0),
    ("onoise.m.xdut.xcore.xfp.msky130_fd_pr__pfet_01v8", "voltage-density", 0.0),
    ("onoise.m.xdut.xcore.xfn.msky130_fd_pr__pfet_01v8", "voltage-density", 0.0),
    ("onoise_r.xdut.xfilt.xrf.rbody", "voltage-density", 0.0),
    ("onoise.m.xc2.xm1.msky130_fd_pr__nfet_01v8", "voltage-density", 0.0),
    ("onoise.m.xf2.xbn.msky130_fd_pr__nfet_01v8", "voltage-density", 0.0),
]


def write_noise(path, rows=NOISE_OK, plotname=NOISE_PLOT, drop_values=0):
    """The noise case, or a variant of it; drop_values leaves the last
    values out while the header still counts them."""
    values = [v for _, _, v in rows]
    write_raw(path, plotname, [(n, k) for n, k, _ in rows],
              [values[:len(values) - drop_values]])


def noise_case(tmp, **variant):
    path = os.path.join(tmp, "noise.raw")
    write_noise(path, **variant)
    return path


def replaced(index, value):
    rows = list(NOISE_OK)
    name, kind, _ = rows[index]
    rows[index] = (name, kind, value)
    return rows


class Leeson(unittest.TestCase):
    def test_plan_figure(self):
        # F 4, Q 7.5, 0.23 mW, 125 C, 1 MHz from 2.44 GHz:
        # 2 F k T / P = 8 * 1.380649e-23 * 398.15 / 0.23e-3 = 1.9121e-16
        # (f0 / (2 Q df))^2 = (2440 / 15)^2 = 26460.4; +1 -> 26461.4
        # product 5.0598e-12 -> -112.96 dBc/Hz
        self.assertAlmostEqual(pn.leeson_dbc_hz(1e6, F0, 4, T_HOT, 0.23e-3, 7.5),
                               -112.96, delta=0.01)

    def test_factor_two(self):
        ref = pn.leeson_dbc_hz(1e6, F0, 4, T_HOT, 0.23e-3, 7.5)
        self.assertAlmostEqual(pn.leeson_dbc_hz(1e6, F0, 8, T_HOT, 0.23e-3, 7.5) - ref,
                               10 * math.log10(2), delta=1e-9)
        self.assertAlmostEqual(pn.leeson_dbc_hz(1e6, F0, 4, T_HOT, 0.46e-3, 7.5) - ref,
                               -10 * math.log10(2), delta=1e-9)
        # doubling Q takes about 6 dB off where the f0/(2Q df) term rules
        self.assertAlmostEqual(pn.leeson_dbc_hz(1e6, F0, 4, T_HOT, 0.23e-3, 15) - ref,
                               -6.02, delta=0.01)

    def test_corner_of_the_skirt(self):
        # at df = f0 / (2 Q) the skirt equals the floor: 3.01 dB above it;
        # the floor alone is 10 log10(1.9121e-16) = -157.19 dBc/Hz
        q = 7.5
        df = F0 / (2 * q)
        self.assertAlmostEqual(pn.leeson_dbc_hz(df, F0, 4, T_HOT, 0.23e-3, q),
                               -157.185 + 3.010, delta=0.01)
        self.assertAlmostEqual(pn.leeson_dbc_hz(1e12, F0, 4, T_HOT, 0.23e-3, q),
                               -157.185, delta=0.01)

    def test_rejects_garbled_inputs(self):
        for args in ((1e6, F0, 0.5, T_HOT, 1e-4, 8),      # F under 1
                     (1e6, F0, 4, T_HOT, 0.0, 8),          # no power
                     (1e6, F0, 4, T_HOT, 1e-4, float("nan")),
                     (1e6, F0, 4, -1.0, 1e-4, 8)):
            with self.assertRaises(ValueError):
                pn.leeson_dbc_hz(*args)

    def test_signal_power(self):
        # 2 V pp differential: 0.7071 V rms, 0.5 V^2, into 1 mS: 0.5 mW
        self.assertAlmostEqual(pn.p_sig_w(2.0, 1e-3), 0.5e-3, delta=1e-12)


class Derating(unittest.TestCase):
    def test_r_eff(self):
        # 1.75 V pp, 1.1 mA: pi * 0.875 / 2.2e-3 = 1249.5 ohm
        self.assertAlmostEqual(pn.r_eff_large_signal(1.75, 1.1e-3), 1249.50, delta=0.01)

    def test_voltage_limited_derates(self):
        q, factor = pn.derate_q(8.0, 1500.0, 1200.0)
        self.assertAlmostEqual(factor, 0.8, delta=1e-12)
        self.assertAlmostEqual(q, 6.4, delta=1e-12)

    def test_current_limited_keeps_q(self):
        q, factor = pn.derate_q(8.0, 1200.0, 1500.0)
        self.assertEqual(factor, 1.0)
        self.assertEqual(q, 8.0)

    def test_rejects_garbled(self):
        with self.assertRaises(ValueError):
            pn.derate_q(8.0, 0.0, 1200.0)
        with self.assertRaises(ValueError):
            pn.r_eff_large_signal(1.75, float("nan"))


class NoiseFile(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp(prefix="pn_noise_")

    def tearDown(self):
        shutil.rmtree(self.tmp, ignore_errors=True)

    def read(self, **variant):
        return pn.read_ascii_raw(noise_case(self.tmp, **variant), NOISE_PLOT)

    def test_known_shares(self):
        ns = pn.noise_shares(self.read(), F0, CORE)
        # pair 2 x 9e-18, inductor 2 x 1e-18 V^2/Hz: F = 20e-18 / 2e-18 = 10
        self.assertAlmostEqual(ns["F"], 10.0, delta=1e-9)
        self.assertAlmostEqual(ns["shares"]["pair"], 0.9, delta=1e-9)
        self.assertAlmostEqual(ns["shares"]["inductor"], 0.1, delta=1e-9)
        self.assertAlmostEqual(ns["inoise_a_rthz"], math.sqrt(2e-17) / 400, delta=1e-20)

    def test_missing(self):
        with self.assertRaises(pn.SimulationError):
            pn.read_ascii_raw(os.path.join(self.tmp, "absent.raw"), NOISE_PLOT)

    def test_nan(self):
        with self.assertRaises(pn.SimulationError):
            self.read(rows=replaced(3, float("nan")))

    def test_short(self):
        with self.assertRaises(pn.SimulationError):
            self.read(drop_values=4)

    def test_old_plot_left_by_a_failed_run(self):
        # a failed .noise leaves the operating point as the current plot
        path = os.path.join(self.tmp, "noise.raw")
        write_raw(path, "Operating Point", [("v(tp)", "voltage"), ("v(tn)", "voltage")],
                  [[0.7426041493294759, 0.7426041493294759]])
        with self.assertRaises(pn.SimulationError):
            pn.read_ascii_raw(path, NOISE_PLOT)

    def test_non_positive_density(self):
        data = self.read(rows=replaced(2, 0.0))
        with self.assertRaises(pn.SimulationError):
            pn.noise_shares(data, F0, CORE)

    def test_contributions_must_add_up(self):
        # the second pair device left out: the parts sum to 11e-18 of 20e-18
        data = self.read(rows=[r for r in NOISE_OK if not r[0].startswith(PAIR2)])
        with self.assertRaises(pn.SimulationError):
            pn.noise_shares(data, F0, CORE)

    def test_wrong_frequency(self):
        with self.assertRaises(pn.SimulationError):
            pn.noise_shares(self.read(), 2.0e9, CORE)


# ---- a known tank, written as ngspice's three-point .ac would leave it
G_TANK = 0.7e-3          # S, differential
Q_TANK = 8.0
C_TOTAL = Q_TANK * G_TANK / (2 * math.pi * F0)   # resonant at F0 with L below
C_CORE = 0.12e-12
L_TANK = 1 / ((2 * math.pi * F0) ** 2 * C_TOTAL)
# the core's own conductance: the net -2.5 mS makes |Zw| = 400 ohm at F0,
# as the noise case's onoise / inoise
G_CORE = -3.2e-3


def write_ac(path, g_core=G_CORE):
    fs = [F0 * (1 - pn.AC_SPAN), F0, F0 * (1 + pn.AC_SPAN)]
    rows = []
    for f in fs:
        w = 2 * math.pi * f
        yc = complex(g_core, w * C_CORE)
        yr = complex(G_TANK, w * (C_TOTAL - C_CORE) - 1 / (w * L_TANK))
        vw = -1 / (yr + yc)
        vc = -1 / yc
        rows.append([complex(f, 0), vw / 2, -vw / 2, vc / 2, -vc / 2])
    write_raw(path, "AC Analysis", [("frequency", "frequency"), ("v(tp)", "voltage"),
                                    ("v(tn)", "voltage"), ("v(p2)", "voltage"),
                                    ("v(n2)", "voltage")], rows, flags="complex")


# The operating point as the deck leaves it: the whole DCO's tail as the two
# inductor halves' currents out of CT, the core-alone circuit's through VTS.
OP_NAMES = [("v(tp)", "voltage"), ("i(l.xind.l1)", "current"),
            ("i(l.xind.l2)", "current"), ("i(vts)", "current")]
OP_OK = [0.74, 0.555e-3, 0.555e-3, 1.1102e-3]


def write_op(path, values=OP_OK, names=OP_NAMES):
    write_raw(path, "Operating Point", names, [values])

# The tail's noise: a flat 4e-21 A^2/Hz from 10 kHz to 100 MHz (10 a
# decade), as (b)'s sensed tail current through the 1 V/A probe; and a
# sensitivity of 65 MHz/mA. By hand, at 1 MHz: K^2 S_i / (2 df^2) =
# (6.5e10)^2 * 4e-21 / 2e12 = 8.45e-12: -110.73 dBc/Hz.
TAIL_S_I = 4e-21
K_TAIL = 6.5e10
K_REF = 22 * K_TAIL


def write_tail(path, density=TAIL_S_I, plotname=NOISE_PLOT, points=41, gain=22.0):
    """The tail's .noise sweep referred to the reference: inoise is onoise
    over a flat gain of 22 (the reference's DC copy ratio into the tail)."""
    fs = [10 ** (4 + k / 10) for k in range(points)]
    write_raw(path, plotname, [("frequency", "frequency"),
                               ("onoise_spectrum", "voltage-density"),
                               ("inoise_spectrum", "current-density")],
              [[f, math.sqrt(density), math.sqrt(density) / gain] for f in fs])


FAKE_NGSPICE = """#!{python}
import os, shutil, sys
mode = os.environ["PN_FAKE_MODE"]
src = os.environ["PN_FAKE_SRC"]
deck = open(sys.argv[-1]).read()
assert "@F0@" not in deck and "ISEED" in deck
if mode != "nowrite":
    shutil.copy(os.path.join(src, "noise.raw"), "pn_noise.raw")
shutil.copy(os.path.join(src, "op.raw"), "pn_op.raw")
shutil.copy(os.path.join(src, "ac.raw"), "pn_ac.raw")
if mode != "notail":
    shutil.copy(os.path.join(src, "tail.raw"), "pn_tail.raw")
if mode == "error":
    print("Error: no such plot named noise1")
print("pn_noise_done = 1")
sys.exit(int(mode == "exit"))
"""


class Estimate(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp(prefix="pn_test_")
        self.src = os.path.join(self.tmp, "src")
        self.bin = os.path.join(self.tmp, "bin")
        self.work = os.path.join(self.tmp, "work")
        for d in (self.src, self.bin, self.work):
            os.makedirs(d)
        write_noise(os.path.join(self.src, "noise.raw"))
        write_op(os.path.join(self.src, "op.raw"))
        write_ac(os.path.join(self.src, "ac.raw"))
        write_tail(os.path.join(self.src, "tail.raw"))
        fake = os.path.join(self.bin, "ngspice")
        with open(fake, "w") as fh:
            fh.write(FAKE_NGSPICE.format(python=sys.executable))
        os.chmod(fake, os.stat(fake).st_mode | stat.S_IEXEC)
        self.header = os.path.join(self.tmp, "header.spice")
        with open(self.header, "w") as fh:
            fh.write("* hand-written header\n.temp 125\n.param vdd=1.62\n")
        self.netlist = CORE_NETLIST
        self.env = dict(os.environ)
        os.environ["PATH"] = self.bin + os.pathsep + os.environ["PATH"]
        os.environ["PN_FAKE_SRC"] = self.src
        os.environ.pop("SIGNOFF_TEMP", None)

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.env)
        shutil.rmtree(self.tmp)

    def run_estimate(self, mode, i_tail=1.2e-3):
        os.environ["PN_FAKE_MODE"] = mode
        return pn.estimate(self.work, self.header, self.netlist, ROOT, 99, F0, 2.0, i_tail,
                           K_TAIL, K_REF)

    def test_known_answer(self):
        r = self.run_estimate("ok")
        self.assertAlmostEqual(r["g_tank_s"], G_TANK, delta=1e-9)
        self.assertAlmostEqual(r["q_loaded"], Q_TANK, delta=1e-4)
        self.assertAlmostEqual(r["F"], 10.0, delta=1e-9)
        self.assertAlmostEqual(r["p_sig_w"], 0.35e-3, delta=1e-12)
        # F 10, Q 8, 0.35 mW, 125 C: 2 F k T / P = 3.1412e-16,
        # (2440 / 16)^2 + 1 = 23257.25, product 7.3055e-12: -111.36 dBc/Hz
        self.assertAlmostEqual(r["pn_raw_dbc_hz"], -111.36, delta=0.01)
        # R_eff = pi * 1.0 / 2.4e-3 = 1309.0 ohm against R_p 1428.6: Q x 0.9163
        # = 7.330, -110.60 dBc/Hz
        self.assertAlmostEqual(r["q_eff"], 7.330, delta=0.001)
        self.assertAlmostEqual(r["pn_leeson_dbc_hz"], -110.60, delta=0.01)
        # the tail term (see TAIL_S_I): -110.73; the two added as powers:
        # 8.700e-12 + 8.450e-12 = 1.715e-11: -107.66 dBc/Hz
        self.assertAlmostEqual(r["pn_tail_dbc_hz"], -110.73, delta=0.01)
        self.assertAlmostEqual(r["pn_dbc_hz"], -107.66, delta=0.01)
        self.assertAlmostEqual(r["tail_noise_a_rthz"], math.sqrt(TAIL_S_I), delta=1e-15)
        self.assertAlmostEqual(r["ref_gain_1mhz"], 22.0, delta=1e-6)
        # the reference density that alone gives -115 dBc/Hz through 22 x K:
        # sqrt(2e12 * 3.1623e-12) / 1.43e12 = 1.7588e-12 A/sqrt(Hz)
        self.assertAlmostEqual(r["ref_noise_max_a_rthz"] * 1e12, 1.7588, delta=0.0005)
        # the whole DCO's tail at the operating point: the two halves' 0.555 mA
        self.assertAlmostEqual(r["i_tail_op_a"], 1.11e-3, delta=1e-12)
        self.assertAlmostEqual(r["i_tail_alone_op_a"], 1.1102e-3, delta=1e-12)
        self.assertEqual(len(r["offsets_hz"]), len(r["l_dbc_hz"]))
        self.assertIn("estimate", r["label"])
        lines = pn.report_lines(r)
        self.assertIn("pn_dbc_hz = -107.657", lines)
        self.assertIn("pn_leeson_dbc_hz = -110.604", lines)
        self.assertIn("pn_raw_dbc_hz = -111.364", lines)
        self.assertIn("pn_i_tail_op_a = 0.00111", lines)

    def test_current_limited_not_derated(self):
        r = self.run_estimate("ok", i_tail=1.0e-3)   # R_eff 1570.8 > R_p
        self.assertEqual(r["q_eff"], r["q_loaded"])
        self.assertEqual(r["pn_leeson_dbc_hz"], r["pn_raw_dbc_hz"])

    def test_without_the_tail_term(self):
        os.environ["PN_FAKE_MODE"] = "ok"
        r = pn.estimate(self.work, self.header, self.netlist, ROOT, 99, F0, 2.0, 1.2e-3,
                        None, None)
        self.assertIsNone(r["pn_dbc_hz"])
        self.assertAlmostEqual(r["pn_leeson_dbc_hz"], -110.60, delta=0.01)
        lines = pn.report_lines(r)
        self.assertFalse(any(ln.startswith("pn_dbc_hz") for ln in lines))
        self.assertIn("pn_leeson_dbc_hz = -110.604", lines)
        with self.assertRaises(ValueError):
            pn.estimate(self.work, self.header, self.netlist, ROOT, 99, F0, 2.0, 1.2e-3,
                        K_TAIL, None)

    def test_tail_file_not_written(self):
        with self.assertRaises(pn.SimulationError):
            self.run_estimate("notail")

    def test_error_in_log(self):
        with self.assertRaises(pn.SimulationError):
            self.run_estimate("error")

    def test_exit_status(self):
        with self.assertRaises(pn.SimulationError):
            self.run_estimate("exit")

    def test_noise_file_not_written(self):
        with self.assertRaises(pn.SimulationError):
            self.run_estimate("nowrite")

    def test_noise_and_ac_of_different_circuits(self):
        write_ac(os.path.join(self.src, "ac.raw"), g_core=-2.5e-3)  # |Zw| 556 ohm
        with self.assertRaises(pn.SimulationError):
            self.run_estimate("ok")

    def test_temperature_disagrees(self):
        os.environ["SIGNOFF_TEMP"] = "27"
        with self.assertRaises(pn.SimulationError):
            self.run_estimate("ok")


class TailTerm(unittest.TestCase):
    def test_known_answer_and_factor_two(self):
        self.assertAlmostEqual(pn.am_fm_dbc_hz(1e6, K_TAIL, TAIL_S_I), -110.73, delta=0.01)
        # twice the sensitivity is 6 dB more; twice the density 3 dB; twice
        # the offset 6 dB less; the sign of K does not count
        base = pn.am_fm_dbc_hz(1e6, K_TAIL, TAIL_S_I)
        self.assertAlmostEqual(pn.am_fm_dbc_hz(1e6, 2 * K_TAIL, TAIL_S_I) - base, 6.02, delta=0.01)
        self.assertAlmostEqual(pn.am_fm_dbc_hz(1e6, K_TAIL, 2 * TAIL_S_I) - base, 3.01, delta=0.01)
        self.assertAlmostEqual(pn.am_fm_dbc_hz(2e6, K_TAIL, TAIL_S_I) - base, -6.02, delta=0.01)
        self.assertEqual(pn.am_fm_dbc_hz(1e6, -K_TAIL, TAIL_S_I), base)

    def test_inverse(self):
        i_n = pn.current_noise_for_dbc_hz(1e6, K_TAIL, -110.73)
        self.assertAlmostEqual(i_n ** 2 / TAIL_S_I, 1.0, delta=0.003)

    def test_power_sum(self):
        self.assertAlmostEqual(pn.power_sum_dbc(-110.0, -110.0), -106.99, delta=0.01)
        self.assertAlmostEqual(pn.power_sum_dbc(-100.0, -130.0), -99.996, delta=0.001)
        self.assertEqual(pn.power_sum_dbc(-100.0, -130.0), pn.power_sum_dbc(-130.0, -100.0))
        self.assertRaises(ValueError, pn.power_sum_dbc)
        self.assertRaises(ValueError, pn.power_sum_dbc, -100.0, float("nan"))

    def test_sensitivity_sign_and_order(self):
        # 2% more reference: the frequency falls 3.6 MHz over 28 uA of tail
        k = pn.sensitivity(2.4436e9, 2.4400e9, 1.372e-3, 1.400e-3)
        self.assertAlmostEqual(k, -3.6e6 / 28e-6, delta=1e3)
        self.assertEqual(pn.sensitivity(2.4400e9, 2.4436e9, 1.400e-3, 1.372e-3), k)
        self.assertRaises(ValueError, pn.sensitivity, 2.44e9, 2.45e9, 1e-3, 1e-3)
        self.assertRaises(ValueError, pn.sensitivity, float("nan"), 2.45e9, 1e-3, 2e-3)
        self.assertRaises(ValueError, pn.am_fm_dbc_hz, 1e6, 0.0, TAIL_S_I)

    def test_density_interpolates_in_log(self):
        tail = {"frequency": [1e5, 1e7], "onoise_spectrum": [1e-10, 1e-11]}
        # 1/f in power: 1e-20 at 100 kHz, 1e-22 at 10 MHz, 1e-21 at 1 MHz
        self.assertAlmostEqual(pn.tail_density_at(tail, 1e6) / 1e-21, 1.0, delta=1e-9)
        self.assertRaises(pn.SimulationError, pn.tail_density_at, tail, 2e7)
        self.assertRaises(pn.SimulationError, pn.tail_density_at,
                          {"frequency": [1e7, 1e5], "onoise_spectrum": [1e-11, 1e-10]}, 1e6)
        self.assertRaises(pn.SimulationError, pn.tail_density_at,
                          {"frequency": [1e5, 1e7], "onoise_spectrum": [1e-10, 0.0]}, 1e6)
        self.assertRaises(pn.SimulationError, pn.tail_density_at, {"frequency": [1e5]}, 1e6)

    def test_tail_raw_wrong_plot_fails(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "tail.raw")
            write_tail(path, plotname="Integrated Noise")
            with self.assertRaises(pn.SimulationError):
                pn.read_ascii_raw(path, NOISE_PLOT)


class RefGain(unittest.TestCase):
    def test_gain_from_the_two_spectra(self):
        tail = {"frequency": [1e5, 1e7], "onoise_spectrum": [1e-10, 1e-12],
                "inoise_spectrum": [1e-10 / 20, 1e-12 / 0.2]}
        # 20 at 100 kHz, 0.2 at 10 MHz: 2 at 1 MHz in log-log
        self.assertAlmostEqual(pn.ref_gain_at(tail, 1e6), 2.0, delta=1e-9)
        self.assertRaises(pn.SimulationError, pn.ref_gain_at,
                          {"frequency": [1e5, 1e7], "onoise_spectrum": [1e-10, 1e-12]}, 1e6)
        self.assertRaises(pn.SimulationError, pn.ref_gain_at,
                          {"frequency": [1e5, 1e7], "onoise_spectrum": [1e-10, 1e-12],
                           "inoise_spectrum": [0.0, 1e-12]}, 1e6)


class CoreClasses(unittest.TestCase):
    """The core's devices classed by their terminals, on its schematic and
    on a flat extraction alike."""

    def classes(self, name):
        return pn.core_classes(os.path.join(CASES, name))

    @staticmethod
    def by_class(core):
        out = {}
        for inst, cls in core.items():
            out.setdefault(cls, set()).add(inst)
        return out

    def test_schematic_case(self):
        self.assertEqual(self.by_class(CORE), {"pair": {"xm1", "xm2"}, "fill": {"xfp", "xfn"},
                                               "tail": {"xmt", "xmc"}})

    def test_the_core_cell(self):
        # the design's own schematic: the pair, the fill, and the tail with
        # its cascode, switch, EN inverter and CT decoupling
        core = pn.core_classes(os.path.join(ROOT, "cells", "banlo_core.spice"))
        got = self.by_class(core)
        self.assertEqual(got["pair"], {"xm1", "xm2"})
        self.assertEqual(got["fill"], {"xfp", "xfn"})
        self.assertTrue({"xmt", "xmc", "xms", "xdc1"} <= got["tail"])

    def test_flat_extraction_case(self):
        got = self.by_class(self.classes("model_core_extracted.spice"))
        self.assertEqual(got["pair"], {"x0", "x1", "x2", "x3"})
        self.assertEqual(got["fill"], {"x4", "x5"})
        self.assertEqual(got["tail"], {"x%d" % k for k in range(6, 14)}
                         | {"c0", "c1", "c2", "c3"})

    def test_no_core_fails(self):
        with self.assertRaises(pn.SimulationError):
            self.classes("model_core_none.spice")

    def test_too_few_terminals_fails(self):
        with self.assertRaises(pn.SimulationError):
            self.classes("model_core_short.spice")

    def variant(self, drop=(), add=()):
        """The extraction case without the lines that begin with drop, with
        the lines add before its first .ends of banlo_core."""
        with open(os.path.join(CASES, "model_core_extracted.spice")) as fh:
            text = fh.read()
        lines = [ln for ln in text.split("\n") if not ln.startswith(tuple(drop))]
        if add:
            k = lines.index(".subckt banlo_core VDD VSS TP TN CT VBP VBC EN")
            k = lines.index(".ends banlo_core", k)
            lines[k:k] = list(add)
        tmp = tempfile.mkdtemp(prefix="pn_core_")
        self.addCleanup(shutil.rmtree, tmp)
        path = os.path.join(tmp, "cells.spice")
        with open(path, "w") as fh:
            fh.write("\n".join(lines))
        return path

    def test_missing_parts_fail(self):
        for drop in (("X4 ", "X5 ", "+ "),                       # no fill
                     ("X2 ", "X3 "),                             # no pair device on TN
                     tuple("X%d " % k for k in range(6, 14)),    # no tail transistor
                     (".ends banlo_core",)):                     # never closed
            with self.assertRaises(pn.SimulationError, msg=str(drop)):
                pn.core_classes(self.variant(drop=drop))

    def test_hierarchy_and_twice_fail(self):
        for add in (["X20 TP TN VSS pair_unit"],                 # a subcircuit, not a device
                    ["X3 VSS TP TN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15"]):
            with self.assertRaises(pn.SimulationError, msg=str(add)):
                pn.core_classes(self.variant(add=add))

    def test_device_with_too_few_terminals_in_the_extraction_fails(self):
        with self.assertRaises(pn.SimulationError):
            pn.core_classes(self.variant(add=["X20 TP TN sky130_fd_pr__nfet_01v8 w=5 l=0.15"]))


class CoreNoise(unittest.TestCase):
    """The noise shares on a flat extracted core: each finger a device."""
    EXTRACTED = pn.core_classes(os.path.join(CASES, "model_core_extracted.spice"))

    def rows(self, core_values, extra=()):
        """The noise case with the core's devices replaced by one row each
        for the extraction's instances in core_values {instance: density}."""
        rows = [r for r in NOISE_OK if not r[0].startswith("onoise.m.xdut.xcore.")]
        rows += [(f"onoise.m.xdut.xcore.{i}.msky130_fd_pr__nfet_01v8", "voltage-density", v)
                 for i, v in core_values.items()]
        return rows + list(extra)

    def shares(self, rows):
        with tempfile.TemporaryDirectory() as d:
            data = pn.read_ascii_raw(noise_case(d, rows=rows), NOISE_PLOT)
        return pn.noise_shares(data, F0, self.EXTRACTED)

    def fingers(self):
        # the pair's 2 x 9e-18 V^2/Hz over four fingers, 4.5e-18 each; fill
        # and tail silent; the parasitic capacitors make no noise
        v = {i: 0.0 for i in self.EXTRACTED if not i.startswith("c")}
        v.update({i: 3.0e-9 / math.sqrt(2) for i in ("x0", "x1", "x2", "x3")})
        return v

    def test_fingers_add_up_as_the_schematic(self):
        ns = self.shares(self.rows(self.fingers()))
        self.assertAlmostEqual(ns["F"], 10.0, delta=1e-9)
        self.assertAlmostEqual(ns["shares"]["pair"], 0.9, delta=1e-9)

    def test_fill_counts_with_the_tank(self):
        # 4 fill fingers' worth moved from the inductor to X4: F unchanged
        v = self.fingers()
        v["x4"] = 1.0e-9
        rows = [r if r[0] != "onoise_r.xind.r2" else (r[0], r[1], 0.0) for r in self.rows(v)]
        ns = self.shares(rows)
        self.assertAlmostEqual(ns["F"], 10.0, delta=1e-9)
        self.assertAlmostEqual(ns["shares"]["fill"], 0.05, delta=1e-9)

    def test_tail_finger_is_active(self):
        # the inductor's 1e-18 of R2 moved to a tail finger: F doubles
        v = self.fingers()
        v["x7"] = 1.0e-9
        rows = [r if r[0] != "onoise_r.xind.r2" else (r[0], r[1], 0.0) for r in self.rows(v)]
        ns = self.shares(rows)
        self.assertAlmostEqual(ns["F"], 20.0, delta=1e-9)
        self.assertAlmostEqual(ns["shares"]["tail"], 0.05, delta=1e-9)

    def test_device_not_in_the_netlist_fails(self):
        v = self.fingers()
        v["x99"] = 0.0
        with self.assertRaises(pn.SimulationError):
            self.shares(self.rows(v))

    def test_silent_pair_finger_fails(self):
        # X3 absent from the run: the netlist read is not the one that ran
        v = self.fingers()
        del v["x3"]
        v["x2"] = 3.0e-9
        with self.assertRaises(pn.SimulationError):
            self.shares(self.rows(v))

    def test_schematic_names_on_an_extracted_netlist_fail(self):
        with tempfile.TemporaryDirectory() as d:
            data = pn.read_ascii_raw(noise_case(d), NOISE_PLOT)
        with self.assertRaises(pn.SimulationError):
            pn.noise_shares(data, F0, self.EXTRACTED)


class TailAtOperatingPoint(unittest.TestCase):
    def op(self, values=OP_OK, names=OP_NAMES):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "op.raw")
            write_op(path, values, names)
            return pn.read_ascii_raw(path, "Operating Point")

    def test_known_answer(self):
        whole, alone = pn.tail_currents_op(self.op())
        self.assertAlmostEqual(whole, 1.11e-3, delta=1e-12)
        self.assertAlmostEqual(alone, 1.1102e-3, delta=1e-12)

    def test_branch_names_either_way(self):
        names = [("v(tp)", "voltage"), ("l.xind.l1#branch", "current"),
                 ("l.xind.l2#branch", "current"), ("vts#branch", "current")]
        whole, _ = pn.tail_currents_op(self.op(names=names))
        self.assertAlmostEqual(whole, 1.11e-3, delta=1e-12)

    def test_garbled_fails(self):
        for values in ([0.74, 0.555e-3, -0.555e-3, 1.11e-3],     # halves of opposite sign
                       [0.74, 0.555e-3, 0.555e-3, 1.2e-3],       # the two circuits disagree
                       [0.74, 0.0, 0.0, 1.11e-3]):               # no current
            with self.assertRaises(pn.SimulationError, msg=str(values)):
                pn.tail_currents_op(self.op(values))
        with self.assertRaises(pn.SimulationError):
            pn.tail_currents_op(self.op([0.74, 0.555e-3, 0.555e-3], OP_NAMES[:3]))


if __name__ == "__main__":
    unittest.main()
