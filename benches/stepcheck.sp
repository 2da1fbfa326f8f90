stepcheck: the frequency measurement against halving the time step (run once)
* The whole DCO at code 64, TEST low, as in the dco bench (from the
* operating point with EN high, 16 periods from 10 ns, maxstep 3 ps), then
* again with maxstep 1.5 ps. Prints both frequencies and the change in
* percent; the plan asks for less than 0.1%.
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=64 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
alterparam en0 = 1
setplot const
let fr = vector(2)
let k = 0
foreach h 3p 1.5p
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN)
  tran $h 20n 0 $h
  let vd = v(TP)-v(TN)
  meas tran ta when vd=0 rise=1 td=10n
  meas tran tb when vd=0 rise=17 td=10n
  let const.fr[const.k] = 16/(tb-ta)/1e9
  let const.k = const.k + 1
end
setplot const
let f3 = fr[0]
let f15 = fr[1]
let dpct = 100*(f15-f3)/f3
echo "f_step3ps_ghz = $&f3"
echo "f_step1p5ps_ghz = $&f15"
echo "step_halving_pct = $&dpct"
.endc
.end
