# Banlo

Banlo is a 2.4 GHz digitally controlled LC oscillator (DCO) hard macro on
SKY130 for the all-digital PLL of a low-power radio. A 7-bit binary-weighted
bank of switched MIM capacitors tunes an NMOS cross-coupled LC core over 2.36
to 2.52 GHz and beyond at every corner without trimming; a CML buffer drives
the PLL divider; in production test (TEST high) a pair of self-biased
restorers and a TSPC divide-by-16 bring the tank down to a tester's range.
It runs from 1.62 to 1.98 V and from -40 to 125 C. The tank inductor is
off the macro (a lumped bench model here, Q 10 at 2.44 GHz).

The design's technique is a **supply-isolated tank**: the core is fed from
the top through a PMOS tail into the inductor's centre tap, so the tank's
common mode is the pair's own VGS; the bank's off nodes are held at VOFF
from the bias block through weak keepers whose n-wells sit on VOFF; the fixed
capacitance is thin oxide in accumulation against VSS. No junction or oxide
on the tank sees VDD.

## Block diagram

```
 IBIAS 50uA ─► banlo_bias ─VBP,VBC─► banlo_tailfilter ─► banlo_core: PMOS tail (EN switch) ─► CT ── L (off-macro, TP─CT─TN)
 EN ─────────►    │ ─VBN, VCMB─► banlo_cml ─► OUTP/OUTN (PLL divider)
                  │ ─VOFF, VKP─► banlo_bank (127 units, 7 bits)
 D6..D0 ─► banlo_drivers ─ON6..ON0─► banlo_bank ══ TP/TN ══ banlo_core (NMOS pair + fill)
 TEST ──────────────────────────► banlo_restorer x2 ─CLKP─► banlo_div16 ─► DIV16
                                                     └CLKN─► banlo_clkdummy
```

Top cell `banlo_dco` (cells/banlo_dco.spice): `VDD VSS IBIAS EN TEST D0 D1
D2 D3 D4 D5 D6 TP TN CT OUTP OUTN DIV16`. Frequency rises with the code: a
bank unit is switched in when its bit is 0.

## Results

Every figure comes from the whole circuit as transistors in ngspice 45,
with the bank and the core **drawn and extracted** (capacitance only, by
signoff from build/gds/banlo_bank.gds and build/gds/banlo_core.gds) and
the other blocks as schematics with junction areas and estimated wire
loads, unless a row says "schematic". Each names
the run that made it: "CI" is `signoff run` on signoff/banlo.toml as
`.ci/run` runs it (fixed seeds; the four locked corners: tt 1.8 V 27 C,
ss_hot 1.62 V 125 C, ss_cold 1.62 V -40 C, ff_cold 1.98 V -40 C, with the res
and cap corners that go with the process); `sim BENCH C` is `signoff sim
signoff/banlo.toml BENCH --corner C`; the make targets record their output
in doc/runs/. The model's rows say "model" (the Python model, model/, with
its parameters from block runs at the same corner) or "estimate" (its
Leeson phase-noise estimate). The datasheet (doc/datasheet.md) gives every
row with its limit, worst figure, margin and source, the pins, the
operating range, the model's parameters and the main curves.

### Every row at the locked corners (CI)

From `.ci/run` on a clean clone of af6544a (8 cores, empty HOME), recorded
in doc/runs/ci/record_af6544a.txt (signoff's row tables and verdict lines
for the three configurations, the run times): **SIGNOFF OPEN** on
signoff/banlo.toml (38 rows; one missed and listed in signoff/pending:
model_variant_agreement; 5 planted faults caught), **SIGNOFF PASS** on
signoff/bank.toml and on signoff/core.toml. The table's figures are that
run's. The clean-clone run on 0f9068d (doc/runs/ci/record_0f9068d.txt; the
bank's benches and the model take their bias from one shared include)
gave the same row table and the same verdicts. Its benches apply the IBIAS reference as 50 uA with 20 Mohm beside
it (the datasheet's operating condition); the runs before it had 1 Mohm
there. The bracket rows take
each process corner at both ends of supply and temperature, which covers
ss_cold; so does sleep_current; the mismatch rows take 8 fixed-seed samples
a corner, the model's monotonic rows 40. "schematic block" marks a row from
a block's own bench (the block's schematic, or the extracted bank on the
bias block), not the whole circuit. Frequencies are read over 8 periods
from 6 ns after the tank's start from the EN-high operating point, at
maxstep 5 ps: they read 0.5 to 1.0 MHz below a 2 ps run, and on the drawn
core code 127 6.9 MHz (tt) and 8.0 MHz (ss_hot) above a 110 ns run (`make
settle`, run with the former 1 Mohm beside the reference; design notes,
frequency plan on the drawn core).

