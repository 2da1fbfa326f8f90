#!/usr/bin/env python3
"""Draw banlo_bank (the 7-bit switched-capacitor bank) on SKY130 with klayout.db.

Writes build/gds/banlo_bank.gds, top cell banlo_bank. Run with the Python
that has the klayout module: $PYTHON_EXE layout/banlo_bank.py [OUT.gds]

Floor plan (um). A site is one unit: a band of devices and wiring between
the unit's two MIMs, the TN cap under the band and the TP cap over it. 16 x 8
sites hold the 127 units and one spare (a dummy); a ring of dummy sites
on VSS surrounds them. Rows alternate upright and flipped, so that the TP caps of
two rows face each other across a 0.84 um gap, and so do the TN caps: the
caps stand in horizontal stripes, TP and TN in turn, with two bands between
a TP stripe and a TN stripe. Bit 6 sits on a checkerboard; the lower bits
fill the other squares, each set symmetric about the centre (bit 0 and the
spare take the two squares next to it).

  - Bottom plates (met3) are TP and TN. The two plates that face each other
    across a gap are one met3 piece; a 0.4 um met3 strap along the gap line
    joins a stripe's plates. The TP stripes run to a met4 bus on the left,
    the TN stripes to one on the right, each over a met4 jumper across the
    ring. No TP or TN metal runs over a band: TP and TN meet only at the
    stripe ends (a few fF between them). With 8 core rows there are five TN
    stripes (two at the ring edge, one row of plates each) and four TP
    stripes. The buses are met4 because the TN bus crosses every row's
    supply rails (met1).
  - A switch node: capm -> via3 -> met4 stub (0.3 um) straight into the
    unit's own band -> via3 onto a 0.5 um met3 landing, 1.37 um from every
    capm (Magic's MIM spacing to other met3 is 1.34) -> stacked vias to li.
    A stub lies over its own plate and its own band only: it never meets a
    TP or TN strap or the other side's plate (D4). The MIM the other way
    round (bottom plate on the switch node: a met3 tongue into the band, no
    stub or landing rule; capm and met4 straps on the tank side; facing
    capms 1.52 apart) was drawn and extracted: 11 to 15 fF a side less at
    code 127, but the plates, and B's tongue over the bit tracks (met3 just
    over met2), put 0.23 (A) and 0.41 (B) fF more on the switch nodes:
    C_off/C_u 0.385 and 0.413 against 0.380 and 0.394, and no wider span
    C(0) - C(127). Not taken.
  - Devices, in p-substrate and one n-well strip per row:
      NMOS strip  VSS | pull-down | A | switch | B | pull-down | VSS
      (pull-downs on a 0.42 um arm of the 1.4 um switch diffusion, so A and
      B are each one shared diffusion), PMOS strip A | keeper | VOFF |
      keeper | B in an n-well strip on VOFF, with an n-tap in every unit.
  - Wiring per core row: VSS (met1, with a p-tap in every unit), VKP and
    VOFF (met1), and one met2 track for each bit present in the row; the
    supplies join met2 buses on the right, the bit tracks met1 buses on
    the left, one per bit: no two bits share a wire, a via or a well.
  - Dummies: both MIMs with the top plate joined to its own bottom plate
    (a shorted device, which LVS drops); no transistors. The spare hangs on
    TP and TN like a unit. The ring is one met3 sheet on VSS (ring rows
    whole, a band-wide bar in each ring-column site, a 0.8 um spine down
    each side), joined to the VSS bus by via2s: no ring plate loads TP or
    TN. Ring rows have a 1.5 um band (no devices) and sit 0.98 um further
    out than a core row would (their plates are not the core's).
  - Labels: every unit's switch nodes carry the schematic's names on their
    met3 landings (xb<i>u<j>_a, _b; bit i's sites in row-then-column order
    are XB<i>U0, XB<i>U1, ...), so benches probe them on the extraction.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import L, LABEL, PIN, Drawer, db, um   # noqa: E402  (the kit's layers, shared)

# ---- site geometry (um); the reason for each value beside it
CU = 1.25           # MIM side: C_u 3.92 fF (the schematic's size)
SX = 4.84           # site pitch in x: the band's devices and the two landings side by side
GAP_IN = 0.42       # capm to the gap line shared with the next row: capm spacing 0.84
BAND = 4.80         # device band between the caps: the landing needs 1.34 to capm both ways
BAND_RING = 1.50    # ring rows have no devices: TP and TN plates 1.2 apart (capm.2b)
SY = BAND + 2 * CU + 2 * GAP_IN      # core row pitch 8.14
SY_RING = BAND_RING + 2 * CU + 2 * GAP_IN
NCOL, NROW = 16, 8  # core sites
RING = 1
RING_PAD = 0.98     # ring rows sit 0.98 further out: a ring capm 1.82 from a core capm,
                    # 1.40 from the core plate's gap-line edge (Magic: capm to other
                    # met3 1.34; capm.2b: bottom plates 1.2 apart)
RING_SHEET_IN = 0.63   # a ring column's sheet ends 0.63 into the next site: 1.405 from
                       # the core capm there, 0.145 round its own (capm.3: 0.14)

# ---- the unit's band, y from the band's bottom (the TN capm's top edge)
Y_VSS = (0.0, 0.48)        # VSS rail (met1) over the p-tap
Y_PTAP = (0.08, 0.38)
TRK0, TRK_P, TRK_W = 0.66, 0.40, 0.26   # bit tracks (met2): 0.26 wide holds a via1
Y_NS = 1.60                # NMOS strip bottom; 1.4 tall, pull-down arm 0.42 tall
W_SW, W_PD, W_K, LG = 1.40, 0.42, 0.42, 0.15
Y_GBAR = (1.11, 1.38)      # NMOS gate bar (poly) with the ON contact
Y_LAND = 3.18              # switch-node landing centre (met3 0.5 square)
Y_PS = 3.52                # PMOS strip bottom (n-well 0.34 from the NMOS diffusion)
Y_NW = (3.34, 4.50)        # n-well strip (VOFF)
Y_KBAR = (4.02, 4.29)      # keeper gate bar (poly) with the VKP contact
Y_VKP = (4.00, 4.31)       # VKP rail (met1)
Y_VOFF = (4.45, 4.68)      # VOFF rail (met1): mcon's least enclosure, 0.02 under the TP plate
X_LAND = 1.40              # landing x (A side; B at SX - X_LAND): beside the NMOS strip.
                           # Over the A diffusion (2.0) it saves li but puts A's and B's
                           # pads 0.84 apart: more A-B coupling in all (tried)
XC = SX / 2                # site centre line
X_TP = X_LAND              # TP cap centre: its via3 straight over the A landing
X_TN = SX - X_LAND         # TN cap centre: its via3 straight under the B landing


def mirror_pair(d, fn):
    """Draw fn(x) and its image about the site centre line."""
    fn(lambda x: x)
    fn(lambda x: SX - x)


def draw_caps(d, band, dummy, sheet=False, short_plates=False):
    """A site's two MIMs, the band between them (y from 0 to band): the TN
    cap under the band, the TP cap over it. Each plate reaches the gap line
    (0.42 out) that it shares with the next row's plate of the same side.
    A real unit's top plate goes to a via3 near the band, where its met4 stub
    leaves for the landing; a dummy's top plate goes to a via3 on its own
    plate in the gap line (shorted); a ring dummy's (sheet=True) to a via3
    just inside the band, on the ring's VSS sheet, clear of the gap line
    where the TP and TN jumpers cross the ring."""
    for x0, y0, inner in ((X_TN, -CU, 0.0), (X_TP, band, band)):
        outer = y0 - GAP_IN if inner == 0.0 else y0 + CU + GAP_IN
        d.box("capm", x0 - CU / 2, y0, x0 + CU / 2, y0 + CU)
        # a plate reaches its gap line; a ring row's only encloses its capm
        # (capm.3), so that the ring faces the core with plate edges only
        far = outer if not short_plates else (y0 - 0.14 if inner == 0.0 else y0 + CU + 0.14)
        d.box("met3", x0 - CU / 2 - 0.14, inner + (0.14 if inner == 0.0 else -0.14),
              x0 + CU / 2 + 0.14, far)
        if dummy and sheet:
            vy = 0.35 if inner == 0.0 else band - 0.35     # via3 0.25 off the capm edge
            d.box("met3", x0 - 0.25, min(vy, inner) - 0.25, x0 + 0.25, max(vy, inner) + 0.25)
            d.sq("via3", x0, y0 + CU / 2, 0.2)
            d.sq("via3", x0, vy, 0.2)
            d.box("met4", x0 - 0.2, y0 + CU / 2, x0 + 0.2, vy)
            d.sq("met4", x0, y0 + CU / 2, 0.4)
            d.sq("met4", x0, vy, 0.4)
        elif dummy:
            d.sq("via3", x0, y0 + CU / 2, 0.2)
            d.sq("via3", x0, outer, 0.2)
            d.box("met4", x0 - 0.2, y0 + CU / 2, x0 + 0.2, outer)
            d.sq("met4", x0, y0 + CU / 2, 0.4)
            d.sq("met4", x0, outer, 0.4)
        else:
            vy = inner - 0.25 if inner == 0.0 else inner + 0.25
            d.sq("via3", x0, vy, 0.2)
            d.sq("met4", x0, vy, 0.4)
            # the stub at met4's minimum width: least overlap of the rails it crosses
            d.box("met4", x0 - 0.15, Y_LAND, x0 + 0.15, vy)


def draw_unit_band(d):
    """Devices and local wiring of one unit in its band (y from 0)."""
    xc = XC
    # ---- NMOS strip: diffusion = full-width switch part + pull-down arm
    ns, arm = Y_NS, Y_NS + W_PD
    xl, xr = xc - 0.855, xc + 0.855          # strip ends
    # gates (x): pull-down L, switch, pull-down R
    g_pdl, g_sw, g_pdr = xc - 0.565, xc - 0.075, xc + 0.415
    notch = xc - 0.34                        # 0.075 from the pull-down gate (poly to diff)
    d.box("diff", xl, ns, xr, arm)                       # 0.42 arm through the strip
    d.box("diff", notch, ns, SX - notch, ns + W_SW)      # switch part, 1.4 tall
    d.box("nsdm", xl - 0.125, ns - 0.125, xr + 0.125, ns + W_SW + 0.125)
    for g, top in ((g_pdl, arm + 0.13), (g_sw, ns + W_SW + 0.13), (g_pdr, arm + 0.13)):
        d.box("poly", g, Y_GBAR[0], g + LG, top)
    d.box("poly", g_pdl, Y_GBAR[0], g_pdr + LG, Y_GBAR[1])       # gate bar
    # ON contact on the bar at the centre line: licon, li, mcon
    gy = (Y_GBAR[0] + Y_GBAR[1]) / 2
    d.sq("licon", xc, gy, 0.17)
    d.box("npc", xc - 0.185, gy - 0.185, xc + 0.185, gy + 0.185)
    d.box("li", xc - 0.1, gy - 0.165, xc + 0.1, gy + 0.165)   # 0.17 from the A and B columns
    d.sq("mcon", xc, gy, 0.17)
    d.box("met1", xc - 0.13, gy - 0.145, xc + 0.13, gy + 0.145)

    def nside(f):
        # VSS source of the pull-down: licon, li down to the p-tap and rail
        vx = f(xl + 0.06 + 0.085)
        d.sq("licon", vx, ns + W_PD / 2, 0.17)
        d.box("li", vx - 0.085, Y_PTAP[0] + 0.065 - 0.08, vx + 0.085, ns + W_PD / 2 + 0.085 + 0.08)
        pty = (Y_PTAP[0] + Y_PTAP[1]) / 2
        d.sq("licon", vx, pty, 0.17)
        d.sq("mcon", vx, pty, 0.17)
        # A (or B): four licons in the 1.4 um part, li column, li strap to the landing
        ax = f(notch + 0.04 + 0.085)
        # two licons at the top of the 1.4 um part only: a shorter li column
        # faces the other node's column (A-B coupling) over less length
        for k in (2, 3):
            d.sq("licon", ax, ns + 0.06 + 0.085 + 0.34 * k, 0.17)
        d.box("li", ax - 0.085, ns + 0.06 + 0.34 * 2 - 0.08, ax + 0.085, Y_LAND + 0.085)
        lx = f(X_LAND)
        d.box("li", min(lx, ax) - 0.085, Y_LAND - 0.085, max(lx, ax) + 0.085, Y_LAND + 0.085)
        # landing stack: li pad, mcon, met1, via1, met2, via2, met3, via3 (met4 from the cap)
        d.box("li", lx - 0.085, Y_LAND - 0.175, lx + 0.085, Y_LAND + 0.175)
        d.sq("mcon", lx, Y_LAND, 0.17)
        d.sq("met1", lx, Y_LAND, 0.32)
        d.sq("via", lx, Y_LAND, 0.15)
        d.sq("met2", lx, Y_LAND, 0.37)
        d.sq("via2", lx, Y_LAND, 0.2)
        d.sq("met3", lx, Y_LAND, 0.5)
        d.sq("via3", lx, Y_LAND, 0.2)
        d.sq("met4", lx, Y_LAND, 0.4)
        # keeper drain: li up from the strap to the PMOS end licon
        kx = f(xc - 0.58 + 0.06 + 0.085)
        d.box("li", kx - 0.085, Y_LAND - 0.085, kx + 0.085, Y_PS + 0.21 + 0.085 + 0.08)
        d.sq("licon", kx, Y_PS + 0.21, 0.17)
    mirror_pair(d, nside)
    # ---- p-tap under the VSS rail (substrate contact of every unit)
    # (0.16 past the end contacts: a tap overlaps its contact by 0.12 one way)
    d.box("tap", xl - 0.1, Y_PTAP[0], xr + 0.1, Y_PTAP[1])
    d.box("psdm", xl - 0.225, Y_PTAP[0] - 0.125, xr + 0.225, Y_PTAP[1] + 0.125)
    # ---- PMOS keepers: A | KA | VOFF | KB | B, gates on VKP
    ps = Y_PS
    d.box("diff", xc - 0.58, ps, xc + 0.58, ps + W_K)
    d.box("psdm", xc - 0.58 - 0.125, ps - 0.125, xc + 0.58 + 0.125, ps + W_K + 0.125)
    kb_r = xc + 1.05                         # bar end beyond the B drain, with the VKP contact
    for g in (xc - 0.29, xc + 0.14):
        d.box("poly", g, ps - 0.13, g + LG, Y_KBAR[1])
    d.box("poly", xc - 0.29, Y_KBAR[0], kb_r, Y_KBAR[1])
    ky = (Y_KBAR[0] + Y_KBAR[1]) / 2
    kcx = kb_r - 0.08 - 0.085
    d.sq("licon", kcx, ky, 0.17)
    d.box("npc", kcx - 0.185, ky - 0.185, kcx + 0.185, ky + 0.185)
    d.box("li", kcx - 0.085, ky - 0.175, kcx + 0.085, ky + 0.175)
    d.sq("mcon", kcx, ky, 0.17)
    # VOFF source: licon, li up to the VOFF rail
    d.sq("licon", xc, ps + 0.21, 0.17)
    voy = (Y_VOFF[0] + Y_VOFF[1]) / 2
    d.box("li", xc - 0.085, ps + 0.21 - 0.085 - 0.08, xc + 0.085, voy + 0.085)
    d.sq("mcon", xc, voy, 0.17)
    # n-well tap (VOFF) at the A-side edge
    tx = 0.675
    d.box("tap", tx - 0.235, ps + 0.03, tx + 0.235, ps + 0.38)   # 0.15 past its contact
    d.box("nsdm", tx - 0.36, ps + 0.03 - 0.125, tx + 0.36, ps + 0.38 + 0.125)
    d.sq("licon", tx, ps + 0.205, 0.17)
    d.box("li", tx - 0.085, ps + 0.205 - 0.165, tx + 0.085, voy + 0.085)
    d.sq("mcon", tx, voy, 0.17)


# ---- common-centroid assignment of the 16 x 8 core sites
def assignment():
    """Return {(row, col): bit} for 127 units; the spare site is absent."""
    a = {}
    rest = {}
    for r in range(NROW):
        odd = [2 * j + (1 - r % 2) for j in range(8)]   # the non-bit-6 squares of row r
        even = [c for c in range(NCOL) if c not in odd]
        for c in even:
            a[(r, c)] = 6
        for j in (0, 2, 5, 7):
            a[(r, odd[j])] = 5
        j4 = (1, 6) if r in (0, 7, 3, 4) else (3, 4)
        for j in j4:
            a[(r, odd[j])] = 4
        rest[r] = [odd[j] for j in ((3, 4) if j4 == (1, 6) else (1, 6))]
    # rows r and 7-r are point images: column c maps to 15-c
    low = {(0, 7): 2, (1, 6): 2, (2, 5): 1}
    for (r1, r2), b in low.items():
        c3, cb = rest[r1]
        a[(r1, c3)] = 3
        a[(r1, cb)] = b
        a[(r2, NCOL - 1 - c3)] = 3
        a[(r2, NCOL - 1 - cb)] = b
    c3, c0 = rest[3][1], rest[3][0]
    a[(3, c3)] = 3
    a[(3, c0)] = 0
    a[(4, NCOL - 1 - c3)] = 3          # the spare is (4, 15 - c0)
    return a


def instance_names(a):
    """{(row, col): (bit, j)}: the site stands for schematic instance XB<bit>U<j>,
    j counting bit's sites in row-then-column order."""
    seen = {}
    names = {}
    for rc in sorted(a):
        b = a[rc]
        names[rc] = (b, seen.get(b, 0))
        seen[b] = seen.get(b, 0) + 1
    return names


