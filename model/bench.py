"""The command bench `model`: block runs, the model, and the transistors.

signoff runs it once at each corner (python3 -m model.bench) with the
corner's header, the listed cells' netlist (the bank extracted) and a run
folder in SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. In that folder
it runs, in order:
  1. the block runs that give the model its parameters: the extracted bank
     (code 127 and each bit's step, a side), the CML and restorer loads in
     the row's TEST state (TEST low, the mission mode), and the core with a
     known capacitance at the loads of codes 0 and 127;
  2. the model: f(code) for every code;
  3. the whole circuit on transistors at codes 0, 64 and 127 (TEST low);
  4. the phase-noise estimate at the code nearest 2.44 GHz.
It prints the figures as "name = number": freq_err_pct (the worst of the
three codes' |model - transistors| / transistors), pn_dbc_hz (an estimate),
and the terms behind them. It writes curve.txt (f(code) of the model) in
its run folder and shares nothing with another bench. It exits non-zero
when any simulation fails.
"""
import os
import sys

import numpy as np

from . import blocks
from .banlo_model import Model, reversals, step_ratio
from . import phase_noise
from .ngspice import SimulationError

F_PN = 2.44e9
AGREEMENT_CODES = (0, 64, 127)


def pr(name, value, fmt="%.6g"):
    print(("%s = " + fmt) % (name, value), flush=True)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise SimulationError("%s is not set: run through signoff" % name)
    return v


def build(workdir, header, netlist, report=pr, large_signal=True):
    """The block runs and the model at this corner (TEST low)."""
    l_half = blocks.harness_lh()
    wire = blocks.wire_loads(netlist)
    bank_r = blocks.bank(workdir, header, netlist)
    loads_r = blocks.loads(workdir, header, netlist, test=0)
    tp, tn, core_c, runs = blocks.characterise(workdir, header, netlist, l_half, wire,
                                               bank_r, loads_r, test=0,
                                               large_signal=large_signal)
    report("l_half_nh", l_half * 1e9)
    report("c_wire_p_ff", wire[0] * 1e15)
    report("c_wire_n_ff", wire[1] * 1e15)
    report("c_loads_p_ff", tp.loads_c * 1e15)
    report("c_loads_n_ff", tn.loads_c * 1e15)
    report("c_bank127_p_ff", tp.bank_c127 * 1e15)
    report("c_bank127_n_ff", tn.bank_c127 * 1e15)
    report("c_bank0_p_ff", tp.bank(0) * 1e15)
    report("c_bank0_n_ff", tn.bank(0) * 1e15)
    for code, r in sorted(runs.items()):
        report("core_vpp_ac%d_v" % code, r["vpp_ac"])
        report("core_vpp%d_v" % code, r["vpp"])
        report("c_core%d_ff" % code, r["c_core"] * 1e15)
        report("c_bank_swing%d_p_ff" % code, r["swing"]["p"] * 1e15)
        report("c_bank_swing%d_n_ff" % code, r["swing"]["n"] * 1e15)
    return Model(l_half, tp, tn, core_c), bank_r, runs


def main():
    workdir = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    model, bank_r, runs = build(workdir, header, netlist)
    curve = model.curve()
    with open(os.path.join(workdir, "curve.txt"), "w") as f:
        f.write("# f(code) of the Banlo model at corner %s (model/bench.py)\n"
                % os.environ.get("SIGNOFF_CORNER", "?"))
        for c, fc in enumerate(curve):
            f.write("%d %.6f\n" % (c, fc))
    variant = blocks.small_signal_variant(model, runs).curve()
    pr("step_ratio_model", step_ratio(curve))
    pr("step_ratio_model_ac", step_ratio(variant))
    pr("reversals_model", reversals(curve), "%d")

    whole = blocks.whole(workdir, header, netlist, AGREEMENT_CODES)
    worst = 0.0
    for c in AGREEMENT_CODES:
        err = (curve[c] - whole[c]["f"]) / whole[c]["f"] * 100
        pr("f_tr_code%d_ghz" % c, whole[c]["f"] / 1e9)
        pr("f_model_code%d_ghz" % c, curve[c] / 1e9)
        pr("err_code%d_pct" % c, err)
        worst = max(worst, abs(err))
    pr("freq_err_pct", worst)

    code_pn = int(np.argmin(np.abs(curve - F_PN)))
    codes = np.array(AGREEMENT_CODES, dtype=float)
    vpp = float(np.interp(code_pn, codes, [whole[c]["vpp"] for c in AGREEMENT_CODES]))
    itail = float(np.interp(code_pn, codes, [whole[c]["itail"] for c in AGREEMENT_CODES]))
    pr("pn_vpp_v", vpp)
    pr("pn_itail_ma", itail * 1e3)
    pn = phase_noise.estimate(workdir, header, netlist, blocks.ROOT, code_pn,
                              float(curve[code_pn]), vpp, itail)
    for line in phase_noise.report_lines(pn):
        print(line, flush=True)
    with open(os.path.join(workdir, "pn_curve.txt"), "w") as f:
        f.write("# phase-noise estimate (Leeson, model/phase_noise.py) at corner %s, "
                "code %d: offset_hz L_dbc_hz L_underated_dbc_hz\n"
                % (os.environ.get("SIGNOFF_CORNER", "?"), code_pn))
        for df, l, lr in zip(pn["offsets_hz"], pn["l_dbc_hz"], pn["l_raw_dbc_hz"]):
            f.write("%.6g %.4f %.4f\n" % (df, l, lr))

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as e:
        print("model: %s" % e, file=sys.stderr, flush=True)
        sys.exit(1)
