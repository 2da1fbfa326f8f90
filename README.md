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

Figures from the whole circuit as transistors, all schematic (SPICE
netlists with junction areas and estimated wire loads; nothing is drawn or
extracted yet), each from the run its row names: "CI" is `signoff run
signoff/banlo.toml` as `.ci/run` runs it (fixed seeds; the four locked
corners: tt 1.8 V 27 C, ss_hot 1.62 V 125 C, ss_cold 1.62 V -40 C, ff_cold
1.98 V -40 C, with the res and cap corners that go with the process); the
make targets run `signoff sim` and record their output in doc/runs/.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| main_tt, main_corners: smallest steady tank swing, codes 0, 64, 127 (0.8 V pp or more) | 1.842 | 1.649 | 1.690 | 1.927 | dco, CI |
| f at code 0 / 64 / 127, TEST low, GHz | 2.146 / 2.355 / 2.632 | 2.037 / 2.285 / 2.637 | 2.002 / 2.244 / 2.589 | 2.263 / 2.434 / 2.649 | dco, CI |
| code0_below: f(0), worst of both ends of supply and temperature (2.36 GHz or less) | 2.178 | 2.037 | covered: the ss_hot runs take both temperature ends | 2.313 | bracket, CI |
| code127_above: f(127), worst of both ends (2.52 GHz or more) | 2.613 | 2.583 | covered, as above | 2.649 | bracket, CI |
| power, TEST low, code 64 (15 mW or less) | 6.67 mW | | | | dco, CI |
| startup_time, t90 from EN (150 ns or less) | | 17.9 ns | | | startup, CI |
| startup_swing (0.8 V pp or more) | | 1.698 | | | startup, CI |
| restorer_startup, full-swing restored clock (150 ns or less) | 9.1 ns | 11.0 ns | 8.5 ns | 7.4 ns | startup, CI |
| restorer_stability, phase margin (60 deg or more) | 80.4 | 74.3 | 69.3 | 87.7 | restorer_loop, CI |
| prescale_exact, TEST high, codes 0 and 127 (0 edges) | 0 | 0 | 0 | 0 | prescale, CI |
| pushing, code 64, 1.62-1.98 V (20 MHz/V or less) | 10.4 | 8.8 | 9.3 | 12.8 | pushing, CI |
| pushing_stretch (5 MHz/V, gates nothing) | missed | missed | missed | missed | pushing, CI |
| cml_swing (project row): OUTP-OUTN into the divider's latch pair (0.6 V pp or more) | 1.548 | 1.315 | 1.484 | 1.513 | dco, CI |
| bank_node_a/b_recovery (project rows): switched-out node back at VOFF (1 us or less) | 336 ns | 370 ns | 494 ns | 315 ns | bankstep, CI |
| f_test_shift_mhz, code 64, TEST high less low (printed, R6) | 0.170 | 0.171 | 0.208 | 0.124 | dco, CI |
| crossings: f(0) / f(127), worst of both ends (project rows outside CI) | | ss with cap low: 2.306 / 2.628 | | ff with cap high: 2.047 / 2.609 | make crossings (doc/runs/bracket_crossings.txt) |
| small-signal loop gain, code 0 (3 or more at ss_hot, R9) | 4.48 | 3.24 | 4.50 | 6.48 | make review (corecap) |
| t90 shift with the seed cut tenfold (under 2 ns, R5) | | 0.43 ns | | | make review (seedcut, ss_hot) |
| code-step settling to 1 LSB, longest of 0/127 and 63/64 both ways (printed, R7) | | 257 ns (0 to 127) | | 83 ns (0 to 127) | make codestep (doc/runs/codestep/codestep.txt) |
| frequency against halving the time step, code 64 (under 0.1%) | 0.011% | | | | stepcheck (doc/runs/stepcheck_tt.txt) |

Not built yet, and so not run: the Python model (model_agreement,
phase_noise, monotonic, step_ratio), the SystemVerilog self-test logic
(selftest_bench, selftest_reset, flow_clean, flow_slack) and the drawn bank;
they stand in `signoff/pending`. Nothing is drawn or extracted: every figure
is on the schematic.

What is not met or not built yet stands in `signoff/pending`, which CI
prints.

## Using it

Tools this project needs: `signoff` (the project's sign-off tool: it runs
the benches at the corners of `signoff/banlo.limits.toml` and judges every
row; **only a last line of `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN`
means that all that failed is on the pending list), ngspice 45, the sky130A
kit under `$PDK_ROOT`, python3 with numpy, and make.

On a fresh machine, two commands do all the set-up and work:

    make main    # the whole DCO at typical: frequency and swing at codes 0, 64, 127
    make test    # the measurement tests, then signoff run on each configuration

`make test` is the test command that CI (`.ci/run`) runs; it ends on
signoff's verdict; `.ci/run` prints the minutes it took (about 40 on 8 cores). Longer
runs, recorded in doc/runs/: `make review` (the design review's runs and
the blocks' own benches at every corner), `make codestep` (code-step
settling, R7; about 45 minutes), `make crossings` (the bracket with the
passives crossed against the transistors). `make bank` regenerates the bank netlist from
`tools/gen_bank.py`.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE subcircuits with the reason
  for each size beside the device (`banlo_bank.spice` is generated by
  `tools/gen_bank.py` and says so).
- `benches/`: plain ngspice decks; `benches/lib/` the bench-only harness
  (inductor model, the PLL divider's latch load, the whole-circuit harness,
  shared control lines); `benches/post/banlo_wave.py` the waveform
  measurements of the start-up, prescaler and code-step benches.
- `signoff/`: `banlo.limits.toml` (the locked limits), `banlo.toml` (cells,
  benches, the project's rows, faults), `pending` (what is open).
- `tests/`: tests of the measurement code; `tests/faults/`: planted faults.
- `doc/`: `design-notes.md` (design failures, causes, fixes), `review.md`
  (the design review's findings and their runs), `runs/` (recorded runs).
