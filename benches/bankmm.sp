banlo bank mismatch: bit steps, carries and the unit at 2.44 GHz
* The whole banlo_bank driven by banlo_drivers and biased by banlo_bias, as
* in the macro (IBIAS 50 uA from a bench current source with 1 Mohm beside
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
VDD vdd 0 dc {vdd}
IREF vdd ibias 50u
RREF vdd ibias 1meg
VEN ens 0 dc {vdd}
REN ens en 1k
XBIAS vdd 0 ibias en vbp vbc vbn voff vkp vcmb banlo_bias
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
XDRV vdd 0 d0 d1 d2 d3 d4 d5 d6 on0 on1 on2 on3 on4 on5 on6 banlo_drivers
VTP tp 0 dc 0.7 ac 0.5
VTN tn 0 dc 0.7 ac 0.5 180
XBANK tp tn on0 on1 on2 on3 on4 on5 on6 0 voff vkp banlo_bank
.control
set num_threads=1
let w0 = 2*3.14159265358979*2.44e9
set w0 = "$&w0"
* a plot of its own keeps each code's results
setplot new
set keep = $curplot
* ---- one operating point and one ac point a code
foreach code 127 126 125 123 119 111 95 63 64 15 16 31 32
  let rest = $code
  let k = 0
  while k < 7
    let half = floor(rest/2)
    let bit = rest - 2*half
    let rest = half
    set kk = "$&k"
    alterparam d{$kk} = $&bit
    let k = k + 1
  end
  reset
  save v(voff) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(xbank.xb0u0.a) v(xbank.xb0u0.b) i(vtp) i(vtn)
  op
  if length(v(voff)) <> 1
    echo "bank_error: no operating point at code $code"
    quit 1
  end
  * each driver output must match the code: ON_i high (units in) where bit i
  * is 0, low where it is 1
  let rest = $code
  let bad = 0
  foreach line v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6)
    let half = floor(rest/2)
    let bit = rest - 2*half
    let rest = half
    let von = $line
    if bit = 0 & von < 1.4
      let bad = 1
    end
    if bit = 1 & von > 0.2
      let bad = 1
    end
  end
  if bad > 0
    echo "bank_error: a driver output does not match code $code"
    quit 1
  end
  let voff = v(voff)
  if voff < 0.7 | voff > 1.6
    echo "bank_error: VOFF out of range at code $code"
    quit 1
  end
  * bit 0's unit out: both its nodes a few uV under VOFF, keepers in their
  * normal mode (the operating point resolved to the uV)
  let b0 = $code - 2*floor($code/2)
  let va = v(xbank.xb0u0.a)
  let vb = v(xbank.xb0u0.b)
  if b0 = 1 & (va >= voff | vb >= voff | va < voff - 0.01 | vb < voff - 0.01)
    echo "bank_error: bit 0's off nodes not just under VOFF at code $code"
    quit 1
  end
  ac lin 1 2.44e9 2.44e9
  if length(frequency) <> 1
    echo "bank_error: the ac point of code $code is missing"
    quit 1
  end
  let yp = -i(vtp)/0.5
  let yn = -i(vtn)/(-0.5)
  let cp = imag(yp)/$w0*1e15
  let cn = imag(yn)/$w0*1e15
  if cp < 50 | cp > 1000 | cn < 50 | cn > 1000
    echo "bank_error: capacitance out of range at code $code"
    quit 1
  end
  let ap = v(xbank.xb0u0.a)/0.5
  let an = v(xbank.xb0u0.b)/(-0.5)
  set acpl = $curplot
  setplot $keep
  let cp{$code} = {$acpl}.cp
  let cn{$code} = {$acpl}.cn
  let yp{$code} = {$acpl}.yp
  let yn{$code} = {$acpl}.yn
  let ap{$code} = {$acpl}.ap
  let an{$code} = {$acpl}.an
  setplot $acpl
end
setplot $keep
let c127p = cp127
let c127n = cn127
echo "c127_p_ff = $&c127p"
echo "c127_n_ff = $&c127n"
* ---- each bit's step and its matching
let sb0p = cp126 - cp127
let sb0n = cn126 - cn127
let k = 0
foreach cc 126 125 123 119 111 95 63
  set kk = "$&k"
  let nu = 2^k
  let sp = cp{$cc} - cp127
  let sn = cn{$cc} - cn127
  let smin = min(sp, sn)
  let mp = sp/(nu*sb0p)
  let mn = sn/(nu*sb0n)
  let mw = mp
  if abs(mn - 1) > abs(mp - 1)
    let mw = mn
  end
  echo "step_b{$kk}_p_ff = $&sp"
  echo "step_b{$kk}_n_ff = $&sn"
  echo "step_b{$kk}_ff = $&smin"
  if k > 0
    echo "match_b{$kk}_p = $&mp"
    echo "match_b{$kk}_n = $&mn"
    echo "match_b{$kk} = $&mw"
  end
  if smin < nu*1.0
    echo "bank_error: bit $kk step under one fF a unit"
    quit 1
  end
  let k = k + 1
end
* ---- carries
let c15p = cp15 - cp16
let c15n = cn15 - cn16
let c31p = cp31 - cp32
let c31n = cn31 - cn32
let c63p = cp63 - cp64
let c63n = cn63 - cn64
echo "carry15_p_ff = $&c15p"
echo "carry15_n_ff = $&c15n"
echo "carry31_p_ff = $&c31p"
echo "carry31_n_ff = $&c31n"
echo "carry63_p_ff = $&c63p"
echo "carry63_n_ff = $&c63n"
let cmin = min(c15p, c15n)
let cmin = min(cmin, c31p)
let cmin = min(cmin, c31n)
let cmin = min(cmin, c63p)
let cmin = min(cmin, c63n)
echo "carry_min_ff = $&cmin"
* ---- bit 0's unit from its own switch nodes
let ymp = (yp126 - yp127)/(ap127 - ap126)
let ymn = (yn126 - yn127)/(an127 - an126)
let conp = imag(ymp*(1 - ap126))/$w0*1e15
let cofp = imag(ymp*(1 - ap127))/$w0*1e15
let conn = imag(ymn*(1 - an126))/$w0*1e15
let cofn = imag(ymn*(1 - an127))/$w0*1e15
echo "c_unit_on_p_ff = $&conp"
echo "c_unit_off_p_ff = $&cofp"
echo "c_unit_on_n_ff = $&conn"
echo "c_unit_off_n_ff = $&cofn"
if conp < 1 | conn < 1 | cofp <= 0 | cofn <= 0 | conp < cofp | conn < cofn
  echo "bank_error: bit 0's unit figures out of range"
  quit 1
end
.endc
.end
