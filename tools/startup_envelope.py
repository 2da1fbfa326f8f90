#!/usr/bin/env python3
"""Start-up envelope for the datasheet: the tank swing per period after EN.

Reads the waveform files that the start-up bench (benches/startup.sp, run
by `signoff sim signoff/banlo.toml startup --corner C --out OUT`) leaves in
its run folder OUT/spec/startup/C/: startup_code0_seed.dat and
startup_code127_seed.dat (ngspice wrdata: time, vd = v(TP)-v(TN), clk) and
startup.params (t_en, vdd). For each code it cuts vd into periods between
rising zero crossings after the EN edge and writes, per period, its start
from the EN edge (ns) and its peak-to-peak (V), with the same crossings and
swings as benches/post/banlo_wave.py uses for t90_ns, into a small text file
(default doc/runs/startup/envelope_C.txt) that tools/plots.py draws.

    startup_envelope.py --out build/plots/startup --corner ss_hot [--dest FILE]

Any missing or garbled input, or a tank that does not oscillate, is an
error (exit status 1) and no file is written.
"""
import argparse
import datetime
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import banlo_wave as bw  # noqa: E402  (the bench's own crossings and swings)

CODES = (0, 127)
FINAL_PERIODS = 16  # the final swing is the mean of the last 16 periods (banlo_wave)


class EnvelopeError(Exception):
    """An envelope that could not be made or read."""


def envelope(t, vd, t_en, min_periods=FINAL_PERIODS + 2):
    """Per period of vd after t_en: (start from t_en in s, peak-to-peak in V).

    Periods run between consecutive rising zero crossings of vd later than
    t_en, as in banlo_wave.startup; the last crossing closes the last period.
    """
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    if t.shape != vd.shape or t.ndim != 1:
        raise EnvelopeError("time and vd differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vd))):
        raise EnvelopeError("non-finite samples")
    tc = bw.rising_crossings(t, vd)
    tc = tc[tc > t_en]
    if len(tc) < min_periods + 1:
        raise EnvelopeError(f"only {max(len(tc) - 1, 0)} periods after EN, "
                            f"{min_periods} needed: the tank did not oscillate")
    try:
        vpp = bw.period_swings(t, vd, tc)
    except bw.MeasureError as e:
        raise EnvelopeError(str(e)) from None
    return tc[:-1] - t_en, vpp


def settle_marks(t_rel, vpp, final_periods=FINAL_PERIODS):
    """Final swing (mean of the last periods) and t90 (banlo_wave's rule:
    the start of the first period from which every later period holds at
    least 90% of the final swing)."""
    vpp = np.asarray(vpp, dtype=float)
    t_rel = np.asarray(t_rel, dtype=float)
    if len(vpp) != len(t_rel) or len(vpp) < final_periods + 2:
        raise EnvelopeError("too few periods for the final swing")
    final = float(np.mean(vpp[-final_periods:]))
    if not final > 0:
        raise EnvelopeError("no final swing")
    bad = np.nonzero(vpp < 0.9 * final)[0]
    first = 0 if len(bad) == 0 else int(bad[-1]) + 1
    if first >= len(vpp) - final_periods // 2:
        raise EnvelopeError("the swing never held 90% of its final value")
    return final, float(t_rel[first])


def reduce_run(run_dir):
    """Read one start-up run folder: {code: (t_rel_s, vpp)}, t_en, vdd."""
    if not os.path.isdir(run_dir):
        raise EnvelopeError(f"missing run folder {run_dir}")
    params = os.path.join(run_dir, "startup.params")
    try:
        t_en = bw._param(params, "t_en")
        vdd = bw._param(params, "vdd")
    except bw.MeasureError as e:
        raise EnvelopeError(str(e)) from None
    out = {}
    for code in CODES:
        path = os.path.join(run_dir, f"startup_code{code}_seed.dat")
        try:
            w = bw.read_wrdata(path, ["time", "vd"])
        except bw.MeasureError as e:
            raise EnvelopeError(str(e)) from None
        out[code] = envelope(w["time"], w["vd"], t_en)
        settle_marks(*out[code])  # a run that never settled is not drawn
    return out, t_en, vdd


def write_envelope(dest, env, header_lines):
    """Write the envelope file: '#' header lines, then 'code t_ns vpp_v' rows."""
    os.makedirs(os.path.dirname(os.path.abspath(dest)), exist_ok=True)
    tmp = dest + ".tmp"
    with open(tmp, "w") as fh:
        for line in header_lines:
            fh.write(f"# {line}\n")
        fh.write("# code t_ns vpp_v\n")
        for code in sorted(env):
            t_rel, vpp = env[code]
            for a, b in zip(t_rel, vpp):
                fh.write(f"{code} {a * 1e9:.4f} {b:.5g}\n")
    os.replace(tmp, dest)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, help="the --out folder of the signoff sim run")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--dest", help="envelope file (default doc/runs/startup/envelope_CORNER.txt)")
    a = ap.parse_args(argv)
    run_dir = os.path.join(a.out, "spec", "startup", a.corner)
    dest = a.dest or os.path.join(ROOT, "doc", "runs", "startup", f"envelope_{a.corner}.txt")
    env, t_en, vdd = reduce_run(run_dir)
    stamp = datetime.datetime.fromtimestamp(
        os.path.getmtime(os.path.join(run_dir, "startup_code0_seed.dat"))).strftime("%Y-%m-%d %H:%M")
    header = [
        "GENERATED FILE: written by tools/startup_envelope.py; do not edit.",
        f"Source: the start-up run `signoff sim signoff/banlo.toml startup --corner {a.corner} "
        f"--out {a.out}` ({stamp}),",
        "the whole DCO on transistors (the bank extracted, the other blocks schematics), from EN,",
        "TEST high (benches/startup.sp);",
        f"files startup_code0_seed.dat, startup_code127_seed.dat; EN edge at {t_en * 1e9:g} ns, "
        f"vdd {vdd:.4g} V.",
        "Per period of vd = v(TP)-v(TN) between rising zero crossings after EN:",
        "t_ns is the period's start from the EN edge, vpp_v its peak-to-peak.",
    ]
    for code in CODES:
        final, t90 = settle_marks(*env[code])
        header.append(f"code {code}: {len(env[code][1])} periods, final swing {final:.4f} V pp "
                      f"(last {FINAL_PERIODS}), t90 {t90 * 1e9:.3f} ns")
    write_envelope(dest, env, header)
    print(f"startup_envelope: wrote {os.path.relpath(dest)}")


if __name__ == "__main__":
    try:
        main()
    except EnvelopeError as e:
        print(f"startup_envelope: error: {e}", file=sys.stderr)
        sys.exit(1)
