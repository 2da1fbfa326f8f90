* banlo_core: NMOS cross-coupled LC core, top-fed, with its thin-oxide fill
* and the TP and TN straps from the inductor's pads to the bank (drawn:
* layout/banlo_core.py; the straps are in the layout only).
* Ports: VDD VSS TP TN CT VBP VBC EN
*   TP, TN  tank sides (the bench's lumped inductor runs TP-CT-TN)
*   CT      inductor centre tap, fed from the PMOS tail above
*   VBP     tail gate, filtered (banlo_tailfilter's VBPF); at VDD while EN is low
*   VBC     tail cascode gate, filtered (banlo_tailfilter's VBCF)
*   EN      1.8 V CMOS enable; low opens the tail's series switch
* The tail is cascoded and copies a cascoded reference of the same fingers,
* so its current, and with it the swing, barely moves with VDD: the swing's
* effect on the tank's capacitance was the largest term of the pushing.
* The tank's common mode is the pair's own VGS (about 0.65 V), not VDD: no
* junction or oxide on TP or TN sees VDD. The fixed capacitance that sets the
* tuning span is thin oxide held in accumulation against VSS.
.subckt banlo_core VDD VSS TP TN CT VBP VBC EN
* --- cross-coupled pair: 14 fingers of 5 um each side (drawn as 7 units of
* two fingers on a shared drain, the two sides' units alternating), 0.55 mA
* a side: a small-signal loop gain of 3 or more at ss_hot, code 0, with the bank's loss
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
XMT NC VBP NS VDD sky130_fd_pr__pfet_01v8_lvt w=704 l=1 nf=44 ad=101.9 as=110.7 pd=115.1 ps=124.7
* --- tail cascode: 44 low-threshold 8/0.5 fingers (eight in the bias
* block's reference), gate on VBC (XRBC's drop under VBP), so the tail sees
* about 0.3 to 0.45 V across it whatever VDD; its n-well on its own source.
* Short L, for the least VSG: it keeps about 0.4 V across itself at 1.62 V
* at ss_cold (CT about 0.8 V; 0.42 V at ss_hot); 44 fingers for 25 uA a
* finger, the reference cascode's density.
XMC CT VBC NC NC sky130_fd_pr__pfet_01v8_lvt w=352 l=0.5 nf=44 ad=50.96 as=55.36 pd=57.56 ps=62.34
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
* the MIM's +27/-23%; Q about 90 at 2.44 GHz (R1). 4 fingers (about 0.12 pF):
* the least fixed capacitance that, with the drawn bank's and the drawn
* core's own wiring and straps, leaves the bank a share of the tank wide
* enough for the typical curve's 2.62 GHz and both coverage ends with margin
* (design notes, frequency plan on the drawn core). TN's fingers are 0.34 um
* shorter: the drawn bank puts about 20 fF more fixed capacitance on TN, and
* the sides stay balanced.
XFP VSS TP VSS VSS sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.9 pd=4.7 ps=5.8
XFN VSS TN VSS VSS sky130_fd_pr__pfet_01v8 w=14.64 l=1 nf=4 ad=2.12 as=2.65 pd=4.4 ps=5.5
.ends banlo_core
