* banlo_core: NMOS cross-coupled LC core, top-fed, with its thin-oxide fill.
* Ports: VDD VSS TP TN CT VBP VBC EN
*   TP, TN  tank sides (the bench's lumped inductor runs TP-CT-TN)
*   CT      inductor centre tap, fed from the PMOS tail above
*   VBP     tail gate bias from banlo_bias (at VDD while EN is low); the tail
*           takes it through a filter (below)
*   VBC     tail cascode gate bias from banlo_bias; filtered like VBP
*   EN      1.8 V CMOS enable; low opens the tail's series switch
* The tail is cascoded and copies a cascoded reference of the same fingers,
* so its current, and with it the swing, barely moves with VDD: the swing's
* effect on the tank's capacitance was the largest term of the pushing.
* The tank's common mode is the pair's own VGS (about 0.65 V), not VDD: no
* junction or oxide on TP or TN sees VDD. The fixed capacitance that sets the
* tuning span is thin oxide held in accumulation against VSS.
.subckt banlo_core VDD VSS TP TN CT VBP VBC EN
* --- cross-coupled pair: 14 fingers of 5 um each side, 0.55 mA a side: a
* small-signal loop gain of 3 or more at ss_hot, code 0, with the bank's loss
* (R9; corecap); L minimum for the least capacitance per mS.
XM1 TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=18.1 ps=20.7
XM2 TN TP VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=18.1 ps=20.7
* --- PMOS tail: 44 fingers of the bias block's low-threshold 16/1
* reference finger (eight of them at 200 uA: same finger, same VSD through
* the cascode, so the ratio holds), 1.1 mA, 25 uA a finger. 1.1 mA: the
* tank is voltage-limited (D5), so the current is the least that keeps the
* loop gain at ss_hot over 3 (design notes, pushing after the drawn bank).
* L = 1 um, not 0.5: the tail's output conductance carries the supply into
* its current, since the cascode passes a few percent of each supply change
* to the tail's drain; an 8/0.5 finger near its saturation edge let the
* current move 1.8% from 1.80 to 1.62 V at ff_cold, and the frequency with
* it (design notes, pushing by path, D20). 44 fingers of the 8/0.5
* finger's W/L, so each carries half its current: a VSG 55 to 85 mV lower,
* which with the low threshold keeps the reference's own current sink in
* saturation at 1.62 V.
XMT NC VBPF NS VDD sky130_fd_pr__pfet_01v8_lvt w=704 l=1 nf=44 ad=101.9 as=110.7 pd=115.1 ps=124.7
* --- tail cascode: 44 low-threshold 8/0.5 fingers (eight in the bias
* block's reference), gate on VBC (XRBC's drop under VBP), so the tail sees
* about 0.3 to 0.45 V across it whatever VDD; its n-well on its own source.
* Short L, for the least VSG: it keeps about 0.4 V across itself at 1.62 V
* at ss_cold (CT about 0.8 V; 0.42 V at ss_hot); 44 fingers for 25 uA a
* finger, the reference cascode's density.
XMC CT VBCF NC NC sky130_fd_pr__pfet_01v8_lvt w=352 l=0.5 nf=44 ad=50.96 as=55.36 pd=57.56 ps=62.34
* --- series enable switch between VDD and the tail source: wide and short so
* that it drops some 30 mV at 1.1 mA (31 mV at ff_cold, 1.80 V, scratch
* operating point) and turns the tail on within a few ns while VBP and VBC
* stay where they are (R5). Its gate drive is VDD, so its drop grows at low
* VDD (34 mV at 1.62 V); the reference leg carries a 4/22 replica of it at
* the same current density, whose drop grows alike, so the two cancel in
* the tail's VSG.
XMS NS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=110 l=0.15 nf=22 ad=15.95 as=17.32 pd=28.6 ps=31.72
* --- EN inverter for the switch gate: sized to swing the 110 um gate
* (about 0.2 pF) in under 1 ns.
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- CT decoupling: PMOS in accumulation (gate on CT, diffusion and n-well on
* VSS), 8 x 6/2 um, about 0.9 pF: shorts the second harmonic at CT.
XDC1 VSS CT VSS VSS sky130_fd_pr__pfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.35 pd=13.2 ps=15.9
* --- fixed fill on each tank side: PMOS in accumulation (gate on the tank
* node, p+ diffusion and n-well on VSS), about 31 fF a 4/1 um finger at the
* tank's 0.75 V common mode; moves -4%/+3% over the corners there, against
* the MIM's +27/-23%; Q about 90 at 2.44 GHz (R1). 7 fingers (about 0.22 pF):
* the drawn bank brought 110 to 130 fF a side of fixed wiring and off-unit
* capacitance that its schematic estimate lacked, and the fill gives that
* back, which keeps the bank's share of the tank and the coverage margin
* (design notes, frequency plan). TN's fill is 2.4 um narrower: the drawn
* bank puts about 20 fF more fixed capacitance on TN, and the sides stay
* balanced.
XFP VSS TP VSS VSS sky130_fd_pr__pfet_01v8 w=28 l=1 nf=7 ad=4.06 as=4.64 pd=8.2 ps=9.3
XFN VSS TN VSS VSS sky130_fd_pr__pfet_01v8 w=25.6 l=1 nf=7 ad=3.71 as=4.29 pd=7.8 ps=8.9
* --- tail gate filter (D11): the tail's gate VBPF follows VBP through 800
* kohm with about 6 pF to VDD, a 33 kHz corner. Without it the bias block's
* noise (most of it the IBIAS diode's) and any noise on the IBIAS reference
* reach the tail at x5.5 of the reference leg, and the voltage-limited tank
* turns the tail current into frequency: on its own over the phase-noise
* row at 1 MHz (design notes, D11). At 1 MHz the filter passes about 1/30 of
* that; its own resistor's noise current into the 6 pF sets what is left
* (4 kT / R into 1/(w C)), which is why C is large and R follows from it.
* resistor: high-res poly 0.35 um wide, about 2280 squares (800 kohm)
XRF VBP VBPF VSS sky130_fd_pr__res_high_po w=0.35 l=800
* decap to VDD: low-threshold PMOS gate capacitance (gate VBPF, diffusion
* and n-well on VDD): the tail's VSG inverts it (3.7 to 5.8 fF/um2, where a
* standard pfet, near its threshold, gives 2.5), 60/20 um in six 10 um
* fingers (the models bin L up to 20 um), 4.5 to 7 pF, with the tail's own
* gate (704 um2, channel and well on VDD at AC, a few pF more) beside it:
* the 16/1 tail's higher gm needs it all (a 20/20 um decap left the tail's
* noise term 6 dB worse; design notes, pushing by path); referred to VDD so
* that the tail's VSG, not its gate, holds against supply steps
* (supply_step bench)
XCF VDD VBPF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 nf=6 ad=8.7 as=10.15 pd=17.4 ps=20.3
* wake bypass: a transmission gate across XRF, on while EN is low and for
* about 0.3 us after EN rises, so that VBPF follows VBP out of sleep as fast
* as VBP itself allows (the bias block's 200 uA leg pulls the filtered gate
* from VDD through it) and the filter closes once the bias has settled.
* Small, so that the charge each device injects as it opens (opposite signs,
* partly cancelling) moves VBPF and VBCF by about a millivolt or less;
* low-threshold PMOS so that it still conducts with VBP near 0.9 V (ss,
* -40 C, 1.62 V).
XBN VBP BYP VBPF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP VBP FLT VBPF VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the cascode's gate VBCF takes VBC through the same kind of filter: with
* VBP's filter alone, the bias block's noise still reached the tail through
* VBC (the tail lets its cascode's gate through at about 1/r_o; design
* notes, D11). 800 kohm and 40/10 um of low-threshold PMOS (VSG about 1 V:
* about 2.5 pF), a 80 kHz corner; this path's gain is some thirty times
* under the tail gate's, so the resistor's own noise matters less here. Its
* bypass is the same as VBP's.
XRC VBC VBCF VSS sky130_fd_pr__res_high_po w=0.35 l=800
XCC VDD VBCF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=10 nf=4 ad=5.8 as=7.0 pd=11.2 ps=13.4
XBN2 VBC BYP VBCF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP2 VBC FLT VBCF VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the bypass's timer: EN charges DLY through 800 kohm of high-res poly into
* a PMOS gate of 10/10 um to VDD (inverted over the whole rise to the
* inverter's threshold, so its capacitance holds, which an NMOS gate to VSS
* does not: design notes, D11), about 0.3 us, discharged at once by ENB
* while EN is low; an inverter with long devices (little shoot-through as
* DLY rises slowly) gives BYP, a minimum inverter FLT. 0.3 us rather than
* less: the bias block's own wake transient (some 45 ns; wake bench) must be
* over when the filter closes, or its rest would settle with the filter's
* time constant of some microseconds.
XRD EN DLY VSS sky130_fd_pr__res_high_po w=0.35 l=800
XCD VDD DLY VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDR DLY ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID1P BYP DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID1N BYP DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID2P FLT BYP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XID2N FLT BYP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- estimated wire load: the TP and TN straps from the core to the bank
* and the pads of the inductor, about 40 fF a side on met4/met5 (estimate:
* 200 um of 3 um wide top metal at about 0.07 fF/um, doubled for fringe).
CWP TP VSS 40f
CWN TN VSS 40f
.ends banlo_core
