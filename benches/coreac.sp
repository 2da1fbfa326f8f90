coreac: the core's own capacitance and conductance a side at 2.44 GHz
* banlo_core alone (the drawn core's extraction where signoff supplies it),
* EN high, its drains fed at DC from CT through bench bias tees (1 mH each
* side, an open at 2.4 GHz) and driven by 1 A ac across them. The
* differential admittance Yc gives the core's capacitance a side,
* 2 Im(Yc) / omega, and its conductance (negative: the pair's gain less its
* losses), 2 Re(Yc), at 2.44 GHz.
* Bench bias, in place of banlo_bias and banlo_tailfilter (the core alone):
* a servo sets the tail gate VBP so that the tail delivers 1.12 mA into CT
* (the bias block's figure at tt; 1.11 to 1.14 mA at ss_hot and ff_cold),
* and the cascode gate VBC sits 0.30 V under it (the bias block's 0.25 to
* 0.35 V). The servo is a bench source with gain 1e5 V/A on the CT current
* (0.1% off the target current at the operating point).
XC VDD VSS P N CT VBP VBC VDD banlo_core
VSNS CT CTS 0
LT1 CTS P 1m
LT2 CTS N 1m
IAC P N dc 0 ac 1
BBP VBP 0 V = v(VDD) - 0.75 + 1e5*(i(VSNS) - 1.12m)
BBC VBC 0 V = v(VBP) - 0.30
VGND VSS 0 0
VDD VDD 0 {vdd}
.control
setplot const
let vcm = 0
let vct = 0
let vbp = 0
let itail = 0
op
let const.vcm = v(P)
let const.vct = v(CT)
let const.vbp = v(VBP)
let const.itail = i(VSNS)
ac lin 1 2.44e9 2.44e9
let yc = -1/(v(P)-v(N))
let w = 2*pi*2.44e9
let c_side = 2*imag(yc)/w
let g_side = 2*real(yc)
if abs(const.itail - 1.12e-3) gt 5e-6
  echo "error: the tail current is off its target: $&const.itail A"
  quit 1
end
if const.vcm le 0.2 | const.vcm ge 1.2
  echo "error: the tank's common mode is off its operating point ($&const.vcm V)"
  quit 1
end
if c_side le 0 | c_side ge 1e-11
  echo "error: the core's capacitance a side is not a plain positive figure"
  quit 1
end
let c_ff = c_side*1e15
let g_ms = g_side*1e3
let itail_ma = const.itail*1e3
echo "vcm_v = $&const.vcm"
echo "ct_v = $&const.vct"
echo "vbp_v = $&const.vbp"
echo "itail_ma = $&itail_ma"
echo "c_core_side_ff = $&c_ff"
echo "g_core_side_ms = $&g_ms"
.endc
.end
