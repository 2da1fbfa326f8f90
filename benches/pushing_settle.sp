pushing_settle: whole DCO at code 64, TEST low, 1.62, 1.80 and 1.98 V: settled pushing beside the pushing bench's window
* The pushing bench reads 16 periods from 10 ns of a 20 ns run from the
* operating point with EN high. This bench runs the same start, deck and
* step for 110 ns at each supply and prints, at supply V:
*   f_win_mhz_V     16 periods from 10 ns (the pushing bench's window)
*   f_final_mhz_V   64 periods from 75 ns (the settled frequency, as the
*                   settle bench reads it)
*   f_mid_mhz_V     64 periods from 40 ns (to show what drift is left)
*   err_win_mhz_V   f_win less f_final
* and the two 0.18 V slopes (magnitudes) of the window's and of the settled
* frequencies, and the steeper of each pair (mhz_per_v_win, as the pushing
* bench prints it; mhz_per_v_settled). No row uses it; the corner's process
* and temperature stand, the bench sets the supply itself. About 30 minutes
* a corner (three 110 ns transients at 3 ps).
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=64 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
alterparam en0 = 1
setplot const
let fw = vector(3)
let ff = vector(3)
let k = 0
foreach v 1.62 1.80 1.98
  alterparam vdd = $v
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN)
  tran 3p 110n 0 3p
  let vd = v(TP)-v(TN)
  * vector names kept apart from the node names TP and TN
  let twa = 0
  let twb = 0
  meas tran twa when vd=0 rise=1 td=10n
  meas tran twb when vd=0 rise=17 td=10n
  let tfa = 0
  let tfb = 0
  meas tran tfa when vd=0 rise=1 td=75n
  meas tran tfb when vd=0 rise=65 td=75n
  let tma = 0
  let tmb = 0
  meas tran tma when vd=0 rise=1 td=40n
  meas tran tmb when vd=0 rise=65 td=40n
  let pw = twb-twa
  let pf = tfb-tfa
  let pm = tmb-tma
  if pw le 0 | pf le 0 | pm le 0
    echo "error: no frequency at $v V"
    quit 1
  end
  let fwin = 16/pw/1e6
  let ffin = 64/pf/1e6
  let fmid = 64/pm/1e6
  let err = fwin-ffin
  echo "f_win_mhz_$v = $&fwin"
  echo "f_final_mhz_$v = $&ffin"
  echo "f_mid_mhz_$v = $&fmid"
  echo "err_win_mhz_$v = $&err"
  let const.fw[const.k] = fwin
  let const.ff[const.k] = ffin
  let const.k = const.k + 1
end
setplot const
let w1 = abs(fw[1]-fw[0])/0.18
let w2 = abs(fw[2]-fw[1])/0.18
let s1 = abs(ff[1]-ff[0])/0.18
let s2 = abs(ff[2]-ff[1])/0.18
let w = w1
if w2 > w1
  let w = w2
end
let s = s1
if s2 > s1
  let s = s2
end
echo "slope_low_win_mhz_per_v = $&w1"
echo "slope_high_win_mhz_per_v = $&w2"
echo "mhz_per_v_win = $&w"
echo "slope_low_settled_mhz_per_v = $&s1"
echo "slope_high_settled_mhz_per_v = $&s2"
echo "mhz_per_v_settled = $&s"
.endc
.end
