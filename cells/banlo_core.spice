* banlo_core: NMOS cross-coupled LC core, top-fed, with its thin-oxide fill.
* Ports: VDD VSS TP TN CT VBP VBC EN
*   TP, TN  tank sides (the bench's lumped inductor runs TP-CT-TN)
*   CT      inductor centre tap, fed from the PMOS tail above
*   VBP     tail gate bias from banlo_bias (kept biased while EN is low)
*   VBC     tail cascode gate bias from banlo_bias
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
* (R9; 3.27 with the extracted bank); L minimum for the least capacitance
* per mS.
XM1 TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=18.1 ps=20.7
XM2 TN TP VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=18.1 ps=20.7
* --- PMOS tail: 22 fingers of the bias block's low-threshold 8/0.5
* reference finger (four of them at 200 uA: same finger, same VSD through
* the cascode, so the ratio holds), 1.1 mA. The tank is voltage-limited
* (design notes, D5): at 24 fingers (1.2 mA) pushing was 19.3 MHz/V at
* ff_cold against the 20 limit, at 22 fingers 18.1 and the loop gain at
* ss_hot 3.27 (20 fingers: 16.4 and 3.02). Low threshold and 8 um fingers
* for a small VSG, which keeps the reference's own current sink in
* saturation at 1.62 V.
XMT NC VBP NS VDD sky130_fd_pr__pfet_01v8_lvt w=176 l=0.5 nf=22 ad=25.48 as=27.68 pd=28.78 ps=31.17
* --- tail cascode: the same finger, gate on VBC (about 0.35 V under VBP), so
* the tail sees 0.3 to 0.38 V across it whatever VDD; its n-well on its own
* source. It leaves 0.5 V or more across itself at 1.62 V with CT at 0.76 V.
XMC CT VBC NC NC sky130_fd_pr__pfet_01v8_lvt w=176 l=0.5 nf=22 ad=25.48 as=27.68 pd=28.78 ps=31.17
* --- series enable switch between VDD and the tail source: wide and short so
* that it drops about 20 mV at 1.1 mA (the reference leg carries a 4/22
* replica of it) and turns the tail on within a few ns while VBP and VBC stay
* where they are (R5).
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
* (11 fingers left 0.8% at each end of the bracket, 8 fingers 1.7%, 7 1.9%,
* with L re-centred each time; design notes, frequency plan). TN's fill is
* 2.4 um narrower: the drawn bank puts about 20 fF more fixed capacitance
* on TN (C(127) 272 against 252 fF), and the sides stay balanced.
XFP VSS TP VSS VSS sky130_fd_pr__pfet_01v8 w=28 l=1 nf=7 ad=4.06 as=4.64 pd=8.2 ps=9.3
XFN VSS TN VSS VSS sky130_fd_pr__pfet_01v8 w=25.6 l=1 nf=7 ad=3.71 as=4.29 pd=7.8 ps=8.9
* --- estimated wire load: the TP and TN straps from the core to the bank
* and the pads of the inductor, about 40 fF a side on met4/met5 (estimate:
* 200 um of 3 um wide top metal at about 0.07 fF/um, doubled for fringe).
CWP TP VSS 40f
CWN TN VSS 40f
.ends banlo_core
