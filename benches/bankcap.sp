banlo bank capacitance table at 2.44 GHz, on the real bias
* The whole banlo_bank driven by banlo_drivers and biased by banlo_bias, as
* in the macro: IBIAS 50 uA from a bench current source with 20 Mohm beside
* it, EN high through 1 kohm, VOFF and VKP from the bias block alone. D pins
* static logic levels through 1 kohm. Tank nodes at 0.7 V DC, driven in
* antiphase (0.5 V ac a side, 1 V differential). Per side: Y = I/V of that
* side's source, C = Im Y / omega, parallel R = 1 / Re Y. Code 127 is every
* unit out, code 0 every unit in; for each bit i, only bit i's D low (that
* bit in). A bit's C_on is taken as its MIM capacitance (2^i C_u, C_u from a
* bare kit MIM of the unit's size; the on switch shorts its node: error
* 1/Q^2 < 0.2%) and C_off = C_on - step.
* The unit's own figures come from bit 0's unit inside the bank (the bank's
* own draw, and no copy of the unit beside it): its switch nodes' ac levels
* a = V(node)/V(side) with the unit out (code 127) and in (bit 0 alone in)
* and the bit-0 step dY give the admittance of the path through the MIM,
* Ym = dY / (a_out - a_in); the unit's admittance is Ym (1 - a) in each
* state. The bottom plate's load to VSS (in the extraction) sits on the tank
* side and is not in these unit figures (it does not switch).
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
* the bench's 0 V ammeter: the bank's current from VOFF (measurement only)
VIOF voff voffb dc 0
XBANK tp tn on0 on1 on2 on3 on4 on5 on6 0 voffb vkp banlo_bank
* a bare kit MIM of the unit's size on its own source: C_u
VTP2 tp2 0 dc 0.7 ac 0.5
XCU tp2 0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
.control
set num_threads=1
let w0 = 2*3.14159265358979*2.44e9
set w0 = "$&w0"
* a plot of its own keeps the results that later runs are compared with
setplot new
set keep = $curplot
* ---- code 127: every unit out
op
let voff = v(voff)
let vkp = v(vkp)
let va = v(xbank.xb0u0.a)
let vsg = voff - vkp
echo "voff_v = $&voff"
echo "vkp_v = $&vkp"
echo "vsg_keeper_ref_v = $&vsg"
echo "v_offnode_code127_v = $&va"
let vb = v(xbank.xb0u0.b)
if va >= voff | vb >= voff | va < voff - 0.01 | vb < voff - 0.01
  echo "bank_error: off nodes not just under VOFF (within 10 mV)"
  quit 1
end
ac lin 1 2.44e9 2.44e9
if length(frequency) <> 1
  echo "bank_error: the ac point at code 127 is missing"
  quit 1
end
let yp = -i(vtp)/0.5
let yn = -i(vtn)/(-0.5)
let cp = imag(yp)/$w0*1e15
let cn = imag(yn)/$w0*1e15
let rpp = 1/real(yp)/1e3
let rpn = 1/real(yn)/1e3
let cd = imag(-i(vtp))/$w0*1e15
echo "c_bank127_p_ff = $&cp"
echo "c_bank127_n_ff = $&cn"
echo "c_bank127_diff_ff = $&cd"
echo "rp_bank127_p_kohm = $&rpp"
echo "rp_bank127_n_kohm = $&rpn"
if cp < 50 | cp > 500 | cn < 50 | cn > 500
  echo "bank_error: code-127 capacitance out of range"
  quit 1
end
let aoffp = v(xbank.xb0u0.a)/0.5
let aoffn = v(xbank.xb0u0.b)/(-0.5)
set acpl = $curplot
setplot $keep
let y127p = {$acpl}.yp
let y127n = {$acpl}.yn
let aoffp = {$acpl}.aoffp
let aoffn = {$acpl}.aoffn
setplot $acpl
let cub = -imag(i(vtp2))/0.5/$w0*1e15
echo "c_u_ff = $&cub"
if cub < 2 | cub > 6.5
  echo "bank_error: C_u out of range"
  quit 1
