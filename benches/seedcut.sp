seedcut: start-up with the seed cut tenfold (R5)
* As the startup bench (codes 0 and 127, TEST high, EN at 5 ns), run twice:
* at the seed sized from the tank's .noise and at a tenth of it. The post
* script prints t90 of each and t90_shift_seed_tenth_ns, the larger shift of
* the two codes; start-up set by the bias and the loop, not by the seed,
* moves t90 by less than 2 ns.
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=0 test=1 ten=5n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
set wr_singlescale
set wr_vecnames
* t90 needs the long run (benches/lib/startup_runs.ctl) at any corner
set su_long = 1
.include $ROOT/benches/lib/seed_from_noise.ctl
set seedtag = seed
.include $ROOT/benches/lib/startup_runs.ctl
let tenth = $seedsig/10
alterparam sig = $&tenth
set seedtag = seed_tenth
.include $ROOT/benches/lib/startup_runs.ctl
.endc
.end
