#!/usr/bin/env python3
"""Start-up envelope for the datasheet: the tank swing per period after EN.

Reads the waveform files that a start-up bench (benches/startup.sp, or
benches/startup_long.sp, its run to a settled swing; run by `signoff sim
CONFIG BENCH --corner C --out OUT`) leaves in its run folder
OUT/spec/BENCH/C/: startup_code0_seed.dat and startup_code127_seed.dat
(ngspice wrdata: time, vd = v(TP)-v(TN), clk) and startup.params (t_en,
vdd). For each code it cuts vd into periods between rising zero crossings
after the EN edge and writes, per period, its start from the EN edge (ns)
and its peak-to-peak (V), with the same crossings and swings as
benches/post/banlo_wave.py uses for t90_ns, into a small text file (default
doc/runs/startup/envelope_C.txt) that tools/plots.py draws.

    startup_envelope.py --out OUT --corner ss_hot [--bench startup_long]
                        [--config signoff/banlo.toml] [--dest FILE]
    startup_envelope.py --read FILE [--step 10] [--window FROM TO]

--read prints, from an envelope file alone, for each code: the mean swing
per STEP ns of time after EN, the final swing and t90 (settle_marks), the
first window start from which every later window's mean lies within 1% and
2% of the final swing, and with --window the mean swing of the periods
that start FROM to TO ns after EN (a bench's final-swing window) with t90
read against it, and both against the final figures.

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


def window_means(t_rel, vpp, step):
    """Mean swing per window of time after EN: [(start, mean, periods)] for
    each window [k step, (k + 1) step) that holds a period's start (times in
    the units of t_rel and step)."""
    t_rel = np.asarray(t_rel, dtype=float)
    vpp = np.asarray(vpp, dtype=float)
    if not step > 0:
        raise EnvelopeError("the window step must be positive")
    if len(t_rel) != len(vpp) or len(t_rel) == 0:
        raise EnvelopeError("no periods")
    k = np.floor(t_rel / step).astype(int)
    out = []
    for w in np.unique(k):
        sel = k == w
        out.append((float(w * step), float(np.mean(vpp[sel])), int(np.count_nonzero(sel))))
    return out


def settled_from(means, final, tol):
    """The start of the first window from which every later window's mean
    lies within tol (a fraction) of final; None when the last is out."""
    start = None
    for t0, m, _ in means:
        if abs(m - final) > tol * final:
            start = None
        elif start is None:
            start = t0
    return start


def window_marks(t_rel, vpp, t_from, t_to):
    """A bench's final-swing window on a longer record: the mean swing of the
    periods that start at or after t_from and end by t_to (the bench's run
    end), and t90 against it by banlo_wave's rule on the periods that end by
    t_to. Returns (swing, t90, periods in the window)."""
    t_rel = np.asarray(t_rel, dtype=float)
    vpp = np.asarray(vpp, dtype=float)
    ends = np.append(t_rel[1:], np.inf)  # a period ends where the next starts
    keep = ends <= t_to
    sel = keep & (t_rel >= t_from)
    n = int(np.count_nonzero(sel))
    if n < 8:
        raise EnvelopeError(f"only {n} periods in the window from {t_from:g} to {t_to:g}, 8 needed")
    final = float(np.mean(vpp[sel]))
    tk, vk = t_rel[keep], vpp[keep]
    bad = np.nonzero(vk < 0.9 * final)[0]
    first = 0 if len(bad) == 0 else int(bad[-1]) + 1
    if first >= len(vk) - n // 2:
        raise EnvelopeError("the swing never held 90% of the window's swing")
    return final, float(tk[first]), n


def read_file(path, codes=CODES):
    """An envelope file of this script: {code: (t_ns, vpp_v)}, '#' lines."""
    if not os.path.isfile(path):
        raise EnvelopeError(f"missing envelope file {path}")
    header, rows = [], {}
    with open(path) as fh:
        for n, line in enumerate(fh, start=1):
            if line.startswith("#"):
                header.append(line[1:].strip())
                continue
            parts = line.split()
            if not parts:
                continue
            try:
                code, t_ns, vpp = int(parts[0]), float(parts[1]), float(parts[2])
            except (ValueError, IndexError):
                raise EnvelopeError(f"{path}:{n}: unparsed line") from None
            if len(parts) != 3 or code not in codes or not (np.isfinite(t_ns) and np.isfinite(vpp)):
                raise EnvelopeError(f"{path}:{n}: unparsed line")
            rows.setdefault(code, []).append((t_ns, vpp))
    if not header or not header[0].startswith("GENERATED FILE: written by tools/startup_envelope.py"):
        raise EnvelopeError(f"{path}: not an envelope file of tools/startup_envelope.py")
    out = {}
    for code in codes:
        if code not in rows:
            raise EnvelopeError(f"{path}: no rows for code {code}")
        arr = np.array(rows[code])
        if np.any(np.diff(arr[:, 0]) <= 0):
            raise EnvelopeError(f"{path}: code {code}: times do not rise")
        out[code] = (arr[:, 0], arr[:, 1])
    return out, header


def reading(env, step_ns, window=None):
    """The lines that --read prints for an envelope ({code: (t_ns, vpp)})."""
    lines = []
    for code in sorted(env):
        t_ns, vpp = env[code]
        final, t90 = settle_marks(t_ns, vpp)
        means = window_means(t_ns, vpp, step_ns)
        lines.append(f"code {code}: final swing {final:.4f} V pp (mean of the last "
                     f"{FINAL_PERIODS} periods, to {t_ns[-1]:.1f} ns), t90 {t90:.3f} ns")
        for tol in (0.01, 0.02):
            s = settled_from(means, final, tol)
            where = "never" if s is None else f"from {s:g} ns"
            lines.append(f"code {code}: {step_ns:g} ns means within {tol * 100:g}% of the final swing "
                         f"{where}")
        if window is not None:
            wf, wt90, n = window_marks(t_ns, vpp, window[0], window[1])
            lines.append(f"code {code}: window {window[0]:g} to {window[1]:g} ns: swing {wf:.4f} V pp "
                         f"({n} periods), {100 * (wf / final - 1):+.2f}% against the final; "
                         f"t90 {wt90:.3f} ns, {wt90 - t90:+.3f} ns against the final's")
        lines.append(f"code {code}: mean swing per {step_ns:g} ns (t_ns vpp_v periods):")
        for t0, m, n in means:
            lines.append(f"  {t0:g} {m:.4f} {n}")
    return lines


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
    ap.add_argument("--out", help="the --out folder of the signoff sim run")
    ap.add_argument("--corner")
    ap.add_argument("--bench", default="startup", help="the start-up bench that made the run")
    ap.add_argument("--config", default="signoff/banlo.toml", help="the configuration it ran from")
    ap.add_argument("--dest", help="envelope file (default doc/runs/startup/envelope_CORNER.txt)")
    ap.add_argument("--read", metavar="FILE", help="print the reading of an envelope file")
    ap.add_argument("--step", type=float, default=10.0, help="window of the means in --read, ns")
    ap.add_argument("--window", type=float, nargs=2, metavar=("FROM", "TO"),
                    help="a final-swing window in --read, ns after EN")
    a = ap.parse_args(argv)
    if a.read:
        env, _ = read_file(a.read)
        for line in reading(env, a.step, a.window):
            print(line)
        return
    if not (a.out and a.corner):
        ap.error("--out and --corner are needed (or --read)")
    run_dir = os.path.join(a.out, "spec", a.bench, a.corner)
    dest = a.dest or os.path.join(ROOT, "doc", "runs", "startup", f"envelope_{a.corner}.txt")
    env, t_en, vdd = reduce_run(run_dir)
    stamp = datetime.datetime.fromtimestamp(
        os.path.getmtime(os.path.join(run_dir, "startup_code0_seed.dat"))).strftime("%Y-%m-%d %H:%M")
    header = [
        "GENERATED FILE: written by tools/startup_envelope.py; do not edit.",
        f"Source: the start-up run `signoff sim {a.config} {a.bench} --corner {a.corner} "
        f"--out {a.out}` ({stamp}),",
        "the whole DCO on transistors (the bank extracted, the other blocks schematics), from EN,",
        f"TEST high (benches/{a.bench}.sp);",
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
