"""Phase-noise estimate of the Banlo DCO (a model estimate, not a simulation).

ngspice has no periodic noise analysis and its devices are silent in
transient, so the phase noise is estimated from small-signal runs of the whole
circuit with Leeson's formula:

    L(df) = 10 log10[ (2 F k T / P_sig) (1 + (f0 / (2 Q df))^2) ]

Its inputs, at one corner and the code nearest 2.44 GHz:

- F, the noise factor: .noise of the whole DCO (benches/lib/banlo_top.spice)
  at its balanced operating point with EN high, output v(TP,TN), input the
  seed source ISEED (ac 1 A across TP-TN). ngspice gives each device's
  contribution at f0; F is the total over the part from the tank's loss
  alone (inductor series resistances, bank and its drivers, the fill, the
  loads: CML buffer, restorers, prescaler, dummy, the divider's latch pair).
  Everything else (the pair, the tail, the bias and the tail gates' filter,
  the bench's control resistors and any device not named here) counts as
  active, which can only raise F. The core's devices are classed by their
  terminals in the core's own netlist (core_classes), which reads its
  schematic and its flat extraction alike. The input-referred density
  inoise is the noise current across the tank.
- G_tank and the loaded Q: .ac of the same circuit gives the differential
  admittance Yw of everything on the tank; a second circuit in the same deck,
  the core alone on its own bias with bench bias tees (as benches/corecap.sp),
  gives the core's own Yc. The rest, Yr = Yw - Yc, is the tank with the
  core's conductance left out: G_tank = Re(Yr) at f0 and R_p = 1/G_tank
  (differential). The resonator's capacitance is half the slope of Im(Yw)
  (for a parallel LC, dB/dw = 2C at resonance), taken over f0 +- 0.1%, so
  Q_loaded = w0 C / G_tank = (w0 / 2) (dIm(Yw)/dw) / G_tank. The fill's
  own loss (in banlo_core, so in Yc) is left out of G_tank while its noise
  counts with the tank's (about 2% of the total).
- P_sig, the power in the tank's loss: V_diff,rms^2 G_tank, with
  V_diff,rms = vpp_diff / (2 sqrt 2) from the whole circuit's transient.
- T, the corner's temperature (the header's .temp, SIGNOFF_TEMP).

The voltage limit (design review D5). The pair's on-device is in deep triode
for part of every cycle, and the tail current above the voltage limit buys no
swing: the triode device loads the tank, which .noise at the operating point
cannot see. It is counted as a large-signal effective parallel resistance.
If the tail current I were switched fully from one side to the other each
half cycle, the differential tank would carry a square wave of +-I/2, whose
fundamental is 2 I / pi, and a tank of resistance R would swing
V_amp = (2 I / pi) R. The swing that is actually reached therefore
corresponds to

    R_eff = pi V_amp / (2 I),  V_amp = vpp_diff / 2.

Where R_eff < R_p, the current-limited swing of the linear tank is not
reached: the tank is loaded down to R_eff by the triode device. The energy
stored at that swing is the linear tank's, the loss is larger by R_p/R_eff,
so the effective Q is q_eff = Q_loaded R_eff / R_p, and Leeson is taken with
q_eff. Where R_eff >= R_p the tank is current-limited and Q is not derated.
F and P_sig stay the linear tank's: the estimate prints both the underated
(pn_raw_dbc_hz) and the derated (pn_dbc_hz) figure.

The tail current's noise (design review D11). The tail's noise is common
mode at the operating point, so .noise of v(TP,TN) cannot see it; but the
voltage-limited tank's swing, and with it the capacitance of the fill, the
pair and the bank's off units, follows the tail current, so its noise
modulates the frequency (AM to FM). The term is taken directly:

    S_i(df)   the tail current's noise density (A^2/Hz, one-sided), from
              .noise of the core-alone circuit's sensed tail current at
              the offset (pn_noise.sp, circuit (b), on its own banlo_bias)
    K_tail    df/dI_tail (Hz/A), from two whole-circuit transients at code
              64 with the IBIAS reference 2% low and 2% high, the
              frequency's change over the mean tail current's change
    L_tail(df) = 10 log10[ K_tail^2 S_i(df) / (2 df^2) ]

(narrow-band FM: a frequency noise S_f = K^2 S_i gives S_phi = S_f / df^2
and L = S_phi / 2). The row's figure is the sum of the two terms' powers,
L = 10 log10(10^(L_Leeson/10) + 10^(L_tail/10)); each term is printed.
The IBIAS reference's own noise adds the same way: at DC through K_ref =
df/dIBIAS (the same runs), at an offset through K_tail times the gain from
a reference current to the tail current there (the same .noise sweep,
referred to the reference source; the tail gate's filter takes it far under
its DC value of about 22 at 1 MHz). The bench's reference is noiseless, so
the estimate carries none of it; the datasheet gives K_ref and the
reference noise density at 1 MHz that alone would reach REF_TERM_DBC_HZ.

What .noise at the balanced point cannot see, either way: the pair's noise
is taken at its start-up gm (a loop gain of about 3), larger than its
cycle-averaged share under full swing, and the tail's noise, common mode at
the operating point, reaches the tank by upconversion under switching as
well as by the AM-to-FM path above; only the latter is counted.
Every figure here is an estimate and is labelled so.

The tail current i_tail_a is the one the caller reads from the transient
(its mean under oscillation); the balanced operating point's tail current is
measured here as well, where it leaves CT (tail_currents_op), and returned
(i_tail_op_a) for comparison.

Any failed, missing or garbled simulation output raises SimulationError.
"""
import math
import os
import re
import shutil
import subprocess