end
set cu = "$&cub"
* D-pin capacitance at code 127 (D high): ac on the D sources alone
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @vtp2[acmag] = 0
alter @vd0[acmag] = 1
alter @vd1[acmag] = 1
alter @vd2[acmag] = 1
alter @vd3[acmag] = 1
alter @vd4[acmag] = 1
alter @vd5[acmag] = 1
alter @vd6[acmag] = 1
ac lin 1 10e6 10e6
if length(frequency) <> 1
  echo "bank_error: the D-pin ac point at code 127 is missing"
  quit 1
end
let cdh0 = imag(-i(vd0))/(2*3.14159265358979*10e6)*1e15
let cdh1 = imag(-i(vd1))/(2*3.14159265358979*10e6)*1e15
let cdh2 = imag(-i(vd2))/(2*3.14159265358979*10e6)*1e15
let cdh3 = imag(-i(vd3))/(2*3.14159265358979*10e6)*1e15
let cdh4 = imag(-i(vd4))/(2*3.14159265358979*10e6)*1e15
let cdh5 = imag(-i(vd5))/(2*3.14159265358979*10e6)*1e15
let cdh6 = imag(-i(vd6))/(2*3.14159265358979*10e6)*1e15
set dpl = $curplot
* ---- code 0: every unit in
alterparam d0 = 0
alterparam d1 = 0
alterparam d2 = 0
alterparam d3 = 0
alterparam d4 = 0
alterparam d5 = 0
alterparam d6 = 0
reset
op
let va = v(xbank.xb0u0.a)
echo "v_onnode_code0_v = $&va"
if va > 0.05
  echo "bank_error: on node not pulled down"
  quit 1
end
let iv = i(viof)*1e6
echo "i_voff_code0_ua = $&iv"
if iv < 0.5
  echo "bank_error: no keeper current from VOFF at code 0"
  quit 1
end
* D-pin capacitance at code 0 (D low); reset restored the netlist's ac values
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @vtp2[acmag] = 0
alter @vd0[acmag] = 1
alter @vd1[acmag] = 1
alter @vd2[acmag] = 1
alter @vd3[acmag] = 1
alter @vd4[acmag] = 1
alter @vd5[acmag] = 1
alter @vd6[acmag] = 1
ac lin 1 10e6 10e6
if length(frequency) <> 1
  echo "bank_error: the D-pin ac point at code 0 is missing"
  quit 1
