#!/usr/bin/env python3
"""Write cells/banlo_bank.spice: the 7-bit switched-capacitor bank.

The bank is 127 identical units, bit i = 2**i units, each unit its own
instance (no m=) so that the kit's mismatch draws each one apart. The unit
subcircuit is written here once, with the reason for each size beside it.

Usage: python3 tools/gen_bank.py [OUTPUT]   (default cells/banlo_bank.spice)
       python3 tools/gen_bank.py --check [OUTPUT]: exit 1 if OUTPUT is not
       what the generator writes (the committed file is out of date)
"""

import os
import sys

BITS = 7

# Unit sizes (um). The reasons are carried into the cell's comments.
CU_WL = 1.25        # MIM side: 3.92 fF at tt (bankcap c_u_ff; the kit's card:
                    # 2 fF/um2 and 0.19 fF/um on sides 0.025 um short)
W_SW = 1.4          # switch width: targets unit Q >= 30 at ss_hot, C_off/C_u <= 0.33 at tt
W_PD = 0.42         # pull-down width: minimum; DC path only, the switch sets Q
W_K = 0.42          # keeper width: minimum
L_MIN = 0.15        # all devices at minimum L (a longer keeper adds channel C)
# Diffusions as drawn in layout/banlo_bank.py (the drawn bank, build/gds):
L_END = 0.29        # contacted end diffusion (VSS sources, keeper drains)
L_SH = 0.34         # switch node A (or B) between pull-down and switch gates:
L_ARM = 0.075       #   0.075 of it on the 0.42 pull-down arm (poly to diff
                    #   spacing), the rest at the switch's full 1.4 width
L_VOFF = 0.28       # keepers' shared VOFF source between their gates


def fmt(x):
    """Short decimal form of a size (no float noise)."""
    return ("%.5f" % (x + 1e-12)).rstrip("0").rstrip(".")


def unit_subckt():
    """The unit, with each device's reason beside it."""
    # switch node A (or B): one diffusion shared by the switch and a pull-down,
    # half of its area and perimeter given to each
    a_node = L_ARM * W_PD + (L_SH - L_ARM) * W_SW
    p_node = 2 * L_SH + W_PD + W_SW + (W_SW - W_PD)
    a_sh, p_sh = a_node / 2, p_node / 2
    a_pd = L_END * W_PD               # pull-down's own VSS source
    p_pd = 2 * (W_PD + L_END)
    a_k = L_END * W_K                 # keeper drain on A (or B)
    p_k = 2 * (W_K + L_END)
    a_kv = L_VOFF * W_K / 2           # keepers' shared VOFF source, half each
    p_kv = (L_VOFF + W_K)
    cu, wsw, wpd, wk, l = fmt(CU_WL), fmt(W_SW), fmt(W_PD), fmt(W_K), fmt(L_MIN)
    lines = [
        "* banlo_bank_unit: one switched unit, TP and TN sides.",
        "* Ports: TP TN (tank sides), ON (high = unit in), VSS, VOFF (off-node",
        "* level, about 1.1 V, also the keepers' n-well), VKP (keeper gate bias).",
        "* Off (ON low): A and B sit at VOFF through their keepers, so the switch",
        "* and pull-down junctions are reverse biased by VOFF (least capacitance)",
        "* and neither node floats. On (ON high): A and B are pulled to VSS and",
        "* joined by the switch; the pull-downs override the keepers (51 to 56 nA",
        "* each over the corners: design notes, Keeper current).",
        "* Drawn (layout/banlo_bank.py): VSS | pull-down | A | switch | B |",
        "* pull-down | VSS in one diffusion, the pull-downs on a 0.42 um arm of",
        "* the switch's 1.4 um diffusion, so A and B are each one shared",
        "* diffusion (half of its area and perimeter given to each device);",
        "* keepers A | KA | VOFF | KB | B in an n-well strip on VOFF.",
        "* Wire loads are not in this netlist: the bank is drawn, and its",
        "* extraction (build/extracted/banlo_bank.spice) carries them.",
        ".subckt banlo_bank_unit TP TN ON VSS VOFF VKP",
        "* MIM c0 is the top plate (capm), c1 the bottom plate (met3): bottom plate",
        "* on the tank side, so its plate parasitic lands in the fixed capacitance.",
        f"XCP A TP sky130_fd_pr__cap_mim_m3_1 w={cu} l={cu}"
        "   $ C_u 3.92 fF at tt (bankcap): 127 C_u = 0.50 pF a side",
        f"XCN B TN sky130_fd_pr__cap_mim_m3_1 w={cu} l={cu}"
        "   $ as XCP, TN side",
        f"XMS A ON B VSS sky130_fd_pr__nfet_01v8 w={wsw} l={l}"
        f" ad={fmt(a_sh)} as={fmt(a_sh)} pd={fmt(p_sh)} ps={fmt(p_sh)}"
        "   $ switch: 1.4 um, sized for unit Q 30 or more at ss_hot (1.62 V of gate drive); wider raises C_off/C_u",
        f"XMPA A ON VSS VSS sky130_fd_pr__nfet_01v8 w={wpd} l={l}"
        f" ad={fmt(a_sh)} as={fmt(a_pd)} pd={fmt(p_sh)} ps={fmt(p_pd)}"
        "   $ pull-down A: minimum, holds A at VSS against the keeper",
        f"XMPB B ON VSS VSS sky130_fd_pr__nfet_01v8 w={wpd} l={l}"
        f" ad={fmt(a_sh)} as={fmt(a_pd)} pd={fmt(p_sh)} ps={fmt(p_pd)}"
        "   $ pull-down B: as XMPA",
        f"XKA A VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w={wk} l={l}"
        f" ad={fmt(a_k)} as={fmt(a_kv)} pd={fmt(p_k)} ps={fmt(p_kv)}"
        "   $ keeper A: minimum, 51 to 56 nA from VKP; well on VOFF (R10); L=0.15 as",
        "*   a longer L adds channel capacitance at VSD about 0 (design notes, Bank item 2)",
        f"XKB B VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w={wk} l={l}"
        f" ad={fmt(a_k)} as={fmt(a_kv)} pd={fmt(p_k)} ps={fmt(p_kv)}"
        "   $ keeper B: as XKA",
        ".ends banlo_bank_unit",
    ]
    return lines


