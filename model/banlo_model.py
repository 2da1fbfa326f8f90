"""Banlo's code-to-frequency model.

The tank, per side: the inductor half L_half with its series loss R_s, in
parallel with everything on that side. The oscillation sits where the tank's
admittance has no imaginary part:

    omega^2 = 1 / (L_half C) - (R_s / L_half)^2
    f(code) = omega / (2 pi)

C is the mean of the two sides' capacitance (the sides differ by a few fF;
the differential mode sees their mean to first order):

    C_side(code) = C_bank,side(code) + C_loads,side + C_core

    C_bank,side(code) = C_bank,side(127) + sum over bits i with D_i = 0 of dC_i,side
                        + dC_swing,side(code)
                       (a unit is switched in when its bit is 0); C_bank(127)
                       and each bit's step dC_i = C_on,i - C_off,i from the
                       extracted bank's .ac at 2.44 GHz; dC_swing is what the
                       tank's swing takes from that (an off unit's switch
                       nodes swing with the tank, and their junctions and
                       keepers are not at their small-signal values over the
                       swing), from large-signal runs of the bank at codes 0
                       and 127, a straight line in the code between them
                       (the code is the number of units out)
    C_loads,side      = the CML's and the restorers' input capacitance in the
                        row's TEST state, from their .ac at 2.44 GHz (R8)
    C_core            = the core's large-signal effective capacitance a side
                        (pair and thin-oxide fill over the swing; with the
                        core's extraction, its drawn TP and TN straps too),
                        from core runs with a known capacitance at the bank's
                        values of codes 0 and 127 (the loads in place as
                        transistors, so that the swing is the macro's). It
                        moves with the swing, so it is taken as a straight
                        line in the load capacitance between the two runs; it
                        also carries whatever the loads' capacitance over the
                        swing adds to their .ac value.

R_s = 2 pi 2.44 GHz L_half / Q_L with Q_L = 10 (the bench inductor's model).
Every capacitance here is in farads, every frequency in hertz.
"""
import math
from dataclasses import dataclass, field
from typing import List, Tuple

import numpy as np

CODES = np.arange(128)
BITS = 7
F_Q = 2.44e9          # the inductor's Q is given at 2.44 GHz
Q_INDUCTOR = 10.0


def series_loss(l_half, q=Q_INDUCTOR, f_q=F_Q):
    """R_s of an inductor half with quality factor q at f_q."""
    return 2 * math.pi * f_q * l_half / q


def tank_frequency(l_half, c, r_s):
    """Zero-phase frequency of (R_s + j w L) in parallel with C, in Hz."""
    w2 = 1.0 / (l_half * np.asarray(c, dtype=float)) - (r_s / l_half) ** 2
    if np.any(w2 <= 0):
        raise ValueError("the series loss leaves no resonance")
    return np.sqrt(w2) / (2 * math.pi)


def tank_capacitance(l_half, f, r_s):
    """The capacitance that tank_frequency maps to f (its inverse)."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return 1.0 / (l_half * (w ** 2 + (r_s / l_half) ** 2))


def bits_in(code):
    """For each bit (LSB first), 1 where its units are switched in (D_i = 0)."""
    code = int(code)
    if not 0 <= code <= 127:
        raise ValueError("code out of range: %r" % code)
    return np.array([1 - ((code >> i) & 1) for i in range(BITS)])


def between(pair, code):
    """A straight line in the code from pair[0] at code 0 to pair[1] at 127."""
    return pair[0] + (pair[1] - pair[0]) * code / 127.0


@dataclass
class Side:
    """One tank side's loads, all but the core."""
    bank_c127: float                  # C_bank(127), .ac: every unit out
    bank_dc: List[float]              # dC_i, .ac: bit i switched in, LSB first
    loads_c: float                    # CML and restorers, row's TEST state
    bank_swing: Tuple[float, float] = (0.0, 0.0)   # dC_swing at codes 0 and 127

    def bank_small_signal(self, code):
        return self.bank_c127 + float(np.dot(bits_in(code), self.bank_dc))

    def bank(self, code):
        return self.bank_small_signal(code) + between(self.bank_swing, code)

    def load(self, code):
        """Everything on the side but the core."""
        return self.bank(code) + self.loads_c


@dataclass
class CoreCapacitance:
    """C_core against the mean side load (not counting the core), from core
    runs: a straight line through the runs' points, held flat beyond them."""
    points: List[Tuple[float, float]] = field(default_factory=list)

    def __call__(self, load):
        pts = sorted(self.points)
        if not pts:
            raise ValueError("no core run")
        xs = [p[0] for p in pts]
        ys = [p[1] for p in pts]
        return float(np.interp(load, xs, ys))


@dataclass
class Model:
    l_half: float
    tp: Side
    tn: Side
    core: CoreCapacitance
    q_inductor: float = Q_INDUCTOR

    @property
    def r_s(self):
        return series_loss(self.l_half, self.q_inductor)

    def load(self, code):
        """The mean side load without the core."""
        return 0.5 * (self.tp.load(code) + self.tn.load(code))

    def capacitance(self, code):
        """The mean side capacitance the inductor half sees."""
        load = self.load(code)
        return load + self.core(load)

    def frequency(self, code):
        return float(tank_frequency(self.l_half, self.capacitance(code), self.r_s))

    def curve(self):
        """f(code) for codes 0 to 127, in Hz."""
        return np.array([self.frequency(c) for c in CODES])


def core_point(l_half, f_run, known_c_mean, q=Q_INDUCTOR):
    """One core run: the core's C a side from its frequency with a known
    capacitance on each side, C_core = C_tank - C_known. Whatever the core
    cell carries (its straps, once drawn and extracted) is the core's.
    Returns (the load the core saw, not counting the core; C_core)."""
    c_tank = float(tank_capacitance(l_half, f_run, series_loss(l_half, q)))
    return known_c_mean, c_tank - known_c_mean


def steps(curve):
    """f(code+1) - f(code), codes 0 to 126."""
    return np.diff(np.asarray(curve, dtype=float))


def reversals(curve):
    """Codes at which the frequency fails to rise over the code below."""
    return int(np.sum(steps(curve) <= 0))


def step_ratio(curve):
    """Largest step over the smallest; infinite if any step fails to rise."""
    s = steps(curve)
    if np.any(s <= 0):
        return math.inf
    return float(s.max() / s.min())