end
let cdl = imag(-i(vd0))/(2*3.14159265358979*10e6)*1e15
let cm = max(cdl, {$dpl}.cdh0)
echo "cin_d0_ff = $&cm"
let cdl = imag(-i(vd1))/(2*3.14159265358979*10e6)*1e15
let cm = max(cdl, {$dpl}.cdh1)
echo "cin_d1_ff = $&cm"
let cdl = imag(-i(vd2))/(2*3.14159265358979*10e6)*1e15
let cm = max(cdl, {$dpl}.cdh2)
echo "cin_d2_ff = $&cm"
let cdl = imag(-i(vd3))/(2*3.14159265358979*10e6)*1e15
let cm = max(cdl, {$dpl}.cdh3)
echo "cin_d3_ff = $&cm"
let cdl = imag(-i(vd4))/(2*3.14159265358979*10e6)*1e15
let cm = max(cdl, {$dpl}.cdh4)
echo "cin_d4_ff = $&cm"
let cdl = imag(-i(vd5))/(2*3.14159265358979*10e6)*1e15
let cm = max(cdl, {$dpl}.cdh5)
echo "cin_d5_ff = $&cm"
let cdl = imag(-i(vd6))/(2*3.14159265358979*10e6)*1e15
let cm = max(cdl, {$dpl}.cdh6)
echo "cin_d6_ff = $&cm"
alter @vd0[acmag] = 0
alter @vd1[acmag] = 0
alter @vd2[acmag] = 0
alter @vd3[acmag] = 0
alter @vd4[acmag] = 0
alter @vd5[acmag] = 0
alter @vd6[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
ac lin 1 2.44e9 2.44e9
if length(frequency) <> 1
  echo "bank_error: the ac point at code 0 is missing"
  quit 1
end
let yp = -i(vtp)/0.5
let yn = -i(vtn)/(-0.5)
let cp = imag(yp)/$w0*1e15
let cn = imag(yn)/$w0*1e15
let rpp = 1/real(yp)/1e3
let rpn = 1/real(yn)/1e3
let qp = imag(yp)/real(yp)
let cd = imag(-i(vtp))/$w0*1e15
echo "c_bank0_p_ff = $&cp"
echo "c_bank0_n_ff = $&cn"
echo "c_bank0_diff_ff = $&cd"
echo "rp_bank0_p_kohm = $&rpp"
echo "rp_bank0_n_kohm = $&rpn"
echo "q_bank0_p = $&qp"
let rb = 1 - (cp - imag({$keep}.y127p)/$w0*1e15)/(127*$cu)
echo "coff_ratio_bank = $&rb"
* ---- each bit alone in: step, C_on (MIM) and C_off, per side
foreach k 0 1 2 3 4 5 6
  alterparam d0 = 1
  alterparam d1 = 1
  alterparam d2 = 1
  alterparam d3 = 1
  alterparam d4 = 1
  alterparam d5 = 1
  alterparam d6 = 1
  alterparam d$k = 0
  reset
  alter @vtp[acmag] = 0.5
  alter @vtn[acmag] = 0.5
    op
  let von = v(on$k)
  if von < 0.9
    echo "bank_error: bit $k not switched in"
    quit 1
  end
  ac lin 1 2.44e9 2.44e9
  if length(frequency) <> 1
    echo "bank_error: the ac point of bit $k is missing"
    quit 1
  end
  let dyp = -i(vtp)/0.5 - {$keep}.y127p
  let dyn = -i(vtn)/(-0.5) - {$keep}.y127n
  let dp = imag(dyp)/$w0*1e15
  let dn = imag(dyn)/$w0*1e15
  let nu = 2^$k
  let conp = nu*$cu
  let coffp = conp - dp
  let coffn = conp - dn
  let rb = coffp/conp
  echo "dc_b{$k}_p_ff = $&dp"
  echo "dc_b{$k}_n_ff = $&dn"
  echo "c_on_b{$k}_ff = $&conp"
  echo "c_off_b{$k}_p_ff = $&coffp"
  echo "c_off_b{$k}_n_ff = $&coffn"
  echo "coff_ratio_b{$k} = $&rb"
  if dp < nu*1.5 | dn < nu*1.5
    echo "bank_error: bit $k step too small"
    quit 1
  end
  if $k = 0
    * bit 0's unit, from its own switch nodes
    let aonp = v(xbank.xb0u0.a)/0.5
    let aonn = v(xbank.xb0u0.b)/(-0.5)
    let ymp = dyp/({$keep}.aoffp - aonp)
    let ymn = dyn/({$keep}.aoffn - aonn)
    let yonp = ymp*(1 - aonp)
    let yonn = ymn*(1 - aonn)
    let yofp = ymp*(1 - {$keep}.aoffp)
    let yofn = ymn*(1 - {$keep}.aoffn)
    let cu1 = imag(yonp)/$w0*1e15
    let cu0 = imag(yofp)/$w0*1e15
    let cu1n = imag(yonn)/$w0*1e15
    let cu0n = imag(yofn)/$w0*1e15
    let qon = imag(yonp)/real(yonp)
    let qonn = imag(yonn)/real(yonn)
    let rpoff = 1/real(yofp)/1e3
    let rpoffn = 1/real(yofn)/1e3
    let ratio = 1 - dp/$cu
    let ration = 1 - dn/$cu
    let coffu = ratio*$cu
    echo "c_unit_on_p_ff = $&cu1"
    echo "c_unit_off_p_ff = $&cu0"
    echo "c_unit_on_n_ff = $&cu1n"
    echo "c_unit_off_n_ff = $&cu0n"
    echo "c_off_unit_ff = $&coffu"
    let qmin = min(qon, qonn)
    let rpmin = min(rpoff, rpoffn)
    let rmax = max(ratio, ration)
    echo "q_unit_on_p = $&qon"
    echo "q_unit_on_n = $&qonn"
    echo "q_unit_on = $&qmin"
    echo "rp_off_unit_p_kohm = $&rpoff"
    echo "rp_off_unit_n_kohm = $&rpoffn"
    echo "rp_off_unit_kohm = $&rpmin"
    echo "coff_ratio_p = $&ratio"
    echo "coff_ratio_n = $&ration"
    echo "coff_ratio = $&rmax"
    if cu1 < cu0 | cu0 <= 0 | qmin <= 0 | rpmin <= 0
      echo "bank_error: unit figures out of range"
      quit 1
    end
  end
end
.endc
.end
