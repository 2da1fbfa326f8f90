#!/usr/bin/env python3
"""Draw banlo_core (the LC core: cross-coupled pair, fill, tail, cascode,
enable switch, CT decoupling and the TP/TN straps) on SKY130 with klayout.db.

Writes build/gds/banlo_core.gds, top cell banlo_core. Run with the Python
that has the klayout module: $PYTHON_EXE layout/banlo_core.py [OUT.gds]

Floor plan (um, the core's own coordinates). The core stands on top of the
drawn bank with the same x origin: its bottom edge (y = 0) meets the bank's
top edge, and its TP and TN straps (met4, 2 um wide, x = -1.5 and 88.62)
run straight down onto the bank's TP and TN buses (met4, x = -1.5 and
88.62 in the bank's cell). The inductor sits above the core: its pads are
the met4 squares at the straps' top ends (TP left, TN right) and the CT pad
on the centre line (x = 43.56), 4 x 4 um each at y 47.5 to 51.5.

  - Pair (y 3 to 8): one row of 28 fingers of 5/0.15, seven units a side,
    a unit two fingers on their own drain; the units alternate TP-drain
    (XM1) and TN-drain (XM2). XM1's gates join below the row, XM2's above;
    the TP rail (met2) runs above the row and takes XM1's drains and XM2's
    gates, the TN rail below takes XM2's drains and XM1's gates. Turned 180
    degrees about the row's centre the pair is itself with TP and TN
    exchanged: the two sides' drain and gate wiring are equal, and no gate
    lead crosses the other side's. Sources to a p-tap guard ring (VSS)
    round the row.
  - Fill: XFP left of the ring under the TP rail, XFN right of it over the
    TN rail, each in an n-well on VSS, placed as each other's image turned
    180 degrees about the pair's centre (XFN's fingers are shorter: see the
    schematic).
  - Tail stack above, on the centre line: enable switch XMS (22 x 5/0.15)
    with its inverter at its left, tail XMT (44 x 16/1, low threshold),
    both in one n-well on VDD with an n-tap column at each end; cascode XMC
    (44 x 8/0.5, low threshold) in its own n-well on NC. Each is one row of
    equal fingers with a gate bar contacted along its length. CT leaves the
    cascode's drains on a met1 bar to the CT pad and to the decoupling XDC1
    (8 x 6/2, in an n-well on VSS) at the cascode's left.
  - Ports: TP, TN and CT on the met4 pads; VBP on the tail's gate bar, VBC on
    the cascode's, EN on the inverter's input, VDD on the n-tap column, VSS
    on the pair's guard ring (met1).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawer, db, port  # noqa: E402  (the kit's layers, shared)

# ---- the bank it stands on (layout/banlo_bank.py): its TP and TN met4 buses
BANK_W = 18 * 4.84           # the bank's width, ring sites included
X_TP = -1.5                  # TP bus centre in the bank's cell
X_TN = BANK_W + 1.5          # TN bus centre
XC = BANK_W / 2              # the common centre line
STRAP_W = 2.0                # met4 strap width: twice the bank's bus
PAD = 4.0                    # inductor pad side (met4)
Y_PAD = (49.5, 53.5)

# ---- finger geometry: a strip of contacts between two gates is 0.28 wide
# (licon 0.17 and 0.055 to each gate); an end strip 0.285
STRIP = 0.28
END = 0.285


class Row:
    """One row of nf equal fingers (w, l) at (x0, y0), diffusion from y0 to
    y0 + w. Strip i (0 .. nf) is the contact strip left of gate i; strips
    with even i are `even`, odd i `odd`. Geometry only; draw() puts it down."""

    def __init__(self, x0, y0, nf, w, l):
        self.x0, self.y0, self.nf, self.w, self.l = x0, y0, nf, w, l
        self.p = l + STRIP
        self.gx = [x0 + END + i * self.p for i in range(nf)]
        self.xs = [x0 + END - 0.14 + i * self.p for i in range(nf + 1)]
        self.xs[0] = x0 + 0.145
        self.xr = self.gx[-1] + l + END
        self.y1 = y0 + w

    def bar_y(self, side):
        """The gate bar's poly (y1, y2) and its contact line y on a side."""
        if side == "top":
            return self.y1 + 0.25, self.y1 + 0.52, self.y1 + 0.385
        return self.y0 - 0.52, self.y0 - 0.25, self.y0 - 0.385


