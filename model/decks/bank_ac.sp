banlo model: the extracted bank's admittance per side at 2.44 GHz, code 127 and each bit alone in
* Block run of the model (model/bench.py fills the @...@ fields). The whole
* banlo_bank driven by banlo_drivers and biased by banlo_bias, as in the
* macro (as the bankcap bench): IBIAS 50 uA with 20 Mohm beside it, EN high
* through 1 kohm, D pins static through 1 kohm. Tank nodes at 0.7 V DC,
* driven in antiphase, 0.5 V ac a side. Per side Y = I/V of that side's
* source. Printed: code 127 (every unit out) G and C a side, and for each
* bit i the step dG, dC a side when bit i alone is switched in. The model
* adds the steps of the bits that a code switches in.
* Tight operating-point tolerances as in the bankcap bench: an off node sits
* a few uV under VOFF and the keeper's capacitance changes with the sign of
* its VSD, which the default tolerances leave to solver residue.
.include @HEADER@
.include @NETLIST@
.option num_threads=1 reltol=1e-7 vntol=1e-12 abstol=1e-16
.param d0=1 d1=1 d2=1 d3=1 d4=1 d5=1 d6=1
.include @ROOT@/benches/lib/bias_en.inc
VTP tp 0 dc 0.7 ac 0.5
VTN tn 0 dc 0.7 ac 0.5 180
.include @ROOT@/model/decks/bank_drive.inc
.control
set num_threads=1
let w0 = 2*3.14159265358979*2.44e9
set w0 = "$&w0"
setplot new
set keep = $curplot
op
ac lin 1 2.44e9 2.44e9
if length(frequency) <> 1
  echo "model_error: the bank's ac point at code 127 is missing"
  quit 1
end
let yp = -i(vtp)/0.5
let yn = -i(vtn)/(-0.5)
let cp = imag(yp)/$w0*1e15
let cn = imag(yn)/$w0*1e15
let gp = real(yp)*1e6
let gn = real(yn)*1e6
echo "bank_c127_p_ff = $&cp"
echo "bank_c127_n_ff = $&cn"
echo "bank_g127_p_us = $&gp"
echo "bank_g127_n_us = $&gn"
set acpl = $curplot
setplot $keep
let y127p = {$acpl}.yp
let y127n = {$acpl}.yn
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
  op
  let von = v(on$k)
  if von < 0.9
    echo "model_error: bit $k not switched in"
    quit 1
  end
  ac lin 1 2.44e9 2.44e9
  if length(frequency) <> 1
    echo "model_error: the ac point of bit $k is missing"
    quit 1
  end
  let dyp = -i(vtp)/0.5 - {$keep}.y127p
  let dyn = -i(vtn)/(-0.5) - {$keep}.y127n
  let dcp = imag(dyp)/$w0*1e15
  let dcn = imag(dyn)/$w0*1e15
  let dgp = real(dyp)*1e6
  let dgn = real(dyn)*1e6
  echo "bank_dc{$k}_p_ff = $&dcp"
  echo "bank_dc{$k}_n_ff = $&dcn"
  echo "bank_dg{$k}_p_us = $&dgp"
  echo "bank_dg{$k}_n_us = $&dgn"
end
.endc
.end
