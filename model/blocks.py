"""The model's block runs at one corner: the extracted bank, the loads, the
core with a known capacitance, and the whole circuit. Each returns plain
numbers in SI units; each raises SimulationError when its run fails."""
import os
import re

from . import ngspice
import numpy as np

from .banlo_model import Side, CoreCapacitance, Model, core_point, bits_in

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def harness_lh(root=ROOT, text=None):
    """L_half of the bench inductor, from the whole-circuit harness (or
    from its text)."""
    if text is None:
        with open(os.path.join(root, "benches", "lib", "banlo_top.spice")) as f:
            text = f.read()
    m = re.search(r"^\.param\s+lh\s*=\s*([0-9.eE+-]+)n\s*$", text, re.M)
    if not m:
        raise ngspice.SimulationError("no '.param lh=...n' in the harness")
    return float(m.group(1)) * 1e-9


def _fields(header, netlist, **more):
    """A block deck's fields: the corner's header, the cells and the root."""
    f = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
    f.update(more)
    return f


def bank(workdir, header, netlist):
    """C and G of the extracted bank a side: code 127 and each bit's step."""
    need = ["bank_c127_p_ff", "bank_c127_n_ff", "bank_g127_p_us", "bank_g127_n_us"]
    for k in range(7):
        need += ["bank_dc%d_p_ff" % k, "bank_dc%d_n_ff" % k,
                 "bank_dg%d_p_us" % k, "bank_dg%d_n_us" % k]
    r = ngspice.run("bank_ac", "bank_ac.sp", _fields(header, netlist), workdir, need)
    out = {}
    for s in ("p", "n"):
        out[s] = {
            "c127": r["bank_c127_%s_ff" % s] * 1e-15,
            "g127": r["bank_g127_%s_us" % s] * 1e-6,
            "dc": [r["bank_dc%d_%s_ff" % (k, s)] * 1e-15 for k in range(7)],
            "dg": [r["bank_dg%d_%s_us" % (k, s)] * 1e-6 for k in range(7)],
        }
    return out


def loads(workdir, header, netlist, test=0):
    """C and G a side of the CML and the restorers in TEST state `test`."""
    need = ["loads_c_p_ff", "loads_c_n_ff", "loads_g_p_us", "loads_g_n_us"]
    r = ngspice.run("loads_ac_test%d" % test, "loads_ac.sp",
                    _fields(header, netlist, TEST=test), workdir, need)
    return {s: {"c": r["loads_c_%s_ff" % s] * 1e-15, "g": r["loads_g_%s_us" % s] * 1e-6}
            for s in ("p", "n")}


def core(workdir, header, netlist, l_half, known_c, known_g, test, tag):
    """One core run with known C and G a side (dicts p, n): its frequency (Hz)
    and differential swing (V pp)."""
    fields = _fields(header, netlist, LH="%.6gn" % (l_half * 1e9), TEST=int(test),
                     **_window_fields(),
                     CP="%.4f" % (known_c["p"] * 1e15), CN="%.4f" % (known_c["n"] * 1e15),
                     GP="%.5f" % (known_g["p"] * 1e6), GN="%.5f" % (known_g["n"] * 1e6))
    r = ngspice.run("core_tran_" + tag, "core_tran.sp", fields, workdir,
                    ["core_f_ghz", "core_vpp_v"])
    return r["core_f_ghz"] * 1e9, r["core_vpp_v"]


# The whole-circuit and core runs' window: frequency from the differential
# rising zero crossings over NPER periods after TD, swing and tail current
# over TD to TEND, the transient TSTOP long (seconds) at maxstep MAXSTEP.
# The same window as the dco and bracket benches (benches/lib/freq_window.ctl),
# so that both sides of the agreement are read alike. Against longer runs
# (doc/design-notes.md, "Run lengths for two cores"): from 6 ns the swing
# is steady (within 0.3% of a 110 ns run's); 8 periods from 6 ns read 0.1
# MHz lower (code 0) to 0.8 MHz higher (code 127) than 8 periods from 8 ns;
# maxstep 5 ps reads 0.55 MHz (2.06 GHz) to 1.0 MHz (2.61 GHz) below 2 ps,
# the trapezoidal rule's (w h)^2/12, which the core runs carry alike (so the
# core's fitted capacitance takes it up at the fit's codes).
WINDOW = {"TD": 6e-9, "NPER": 8, "TEND": 10e-9, "TSTOP": 11e-9, "MAXSTEP": 5e-12}
IREF_UA = 50.0


