banlo model: the whole circuit on transistors at the agreement codes, TEST low
* The transistor side of the model's agreement (model/bench.py fills the
* @...@ fields). The whole-circuit harness (benches/lib/banlo_top.spice: the
* blocks as the listed cells, the bank extracted) run as the bracket and
* dco benches run it: seed sized from the tank's own .noise, then from the
* operating point with EN high; frequency from differential rising zero
* crossings over a number of periods after a start time (model/blocks.py,
* WINDOW, with its maxstep); swing peak-to-peak over the window; the core's tail current, the two inductor halves'
* currents into CT averaged over the window. The runs field holds one block a run:
* a code and the IBIAS reference (50 uA, or +-2% for the tail's
* sensitivity, df/dI_tail).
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
@RUNS@
.endc
.end
