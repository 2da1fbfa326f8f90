#!/usr/bin/env python3
"""Generator of the datasheet's plots (doc/img/dsh_*.png); `make plots` runs it.

It draws only recorded runs, and fails (exit status 1, no plot written) on a
missing file, a line that does not parse, a missing figure or a curve of the
wrong length. Limits come from the locked rows in signoff/banlo.limits.toml.

Files read, and each plot's source (its caption):
- doc/runs/model/model_C.txt, curve_C.txt and pn_curve_C.txt for C in tt,
  ss_hot, ss_cold, ff_cold: the model bench at each corner as `make model`
  records it (`signoff sim signoff/banlo.toml model --corner C`).
  dsh_freq_code.png: f(code) at each corner, model (lines, curve_C.txt) and
    the whole circuit on transistors with the extracted bank (points at codes
    0, 64, 127: f_tr_code*_ghz in model_C.txt); the 2.36 to 2.52 GHz band of
    the code0_below and code127_above rows shaded. Source: make model.
  dsh_step_code.png: the model's step f(c+1) - f(c) against c at each corner
    (curve_C.txt, no mismatch), with the largest step over 2.5 (the
    step_ratio row, which is judged over 40 mismatch seeds by the monotonic
    bench) dotted. Source: make model.
  dsh_phase_noise.png: the phase-noise estimate against offset (Leeson from
    .noise at the operating point with the tail current's noise turned into
    frequency noise, pn_curve_C.txt; dashed, Leeson alone with the linear
    tank's Q where it differs) at each corner, ss_hot
    bold, with the phase_noise row (-105 dBc/Hz) and its stretch (-112) at
    1 MHz. Source: make model; an estimate, and labelled so.
- doc/runs/startup/envelope_ss_hot.txt, written by tools/startup_envelope.py
  from one start-up run at ss_hot (the whole circuit on transistors with the
  extracted bank): the startup bench's or its run to a settled swing,
  benches/startup_long.sp (`signoff sim signoff/banlo.toml startup_long
  --corner ss_hot`); its 'Source:' line names the run.
  dsh_startup.png: the differential tank swing per period against time from
    the EN edge (linear, to the record's end) at codes 0 and 127, each code's
    90% level of its final swing and t90, the 0.8 V pp final-swing row and
    the 150 ns startup_time row; the title names the run (command and
    output folder).

    plots.py [--model DIR] [--startup FILE] [--img DIR]

The readers import no matplotlib (tests/test_plots.py uses them);
matplotlib is imported only to draw.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import startup_envelope as se  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
AGREEMENT_CODES = (0, 64, 127)
N_CODES = 128
LIMITS_FILE = os.path.join(ROOT, "signoff", "banlo.limits.toml")
STARTUP_CODES = (0, 127)
T90_FRACTION = 0.9  # the specification: 90% of the final differential amplitude
COLORS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}
UNDERATED_SHOWN_DB = 0.3  # the underated curve is drawn where it differs visibly
_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


class PlotDataError(Exception):
    """A recorded run that is missing or cannot be read."""


def _lines(path):
    if not os.path.isfile(path):
        raise PlotDataError(f"missing file {path}")
    with open(path) as fh:
        return fh.read().splitlines()


def _number(text, where):
    try:
        x = float(text)
    except ValueError:
        raise PlotDataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(x):
        raise PlotDataError(f"{where}: non-finite value {text}")
    return x


def read_figures(path, needed=()):
    """The model bench's printed figures: every non-blank line 'name = number'.

    A name printed twice must carry the same value both times."""
    figs = {}
    for n, line in enumerate(_lines(path), start=1):
        if not line.strip():
            continue
        m = _FIGURE.match(line.strip())
        if not m:
            raise PlotDataError(f"{path}:{n}: not a 'name = number' line: {line.strip()[:60]}")
        name, value = m.group(1), _number(m.group(2), f"{path}:{n}")
        if name in figs and figs[name] != value:
            raise PlotDataError(f"{path}:{n}: {name} printed twice with different values")
        figs[name] = value
    if not figs:
        raise PlotDataError(f"{path}: no figures")
    for name in needed:
        if name not in figs:
            raise PlotDataError(f"{path}: no figure {name}")
    return figs


def _table(path, ncols):
    """A '#' comment line, then rows of ncols numbers; returns (comment, rows)."""
    lines = _lines(path)
    if not lines or not lines[0].startswith("#"):
        raise PlotDataError(f"{path}: first line is not a '#' comment")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != ncols:
            raise PlotDataError(f"{path}:{n}: {len(parts)} fields, expected {ncols}")
        rows.append([_number(p, f"{path}:{n}") for p in parts])
    if not rows:
        raise PlotDataError(f"{path}: no data")
    return lines[0], np.array(rows)


def read_curve(path):
    """The model's f(code): codes 0..127 in order; returns f in Hz."""
    _, rows = _table(path, 2)
    if len(rows) != N_CODES or not np.array_equal(rows[:, 0], np.arange(N_CODES)):
        raise PlotDataError(f"{path}: codes are not 0 to {N_CODES - 1} in order ({len(rows)} rows)")
    f = rows[:, 1]
    if np.any(f <= 0):
        raise PlotDataError(f"{path}: a frequency is not positive")
    return f