def check_assignment(a):
    counts = [sum(1 for b in a.values() if b == i) for i in range(7)]
    if counts != [2 ** i for i in range(7)]:
        raise SystemExit("banlo_bank.py: bit counts %s" % counts)
    if len(a) != 127:
        raise SystemExit("banlo_bank.py: %d units placed" % len(a))


def main(argv):
    if db is None:
        raise SystemExit("banlo_bank.py: needs the klayout module: run it with $PYTHON_EXE")
    out = argv[1] if len(argv) > 1 else os.path.join("build", "gds", "banlo_bank.gds")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("banlo_bank")
    unit = ly.create_cell("banlo_bank_unit_site")
    dummy = ly.create_cell("banlo_bank_dummy_site")
    ring = ly.create_cell("banlo_bank_ring_site")
    edge = ly.create_cell("banlo_bank_edge_site")
    ud, dd, rd, td = Drawer(ly, unit), Drawer(ly, dummy), Drawer(ly, ring), Drawer(ly, top)
    draw_unit_band(ud)
    draw_caps(ud, BAND, dummy=False)
    draw_caps(dd, BAND, dummy=True)
    draw_caps(rd, BAND_RING, dummy=True, sheet=True, short_plates=True)
    draw_caps(Drawer(ly, edge), BAND, dummy=True, sheet=True)

    a = assignment()
    check_assignment(a)
    ncols = NCOL + 2 * RING
    nrows = NROW + 2 * RING
    width = ncols * SX
    # Rows: R = 0 and nrows-1 are the ring rows. Odd R upright (TN cap under
    # the band), even R flipped, so that equal plates of two rows meet.
    # The ring (rows 0 and nrows-1, columns 0 and ncols-1) is one met3 sheet on
    # VSS with its dummies' top plates on it: no ring plate loads TP or TN.
    pitch = [SY_RING + RING_PAD if R in (0, nrows - 1) else SY for R in range(nrows)]
    ybase = [sum(pitch[:R]) for R in range(nrows)]
    band_of = [BAND_RING if R in (0, nrows - 1) else BAND for R in range(nrows)]

    def flipped(R):
        return R % 2 == 0

    def ym(R, y):
        """Row R's local y (band bottom = 0, upright) in the top cell."""
        lo = ybase[R] + CU + GAP_IN + (RING_PAD if R == nrows - 1 else 0.0)
        if flipped(R):
            return ybase[R] + pitch[R] - (CU + GAP_IN) - (RING_PAD if R == 0 else 0.0) - y
        return lo + y

    def rbox(lay, R, x1, y1, x2, y2):
        td.box(lay, x1, ym(R, y1), x2, ym(R, y2))

    def place(cell, R, C):
        x = C * SX
        if flipped(R):
            t = db.Trans(db.Trans.M0, um(x), um(ym(R, 0.0)))
        else:
            t = db.Trans(um(x), um(ym(R, 0.0)))
        top.insert(db.CellInstArray(cell.cell_index(), t))

    row_bits = {}
    for R in range(nrows):
        for C in range(ncols):
            r, c = R - RING, C - RING
            if R in (0, nrows - 1):
                place(ring, R, C)
            elif C in (0, ncols - 1):
                place(edge, R, C)
            elif (r, c) in a:
                place(unit, R, C)
                row_bits.setdefault(r, set()).add(a[(r, c)])
            else:
                place(dummy, R, C)

    # ---- plates: a strap along each gap line joins a row of plate pairs;
    # the TP lines run to a met3 bus on the left, the TN lines to one on the
    # right, each crossing the ring's sheet on a met4 jumper
    # The buses are met4: the TN bus crosses every row's supply rails (met1)
    # on their way to the supply buses, and met4 sees them from twice met3's height
    tp_bus = (-2.0, -1.0)
    tn_bus = (width + 1.0, width + 2.0)
    lines = {"TP": set(), "TN": set()}
    for R in range(1, nrows - 1):
        b = band_of[R]
        lines["TN"].add(round(ym(R, -CU - GAP_IN), 4))
        lines["TP"].add(round(ym(R, b + CU + GAP_IN), 4))
    xj_tp, xj_tn = SX + 0.30, (ncols - 1) * SX - 0.30     # jumper via3s, 0.375 off the capm
    for y in lines["TP"]:
        td.box("met3", SX + 0.10, y - 0.2, (ncols - 2) * SX + X_TP + CU / 2 + 0.14, y + 0.2)
        td.box("met4", sum(tp_bus) / 2 - 0.2, y - 0.2, xj_tp + 0.2, y + 0.2)
        td.sq("via3", xj_tp, y, 0.2)
    tn_edge = (min(lines["TN"]), max(lines["TN"]))      # rows 1 and 8: plates on one side only
    for y in lines["TN"]:
        # an edge line (one row of plates, facing the ring) has its strap at
        # the capm enclosure, 0.4 wide: 0.62 further from the ring than a gap-line strap
        k = 0 if y not in tn_edge else (1 if y == tn_edge[0] else -1)
        y1, y2 = (y - 0.2, y + 0.2) if k == 0 else sorted((y + k * (GAP_IN - 0.14), y + k * (GAP_IN + 0.26)))
        td.box("met3", SX + X_TN - CU / 2 - 0.14, y1, (ncols - 1) * SX - 0.10, y2)
        yj = (y1 + y2) / 2       # the jumper keeps to the gap line, clear of the ring's stubs
        td.box("met4", xj_tn - 0.2, y - 0.2, sum(tn_bus) / 2 + 0.2, y + 0.2)
        td.box("met4", xj_tn - 0.2, min(y, yj) - 0.2, xj_tn + 0.2, max(y, yj) + 0.2)
        td.sq("via3", xj_tn, yj, 0.2)
    # the ring's VSS sheet: ring rows whole (plates and band), ring columns
    # between them; joined to the VSS bus (met2) on the right by via2s
    sheet = []
    for R in (0, nrows - 1):
        y1, y2 = ym(R, 0.0), ym(R, BAND_RING)          # the ring row's band
        sheet.append((min(y1, y2), max(y1, y2)))
    s_lo = min(ym(0, -CU - 0.14), ym(0, BAND_RING + CU + 0.14))
    s_hi = max(ym(nrows - 1, -CU - 0.14), ym(nrows - 1, BAND_RING + CU + 0.14))
    x_vss = tn_bus[1] + 0.6
    for y1, y2 in sheet:
        td.box("met3", 0.0, y1, x_vss + 0.2, y2)
        for k in range(3):
            vy = (y1 + y2) / 2 + 0.5 * (k - 1)
            td.sq("via2", x_vss, vy, 0.2)
            td.box("met2", x_vss - 0.15, vy - 0.145, x_vss + 0.15, vy + 0.145)
    # ring columns: a band-wide bar in each ring site joins its two plates; a
    # 0.8 um spine on the outer edge joins the bars and plates, so that a
    # jumper crosses little VSS met3, not a whole site
    for R in range(1, nrows - 1):
        rbox("met3", R, 0.0, 0.0, SX - RING_SHEET_IN, BAND)
        rbox("met3", R, width - SX + RING_SHEET_IN, 0.0, width, BAND)
    td.box("met3", 0.0, s_lo, 0.8, s_hi)        # over the plates' edge (0.635): one piece
    td.box("met3", width - 0.8, s_lo, width, s_hi)
    ylo, yhi = s_lo, s_hi
    td.box("met4", tp_bus[0], min(lines["TP"]) - 0.2, tp_bus[1], max(lines["TP"]) + 0.2)
    td.box("met4", tn_bus[0], min(lines["TN"]) - 0.2, tn_bus[1], max(lines["TN"]) + 0.2)

    # ---- per core row: supply rails, n-well strip, bit tracks and their vias
    xb_on = [tp_bus[0] - 0.6 - 0.55 * b for b in range(7)]     # bit buses (met1), left
    xb_sup = {"VSS": tn_bus[1] + 0.6, "VKP": tn_bus[1] + 1.3, "VOFF": tn_bus[1] + 2.0}   # met2
    bus_lo, bus_hi = ylo - 1.0, yhi
    for r in range(NROW):
        R = r + RING
        bits = sorted(row_bits[r], reverse=True)
        track = {b: TRK0 + TRK_P * k for k, b in enumerate(bits)}
        x_left = min(xb_on) - 0.3
        for b, ty in track.items():
            rbox("met2", R, x_left, ty, width, ty + TRK_W)
            td.sq("via", xb_on[b], ym(R, ty + TRK_W / 2), 0.15)
        for c in range(NCOL):
            if (r, c) not in a:
                continue
            b = a[(r, c)]
            xc = (c + RING) * SX + XC
            vy = track[b] + TRK_W / 2
            gy = (Y_GBAR[0] + Y_GBAR[1]) / 2
            rbox("met1", R, xc - 0.13, min(vy - 0.16, gy - 0.145), xc + 0.13, max(vy + 0.16, gy + 0.145))
            td.sq("via", xc, ym(R, vy), 0.15)
        rbox("nwell", R, 0.0, Y_NW[0], width, Y_NW[1])
        for name, (ya, yb) in (("VSS", Y_VSS), ("VKP", Y_VKP), ("VOFF", Y_VOFF)):
            xs = xb_sup[name]
            rbox("met1", R, 0.0, ya, xs + 0.2, yb)
            yb = max(yb, ya + 0.27)                 # a via1 pad (via.4a) at the bus end
            rbox("met1", R, xs - 0.2, ya, xs + 0.2, yb)
            vy = ym(R, (ya + yb) / 2)
            td.sq("via", xs, vy, 0.15)
            td.box("met2", xs - 0.15, vy - 0.15, xs + 0.15, vy + 0.15)
    # bit buses (met1) and supply buses (met2), down to the pin edge
    for b in range(7):
        td.box("met1", xb_on[b] - 0.15, bus_lo, xb_on[b] + 0.15, bus_hi)
    for name, xs in xb_sup.items():
        td.box("met2", xs - 0.15, bus_lo, xs + 0.15, bus_hi)

    # ---- port labels on metal in the top cell
    lab = {k: ly.layer(*v) for k, v in LABEL.items()}
    pin = {k: ly.layer(*v) for k, v in PIN.items()}

    def port(name, metal, x, y, w=0.3):
        top.shapes(lab[metal]).insert(db.Text(name, db.Trans(um(x), um(y))))
        top.shapes(pin[metal]).insert(db.Box(um(x - w / 2), um(y - w / 2), um(x + w / 2), um(y + w / 2)))

    # ---- switch-node labels (met3 landings): the schematic's names, so that
    # benches probe xbank.xb<i>u<j>.a and .b on the extracted bank. Bit i's
    # sites, in row-then-column order, stand for XB<i>U0, XB<i>U1, ...
    for (r, c), (i, j) in instance_names(a).items():
        R, x0 = r + RING, (c + RING) * SX
        for node, x in (("a", X_LAND), ("b", SX - X_LAND)):
            top.shapes(lab["met3"]).insert(
                db.Text("xb%du%d_%s" % (i, j, node), db.Trans(um(x0 + x), um(ym(R, Y_LAND)))))

    ymid = (ylo + yhi) / 2
    port("TP", "met4", sum(tp_bus) / 2, ymid, 0.8)
    port("TN", "met4", sum(tn_bus) / 2, ymid, 0.8)
    for b in range(7):
        port("ON%d" % b, "met1", xb_on[b], bus_lo + 0.3)
    for name, xs in xb_sup.items():
        port(name, "met2", xs, bus_lo + 0.3)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    bb = top.dbbox()
    print("banlo_bank: %d units, %.2f x %.2f um (%.0f um2) -> %s"
          % (len(a), bb.width(), bb.height(), bb.width() * bb.height(), out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
