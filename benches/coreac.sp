coreac: the core's own capacitance and conductance a side at 2.44 GHz
* banlo_core alone (the drawn core's extraction where signoff supplies it),
* biased by its own banlo_bias and banlo_tailfilter with EN high, its drains
* fed at DC from CT through bench bias tees (1 mH each side, an open at
* 2.4 GHz) and driven by 1 A ac across them. The differential admittance Yc
* gives the core's capacitance a side, 2 Im(Yc) / omega, and its conductance
* (negative: the pair's gain less its losses), 2 Re(Yc), at 2.44 GHz.
* The same circuit is part (b) of the corecap bench.
XB VDD VSS IB VDD VBP VBC VBN VOFF VKP VCMB banlo_bias
IREF VDD IB 50u
RREF VDD IB 1meg
XF VDD VSS VBP VBC VDD VBPF VBCF banlo_tailfilter
XC VDD VSS P N CT VBPF VBCF VDD banlo_core
LT1 CT P 1m
LT2 CT N 1m
IAC P N dc 0 ac 1
VGND VSS 0 0
VDD VDD 0 {vdd}
.control
setplot const
let vcm = 0
let vct = 0
op
let const.vcm = v(P)
let const.vct = v(CT)
ac lin 1 2.44e9 2.44e9
let yc = -1/(v(P)-v(N))
let w = 2*pi*2.44e9
let c_side = 2*imag(yc)/w
let g_side = 2*real(yc)
if c_side le 0 | c_side ge 1e-11
  echo "error: the core's capacitance a side is not a plain positive figure"
  quit 1
end
if const.vcm le 0.2 | const.vcm ge 1.2
  echo "error: the tank's common mode is off its operating point ($&const.vcm V)"
  quit 1
end
let c_ff = c_side*1e15
let g_ms = g_side*1e3
echo "vcm_v = $&const.vcm"
echo "ct_v = $&const.vct"
echo "c_core_side_ff = $&c_ff"
echo "g_core_side_ms = $&g_ms"
.endc
.end
