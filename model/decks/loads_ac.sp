banlo model: the tank's loads other than the core and the bank, per side at 2.44 GHz
* Block run of the model (model/bench.py fills the @...@ fields). The CML
* buffer (into the PLL divider's latch pair), both restorers (with the
* prescaler behind the TP one and the clock dummy behind the TN one) and
* their bias from banlo_bias, EN high, TEST at the row's state (@TEST@: the
* mission mode is TEST low). Tank nodes at the tank's common mode (0.65 V,
* the pair's VGS), driven in antiphase, 0.5 V ac a side; per side Y = I/V.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/cml_latch_load.spice
.option num_threads=1
.param tst=@TEST@
.include @ROOT@/benches/lib/bias_en.inc
VTP tp 0 dc 0.65 ac 0.5
VTN tn 0 dc 0.65 ac 0.5 180
.include @ROOT@/model/decks/tank_loads.inc
.control
set num_threads=1
op
ac lin 1 2.44e9 2.44e9
if length(frequency) <> 1
  echo "model_error: the loads' ac point is missing"
  quit 1
end
let w0 = 2*3.14159265358979*2.44e9
let yp = -i(vtp)/0.5
let yn = -i(vtn)/(-0.5)
let cp = imag(yp)/w0*1e15
let cn = imag(yn)/w0*1e15
let gp = real(yp)*1e6
let gn = real(yn)*1e6
echo "loads_c_p_ff = $&cp"
echo "loads_c_n_ff = $&cn"
echo "loads_g_p_us = $&gp"
echo "loads_g_n_us = $&gn"
.endc
.end
