banlo model: the core's large-signal capacitance, from a core run with a known capacitance
* Block run of the model (model/bench.py fills the @...@ fields). banlo_core
* biased by its own banlo_bias through banlo_tailfilter (EN high), as in the
* macro (cells/banlo_dco.spice), drives the bench's lumped inductor
* (two halves of LH with series loss for Q 10 at 2.44 GHz) and, on each side,
* a known bench capacitance and parallel conductance standing for the bank
* at one code (its small-signal values, @CP@ and @CN@ fF, @GP@ and @GN@ uS),
* together with the tank's other loads as transistors: the CML buffer into
* the PLL divider's latch pair and both restorers (the prescaler behind the
* TP one, the clock dummy behind the TN one) at TEST @TEST@. The core thus
* swings as it does in the macro at that code: its capacitance moves by
* about 40 fF a volt of swing (the fill's C-V and the pair in triode), and
* a sine drive of the loads alone gave them 84 uS a side against about 25 uS
* in place (doc/design-notes.md, model), so the loads are not replaced by a
* measured admittance here. The run starts from the operating point with EN
* high; a 100 uA, 200 ps bench current pulse across TP-TN breaks the
* symmetry (not an initial condition: the tank still grows from it).
* Frequency from differential rising zero crossings over a number of
* periods after a start time, maxstep @MAXSTEP@, swing peak-to-peak over the
* window: the window of the model's whole-circuit runs (model/blocks.py,
* WINDOW), so that both sides of the agreement are read alike.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/banlo_tank.spice
.include @ROOT@/benches/lib/cml_latch_load.spice
.option num_threads=1
.param lh=@LH@ tst=@TEST@
.include @ROOT@/benches/lib/bias_en.inc
XFILT vdd 0 vbp vbc en vbpf vbcf banlo_tailfilter
XCORE vdd 0 tp tn ct vbpf vbcf en banlo_core
XIND tp ct tn banlo_tb_inductor lh={lh}
CKP tp 0 @CP@f
CKN tn 0 @CN@f
* the bank's loss is an AC loss (behind its MIM): each conductance sits
* behind a 100 pF bench DC block (0.65 ohm at 2.44 GHz), so that it draws
* no DC current from the tank's common mode
RKP tp kp {1e6/@GP@}
CKBP kp 0 100p
RKN tn kn {1e6/@GN@}
CKBN kn 0 100p
.include @ROOT@/model/decks/tank_loads.inc
IKICK tp tn pulse(0 100u 0.1n 20p 20p 200p 1)
.control
set num_threads=1
option klu
save v(tp) v(tn)
tran @MAXSTEP@ @TSTOP@ 0 @MAXSTEP@
let vd = v(tp)-v(tn)
meas tran ta when vd=0 rise=1 td=@TD@
meas tran tb when vd=0 rise=@NPER1@ td=@TD@
meas tran dmax max vd from=@TD@ to=@TEND@
meas tran dmin min vd from=@TD@ to=@TEND@
meas tran sa_max max vd from=@VA1@ to=@VA2@
meas tran sa_min min vd from=@VA1@ to=@VA2@
meas tran sb_max max vd from=@VB1@ to=@VB2@
meas tran sb_min min vd from=@VB1@ to=@VB2@
let sva = sa_max-sa_min
let svb = sb_max-sb_min
if abs(svb-sva) > 0.02*svb
  echo "model_error: the swing is not steady in the window (core run)"
  quit 1
end
let per = tb-ta
if per le 0
  echo "model_error: the core run does not oscillate"
  quit 1
end
let fg = @NPER@/per/1e9
let vpp = dmax-dmin
echo "core_f_ghz = $&fg"
echo "core_vpp_v = $&vpp"
.endc
.end
