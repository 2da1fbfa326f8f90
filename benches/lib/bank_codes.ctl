* Control lines shared by the bank's capacitance benches (bankmm on the bias
* block and drivers, bankalone on bench stimulus; signoff inlines them into
* the deck's .control section). The deck provides the bank between tank
* sources VTP and VTN (0.7 V DC, 0.5 V ac in antiphase), the ON lines set
* from the parameters d0..d6 (a unit is in where its bit is 0) and v(voff).
* One operating point and one .ac point at 2.44 GHz a code; each is checked,
* and the figures of the bankmm header are printed.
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
