"""The command bench `monotonic`: one mismatch seed of the bank on the model.

signoff runs it once for each fixed-seed mismatch sample (the rows
monotonic and step_ratio have samples = 40), with that sample's seed in
the header. Each run is one drawn bank: the block runs of the model
(model/bench.py) at this seed, so the extracted bank's 127 units, their
switches and keepers each carry their own mismatch draw, then the model's
f(code) from them. The model here is the variant without the bank's
large-signal term (dC_swing, a straight line in the code) that takes the
core's capacitance from one core run a code on the bank's .ac values: half
the block runs a sample. The model bench holds this variant to the
transistors at every agreement code (its row model_variant_agreement, the
same 1% as model_agreement) and prints its step ratio beside the full
model's at each corner (step_ratio_model_ac and step_ratio_model). The
rows run at tt and at ss_cold, where the nominal step ratio is highest. It
prints:
  reversals    codes at which f(code) fails to rise over f(code - 1)
  step_ratio   the largest step f(c+1) - f(c) over the smallest
and the smallest and largest steps with their codes. It exits non-zero
when a simulation fails.
"""
import os
import sys

import numpy as np

from .banlo_model import reversals, step_ratio, steps
from .bench import build, env, pr
from .ngspice import SimulationError


def main():
    workdir = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    model, _, _ = build(workdir, header, netlist, report=lambda *a, **k: None,
                        large_signal=False)
    curve = model.curve()
    s = steps(curve)
    pr("seed", int(os.environ.get("SIGNOFF_SEED") or 0), "%d")
    pr("f_code0_ghz", curve[0] / 1e9)
    pr("f_code127_ghz", curve[127] / 1e9)
    pr("step_min_mhz", s.min() / 1e6)
    pr("step_min_code", int(np.argmin(s)) + 1, "%d")
    pr("step_max_mhz", s.max() / 1e6)
    pr("step_max_code", int(np.argmax(s)) + 1, "%d")
    pr("reversals", reversals(curve), "%d")
    pr("step_ratio", step_ratio(curve))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as e:
        print("monotonic: %s" % e, file=sys.stderr, flush=True)
        sys.exit(1)
