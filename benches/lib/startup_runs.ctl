* Control lines shared by the start-up benches (signoff inlines them): the
* whole DCO from enable, TEST high, at the seed level in the variable
* seedtag's run, waveforms to startup_code<C>_<seedtag>.dat; the codes run
* are written into startup.params (codes = ...).
* The including deck sets su_long:
*   1  the long run (t90 and the final swing; the startup bench at ss_hot,
*      the seedcut bench): codes 0 and 127, to 8 ns after the final-swing
*      window opens
*   0  the restored clock alone (restorer_startup at the other corners):
*      code 0 alone, 80 ns, EN at 5 ns. Code 0 bound at every such corner
*      on the 8/0.5 tail (t_clk 22.4 against 19.6 ns at tt, 34.9 against
*      29.8 at ss_cold, 18.3 against 17.3 at ff_cold; doc/runs/durations/
*      startup.txt), the slower tank growing later from the same seed. On
*      the 16/1 tail the tail's gates are slower to wake and ss_cold's tank
*      starts about 43 ns after EN, past what a 60 ns run reads: 80 ns reads
*      a t_clk up to about 70 ns (16 clock periods must follow it); a later
*      one cannot be read from this run and fails it (never passes).
* maxstep 5 ps: against 3 ps t_clk moved by 0.002 ns (tt, code 0, 22.358
* against 22.356 ns); at 8 ps it read 27.3 ns, the tank growing from the
* seed later (doc/runs/durations/profile_step.txt).
* swing_from_ns is the one parameter that moves the final-swing window: it
* opens swing_from_ns after the EN edge and the long run ends 8 ns later
* (16 or more periods of the slowest code). At ss_hot code 0 still rises
* there (doc/runs/startup/: the long start-up record gives the settled
* swing and the error of this window's t90 and vpp_final against it).
set swing_from_ns = 87
if $su_long = 1
  let su_stop = (5 + $swing_from_ns + 8)*1e-9
  set su_codes = ( 0 127 )
else
  let su_stop = 85e-9
  set su_codes = ( 0 )
end
let su_from = (5 + $swing_from_ns)*1e-9
let su_stop_ns = su_stop*1e9
echo "startup_stop_ns = $&su_stop_ns"
* kept as variables: a vector lives in the plot it was made in, and the
* runs below make plots of their own
set su_stop_s = "$&su_stop"
set su_from_s = "$&su_from"
foreach c $su_codes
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
echo "long = $su_long" >> startup.params
echo codes = $su_codes >> startup.params
echo "swing_from = $su_from_s" >> startup.params