| row (limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| main_tt, main_corners: smallest steady tank swing, codes 0, 64, 127 (0.8 V pp or more) | 2.092 | 1.809 | 1.969 | 2.248 |
| f at code 0 / 64 / 127, TEST low, GHz (dco) | 2.181 / 2.382 / 2.638 | 2.040 / 2.289 / 2.610 | 2.041 / 2.287 / 2.615 | 2.307 / 2.469 / 2.671 |
| typical_code0 / typical_code127 (project rows): f(0) 2.28 GHz or less, f(127) 2.62 GHz or more at tt | 2.181 / 2.638 (the window reads code 127 about 7 MHz high) | | | |
| code0_below: f(0), worst of both ends of supply and temperature (2.36 GHz or less) | 2.188 | 2.041 | covered by the ss_hot runs | 2.325 |
| code127_above: f(127), worst of both ends (2.52 GHz or more) | 2.636 | 2.606 | covered by the ss_hot runs | 2.671 |
| power, TEST low, code 64 (15 mW or less) | 9.49 mW | | | |
| startup_time, t90 from EN out of sleep (150 ns or less) | | 65.2 ns | | |
| startup_swing (0.8 V pp or more) | | 1.759 | | |
| restorer_startup, full-swing restored clock (150 ns or less) | 28.9 ns | 35.3 ns | 49.4 ns | 25.5 ns |
| restorer_stability, phase margin (60 deg or more; schematic block) | 79.7 | 73.3 | 68.2 | 87.3 |
| prescale_exact, TEST high, codes 0 and 127 (0 edges) | 0 | 0 | 0 | 0 |
| pushing, code 64, 1.62-1.98 V (20 MHz/V or less) | 16.0 | 14.2 | 18.8 | 17.2 |
| pushing_stretch (5 MHz/V, gates nothing) | missed | missed | missed | missed |
| model_agreement: model against transistors, worst of codes 0, 32, 63, 64, 96, 127 (1% or less; model) | 0.444% | 0.640% | 0.510% | 0.527% |
| model_variant_agreement (project row): the monotonic bench's variant, the same codes (1% or less; model) | 0.953% | 0.961% | **1.059% (missed; pending)** | 0.960% |
| phase_noise at 1 MHz from 2.44 GHz (-105 dBc/Hz or better; estimate: Leeson and the tail's term) | | -111.97 | | |
| phase_noise_stretch (-112 dBc/Hz, gates nothing) | | missed by 0.03 dB | | |
| monotonic: codes that fail to rise, 40 mismatch seeds of the extracted bank (0; model) | 0 | | 0 (project row) | |
| step_ratio: largest over smallest step, 40 seeds (2.5 or less; model) | 1.738 | | 2.008 (project row) | |
| monotonic_corners / step_ratio_corners (project rows): the same on the nominal bank (model) | 0 / 1.705 | 0 / 1.968 | 0 / 1.982 | 0 / 1.509 |
| selftest_bench: failed checks around the model's tt curve (0; Icarus) | 0 | | | |
| selftest_reset: outputs unknown after reset (0; Icarus) | 0 | | | |
| flow_clean: routed violations, sky130hd stock flow (0) | 0 | | | |
| flow_slack: worst setup or hold slack, slow and fast, 5% derate (0 ns or more) | 0.102 ns | | | |
| sleep_current (project row): EN low, beyond the 50 uA reference, worst of both ends of supply and temperature (10 uA or less) | 0.90 uA | 0.22 uA | 0.22 uA | 5.12 uA |
| cml_swing (project row): OUTP-OUTN into the divider's latch pair (0.6 V pp or more) | 2.110 | 1.817 | 2.184 | 1.971 |
| cml_swing_mismatch (project row; schematic block): from a 0.8 V pp tank, 8 samples (0.6 V pp or more) | | | | 1.367 (worst) |
| cml_divide_mismatch (project row; schematic block): the divider's latch pair from a 0.8 V pp tank, 8 samples (0 edges) | 0 | 0 | 0 | 0 |
| testpath_mismatch (project row; schematic block): restorer and divider at 3.3 GHz, 8 samples (0 edges) | | | 0 | |
| bank_node_a/b_recovery (project rows; schematic block): probed switched-out node back at VOFF, 8 samples (1 us or less) | | | 470 ns (worst) | |
| bank_nodes_a/b_recovery_all (project rows; schematic block): slowest of the 128 bit-6 nodes, 8 samples (1 us or less) | | | 755 ns (worst) | |
| bank_carry_steps (project row; schematic block): smallest carry, 8 samples (above 0) | | | | 1.60 fF (worst) |
| bank_unit_con_sigma / coff_sigma (project rows; schematic block; 0.04 fF or less) | | | 0.012 / 0.005 (worst) | |
| trough_min_v, smallest single-ended tank voltage (printed, D5: not 0.1 V; trade recorded) | -0.024 | -0.023 | -0.021 | -0.023 |

The core alone (signoff/core.toml, CI): zero DRC errors in the kit's
KLayout deck and Magic's full rules, LVS match, extraction, core_cap_side
(the core's capacitance a side at 2.44 GHz on bench bias, 305 to 355 fF)
324.6 fF at ss_hot, 328.2 at ff_cold and 328.8 at tt, and its planted
fault caught by LVS: SIGNOFF PASS.

The TEST-high shift of R6 (code 64) is the testshift bench's, in `make
review`, not run on this revision.

The bank alone (signoff/bank.toml, CI): zero DRC errors in the kit's
KLayout deck and Magic's full rules, LVS match, extraction, bank_carry_step
1.60 fF or more at tt, ss_hot and ff_cold, and its planted fault (ON5 and
ON6 merged) caught by LVS: SIGNOFF PASS.

Outside CI, recorded on the drawn core with the reference from 20 Mohm
(af6544a's circuit and benches): `make model` (doc/runs/model/): the
model's figures at every corner as CI runs them, with the phase-noise
estimate at each (-112.0 dBc/Hz at ss_hot, -110.6 at ff_cold); the
model's tt curve feeds the self-test bench (`make curve`). Recorded on the
drawn core (6b00d6a's circuit, L_half 5.79 nH) with the former 1 Mohm
beside the reference, not run again: `make crossings`
(doc/runs/crossings/): every crossing row met, f(0) 2.330 GHz at ss with
res and cap low, 125 C, 1.62 V, f(127) 2.609 GHz at ff with res and cap
high, -40 C, 1.98 V; `make settle` (doc/runs/durations/settle_make.txt):
the windows against 110 ns runs at tt and ss_hot (code 127 6.9 and 8.0 MHz
high, code 0 within 0.2 MHz); `make startup_envelope`
(doc/runs/startup/startup_long_ss_hot.txt): at ss_hot code 0's swing
settles at 1.822 V pp (within 1% from 200 ns after EN) and t90 against it
is 68.6 ns, so CI's window reads t90 3.9 ns early and the swing 2.4% low;
`sim corecap` at every corner (doc/runs/review/corecap.txt): R9's loop
gain 3.58 at ss_hot, code 0. Recorded on the core before it was drawn
(the 16/1 tail, L_half 5.33 nH) and not run again: `make wake`
(doc/runs/wake/; frequency within 0.25 MHz of final from 350 ns at ss_hot,
250 ns at ss_cold and ff_cold), pushing's path breakdown, the settled
pushing and the supply step (doc/runs/pushing/). Recorded earlier still
and not run again: the seed cut (R5), `make codestep` (R7), `make
monotonic`, the rest of `make review`.


### Schematic against extracted bank

Recorded when the bank was first drawn (L_half 5.38 nH, before this
revision's sleep gating, two-stage CML and tail-gate filters; not run
again): the same whole circuit with the bank's schematic (no wire loads)
and with its extraction.
Step ratio is (f(127)/f(0))^3, the largest over the smallest step that the
1/sqrt(C) law gives for a bank linear in the code (no mismatch; the
specification's step_ratio row is the model's: 1.743 at worst over 40
seeds at tt, CI).

| figure, tt | schematic bank | extracted bank | run |
|---|---|---|---|
| f at code 0 / 64 / 127, GHz | 2.261 / 2.517 / 2.869 | 2.171 / 2.366 / 2.618 | `sim dco tt --schematic`; `sim dco tt` |
| smallest steady tank swing, codes 0, 64, 127, V pp | 2.022 | 1.962 | as above |
| step ratio from the 1/sqrt(C) law | 2.04 | 1.75 | from the frequencies above |
| bank C(127) a side, TP / TN, fF | 147.1 / 147.1 | 253.5 / 273.5 | bankalone, signoff/bank.toml, tt (doc/runs/bank/bankalone.txt) |
| C_off/C_u, one unit, TP / TN | 0.296 / 0.295 | 0.383 / 0.396 | as above |
| smallest carry step C(15)-C(16), C(31)-C(32), C(63)-C(64), fF | 2.76 | 2.31 | as above |

The drawn bank adds 106 to 126 fF a side of fixed capacitance (plate
wiring and the switch nodes' landings that the MIM spacing rules force);
the fill was cut from 11 to 7 fingers and L_half re-centred once, from
5.15 to 5.38 nH, to keep the coverage (doc/design-notes.md, "Frequency plan
on the extracted bank"). C_off/C_u misses the plan's 0.33 budget on the
drawn bank; the coverage rows it served are met.

The drawn bank (doc/img/banlo_bank.png, drawn by layout/render.py from
layout/banlo_bank.py's GDS): 97.5 x 77.2 um, 16 x 8 unit sites, bit 6 on a
checkerboard, the lower bits point-symmetric about the centre, a VSS ring
of dummy units, TP stripes joined at the left edge and TN at the right on
met4, one control track a bit.

![The drawn bank](doc/img/banlo_bank.png)

Planted faults (CI on af6544a, each a patch applied to a copy; all five
caught, and the bank's): restorer_wide_inv2 caught by restorer_stability;
logic_rise_ge (a >= in the self-test's rise test) caught by selftest_bench;
cml_stage2_on_tail1 (the CML's second pair typed on the first stage's tail)
caught by cml_divide_mismatch; bank_unit_on_bit3_track (one bit-4 unit of
the drawn bank with its gate via on bit 3's track: a circuit slip that the
model's bank run reads) and model_bit_step_column (bit 5's step read from
bit 6's column of the bank run, in the model's own code) both caught by
monotonic_corners, the model's nominal curve at every corner; in
signoff/bank.toml the drawn bank's ON5/ON6 bus merge caught by LVS; in
signoff/core.toml core_pair_gate_on_own_drain (one unit of the pair's TP
side with its gate lead drawn to its own drain's rail) caught by LVS.

### Schematic against extracted core

The core is drawn too (layout/banlo_core.py; signoff/core.toml: DRC in the
kit's KLayout deck and Magic's full rules, LVS against
cells/banlo_core.spice, capacitance-only extraction, and its row). Every
whole-circuit bench simulates the extractions of both drawn blocks. The
same whole circuit with the core's schematic (its layout key taken out of
a scratch copy of signoff/banlo.toml) and with its extraction, the bank
extracted in both, fill 4 fingers a side, L_half 5.82 nH, the reference
with the former 1 Mohm beside it (not run again):

| figure | schematic core | extracted core | run |
|---|---|---|---|
| f at code 0 / 64 / 127, tt, GHz | 2.2168 / 2.4363 / 2.7272 | 2.1733 / 2.3730 / 2.6275 | `sim dco tt` on the scratch copy; `sim dco tt` |
| smallest steady tank swing, codes 0, 64, 127, tt, V pp | 2.129 | 2.114 | as above |
| power, tt, mW | 9.67 | 9.64 | as above |
| core capacitance a side at 2.44 GHz, tt / ss_hot / ff_cold, fF | 289.7 / 285.6 / 289.1 | 328.8 / 324.6 / 328.2 | coreac (signoff/core.toml, bench bias; `signoff sim signoff/core.toml coreac`) |
| core conductance a side at 2.44 GHz, tt, mS | -7.81 | -7.87 | as above |
| small-signal loop gain, ss_hot, code 0 (R9) | 3.67 | 3.58 | `sim corecap ss_hot` |

The drawn core adds 39 fF a side (the TP and TN straps from the inductor's
pads to the bank's buses, the pair's rails and the fill's leads: 36.0 and
35.3 fF to VSS, 2.65 fF between TP and TN, in the extraction), against the
40 fF estimate it replaces. Its fill, extracted finger by finger, loses
less than the kit's model of one multi-finger device, so the tank swings
more at code 127, where the swing's capacitance brought f(127) down; the
fill was cut from 7 to 4 fingers a side and L_half re-centred from 5.33
to 5.79 nH (5.82 on the windows' readings first, then 5.79 on the settled
f(127), which the windows read about 7 MHz high on the drawn core;
doc/design-notes.md, "The drawn core" and "Frequency plan on the drawn
core"). The larger share of the swing's capacitance makes the tank's
frequency follow its tail current more, so pushing rests on the IBIAS
reference's own supply dependence: with the reference from a source of 20
Mohm or more (the datasheet's operating condition, which every bench
applies) pushing is 18.8 MHz/V at worst (ss_cold), within the 20 MHz/V row.

The drawn core (doc/img/banlo_core.png, drawn by layout/render.py from
layout/banlo_core.py's GDS): 94.1 x 53.5 um (5,035 um2). It stands on the
bank with the same x origin: the TP and TN straps (met4, 2 um) run down the
left and right edges onto the bank's TP and TN buses; the inductor's TP,
TN and CT pads are the met4 squares along the top edge. The pair is one row
of 28 fingers, the two sides' two-finger units alternating, with the TP
rail above and the TN rail below (point-symmetric, no gate lead crossing)
in a p-tap guard ring; the fill either side; the switch, tail (44 x 16/1)
and cascode (44 x 8/0.5) rows on the centre line above, each in its
n-well with taps; the CT decoupling beside the cascode.

![The drawn core](doc/img/banlo_core.png)

Drawn area so far: bank 97.5 x 77.2 um (7,529 um2), core 94.1 x 53.5 um
(5,035 um2); the bias block, tail filter, drivers, CML, restorers and
divider are schematics.

### Run times (D7, D14, D21)

The CI run on af6544a (doc/runs/ci/record_af6544a.txt; 8 cores, one
ngspice thread a run, the extracted bank and core in every whole-circuit
run) took 40 minutes of wall time and **15,082 s of processor time** summed
over its processes: **over the 12,000 s budget** (about 2 hours on 2
cores) and over the 9,000 s aim. The run on 6b00d6a took 14,448 s and 38
minutes (doc/runs/ci/record_6b00d6a.txt), the run on c45a001, before the
core was drawn, 11,054 s and 30 minutes (doc/runs/ci/record_c45a001.txt).
The run on 0f9068d, with every figure the same as af6544a's, took 21,059 s
and 55 minutes (doc/runs/ci/record_0f9068d.txt): every bench's runs were
about 40% longer, the Icarus self-test (69 to 84 s) and the flow (149 to
183 s), which nothing in between touched, among them; the machine's own
speed is the likely cause, not shown apart.
From c45a001 to 6b00d6a the whole-circuit benches' runs grew by 35 to 65%
(dco 338 to 557 s, bracket 788 to 1116, prescale 1802 to 2753), the
bank's and the blocks' own benches by 0 to 8%; the cause (the drawn core's
162 devices, the larger swing and its sharper troughs, or both) was not
run apart. The run folders' spans by bench on af6544a (tools/run_times.py;
wall seconds a run):

| bench | runs | seconds a run | summed seconds |
|---|---|---|---|
| prescale (8 DIV16 periods at codes 0 and 127) | 4 | 636 to 720 | 2727 |
| monotonic (40 samples at tt and at ss_cold, nominal at 4 corners) | 84 | 23 to 47 | 2587 |
| startup (ss_hot 2 x 100 ns; the other corners code 0, 80 ns) | 4 | 339 to 765 | 1826 |
| model (block runs, six agreement codes; the tail's runs and the estimate at ss_hot) | 4 | 349 to 410 | 1505 |
| faults (5; wall time of each) | 5 | 5 to 619 | 1000 |
| bracket (codes 0 and 127; 3 corners x 4 ends) | 12 | 73 to 96 | 997 |
| pushing (three supplies, 20 ns) | 4 | 234 to 240 | 948 |
| bankstep (8 samples a corner) | 32 | 23 to 29 | 822 |
| bankmm (8 samples a corner) | 32 | 14 to 32 | 678 |
| cml_block (8 samples a corner) | 32 | 18 to 19 | 584 |
| dco (codes 0, 64, 127) | 4 | 114 to 132 | 494 |
| sleep (4 corners x 4 ends) | 16 | 13 to 35 | 405 |
| testpath (8 samples, ss_cold) | 8 | 25 to 26 | 201 |
| flow (OpenROAD, two cores) | 1 | 149 | 149 |
| selftest (Icarus) | 1 | 69 | 69 |
| restorer_loop | 4 | 0 to 1 | 3 |
| signoff/bank.toml: bankalone and its fault | 4 | 2 to 11 | 36 |
| signoff/core.toml: coreac and its fault | 4 | 1 to 3 | 5 |

## Using it

Tools this project needs: `signoff` (the project's sign-off tool: it runs
the benches at the corners of `signoff/banlo.limits.toml`, draws nothing
and builds nothing, and judges every row, the drawn bank's DRC, LVS and
extraction; **only a last line of `SIGNOFF PASS` is signed off**; `SIGNOFF
OPEN` means that all that failed is on the pending list), ngspice 45, Magic,
Netgen and KLayout (signoff's DRC, LVS and extraction of the bank), the
sky130A kit under `$PDK_ROOT`, python3 with numpy (the model and the
waveform measurements), a Python with the klayout module (`$PYTHON_EXE`,
else python3) to draw the bank, Icarus Verilog (the self-test logic's
benches), OpenROAD-flow-scripts in `$FLOW_HOME` with its OpenROAD and Yosys
and the kit's sky130hd library (the logic's flow, `flow/run_flow.sh`, which
also runs on its own into build/flow/), and make; `make plots` installs
matplotlib for the datasheet's plots.

On a fresh machine, two commands do all the set-up and work:

    make main    # the bank and core drawn, then the whole DCO at typical: frequency and swing at codes 0, 64, 127
    make test    # the measurement tests, the bank and core drawn, then signoff run on each configuration

`make test` is the test command that CI (`.ci/run`) runs; it draws the
bank and the core (`make layout`: build/gds/banlo_bank.gds and
build/gds/banlo_core.gds, never committed), runs `signoff run` on
signoff/banlo.toml (the whole circuit with the extracted bank and core,
the model, the self-test logic's benches and flow, and the planted
faults), signoff/bank.toml (the bank alone: DRC, LVS, extraction, its
planted fault) and signoff/core.toml (the core alone: DRC, LVS,
extraction, its capacitance row, its planted fault), and ends on
signoff's verdict. `.ci/run` then prints the
processor time of every process it started, the run folders' summed run
times by bench (tools/run_times.py) and the wall time, and writes them with
each configuration's row table and verdict lines to build/ci/record.txt
(the record that doc/runs/ci/ keeps). `make main` draws the bank and the
core first (the whole-circuit benches simulate their extractions). Longer runs, recorded in doc/runs/: `make model` (the model bench
at every corner: its figures, f(code) and phase-noise curves), `make
monotonic` (40 mismatch seeds on the model), `make curve` (the self-test
bench's curve, tests/cases/selftest_curve_tt.txt, from `make model`'s tt
run), `make plots` (the datasheet's PNGs), `make selftest` and `make flow`
(the logic's benches and flow outside signoff), `make review` (the design
review's runs and the blocks' own benches at every corner), `make codestep`
(code-step settling, R7; about 45 minutes), `make settle` (the frequency
windows against a 110 ns run at codes 0, 64 and 127, D8 and D14; about 22
minutes a corner), `make crossings` (each block's shortest
bench and the bracket at the crossing corners). `make bank` regenerates
the bank netlist from `tools/gen_bank.py`; `make png` redraws the layout
picture.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE subcircuits with the reason
  for each size beside the device (`banlo_bank.spice` is generated by
  `tools/gen_bank.py` and says so).
- `layout/`: `banlo_bank.py` and `banlo_core.py`, the klayout.db scripts
  that draw the bank and the core; `kit.py`, the kit's layers and the
  contact helpers they share; `render.py`, which draws
  doc/img/banlo_bank.png and doc/img/banlo_core.png from their GDS.
- `benches/`: plain ngspice decks; `benches/lib/` the bench-only harness
  (inductor model, the PLL divider's latch load, the whole-circuit harness,
  shared control lines); `benches/post/banlo_wave.py` the waveform
  measurements of the start-up, prescaler and code-step benches;
  `benches/crossings.toml` the crossing corners (outside CI);
  `benches/wake.sp` the first microsecond after EN (no row).
- `signoff/`: `banlo.limits.toml` (the locked limits), `banlo.toml` (cells,
  benches, the project's rows, faults), `bank.toml` (the drawn bank alone),
  `core.toml` (the drawn core alone), `pending` (what is open).
- `model/`: the Python model: `banlo_model.py` (f(code), its equations),
  `phase_noise.py` (the estimate from .noise: Leeson and the tail's
  noise turned into frequency noise), `blocks.py` and
  `decks/` (the block runs that give its parameters), `bench.py` and
  `monotonic.py` (the command benches `model` and `monotonic`).
- `rtl/banlo_selftest.sv`: the self-test logic (synthesisable
  SystemVerilog); `tests/rtl/`: its Icarus benches (around the model's
  curve, and the reset test), run by `benches/selftest.sh`.
- `flow/`: the logic's stock OpenROAD flow (sky130hd): design config, SDC,
  `run_flow.sh`, the per-corner slack script and the report reader, run by
  `benches/flow.sh`.
- `tools/`: the bank netlist's generator, the datasheet's plots, the
  start-up envelope and `run_times.py` (the run times that `.ci/run`
  prints).
- `tests/`: tests of the measurement code, the model, the flow's report
  reader, the run-time reader, the bank generator, and the check that the
  self-test's curve is the model run it names (`tests/cases/`: inputs the project
  writes, among them the self-test bench's curve, generated by `make
  curve`); `tests/faults/`: planted faults (patches applied to a copy).
- `doc/`: `datasheet.md`, `design-notes.md` (design failures, causes,
  fixes), `design_review.rst` (the review table: each finding with its run
  and result), `runs/` (recorded runs; `runs/ci/` the whole CI runs the
  docs cite), `img/` (the layout picture and the datasheet's plots).
