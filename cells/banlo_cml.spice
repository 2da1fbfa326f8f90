* banlo_cml: the macro's mission output, a two-stage CML buffer from the
* tank to the PLL divider's input: the clock pairs of its first divide-by-2
* (both latches, cml_latch_load in the benches).
*
* Ports: VDD VSS INP INN OUTP OUTN VBN VCMB
*   INP, INN   tank sides TP, TN, AC-coupled, so the tank's DC is not
*              disturbed; designed from 0.2 V of amplitude a side (0.8 V pp
*              differential, the least tank swing the main rows allow).
*   OUTP, OUTN differential CML output into the divider's clock pairs.
*   VBN        gate of the bias block's diode-connected nfet_01v8 W=4 L=0.5
*              carrying 50 uA; stage 1's tail is 30 such units, stage 2's 24
*              (1.5 and 1.2 mA by ratio; less where a tail runs near its
*              edge of saturation).
*   VCMB       stage 1's gate DC from a low-impedance follower, about 1.1 V
*              (1.0 V at the low end of the bias).
* Assumes: 1.62-1.98 V, -40 to 125 C; the load is the PLL divider's first
* CML divide-by-2 (both latches' clock pairs, 20 fF of wiring a side).
*
* Why two stages. The divider's clock pair steers its tail fully only when
* the clock's low level is under about VDD - 0.7 V (its source is pinned
* near 0.35 V at 1.62 V by the sense pair above it, so the off device must
* sit within a threshold of that) and the swing is at least about 0.45 V a
* side. Stage 1, the tank's only load, keeps a moderate swing with its
* drains high, so its pair stays out of triode and the tank's load stays
* small and steady; stage 2, whose gates sit near VDD, makes the swing and
* the low level the divider needs, and may go into triode at the strong
* corners without touching the tank. The one-stage buffer that failed, and
* the measured figures of this one at every corner: doc/design-notes.md,
* "CML buffer".
.subckt banlo_cml VDD VSS INP INN OUTP OUTN VBN VCMB
* ---- stage 1: the tank's only load
* input couplers: 7x7 um MIM, 103 fF by the kit's card (88-117 fF over the
* cap corners): about 6x the gate node's own capacitance, so about 6/7 of
* the tank's swing reaches the gate, and the tank sees the two in series
XCP INP GP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN INN GN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* gate bias: high-res poly 0.35/38 to VCMB, 38 kohm at tt by the kit's card
* (32-45 kohm over res corner and temperature); 0.35 um is the kit's
* narrowest high_po (least area and plate capacitance). Through the coupler
* it is most of the buffer's loss on the tank, so it is large; with the
* coupler it sets the high-pass corner near 35 MHz
XRBP GP VCMB VSS sky130_fd_pr__res_high_po w=0.35 l=38
XRBN GN VCMB VSS sky130_fd_pr__res_high_po w=0.35 l=38
* pair: lvt 10/0.15 a side, 2 fingers of 5 um. Small on purpose: the tank
* sees the coupler in series with the gate, about 14 fF a side; at 0.2 V a
* side the pair still steers most of the tail. Low threshold because with
* the gate DC at VCMB's low end (1.0 V) a standard pair's VGS leaves the
* tail no headroom at ss, -40 C
XM1 AN GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.450 as=2.900 pd=10.58 ps=21.16
XM2 AP GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.450 as=2.900 pd=10.58 ps=21.16
* loads: high-res poly 2.85/3.3, 510 ohm at tt by the kit's card (445-609
* ohm over res corner and temperature), straight to VDD with no common drop:
* the stage-1 drains stay high and the pair near saturation, so the tank's
* load stays near the one-stage buffer's; sized for about 0.45 V a side into
* stage 2 at the weakest corner (design target)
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
* of its current, so about 0.6 of its overdrive (square law), and stage 1's
* swing steers most of its tail; its gate load is on stage 1 only
XM3 OUTN AN TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.900 as=4.350 pd=21.16 ps=31.74
XM4 OUTP AP TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.900 as=4.350 pd=21.16 ps=31.74
* loads: high-res poly 2.85/5.0, 699 ohm at tt by the kit's card (606-835
* ohm over res corner and temperature): OUTP-OUTN 1.04 V pp or more, about
* 0.5 V a side, in the weakest case (ss_hot_caplow at the reduced bias,
* cml_block), over the divider clock pair's 0.45 V a side
XRL2P VT2 OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=5.0
XRL2N VT2 OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=5.0
* common drop: high-res poly 5.73/2.4, 205 ohm at tt by the kit's card
* (180-245 ohm), shared by both loads: puts the output's low level under
* about 0.9 V at 1.62 V, which the divider's off clock device needs (its
* source sits near 0.35 V, pinned by the sense pair above it)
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
