corecap: the core's admittance at its operating point, and its small-signal loop gain (R1, R9)
* Two circuits side by side:
* (a) the whole DCO at its balanced operating point with EN high (no seed,
*     no transient), code 0; the seed source's ac 1 A drives TP-TN, giving
*     the differential admittance Yw of everything on the tank.
* (b) banlo_core alone, biased by its own banlo_bias, its drains fed at DC
*     through bench bias tees (1 mH each side from CT, an open at 2.4 GHz),
*     driven by 1 A ac across its drains: the core's own admittance Yc.
* The rest of the tank (bank, loads, inductor, wiring) is Yr = Yw - Yc, as
* the two are in parallel on the differential mode. At the linearised
* tank's resonance (imag Yw = 0): loop gain = -Re(Yc) / Re(Yr). The core's
* per-side capacitance is 2 Im(Yc) / omega at 2.44 GHz. The fill's C-V over the swing is read
* on a bench replica of one fill device (same kit device and size).
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=0 test=0 ten=1n sig=0
.include $ROOT/benches/lib/banlo_top.spice
XB2 VDD VSS IB2 VDD VBP2 VBC2 VBN2 VOFF2 VKP2 VCMB2 banlo_bias
IREF2 VDD IB2 50u
XF2 VDD VSS VBP2 VBC2 VDD VBPF2 VBCF2 banlo_tailfilter
XC2 VDD VSS P2 N2 CT2 VBPF2 VBCF2 VDD banlo_core
LT1 CT2 P2 1m
LT2 CT2 N2 1m
IAC2 P2 N2 dc 0 ac 1
* fill replica: gate on a swept level, diffusion and n-well on VSS
XFR VSS GF VSS VSS sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.9 pd=4.7 ps=5.8
VF GF VSS dc 0.65 ac 1
.control
setplot const
let vcm = 0
let vcmc = 0
alterparam en0 = 1
reset
op
let const.vcm = v(TP)
let const.vcmc = v(P2)
echo "vcm_core_alone_v = $&const.vcmc"

ac lin 241 1.8e9 3.0e9
let yw = -1/(v(TP)-v(TN))
let yc = -1/(v(P2)-v(N2))
let yr = yw-yc
let w = 2*pi*frequency
let ywi = imag(yw)
let gc = real(yc)
let gr = real(yr)
let cc = 2*imag(yc)/w
meas ac fres when ywi=0
meas ac gcr find gc at=fres
meas ac grr find gr at=fres
meas ac ccr find cc at=2.44e9
if grr le 0
  echo "error: the tank's own loss conductance is not positive"
  quit 1
end
let loopgain = -gcr/grr
let fres_ghz = fres/1e9
let gc_ms = gcr*1e3
let gr_ms = grr*1e3
let c_core_ff = ccr*1e15
echo "fres_ghz = $&fres_ghz"
echo "g_core_ms = $&gc_ms"
echo "g_tank_ms = $&gr_ms"
echo "loop_gain = $&loopgain"
echo "c_core_side_ff = $&c_core_ff"
echo "vcm_tank_v = $&const.vcm"
* fill C at the tank's common mode and 0.3 V either side, at 2.44 GHz
let vg = const.vcm - 0.3
alter VF dc = $&vg
ac lin 1 2.44e9 2.44e9
let cf = imag(-i(VF))/(2*pi*2.44e9)*1e15
echo "c_fill_lo_ff = $&cf"
let vg = const.vcm
alter VF dc = $&vg
ac lin 1 2.44e9 2.44e9
let cf = imag(-i(VF))/(2*pi*2.44e9)*1e15
echo "c_fill_mid_ff = $&cf"
let vg = const.vcm + 0.3
alter VF dc = $&vg
ac lin 1 2.44e9 2.44e9
let cf = imag(-i(VF))/(2*pi*2.44e9)*1e15
echo "c_fill_hi_ff = $&cf"
.endc
.end
