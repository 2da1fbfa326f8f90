* banlo_restorer: restores one tank side to a full-swing CMOS clock for the
* production-test prescaler.
* Ports: VDD VSS IN OUT TEST EN
*   IN   one tank side (DC 0.6-0.8 V, 0.2-0.4 V amplitude, 2.1-2.8 GHz)
*   OUT  full-swing clock with TEST and EN high; held low otherwise
*   TEST 1.8 V CMOS; high enables the output path
*   EN   1.8 V CMOS, the macro's enable; low puts the restorer to sleep:
*        inverter 1's header opens, B and A fall to VSS, inverter 2's footer
*        opens and its keeper holds C high, so no static current flows (D1)
* Assumes: OUT drives one banlo_div16 CLK pin or one banlo_clkdummy (about
* 18 fF); IN's DC level is of no concern (the coupler blocks it).
* Topology: MIM coupler into inverter 1, self-biased at its trip point by the
* poly feedback resistor; inverter 2, a scaled copy of inverter 1 with a TEST
* footer; output inverter 3. Inverter 1 is switched by EN alone, inverter 2
* and the output by TEST and EN. Inverter 1 stays biased with TEST low (D2):
* switched off there it moved the tank by 9.8 MHz at code 64, tt (about 3
* LSB; its input falls from 11.4 to 5.9 fF a side), against R6's 1 LSB.
* Inverters 1 and 2 use the low-VT devices: with the standard ones VTn+|VTp|
* is close to VDD at ss, -40 C, 1.62 V, where a self-biased standard
* inverter carries about 1 uA/um and has no gain left at 3.3 GHz.
* The restorer_loop bench breaks the self-bias loop at the head resistor of
* XRF (inner node rb): keep that instance a single res_high_po named XRF.
.subckt banlo_restorer VDD VSS IN OUT TEST EN
* --- enables: E2 = TEST and EN (NAND, then inverter), ENB1 = not EN; all
* minimum devices: they drive a few um of gate and are static
XMGP1 EB2 TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP2 EB2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN1 EB2 TEST NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN2 NG EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* E2 waits about 10 ns after EN (and TEST): 50 kohm (as XRF) into 0.2 pF of
* NMOS gate. Inverter 1 wakes with B at VSS and takes about 6 ns to reach its
* trip point; with E2 at once, B's first rise made one long full-swing pulse
* at OUT, a clock edge with no tank edge (startup, ss_hot). The output path
* now opens once inverter 1 is biased and the tank toggles B.
XRED EB2 EB2D VSS sky130_fd_pr__res_high_po w=0.35 l=55
XCED VSS EB2D VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMEP E2 EB2D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEN E2 EB2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP ENB1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN ENB1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* coupler, about 49 fF typical: about 3x node A's own capacitance, so about
* 3/4 of the tank swing reaches A; the tank sees 11-13 fF through it
XCC IN A sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
* self-bias feedback, about 50 kohm typical (158 squares at w=0.35): its pole
* with node A's capacitance is near 100 MHz, far below the tank band, so it
* sets only the DC bias; loop margin 69 deg or more (restorer_loop)
XRF B A VSS sky130_fd_pr__res_high_po w=0.35 l=55
* inverter 1, low VT: widths give B a swing of about 1 V at 3.3 GHz from a
* 0.2 V tank amplitude at ss_cold and ss_hot; bias 0.07 mA (ss_cold) to
* 0.36 mA (ff_cold) with the tank running
XMN1 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* inverter 1 pull-up, low VT at its minimum length 0.35; twice the NMOS width
XMP1 B A H VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* inverter 1 header (gate ENB1, on with EN high): opens with EN
* low, and MN1 then pulls B, and A through XRF, to VSS; 16/0.15 drops about
* 30 mV at inverter 1's 0.36 mA (ff_cold), under 1/10 of its overdrive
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
* inverter 3 pull-down: drives about 18 fF of clock pin within 10% of the
* rails at 3.3 GHz at ss_cold and ss_hot
XMN3 OUT C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter 3 pull-up: 2.5x the NMOS for the slow PMOS at ss_cold
XMP3 OUT C VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends banlo_restorer
