* banlo_div16: production-test prescaler, divide by 16.
* Ports: VDD VSS CLK TEST EN DIV16
*   CLK   full-swing clock from banlo_restorer, up to 3.3 GHz
*   TEST  1.8 V CMOS; low resets every stage (QB low) and holds DIV16 low
*   EN    1.8 V CMOS, the macro's enable; low resets every stage as TEST
*         low does, so asleep with TEST high (the restorer then holds CLK
*         low) no dynamic node is left floating near mid-rail (D1;
*         doc/design-notes.md, "Sleep, wake and the mission-mode test
*         path", item 2)
*   DIV16 CLK/16, drives 50 fF
* Four true-single-phase-clock (TSPC) toggle stages; each stage's D is its
* own QB and the next stage is clocked by QB. With TEST or EN low and CLK
* low (the restorer holds its OUT low) every node is driven to a rail: nothing
* toggles and no static current flows.
.subckt banlo_div16 VDD VSS CLK TEST EN DIV16
* reset NAND (TESTB = not (TEST and EN), high resets): static; series
* pull-downs twice the minimum so the stack is as strong as one minimum NMOS
XMNT TESTB TEST NT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNE NT EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset NAND pull-ups, one an input: static, twice the minimum as the
* pull-downs
XMPT TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPE TESTB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wiring estimate on CLK: about 20 um of met1 clock route at about 0.15 fF/um
CW CLK VSS 3f
* ---- stage 1: toggles on the rising edge of CLK; hand-sized for 3.3 GHz,
* about 1.2x the highest f(127) (2.689 GHz in CI's bracket rows), at ss_cold
* and ss_hot, 1.62 V; the testpath row counts exactly at 3.3 GHz from the
* restorer in every mismatch sample at ss_cold (CI record_7145bdb)
* input latch pull-up, gate D=QB: 2x XMN1_1 for the slow PMOS at ss_cold, in series with XMP2_1
XMP1_1 N1_1 QB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input latch clocked pull-up: same as XMP1_1: the series pair charges X within the clock-low half period (150 ps at 3.3 GHz)
XMP2_1 X1 CLK N1_1 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input latch pull-down, gate D=QB: discharges X within the clock-high half period; small to keep QB's load low
XMN1_1 X1 QB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge of Y while the clock is low: precharges Y and the gates of XMP4_1/XMN5_1 within the clock-low half period
XMP3_1 Y1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* evaluate, gate X: series evaluate pair with XMN3_1: discharges Y within the clock-high half period at ss_cold
XMN2_1 Y1 X1 N2_1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* evaluate foot, clocked: as XMN2_1 (series pair); one of the four clocked gates
XMN3_1 N2_1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output latch pull-up, gate Y: drives QB1: its own D gates and stage 2's clock gates (6.75 um of gate at L 0.15) and drains, about 10 fF (estimate)
XMP4_1 QB1 Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output latch clocked pull-down: series pull-down pair with XMN5_1, as strong as XMP4_1
XMN4_1 QB1 CLK N3_1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output latch pull-down, gate Y: as XMN4_1 (series pair)
XMN5_1 N3_1 Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset, holds QB low with TEST or EN low: minimum size, it only fights leakage
XMNR_1 QB1 TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- stage 2: toggles on the rising edge of QB1; half of stage 1 at half its clock rate
* input latch pull-up, gate D=QB: half of XMP1_1
XMP1_2 N1_2 QB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input latch clocked pull-up: half of XMP2_1
XMP2_2 X2 QB1 N1_2 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input latch pull-down, gate D=QB: half of XMN1_1
XMN1_2 X2 QB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* precharge of Y while the clock is low: half of XMP3_1
XMP3_2 Y2 QB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* evaluate, gate X: half of XMN2_1
XMN2_2 Y2 X2 N2_2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* evaluate foot, clocked: half of XMN3_1
XMN3_2 N2_2 QB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output latch pull-up, gate Y: half of XMP4_1
XMP4_2 QB2 Y2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output latch clocked pull-down: half of XMN4_1
XMN4_2 QB2 QB1 N3_2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output latch pull-down, gate Y: half of XMN5_1
XMN5_2 N3_2 Y2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset, holds QB low with TEST or EN low: minimum size, it only fights leakage
XMNR_2 QB2 TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- stage 3: toggles on the rising edge of QB2; near minimum at a quarter of the input rate
* input latch pull-up, gate D=QB: near minimum
XMP1_3 N1_3 QB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* input latch clocked pull-up: near minimum
XMP2_3 X3 QB2 N1_3 VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* input latch pull-down, gate D=QB: minimum width
XMN1_3 X3 QB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge of Y while the clock is low: minimum width
XMP3_3 Y3 QB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* evaluate, gate X: near minimum
XMN2_3 Y3 X3 N2_3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* evaluate foot, clocked: near minimum
XMN3_3 N2_3 QB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* output latch pull-up, gate Y: near minimum
XMP4_3 QB3 Y3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* output latch clocked pull-down: near minimum
XMN4_3 QB3 QB2 N3_3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* output latch pull-down, gate Y: near minimum
XMN5_3 N3_3 Y3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* reset, holds QB low with TEST or EN low: minimum size, it only fights leakage
XMNR_3 QB3 TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- stage 4: toggles on the rising edge of QB3; near minimum at an eighth of the input rate
* input latch pull-up, gate D=QB: near minimum
XMP1_4 N1_4 QB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* input latch clocked pull-up: near minimum
XMP2_4 X4 QB3 N1_4 VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* input latch pull-down, gate D=QB: minimum width
XMN1_4 X4 QB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge of Y while the clock is low: minimum width
XMP3_4 Y4 QB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* evaluate, gate X: near minimum
XMN2_4 Y4 X4 N2_4 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* evaluate foot, clocked: near minimum
XMN3_4 N2_4 QB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* output latch pull-up, gate Y: near minimum; also drives the output buffer
XMP4_4 QB4 Y4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* output latch clocked pull-down: near minimum
XMN4_4 QB4 QB3 N3_4 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* output latch pull-down, gate Y: near minimum
XMN5_4 N3_4 Y4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* reset, holds QB low with TEST or EN low: minimum size, it only fights leakage
XMNR_4 QB4 TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- output buffer: two inverters so DIV16 follows QB4 (low in reset)
* first inverter: small load on QB4
XMNB1 QB4B QB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB1 QB4B QB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output inverter: drives 50 fF at up to about 206 MHz (3.3 GHz / 16); sized
* for edges near 100 ps there (design target)
XMNB2 DIV16 QB4B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPB2 DIV16 QB4B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends banlo_div16
