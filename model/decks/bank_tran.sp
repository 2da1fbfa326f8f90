banlo model: the extracted bank at one code, large signal, per side
* Block run of the model (model/bench.py fills the @...@ fields). The
* extracted banlo_bank at code @CODE@, driven by banlo_drivers and biased by
* banlo_bias (EN high) as in the macro, its tank nodes driven as the tank
* drives them: antiphase sines about the tank's common mode (0.65 V) at the
* frequency @F@ GHz and single-ended amplitude @AMP@ V that a core run found
* at that code. An off unit's switch nodes swing with the tank through its
* MIM, and their junctions and keepers are not at their small-signal values
* over that swing; the model takes each side's fundamental admittance:
* i(t) = a_s sin(wt) + a_c cos(wt) over 8 periods after 8 periods of
* settling, G = a_s / A, C = a_c / (w A).
.include @HEADER@
.include @NETLIST@
.option num_threads=1
.param fs=@F@e9 amp=@AMP@
.include @ROOT@/benches/lib/bias_en.inc
VTP tp 0 dc 0.65 sin(0.65 {amp} {fs} 0 0 0)
VTN tn 0 dc 0.65 sin(0.65 {amp} {fs} 0 0 180)
.param code=@CODE@
.param d0={floor(code/1)-2*floor(code/2)} d1={floor(code/2)-2*floor(code/4)}
.param d2={floor(code/4)-2*floor(code/8)} d3={floor(code/8)-2*floor(code/16)}
.param d4={floor(code/16)-2*floor(code/32)} d5={floor(code/32)-2*floor(code/64)}
.param d6={floor(code/64)-2*floor(code/128)}
.include @ROOT@/model/decks/bank_drive.inc
.control
set num_threads=1
option klu
let per = 1/@F@e9
let t1 = 8*per
let t2 = 16*per
let tmax = 16.2*per
let stp = per/200
tran $&stp $&tmax 0 $&stp
let w = 2*pi*@F@e9
let ip = -i(vtp)
let in = -i(vtn)
let isp = ip*sin(w*time)
let icp = ip*cos(w*time)
let isn = -in*sin(w*time)
let icn = -in*cos(w*time)
meas tran asp integ isp from=$&t1 to=$&t2
meas tran acp integ icp from=$&t1 to=$&t2
meas tran asn integ isn from=$&t1 to=$&t2
meas tran acn integ icn from=$&t1 to=$&t2
let k = 2/(t2-t1)
let gp = k*asp/@AMP@*1e6
let gn = k*asn/@AMP@*1e6
let cp = k*acp/(w*@AMP@)*1e15
let cn = k*acn/(w*@AMP@)*1e15
echo "bank_c_p_ff = $&cp"
echo "bank_c_n_ff = $&cn"
echo "bank_g_p_us = $&gp"
echo "bank_g_n_us = $&gn"
.endc
.end