def read_pn_curve(path, must_cover=1e6):
    """The phase-noise estimate: offsets (Hz, rising, covering must_cover),
    L (dBc/Hz) and the underated L."""
    comment, rows = _table(path, 3)
    off = rows[:, 0]
    if len(off) < 2 or np.any(off <= 0) or np.any(np.diff(off) <= 0):
        raise PlotDataError(f"{path}: offsets are not positive and rising")
    if not off[0] <= must_cover <= off[-1]:
        raise PlotDataError(f"{path}: offsets {off[0]:g} to {off[-1]:g} Hz miss {must_cover:g} Hz")
    m = re.search(r"code (\d+)", comment)
    code = int(m.group(1)) if m else None
    return {"offset_hz": off, "l_dbc_hz": rows[:, 1], "l_underated_dbc_hz": rows[:, 2], "code": code}


def read_envelope(path, codes=STARTUP_CODES):
    """The start-up envelope file of tools/startup_envelope.py.

    Returns ({code: (t_ns, vpp_v)}, header lines). Each code must be there
    with rising times and enough periods to give its final swing and t90."""
    lines = _lines(path)
    header = [ln[1:].strip() for ln in lines if ln.startswith("#")]
    if not header or not header[0].startswith("GENERATED FILE: written by tools/startup_envelope.py"):
        raise PlotDataError(f"{path}: not an envelope file of tools/startup_envelope.py")
    if not any(h.startswith("Source:") for h in header):
        raise PlotDataError(f"{path}: no 'Source:' line naming the run")
    data = {}
    for n, line in enumerate(lines, start=1):
        if line.startswith("#") or not line.strip():
            continue
        parts = line.split()
        if len(parts) != 3:
            raise PlotDataError(f"{path}:{n}: {len(parts)} fields, expected 3 (code t_ns vpp_v)")
        code = _number(parts[0], f"{path}:{n}")
        if code != int(code) or int(code) not in codes:
            raise PlotDataError(f"{path}:{n}: unexpected code {parts[0]}")
        t_ns, vpp = _number(parts[1], f"{path}:{n}"), _number(parts[2], f"{path}:{n}")
        if vpp < 0:
            raise PlotDataError(f"{path}:{n}: negative swing")
        data.setdefault(int(code), []).append((t_ns, vpp))
    out = {}
    for code in codes:
        if code not in data:
            raise PlotDataError(f"{path}: no rows for code {code}")
        arr = np.array(data[code])
        if np.any(arr[:, 0] < 0) or np.any(np.diff(arr[:, 0]) <= 0):
            raise PlotDataError(f"{path}: code {code}: times are not rising from the EN edge")
        try:
            se.settle_marks(arr[:, 0], arr[:, 1])
        except se.EnvelopeError as e:
            raise PlotDataError(f"{path}: code {code}: {e}") from None
        out[code] = (arr[:, 0], arr[:, 1])
    return out, header


def _load_toml(path):
    import tomllib
    if not os.path.isfile(path):
        raise PlotDataError(f"missing limits file {path}")
    with open(path, "rb") as fh:
        try:
            return tomllib.load(fh)
        except tomllib.TOMLDecodeError as e:
            raise PlotDataError(f"{path}: {e}") from None


def envelope_corner(header):
    """The corner of the run that an envelope file's 'Source:' line names."""
    for h in header:
        m = re.match(r"Source:.*--corner (\w+)", h)
        if m:
            return m.group(1)
    raise PlotDataError("the envelope file's 'Source:' line names no --corner")


def envelope_run(header):
    """The command and output folder of the run that an envelope file's
    'Source:' line names: ('signoff sim CONFIG BENCH --corner C', OUT)."""
    for h in header:
        m = re.match(r"Source:.*`(signoff sim \S+ \w+ --corner \w+) --out (\S+)`", h)
        if m:
            return m.group(1), m.group(2)
    raise PlotDataError("the envelope file's 'Source:' line names no signoff sim run")


def read_limits(path=LIMITS_FILE):
    """The locked rows by name: {name: row}."""
    return {row["name"]: row for row in _load_toml(path).get("spec", []) if "name" in row}


