* project-written test input: a cut-down banlo_core schematic, one
* instance of nf fingers a device, the core devices that the phase-noise
* tests' noise case names (tests/test_phase_noise.py, NOISE_OK)
.subckt banlo_core VDD VSS TP TN CT VBP VBC EN
XM1 TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14   $ pair, on TP
XM2 TN TP VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14   $ pair, on TN
XMT NC VBP NS VDD sky130_fd_pr__pfet_01v8_lvt w=704 l=1 nf=44
XMC CT VBC NC NC sky130_fd_pr__pfet_01v8_lvt w=352 l=0.5 nf=44
XFP VSS TP VSS VSS sky130_fd_pr__pfet_01v8 w=28 l=1 nf=7
XFN VSS TN VSS VSS sky130_fd_pr__pfet_01v8 w=25.6 l=1 nf=7
.ends banlo_core
