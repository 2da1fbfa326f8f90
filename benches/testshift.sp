testshift: whole DCO at code 64, TEST low and TEST high: the frequency shift of the test mode (R6)
* Row-less (make review): f_test_shift_mhz, code 64, TEST high less TEST
* low, each from the operating point with EN high and the window of
* benches/lib/freq_window.ctl (both runs read alike, so the window's and
* the step's reading errors cancel in the difference).
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=64 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
alterparam en0 = 1
setplot const
let fl = 0
let fh = 0
foreach t 0 1
  alterparam test = $t
  set fw_run = "TEST $t"
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN)
.include $ROOT/benches/lib/freq_window.ctl
  let fg = fw_f/1e9
  echo "f_test{$t}_ghz = $&fg"
  if $t = 0
    let const.fl = fg
  else
    let const.fh = fg
  end
end
setplot const
let shift = (fh-fl)*1e3
echo "f_test_shift_mhz = $&shift"
.endc
.end