def _window_fields():
    """WINDOW as deck fields (ns; MAXSTEP in ps), with NPER1 the closing
    crossing's index."""
    return {"TD": "%gn" % (WINDOW["TD"] * 1e9), "TEND": "%gn" % (WINDOW["TEND"] * 1e9),
            "TSTOP": "%gn" % (WINDOW["TSTOP"] * 1e9), "NPER": WINDOW["NPER"],
            "NPER1": WINDOW["NPER"] + 1, "MAXSTEP": "%gp" % (WINDOW["MAXSTEP"] * 1e12),
            # the steadiness check: the swing over the window's first 1.5 ns
            # and over its last 1 ns and 0.5 ns past it agree within 2%
            "VA1": "%gn" % (WINDOW["TD"] * 1e9), "VA2": "%gn" % (WINDOW["TD"] * 1e9 + 1.5),
            "VB1": "%gn" % (WINDOW["TEND"] * 1e9 - 1), "VB2": "%gn" % (WINDOW["TEND"] * 1e9 + 0.5)}


def run_tag(code, iref_ua):
    """Figure tag of one whole-circuit run, and its key in whole()'s result
    for a reference other than 50 uA: '64' at the 50 uA reference, '64i51'
    at 51 uA."""
    if abs(iref_ua - IREF_UA) < 1e-9:
        return "%d" % code
    return "%di%g" % (code, iref_ua)


def whole(workdir, header, netlist, codes=(0, 64, 127), iref_runs=(), l_half=None):
    """The whole circuit on transistors: frequency (Hz), swing (V pp) and
    the core's tail current (A) at each code with the 50 uA reference, and
    at each (code, iref_ua) of iref_runs. Returns {key: figures}: the int
    code for a 50 uA run, else run_tag(code, iref_ua). With l_half, the
    harness read here must hold the inductor that the model's core runs
    took (the harness is read from the project when each runs)."""
    with open(os.path.join(ROOT, "benches", "lib", "seed_from_noise.ctl")) as f:
        seedctl = f.read()
    with open(os.path.join(ROOT, "benches", "lib", "banlo_top.spice")) as f:
        harness = f.read()
    if l_half is not None:
        lh_now = harness_lh(text=harness)
        if abs(lh_now / l_half - 1) > 1e-9:
            raise ngspice.SimulationError(
                "the harness's inductor is %.4g nH, the core runs took %.4g nH: the harness "
                "changed during the run" % (lh_now * 1e9, l_half * 1e9))
    with open(os.path.join(ngspice.DECKS, "whole_run.inc")) as f:
        one_run = f.read()
    harness = harness.replace("$ROOT", ROOT)
    runs = [(int(c), IREF_UA) for c in codes] + [(int(c), float(i)) for c, i in iref_runs]
    blocks_text = []
    need = []
    keys = {}
    for code, iref in runs:
        if not 0 <= code <= 127 or not iref > 0:
            raise ValueError("whole-circuit run out of range: code %r, IBIAS %r uA" % (code, iref))
        tag = run_tag(code, iref)
        keys[tag] = code if tag == "%d" % code else tag
        blocks_text.append(ngspice.fill(one_run, {
            "CODE": code, "IREF": "%g" % iref, "TAG": tag, **_window_fields()}))
        need += ["whole_f%s_ghz" % tag, "whole_vpp%s_v" % tag, "whole_itail%s_ma" % tag]
    if len(set(need)) != len(need):
        raise ValueError("a whole-circuit run is listed twice")
    fields = _fields(header, netlist, SEEDCTL=seedctl, HARNESS=harness,
                     RUNS="\n".join(blocks_text))
    r = ngspice.run("whole_tran", "whole_tran.sp", fields, workdir, need)
    out = {}
    for code, iref in runs:
        tag = run_tag(code, iref)
        out[keys[tag]] = {"f": r["whole_f%s_ghz" % tag] * 1e9, "vpp": r["whole_vpp%s_v" % tag],
                    "itail": r["whole_itail%s_ma" % tag] * 1e-3, "iref": iref * 1e-6}
    return out