from .ngspice import SimulationError, fill

K_BOLTZMANN = 1.380649e-23
ZERO_C_IN_K = 273.15

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "decks", "pn_noise.sp")

# offsets for the plot of L against offset: 10 kHz to 100 MHz, 10 a decade
PLOT_OFFSETS_HZ = [10 ** (4 + i / 10) for i in range(41)]
OFFSET_HZ = 1e6
# half-width of the three-point .ac about f0, relative
AC_SPAN = 1e-3
# the device contributions must add up to ngspice's total within this
SUM_TOLERANCE = 0.01
# the whole DCO's and the core-alone circuit's tail currents at the
# operating point (the same bias, filter and core) agree within this
TAIL_OP_TOLERANCE = 0.02
# the level of a reference-noise term that the datasheet sizes IBIAS's
# noise density for: 10 dB under the phase-noise row's -105 dBc/Hz
REF_TERM_DBC_HZ = -115.0

# Tank loss: instance-path prefixes (lower case, as ngspice names them).
TANK_CLASSES = (
    ("inductor", ("xind.",)),
    ("bank", ("xdut.xbank.", "xdut.xdrv.", "rd0", "rd1", "rd2", "rd3", "rd4",
              "rd5", "rd6")),
    ("loads", ("xdut.xcml.", "xdut.xrsp.", "xdut.xrsn.", "xdut.xdiv.",
               "xdut.xdum.", "xload.")),
)
# Active: named for the report; anything unnamed is active too. The tail
# gates' filter (banlo_tailfilter, xdut.xfilt) counts with the bias: it
# carries the bias block's VBP and VBC to the tail, and its noise reaches
# the tank the way theirs does, through the tail's gates.
ACTIVE_CLASSES = (
    ("bias", ("xdut.xbias.", "xdut.xfilt.", "rref", "ren", "rtest")),
)
# The core's devices (instance path CORE_PATH) are classed from the core's
# own netlist by their terminals (core_classes), so that one rule serves
# its schematic and its flat extraction, whose devices are renumbered, one
# instance a finger: pair and tail are active, the fill is the tank's loss.
CORE_PATH = "xdut.xcore."
CORE_CELL = "banlo_core"
CORE_TANK = ("fill",)
CORE_ACTIVE = ("pair", "tail")
# The core-alone circuit of the deck: it must add nothing to v(TP,TN).
REPLICA = ("xb2.", "xf2.", "xc2.", "rref2", "iac2", "lt1", "lt2", "iref2")


# ---------------------------------------------------------------- equations

def leeson_dbc_hz(df_hz, f0_hz, noise_factor, temp_k, p_sig_w, q):
    """Leeson: 10 log10[(2 F k T / P) (1 + (f0 / (2 Q df))^2)], dBc/Hz."""
    for name, v in (("df", df_hz), ("f0", f0_hz), ("F", noise_factor),
                    ("T", temp_k), ("P_sig", p_sig_w), ("Q", q)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"Leeson: {name} must be finite and positive, got {v!r}")
    if noise_factor < 1:
        raise ValueError(f"Leeson: a noise factor under 1 ({noise_factor}) is garbled")
    floor = 2 * noise_factor * K_BOLTZMANN * temp_k / p_sig_w
    return 10 * math.log10(floor * (1 + (f0_hz / (2 * q * df_hz)) ** 2))


def am_fm_dbc_hz(df_hz, k_hz_per_a, s_i_a2_hz):
    """A current noise turned into frequency noise: L = 10 log10[K^2 S_i /
    (2 df^2)], dBc/Hz. K may have either sign (only its size counts)."""
    for name, v in (("df", df_hz), ("S_i", s_i_a2_hz)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"AM-FM: {name} must be finite and positive, got {v!r}")
    if not (isinstance(k_hz_per_a, (int, float)) and math.isfinite(k_hz_per_a) and k_hz_per_a != 0):
        raise ValueError(f"AM-FM: K must be finite and non-zero, got {k_hz_per_a!r}")
    return 10 * math.log10(k_hz_per_a ** 2 * s_i_a2_hz / (2 * df_hz ** 2))


def current_noise_for_dbc_hz(df_hz, k_hz_per_a, l_dbc_hz):
    """The current noise density (A/sqrt Hz) whose AM-FM term is l_dbc_hz:
    the inverse of am_fm_dbc_hz."""
    if not (isinstance(k_hz_per_a, (int, float)) and math.isfinite(k_hz_per_a) and k_hz_per_a != 0):
        raise ValueError(f"K must be finite and non-zero, got {k_hz_per_a!r}")
    if not (df_hz > 0 and math.isfinite(l_dbc_hz)):
        raise ValueError("offset and level must be finite, the offset positive")
    return math.sqrt(2 * df_hz ** 2 * 10 ** (l_dbc_hz / 10)) / abs(k_hz_per_a)


