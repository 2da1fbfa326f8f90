* Control lines shared by the start-up benches (signoff inlines them): the
* whole DCO from enable at codes 0 and 127, TEST high, at the seed level in
* the variable seedtag's run, waveforms to startup_code<C>_<seedtag>.dat.
* The including deck sets su_long:
*   1  the long run (t90 and the final swing; the startup bench at ss_hot,
*      the seedcut bench): it ends 8 ns after the final-swing window opens
*   0  the restored clock alone (restorer_startup at the other corners): 60
*      ns, EN at 5 ns. On the circuit before the core's tail-gate filter the
*      restored clock was full swing 7.8 to 11.9 ns after EN at every locked
*      corner and held it to 100 ns, and the same t_clk came from those
*      runs' records cut at 30 ns; with the filter and its wake bypass
*      (working tree of 2026-12-23 15:07) the tank starts later: t_clk 22
*      ns at tt, 30 ns at ss_hot, 35 ns at ss_cold, and a 35 ns run no
*      longer holds the 16 clock periods the figure needs
*      (doc/runs/durations/startup.txt). 60 ns reads a t_clk up to about 50
*      ns; a later one cannot be read from this run and fails it (never
*      passes).
* swing_from_ns is the one parameter that moves the final-swing window: it
* opens swing_from_ns after the EN edge and the long run ends 8 ns later
* (16 or more periods of the slowest code). 87 ns reads the same window as
* the 100 ns runs before it (92-100 ns). On the core with its tail-gate
* filters the swing at ss_hot, code 127, is within 1% of its value at 1 us
* from 80 ns after EN (wake bench, doc/runs/wake/wake_ss_hot.txt), so the
* window reads a settled swing there.
set swing_from_ns = 87
if $su_long = 1
  let su_stop = (5 + $swing_from_ns + 8)*1e-9
else
  let su_stop = 60e-9
end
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
  tran 3p $su_stop_s 0 3p
  let vd = v(TP)-v(TN)
  let clk = v(xdut.clkp)
  wrdata startup_code{$c}_{$seedtag}.dat vd clk
  meas tran vsup avg v(VDD) from=5n to=$su_stop_s
end
echo "t_en = 5e-9" > startup.params
echo "vdd = $&vsup" >> startup.params
echo "long = $su_long" >> startup.params
echo "swing_from = $su_from_s" >> startup.params
