banlo bank alone: carry steps of the bank at 2.44 GHz
* The bank on its own (the drawn block of signoff/bank.toml), fed as the
* macro feeds it but from bench stimulus: VOFF a 1.1 V source through
* 1 kohm (about the bias block's follower output) with 5 pF, VKP from a
* 25-finger replica of the keeper (pfet_01v8 0.42/0.15, diode from VOFF,
* n-well on VOFF) carrying 1.4 uA from a bench current source (55 nA a
* keeper) with 0.15 pF to VOFF, and each ON_i a logic level through 1 kohm
* (high: bit i's units in, where bit i of the code is 0). Tank nodes at
* 0.7 V DC, driven in antiphase (0.5 V ac a side). One operating point and
* one .ac point at 2.44 GHz a code; no transient. The figures are those of
* the bankmm bench (which runs the bank on the bias block and the drivers),
* from the same control lines: step_bi, match_bi, carry15/31/63 a side,
* carry_min_ff (must be positive), and bit 0's unit c_unit_on/off a side.
* Inner nodes probed: xbank.xb0u0.a and xbank.xb0u0.b (the flat nets
* xbank.xb0u0_a, _b once the bank is extracted).
* Tight operating-point tolerances, as in bankmm: an off node sits a few uV
* under VOFF and the sign of that difference moves the keeper's capacitance.
.option num_threads=1 reltol=1e-7 vntol=1e-12 abstol=1e-16
.param d0=1 d1=1 d2=1 d3=1 d4=1 d5=1 d6=1
VDD vdd 0 dc {vdd}
VOFFS voffs 0 dc 1.1
ROFF voffs voff 1k
COFF voff 0 5p
XKR vkp vkp voff voff sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=25 ad=1.6 as=1.6 pd=14.2 ps=14.2
IKP vkp 0 dc 1.4u
CKP voff vkp 0.15p
VO0 s0 0 dc {(1-d0)*vdd}
VO1 s1 0 dc {(1-d1)*vdd}
VO2 s2 0 dc {(1-d2)*vdd}
VO3 s3 0 dc {(1-d3)*vdd}
VO4 s4 0 dc {(1-d4)*vdd}
VO5 s5 0 dc {(1-d5)*vdd}
VO6 s6 0 dc {(1-d6)*vdd}
RO0 s0 on0 1k
RO1 s1 on1 1k
RO2 s2 on2 1k
RO3 s3 on3 1k
RO4 s4 on4 1k
RO5 s5 on5 1k
RO6 s6 on6 1k
VTP tp 0 dc 0.7 ac 0.5
VTN tn 0 dc 0.7 ac 0.5 180
XBANK tp tn on0 on1 on2 on3 on4 on5 on6 0 voff vkp banlo_bank
.control
.include $ROOT/benches/lib/bank_codes.ctl
.endc
.end