def power_sum_dbc(*levels):
    """Uncorrelated terms in dBc/Hz added as powers."""
    if not levels:
        raise ValueError("no term to add")
    for v in levels:
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise ValueError(f"a term is not a finite level: {v!r}")
    return 10 * math.log10(sum(10 ** (v / 10) for v in levels))


def sensitivity(f_lo_hz, f_hi_hz, x_lo, x_hi):
    """df/dx from two runs: (f_hi - f_lo) / (x_hi - x_lo). The two runs must
    differ in x and give finite frequencies."""
    for name, v in (("f_lo", f_lo_hz), ("f_hi", f_hi_hz), ("x_lo", x_lo), ("x_hi", x_hi)):
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise ValueError(f"sensitivity: {name} is {v!r}")
    if not f_lo_hz > 0 or not f_hi_hz > 0:
        raise ValueError("sensitivity: a frequency is not positive")
    if x_hi == x_lo:
        raise ValueError("sensitivity: the two runs have the same input")
    return (f_hi_hz - f_lo_hz) / (x_hi - x_lo)


def tail_density_at(tail, df_hz):
    """The tail noise density (A^2/Hz) at an offset, from the .noise sweep
    {frequency: [...], onoise_spectrum: [...]} (A/sqrt Hz through the 1 V/A
    probe), interpolated in log-log between its points; an offset outside
    the sweep fails."""
    for need in ("frequency", "onoise_spectrum"):
        if need not in tail:
            raise SimulationError(f"tail noise: no {need} vector")
    fr = [abs(f) for f in tail["frequency"]]
    sp = [abs(v) for v in tail["onoise_spectrum"]]
    if len(fr) < 2 or len(fr) != len(sp) or any(b <= a for a, b in zip(fr, fr[1:])):
        raise SimulationError("tail noise: frequencies missing or not rising")
    if any(not v > 0 for v in sp):
        raise SimulationError("tail noise: a density is not positive")
    if not fr[0] * (1 - 1e-9) <= df_hz <= fr[-1] * (1 + 1e-9):
        raise SimulationError(f"tail noise: {df_hz} Hz is outside {fr[0]}..{fr[-1]} Hz")
    for k in range(len(fr) - 1):
        if df_hz <= fr[k + 1] * (1 + 1e-9):
            a, b = fr[k], fr[k + 1]
            t = (math.log(df_hz) - math.log(a)) / (math.log(b) - math.log(a))
            t = min(max(t, 0.0), 1.0)
            return math.exp((1 - t) * math.log(sp[k] ** 2) + t * math.log(sp[k + 1] ** 2))
    raise SimulationError("tail noise: offset not found")


def ref_gain_at(tail, df_hz):
    """|i_tail / i_ref| at an offset: the .noise sweep's output density over
    its input-referred density (referred to the reference source), log-log
    interpolated as tail_density_at does."""
    if "inoise_spectrum" not in tail:
        raise SimulationError("tail noise: no inoise_spectrum vector")
    ratio = {"frequency": tail.get("frequency", []),
             "onoise_spectrum": [abs(o) / abs(i) if abs(i) > 0 else 0.0
                                 for o, i in zip(tail.get("onoise_spectrum", []),
                                                 tail["inoise_spectrum"])]}
    if len(ratio["onoise_spectrum"]) != len(ratio["frequency"]):
        raise SimulationError("tail noise: spectra of unequal length")
    return math.sqrt(tail_density_at(ratio, df_hz))


def r_eff_large_signal(vpp_diff, i_tail_a):
    """The tank resistance that the swing reached implies if the tail current
    is switched fully each half cycle: pi V_amp / (2 I), V_amp = vpp / 2."""
    for name, v in (("vpp_diff", vpp_diff), ("i_tail", i_tail_a)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"{name} must be finite and positive, got {v!r}")
    return math.pi * (vpp_diff / 2) / (2 * i_tail_a)


def derate_q(q_loaded, r_p, r_eff):
    """Q derated for the voltage limit: Q R_eff / R_p where R_eff < R_p,
    else Q unchanged. Returns (q_eff, factor)."""
    for name, v in (("Q", q_loaded), ("R_p", r_p), ("R_eff", r_eff)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"{name} must be finite and positive, got {v!r}")
    factor = min(1.0, r_eff / r_p)
    return q_loaded * factor, factor


def p_sig_w(vpp_diff, g_tank_s):
    """Power in the tank's loss: V_diff,rms^2 G_tank, V_rms = vpp / (2 sqrt 2)."""
    v_rms = vpp_diff / (2 * math.sqrt(2))
    return v_rms * v_rms * g_tank_s


