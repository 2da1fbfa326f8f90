* banlo_bias: bias generator for the Banlo DCO.
* Ports: VDD VSS IBIAS EN VBP VBC VBN VOFF VKP VCMB
*   IBIAS  50 uA reference current into the macro (sunk by an NMOS diode,
*          which stays on while EN is low)
*   EN     1.8 V CMOS enable; low puts the whole macro to sleep
*   VBP    core tail gate: the gate of a cascoded low-threshold reference
*          of 8 of the tail's 16/1 fingers at 200 uA; at VDD while EN is low
*   VBC    core tail cascode gate, the drop of XRBC under VBP (about 0.29 V
*          at tt, 0.35 V at ss_hot); at VDD while EN is low
*   VBN    CML tail gate: a 4/0.5 NMOS diode at 50 uA; pulled to VSS while EN
*          is low, which turns the CML off
*   VOFF   about 1.1 V from a PMOS source follower with its own decap: the
*          bank's off nodes and keeper n-wells (R2, R7, R10)
*   VKP    bank keeper gate: VOFF less the VSG of a keeper replica at the
*          keeper current (about 55 nA a keeper, a copy of IBIAS)
*   VCMB   about 1.1 V from a second follower: the CML input bias
* No output is a divided VDD.
* Sleep (EN low, D1, D9): the reference leg's NMOS sink is opened and VBP is
* pulled to VDD, so the core tail and every PMOS copy of the reference (VBN,
* VR, VOFF and VCMB legs) are off, each copy behind its own switch on ENB
* (a low-threshold copy with its gate at VDD still leaks); VR falls to VSS,
* the followers then let VOFF and VCMB fall toward VSS, and VKP follows VOFF
* down, so the keepers (source VOFF) carry no current against the bank's on
* pull-downs. Only the IBIAS diode conducts, and leakage (sleep bench;
* figures in the design notes, D22).
* Wake (R5): VBP is pulled from VDD by a 200 uA leg (eight reference
* fingers), not by a 50 uA one, and the core tail is switched by its series
* device as VBP settles; VOFF then rises at 50 uA into its decap and the
* bank's off nodes follow through their keepers (about 55 nA each). The
* IBIAS node (about 11 pF of gate on the 50 uA diode) is kicked at EN: the
* leg sink's channel charge as its drain rises when XMN1S closes, then the
* VKP stack's as VKP rises with VOFF; the leg relaxes with some 45 ns and
* the tank's swing and frequency settle with it (wake bench).
.subckt banlo_bias VDD VSS IBIAS EN VBP VBC VBN VOFF VKP VCMB
* --- reference: IBIAS into a wide, long NMOS diode: low overdrive (its
* copies stay in saturation with 0.15 V across them) and low output
* conductance, so the copies do not move with VDD.
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=16.6 ps=33.2
* --- VBP and VBC: four copies of IBIAS (200 uA) pull through a 4/22 replica
* of the core's enable switch, eight of the tail's 16/1 low-threshold
* reference fingers (gate VBP) and their cascode (eight of the tail
* cascode's 8/0.5 fingers, gate VBC), then a poly resistor from VBP down to
* VBC: the resistor's drop, plus the difference of the two fingers' VSG,
* sets the reference fingers' and the tail's VSD alike, so the reference
* copies the tail at every corner and supply. 200 uA rather than 50: on EN
* the leg pulls VBP and VBC from VDD, and through the core's wake bypass the
* tail's filtered gates: about 16 pF in all (the reference's and the tail's
* gates, the two decaps here and the core's filter capacitors; 10.7 pF
* before the 16/1 tail, when the tank started about 22 ns after EN: wake
* bench, ss_hot), so the tank starts later, some 30 ns after EN by that
* ratio (R5; startup bench).
* four 32/4 sinks in one device: 16 um fingers as in the IBIAS diode (the
* models bin by finger width), so the copy ratio is exactly 4
XMN1 N1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=4 nf=8 ad=18.56 as=23.2 pd=66.3 ps=82.9
* sleep switch in the sink: opens the leg with EN low; 8/0.15 drops about
* 20 mV at 200 uA, against the sink's 0.15 V or more of headroom
XMN1S VBC EN N1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
* VBP to VBC: 4.1 squares of 2.85 um high-res poly, about 1.44 kohm by the
* kit's card at tt (0.29 V at the leg's 200 uA) and about 1.7 kohm at ss_hot
* (res high, 125 C: 0.346 V measured, wake bench): the drop that holds the
* tail and its cascode both in saturation at 1.62 V
XRBC VBP VBC VSS sky130_fd_pr__res_high_po w=2.85 l=11.4
* replica of the core's enable switch at the leg's 4/22 share of the tail:
* 20/0.15 against the core's 110/0.15
XMPS S1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
* eight reference fingers, the tail's own 16/1 low-threshold finger at 25 uA:
* L = 1 for the output conductance that the tail needs against the supply
* (design notes, pushing by path), eight so that the current density, and
* so VSG, is the tail's
XMP1 X1 VBP S1 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=18.56 as=23.2 pd=66.3 ps=82.9
* their cascode, eight of the tail cascode's 8/0.5 fingers (the core's 44 at
* 1.1 mA: the same 25 uA a finger)
XMPC VBP VBC X1 X1 sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9
* sleep pull-up: holds VBP (and VBC through the resistor) at VDD with EN
* low; minimum size, it only has to win against leakage
XMPU VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VBP and VBC decaps to VDD: PMOS gate capacitance, 20/2 um each, about
* 0.35 pF: they hold the tail's gates against the kick of enabling.
XCBP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=3.5 pd=7.2 ps=8.6
XCBC VDD VBC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=3.5 pd=7.2 ps=8.6
* --- VBN leg: a copy of two reference fingers (gate VBP) sources about
* 50 uA through an enable switch into the CML's 4/0.5 reference diode; with
* EN low a pull-down holds VBN at VSS.
XMP2 P2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=16.58 ps=33.16
XMP2S VBN ENB P2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* EN inverter: it drives about 18 um of switch gate (XMP2S, XMN2D and the
* three copies' source switches, about 30 fF): 2/0.15 pull-down, so the
* switches close within about 0.2 ns of EN rising; 2/0.15 pull-up, since
* opening them (sleep) is not timed.
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- level for the followers: a copy of two reference fingers (50 uA) into a
* wide NMOS diode near weak inversion, about 0.5 V; the followers add a PMOS
* VSG on top of it. Each 50 uA copy (XMP2 to XMP5) is two of the 16/1
* fingers at 25 uA, the reference's density.
* source switch (gate ENB) of each 50 uA copy (VR, VOFF, VCMB legs): one 5 um
* finger of the reference's replica switch XMPS (20/0.15 at 200 uA), so each
* copy sits under the same 20 mV as the reference fingers and copies them
* more exactly than from VDD itself; with EN low it opens the copy, whose
* low-threshold fingers (gate VBP at VDD) leak without it (D9): a stack of
* two off devices.
XMS3 S3 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3 VR VBP S3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=16.58 ps=33.16
XMN3 VR VR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.0 pd=11.2 ps=13.4
* --- VOFF: a copy of the reference fingers (50 uA) pulls up; a wide 40/0.5 PMOS
* source follower with its gate on VR sinks; VOFF = VR + VSG, about 1.1 V,
* 1/gm about 1 kohm, with the decap below for the code steps (R7).
XMS4 S4 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4 VOFF VBP S4 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=16.58 ps=33.16
XMF4 VSS VR VOFF VOFF sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.0 pd=11.2 ps=13.4
* VOFF decap: NMOS gate capacitance in inversion, 40/4 um, about 5 pF.
XCOF VSS VOFF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=7.0 pd=11.2 ps=13.4
* --- VKP: the keepers' gate, VOFF less the VSG of a replica of 40 bank
* keepers that carries a same-geometry copy of IBIAS: about 55 nA a keeper.
* The level: the slowest bit-6 node back within 0.75 us under mismatch at
* ss_cold (a weak-inverted keeper's current spreads as exp(dVT/(n UT))),
* against the off unit's parallel resistance (the keeper's conductance is
* about I/UT) and C_off/C_u at ff_cold, which grows with the keeper's
* inversion (design notes, keeper current). The current comes from VOFF, so
* with EN low (VOFF at VSS) the leg and the keepers carry nothing.
* Copy of IBIAS: ten fingers of the IBIAS diode's own 16/4 geometry in
* series, gate IBIAS: MOS in series under one gate add their lengths, so the
* stack carries one finger's 25 uA / 10 with no width or length ratio that
* the corners can move (flat within 5% over the corners). Headroom: VKP 0.53
* V or more against about 0.15 V that the stack needs.
XMNK1 VKP IBIAS KS1 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.6 ps=16.6
XMNK2 KS1 IBIAS KS2 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.6 ps=16.6
XMNK3 KS2 IBIAS KS3 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.6 ps=16.6
XMNK4 KS3 IBIAS KS4 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.6 ps=16.6
XMNK5 KS4 IBIAS KS5 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.6 ps=16.6
XMNK6 KS5 IBIAS KS6 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.6 ps=16.6
XMNK7 KS6 IBIAS KS7 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.6 ps=16.6
XMNK8 KS7 IBIAS KS8 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.6 ps=16.6
XMNK9 KS8 IBIAS KS9 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.6 ps=16.6
XMNK10 KS9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.6 ps=16.6
* replica: 40 separate bank keepers (0.42/0.15, single finger, the unit's
* own junctions, n-well on VOFF), diode-connected: single fingers because the
* kit's corner shift of a multi-finger device differs from a single finger's
* (design notes, D22); separate devices so that the replica
* averages 40 mismatch draws; 40 so that the leg's 2.2 uA needs only ten
* stack fingers and takes little of the VOFF follower's 50 uA.
XMKR1 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR2 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR3 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR4 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR5 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR6 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR7 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR8 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR9 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR10 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR11 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR12 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR13 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR14 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR15 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR16 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR17 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR18 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR19 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR20 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR21 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR22 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR23 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR24 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR25 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR26 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR27 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR28 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR29 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR30 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR31 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR32 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR33 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR34 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR35 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR36 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR37 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR38 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR39 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XMKR40 VKP VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
* VKP decap to VOFF: PMOS gate capacitance 8/2 um, about 0.15 pF, so that the
* keepers' gates follow VOFF and hold against the kick of a code step.
XCKP VOFF VKP VOFF VOFF sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.4 pd=3.2 ps=3.9
* --- VCMB: a second follower like VOFF's, 50 uA, for the CML input bias.
XMS5 S5 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP5 VCMB VBP S5 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=16.58 ps=33.16
XMF5 VSS VR VCMB VCMB sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.0 pd=11.2 ps=13.4
* VCMB decap: NMOS gate capacitance 10/4 um, about 1.3 pF.
XCCM VSS VCMB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=1.74 pd=3.6 ps=4.3
.ends banlo_bias
