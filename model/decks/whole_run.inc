* one whole-circuit run of model/decks/whole_tran.sp: code @CODE@, IBIAS
* @IREF@ uA; its figures are named with @TAG@
alterparam code = @CODE@
alterparam iref = @IREF@u
reset
save v(TP) v(TN) l.xind.l1#branch l.xind.l2#branch
tran @MAXSTEP@ @TSTOP@ 0 @MAXSTEP@
let vd = v(TP)-v(TN)
let itail = l.xind.l1#branch + l.xind.l2#branch
meas tran ta when vd=0 rise=1 td=@TD@
meas tran tb when vd=0 rise=@NPER1@ td=@TD@
meas tran dmax max vd from=@TD@ to=@TEND@
meas tran dmin min vd from=@TD@ to=@TEND@
meas tran it avg itail from=@TD@ to=@TEND@
meas tran sa_max max vd from=@VA1@ to=@VA2@
meas tran sa_min min vd from=@VA1@ to=@VA2@
meas tran sb_max max vd from=@VB1@ to=@VB2@
meas tran sb_min min vd from=@VB1@ to=@VB2@
let sva = sa_max-sa_min
let svb = sb_max-sb_min
if abs(svb-sva) > 0.02*svb
  echo "model_error: the swing is not steady in the window (run @TAG@)"
  quit 1
end
let per = tb-ta
if per le 0
  echo "model_error: no frequency at run @TAG@"
  quit 1
end
let fg = @NPER@/per/1e9
let vpp = dmax-dmin
let itma = abs(it)*1e3
echo "whole_f@TAG@_ghz = $&fg"
echo "whole_vpp@TAG@_v = $&vpp"
echo "whole_itail@TAG@_ma = $&itma"