def loaded_q(f0_hz, dimy_df, g_tank_s):
    """Q of a parallel resonator from the slope of its susceptance:
    (w0 / 2) dB/dw / G = (f0 / 2) dB/df / G."""
    if not (dimy_df > 0 and g_tank_s > 0):
        raise SimulationError(
            f"tank: susceptance slope {dimy_df!r} S/Hz and conductance {g_tank_s!r} S "
            "must both be positive")
    return f0_hz / 2 * dimy_df / g_tank_s


# ------------------------------------------------------- ngspice ASCII raw

def read_ascii_raw(path, plotname):
    """One plot of an ngspice ASCII raw file: {name: [values]} with complex
    values for a complex plot. Raises on a missing file, another plot, a
    short or unreadable table, or a value that is not finite."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: missing")
    with open(path, errors="replace") as fh:
        lines = fh.read().split("\n")
    head = {}
    k = 0
    while k < len(lines) and lines[k] not in ("Variables:",):
        if ":" in lines[k]:
            key, _, val = lines[k].partition(":")
            head[key.strip()] = val.strip()
        k += 1
    try:
        if head.get("Plotname") != plotname:
            raise SimulationError(
                f"{path}: plot {head.get('Plotname')!r}, expected {plotname!r}")
        complex_plot = "complex" in head["Flags"]
        nvar = int(head["No. Variables"])
        npts = int(head["No. Points"])
        names = []
        for line in lines[k + 1:k + 1 + nvar]:
            parts = line.split("\t")
            names.append(parts[2].strip())
        if lines[k + 1 + nvar] != "Values:" or npts < 1 or len(set(names)) != nvar:
            raise SimulationError(f"{path}: garbled header")
        tokens = " ".join(lines[k + 2 + nvar:]).split()
    except (KeyError, IndexError, ValueError) as exc:
        raise SimulationError(f"{path}: garbled header ({exc})") from exc
    if len(tokens) != npts * (nvar + 1):
        raise SimulationError(
            f"{path}: {len(tokens)} values for {npts} points of {nvar} variables")
    data = {n: [] for n in names}
    for p in range(npts):
        row = tokens[p * (nvar + 1):(p + 1) * (nvar + 1)]
        if row[0] != str(p):
            raise SimulationError(f"{path}: point {p} is numbered {row[0]!r}")
        for name, tok in zip(names, row[1:]):
            try:
                if complex_plot:
                    re_s, im_s = tok.split(",")
                    v = complex(float(re_s), float(im_s))
                    ok = math.isfinite(v.real) and math.isfinite(v.imag)
                else:
                    v = float(tok)
                    ok = math.isfinite(v)
            except ValueError as exc:
                raise SimulationError(f"{path}: {name}: unreadable {tok!r}") from exc
            if not ok:
                raise SimulationError(f"{path}: {name} is {tok}")
            data[name].append(v)
    return data


# ---------------------------------------------------------- core classes

def _netlist_lines(text):
    """A netlist's element lines: continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimulationError("netlist: a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _side(net):
    """'TP' or 'TN' for a tank node (or a piece of one, TP__1, as an RC
    extraction names them), else None."""
    base = net.upper().split("__")[0]
    return base if base in ("TP", "TN") else None


def core_classes(netlist):
    """Each device of banlo_core, as the netlist file defines it (its first
    definition, the one ngspice keeps: signoff puts an extracted cell before
    any schematic), classed by its terminals: {instance name, lower case:
    class}. The same rule reads the schematic and the flat extraction:
      pair  an nfet with a diffusion (drain or source, which an extraction
            may swap) on TP or TN and its gate on the other side;
      fill  a pfet with its gate on TP or TN (the accumulation capacitors);
      tail  everything else in the core: the tail and its cascode, the
            enable switch and its inverter, CT's decoupling, and any
            resistor or capacitor that an extraction adds.
    A transistor needs its four terminals; the core must hold a pair device
    on each side, a fill device and a tail transistor. Anything else raises
    SimulationError. Only the kit's devices and plain elements are read: an
    instance of another subcircuit would hide its devices from the classes."""
    with open(netlist, errors="replace") as fh:
        lines = _netlist_lines(fh.read())
    start = None
    for k, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == CORE_CELL:
            start = k
            break
    if start is None:
        raise SimulationError(f"{netlist}: no subcircuit {CORE_CELL}")
    ports = [w for w in lines[start].split()[2:] if "=" not in w]
    if not {"TP", "TN"} <= {p.upper() for p in ports}:
        raise SimulationError(f"{netlist}: {CORE_CELL} has no port TP or TN ({' '.join(ports)})")
    classes = {}
    pair_sides = set()
    tail_fets = 0
    for line in lines[start + 1:]:
        words = line.split()
        head = words[0].lower()
        if head == ".ends":
            break
        if head.startswith("."):
            if head == ".subckt":
                raise SimulationError(f"{netlist}: {CORE_CELL} has no .ends")
            continue
        name = head
        fields = [w for w in words[1:] if "=" not in w]
        if name[0] in "xm":
            # nodes, then the model (a kit device's subcircuit for an x)
            model = fields[-1].lower() if fields else ""
            nodes = fields[:-1]
            if name[0] == "x" and not model.startswith("sky130_fd_pr__"):
                raise SimulationError(
                    f"{netlist}: {CORE_CELL}'s {words[0]} is an instance of {model or 'nothing'}, "
                    "no device of the kit: the core is read as a flat cell")
        else:
            model = ""
            nodes = fields[:2]
        fet = "nfet" if "nfet" in model else "pfet" if "pfet" in model else None
        if (fet and len(nodes) != 4) or len(nodes) < 2:
            raise SimulationError(
                f"{netlist}: {CORE_CELL}'s {words[0]} has {len(nodes)} terminals "
                f"({' '.join(nodes)}), not {4 if fet else 'two or more'}")
        if name in classes:
            raise SimulationError(f"{netlist}: {CORE_CELL} names {words[0]} twice")
        cls = "tail"
        if fet:
            drain, gate, source = (_side(n) for n in nodes[:3])
            if fet == "nfet" and gate:
                on = {drain, source} - {None, gate}
                if on:
                    cls = "pair"
                    pair_sides |= on
            elif fet == "pfet" and gate:
                cls = "fill"
            tail_fets += cls == "tail"
        classes[name] = cls
    else:
        raise SimulationError(f"{netlist}: {CORE_CELL} has no .ends")
    if pair_sides != {"TP", "TN"}:
        raise SimulationError(
            f"{netlist}: {CORE_CELL} has no cross-coupled pair device on "
            + " and ".join(sorted({"TP", "TN"} - pair_sides)))
    if "fill" not in classes.values():
        raise SimulationError(f"{netlist}: {CORE_CELL} has no fill device")
    if not tail_fets:
        raise SimulationError(f"{netlist}: {CORE_CELL} has no tail transistor")
    return classes


