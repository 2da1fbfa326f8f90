* project-written test input: banlo_core without its CWN wire load
.subckt banlo_core VDD VSS TP TN CT VBP VBC EN
CWP TP VSS 40f
.ends banlo_core
