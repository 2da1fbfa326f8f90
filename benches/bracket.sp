bracket: whole DCO at codes 0 and 127, TEST low (the mission mode)
* Figures f_code0_ghz and f_code127_ghz. signoff runs it at each process
* corner and at both ends of supply and temperature. As in the dco bench:
* from the operating point with EN high, seed from the tank's .noise,
* frequency from differential rising zero crossings over 16 periods after
* 10 ns, maxstep 3 ps.
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=0 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
* steady state: start from the operating point with EN high (the seed is
* sized above with EN low). Window against a 110 ns run (settle bench at tt
* and ss_hot, doc/runs/durations/settle.txt): 16 periods from 10 ns read
* within 0.20 MHz of it at codes 0 and 64, but 1.12 MHz (tt) and 1.86 MHz
* (ss_hot) high at code 127, whose frequency still falls at 100 ns (the
* switched-out units' nodes settle under swing through their keepers); an
* earlier window reads higher, so the window is not moved (D14; open)
alterparam en0 = 1
foreach c 0 127
  alterparam code = $c
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN)
  tran 3p 20n 0 3p
  let vd = v(TP)-v(TN)
  meas tran ta when vd=0 rise=1 td=10n
  meas tran tb when vd=0 rise=17 td=10n
  let per = tb-ta
  if per le 0
    echo "error: no frequency at code $c"
    quit 1
  end
  let fg = 16/per/1e9
  echo "f_code{$c}_ghz = $&fg"
end
.endc
.end
