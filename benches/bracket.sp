bracket: whole DCO at codes 0 and 127, TEST low (the mission mode)
* Figures f_code0_ghz and f_code127_ghz. signoff runs it at each process
* corner and at both ends of supply and temperature. As in the dco bench:
* from the operating point with EN high, seed from the tank's .noise, the
* frequency window of benches/lib/freq_window.ctl (8 periods from 6 ns,
* maxstep 5 ps; its reading errors are given there).
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=0 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
* steady state: start from the operating point with EN high (the seed is
* sized above with EN low); the window is benches/lib/freq_window.ctl's
alterparam en0 = 1
foreach c 0 127
  alterparam code = $c
  set fw_run = "code $c"
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN)
.include $ROOT/benches/lib/freq_window.ctl
  let fg = fw_f/1e9
  echo "f_code{$c}_ghz = $&fg"
end
.endc
.end
