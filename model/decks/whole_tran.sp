banlo model: the whole circuit on transistors at codes 0, 64 and 127, TEST low
* The transistor side of the model's agreement (model/bench.py fills the
* @...@ fields). The whole-circuit harness (benches/lib/banlo_top.spice: the
* blocks as the listed cells, the bank extracted) run as the bracket and
* dco benches run it: seed sized from the tank's own .noise, then from the
* operating point with EN high; frequency from differential rising zero
* crossings over 16 periods after 10 ns, maxstep 3 ps; swing peak-to-peak
* over 10-19 ns; the core's tail current, the two inductor halves' currents
* into CT averaged over 10-19 ns.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/banlo_tank.spice
.include @ROOT@/benches/lib/cml_latch_load.spice
.option num_threads=1
.param code=0 test=0 ten=1n sig=1u
@HARNESS@
.control
set num_threads=1
@SEEDCTL@
alterparam en0 = 1
foreach c @CODES@
  alterparam code = $c
  reset
  save v(TP) v(TN) l.xind.l1#branch l.xind.l2#branch
  tran 3p 20n 0 3p
  let vd = v(TP)-v(TN)
  let itail = l.xind.l1#branch + l.xind.l2#branch
  meas tran ta when vd=0 rise=1 td=10n
  meas tran tb when vd=0 rise=17 td=10n
  meas tran dmax max vd from=10n to=19n
  meas tran dmin min vd from=10n to=19n
  meas tran it avg itail from=10n to=19n
  let per = tb-ta
  if per le 0
    echo "model_error: no frequency at code $c"
    quit 1
  end
  let fg = 16/per/1e9
  let vpp = dmax-dmin
  let itma = abs(it)*1e3
  echo "whole_f{$c}_ghz = $&fg"
  echo "whole_vpp{$c}_v = $&vpp"
  echo "whole_itail{$c}_ma = $&itma"
end
.endc
.end
