pn_noise: small-signal runs of the whole DCO for the phase-noise estimate (model estimate)
* Filled in by model/phase_noise.py: @HEADER@ (the corner's models, .temp,
* vdd), @NETLIST@ (the listed cells), @CODE@ and @F0@ (the model's code
* nearest 2.44 GHz and its frequency); $ROOT is the project's root.
* Two circuits side by side, as in benches/corecap.sp:
* (a) the whole DCO (the bench harness) at its balanced operating point with
*     EN high, TEST low, at the code given; the seed source ISEED's ac 1 A
*     drives TP-TN. .noise of v(TP,TN) referred to ISEED gives the noise
*     current density across the tank, with each device's share; .ac gives
*     the differential admittance Yw of everything on the tank.
* (b) banlo_core alone, biased by its own banlo_bias through its own
*     banlo_tailfilter (as the macro feeds it), its drains fed at DC
*     through bench bias tees (1 mH each side from CT, an open near 2.4 GHz),
*     driven by 1 A ac across its drains: the core's own admittance Yc.
*     The rest of the tank (inductor, bank, loads, wiring) is Yr = Yw - Yc.
* (b) shares only the ideal supplies with (a), so its devices add no noise
* to v(TP,TN). (b) also gives the tail current's noise density (.noise of
* its sensed tail current, offsets 10 kHz to 100 MHz).
.include @HEADER@
.include @NETLIST@
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=@CODE@ test=0 ten=1n sig=0
.include $ROOT/benches/lib/banlo_top.spice
XB2 VDD VSS IB2 VDD VBP2 VBC2 VBN2 VOFF2 VKP2 VCMB2 banlo_bias
IREF2 VDD IB2 dc 50u ac 0
RREF2 VDD IB2 20meg
XF2 VDD VSS VBP2 VBC2 VDD VBPF2 VBCF2 banlo_tailfilter
XC2 VDD VSS P2 N2 CT2 VBPF2 VBCF2 VDD banlo_core
LT1 CT2S P2 1m
LT2 CT2S N2 1m
IAC2 P2 N2 dc 0 ac 1
* (b)'s tail current, sensed between its CT and the bias tees: a zero-volt
* source, read as a voltage by a 1 V/A transresistance (a probe outside the
* circuit), so that .noise gives the tail current's noise density in
* A/sqrt(Hz) as V/sqrt(Hz) on TSN. It is what the tail feeds the tank's
* common mode, where the swing (and with it the voltage-limited tank's
* capacitance) follows it.
VTS CT2 CT2S 0
HTS TSN 0 VTS 1
.control
set num_threads=1
set filetype=ascii
alterparam en0 = 1
reset
* the noise at f0 alone, with each generator's contribution (summary 1);
* no save list is set yet, as a save list would drop the generators' vectors
noise v(TP,TN) ISEED lin 1 @F0@ @F0@ 1
setplot noise1
write pn_noise.raw all
* the operating point: tank common mode and the two tails' currents, each
* read where it leaves the core's CT rather than as the cascode's drain
* current: an extracted core's cascode is 44 renumbered instances, one a
* finger, whose names move with every extraction. (a)'s is the two inductor
* halves' branch currents out of the centre tap, CT's only DC path (the
* harness wires CT to the inductor; the same reading as the model's
* whole-circuit transients, model/decks/whole_run.inc); (b)'s is VTS's
* current, between its CT and the bias tees
save v(TP) v(TN) v(CT) v(P2) v(N2) l.xind.l1#branch l.xind.l2#branch vts#branch
op
write pn_op.raw all
* three points about f0 for the admittances and their slope
ac lin 3 @FLO@ @FHI@
write pn_ac.raw v(TP) v(TN) v(P2) v(N2)
* the tail current's noise density from 10 kHz to 100 MHz (10 a decade, so
* 1 MHz is a point): the offsets at which it modulates the tank's swing;
* referred to (b)'s reference source IREF2, whose inoise_spectrum is then
* onoise over the gain from a reference current to the tail current (A/A)
* (the save list set for the operating point would drop onoise_spectrum:
* delete it first). The first .noise, with its summary, made noise1; this
* one makes noise2 (the spectrum) and noise3 (integrated); the reader checks
* the plot's name.
delete all
noise v(TSN) IREF2 dec 10 1e4 1e8
setplot noise2
write pn_tail.raw onoise_spectrum inoise_spectrum
echo "pn_noise_done = 1"
.endc
.end
