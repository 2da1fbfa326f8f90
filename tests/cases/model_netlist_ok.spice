* project-written test input: a cut-down netlist with banlo_core's wire loads
.subckt banlo_bank TP TN ON0 ON1 ON2 ON3 ON4 ON5 ON6 VSS VOFF VKP
CWP TP VSS 99f
.ends banlo_bank
.subckt banlo_core VDD VSS TP TN CT VBP VBC EN
XM1 TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15
CWP TP VSS 40f
CWN TN VSS 0.035p
.ends banlo_core