# ------------------------------------------------------------ noise shares

def _device_path(name):
    """'onoise.m.xdut.xcore.xm1.msky130...' -> 'xdut.xcore.xm1.msky130...',
    'onoise_r.xind.r1' -> 'xind.r1', 'onoise_rd0' -> 'rd0'."""
    rest = name[len("onoise") + 1:]
    return re.sub(r"^[a-z]\.", "", rest)


def _match(path, prefixes):
    """A prefix ending in '.' names a subcircuit instance and all inside it;
    one without names a single top-level device exactly."""
    for p in prefixes:
        if path.startswith(p) if p.endswith(".") else path == p:
            return True
    return False


def noise_shares(noise, f0_hz, core):
    """Each device's noise at f0, in classes; core is core_classes() of the
    netlist that ran. Returns a dict with the total output density squared
    (V^2/Hz), the input-referred density inoise (A/sqrt Hz), the tank-loss
    and active parts and each class's share, and F = total / tank loss. A
    device total is a vector onoise.<t>.<path> or onoise_<t>.<path> that is
    no generator of another (generators add a '.id', '_thermal' ...
    suffix); their squares must add up to ngspice's onoise_spectrum. Under
    the core (CORE_PATH) each contribution must name a device of core, and
    each pair and fill device of core must have one: the netlist read is
    the one that ran."""
    for need in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if need not in noise:
            raise SimulationError(f"noise: no {need} vector")
    freq = noise["frequency"]
    if len(freq) != 1 or abs(freq[0] / f0_hz - 1) > 1e-6:
        raise SimulationError(f"noise: frequency {freq}, expected one point at {f0_hz}")
    onoise = noise["onoise_spectrum"][0]
    inoise = noise["inoise_spectrum"][0]
    if not (onoise > 0 and inoise > 0):
        raise SimulationError(f"noise: non-positive density (onoise {onoise}, inoise {inoise})")
    names = set(noise)
    devices = []
    for n in noise:
        if not n.startswith(("onoise.", "onoise_")) or n == "onoise_spectrum":
            continue
        is_generator = any(n[:k] in names for k in range(7, len(n))
                           if n[k] in "._" and n[:k] not in ("onoise",))
        if not is_generator:
            devices.append(n)
    if not devices:
        raise SimulationError("noise: no device contributions (a save list drops them)")
    classes = {name: 0.0 for name, _ in TANK_CLASSES + ACTIVE_CLASSES}
    classes.update({name: 0.0 for name in CORE_TANK + CORE_ACTIVE})
    classes["other"] = 0.0
    replica = 0.0
    tank = 0.0
    total = 0.0
    seen = set()
    for n in devices:
        v = noise[n][0]
        if v < 0:
            raise SimulationError(f"noise: {n} is negative ({v})")
        s = v * v
        total += s
        path = _device_path(n)
        if _match(path, REPLICA):
            replica += s
            continue
        if path.startswith(CORE_PATH):
            inst = path[len(CORE_PATH):].split(".")[0]
            if inst not in core:
                raise SimulationError(
                    f"noise: {n} names {CORE_PATH}{inst}, no device of the netlist's {CORE_CELL}")
            seen.add(inst)
            cname = core[inst]
            classes[cname] += s
            if cname in CORE_TANK:
                tank += s
            continue
        for cname, prefixes in TANK_CLASSES:
            if _match(path, prefixes):
                classes[cname] += s
                tank += s
                break
        else:
            for cname, prefixes in ACTIVE_CLASSES:
                if _match(path, prefixes):
                    classes[cname] += s
                    break
            else:
                classes["other"] += s
    silent = sorted(i for i, c in core.items() if c in ("pair", "fill") and i not in seen)
    if silent:
        raise SimulationError(
            f"noise: {CORE_CELL}'s " + ", ".join(silent[:5])
            + " add nothing to the run (is the netlist read the one that ran?)")
    if not any(core[i] == "tail" for i in seen):
        raise SimulationError(f"noise: no contribution from {CORE_CELL}'s tail")
    onoise2 = onoise * onoise
    if abs(total / onoise2 - 1) > SUM_TOLERANCE:
        raise SimulationError(
            f"noise: device contributions add to {total:.4e} V^2/Hz against "
            f"the total {onoise2:.4e}")
    if replica > 1e-9 * onoise2:
        raise SimulationError("noise: the core-alone circuit reaches v(TP,TN)")
    if tank <= 0:
        raise SimulationError("noise: no contribution from the tank's loss")
    return {
        "onoise2_v2_hz": onoise2,
        "inoise_a_rthz": inoise,
        "tank_share": tank / onoise2,
        "shares": {k: v / onoise2 for k, v in classes.items()},
        "F": onoise2 / tank,
    }


