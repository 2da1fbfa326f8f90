banlo bank mismatch: bit steps, carries and the unit at 2.44 GHz
* The whole banlo_bank driven by banlo_drivers and biased by banlo_bias, as
* in the macro (IBIAS 50 uA from a bench current source with 20 Mohm beside
* it, EN high through 1 kohm), D pins static through 1 kohm. Tank nodes at
* 0.7 V DC, driven in antiphase (0.5 V ac a side). One operating point and
* one .ac point at 2.44 GHz a code; no transient. Run with --samples N: each
* run is one fixed-seed draw of every unit's devices and MIMs.
* Per side (p: TP, n: TN), C = Im(I/V)/omega of that side's source:
*   step_bi: C(127 - 2^i) - C(127), bit i alone in (a unit is in when its
*            bit is 0); step_bi_ff is the smaller of the two sides.
*   match_bi: step_bi / (2^i step_b0) for bits 1 to 6, the bits' matching;
*            match_bi is the side farther from 1.
*   carry15, carry31, carry63: C(15) - C(16), C(31) - C(32), C(63) - C(64);
*            carry_min_ff, the smallest of the six, must be positive: a
*            negative carry is a frequency reversal.
*   bit 0's unit (xb0u0): from its switch nodes' ac levels a = V(node)/V(side)
*            out (code 127) and in (code 126) and the bit-0 step dY, the
*            path through the MIM is Ym = dY / (a_out - a_in) and the unit
*            is Ym (1 - a) in each state: c_unit_on and c_unit_off a side
*            (the bottom plate's load on the tank side does not switch and
*            is not in them).
* Inner nodes probed: xbank.xb0u0.a and xbank.xb0u0.b (once the bank is
* extracted, signoff maps them to the flat nets xbank.xb0u0_a, _b).
* Tight operating-point tolerances: an off node sits a few uV under VOFF
* (its keeper at VSD of 5 to 14 uV), and the kit's MOS model gives the
* keeper a capacitance about 0.1 fF (9% of C_off) lower when that VSD
* changes sign. With ngspice's default tolerances (about 1 mV) the sign
* was solver residue and moved C_off unit by unit (design notes, bank).
.option num_threads=1 reltol=1e-7 vntol=1e-12 abstol=1e-16
.param d0=1 d1=1 d2=1 d3=1 d4=1 d5=1 d6=1
.include $ROOT/benches/lib/bias_en.inc
VD0 s0 0 dc {d0*vdd}
VD1 s1 0 dc {d1*vdd}
VD2 s2 0 dc {d2*vdd}
VD3 s3 0 dc {d3*vdd}
VD4 s4 0 dc {d4*vdd}
VD5 s5 0 dc {d5*vdd}
VD6 s6 0 dc {d6*vdd}
RD0 s0 d0 1k
RD1 s1 d1 1k
RD2 s2 d2 1k
RD3 s3 d3 1k
RD4 s4 d4 1k
RD5 s5 d5 1k
RD6 s6 d6 1k
XDRV vdd 0 en d0 d1 d2 d3 d4 d5 d6 on0 on1 on2 on3 on4 on5 on6 banlo_drivers
VTP tp 0 dc 0.7 ac 0.5
VTN tn 0 dc 0.7 ac 0.5 180
XBANK tp tn on0 on1 on2 on3 on4 on5 on6 0 voff vkp banlo_bank
.control
.include $ROOT/benches/lib/bank_codes.ctl
.endc
.end
