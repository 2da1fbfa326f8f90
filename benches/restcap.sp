banlo restcap: restorer input admittance at 2.44 GHz, TEST high and TEST low
* Each restorer's IN is driven from an ideal source at the tank's DC level,
* 0.7 V, with a small AC part; its OUT drives banlo_div16 in the same TEST
* state. Y = I/V at 2.44 GHz gives the input capacitance (Im Y / omega) and
* the parallel resistance (1 / Re Y).
* Figures: cin_test1_ff, cin_test0_ff (fF), dcin_ff = cin_test1 - cin_test0
* (fF, signed), rin_test1_kohm, rin_test0_kohm (kohm).
.option num_threads=1
VDD1 vdd1 0 {vdd}
VDD0 vdd0 0 {vdd}
VT1 t1src 0 {vdd}
RT1 t1src t1 500
VT0 t0src 0 0
RT0 t0src t0 500
VIN1 in1 0 dc 0.7 ac 1
VIN0 in0 0 dc 0.7 ac 1
XR1 vdd1 0 in1 clk1 t1 vdd1 banlo_restorer
XD1 vdd1 0 clk1 t1 vdd1 div1 banlo_div16
CL1 div1 0 50f
XR0 vdd0 0 in0 clk0 t0 vdd0 banlo_restorer
XD0 vdd0 0 clk0 t0 vdd0 div0 banlo_div16
CL0 div0 0 50f
.save i(VIN1) i(VIN0)
.ac lin 1 2.44e9 2.44e9
.control
run
let w = 2*pi*2.44e9
* source current flows into the + terminal: the cell draws -i
let y1 = -i(VIN1)
let y0 = -i(VIN0)
let c1 = imag(y1)/w*1e15
let c0 = imag(y0)/w*1e15
let dc = c1 - c0
let r1 = 1e-3/real(y1)
let r0 = 1e-3/real(y0)
echo "cin_test1_ff = $&c1"
echo "cin_test0_ff = $&c0"
echo "dcin_ff = $&dc"
echo "rin_test1_kohm = $&r1"
echo "rin_test0_kohm = $&r0"
.endc
.end
