* project-written test input: a netlist without banlo_core (a cell whose
* name only begins with it, and the bank, which has TP and TN too)
.subckt banlo_core_alone VDD VSS TP TN CT VBP VBC EN
X0 TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 TN TP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends banlo_core_alone
.subckt banlo_bank TP TN ON0 ON1 ON2 ON3 ON4 ON5 ON6 VSS VOFF VKP
X0 xb0u0_a ON0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends banlo_bank
