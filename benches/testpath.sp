banlo testpath: restorer driving the divide-by-16 at 3.3 GHz, smallest input
* The tank side is modelled as a 3.3 GHz sine of 0.2 V amplitude at 0.7 V DC
* behind 750 ohm, the upper end of a tank side's parallel loss resistance:
* at resonance that is the side's source impedance. 3.3 GHz is 1.2 x the
* highest f(127) of any corner.
* TEST rises at 2 ns with a 100 ps edge through 500 ohm (a CMOS driver).
* The restorer (XR) drives banlo_div16 (XD), DIV16 drives 50 fF.
* Figures:
*   count_err       largest |input periods in one DIV16 period - 16| over the
*                   17 DIV16 periods after the first DIV16 rise past 10 ns
*                   (edges; 99 when DIV16 stops)
*   out_min_high_v  lowest cycle maximum of the restorer output, every input
*                   cycle from 4 ns (2 ns after TEST) to the last counted edge
*   out_max_low_v   highest cycle minimum of it, same cycles (V)
*   i_test_ma       restorer + div16 mean supply current, TEST high (mA)
*   i_rest_ma       the restorer's own share of it (mA)
* A second restorer and div16 with TEST held low, on the same source through
* their own 750 ohm, show the off state:
*   i_rest_test0_ma  restorer supply current, TEST low (mA)
*   i_div_test0_ua   div16 supply current, TEST low (uA)
*   out_test0_max_v  highest restorer output, TEST low (V)
*   div_test0_max_v  highest DIV16, TEST low (V)
* A third restorer, TEST high, drives banlo_clkdummy (as the TN side does):
*   i_rest_dummy_ma  its supply current (mA)
*   dummy_dev_pct    its difference from i_rest_ma, in % (the dummy's load
*                    against the divider's clock pin)
.param fin=3.3e9 amp=0.2 tin={1/fin} tstop={13n+18*16*tin}
.option num_threads=1
VIN src 0 dc 0.7 sin(0.7 {amp} {fin})
VTST tsrc 0 pwl(0 0 2n 0 2.1n {vdd})
* the path under test
VDDR vddr 0 {vdd}
VDDS vdds 0 {vdd}
RSRC src in 750
RTST tsrc test 500
XR vddr 0 in clk test vddr banlo_restorer
XD vdds 0 clk test vdds div16 banlo_div16
CL div16 0 50f
* off-state copy
VDDR0 vddr0 0 {vdd}
VDDD0 vddd0 0 {vdd}
RSRC0 src in0 750
RTST0 0 test0 500
XR0 vddr0 0 in0 clk0 test0 vddr0 banlo_restorer
XD0 vddd0 0 clk0 test0 vddd0 div0 banlo_div16
CL0 div0 0 50f
* restorer into the clock dummy
VDDRD vddrd 0 {vdd}
RSRCD src ind 750
RTSTD tsrc testd 500
XRD vddrd 0 ind clkd testd vddrd banlo_restorer
XCD vddrd 0 clkd banlo_clkdummy
.save v(clk) v(div16) i(VDDS) i(VDDR) i(VDDR0) i(VDDD0) i(VDDRD) v(clk0) v(div0)
.csparam vdd_c={vdd}
.csparam tin_c={tin}
.tran 1p {tstop} 0 4p
.control
run
let vd = vdd_c
let vth = vd/2
let tin = tin_c
* DIV16 rising edges from 10 ns on (TEST rose at 2 ns): 17 periods
let cerr = 0
let t0 = 0
meas tran t0 when v(div16)=vth rise=1 from=10n
let tprev = t0
if t0 < 10n
  echo "DIV16 does not toggle after 10 ns"
  let cerr = 99
  let tprev = 95n
else
  let k = 1
  while k <= 17
    let tk = 0
    meas tran tk when v(div16)=vth rise=$&k from=$&t0
    if tk <= tprev
      echo "DIV16 edge $&k after the first is missing"
      let cerr = 99
      break
    end
    let nc = (tk - tprev)/tin
    let dev = abs(floor(nc + 0.5) - 16)
    if dev > cerr
      let cerr = dev
    end
    let tprev = tk
    let k = k + 1
  end
end
* restorer output levels, cycle by cycle from 4 ns to the last counted edge
let hmin = 1e3
let lmax = -1e3
let ncyc = floor((tprev - 4n)/tin)
let j = 0
while j < ncyc
  let ta = 4n + j*tin
  let tb = ta + tin
  let hx = -1e3
  let lx = 1e3
  meas tran hx max v(clk) from=$&ta to=$&tb
  meas tran lx min v(clk) from=$&ta to=$&tb
  if hx < -1e2 or lx > 1e2
    echo "ERROR: level measure failed in cycle $&j"
    quit 1
  end
  if hx < hmin
    let hmin = hx
  end
  if lx > lmax
    let lmax = lx
  end
  let j = j + 1
end
* supply currents over the counted window (from 10 ns if DIV16 stopped)
let ta = t0
if cerr > 90
  let ta = 10n
end
let iavg = 1
let iravg = 1
let ir0avg = 1
let id0avg = 1
let irdavg = 1
meas tran iavg avg i(VDDS) from=$&ta to=$&tprev
meas tran iravg avg i(VDDR) from=$&ta to=$&tprev
meas tran ir0avg avg i(VDDR0) from=$&ta to=$&tprev
meas tran id0avg avg i(VDDD0) from=$&ta to=$&tprev
meas tran irdavg avg i(VDDRD) from=$&ta to=$&tprev
if iavg > 0 or iravg > 0 or ir0avg > 0 or id0avg > 1e-6 or irdavg > 0
  echo "ERROR: supply current measure failed"
  quit 1
end
let ima = -(iavg + iravg)*1e3
let irma = -iravg*1e3
let ir0ma = -ir0avg*1e3
let id0ua = -id0avg*1e6
let irdma = -irdavg*1e3
let ddev = 100*(irdma - irma)/irma
let o0 = -1e3
let d0 = -1e3
meas tran o0 max v(clk0) from=$&ta to=$&tprev
meas tran d0 max v(div0) from=$&ta to=$&tprev
if o0 < -1e2 or d0 < -1e2
  echo "ERROR: off-state measure failed"
  quit 1
end
echo "count_err = $&cerr"
echo "out_min_high_v = $&hmin"
echo "out_max_low_v = $&lmax"
echo "i_test_ma = $&ima"
echo "i_rest_ma = $&irma"
echo "i_rest_test0_ma = $&ir0ma"
echo "i_div_test0_ua = $&id0ua"
echo "out_test0_max_v = $&o0"
echo "div_test0_max_v = $&d0"
echo "i_rest_dummy_ma = $&irdma"
echo "dummy_dev_pct = $&ddev"
.endc
.end
