* project-written test input: banlo_core in the form of Magic's flat
* extraction (one instance a finger, X0, X1, ...; drain and source in
* either order; parasitic capacitors C0, ...; a net's piece TN__1 as an RC
* extraction names it), after another cell whose devices must not be read,
* and a second definition of banlo_core that ngspice would not keep.
* Classes: pair X0-X3 (X0 and X1 on TP, X2 and X3 on TN), fill X4 and X5,
* tail the rest (X13 is a dummy finger beside the pair, gate on VSS).
.subckt banlo_bank TP TN ON0 ON1 ON2 ON3 ON4 ON5 ON6 VSS VOFF VKP
X0 xb0u0_a ON0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.20125 pd=1.74 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 xb0u0_a TP sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
.ends banlo_bank
* banlo_core, extracted by Magic
.subckt banlo_core VDD VSS TP TN CT VBP VBC EN
X0 TP TN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 VSS TN TP VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 TN TP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 VSS TP TN VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X4 VSS TP VSS VSS sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=1
X5 VSS TN__1 VSS VSS sky130_fd_pr__pfet_01v8
+ ad=0.53 pd=4.24 as=0.53 ps=4.24 w=3.66 l=1
X6 NC VBP NS VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=16 l=1
X7 CT VBC NC NC sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=0.5
X8 NC VBC CT NC sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=0.5
X9 NS ENB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X10 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X11 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X12 VSS CT VSS VSS sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=2
X13 TP VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
C0 TP VSS 1.25e-14
C1 TN VSS 1.31e-14
C2 TP TN 8.2e-16
C3 CT VSS 4.1e-15
.ends banlo_core
.subckt banlo_core VDD VSS TP TN CT VBP VBC EN
XM9 TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14
.ends banlo_core