def draw_strip(d, row, i, m1_lo=None, m1_hi=None):
    """Contacts of strip i: licons, li and mcons over the diffusion, and a
    0.26 um met1 column over them, stretched to m1_lo / m1_hi if given."""
    x = row.xs[i]
    ys = d.cuts_column("licon", x, row.y0 + 0.08, row.y1 - 0.08)
    lo, hi = ys[0] - 0.085 - 0.08, ys[-1] + 0.085 + 0.08
    d.box("li", x - 0.085, lo, x + 0.085, hi)
    ms = d.cuts_column("mcon", x, lo + 0.03, hi - 0.03)
    a, b = ms[0] - 0.085 - 0.06, ms[-1] + 0.085 + 0.06
    d.box("met1", x - 0.13, min(a, m1_lo) if m1_lo is not None else a,
          x + 0.13, max(b, m1_hi) if m1_hi is not None else b)
    return a, b


def draw_row(d, row, ptype, lvt=False, gate="top", well=None):
    """Diffusion, implant, gates (with a bar along `gate` side contacted along
    its length and a met1 bar over it) and every strip's contacts. Returns the
    met1 gate bar (y1, y2) and each strip's met1 column (y1, y2)."""
    x0, y0, y1 = row.x0, row.y0, row.y1
    d.box("diff", x0, y0, row.xr, y1)
    d.box("psdm" if ptype else "nsdm", x0 - 0.125, y0 - 0.125, row.xr + 0.125, y1 + 0.125)
    if lvt:
        d.box("lvtn", x0 - 0.18, y0 - 0.18, row.xr + 0.18, y1 + 0.18)
    by1, by2, yc = row.bar_y(gate)
    for g in row.gx:
        if gate == "top":
            d.box("poly", g, y0 - 0.13, g + row.l, by2)
        else:
            d.box("poly", g, by1, g + row.l, y1 + 0.13)
    bx1, bx2 = row.gx[0], row.gx[-1] + row.l
    if bx2 - bx1 < 0.47:                   # one short finger: a head wide enough for a contact
        c = (bx1 + bx2) / 2
        bx1, bx2 = c - 0.235, c + 0.235
    d.box("poly", bx1, by1, bx2, by2)
    cx = d.cuts_row("licon", bx1 + 0.08, bx2 - 0.08, yc)
    d.box("npc", cx[0] - 0.185, yc - 0.185, cx[-1] + 0.185, yc + 0.185)
    d.box("li", cx[0] - 0.165, yc - 0.085, cx[-1] + 0.165, yc + 0.085)
    mx = d.cuts_row("mcon", cx[0] - 0.08, cx[-1] + 0.08, yc)
    g_m1 = (yc - 0.13, yc + 0.13)          # 0.26: a via1 sits on it (via.4a)
    d.box("met1", mx[0] - 0.145, g_m1[0], mx[-1] + 0.145, g_m1[1])
    if well is not None:
        d.box("nwell", *well)
    return g_m1, (mx[0] - 0.145, mx[-1] + 0.145)


def stubs(d, row, parity, to_y):
    """Strips of one parity: met1 columns from the diffusion to y = to_y."""
    for i in range(parity, row.nf + 1, 2):
        if to_y < row.y0:
            draw_strip(d, row, i, m1_lo=to_y)
        else:
            draw_strip(d, row, i, m1_hi=to_y)


def over_bar(d, row, parity, y1, y2):
    """Strips of one parity joined by a met2 bar (y1, y2) over the diffusion
    through via1s; returns the bar's x span."""
    for i in range(parity, row.nf + 1, 2):
        draw_strip(d, row, i)
        d.cuts("via", row.xs[i] - 0.075, y1 + 0.085, row.xs[i] + 0.075, y2 - 0.085)
    return row.x0, row.xr


