wake: the first microsecond after EN, code 127, TEST high: frequency, swing and bias nodes against time
* Row-less (D14): the whole DCO from its EN-low operating point, EN rising
* at 5 ns, run to 1 us after EN with maxstep 5 ps; the start-up seed is the
* tank's own noise, as in the startup bench, whose state (TEST high, code
* 127, the slower-settling code) this bench extends from 100 ns to 1 us.
* TEST high moves the frequency by under 0.2 MHz against TEST low (R6).
* Only the nodes the table needs are saved; no waveform is written.
* The table (one "wake" line a window; t_ns is the window's start after
* the EN edge): f_mhz from differential rising zero crossings in the window,
* vpp the differential peak-to-peak in it, and one sample at the window's
* middle of VOFF, VKP, VBP, VBC, CT, node A of bank unit xb6u0 (switched
* out at code 127; the extracted bank's flat net xb6u0_a, so the deck runs
* on the drawn bank only: signoff maps a schematic name to it only at the
* top level). A sample carries the tank's ripple: a few mV on VOFF, VKP and
* CT, and on node A the coupled swing, several hundred mV, so that column
* shows the swing's phase, not the node's level), and the core's filtered tail
* gates VBPF and VBCF (their bypass opens some 0.3 us after EN). Windows of 2 ns to 40 ns
* (3 periods counted), then 10 ns windows (23 periods) every 10 ns to
* 200 ns and every 25 ns to 1 us. A window in the first 20 ns may hold too
* few clean crossings while the tank grows from its seed: it prints -1.
* Recorded in doc/runs/wake/ (ss_hot).
* Figures: f_end_mhz, vpp_end (the window at 990 ns), and the last window
* start at which the frequency lies more than 1 MHz and 0.25 MHz (about
* 0.06 LSB at code 127; the reading's own resolution, 5 ps steps, is about
* 0.06 MHz on a known 2.6 GHz sine) from f_end (tf1, tf025) and the swing
* more than 2% and 1% from vpp_end (tv2, tv1): <q>_last_out_ns, and
* <q>_settled_from_ns, the window start that follows it.
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=127 test=1 ten=5n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
reset
* reset drops the save list: name the vectors again
save v(TP) v(TN) v(CT) v(xdut.voff) v(xdut.vkp) v(xdut.vbp) v(xdut.vbc) v(xdut.xbank.xb6u0_a) v(xdut.vbpf) v(xdut.vbcf)
tran 5p 1005n 0 5p
let vd = v(TP)-v(TN)
let va = v(xdut.xbank.xb6u0_a)
setplot const
* window starts (after EN) and widths, ns
let ws = vector(88)
let ww = vector(88)
let nw = 0
let t = 2
while t < 40
  let ws[nw] = t
  let ww[nw] = 2
  let nw = nw + 1
  let t = t + 2
end
let t = 40
while t < 200
  let ws[nw] = t
  let ww[nw] = 10
  let nw = nw + 1
  let t = t + 10
end
let t = 200
while t < 1000
  let ws[nw] = t
  let ww[nw] = 10
  let nw = nw + 1
  let t = t + 25
end
* the last window sits at 990 ns, at the run's end
let ws[nw-1] = 990
let fw = vector(88)
let vw = vector(88)
setplot tran1
echo "wake table: t_ns f_mhz vpp_v voff_v vkp_v vbp_v vbc_v ct_v nodeA_v vbpf_v vbcf_v"
let i = 0
while i < const.nw
  let t0 = (const.ws[i] + 5)*1e-9
  let t1 = t0 + const.ww[i]*1e-9
  let tm = (t0 + t1)/2
  * rising crossings: 4 in 2 ns, 24 in 10 ns (2.4 GHz or more at code 127)
  let np = floor(const.ww[i]*2.4)
  let ta = 1e30
  let tb = 1e30
  let vmax = 1e30
  let vmin = 1e30
  meas tran ta when vd=0 rise=1 td=$&t0
  meas tran tb when vd=0 rise=$&np td=$&t0
  meas tran vmax max vd from=$&t0 to=$&t1
  meas tran vmin min vd from=$&t0 to=$&t1
  meas tran xvoff find v(xdut.voff) at=$&tm
  meas tran xvkp find v(xdut.vkp) at=$&tm
  meas tran xvbp find v(xdut.vbp) at=$&tm
  meas tran xvbc find v(xdut.vbc) at=$&tm
  meas tran xct find v(CT) at=$&tm
  meas tran xva find va at=$&tm
  meas tran xvbpf find v(xdut.vbpf) at=$&tm
  meas tran xvbcf find v(xdut.vbcf) at=$&tm
  let tw = const.ws[i]
  * a window in the first 20 ns may hold too few clean crossings while the
  * tank is still growing from its seed: it prints f_mhz = -1 (counted as
  * out of band); any later window must measure, else the run fails
  let ok = 1
  if ta > 1e29 | tb > 1e29 | vmax > 1e29 | vmin > 1e29
    let ok = 0
  else
    if tb > t1 + 1e-9
      let ok = 0
    end
  end
  if ok = 0 & tw > 19
    echo "error: window at $&tw ns not measured or too few periods"
    quit 1
  end
  if ok = 1
    let fm = (np - 1)/(tb - ta)/1e6
    let vpp = vmax - vmin
  else
    let fm = -1
    let vpp = -1
  end
  let const.fw[i] = fm
  let const.vw[i] = vpp
  echo "wake $&tw $&fm $&vpp $&xvoff $&xvkp $&xvbp $&xvbc $&xct $&xva $&xvbpf $&xvbcf"
  let i = i + 1
end
setplot const
let fend = fw[nw-1]
let vend = vw[nw-1]
echo "f_end_mhz = $&fend"
echo "vpp_end = $&vend"
* the last window out of each band, and the window start after it
let tf1 = -1
let tf025 = -1
let tv2 = -1
let tv1 = -1
let i = 0
while i < nw
  if abs(fw[i] - fend) > 1
    let tf1 = i
  end
  if abs(fw[i] - fend) > 0.25
    let tf025 = i
  end
  if abs(vw[i] - vend) > 0.02*vend
    let tv2 = i
  end
  if abs(vw[i] - vend) > 0.01*vend
    let tv1 = i
  end
  let i = i + 1
end
* a quantity out of its band only in the last windows has not settled
if tf1 > nw - 3 | tf025 > nw - 3 | tv2 > nw - 3 | tv1 > nw - 3
  echo "error: frequency or swing still moving at the run's end"
  quit 1
end
foreach q tf1 tf025 tv2 tv1
  if $q < 0
    let tlast = 0
    let tset = 0
  else
    let tlast = ws[$q]
    let tset = ws[$q + 1]
  end
  echo "{$q}_last_out_ns = $&tlast"
  echo "{$q}_settled_from_ns = $&tset"
end
.endc
.end