# ------------------------------------------------------------- admittances

def tank_from_ac(ac, f0_hz):
    """G_tank = Re(Yw - Yc) at f0, the loaded Q from the slope of Im(Yw),
    from the three-point .ac (Y = -1 / v across the 1 A ac source)."""
    for need in ("frequency", "v(tp)", "v(tn)", "v(p2)", "v(n2)"):
        if need not in ac:
            raise SimulationError(f"ac: no {need} vector")
    freq = [f.real for f in ac["frequency"]]
    if len(freq) != 3 or abs(freq[1] / f0_hz - 1) > 1e-6:
        raise SimulationError(f"ac: frequencies {freq}, expected three about {f0_hz}")
    yw, yc = [], []
    for i in range(3):
        vw = ac["v(tp)"][i] - ac["v(tn)"][i]
        vc = ac["v(p2)"][i] - ac["v(n2)"][i]
        if abs(vw) == 0 or abs(vc) == 0:
            raise SimulationError("ac: zero voltage across a driven port")
        yw.append(-1 / vw)
        yc.append(-1 / vc)
    g_tank = (yw[1] - yc[1]).real
    if not g_tank > 0:
        raise SimulationError(f"ac: the tank's loss conductance is not positive ({g_tank})")
    dimy_df = (yw[2].imag - yw[0].imag) / (freq[2] - freq[0])
    q = loaded_q(f0_hz, dimy_df, g_tank)
    return {
        "g_tank_s": g_tank,
        "r_p_ohm": 1 / g_tank,
        "g_core_s": yc[1].real,
        "c_tank_f": dimy_df / (4 * math.pi),
        "q_loaded": q,
    }


# ------------------------------------------------------------------- runs

def _op_value(op, names, what):
    """One operating-point value under the first of its names present
    (ngspice writes a saved branch current as i(NAME))."""
    for n in names:
        if n in op and op[n]:
            return op[n][0]
    raise SimulationError(f"op: no {what} ({' or '.join(names)})")


def tail_currents_op(op):
    """The two tails' currents at the operating point (A): the whole DCO's,
    the inductor halves' branch currents out of CT (its only DC path), and
    the core-alone circuit's, through VTS between its CT and the bias tees.
    Read where the current leaves the core, so that no device of the core
    is named (an extracted core's devices are renumbered, one a finger);
    the two circuits are the same bias, filter and core, so they must agree
    within TAIL_OP_TOLERANCE."""
    halves = [_op_value(op, (f"i(l.xind.{h})", f"l.xind.{h}#branch"), "inductor current")
              for h in ("l1", "l2")]
    whole = abs(sum(halves))
    alone = abs(_op_value(op, ("i(vts)", "vts#branch"), "core-alone tail current"))
    if not (whole > 0 and alone > 0):
        raise SimulationError(f"op: a tail current is zero (whole {whole}, alone {alone})")
    if halves[0] * halves[1] <= 0:
        raise SimulationError(f"op: the inductor halves carry {halves[0]} and {halves[1]} A "
                              "out of CT: not a tail current")
    if abs(whole / alone - 1) > TAIL_OP_TOLERANCE:
        raise SimulationError(f"op: the two circuits' tails disagree: {whole:.5g} A in the "
                              f"whole DCO, {alone:.5g} A in the core alone")
    return whole, alone


def _temp_k(header):
    """The corner's temperature: the header's .temp, which SIGNOFF_TEMP must
    agree with when it is set."""
    with open(header) as fh:
        temps = re.findall(r"^\s*\.temp\s+(\S+)", fh.read(), re.M | re.I)
    env = os.environ.get("SIGNOFF_TEMP")
    if len(temps) != 1:
        raise SimulationError(f"{header}: {len(temps)} .temp lines, expected one")
    t_c = float(temps[0])
    if env not in (None, "") and abs(float(env) - t_c) > 1e-9:
        raise SimulationError(f"SIGNOFF_TEMP {env} and the header's .temp {t_c} differ")
    return t_c + ZERO_C_IN_K