def tap_column(d, kind, x1, y1, x2, y2, m1=True):
    """A tap strip (kind "n" in an n-well, "p" in the substrate) with licons,
    li, mcons and met1 along it."""
    d.box("tap", x1, y1, x2, y2)
    d.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    d.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    d.box("li", x1, y1, x2, y2)            # whole: abutting pieces join
    if m1:                                 # 0.1 in: mcons of abutting pieces 0.2 apart
        d.cuts("mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        d.box("met1", x1, y1, x2, y2)


# ---------------------------------------------------------------- the pair
PAIR_Y0, PAIR_W, PAIR_UNITS = 3.0, 5.0, 14
RAIL_IN, RAIL_OUT = 0.9, 1.7      # rails (met2) this far outside the row
RING_IN, RING_T = 2.1, 0.4        # p-tap ring: inner edge outside the row, width


def draw_pair(d):
    nf = 2 * PAIR_UNITS
    width = 2 * END + nf * 0.15 + (nf - 1) * STRIP
    row = Row(XC - width / 2, PAIR_Y0, nf, PAIR_W, 0.15)
    y0, y1 = row.y0, row.y1
    d.box("diff", row.x0, y0, row.xr, y1)
    d.box("nsdm", row.x0 - 0.125, y0 - 0.125, row.xr + 0.125, y1 + 0.125)
    top_rail = (y1 + RAIL_IN, y1 + RAIL_OUT)          # TP
    bot_rail = (y0 - RAIL_OUT, y0 - RAIL_IN)          # TN
    via_top = (top_rail[0] + 0.2, top_rail[1] - 0.2)
    via_bot = (bot_rail[0] + 0.2, bot_rail[1] - 0.2)
    ring_top, ring_bot = y1 + RING_IN, y0 - RING_IN
    for k in range(PAIR_UNITS):
        a = k % 2 == 0                 # XM1: drain TP, gates TN (bar below)
        g1, g2 = row.gx[2 * k], row.gx[2 * k + 1]
        xd = row.xs[2 * k + 1]
        side = "bottom" if a else "top"
        by1, by2, yc = row.bar_y(side)
        for g in (g1, g2):
            if a:
                d.box("poly", g, by1, g + 0.15, y1 + 0.13)
            else:
                d.box("poly", g, y0 - 0.13, g + 0.15, by2)
        d.box("poly", g1, by1, g2 + 0.15, by2)
        d.sq("licon", xd, yc, 0.17)
        d.box("npc", xd - 0.185, yc - 0.185, xd + 0.185, yc + 0.185)
        d.box("li", xd - 0.165, yc - 0.085, xd + 0.165, yc + 0.085)
        d.sq("mcon", xd, yc, 0.17)
        d.box("met1", xd - 0.145, yc - 0.115, xd + 0.145, yc + 0.115)
        # gate lead: met1 from the bar's contact out to its rail, via1 there
        gv = via_bot if a else via_top
        d.box("met1", xd - 0.13, min(yc, gv[0]), xd + 0.13, max(yc, gv[1]))
        d.cuts("via", xd - 0.075, gv[0], xd + 0.075, gv[1])
        # drain: its strip's column out to the other rail
        dv = via_top if a else via_bot
        draw_strip(d, row, 2 * k + 1, m1_lo=dv[0] if not a else None, m1_hi=dv[1] if a else None)
        d.cuts("via", xd - 0.075, dv[0], xd + 0.075, dv[1])
    # sources: every even strip's column through both rails to the ring
    for i in range(0, nf + 1, 2):
        draw_strip(d, row, i, m1_lo=ring_bot - 0.05, m1_hi=ring_top + 0.05)
    # p-tap guard ring round the row (VSS)
    rx1, rx2 = row.x0 - 1.1 - RING_T, row.xr + 1.1 + RING_T
    ry1, ry2 = ring_bot - RING_T, ring_top + RING_T
    for (a1, b1, a2, b2) in ((rx1, ry1, rx2, ring_bot), (rx1, ring_top, rx2, ry2),
                             (rx1, ring_bot, rx1 + RING_T, ring_top),
                             (rx2 - RING_T, ring_bot, rx2, ring_top)):
        tap_column(d, "p", a1, b1, a2, b2)
    return row, top_rail, bot_rail, (rx1, ry1, rx2, ry2)


# ---------------------------------------------------------------- the fill
FILL_NF, FILL_L = 4, 1.0
FILL_W = {"TP": 4.0, "TN": 3.66}   # the schematic's 16 and 14.64 um over 4 fingers


def draw_fill(d, side, pair_row, rail, ring):
    """One side's fill: gates (bar) under that side's rail, diffusion, both
    strips' sets and the n-well on VSS, joined to the guard ring."""
    w = FILL_W[side]
    nf, l = FILL_NF, FILL_L
    width = 2 * END + nf * l + (nf - 1) * STRIP
    yc = (rail[0] + rail[1]) / 2             # the gate bar's contact line under the rail
    if side == "TP":                          # left of the ring, bar on top
        x0 = ring[0] - 1.0 - 0.18 - width
        y0 = yc - 0.385 - w
        gate, vss_y = "top", (y0 - 0.7, y0 - 0.3)
    else:                                     # right of the ring, bar below
        x0 = ring[2] + 1.0 + 0.18
        y0 = yc + 0.385
        gate, vss_y = "bottom", (y0 + w + 0.3, y0 + w + 0.7)
    row = Row(x0, y0, nf, w, l)
    tx = (x0 - 0.8, x0 - 0.4) if side == "TP" else (row.xr + 0.4, row.xr + 0.8)
    well = (min(x0, tx[0]) - 0.18, y0 - 0.18, max(row.xr, tx[1]) + 0.18, y0 + w + 0.18)
    g_m1, gx = draw_row(d, row, ptype=True, gate=gate, well=well)
    d.cuts("via", gx[0] + 0.1, g_m1[0] + 0.04, gx[1] - 0.1, g_m1[1] - 0.04)
    d.box("met2", gx[0], rail[0], gx[1], rail[1])
    to = vss_y[0] if gate == "top" else vss_y[1]
    for i in range(nf + 1):
        draw_strip(d, row, i, **({"m1_lo": to} if gate == "top" else {"m1_hi": to}))
    # n-well tap (VSS) at the outer end, and the VSS bar to the guard ring
    tap_column(d, "n", tx[0], y0 + 0.2, tx[1], y0 + w - 0.2)
    ta, tb = (tx[0], ring[0] + RING_T) if side == "TP" else (ring[2] - RING_T, tx[1])
    d.box("met1", ta, vss_y[0], tb, vss_y[1])
    d.box("met1", tx[0], min(vss_y[0], y0 + 0.2), tx[1], max(vss_y[1], y0 + w - 0.2))
    return row


# ---------------------------------------------------------------- tail stack
Y_XMS, W_XMS, NF_XMS = 14.5, 5.0, 22
Y_XMT, W_XMT, NF_XMT = 20.5, 16.0, 44
Y_XMC, W_XMC, NF_XMC = 39.6, 8.0, 44
W_XDC, NF_XDC, L_XDC = 6.0, 8, 2.0


def centred(nf, l, y0, w, xc=XC):
    width = 2 * END + nf * l + (nf - 1) * STRIP
    return Row(xc - width / 2, y0, nf, w, l)


def main(argv):
    if db is None:
        raise SystemExit("banlo_core.py: needs the klayout module: run it with $PYTHON_EXE")
    out = argv[1] if len(argv) > 1 else os.path.join("build", "gds", "banlo_core.gds")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("banlo_core")
    d = Drawer(ly, top)

    # ---- pair, fill, rails
    prow, tp_rail, tn_rail, ring = draw_pair(d)
    draw_fill(d, "TP", prow, tp_rail, ring)
    draw_fill(d, "TN", prow, tn_rail, ring)
    d.box("met2", X_TP - 0.8, tp_rail[0], prow.xr, tp_rail[1])
    d.box("met2", prow.x0, tn_rail[0], X_TN + 0.8, tn_rail[1])
    for x, rail in ((X_TP, tp_rail), (X_TN, tn_rail)):
        d.via_stack("met2", "met4", x - 0.8, rail[0], x + 0.8, rail[1])

    # ---- enable switch XMS (even strips NS up, odd strips VDD on met2) and
    # tail XMT (even strips NS down, odd strips NC on met2): NS is one met1 bar
    xms = centred(NF_XMS, 0.15, Y_XMS, W_XMS)
    xmt = centred(NF_XMT, 1.0, Y_XMT, W_XMT)
    ns_bar = (xmt.y0 - 0.7, xmt.y0 - 0.3)
    vdd_well = (xmt.x0 - 1.65, Y_XMS - 0.9, xmt.xr + 1.65, xmt.y1 + 1.4)
    d.box("nwell", *vdd_well)
    ens_m1, ens_x = draw_row(d, xms, ptype=True, gate="bottom")
    stubs(d, xms, 0, ns_bar[1])
    vdd_m2 = (Y_XMS + 1.5, Y_XMS + 2.5)
    over_bar(d, xms, 1, *vdd_m2)
    vbp_m1, vbp_x = draw_row(d, xmt, ptype=True, lvt=True, gate="top")
    stubs(d, xmt, 0, ns_bar[0])
    nc_t = (xmt.y0 + 7.5, xmt.y0 + 8.5)
    over_bar(d, xmt, 1, *nc_t)
    d.box("met1", xmt.x0, ns_bar[0], xmt.xr, ns_bar[1])
    # n-tap columns (VDD) at both ends of the well, and the VDD met2 bar
    # across it from one to the other
    taps = [(vdd_well[0] + 0.35, vdd_well[0] + 0.75), (vdd_well[2] - 0.75, vdd_well[2] - 0.35)]
    for a, b in taps:
        tap_column(d, "n", a, Y_XMS, b, xmt.y1 + 0.8)
        d.cuts("via", a + 0.05, vdd_m2[0] + 0.1, b - 0.05, vdd_m2[1] - 0.1)
    d.box("met2", taps[0][0], vdd_m2[0], taps[1][1], vdd_m2[1])
    # n-taps within 15 um of every p-diffusion (latch-up, LU.3): a strip over
    # the tail's gate bar (tap and li, joined to the end columns), and a
    # column at each side of the enable switch
    tap_column(d, "n", taps[0][0], xmt.y1 + 0.8, taps[1][1], xmt.y1 + 1.2, m1=False)
    for a in (xms.x0 - 3.7, xms.xr + 0.6):
        tap_column(d, "n", a, Y_XMS, a + 0.4, Y_XMS + W_XMS)
        d.cuts("via", a + 0.05, vdd_m2[0] + 0.1, a + 0.35, vdd_m2[1] - 0.1)

    # ---- EN inverter left of XMS: XMIP in the VDD well, XMIN under it in the
    # substrate (its source column into the guard ring's top side)
    xi = xms.x0 - 2.7
    xmip = Row(xi, Y_XMS, 1, 4.0, 0.15)
    xmin = Row(xi, 11.0, 1, 2.0, 0.15)
    en_p, _ = draw_row(d, xmip, ptype=True, gate="bottom")
    en_n, _ = draw_row(d, xmin, ptype=False, gate="top")
    enb_top = (xmip.y1 + 0.3, xmip.y1 + 0.7)
    draw_strip(d, xmip, 0, m1_hi=enb_top[1])
    over_bar(d, xmip, 1, *vdd_m2)
    draw_strip(d, xmin, 0, m1_lo=ring[3] - RING_T)
    enb_n = (xmin.y0 + 0.5, xmin.y0 + 1.5)
    over_bar(d, xmin, 1, *enb_n)
    xc_i = xmip.xs[0]
    d.box("met1", xc_i - 0.13, en_n[0], xc_i + 0.13, en_p[1])          # EN: the two gate bars
    # ENB: a met3 jumper beside the inverter to XMS's gate bar
    xj = xmip.xr + 0.75
    d.box("met1", xmip.x0, enb_top[0], xj + 0.25, enb_top[1])
    d.via_stack("met1", "met3", xj - 0.25, enb_top[0] - 0.05, xj + 0.25, enb_top[1] + 0.05)
    d.box("met2", xmin.x0, enb_n[0], xj + 0.25, enb_n[1])
    d.via_stack("met2", "met3", xj - 0.25, enb_n[0], xj + 0.25, enb_n[1])
    d.box("met1", xj - 0.25, ens_m1[0], ens_x[0] + 0.3, ens_m1[1])
    d.via_stack("met1", "met3", xj - 0.25, ens_m1[0] - 0.135, xj + 0.25, ens_m1[1] + 0.135)
    d.box("met3", xj - 0.25, enb_n[0], xj + 0.25, enb_top[1] + 0.05)

    # ---- cascode XMC in its own n-well on NC: odd strips NC on met2, even
    # strips CT up to the CT bar; NC joins the tail's met2 bar at the right
    xmc = centred(NF_XMC, 0.5, Y_XMC, W_XMC)
    nc_well = (xmc.x0 - 1.65, xmc.y0 - 0.18, xmc.xr + 1.65, xmc.y1 + 1.6)
    d.box("nwell", *nc_well)
    vbc_m1, vbc_x = draw_row(d, xmc, ptype=True, lvt=True, gate="bottom")
    ct_bar = (xmc.y1 + 0.3, xmc.y1 + 0.7)
    stubs(d, xmc, 0, ct_bar[1])
    nc_c = (xmc.y0 + 3.5, xmc.y0 + 4.5)
    over_bar(d, xmc, 1, *nc_c)
    ctaps = [(nc_well[0] + 0.35, nc_well[0] + 0.75), (nc_well[2] - 0.75, nc_well[2] - 0.35)]
    for a, b in ctaps:
        tap_column(d, "n", a, xmc.y0, b, xmc.y1)
        d.cuts("via", a + 0.05, nc_c[0] + 0.1, b - 0.05, nc_c[1] - 0.1)
        # on up as tap and li only, under the CT bar, to a strip over the row
        tap_column(d, "n", a, xmc.y1, b, xmc.y1 + 1.0, m1=False)
    tap_column(d, "n", ctaps[0][0], xmc.y1 + 1.0, ctaps[1][1], xmc.y1 + 1.4, m1=False)
    d.box("met2", ctaps[0][0], nc_c[0], ctaps[1][1], nc_c[1])
    xn = ctaps[1][1] + 0.8                    # NC: tail's bar up to the cascode's
    d.box("met2", xmt.x0, nc_t[0], max(xmt.xr, xn + 0.5), nc_t[1])
    d.box("met2", xn - 0.5, nc_t[0], xn + 0.5, nc_c[1])
    d.box("met2", ctaps[1][0], nc_c[0], xn + 0.5, nc_c[1])

    # ---- CT decoupling XDC1 left of the cascode, in an n-well on VSS: its
    # gate bar on the CT bar's line; its strips down to a VSS bar that runs
    # to the guard ring
    ct_y = (ct_bar[0] + ct_bar[1]) / 2
    xdc_w = 2 * END + NF_XDC * L_XDC + (NF_XDC - 1) * STRIP
    xdc = Row(nc_well[0] - 1.6 - 0.18 - 1.0 - xdc_w, ct_y - 0.385 - W_XDC, NF_XDC, W_XDC, L_XDC)
    dc_tap = (xdc.x0 - 0.8, xdc.x0 - 0.4)
    dc_tap2 = (xdc.xr + 0.4, xdc.xr + 0.8)
    d.box("nwell", dc_tap[0] - 0.18, xdc.y0 - 0.18, dc_tap2[1] + 0.18, xdc.y1 + 0.18)
    ctg_m1, ctg_x = draw_row(d, xdc, ptype=True, gate="top")
    vss_d = (xdc.y0 - 0.7, xdc.y0 - 0.3)
    for i in range(NF_XDC + 1):
        draw_strip(d, xdc, i, m1_lo=vss_d[0])
    for a, b in (dc_tap, dc_tap2):
        tap_column(d, "n", a, xdc.y0 + 0.2, b, xdc.y1 - 0.2)
        d.box("met1", a, vss_d[0], b, xdc.y1 - 0.2)
    x_vss = 1.0                               # VSS down the left side to the ring
    d.box("met1", x_vss, vss_d[0], dc_tap2[1], vss_d[1])
    d.box("met1", x_vss, ring[3] - RING_T, x_vss + 0.6, vss_d[1])
    d.box("met1", x_vss, ring[3] - RING_T, ring[0] + RING_T, ring[3])
    # the CT bar: cascode drains, the decap's gate bar, and the CT pad
    d.box("met1", ctg_x[0], ct_bar[0], xmc.xr, ct_bar[1])
    d.box("met1", XC - PAD / 2, ct_bar[0], XC + PAD / 2, Y_PAD[1])
    d.via_stack("met1", "met4", XC - PAD / 2, Y_PAD[0], XC + PAD / 2, Y_PAD[1])

    # ---- straps and the inductor's pads
    for x in (X_TP, X_TN):
        d.box("met4", x - STRAP_W / 2, 0.0, x + STRAP_W / 2, Y_PAD[1])
        d.box("met4", x - PAD / 2, Y_PAD[0], x + PAD / 2, Y_PAD[1])

    # ---- ports (labels and pins on metal, top cell)
    ymid = (Y_PAD[0] + Y_PAD[1]) / 2
    port(ly, top, "TP", "met4", X_TP, ymid, 1.0)
    port(ly, top, "TN", "met4", X_TN, ymid, 1.0)
    port(ly, top, "CT", "met4", XC, ymid, 1.0)
    port(ly, top, "VBP", "met1", (vbp_x[0] + vbp_x[1]) / 2, (vbp_m1[0] + vbp_m1[1]) / 2, 0.2)
    port(ly, top, "VBC", "met1", (vbc_x[0] + vbc_x[1]) / 2, (vbc_m1[0] + vbc_m1[1]) / 2, 0.2)
    port(ly, top, "EN", "met1", xc_i, (en_n[1] + en_p[0]) / 2, 0.2)
    port(ly, top, "VDD", "met1", sum(taps[0]) / 2, (Y_XMS + xmt.y1) / 2, 0.3)
    port(ly, top, "VSS", "met1", x_vss + 0.3, (ring[3] + vss_d[0]) / 2, 0.3)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    bb = top.dbbox()
    print("banlo_core: %.2f x %.2f um (%.0f um2) -> %s"
          % (bb.width(), bb.height(), bb.width() * bb.height(), out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
