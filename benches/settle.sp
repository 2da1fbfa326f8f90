settle: whole DCO at code 64, TEST low: the frequency benches' window against a long run
* The dco, bracket and pushing benches start from the operating point with
* EN high and read the frequency over 16 periods from 10 ns. This bench
* runs the same start for 150 ns and prints
*   f_window_mhz    the frequency in that window (16 periods from 10 ns)
*   f_final_mhz     the frequency over 64 periods from 110 ns
*   window_err_mhz  f_window_mhz less f_final_mhz (the windows' error;
*                   0.1 LSB is about 0.3 MHz)
* Run once at tt and ss_hot (make settle); no row uses it.
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=64 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
alterparam en0 = 1
reset
save v(TP) v(TN)
tran 3p 150n 0 3p
let vd = v(TP)-v(TN)
meas tran ta when vd=0 rise=1 td=10n
meas tran tb when vd=0 rise=17 td=10n
meas tran tc when vd=0 rise=1 td=110n
meas tran te when vd=0 rise=65 td=110n
let pw = tb-ta
let pf = te-tc
if pw le 0 | pf le 0
  echo "error: no frequency"
  quit 1
end
let fw = 16/pw/1e6
let ff = 64/pf/1e6
let err = fw-ff
echo "f_window_mhz = $&fw"
echo "f_final_mhz = $&ff"
echo "window_err_mhz = $&err"
.endc
.end
