pushing: whole DCO at code 64, TEST low, supply 1.62, 1.80 and 1.98 V
* mhz_per_v is the steeper of the two slopes (1.62 to 1.80 V and 1.80 to
* 1.98 V), in magnitude; the corner's process and temperature stand, the
* bench sets the supply itself. Frequency over 16 periods from 10 ns, at
* maxstep 5 ps as the other frequency benches (benches/lib/freq_window.ctl:
* the step's reading error, about 0.8 MHz low at code 64, is the same at
* the three supplies to about 0.003 MHz, so the slopes do not carry it);
* the window is longer than theirs, since the slope's margin is small (D20).
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=64 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
* steady state: start from the operating point with EN high (the seed is
* sized above with EN low). Window against a 110 ns run (settle bench at tt
* and ss_hot, doc/runs/durations/settle.txt): at code 64, 16 periods from
* 10 ns read 0.13 MHz (tt) and 0.19 MHz (ss_hot) above it, from 8 ns 0.16
* and 0.24 MHz, from 7 ns 0.18 and 0.26 MHz: an earlier start leaves under
* 0.05 MHz of the 0.1 LSB (0.27 MHz) budget at 1.80 V and 1.62 V, so the
* window is not moved (D14)
alterparam en0 = 1
setplot const
let fs = vector(3)
let k = 0
foreach v 1.62 1.80 1.98
  alterparam vdd = $v
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN)
  tran 5p 20n 0 5p
  let vd = v(TP)-v(TN)
  meas tran ta when vd=0 rise=1 td=10n
  meas tran tb when vd=0 rise=17 td=10n
  let per = tb-ta
  if per le 0
    echo "error: no frequency at $v V"
    quit 1
  end
  let fg = 16/per/1e6
  echo "f_mhz_$v = $&fg"
  let const.fs[const.k] = fg
  let const.k = const.k + 1
end
setplot const
let s1 = abs(fs[1]-fs[0])/0.18
let s2 = abs(fs[2]-fs[1])/0.18
let s = s1
if s2 > s1
  let s = s2
end
echo "slope_low_mhz_per_v = $&s1"
echo "slope_high_mhz_per_v = $&s2"
echo "mhz_per_v = $&s"
.endc
.end