def bank_at(bank_r, side, code):
    """C and G of the bank a side at a code, from its .ac."""
    b = bank_r[side]
    on = bits_in(code)
    return (b["c127"] + float(np.dot(on, b["dc"])), b["g127"] + float(np.dot(on, b["dg"])))


def bank_large_signal(workdir, header, netlist, code, f, amp):
    """Fundamental C and G a side of the extracted bank at `code`, driven by
    antiphase sines of single-ended amplitude `amp` (V) at `f` (Hz)."""
    fields = _fields(header, netlist, CODE=int(code), F="%.6f" % (f / 1e9), AMP="%.5f" % amp)
    need = ["bank_%s_%s_%s" % (q, s, u) for q, u in (("c", "ff"), ("g", "us")) for s in ("p", "n")]
    r = ngspice.run("bank_tran_code%d" % code, "bank_tran.sp", fields, workdir, need)
    return ({s: r["bank_c_%s_ff" % s] * 1e-15 for s in ("p", "n")},
            {s: r["bank_g_%s_us" % s] * 1e-6 for s in ("p", "n")})


def characterise(workdir, header, netlist, l_half, bank_r, loads_r, test=0,
                 codes=(0, 127), large_signal=True):
    """At each code: a core run on the bank's .ac values with the loads in
    place, the bank driven at that run's swing, and a second core run on
    the bank's large-signal values, which gives the core's capacitance
    there. With large_signal False, the first core run alone gives it and
    the bank's swing term is left out. Returns the model's two sides, its
    C_core line and each code's figures."""
    cc = CoreCapacitance()
    runs = {}
    for code in codes:
        c_ss, g_ss = {}, {}
        for s in ("p", "n"):
            c_ss[s], g_ss[s] = bank_at(bank_r, s, code)
        f1, vpp1 = core(workdir, header, netlist, l_half, c_ss, g_ss, test, "code%d_ac" % code)
        if large_signal:
            # a differential peak-to-peak swing is four single-ended amplitudes
            c_ls, g_ls = bank_large_signal(workdir, header, netlist, code, f1, vpp1 / 4.0)
            f, vpp = core(workdir, header, netlist, l_half, c_ls, g_ls, test, "code%d" % code)
        else:
            c_ls, g_ls, f, vpp = c_ss, g_ss, f1, vpp1
        # the loads' .ac capacitance is counted apart from the core
        counted = 0.5 * (c_ls["p"] + c_ls["n"] + loads_r["p"]["c"] + loads_r["n"]["c"])
        load, c_core = core_point(l_half, f, counted)
        cc.points.append((load, c_core))
        runs[code] = {"f_ac": f1, "vpp_ac": vpp1, "c_ac": c_ss, "vpp": vpp, "c_core": c_core,
                      "swing": {s: c_ls[s] - c_ss[s] for s in ("p", "n")}}
    if tuple(codes) != (0, 127):
        raise ValueError("the model's straight lines run from code 0 to 127")
    tp, tn = [Side(bank_r[s]["c127"], bank_r[s]["dc"], loads_r[s]["c"],
                   (runs[0]["swing"][s], runs[127]["swing"][s]))
              for s in ("p", "n")]
    return tp, tn, cc, runs


def small_signal_variant(model, runs):
    """The same model without the bank's swing term, its core line taken
    from the first core run of each code (as the monotonic bench takes it)."""
    cc = CoreCapacitance()
    for code, r in runs.items():
        counted = 0.5 * (r["c_ac"]["p"] + r["c_ac"]["n"] + model.tp.loads_c + model.tn.loads_c)
        cc.points.append(core_point(model.l_half, r["f_ac"], counted))
    sides = [Side(s.bank_c127, s.bank_dc, s.loads_c) for s in (model.tp, model.tn)]
    return Model(model.l_half, sides[0], sides[1], cc)
