startup_long: whole DCO from enable, TEST high, codes 0 and 127, seeded start, to a settled swing
* Row-less (D19): the startup bench's state and start (EN rising at 5 ns from
* the EN-low operating point, TEST high from the start, the seed sized from
* the tank's own noise, codes 0 and 127; maxstep 5 ps, the step of the
* startup bench whose 100 ns window this run checks), run on to 400 ns
* after EN so that the final swing is read where it has settled. The startup
* bench's long run ends at 100 ns and reads its final swing from 87 ns after
* EN, where code 0's swing still rises; this run gives the settled final
* swing, t90 against it, and the swing against time that the datasheet's
* start-up plot draws (tools/startup_envelope.py --bench startup_long).
* Meant for the slow, hot, 1.62 V corner (ss_hot), where startup_time and
* startup_swing are judged; it runs the same at any corner.
* The control lines follow benches/lib/startup_runs.ctl (the long run) with
* their own run length and window; the waveforms (vd and the restored
* clock) go to startup_code<C>_seed.dat in the run folder, as the startup
* bench's do, so benches/post/banlo_wave.py startup reads them unchanged:
* it prints t90_ns, vpp_final and t_clk_ns for the window below.
* swing_from_ns: the final-swing window opens 300 ns after EN and runs to
* the end (100 ns, about 200 periods at code 0). On the filtered core the
* swing at ss_hot, code 127, holds within 0.1% of its 1 us value from 300 ns
* (wake bench, doc/runs/wake/wake_ss_hot.txt); at code 0 the 10 ns means
* are within 1% of the final swing from 180 ns and within 0.1% from 300 ns
* (doc/runs/startup/startup_long_ss_hot.txt). The codes run are written into
* startup.params (codes = 0 127) as the post script asks. Cost: 3,234 s of
* wall time for the two codes at ss_hot at 3 ps (one thread, beside two
* other whole-circuit runs); at 5 ps about 0.6 of that.
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=0 test=1 ten=5n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/lib/seed_from_noise.ctl
set seedtag = seed
* run length and final-swing window, after the EN edge at 5 ns
set swing_from_ns = 300
set run_ns = 400
let su_stop = (5 + $run_ns)*1e-9
let su_from = (5 + $swing_from_ns)*1e-9
let su_stop_ns = su_stop*1e9
echo "startup_stop_ns = $&su_stop_ns"
* kept as variables: a vector lives in the plot it was made in, and the
* runs below make plots of their own
set su_stop_s = "$&su_stop"
set su_from_s = "$&su_from"
foreach c 0 127
  alterparam code = $c
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN) v(xdut.clkp) v(VDD)
  tran 5p $su_stop_s 0 5p
  let vd = v(TP)-v(TN)
  let clk = v(xdut.clkp)
  wrdata startup_code{$c}_{$seedtag}.dat vd clk
  meas tran vsup avg v(VDD) from=5n to=$su_stop_s
end
echo "t_en = 5e-9" > startup.params
echo "vdd = $&vsup" >> startup.params
echo "long = 1" >> startup.params
echo codes = 0 127 >> startup.params
echo "swing_from = $su_from_s" >> startup.params
.endc
.end