def run_deck(workdir, header, netlist, root, code, f0_hz):
    """Fill the deck, run ngspice in workdir/pn, return the three plots."""
    rundir = os.path.join(workdir, "pn")
    if os.path.isdir(rundir):
        shutil.rmtree(rundir)
    os.makedirs(rundir)
    with open(DECK) as fh:
        deck = fill(fh.read(), {
            "HEADER": os.path.abspath(header),
            "NETLIST": os.path.abspath(netlist),
            "CODE": str(int(code)),
            "F0": repr(float(f0_hz)),
            "FLO": repr(float(f0_hz) * (1 - AC_SPAN)),
            "FHI": repr(float(f0_hz) * (1 + AC_SPAN)),
        })
    with open(os.path.join(rundir, "pn_noise.sp"), "w") as fh:
        fh.write(deck)
    # ngspice takes its start-up settings (the kit's HSPICE compatibility
    # among them) from the init file that signoff names in the environment,
    # as every other block run of the model does
    env = dict(os.environ, ROOT=os.path.abspath(root))
    log = os.path.join(rundir, "pn_noise.log")
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", "pn_noise.sp"], cwd=rundir,
                             stdout=out, stderr=subprocess.STDOUT, env=env)
    with open(log, errors="replace") as fh:
        text = fh.read()
    errors = [ln for ln in text.splitlines()
              if re.search(r"\berror\b|aborted|singular|timestep too small", ln, re.I)]
    if rc != 0 or errors or "pn_noise_done = 1" not in text:
        raise SimulationError(
            f"ngspice failed (exit {rc}) in {rundir}: " + "; ".join(errors[:5]))
    if re.search(r"Using KLU", text):
        raise SimulationError(f"{log}: KLU in use, which breaks .noise")
    noise = read_ascii_raw(os.path.join(rundir, "pn_noise.raw"),
                           "Noise Spectral Density Curves")
    op = read_ascii_raw(os.path.join(rundir, "pn_op.raw"), "Operating Point")
    ac = read_ascii_raw(os.path.join(rundir, "pn_ac.raw"), "AC Analysis")
    tail = read_ascii_raw(os.path.join(rundir, "pn_tail.raw"),
                          "Noise Spectral Density Curves")
    return noise, op, ac, tail


