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
in doc/runs/. Nothing here comes from the model, which is not built yet.

@@CI_TABLE@@

### Schematic against extracted bank

The same whole circuit (fill, tail and L_half 5.38 nH as set for the drawn
bank) with the bank's schematic (no wire loads) and with its extraction.
Step ratio is (f(127)/f(0))^3, the largest over the smallest step that the
1/sqrt(C) law gives for a bank linear in the code (no mismatch; the
specification's step_ratio row is the model's, not built yet).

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

@@TIME_TABLE@@

## Using it

Tools this project needs: `signoff` (the project's sign-off tool: it runs
the benches at the corners of `signoff/banlo.limits.toml`, draws nothing
and builds nothing, and judges every row, the drawn bank's DRC, LVS and
extraction; **only a last line of `SIGNOFF PASS` is signed off**; `SIGNOFF
OPEN` means that all that failed is on the pending list), ngspice 45, Magic,
Netgen and KLayout (signoff's DRC, LVS and extraction of the bank), the
sky130A kit under `$PDK_ROOT`, python3 with numpy, a Python with the
klayout module (`$PYTHON_EXE`, else python3) to draw the bank, and make.

On a fresh machine, two commands do all the set-up and work:

    make main    # the whole DCO at typical: frequency and swing at codes 0, 64, 127
    make test    # the measurement tests, the bank drawn, then signoff run on each configuration

`make test` is the test command that CI (`.ci/run`) runs; it draws the
bank (`make layout`: build/gds/banlo_bank.gds, never committed), runs
`signoff run` on signoff/banlo.toml (the whole circuit with the extracted
bank) and signoff/bank.toml (the bank alone: DRC, LVS, extraction, its
planted fault), and ends on signoff's verdict; `.ci/run` prints the minutes
it took. Longer runs, recorded in doc/runs/: `make review` (the design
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
- `tests/`: tests of the measurement code and of the bank generator;
  `tests/faults/`: planted faults (patches applied to a copy).
- `doc/`: `design-notes.md` (design failures, causes, fixes),
  `design_review.rst` (the review table: each finding with its run and
  result), `runs/` (recorded runs), `img/` (the layout picture).
