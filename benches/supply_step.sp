supply_step: whole DCO at code 64, TEST low: frequency after a 50 mV supply step, the tail's gate filter closed
* The pushing row judges the supply at DC, where the tail's gate follows
* VBP. Above the gate filter's corner (800 kohm and about 6 pF to VDD, 33
* kHz) the tail's gate holds its VSG for microseconds after a supply change.
* This bench gives the sensitivity there: from the operating point with EN
* high (the wake bypass is open there, so both filters are closed) it runs
* twice for 40 ns, once with the supply held and once with VDD (and the
* load's VDDL with it, as the pushing bench moves both) stepped by vstep
* (-50 mV, so that the step stays within 1.62-1.98 V at the corner's
* supply) over a 1 ns ramp from 10 ns; the EN, TEST and D levels stay. The
* two runs are the same up to the step (one seed), so the difference of
* their frequencies over the same window takes out the tank's own drift
* after its start. It prints, for 8 periods from T ns (T = 6, before the
* step, then 12, 14, 17, 20, 25 and 30):
*   f_ref_mhz_T     the held run's frequency
*   df_mhz_T        the stepped run's less the held run's
*   step_mhz_per_v_T  df / vstep
*   vsg_tail_mv_T   the change of the tail's VSG (VDD less its filtered
*                   gate VBPF, in the core) by the step, averaged over the
*                   window, against vstep
* and step_mhz_per_v, the figure from 12 ns (1 ns after the ramp's end).
* No row uses it. About 5 minutes a corner (two 40 ns transients at 3 ps).
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=64 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
alterparam en0 = 1
set vstep = -0.05
setplot const
let wins = vector(7)
let wins[0] = 6
let wins[1] = 12
let wins[2] = 14
let wins[3] = 17
let wins[4] = 20
let wins[5] = 25
let wins[6] = 30
let fref = vector(7)
let vref = vector(7)
let s12 = 0
let k = 0
* run 1: the supply held
reset
* reset drops the save list: name the vectors again
save v(TP) v(TN) v(VDD) v(xdut.vbpf)
tran 3p 40n 0 3p
let vd = v(TP)-v(TN)
let vsg = v(VDD)-v(xdut.vbpf)
meas tran vdd0 avg v(VDD) from=5n to=9n
let vafter = vdd0 + $vstep
set v0 = "$&vdd0"
set v1 = "$&vafter"
while k < 7
  let tds = const.wins[k]*1e-9
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 td=$&tds
  meas tran tb when vd=0 rise=9 td=$&tds
  let pw = tb-ta
  if pw le 0
    echo "error: no frequency in the held run"
    quit 1
  end
  meas tran vsga avg vsg from=$&ta to=$&tb
  let const.fref[k] = 8/pw/1e6
  let const.vref[k] = vsga
  let k = k + 1
end
* run 2: VDD and VDDL stepped at 10 ns
setplot const
alter @vdd[pwl] = [ 0 $v0 10n $v0 11n $v1 ]
alter @vddl[pwl] = [ 0 $v0 10n $v0 11n $v1 ]
save v(TP) v(TN) v(VDD) v(xdut.vbpf)
tran 3p 40n 0 3p
let vd = v(TP)-v(TN)
let vsg = v(VDD)-v(xdut.vbpf)
meas tran vdd1 avg v(VDD) from=30n to=40n
let dvdd = (vdd1-$v0)*1e3
echo "vdd_before_v = $v0"
echo "vdd_step_mv = $&dvdd"
let k = 0
while k < 7
  let tds = const.wins[k]*1e-9
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 td=$&tds
  meas tran tb when vd=0 rise=9 td=$&tds
  let pw = tb-ta
  if pw le 0
    echo "error: no frequency in the stepped run"
    quit 1
  end
  meas tran vsga avg vsg from=$&ta to=$&tb
  let fs = 8/pw/1e6
  let fr = const.fref[k]
  let df = fs-fr
  let sens = df/$vstep
  let dvsg = (vsga-const.vref[k])*1e3
  let t0 = const.wins[k]
  echo "f_ref_mhz_{$&t0} = $&fr"
  echo "df_mhz_{$&t0} = $&df"
  echo "step_mhz_per_v_{$&t0} = $&sens"
  echo "vsg_tail_mv_{$&t0} = $&dvsg"
  if k = 1
    let const.s12 = sens
  end
  let k = k + 1
end
echo "step_mhz_per_v = $&const.s12"
.endc
.end
