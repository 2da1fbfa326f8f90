stepcheck: the frequency measurement against halving the time step (run once)
* The whole DCO at code 127 (the highest frequency, where the step's
* reading error is largest), TEST low, as in the dco bench: from the
* operating point with EN high, the window of benches/lib/freq_window.ctl
* at its maxstep of 5 ps, then again at 2.5 ps. Prints both frequencies and
* the change in percent; the plan asks for less than 0.1%.
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=127 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
alterparam en0 = 1
setplot const
let fr = vector(2)
let k = 0
foreach h 5p 2.5p
  set fw_step = $h
  set fw_run = "maxstep $h"
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN)
.include $ROOT/benches/lib/freq_window.ctl
  let const.fr[const.k] = fw_f/1e9
  let const.k = const.k + 1
end
setplot const
let f5 = fr[0]
let f25 = fr[1]
let dpct = 100*(f25-f5)/f5
echo "f_step5ps_ghz = $&f5"
echo "f_step2p5ps_ghz = $&f25"
echo "step_halving_pct = $&dpct"
.endc
.end
