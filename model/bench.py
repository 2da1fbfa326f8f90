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
  3. the whole circuit on transistors (TEST low) at the agreement codes:
     0, 64 and 127, which the row names, and 32, 63 and 96, which no fit
     uses (the core's capacitance is fitted from core runs at the bank's
     values of codes 0 and 127, so at those two codes the model returns
     nearly its own fit; 1 and 126 differ from them by one unit, 0.1% in
     frequency, and would test little more); and at code 64 with the IBIAS
     reference 2% low and 2% high, for the tail's sensitivity;
  4. the phase-noise estimate at the code nearest 2.44 GHz: Leeson and the
     tail current's noise turned into frequency noise (model/phase_noise.py).
It prints the figures as "name = number": freq_err_pct (the worst of the
agreement codes' |model - transistors| / transistors), freq_err_unfit_pct
(the worst of the codes no fit uses), freq_err_variant_pct (the same for
the variant without the bank's swing term that the monotonic bench runs),
pn_dbc_hz (an estimate: the two terms added; printed only where step 4
runs, with pn_estimate_run = 1, else pn_estimate_run = 0), and the terms
behind them. It writes curve.txt (f(code) of the model) in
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
ROW_CODES = (0, 64, 127)            # the codes model_agreement names
FIT_CODES = (0, 127)                # the core runs' codes
AGREEMENT_CODES = (0, 32, 63, 64, 96, 127)
TAIL_CODE = 64
IREF_STEP = 0.02                    # the reference +-2% for df/dI_tail
# The two extra whole-circuit runs of the tail's sensitivity feed only the
# estimate, which the phase_noise row judges at ss_hot: in CI they and the
# estimate run there alone; make model runs them at every corner for the
# datasheet (BANLO_MODEL_PN_ALL=1).


def estimate_here(environ=None):
    """Whether the phase-noise estimate (and the tail's +-2% runs) runs at
    this corner: at the phase_noise row's conditions (process ss, 100 C or
    more, 1.70 V or less), or everywhere with BANLO_MODEL_PN_ALL=1. The
    corner's process, temperature and supply come from signoff's
    SIGNOFF_PROCESS, SIGNOFF_TEMP and SIGNOFF_VDD; a missing or garbled one
    raises SimulationError."""
    e = os.environ if environ is None else environ
    flag = e.get("BANLO_MODEL_PN_ALL", "")
    if flag not in ("", "0", "1"):
        raise SimulationError("BANLO_MODEL_PN_ALL is %r, not 0 or 1" % flag)
    if flag == "1":
        return True
    try:
        process = e["SIGNOFF_PROCESS"].strip()
        temp = float(e["SIGNOFF_TEMP"])
        vdd = float(e["SIGNOFF_VDD"])
    except KeyError as k:
        raise SimulationError("%s is not set: run through signoff" % k.args[0])
    except ValueError:
        raise SimulationError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SimulationError("SIGNOFF_PROCESS is %r, not a process corner" % process)
    return process == "ss" and temp >= 100 and vdd <= 1.70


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
    bank_r = blocks.bank(workdir, header, netlist)
    loads_r = blocks.loads(workdir, header, netlist, test=0)
    tp, tn, core_c, runs = blocks.characterise(workdir, header, netlist, l_half,
                                               bank_r, loads_r, test=0,
                                               large_signal=large_signal)
    report("l_half_nh", l_half * 1e9)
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
    with_pn = estimate_here()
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

    corner = os.environ.get("SIGNOFF_CORNER", "")
    iref_lo = blocks.IREF_UA * (1 - IREF_STEP)
    iref_hi = blocks.IREF_UA * (1 + IREF_STEP)
    iref_runs = ((TAIL_CODE, iref_lo), (TAIL_CODE, iref_hi)) if with_pn else ()
    whole = blocks.whole(workdir, header, netlist, AGREEMENT_CODES, iref_runs=iref_runs,
                         l_half=model.l_half)
    worst = worst_row = worst_unfit = worst_variant = 0.0
    for c in AGREEMENT_CODES:
        err = (curve[c] - whole[c]["f"]) / whole[c]["f"] * 100
        err_v = (variant[c] - whole[c]["f"]) / whole[c]["f"] * 100
        pr("f_tr_code%d_ghz" % c, whole[c]["f"] / 1e9)
        pr("f_model_code%d_ghz" % c, curve[c] / 1e9)
        pr("err_code%d_pct" % c, err)
        pr("err_variant_code%d_pct" % c, err_v)
        worst = max(worst, abs(err))
        worst_variant = max(worst_variant, abs(err_v))
        if c in ROW_CODES:
            worst_row = max(worst_row, abs(err))
        if c not in FIT_CODES:
            worst_unfit = max(worst_unfit, abs(err))
    pr("freq_err_row_codes_pct", worst_row)
    pr("freq_err_unfit_pct", worst_unfit)
    pr("freq_err_variant_pct", worst_variant)
    pr("freq_err_pct", worst)

    pr("itail_code64_ma", whole[TAIL_CODE]["itail"] * 1e3)
    pr("pn_estimate_run", int(with_pn), "%d")
    if not with_pn:
        return
    # the tail's and the reference's sensitivity, code 64, reference +-2%
    lo = whole[blocks.run_tag(TAIL_CODE, iref_lo)]
    hi = whole[blocks.run_tag(TAIL_CODE, iref_hi)]
    k_tail = phase_noise.sensitivity(lo["f"], hi["f"], lo["itail"], hi["itail"])
    k_ref = phase_noise.sensitivity(lo["f"], hi["f"], lo["iref"], hi["iref"])
    pr("df_dibias_mhz_per_ua", k_ref / 1e6 * 1e-6)
    pr("df_ditail_mhz_per_ma", k_tail / 1e6 * 1e-3)

    code_pn = int(np.argmin(np.abs(curve - F_PN)))
    codes = np.array(AGREEMENT_CODES, dtype=float)
    vpp = float(np.interp(code_pn, codes, [whole[c]["vpp"] for c in AGREEMENT_CODES]))
    itail = float(np.interp(code_pn, codes, [whole[c]["itail"] for c in AGREEMENT_CODES]))
    pr("pn_vpp_v", vpp)
    pr("pn_itail_ma", itail * 1e3)
    pn = phase_noise.estimate(workdir, header, netlist, blocks.ROOT, code_pn,
                              float(curve[code_pn]), vpp, itail, k_tail, k_ref)
    for line in phase_noise.report_lines(pn):
        print(line, flush=True)
    with open(os.path.join(workdir, "pn_curve.txt"), "w") as f:
        f.write("# phase-noise estimate (model/phase_noise.py) at corner %s, "
                "code %d: offset_hz L_dbc_hz (Leeson, derated Q, with the tail's "
                "AM-FM term) L_underated_dbc_hz (Leeson alone, the linear tank's Q)\n"
                % (corner or "?", code_pn))
        for df, l, lr in zip(pn["offsets_hz"], pn["l_dbc_hz"], pn["l_raw_dbc_hz"]):
            f.write("%.6g %.4f %.4f\n" % (df, l, lr))

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as e:
        print("model: %s" % e, file=sys.stderr, flush=True)
        sys.exit(1)
