* banlo_clkdummy: the clock load that the TN-side restorer drives, equal to
* the CLK pin load of banlo_div16: the four clocked gates of its first TSPC
* stage and the same wiring estimate. Nothing inside switches and no static
* current flows: each PMOS has source, drain and well on VDD, each NMOS
* source, drain and body on VSS, so only their gates see CLK.
* Ports: VDD VSS CLK
* Assumes: banlo_div16's first stage as drawn there (XMP2_1, XMP3_1, XMN3_1,
* XMN4_1) and its CLK wiring estimate; change both together. The testpath
* bench compares a restorer's supply current into each load (dummy_dev_pct:
* 0.02 to 3.8% at tt, -0.15 to 4.2% at the crossings).
.subckt banlo_clkdummy VDD VSS CLK
* copy of XMP2_1 (input latch clocked pull-up), same W/L
XMP2 VDD CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of XMP3_1 (precharge), same W/L
XMP3 VDD CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* copy of XMN3_1 (evaluate foot), same W/L
XMN3 VSS CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of XMN4_1 (output latch clocked pull-down), same W/L
XMN4 VSS CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wiring estimate, as in banlo_div16: about 20 um of met1 clock route at about
* 0.15 fF/um
CW CLK VSS 3f
.ends banlo_clkdummy