def estimate(workdir, header, netlist, root, code, f0_hz, vpp_diff, i_tail_a,
             k_tail_hz_per_a, k_ref_hz_per_a):
    """The phase-noise estimate at one corner (see the module's docstring).
    Returns pn_dbc_hz (L at 1 MHz: the Leeson term with the derated Q and
    the tail's AM-FM term, added; the figure of the row), pn_leeson_dbc_hz
    and pn_tail_dbc_hz (the two terms), pn_raw_dbc_hz (Leeson with the
    linear tank's Q), F, q_loaded, q_eff, p_sig_w, the tank's figures, the
    noise shares, the tail's noise density and sensitivities, the reference
    noise density that alone reaches REF_TERM_DBC_HZ, and offsets_hz with
    l_dbc_hz (total), l_leeson_dbc_hz and l_raw_dbc_hz for a plot. Every
    figure is an estimate."""
    for name, v in (("f0_hz", f0_hz), ("vpp_diff", vpp_diff), ("i_tail_a", i_tail_a)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"{name} must be finite and positive, got {v!r}")
    temp_k = _temp_k(header)
    core = core_classes(netlist)
    noise, op, ac, tail = run_deck(workdir, header, netlist, root, code, f0_hz)
    ns = noise_shares(noise, f0_hz, core)
    tank = tank_from_ac(ac, f0_hz)
    # the noise's gain from ISEED to v(TP,TN) is the .ac's |Zw| at f0: a
    # check that the two files are one circuit's
    z_ac = abs(ac["v(tp)"][1] - ac["v(tn)"][1])
    z_noise = noise["onoise_spectrum"][0] / noise["inoise_spectrum"][0]
    if abs(z_noise / z_ac - 1) > 0.01:
        raise SimulationError(
            f"noise and ac disagree on |Z| at f0: {z_noise:.4g} against {z_ac:.4g} ohm")
    i_op, i_alone = tail_currents_op(op)
    vcm = op.get("v(tp)")
    if not vcm:
        raise SimulationError("op: no tank voltage")
    p_sig = p_sig_w(vpp_diff, tank["g_tank_s"])
    r_eff = r_eff_large_signal(vpp_diff, i_tail_a)
    q_eff, factor = derate_q(tank["q_loaded"], tank["r_p_ohm"], r_eff)
    F = ns["F"]

    def curve(q):
        return [leeson_dbc_hz(df, f0_hz, F, temp_k, p_sig, q) for df in PLOT_OFFSETS_HZ]

    def tail_term(df):
        return am_fm_dbc_hz(df, k_tail_hz_per_a, tail_density_at(tail, df))

    leeson = leeson_dbc_hz(OFFSET_HZ, f0_hz, F, temp_k, p_sig, q_eff)
    l_leeson_curve = curve(q_eff)
    ref_gain = ref_gain_at(tail, OFFSET_HZ)
    with_tail = k_tail_hz_per_a is not None
    if with_tail != (k_ref_hz_per_a is not None):
        raise ValueError("give both sensitivities (tail and reference) or neither")
    if with_tail:
        l_tail = tail_term(OFFSET_HZ)
        l_total_curve = [power_sum_dbc(a, tail_term(df))
                         for a, df in zip(l_leeson_curve, PLOT_OFFSETS_HZ)]
    else:
        l_tail = None
        l_total_curve = l_leeson_curve

    result = {
        "label": "estimate (Leeson on .noise and .ac of the whole circuit at its operating point)",
        "code": int(code),
        "f0_hz": float(f0_hz),
        "temp_k": temp_k,
        "vpp_diff": float(vpp_diff),
        "i_tail_a": float(i_tail_a),
        "i_tail_op_a": i_op,
        "i_tail_alone_op_a": i_alone,
        "vcm_v": vcm[0],
        "with_tail": with_tail,
        "pn_dbc_hz": power_sum_dbc(leeson, l_tail) if with_tail else None,
        "pn_leeson_dbc_hz": leeson,
        "pn_tail_dbc_hz": l_tail,
        "tail_noise_a_rthz": math.sqrt(tail_density_at(tail, OFFSET_HZ)),
        "k_tail_hz_per_a": k_tail_hz_per_a,
        "k_ref_hz_per_a": k_ref_hz_per_a,
        "ref_gain_1mhz": ref_gain,
        "ref_noise_max_a_rthz": (current_noise_for_dbc_hz(
            OFFSET_HZ, k_tail_hz_per_a * ref_gain, REF_TERM_DBC_HZ)
            if with_tail else None),
        "pn_raw_dbc_hz": leeson_dbc_hz(OFFSET_HZ, f0_hz, F, temp_k, p_sig, tank["q_loaded"]),
        "F": F,
        "inoise_a_rthz": ns["inoise_a_rthz"],
        "tank_noise_a2_hz": ns["inoise_a_rthz"] ** 2 * ns["tank_share"],
        "thermal_4ktg_a2_hz": 4 * K_BOLTZMANN * temp_k * tank["g_tank_s"],
        "shares": ns["shares"],
        "g_tank_s": tank["g_tank_s"],
        "r_p_ohm": tank["r_p_ohm"],
        "g_core_s": tank["g_core_s"],
        "c_tank_f": tank["c_tank_f"],
        "q_loaded": tank["q_loaded"],
        "r_eff_ohm": r_eff,
        "q_derate": factor,
        "q_eff": q_eff,
        "p_sig_w": p_sig,
        "offsets_hz": list(PLOT_OFFSETS_HZ),
        "l_dbc_hz": l_total_curve,
        "l_leeson_dbc_hz": l_leeson_curve,
        "l_raw_dbc_hz": curve(tank["q_loaded"]),
    }
    return result


# printed only with the tail's term (the phase-noise row's corner)
TAIL_FIGURES = (
    ("pn_dbc_hz", "pn_dbc_hz"),          # the row's figure: Leeson + tail
    ("pn_tail_dbc_hz", "pn_tail_dbc_hz"),      # the tail's AM-FM term
    ("pn_k_tail_hz_per_a", "k_tail_hz_per_a"),
    ("pn_k_ref_hz_per_a", "k_ref_hz_per_a"),
    ("pn_ref_noise_max_a_rthz", "ref_noise_max_a_rthz"),
)
REPORT_FIGURES = (
    ("pn_leeson_dbc_hz", "pn_leeson_dbc_hz"),  # Leeson, derated Q
    ("pn_tail_noise_a_rthz", "tail_noise_a_rthz"),
    ("pn_ref_gain_1mhz", "ref_gain_1mhz"),
    ("pn_raw_dbc_hz", "pn_raw_dbc_hz"),  # the linear tank's Q, not derated
    ("pn_f", "F"),
    ("pn_q_loaded", "q_loaded"),
    ("pn_q_eff", "q_eff"),
    ("pn_q_derate", "q_derate"),
    ("pn_p_sig_w", "p_sig_w"),
    ("pn_g_tank_s", "g_tank_s"),
    ("pn_r_p_ohm", "r_p_ohm"),
    ("pn_r_eff_ohm", "r_eff_ohm"),
    ("pn_inoise_a_rthz", "inoise_a_rthz"),
    ("pn_i_tail_op_a", "i_tail_op_a"),
    ("pn_code", "code"),
    ("pn_f0_hz", "f0_hz"),
)


def report_lines(result):
    """The estimate's figures as 'name = number' lines (lower case, as
    signoff reads them); every one of them is a model estimate."""
    lines = []
    for name, key in (TAIL_FIGURES if result["with_tail"] else ()) + REPORT_FIGURES:
        v = result[key]
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise SimulationError(f"estimate: {key} is {v!r}")
        lines.append(f"{name} = {v:.6g}")
    return lines
