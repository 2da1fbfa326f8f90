* GENERATED FILE: do not edit. Written by tools/gen_bank.py;
* change the generator and run: python3 tools/gen_bank.py
*
* Banlo switched-capacitor bank: banlo_bank (7 bits, 127 units) and its
* unit banlo_bank_unit. Kit devices only; sizes in um.
*
* banlo_bank_unit: one switched unit, TP and TN sides.
* Ports: TP TN (tank sides), ON (high = unit in), VSS, VOFF (off-node
* level, about 1.1 V, also the keepers' n-well), VKP (keeper gate bias).
* Off (ON low): A and B sit at VOFF through their keepers, so the switch
* and pull-down junctions are reverse biased by VOFF (least capacitance)
* and neither node floats. On (ON high): A and B are pulled to VSS and
* joined by the switch; the pull-downs override the keepers (51 to 56 nA
* each over the corners: design notes, Keeper current).
* Drawn (layout/banlo_bank.py): VSS | pull-down | A | switch | B |
* pull-down | VSS in one diffusion, the pull-downs on a 0.42 um arm of
* the switch's 1.4 um diffusion, so A and B are each one shared
* diffusion (half of its area and perimeter given to each device);
* keepers A | KA | VOFF | KB | B in an n-well strip on VOFF.
* Wire loads are not in this netlist: the bank is drawn, and its
* extraction (build/extracted/banlo_bank.spice) carries them.
.subckt banlo_bank_unit TP TN ON VSS VOFF VKP
* MIM c0 is the top plate (capm), c1 the bottom plate (met3): bottom plate
* on the tank side, so its plate parasitic lands in the fixed capacitance.
XCP A TP sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25   $ C_u 3.92 fF at tt (bankcap): 127 C_u = 0.50 pF a side
XCN B TN sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25   $ as XCP, TN side
XMS A ON B VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.20125 as=0.20125 pd=1.74 ps=1.74   $ switch: 1.4 um, sized for unit Q 30 or more at ss_hot (1.62 V of gate drive); wider raises C_off/C_u
XMPA A ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.20125 as=0.1218 pd=1.74 ps=1.42   $ pull-down A: minimum, holds A at VSS against the keeper
XMPB B ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.20125 as=0.1218 pd=1.74 ps=1.42   $ pull-down B: as XMPA
XKA A VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7   $ keeper A: minimum, 51 to 56 nA from VKP; well on VOFF (R10); L=0.15 as
*   a longer L adds channel capacitance at VSD about 0 (design notes, Bank item 2)
XKB B VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7   $ keeper B: as XKA
.ends banlo_bank_unit

* banlo_bank: 127 units, bit i = 2^i units, each its own instance.
* Ports: TP TN ON0..ON6 VSS VOFF VKP. ON_i high switches bit i's units
* in (the drivers make ON_i = not (D_i and EN): code 0 is every unit in).
* Assumes VOFF about 1.1 V from a low-impedance follower with its own
* decap, and VKP = VOFF - VSG of a diode-connected pfet_01v8 0.42/0.15
* (n-well on VOFF) carrying one keeper's current, with a decap on VKP.
.subckt banlo_bank TP TN ON0 ON1 ON2 ON3 ON4 ON5 ON6 VSS VOFF VKP
* bit 0: 1 unit
XB0U0 TP TN ON0 VSS VOFF VKP banlo_bank_unit
* bit 1: 2 units
XB1U0 TP TN ON1 VSS VOFF VKP banlo_bank_unit
XB1U1 TP TN ON1 VSS VOFF VKP banlo_bank_unit
* bit 2: 4 units
XB2U0 TP TN ON2 VSS VOFF VKP banlo_bank_unit
XB2U1 TP TN ON2 VSS VOFF VKP banlo_bank_unit
XB2U2 TP TN ON2 VSS VOFF VKP banlo_bank_unit
XB2U3 TP TN ON2 VSS VOFF VKP banlo_bank_unit
* bit 3: 8 units
XB3U0 TP TN ON3 VSS VOFF VKP banlo_bank_unit
XB3U1 TP TN ON3 VSS VOFF VKP banlo_bank_unit
XB3U2 TP TN ON3 VSS VOFF VKP banlo_bank_unit
XB3U3 TP TN ON3 VSS VOFF VKP banlo_bank_unit
XB3U4 TP TN ON3 VSS VOFF VKP banlo_bank_unit
XB3U5 TP TN ON3 VSS VOFF VKP banlo_bank_unit
XB3U6 TP TN ON3 VSS VOFF VKP banlo_bank_unit
XB3U7 TP TN ON3 VSS VOFF VKP banlo_bank_unit
* bit 4: 16 units
XB4U0 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U1 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U2 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U3 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U4 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U5 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U6 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U7 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U8 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U9 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U10 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U11 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U12 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U13 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U14 TP TN ON4 VSS VOFF VKP banlo_bank_unit
XB4U15 TP TN ON4 VSS VOFF VKP banlo_bank_unit
* bit 5: 32 units
XB5U0 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U1 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U2 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U3 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U4 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U5 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U6 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U7 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U8 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U9 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U10 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U11 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U12 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U13 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U14 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U15 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U16 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U17 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U18 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U19 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U20 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U21 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U22 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U23 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U24 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U25 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U26 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U27 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U28 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U29 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U30 TP TN ON5 VSS VOFF VKP banlo_bank_unit
XB5U31 TP TN ON5 VSS VOFF VKP banlo_bank_unit
* bit 6: 64 units
XB6U0 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U1 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U2 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U3 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U4 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U5 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U6 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U7 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U8 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U9 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U10 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U11 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U12 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U13 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U14 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U15 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U16 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U17 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U18 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U19 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U20 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U21 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U22 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U23 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U24 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U25 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U26 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U27 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U28 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U29 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U30 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U31 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U32 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U33 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U34 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U35 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U36 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U37 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U38 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U39 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U40 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U41 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U42 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U43 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U44 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U45 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U46 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U47 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U48 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U49 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U50 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U51 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U52 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U53 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U54 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U55 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U56 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U57 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U58 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U59 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U60 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U61 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U62 TP TN ON6 VSS VOFF VKP banlo_bank_unit
XB6U63 TP TN ON6 VSS VOFF VKP banlo_bank_unit
.ends banlo_bank