def read_corners(path=LIMITS_FILE, names=CORNERS):
    """Each locked corner's label, e.g. 'ss_hot (ss, 1.62 V, 125 C)'."""
    found = {c.get("name"): c for c in _load_toml(path).get("corner", [])}
    out = {}
    for name in names:
        c = found.get(name)
        try:
            out[name] = f"{name} ({c['process']}, {float(c['vdd']):g} V, {float(c['temp']):g} C)"
        except (TypeError, KeyError, ValueError):
            raise PlotDataError(f"{path}: no corner {name} with process, vdd and temp") from None
    return out


def limit(rows, name, key):
    try:
        return float(rows[name][key])
    except (KeyError, TypeError, ValueError):
        raise PlotDataError(f"limits: no {key} in row {name}") from None


def read_model_runs(model_dir, corners=CORNERS):
    """Every corner's figures, curve and phase-noise curve, checked to be of
    one run: the curve's codes 0, 64, 127 are the printed model figures."""
    runs = {}
    needed = [f"f_tr_code{c}_ghz" for c in AGREEMENT_CODES] + \
             [f"f_model_code{c}_ghz" for c in AGREEMENT_CODES] + ["pn_dbc_hz"]
    for corner in corners:
        figs = read_figures(os.path.join(model_dir, f"model_{corner}.txt"), needed)
        curve = read_curve(os.path.join(model_dir, f"curve_{corner}.txt"))
        pn = read_pn_curve(os.path.join(model_dir, f"pn_curve_{corner}.txt"))
        for c in AGREEMENT_CODES:
            printed = figs[f"f_model_code{c}_ghz"]
            if abs(curve[c] / 1e9 - printed) > 1e-5 * printed:
                raise PlotDataError(f"{model_dir}: {corner}: curve_{corner}.txt at code {c} "
                                    f"({curve[c] / 1e9:.6f} GHz) is not the printed "
                                    f"f_model_code{c}_ghz ({printed:g}): files of different runs")
        runs[corner] = {"figs": figs, "curve": curve, "pn": pn}
    return runs


def step_mhz(curve):
    """f(c+1) - f(c) in MHz, for c = 0..126."""
    return np.diff(np.asarray(curve, dtype=float)) / 1e6


# ---------------------------------------------------------------- drawing

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8.5, "legend.fontsize": 7})
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    return plt, fig, ax


def _save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": None})  # no version stamp: same data, same file
    plt.close(fig)
    print(f"plots: wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


def plot_freq_code(runs, rows, labels, path):
    plt, fig, ax = _figure()
    lo, hi = limit(rows, "code0_below", "max"), limit(rows, "code127_above", "min")
    ax.axhspan(lo, hi, color="0.88", zorder=0,
               label=f"{lo:g} to {hi:g} GHz, bracketed by codes 0 and 127")
    codes = np.arange(N_CODES)
    for corner, r in runs.items():
        col = COLORS[corner]
        ax.plot(codes, r["curve"] / 1e9, color=col, lw=1.2, label=f"{labels[corner]} model")
        ax.plot(AGREEMENT_CODES, [r["figs"][f"f_tr_code{c}_ghz"] for c in AGREEMENT_CODES],
                "o", color=col, mfc="none", ms=6, mew=1.2)
    ax.plot([], [], "o", color="0.3", mfc="none", label="transistors, extracted bank")
    ax.set_xlim(0, N_CODES - 1)
    ax.set_xlabel("code D6..D0")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Frequency against code at each corner: model (lines) and transistors\n"
                 "with the extracted bank (points), make model")
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left")
    _save(plt, fig, path)


def plot_step_code(runs, rows, labels, path):
    plt, fig, ax = _figure()
    ratio = limit(rows, "step_ratio", "max")
    c = np.arange(N_CODES - 1)
    for corner, r in runs.items():
        s = step_mhz(r["curve"])
        col = COLORS[corner]
        ax.plot(c, s, color=col, lw=1.2, label=f"{labels[corner]}: {s.min():.2f} to {s.max():.2f} MHz")
        ax.axhline(s.max() / ratio, color=col, lw=0.8, ls=":")
    ax.plot([], [], ":", color="0.3", label=f"largest step / {ratio:g}: smallest the step_ratio row allows")
    ax.set_xlim(0, N_CODES - 2)
    ax.set_ylim(bottom=0)
    ax.set_xlabel("code c")
    ax.set_ylabel("step f(c+1) - f(c) (MHz)")
    ax.set_title("Frequency step against code: model, no mismatch (make model); the step_ratio\n"
                 "row itself is judged on the model over 40 mismatch seeds (monotonic bench)")
    ax.grid(True, lw=0.3)
    ax.legend(loc="lower right")
    _save(plt, fig, path)


