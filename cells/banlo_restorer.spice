* banlo_restorer: restores one tank side to a full-swing CMOS clock for the
* production-test prescaler.
* Ports: VDD VSS IN OUT TEST EN
*   IN   one tank side, AC-coupled (its DC is of no concern); designed from
*        0.2 V of amplitude at up to 3.3 GHz
*   OUT  full-swing clock with TEST and EN high; held low otherwise
*   TEST 1.8 V CMOS; high enables the output path
*   EN   1.8 V CMOS, the macro's enable; low puts the restorer to sleep:
*        inverter 1's header opens, B and A fall to VSS, inverter 2's footer
*        opens and its keeper holds C high, so no static current flows (D1)
* Assumes: OUT drives one banlo_div16 CLK pin or one banlo_clkdummy (four
* clocked gates, 7.5 um of gate at L 0.15, and a 3 fF wiring estimate).
* Topology: MIM coupler into inverter 1, self-biased at its trip point by the
* poly feedback resistor; inverter 2, a scaled copy of inverter 1 with a TEST
* footer; output inverter 3. Inverter 1 is switched by EN alone, inverter 2
* and the output by TEST and EN. Inverter 1 stays biased with TEST low (D2),
* so the tank's load does not change with TEST (R6; the figures:
* doc/design-notes.md, "Sleep, wake and the mission-mode test path", item 5).
* Inverters 1 and 2 use the low-VT devices: with the standard ones VTn+|VTp|
* is close to VDD at ss, -40 C, 1.62 V, where a self-biased inverter sits in
* weak inversion and has no gain left at 3.3 GHz.
* The restorer_loop bench breaks the self-bias loop at the head resistor of
* XRF (inner node rb): keep that instance a single res_high_po named XRF.
.subckt banlo_restorer VDD VSS IN OUT TEST EN
* --- enables: E2 = TEST and EN (NAND, then inverter), ENB1 = not EN; all
* minimum devices: they drive a few um of gate and are static
XMGP1 EB2 TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP2 EB2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN1 EB2 TEST NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN2 NG EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* E2 delay: XRED (as XRF, 54 kohm at tt by the kit's card) into XCED's 6/4
* gate (about 0.2 pF by its area), an RC of about 11 ns after EN (and TEST):
* inverter 1 wakes with B at VSS, and the output path opens only once it
* has reached its bias point, so B's first rise from VSS makes no clock edge
* of its own (doc/design-notes.md, "Sleep, wake and the mission-mode test
* path", item 3)
XRED EB2 EB2D VSS sky130_fd_pr__res_high_po w=0.35 l=55
XCED VSS EB2D VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMEP E2 EB2D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEN E2 EB2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP ENB1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN ENB1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* coupler: 4.8x4.8 um MIM, 49 fF at tt by the kit's card (42-57 fF over the
* cap corners): about 3x node A's own capacitance, so about 3/4 of the tank
* swing reaches A; the tank sees the two in series, 11.4 fF (TEST low) and
* 11.6 fF (TEST high) at tt (restcap)
XCC IN A sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
* self-bias feedback: 0.35/55 high-res poly (157 squares), 54 kohm at tt by
* the kit's card (46-65 kohm over res corner and temperature): its pole with
* node A's capacitance lies far below the tank band, so it sets only the DC
* bias; loop phase margin 68 deg or more (restorer_loop: 68.2 deg at
* ss_cold, CI record_7145bdb)
XRF B A VSS sky130_fd_pr__res_high_po w=0.35 l=55
* inverter 1, low VT: widths sized for about 1 V at B at 3.3 GHz from a
* 0.2 V tank amplitude at ss_cold and ss_hot (design target; the testpath
* row counts exactly there at ss_cold); with the tank running it draws
* 0.18 mA at tt, 0.11 mA (ss_hot_caplow) to 0.33 mA (ff_cold_caphigh)
* (testpath's i_rest_test0_ma; doc/runs/crossings/testpath.txt)
XMN1 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* inverter 1 pull-up, low VT at its minimum length 0.35; twice the NMOS width
XMP1 B A H VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* inverter 1 header (gate ENB1, on with EN high): opens with EN low, and MN1
* then pulls B, and A through XRF, to VSS; 16/0.15 so that its drop at
* inverter 1's largest bias stays under a tenth of the pull-up's overdrive
* (design target)
XMH H ENB1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
* inverter 2 pull-up, low VT: 2/3 of inverter 1 at the same P/N ratio, so its
* trip point follows inverter 1's bias point over corners and C stays near
* 50% duty (a standard-VT NAND here lost full swing at 3.8 GHz)
XMP2 C B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inverter 2 pull-down, low VT, half of XMP2's width as in inverter 1
XMN2 C B N2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TEST footer: twice XMN2 so it barely moves the trip point; off with TEST
* or EN low (gate E2), so inverter 2 can no longer pull C down
XMNF N2 E2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* keeper: holds C high with TEST or EN low, so OUT is low and inverter 3
* static; minimum size, off with TEST and EN high
XMPK C E2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter 3 pull-down: sized to drive one CLK pin rail to rail at 3.3 GHz
* at ss_cold and ss_hot (design target)
XMN3 OUT C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter 3 pull-up: 2.5x the NMOS for the slow PMOS at ss_cold
XMP3 OUT C VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends banlo_restorer
