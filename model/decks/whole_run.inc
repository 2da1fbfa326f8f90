* one whole-circuit run of model/decks/whole_tran.sp: code @CODE@, IBIAS
* @IREF@ uA; its figures are named with @TAG@
alterparam code = @CODE@
alterparam iref = @IREF@u
reset
save v(TP) v(TN) l.xind.l1#branch l.xind.l2#branch
tran 3p @TSTOP@ 0 3p
let vd = v(TP)-v(TN)
let itail = l.xind.l1#branch + l.xind.l2#branch
meas tran ta when vd=0 rise=1 td=@TD@
meas tran tb when vd=0 rise=@NPER1@ td=@TD@
meas tran dmax max vd from=@TD@ to=@TEND@
meas tran dmin min vd from=@TD@ to=@TEND@
meas tran it avg itail from=@TD@ to=@TEND@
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
