* project-written test input: banlo_core with a pair finger of three
* terminals (its bulk lost)
.subckt banlo_core VDD VSS TP TN CT VBP VBC EN
X0 TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 TN TP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 VSS TP VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=1
X3 NC VBP NS VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1
.ends banlo_core
