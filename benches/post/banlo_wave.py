#!/usr/bin/env python3
"""Waveform measurements for the Banlo benches.

Each bench deck writes its waveforms with ngspice's `wrdata` (with
wr_singlescale and wr_vecnames set: one time column, then one column a
vector, with a header line of names) into its run folder ($SIGNOFF_DIR).
This script reads that file and prints figures as `name = number`, which
signoff judges. Any missing file, missing column, unparsed line, too short a
record or an undefined figure is an error (exit status 1): a figure is never
printed from a measurement that could not be made.

    banlo_wave.py startup [seed [LEVEL]]  t_clk_ns (the worst of the codes the
                                  deck ran and wrote as codes = ...); in the
                                  long run (long = 1, codes 0 and 127) also
                                  t90_ns and vpp_final; with a second seed
                                  level, the shift of t90
    banlo_wave.py prescale        count_err (the worst of codes 0 and 127) over
                                  the periods the run holds, at least the
                                  deck's periods (prescale.params)
    banlo_wave.py codestep STEP.. settle_ns, the longest of the steps named

Definitions (the figures of the specification's rows):
- Tank frequency and swing come from the differential tank voltage vd =
  v(TP) - v(TN): rising zero crossings by linear interpolation, and the
  peak-to-peak of vd within each period between two rising crossings.
- vpp_final: the final swing, the mean swing of the periods that start at
  or after t_final (the deck's swing window, written into startup.params as
  swing_from; it ends with the run), 8 periods or more.
- t90_ns: from the enable edge to the first rising crossing from which
  every later period's swing is at least 90% of the final swing.
- t_clk_ns: from the enable edge to the start of the first period (of the
  restored clock, between its rising mid-rail crossings) from which every
  later period swings below 10% and above 90% of the supply, at the tank's
  frequency (no skipped period) from that start to the run's end.
- count_err: for each prescaler period (between rising mid-rail crossings
  of DIV16), the number of rising tank zero crossings inside it less 16; the
  figure is the largest magnitude. Windows are placed half a tank period
  from the tank edges (see count_error).
- settle_ns: after a code step at t_step, the instantaneous frequency
  (averaged over 8 periods) must stay within one LSB of the final frequency
  (the mean of the last 32 periods); the figure is the time from t_step to
  the start of the first window after which it always does.
"""
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement that could not be made."""


def read_wrdata(path, needed):
    """Read an ngspice wrdata file (single scale, with vector names).

    Returns a dict of numpy arrays keyed by the lower-case vector names,
    including 'time'. Fails on a missing file, a missing column, a line that
    does not parse, non-finite values, or a time axis that does not rise.
    A last point at the time of the one before it is dropped: ngspice can
    close a run by writing its stop time twice (seen at maxstep 8 ps, the
    two rows alike to 1e-9 V); a repeated time anywhere else fails.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform file {path}")
    with open(path) as fh:
        header = fh.readline().split()
        if not header or header[0].lower() != "time":
            raise MeasureError(f"{path}: first line is not a header starting with 'time'")
        names = [h.lower() for h in header]
        rows = []
        for n, line in enumerate(fh, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(names):
                raise MeasureError(f"{path}:{n}: {len(parts)} fields, expected {len(names)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise MeasureError(f"{path}:{n}: unparsed line") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few points ({len(rows)})")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if data[-1, 0] == data[-2, 0]:
        data = data[:-1]
    out = {name: data[:, i] for i, name in enumerate(names)}
    if np.any(np.diff(out["time"]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    for name in needed:
        if name.lower() not in out:
            raise MeasureError(f"{path}: no column {name}")
    return out


def rising_crossings(t, v, level=0.0):
    """Times at which v rises through level, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    frac = -v[idx] / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def period_swings(t, v, tc):
    """Peak-to-peak of v within each period between consecutive times tc."""
    swings = np.empty(len(tc) - 1)
    for k in range(len(tc) - 1):
        sel = (t >= tc[k]) & (t <= tc[k + 1])
        if not np.any(sel):
            raise MeasureError("a period holds no sample")
        seg = v[sel]
        swings[k] = seg.max() - seg.min()
    return swings


def frequency(t, v, t_from, periods=32):
    """Mean frequency over `periods` periods from the first rising zero
    crossing after t_from."""
    tc = rising_crossings(t, v)
    tc = tc[tc >= t_from]
    if len(tc) < periods + 1:
        raise MeasureError(f"only {max(len(tc) - 1, 0)} periods after {t_from:g} s, {periods} needed")
    return periods / (tc[periods] - tc[0])


def final_swing(t, vd, tc, sw, t_final, min_periods=8):
    """Mean swing of the periods (between crossings tc, swings sw) that
    start at or after t_final; at least min_periods of them."""
    sel = tc[:-1] >= t_final
    n = int(np.count_nonzero(sel))
    if n < min_periods:
        raise MeasureError(f"only {n} periods in the final-swing window from {t_final:g} s, "
                           f"{min_periods} needed")
    return float(np.mean(sw[sel])), n


def restored_clock(t, vd, clk, vdd, t_en, min_periods=16):
    """Time (s) from t_en to the start of the first restored-clock period
    from which every later period swings below 10% and above 90% of vdd,
    with the clock at the tank's frequency over that span."""
    if vdd is None or vdd <= 0:
        raise MeasureError("t_clk needs the supply voltage")
    cc = rising_crossings(t, clk, vdd / 2)
    cc = cc[cc > t_en]
    if len(cc) < min_periods + 2:
        raise MeasureError("the restored clock did not toggle after enable")
    good = np.empty(len(cc) - 1, dtype=bool)
    for k in range(len(cc) - 1):
        sel = (t >= cc[k]) & (t <= cc[k + 1])
        seg = clk[sel]
        good[k] = seg.min() <= 0.1 * vdd and seg.max() >= 0.9 * vdd
    badc = np.nonzero(~good)[0]
    firstc = 0 if len(badc) == 0 else badc[-1] + 1
    if firstc >= len(good) - min_periods // 2:
        raise MeasureError("the restored clock never held full swing")
    # A full-swing clock must also be as fast as the tank: no skipped period.
    tail_t = cc[firstc:]
    tc = rising_crossings(t, vd)
    tc = tc[(tc >= tail_t[0]) & (tc <= tail_t[-1])]
    if len(tc) < 2:
        raise MeasureError("the tank did not oscillate under the restored clock")
    f_clk = (len(tail_t) - 1) / (tail_t[-1] - tail_t[0])
    f_tank = (len(tc) - 1) / (tc[-1] - tc[0])
    ratio = f_clk / f_tank
    if abs(ratio - 1) > 0.01:
        raise MeasureError(f"restored clock runs at {ratio:.3f} of the tank frequency")
    return cc[firstc] - t_en


def startup(t, vd, t_en, clk=None, vdd=None, t_final=None, final_periods=16):
    """t90 (s), final swing (V pp) and, given the restored clock, t_clk (s).

    The final swing is the mean over the periods from t_final on (8 or
    more), or, with no t_final, over the last final_periods periods."""
    tc = rising_crossings(t, vd)
    tc = tc[tc > t_en]
    if len(tc) < final_periods + 2:
        raise MeasureError("the tank did not oscillate after enable")
    sw = period_swings(t, vd, tc)
    if t_final is None:
        final = float(np.mean(sw[-final_periods:]))
        n_final = final_periods
    else:
        final, n_final = final_swing(t, vd, tc, sw, t_final)
    ok = sw >= 0.9 * final
    bad = np.nonzero(~ok)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if first >= len(sw) - n_final // 2:
        raise MeasureError("the swing never held 90% of its final value")
    t90 = tc[first] - t_en
    res = {"t90": t90, "vpp_final": final}
    if clk is not None:
        res["t_clk"] = restored_clock(t, vd, clk, vdd, t_en, final_periods)
    return res


def count_error(t, vd, div, vdd, t_from, ratio=16, min_periods=16):
    """Largest deviation from `ratio` tank periods per prescaler period,
    the tank edges counted and the prescaler periods counted (at least
    min_periods).

    The prescaler's edges lag the tank by a nearly fixed delay, which may
    fall close to a tank edge. Each counting window therefore starts half a
    tank period away from the tank edge that the prescaler edge follows
    (at the median lag), so a few ps of jitter cannot move an edge from one
    window to the next.
    """
    if vdd is None or vdd <= 0:
        raise MeasureError("count_error needs the supply voltage")
    dc = rising_crossings(t, div, vdd / 2)
    dc = dc[dc >= t_from]
    if len(dc) < min_periods + 1:
        raise MeasureError(f"only {max(len(dc) - 1, 0)} prescaler periods, {min_periods} needed")
    tc = rising_crossings(t, vd)
    if len(tc) < 2 * ratio:
        raise MeasureError("the tank did not oscillate")
    period = float(np.median(np.diff(tc)))
    dc = dc[dc > tc[0]]
    last = np.searchsorted(tc, dc, side="right") - 1
    lag = float(np.median(dc - tc[last]))
    bounds = dc - lag + 0.5 * period
    bounds = bounds[(bounds > tc[0]) & (bounds < tc[-1])]
    if len(bounds) < min_periods + 1:
        raise MeasureError(f"only {max(len(bounds) - 1, 0)} prescaler periods inside the tank record")
    counts = np.array([np.count_nonzero((tc >= a) & (tc < b)) for a, b in zip(bounds[:-1], bounds[1:])])
    return int(np.max(np.abs(counts - ratio))), int(np.sum(counts)), len(counts)


def settle_time(t, vd, t_step, lsb, window=8, final_periods=32):
    """Time from t_step until the windowed frequency stays within lsb of final."""
    if not lsb > 0:
        raise MeasureError("settle_time needs a positive LSB")
    tc = rising_crossings(t, vd)
    tc = tc[tc >= t_step]
    if len(tc) < final_periods + window + 2:
        raise MeasureError("too few periods after the step")
    starts = tc[:-window]
    f_win = window / (tc[window:] - tc[:-window])
    final = final_periods / (tc[-1] - tc[-1 - final_periods])
    bad = np.nonzero(np.abs(f_win - final) > lsb)[0]
    if len(bad) == 0:
        return 0.0, final
    if bad[-1] >= len(f_win) - final_periods // 2:
        raise MeasureError("the frequency had not settled by the end of the run")
    return starts[bad[-1] + 1] - t_step, final


def _need_env(name):
    val = os.environ.get(name)
    if val is None:
        raise MeasureError(f"environment variable {name} is not set")
    return val


def _param_fields(path, name):
    """The fields after `name =` on the first line of params file `path`
    that starts with `name`."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing parameter file {path}")
    with open(path) as fh:
        for line in fh:
            parts = line.replace("=", " ").split()
            if parts and parts[0] == name:
                return parts[1:]
    raise MeasureError(f"{path}: no value for {name}")


def _param(path, name):
    """A number the deck wrote as `name = value` into params file `path`."""
    fields = _param_fields(path, name)
    if len(fields) != 1:
        raise MeasureError(f"{path}: {name} is not one number")
    try:
        return float(fields[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number") from None


def _codes(path):
    """The codes a start-up deck ran, written as `codes = C [C ...]` into
    params file `path`: distinct whole numbers from 0 to 127, in order."""
    fields = _param_fields(path, "codes")
    try:
        codes = [int(p) for p in fields]
    except ValueError:
        raise MeasureError(f"{path}: codes are not whole numbers") from None
    if not codes or len(set(codes)) != len(codes) or any(not 0 <= c <= 127 for c in codes):
        raise MeasureError(f"{path}: codes {fields} are not distinct codes 0-127")
    return tuple(f"code{c}" for c in codes)


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: banlo_wave.py startup|prescale|codestep [FILE ...]")
    mode = argv[1]
    run_dir = _need_env("SIGNOFF_DIR")
    if mode == "startup":
        params = os.path.join(run_dir, "startup.params")
        t_en = _param(params, "t_en")
        vdd = _param(params, "vdd")
        long_run = _param(params, "long")
        if long_run not in (0, 1):
            raise MeasureError(f"{params}: long is {long_run:g}, not 0 or 1")
        seeds = argv[2:] or ["seed"]
        if seeds[0] != "seed" or len(seeds) > 2:
            raise MeasureError("startup takes 'seed' and optionally one more seed level")
        if len(seeds) == 2 and not long_run:
            raise MeasureError("the shift of t90 needs the long run (long = 1)")
        t_final = _param(params, "swing_from") if long_run else None
        codes = _codes(params)
        if long_run and codes != ("code0", "code127"):
            raise MeasureError("the long run's t90 and final swing are the worst of codes 0 and 127")
        res = {}
        for code in codes:
            for seed in seeds:
                f = os.path.join(run_dir, f"startup_{code}_{seed}.dat")
                w = read_wrdata(f, ["time", "vd", "clk"])
                if long_run:
                    r = startup(w["time"], w["vd"], t_en, w["clk"], vdd, t_final=t_final)
                    print(f"t90_{code}_{seed}_ns = {r['t90'] * 1e9:.3f}")
                else:
                    r = {"t_clk": restored_clock(w["time"], w["vd"], w["clk"], vdd, t_en)}
                res[code, seed] = r
                print(f"t_clk_{code}_{seed}_ns = {r['t_clk'] * 1e9:.3f}")
                if long_run:
                    print(f"vpp_final_{code}_{seed} = {r['vpp_final']:.4f}")
        if long_run:
            print(f"t90_ns = {max(res[c, 'seed']['t90'] for c in codes) * 1e9:.3f}")
            print(f"vpp_final = {min(res[c, 'seed']['vpp_final'] for c in codes):.4f}")
        print(f"t_clk_ns = {max(res[c, 'seed']['t_clk'] for c in codes) * 1e9:.3f}")
        if len(seeds) == 2:
            other = seeds[1]
            shift = max(abs(res[c, 'seed']['t90'] - res[c, other]['t90']) for c in codes)
            print(f"t90_shift_{other}_ns = {shift * 1e9:.3f}")
    elif mode == "prescale":
        params = os.path.join(run_dir, "prescale.params")
        periods = _param(params, "periods")
        if periods != int(periods) or periods < 1:
            raise MeasureError(f"{params}: periods is {periods:g}, not a whole number of 1 or more")
        periods = int(periods)
        worst = None
        for tag in ("code0", "code127"):
            f = os.path.join(run_dir, f"prescale_{tag}.dat")
            w = read_wrdata(f, ["time", "vd", "div16"])
            err, n, nper = count_error(w["time"], w["vd"], w["div16"], _param(params, "vdd"),
                                 _param(params, "t_from"), min_periods=periods)
            print(f"count_err_{tag} = {err}")
            print(f"edges_{tag} = {n}")
            print(f"periods_{tag} = {nper}")
            worst = err if worst is None else max(worst, err)
        print(f"count_err = {worst}")
    elif mode == "codestep":
        params = os.path.join(run_dir, "codestep.params")
        lsb = _param(params, "lsb_hz")
        tags = argv[2:]
        if not tags:
            raise MeasureError("codestep needs the names of its steps")
        worst = None
        for tag in tags:
            f = os.path.join(run_dir, f"codestep_{tag}.dat")
            w = read_wrdata(f, ["time", "vd"])
            s, fin = settle_time(w["time"], w["vd"], _param(params, "t_step"), lsb)
            print(f"settle_{tag}_ns = {s * 1e9:.2f}")
            print(f"f_final_{tag}_ghz = {fin / 1e9:.5f}")
            worst = s if worst is None else max(worst, s)
        print(f"settle_ns = {worst * 1e9:.2f}")
    else:
        raise MeasureError(f"unknown mode {mode}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as e:
        print(f"banlo_wave: error: {e}", file=sys.stderr)
        sys.exit(1)