def bank_subckt():
    ports = "TP TN " + " ".join("ON%d" % i for i in range(BITS)) + " VSS VOFF VKP"
    lines = [
        "* banlo_bank: 127 units, bit i = 2^i units, each its own instance.",
        "* Ports: TP TN ON0..ON6 VSS VOFF VKP. ON_i high switches bit i's units",
        "* in (the drivers make ON_i = not (D_i and EN): code 0 is every unit in).",
        "* Assumes VOFF about 1.1 V from a low-impedance follower with its own",
        "* decap, and VKP = VOFF - VSG of a diode-connected pfet_01v8 0.42/0.15",
        "* (n-well on VOFF) carrying one keeper's current, with a decap on VKP.",
        ".subckt banlo_bank " + ports,
    ]
    for i in range(BITS):
        n = 2 ** i
        lines.append("* bit %d: %d unit%s" % (i, n, "" if n == 1 else "s"))
        for k in range(n):
            lines.append("XB%dU%d TP TN ON%d VSS VOFF VKP banlo_bank_unit" % (i, k, i))
    lines.append(".ends banlo_bank")
    return lines


def main(argv):
    args = argv[1:]
    check = "--check" in args
    args = [a for a in args if a != "--check"]
    out = args[0] if args else os.path.join("cells", "banlo_bank.spice")
    text = [
        "* GENERATED FILE: do not edit. Written by tools/gen_bank.py;",
        "* change the generator and run: python3 tools/gen_bank.py",
        "*",
        "* Banlo switched-capacitor bank: banlo_bank (7 bits, 127 units) and its",
        "* unit banlo_bank_unit. Kit devices only; sizes in um.",
        "*",
    ]
    text += unit_subckt()
    text.append("")
    text += bank_subckt()
    count = sum(1 for s in text if s.startswith("XB"))
    if count != 2 ** BITS - 1:
        raise SystemExit("gen_bank: wrote %d units, expected %d" % (count, 2 ** BITS - 1))
    body = "\n".join(text) + "\n"
    if check:
        try:
            with open(out) as f:
                same = f.read() == body
        except OSError:
            same = False
        if not same:
            print("gen_bank: %s is out of date; run python3 tools/gen_bank.py" % out)
            return 1
        return 0
    with open(out, "w") as f:
        f.write(body)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