def plot_phase_noise(runs, rows, labels, path):
    plt, fig, ax = _figure()
    lim, stretch = limit(rows, "phase_noise", "max"), limit(rows, "phase_noise_stretch", "max")
    row_corners = rows["phase_noise"].get("corners") or list(runs)  # the row's corners are drawn bold
    for corner, r in runs.items():
        pn = r["pn"]
        bold = corner in row_corners
        at1m = float(np.interp(6.0, np.log10(pn["offset_hz"]), pn["l_dbc_hz"]))
        code = "" if pn["code"] is None else f", code {pn['code']}"
        ax.semilogx(pn["offset_hz"], pn["l_dbc_hz"], color=COLORS[corner], lw=2.4 if bold else 1.0,
                    zorder=3 if bold else 2, label=f"{labels[corner]}{code}: {at1m:.1f} dBc/Hz at 1 MHz")
        if np.max(np.abs(pn["l_underated_dbc_hz"] - pn["l_dbc_hz"])) > UNDERATED_SHOWN_DB:
            ax.semilogx(pn["offset_hz"], pn["l_underated_dbc_hz"], color=COLORS[corner], lw=0.8,
                        ls="--", label=f"{corner}: Leeson alone, the linear tank's Q")
    ax.plot([1e6], [lim], "v", color="k", ms=8, zorder=4,
            label=f"row phase_noise: {lim:g} dBc/Hz at 1 MHz, {'/'.join(row_corners)}")
    ax.plot([1e6], [stretch], "v", color="k", mfc="none", ms=8, zorder=4,
            label=f"stretch: {stretch:g} dBc/Hz")
    ax.axvline(1e6, color="0.6", lw=0.6, ls=":")
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_title("Phase noise, estimate (Leeson and the tail's noise, from .noise at the\n"
                 "operating point), model, make model; near 2.44 GHz at each corner")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="upper right")
    _save(plt, fig, path)


def plot_startup(env, header, rows, labels, path):
    plt, fig, ax = _figure()
    t_lim = limit(rows, "startup_time", "max")
    v_min = limit(rows, "startup_swing", "min")
    cols = {0: "tab:blue", 127: "tab:red"}
    for code, (t_ns, vpp) in env.items():
        final, t90 = se.settle_marks(t_ns, vpp)
        ax.plot(t_ns, vpp, color=cols[code], lw=1.2,
                label=f"code {code}: final {final:.2f} V pp, t90 {t90:.2f} ns")
        ax.axhline(T90_FRACTION * final, color=cols[code], lw=0.7, ls="--")
        ax.plot([t90], [T90_FRACTION * final], "o", color=cols[code], ms=4)
    ax.plot([], [], "--", color="0.3",
            label=f"90% of each code's final swing (mean of its last {se.FINAL_PERIODS} periods)")
    ax.axhline(v_min, color="k", lw=0.7, ls=":", label=f"{v_min:g} V pp final-swing row")
    ax.axvline(t_lim, color="k", lw=1.0, label=f"{t_lim:g} ns startup_time row")
    # linear time: the tank starts tens of ns after EN and the record runs
    # on until the swing has settled, past the startup_time limit
    t_end = max(float(t[-1]) for t, _ in env.values())
    ax.set_xlim(0, max(1.05 * t_lim, t_end))
    ax.set_ylim(bottom=0)
    ax.set_xlabel("time from the EN edge (ns)")
    ax.set_ylabel("tank swing per period, v(TP)-v(TN) (V pp)")
    corner = envelope_corner(header)
    if corner not in labels:
        raise PlotDataError(f"the envelope's corner {corner} is not a locked corner")
    command, out = envelope_run(header)
    ax.set_title(f"Start-up from EN at {labels[corner]}: transistors with the extracted bank,\n"
                 f"{command}\n--out {out} (its record in doc/runs/startup/)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower right")
    _save(plt, fig, path)


def main(argv=None):
    ap = argparse.ArgumentParser(description="the datasheet's plots")
    ap.add_argument("--model", default=os.path.join(ROOT, "doc", "runs", "model"))
    ap.add_argument("--startup", default=os.path.join(ROOT, "doc", "runs", "startup", "envelope_ss_hot.txt"))
    ap.add_argument("--img", default=os.path.join(ROOT, "doc", "img"))
    a = ap.parse_args(argv)
    rows = read_limits()
    labels = read_corners()
    runs = read_model_runs(a.model)
    env, header = read_envelope(a.startup)
    envelope_run(header)  # a record that names no run is not drawn
    os.makedirs(a.img, exist_ok=True)
    plot_freq_code(runs, rows, labels, os.path.join(a.img, "dsh_freq_code.png"))
    plot_step_code(runs, rows, labels, os.path.join(a.img, "dsh_step_code.png"))
    plot_phase_noise(runs, rows, labels, os.path.join(a.img, "dsh_phase_noise.png"))
    plot_startup(env, header, rows, labels, os.path.join(a.img, "dsh_startup.png"))


if __name__ == "__main__":
    try:
        main()
    except PlotDataError as e:
        print(f"plots: error: {e}", file=sys.stderr)
        sys.exit(1)
