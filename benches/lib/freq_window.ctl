* Control lines shared by the steady-state frequency benches (signoff inlines
* them into the deck's .control section after the deck's `reset` and `save`):
* one transient from the operating point with EN high, and the window that
* the model's whole-circuit and core runs read too (model/blocks.py, WINDOW).
*   transient  11 ns at maxstep fw_step (the deck may set it; default 5 ps,
*              T/75 at 2.69 GHz, the highest f(127))
*   frequency  differential rising zero crossings, 8 periods from 6 ns
*   swing      differential peak-to-peak over 6-10 ns (fw_vpp); the same
*              over 6-7.5 ns and 9-10.5 ns must agree within 2%, or the run
*              fails: a tank that has not reached its steady swing by 6 ns
*              (a slow start) is never read as steady
* Against finer steps and longer runs (doc/design-notes.md, "Run lengths
* for two cores"): at maxstep 5 ps a frequency reads low by the trapezoidal
* rule's (w h)^2/12, 0.55 MHz at 2.06 GHz and 1.0 MHz at 2.61 GHz against
* 2 ps (ss_hot, 1.62 V, 125 C), and halving the step moves it by 0.04%
* (stepcheck bench; the plan asks under 0.1%); 8 periods from 6 ns read 0.1
* MHz lower (code 0) and 0.8 MHz higher (code 127) than 8 periods from 8 ns.
* The deck names the run in the variable fw_run (for its error messages)
* and reads fw_f (Hz), fw_vpp (V) afterwards.
if $?fw_step = 0
  set fw_step = 5p
end
tran $fw_step 11n 0 $fw_step
let vd = v(TP)-v(TN)
meas tran fw_ta when vd=0 rise=1 td=6n
meas tran fw_tb when vd=0 rise=9 td=6n
meas tran fw_dmax max vd from=6n to=10n
meas tran fw_dmin min vd from=6n to=10n
meas tran fw_amax max vd from=6n to=7.5n
meas tran fw_amin min vd from=6n to=7.5n
meas tran fw_bmax max vd from=9n to=10.5n
meas tran fw_bmin min vd from=9n to=10.5n
let fw_per = fw_tb-fw_ta
if fw_per le 0
  echo "error: no frequency at run $fw_run"
  quit 1
end
let fw_f = 8/fw_per
let fw_vpp = fw_dmax-fw_dmin
let fw_va = fw_amax-fw_amin
let fw_vb = fw_bmax-fw_bmin
if abs(fw_vb-fw_va) > 0.02*fw_vb
  echo "error: the swing is not steady in the window at run $fw_run ($&fw_va V pp at 6-7.5 ns, $&fw_vb at 9-10.5 ns)"
  quit 1
end
