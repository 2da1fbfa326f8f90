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
 IBIAS 50uA ─► banlo_bias ─VBP─► banlo_core: PMOS tail (EN switch) ─► CT ── L (off-macro, TP─CT─TN)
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
with the bank **drawn and extracted** (capacitance only, by signoff from
build/gds/banlo_bank.gds) and the other blocks as schematics with junction
areas and estimated wire loads, unless a row says "schematic". Each names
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

From `.ci/run` on a clean clone (8 cores): on commit dfaed0a (45 minutes)
and again on fbdfc11 (42 minutes; the model's decks and phase-noise runner
refactored, the same worst figure in every row), **SIGNOFF PASS** on
signoff/banlo.toml and on signoff/bank.toml, nothing pending. The table's
figures are those runs'. The bracket rows take each process
corner at both ends of supply and temperature, which covers ss_cold; the
mismatch rows take 8 fixed-seed samples a corner, the model's monotonic
rows 40.

| row (limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| main_tt, main_corners: smallest steady tank swing, codes 0, 64, 127 (0.8 V pp or more) | 1.962 | 1.743 | 1.822 | 2.071 |
| f at code 0 / 64 / 127, TEST low, GHz (dco) | 2.171 / 2.366 / 2.618 | 2.049 / 2.281 / 2.597 | 2.030 / 2.264 / 2.586 | 2.295 / 2.453 / 2.650 |
| code0_below: f(0), worst of both ends of supply and temperature (2.36 GHz or less) | 2.188 | 2.049 | covered by the ss_hot runs | 2.322 |
| code127_above: f(127), worst of both ends (2.52 GHz or more) | 2.611 | 2.578 | covered by the ss_hot runs | 2.650 |
| power, TEST low, code 64 (15 mW or less) | 6.94 mW | | | |
| startup_time, t90 from EN out of sleep (150 ns or less) | | 7.44 ns | | |
| startup_swing (0.8 V pp or more) | | 1.778 | | |
| restorer_startup, full-swing restored clock (150 ns or less) | 8.8 ns | 9.8 ns | 11.9 ns | 7.9 ns |
| restorer_stability, phase margin (60 deg or more) | 79.7 | 73.3 | 68.2 | 87.3 |
| prescale_exact, TEST high, codes 0 and 127 (0 edges) | 0 | 0 | 0 | 0 |
| pushing, code 64, 1.62-1.98 V (20 MHz/V or less) | 15.4 | 14.1 | 16.0 | 18.1 |
| pushing_stretch (5 MHz/V, gates nothing) | missed | missed | missed | missed |
| model_agreement: model against transistors, worst of codes 0, 64, 127 (1% or less; model) | 0.040% | 0.105% | 0.155% | 0.079% |
| phase_noise at 1 MHz from 2.44 GHz (-105 dBc/Hz or better; estimate, Leeson from .noise) | | -113.3 | | |
| phase_noise_stretch (-112 dBc/Hz, gates nothing) | | met | | |
| monotonic: codes that fail to rise, 40 mismatch seeds of the extracted bank (0; model) | 0 | | | |
| step_ratio: largest over smallest step, 40 seeds (2.5 or less; model) | 1.743 | | | |
| selftest_bench: failed checks around the model's tt curve (0; Icarus) | 0 | | | |
| selftest_reset: outputs unknown after reset (0; Icarus) | 0 | | | |
| flow_clean: routed violations, sky130hd stock flow (0) | 0 | | | |
| flow_slack: worst setup or hold slack, slow and fast, 5% derate (0 ns or more) | 0.102 ns | | | |
| sleep_current (project row): EN low, beyond the 50 uA reference (10 uA or less) | 1.05 uA | 1.05 uA | 0.83 uA | 1.22 uA |
| cml_swing (project row): OUTP-OUTN into the divider's latch pair (0.6 V pp or more) | 1.588 | 1.360 | 1.506 | 1.555 |
| cml_swing_mismatch (project row): from a 0.8 V pp tank, 8 samples (0.6 V pp or more) | | 0.823 | | |
| testpath_mismatch (project row): restorer and divider at 3.3 GHz, 8 samples (0 edges) | | | 0 | |
| bank_node_a/b_recovery (project rows): probed switched-out node back at VOFF, 8 samples (1 us or less) | 286 ns | 273 ns | 534 ns | 319 ns |
| bank_nodes_a/b_recovery_all (project rows): slowest of the 128 bit-6 nodes, 8 samples (1 us or less) | 383 ns | 346 ns | 801 ns | 466 ns |
| bank_carry_steps (project row): smallest carry C(15)-C(16), C(31)-C(32), C(63)-C(64), 8 samples (above 0) | 2.16 fF | 2.88 fF | 2.94 fF | 1.53 fF |
| bank_unit_con_sigma / coff_sigma (project rows; 0.04 fF or less) | 0.016 / 0.004 | 0.023 / 0.004 | 0.020 / 0.006 | 0.013 / 0.005 |
| f_test_shift_mhz, code 64, TEST high less low (printed, R6) | 0.182 | 0.143 | 0.189 | 0.124 |
| trough_min_v, smallest single-ended tank voltage (printed, D5: not 0.1 V; trade recorded) | -0.012 | -0.009 | -0.004 | -0.013 |

The bank alone (signoff/bank.toml, CI): zero DRC errors in the kit's
KLayout deck and Magic's full rules, LVS match, extraction, bank_carry_step
1.60 fF or more at tt, ss_hot and ff_cold, and its planted fault (ON5 and
ON6 merged) caught by LVS: SIGNOFF PASS.

Outside CI, recorded: `make crossings` (doc/runs/crossings/): at ff 1.62 V
125 C and with the passives crossed against the transistors, f(0) at most
2.323 GHz and f(127) at least 2.589 GHz over both ends of supply and
temperature, and every block's shortest bench met its rows; `make settle`
(doc/runs/settle.txt): the frequency window reads 0.13 MHz (tt) and
0.17 MHz (ss_hot) above a 150 ns run's final value; small-signal loop gain
at ss_hot, code 0: 3.27 (R9, 3 or more; scratch `sim corecap ss_hot` of the
present core, not recorded); with the start-up seed cut tenfold, t90 at
ss_hot moves by 0.93 ns (R5, under 2 ns; doc/runs/seedcut_ss_hot.txt);
`make codestep` (R7, doc/runs/codestep/): the frequency within one LSB
68.3 ns after a 0 to 127 step at ss_hot (62.2 ns at ff_cold) and 50.7 ns
or less after the 63/64 carry, against the self-test's 2.0 us wait; `make
model` and `make monotonic` (doc/runs/model/, doc/runs/monotonic/), the
model's rows as CI runs them. Not run again on the present design: `make
review` (its blocks' own benches at every corner).


### Schematic against extracted bank

The same whole circuit (fill, tail and L_half 5.38 nH as set for the drawn
bank) with the bank's schematic (no wire loads) and with its extraction.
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

Planted faults (CI, each a patch applied to a copy): restorer_wide_inv2
caught by restorer_stability (40.9 deg at ss_cold); logic_rise_ge (a >= in
the self-test's rise test) caught by selftest_bench (4 failed checks);
dco_bank_bits_crossed (the top level's bank bits 5 and 6 crossed) caught by
model_agreement (3.5 to 5.8% at every corner); in signoff/bank.toml the
drawn bank's ON5/ON6 bus merge caught by LVS.

### Run times (D7)

Each bench's wall time a run in the `.ci/run` on dfaed0a (from its run
folders; 8 cores, one ngspice thread a run; the extracted bank in every
whole-circuit run). That run took 45 minutes: over the 30-minute aim (D7,
not met). The summed simulation time of signoff/banlo.toml's rows is about
15,500 s, and its faults phase took 765 s of wall time after them (the
crossed-bank fault reruns the model bench at every corner): about 17,000 s
summed in all, so a machine with 2 cores would need well over 2 hours.
The run on fbdfc11 took 42 minutes (rows 1980 s, faults 559 s of wall
time).

| bench | runs | seconds a run | summed seconds |
|---|---|---|---|
| startup (from sleep, codes 0 and 127, 100 ns) | 4 | 723 to 836 | 3094 |
| prescale (TEST high, codes 0 and 127) | 4 | 719 to 782 | 3002 |
| bracket (codes 0 and 127) | 12 | 148 to 173 | 1890 |
| model (block runs, model, whole circuit at codes 0, 64, 127, phase noise) | 4 | 333 to 356 | 1364 |
| dco (codes 0, 64, 127 and 64 with TEST high) | 4 | 307 to 321 | 1255 |
| monotonic (40 mismatch samples at tt) | 40 | 27 to 35 | 1202 |
| pushing (three supplies) | 4 | 251 to 260 | 1021 |
| bankstep (8 samples a corner) | 32 | 15 to 33 | 713 |
| bankmm (8 samples a corner) | 32 | 15 to 32 | 629 |
| sleep (four states) | 4 | 128 to 156 | 562 |
| cml_block (8 samples, ss_hot) | 8 | 46 to 49 | 376 |
| testpath (8 samples, ss_cold) | 8 | 26 to 27 | 212 |
| flow (OpenROAD, two cores) | 1 | 160 | 160 |
| selftest (Icarus) | 1 | 60 | 60 |
| restorer_loop | 4 | 1 | 3 |
| faults of signoff/banlo.toml (wall time of the phase) | 3 | | 765 |
| signoff/bank.toml: DRC, LVS, extraction, bankalone, fault (wall time of the whole configuration) | | | about 60 |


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

    make main    # the whole DCO at typical: frequency and swing at codes 0, 64, 127
    make test    # the measurement tests, the bank drawn, then signoff run on each configuration

`make test` is the test command that CI (`.ci/run`) runs; it draws the
bank (`make layout`: build/gds/banlo_bank.gds, never committed), runs
`signoff run` on signoff/banlo.toml (the whole circuit with the extracted
bank, the model, the self-test logic's benches and flow, and the planted
faults) and signoff/bank.toml (the bank alone: DRC, LVS, extraction, its
planted fault), and ends on signoff's verdict; `.ci/run` prints the minutes
it took. Longer runs, recorded in doc/runs/: `make model` (the model bench
at every corner: its figures, f(code) and phase-noise curves), `make
monotonic` (40 mismatch seeds on the model), `make curve` (the self-test
bench's curve, tests/cases/selftest_curve_tt.txt, from `make model`'s tt
run), `make plots` (the datasheet's PNGs), `make selftest` and `make flow`
(the logic's benches and flow outside signoff), `make review` (the design
review's runs and the blocks' own benches at every corner), `make codestep`
(code-step settling, R7; about 45 minutes), `make settle` (the frequency
window against a 150 ns run, D8), `make crossings` (each block's shortest
bench and the bracket at the crossing corners). `make bank` regenerates
the bank netlist from `tools/gen_bank.py`; `make png` redraws the layout
picture.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE subcircuits with the reason
  for each size beside the device (`banlo_bank.spice` is generated by
  `tools/gen_bank.py` and says so).
- `layout/`: `banlo_bank.py`, the klayout.db script that draws the bank;
  `render.py`, which draws doc/img/banlo_bank.png from its GDS.
- `benches/`: plain ngspice decks; `benches/lib/` the bench-only harness
  (inductor model, the PLL divider's latch load, the whole-circuit harness,
  shared control lines); `benches/post/banlo_wave.py` the waveform
  measurements of the start-up, prescaler and code-step benches;
  `benches/crossings.toml` the crossing corners (outside CI).
- `signoff/`: `banlo.limits.toml` (the locked limits), `banlo.toml` (cells,
  benches, the project's rows, faults), `bank.toml` (the drawn bank alone),
  `pending` (what is open).
- `model/`: the Python model: `banlo_model.py` (f(code), its equations),
  `phase_noise.py` (the Leeson estimate from .noise), `blocks.py` and
  `decks/` (the block runs that give its parameters), `bench.py` and
  `monotonic.py` (the command benches `model` and `monotonic`).
- `rtl/banlo_selftest.sv`: the self-test logic (synthesisable
  SystemVerilog); `tests/rtl/`: its Icarus benches (around the model's
  curve, and the reset test), run by `benches/selftest.sh`.
- `flow/`: the logic's stock OpenROAD flow (sky130hd): design config, SDC,
  `run_flow.sh`, the per-corner slack script and the report reader, run by
  `benches/flow.sh`.
- `tests/`: tests of the measurement code, the model, the flow's report
  reader and the bank generator (`tests/cases/`: inputs the project
  writes, among them the self-test bench's curve, generated by `make
  curve`); `tests/faults/`: planted faults (patches applied to a copy).
- `doc/`: `datasheet.md`, `design-notes.md` (design failures, causes,
  fixes), `design_review.rst` (the review table: each finding with its run
  and result), `runs/` (recorded runs), `img/` (the layout picture and the
  datasheet's plots).
