* banlo_tailfilter: the low-pass filters on the core's tail and cascode
* gates, with their wake bypass and its timer. A block of its own beside the
* core: it carries DC and noise up to some 100 kHz only, its large poly
* resistors and decaps sit apart from the RF devices, and the core's drawn
* cell stays the tank's devices and straps.
* Ports: VDD VSS VBP VBC EN VBPF VBCF
*   VBP, VBC    tail and cascode gate biases from banlo_bias
*   VBPF, VBCF  the same, filtered, to banlo_core's VBP and VBC
*   EN          1.8 V CMOS enable: low holds the bypass on
.subckt banlo_tailfilter VDD VSS VBP VBC EN VBPF VBCF
* --- tail gate filter (D11): the core's tail gate VBPF follows VBP through 800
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
* the timer's own EN inverter (ENB discharges DLY while EN is low): minimum
* devices, it drives one 0.42 um gate
XEIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends banlo_tailfilter
