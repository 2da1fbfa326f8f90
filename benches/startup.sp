startup: whole DCO from enable, TEST high, codes 0 and 127, seeded start
* EN rises at 5 ns (the bias has settled from its EN-low operating point);
* TEST is high from the start, so the restorers are biased. The seed is the
* tank's own noise level (sized from .noise, as in the dco bench); no .ic.
* The post script (benches/post/banlo_wave.py startup) reads the waveforms
* and prints t_clk_ns (worst of the two codes) and, in the long run,
* t90_ns (worst of the two codes) and vpp_final.
* Run length (D14): restorer_startup (t_clk_ns) is judged at every corner,
* startup_time and startup_swing (t90_ns, vpp_final) at the slow, hot,
* 1.62 V corner alone (ss_hot). signoff gives a deck no corner name (its
* environment holds no SIGNOFF_CORNER: seen in a running deck's ngspice), so
* the deck reads the rows' own conditions from what signoff does give it:
* the temperature (.temp, the variable temp) and the supply (.param vdd).
* At 100 C or more and 1.70 V or less (among the locked corners, ss_hot
* alone) it runs the long run (to 8 ns after the final-swing window: 100
* ns); elsewhere 80 ns at code 0, which the restored clock needs (see
* benches/lib/startup_runs.ctl and doc/runs/durations/startup.txt). The
* process does not enter the choice: a fast hot low-supply corner also
* gets the long run.
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=0 test=1 ten=5n sig=1u
* the supply, for the control section's choice of run length
.csparam su_vdd = {vdd}
.include $ROOT/benches/lib/banlo_top.spice
.control
set wr_singlescale
set wr_vecnames
if $?temp = 0
  echo "error: no temperature given: no run length"
  quit 1
end
set su_long = 0
if $temp >= 100
  if su_vdd <= 1.7
    set su_long = 1
  end
end
echo "startup_long_run = $su_long"
.include $ROOT/benches/lib/seed_from_noise.ctl
set seedtag = seed
.include $ROOT/benches/lib/startup_runs.ctl
.endc
.end
