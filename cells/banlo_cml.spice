* banlo_cml: the macro's mission output, a two-stage CML buffer from the
* tank to the PLL divider's input: the clock pairs of its first divide-by-2
* (both latches, cml_latch_load in the benches).
*
* Ports: VDD VSS INP INN OUTP OUTN VBN VCMB
*   INP, INN   tank sides TP, TN (0.6-0.8 V DC, 0.2-0.4 V amplitude a side,
*              2.1-2.8 GHz); AC-coupled, so the tank's DC is not disturbed.
*   OUTP, OUTN differential CML output into the divider's clock pairs.
*   VBN        gate of the bias block's diode-connected nfet_01v8 W=4 L=0.5
*              carrying 50 uA; stage 1's tail is 30 such units, stage 2's 24
*              (1.5 and 1.2 mA by ratio; less where a tail runs near its
*              edge of saturation).
*   VCMB       about 1.1 V from a low-impedance follower: stage 1's gate DC.
* Assumes: 1.62-1.98 V, -40 to 125 C; the load is the PLL divider's first
* CML divide-by-2 (both latches' clock pairs, 20 fF of wiring a side).
*
* Why two stages. The divider's clock pair steers its tail fully only when
* the low output level is under about VDD - 0.7 V (its source is pinned
* near 0.35 V at 1.62 V by the sense pair above it, so the off device must
* sit within a threshold of that) and the swing is at least about 0.45 V a
* side. From a 0.8 V pp tank the one-stage buffer gave 0.65 V pp with its
* low level at 1.04 V (ss, 125 C, res low): the divider followed its clock
* and did not divide. A one-stage buffer with larger loads reaches it at the
* weak corners, but at res high its drains fall to 0.5 V, under its gates'
* 1.28 V peak: the input pair goes into triode and the tank sees 22-25
* instead of 33 kohm. So stage 1 (the only tank load) keeps a moderate swing
* with its drains high, and stage 2, whose gates sit near VDD, makes the
* swing and the low level the divider needs; stage 2 may go into triode at
* the strong corners without touching the tank.
*
* Input: 100 fF MIM couplers into 40 kohm poly to VCMB (high-pass corner near
* 35 MHz). Stage-1 pair: low-threshold nfet, because with the gate DC at
* VCMB (1.0 V at the low end of the bias) an nfet_01v8 pair's VGS at 0.75 mA
* leaves the tail under 0.1 V at ss, -40 C; the lvt pair leaves about 0.2 V.
*
* Measured (cml_block: a half-tank source levelled to 0.8 V pp at INP-INN,
* the divider's first latch pair as load, 2.2 and 2.8 GHz at nominal and
* reduced bias (reference 40 uA, VCMB 1.0 V), 2.44 GHz at nominal; 8
* fixed-seed mismatch samples a corner, this schematic). Runs:
* `signoff sim signoff/banlo.toml cml_block --corner tt,ss_hot,ss_cold,ff_cold
* --samples 8 -j 2` and the crossings (`signoff sim benches/crossings.toml
* cml_block --corner ff_hot_low,ss_hot_caplow,ff_cold_caphigh --samples 8`,
* doc/runs/crossings/cml_block.txt):
*   corner          OUTP-OUTN, V pp     divides  tank load a side   CML current
*                   nominal / reduced   by 2     (2.44 GHz, 0.2 V)  (2.44 GHz)
*   tt              1.510 / 1.243       every    14.1-14.3 fF, 32.4-33.1 kohm  2.47-2.65 mA
*   ss_hot          1.489 / 1.285       every    14.2-14.3 fF, 32.3-33.0 kohm  2.34-2.45 mA
*   ss_cold         1.611 / 1.327       every    14.8-15.0 fF, 30.5-31.3 kohm  2.37-2.56 mA
*   ff_cold         1.366 / 1.110       every    13.8-14.0 fF, 32.7-33.5 kohm  2.52-2.74 mA
*   ff_hot_low      1.267 / 1.065       every    13.5 fF, 34.7-35.2 kohm       2.49-2.63 mA
*   ss_hot_caplow   1.253 / 1.044       every    13.1 fF, 33.6-34.1 kohm       2.37-2.49 mA
*   ff_cold_caphigh 1.695 / 1.399       every    15.2-15.4 fF, 30.9-31.9 kohm  2.50-2.72 mA
* (swings: the smallest one-period pp of any case and sample; "every": no
* input edge off a divide-by-2 in any case or sample, div_miscount 0.)
* Small-signal input (cmlcap, nominal seed, the four locked corners):
* 14.2-15.0 fF and 28.1-31.2 kohm a side, 14.0-14.7 fF at the reduced bias.
.subckt banlo_cml VDD VSS INP INN OUTP OUTN VBN VCMB
* ---- stage 1: the tank's only load
* input couplers: 7x7 um MIM, about 100 fF (89-117 fF over the cap corners);
* small against the tank side (0.7-1.05 pF) yet 2x the pair's gate load
XCP INP GP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN INN GN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* gate bias: about 40 kohm high-res poly to VCMB (0.35 um, the kit's narrowest
* high_po width: least area and plate capacitance); 40 rather than 20 kohm
* raises the parallel resistance the tank sees from about 20 to 31 kohm
XRBP GP VCMB VSS sky130_fd_pr__res_high_po w=0.35 l=38
XRBN GN VCMB VSS sky130_fd_pr__res_high_po w=0.35 l=38
* pair: lvt 10/0.15 a side, 2 fingers of 5 um. Small on purpose: the tank
* sees the coupler in series with the gate, about 14 fF a side; at 0.2 V a
* side the pair still steers most of the tail (30/0.15 gave 35 fF for 10%
* more swing)
XM1 AN GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.450 as=2.900 pd=10.58 ps=21.16
XM2 AP GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.450 as=2.900 pd=10.58 ps=21.16
* loads: high-res poly 2.85/3.3, about 520 ohm (435-618 ohm over res corner
* and temperature), straight to VDD with no common drop: the stage-1 drains
* (low level by I x R about VDD - 0.75 V at res high, 125 C) stay near
* saturation, so the tank's load stays near the one-stage buffer's
* (30.5-35.2 against 33-36 kohm a side, cml_block), while the swing into
* stage 2 is about 0.45 V a side at the weakest corner
XRLP VDD AP VSS sky130_fd_pr__res_high_po w=2.85 l=3.3
XRLN VDD AN VSS sky130_fd_pr__res_high_po w=2.85 l=3.3
* estimated wire load: the stage-1 outputs to stage 2's gates, about 15 um
* of met1 at 0.2 fF/um with fringe
CWAP AP VSS 3f
CWAN AN VSS 3f
* tail: 30 units of the bias diode's own nfet_01v8 W=4 L=0.5, 1.5 mA by
* ratio; each its own instance, so mismatch draws apart as in layout
XT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT6 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT8 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT9 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT10 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT11 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT12 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT13 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT14 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT15 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT16 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT17 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT18 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT19 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT20 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT21 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT22 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT23 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT24 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT25 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT26 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT27 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT28 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT29 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT30 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- stage 2: drives the divider's latch pair; sees only stage 1
* pair: lvt 20/0.15 a side, 4 fingers of 5 um: twice stage 1's width at 0.8
* of its current, about 0.6 of its overdrive, so stage 1's 0.45 V a side steers
* most of its tail at the weakest corner; its gate load is on stage 1 only
XM3 OUTN AN TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.900 as=4.350 pd=21.16 ps=31.74
XM4 OUTP AP TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.900 as=4.350 pd=21.16 ps=31.74
* loads: high-res poly 2.85/5.0, about 713 ohm (596-852 ohm): with 1.0 mA
* (the weakest corner at reduced bias) a 0.5 V swing a side, the divider's
* clock pair wants at least about 0.45 V a side to steer its tail fully
XRL2P VT2 OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=5.0
XRL2N VT2 OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=5.0
* common drop: high-res poly 5.73/2.4, about 209 ohm shared by both loads:
* puts the output's low level at or under about 0.9 V at 1.62 V, which the
* divider's off clock device needs (its source sits near 0.35 V, pinned by
* the sense pair above it); a 0.97 V low level left the divider following
* its clock (one-stage buffer, ss, 125 C, res low, reduced bias)
XRCM2 VDD VT2 VSS sky130_fd_pr__res_high_po w=5.73 l=2.4
* tail: 24 units of the bias diode's device, 1.2 mA by ratio
XU1 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU6 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU8 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU9 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU10 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU11 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU12 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU13 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU14 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU15 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU16 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU17 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU18 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU19 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU20 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU21 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU22 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU23 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU24 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends banlo_cml
