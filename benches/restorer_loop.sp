banlo restorer_loop: loop gain of the restorer's resistive self-bias loop
* One restorer at its operating point, TEST high, its OUT loading banlo_div16
* (TEST high) as in the top. IN sees a tank side: 5.0 nH to the tank's
* centre (0.7 V, AC ground), 750 ohm parallel loss and 1.0 pF; so the
* coupler is driven by the tank's own impedance at every frequency.
*
* Loop break (exact, both sides loaded as in the closed loop): the feedback
* resistor XRF (res_high_po) is two kit resistors in series, a head rhead
* from B to the inner node rb and the body rbody from rb to A. The bench sets
* the head's AC resistance very high (alter ... ac=), which leaves the DC
* operating point untouched, and carries the AC signal from B to rb instead
* through a bench branch: 1 F DC block, a resistor equal to the head's
* resistance (read from the cell at run time; the head has no temperature
* coefficient), and the probe VP: its + side a is rb (toward A and the
* inverter's input), its - side b the bench branch (toward B, the inverter's
* output). Two copies of the circuit take Middlebrook's double injection at
* the probe in one .ac run: a series voltage injection, Tv = -v(b)/v(a), and
* a shunt current injection into a, Ti = i_b/i_a with i_b = i(VP) the
* current on into the b side and i_a = 1 - i_b; the loop gain is
* T = (Tv Ti - 1)/(Tv + Ti + 2), positive at low frequency for this
* negative-feedback loop.
* Figures: a0_db (loop gain at 10 kHz, dB), ugf_mhz (frequency where |T|
* falls through 1, MHz), pm_deg (180 + phase of T there, the worst over every
* 0 dB crossing, deg), crossings (how many), bias_b_v (inverter 1's DC
* output, its self-bias point, V). A loop gain that never crosses 0 dB is
* reported as an error, never as a margin.
.option num_threads=1
VCT vct 0 0.7
VT tsrc 0 {vdd}
RT tsrc test 500
* copy V: voltage injection
VDDV vddv 0 {vdd}
LV vct inv 5n
RLV vct inv 750
CTV inv 0 1p
XRV vddv 0 inv clkv test vddv banlo_restorer
XDV vddv 0 clkv test vddv divv banlo_div16
CLV divv 0 50f
CBV xrv.b bv1 1
RRV bv1 bv 789
VPV xrv.xrf.rb bv dc 0 ac 1
* copy I: current injection
VDDI vddi 0 {vdd}
LI vct ini 5n
RLI vct ini 750
CTI ini 0 1p
XRI vddi 0 ini clki test vddi banlo_restorer
XDI vddi 0 clki test vddi divi banlo_div16
CLI divi 0 50f
CBI xri.b bi1 1
RRI bi1 bi 789
VPI xri.xrf.rb bi dc 0 ac 0
IPI 0 xri.xrf.rb dc 0 ac 1
.save v(bv) v(xrv.xrf.rb) i(VPI) v(xrv.a) v(xrv.b)
.ac dec 40 1e4 1e11
.control
* operating point: B and A sit at inverter 1's trip point
op
let vb = v(xrv.b)
let va = v(xrv.a)
let dab = abs(va - vb)
if dab > 1e-3
  echo "ERROR: A and B differ at DC: the feedback resistor does not bias A"
  quit 1
end
set vbtxt = "$&vb"
* the bench branch copies the head resistor of this corner's cell
let rh = @r.xrv.xrf.rhead[resistance]
alter rrv = rh
alter rri = rh
alter r.xrv.xrf.rhead ac=1e18
alter r.xri.xrf.rhead ac=1e18
run
let tv = -v(bv)/v(xrv.xrf.rb)
let ib = i(VPI)
let ti = ib/(1 - ib)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = cph(t)*180/pi
let f = real(frequency)
let n = length(f)
let a0 = db(tmag[0])
if tmag[0] < 1
  echo "ERROR: loop gain below 0 dB at 10 kHz (a0_db = $&a0): no crossing to judge"
  quit 1
end
if real(t[0]) <= 0
  echo "ERROR: loop gain not positive at 10 kHz: the break or its sign is wrong"
  quit 1
end
let pm = 1e3
let ugf = 0
let ncross = 0
let k = 1
while k < n
  let m0 = tmag[k-1]
  let m1 = tmag[k]
  if m0 >= 1 and m1 < 1
    let x = (ln(m0))/(ln(m0) - ln(m1))
    let fx = exp(ln(f[k-1]) + x*(ln(f[k]) - ln(f[k-1])))
    let px = tph[k-1] + x*(tph[k] - tph[k-1])
    let pmx = 180 + px
    if ncross = 0
      let ugf = fx
    end
    if pmx < pm
      let pm = pmx
    end
    let ncross = ncross + 1
  end
  let k = k + 1
end
if ncross = 0
  echo "ERROR: loop gain never falls through 0 dB below 100 GHz: no margin to judge"
  quit 1
end
let ugfm = ugf/1e6
echo "a0_db = $&a0"
echo "ugf_mhz = $&ugfm"
echo "pm_deg = $&pm"
echo "crossings = $&ncross"
echo "bias_b_v = $vbtxt"
.endc
.end
