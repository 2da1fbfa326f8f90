# Banlo datasheet

Banlo is a 2.4 GHz digitally controlled LC oscillator (DCO) hard macro on
SKY130 for the all-digital PLL of a low-power radio. A 7-bit binary-weighted
bank of switched MIM capacitors tunes an NMOS cross-coupled LC core; at
every corner, untrimmed, code 0 lies below 2.36 GHz and code 127 above
2.52 GHz. A CML buffer drives the PLL's divider. In production test (TEST
high) two self-biased restorers and a TSPC divide-by-16 bring the tank to a
tester's range, and a synthesisable self-test logic block sweeps the code
and reports PASS or the first code whose frequency fails to rise.

Sources. Every figure names where it comes from: **extracted** is the whole
circuit as transistors in ngspice 45 with the drawn bank's capacitance-only
extraction and the other blocks as schematics with junction areas and
estimated wire loads; **schematic** is a block's schematic alone; **model**
is the Python model (model/), whose parameters come from block runs at the
same corner; **estimate** is the model's Leeson phase-noise estimate from
.noise at the operating point (ngspice has no periodic noise analysis); the
logic's figures come from Icarus and from the stock OpenROAD flow. Runs:
"CI" is `signoff run` on signoff/banlo.toml as `.ci/run` runs it on a clean
clone (fixed seeds); `make X` is a recorded make target (doc/runs/).
`signoff` is the project's sign-off tool; only its last line `SIGNOFF PASS`
is signed off.

## Pins

banlo_dco (cells/banlo_dco.spice):

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | in | 50 uA reference current into the macro (from VDD) |
| EN | in | 1.8 V CMOS enable; low: every block off (sleep) |
| TEST | in | 1.8 V CMOS; high: restorers' outputs and the divide-by-16 run |
| D6..D0 | in | 1.8 V CMOS frequency code, D6 the MSB; the frequency rises with the code (a bank unit is in when its bit is 0) |
| TP, TN, CT | analog | tank inductor: two halves TP-CT and CT-TN, off the macro |
| OUTP, OUTN | out | CML output into the PLL divider's first latch pair |
| DIV16 | out | tank frequency / 16 (CMOS, 50 fF load) with TEST high; low otherwise |

banlo_selftest (rtl/banlo_selftest.sv, standard cells):

| pin | dir | function |
|---|---|---|
| refclk | in | 32 MHz reference (31.25 ns) |
| rst_n | in | asynchronous reset, active low (release synchronised in each domain) |
| test | in | TEST from the tester (also the macro's TEST): high runs the sweep |
| div16 | in | the macro's DIV16: the counter's clock (up to 175 MHz) |
| pll_code[6:0] | in | the PLL's code in mission mode |
| code[6:0] | out | to D6..D0: the sweep code while test is high, else pll_code |
| done, pass | out | done high once the sweep ends; pass valid with done |
| fail_code[6:0] | out | the first code whose count fails to rise (0 with pass) |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| reference | 50 uA into IBIAS |
| inductor | two halves TP-CT and CT-TN of 5.33 nH each, uncoupled (k = 0): 10.66 nH differential between TP and TN; each half with its series loss for Q 10 at 2.44 GHz (the bench model, benches/lib/banlo_tank.spice). A centre-tapped spiral whose halves couple (k > 0) has a differential inductance of 2 L_half (1 + k): for the same tank, its halves must be 5.33 / (1 + k) nH |
| loads | OUTP/OUTN into the PLL divider's latch pair; DIV16 50 fF |
| corners judged | tt 1.8 V 27 C; ss_hot ss 1.62 V 125 C (res, cap high); ss_cold ss 1.62 V -40 C (high); ff_cold ff 1.98 V -40 C (low); the bracket rows at both ends of supply and temperature at tt, ss and ff |

## Rows

Limit, worst figure over the corners (or samples) the row is judged at,
margin to the limit, source and run.

| row | limit | worst | unit | where | margin | source | run |
|---|---|---|---|---|---|---|---|
| main_tt: smallest steady tank swing, codes 0, 64, 127 | >= 0.8 | 1.962 | V pp | tt | +1.162 V | extracted | CI, dco |
| main_corners: the same at every corner | >= 0.8 | 1.743 | V pp | ss_hot | +0.943 V | extracted | CI, dco |
| power: TEST low, code 64, 1.8 V, 27 C | <= 15 | 6.94 | mW | tt | 8.06 mW | extracted | CI, dco |
| code0_below: f(0), every corner, both ends of supply and temperature | <= 2.36 | 2.3223 | GHz | ff, 125 C, 1.62 V | 37.7 MHz (1.6%) | extracted | CI, bracket |
| code127_above: f(127), the same | >= 2.52 | 2.5779 | GHz | ss, -40 C, 1.98 V | 57.9 MHz (2.3%) | extracted | CI, bracket |
| startup_time: EN to 90% of the final swing, ss_hot 1.62 V | <= 150 | 7.44 | ns | ss_hot | 142.6 ns | extracted | CI, startup |
| startup_swing: final swing after EN | >= 0.8 | 1.778 | V pp | ss_hot | +0.978 V | extracted | CI, startup |
| restorer_startup: EN to a full-swing restored clock | <= 150 | 11.95 | ns | ss_cold | 138 ns | extracted | CI, startup |
| restorer_stability: phase margin of the restorer's self-bias loop | >= 60 | 68.2 | deg | ss_cold | +8.2 deg | schematic (restorer) | CI, restorer_loop |
| prescale_exact: DIV16 edges against 16 tank edges, TEST high, codes 0 and 127 | 0 | 0 | edges | every corner | met | extracted | CI, prescale |
| pushing: code 64, 1.62 to 1.98 V | <= 20 | 18.07 | MHz/V | ff_cold | 1.93 MHz/V | extracted | CI, pushing |
| pushing_stretch (gates nothing) | <= 5 | 18.07 | MHz/V | ff_cold | missed by 13.1 | extracted | CI, pushing |
| model_agreement: model against transistors, codes 0, 64, 127 | <= 1 | 0.155 | % | ss_cold | 0.845 points | model and extracted | CI, model |
| phase_noise: 1 MHz from 2.44 GHz | <= -105 | -113.3 | dBc/Hz | ss_hot | 8.3 dB | estimate (model) | CI, model |
| phase_noise_stretch (gates nothing) | <= -112 | -113.3 | dBc/Hz | ss_hot | 1.3 dB | estimate (model) | CI, model |
| monotonic: codes that fail to rise, 40 mismatch seeds of the bank | 0 | 0 | codes | tt, 40 seeds | met | model (bank extracted, each seed) | CI, monotonic |
| step_ratio: largest over smallest step, 40 seeds | <= 2.5 | 1.743 |  | tt, seed 31 | 0.757 | model (bank extracted, each seed) | CI, monotonic |
| selftest_bench: failed checks of the bench around the model | 0 | 0 | checks | tt curve | met | RTL, Icarus | CI, selftest |
| selftest_reset: outputs unknown after reset | 0 | 0 | outputs |  | met | RTL, Icarus | CI, selftest |
| flow_clean: routed DRC, antenna and routing violations | 0 | 0 | violations |  | met | OpenROAD flow, sky130hd | CI, flow |
| flow_slack: worst setup or hold slack, slow and fast, 5% derate | >= 0 | 0.102 | ns | fast, hold | 0.102 ns | OpenROAD flow, sky130hd | CI, flow |

The project's own rows (signoff/banlo.toml and signoff/bank.toml):

| row | limit | worst | unit | where | margin | source | run |
|---|---|---|---|---|---|---|---|
| sleep_current: EN low, beyond the 50 uA reference | <= 10 | 1.23 | uA | ff_cold | 8.77 uA | extracted | CI, sleep |
| cml_swing: OUTP-OUTN into the divider's latch pair, codes 0, 64, 127 | >= 0.6 | 1.360 | V pp | ss_hot | +0.760 V | extracted | CI, dco |
| cml_swing_mismatch: from a 0.8 V pp tank, 8 samples | >= 0.6 | 0.823 | V pp | ss_hot | +0.223 V | schematic (CML) | CI, cml_block |
| testpath_mismatch: restorer and divider at 3.3 GHz, 0.2 V, 8 samples | 0 | 0 | edges | ss_cold | met | schematic (restorer, divider) | CI, testpath |
| bank_node_a/b_recovery: probed switched-out node back at VOFF, 8 samples | <= 1000 | 534 | ns | ss_cold | 466 ns | extracted bank on the bias block | CI, bankstep |
| bank_nodes_a/b_recovery_all: slowest of the 128 bit-6 nodes, 8 samples | <= 1000 | 801 | ns | ss_cold | 199 ns | extracted bank on the bias block | CI, bankstep |
| bank_carry_steps: smallest carry of either side, 8 samples | > 0 | 1.525 | fF | ff_cold | 1.525 fF | extracted bank on the bias block | CI, bankmm |
| bank_unit_con_sigma / coff_sigma: one unit's spread, 8 samples | <= 0.04 | 0.0225 / 0.0057 | fF | ss_hot / ss_cold | 0.0175 fF | extracted bank on the bias block | CI, bankmm |
| bank_carry_step (signoff/bank.toml): the bank alone | > 0 | 1.595 | fF | ff_cold | 1.595 fF | extracted bank alone | CI, bankalone |

The drawn bank (signoff/bank.toml, CI): zero DRC errors (the kit's KLayout
deck and Magic's full rules), LVS match, extraction; SIGNOFF PASS. The
whole project (CI on dfaed0a and again on fbdfc11, the same worst figures):
SIGNOFF PASS on both configurations.
"extracted" in these tables means the whole circuit as transistors with the
drawn bank's extraction (each run's cells.spice holds "banlo_bank,
extracted by Magic"); signoff's own table labels these rows "met on the
schematic".

## Curves

![Frequency against code](img/dsh_freq_code.png)

Frequency against code at each corner: model (lines) and transistors with
the extracted bank (points, codes 0, 64, 127), the 2.36 to 2.52 GHz band
shaded (`make model`, doc/runs/model/).

![Step against code](img/dsh_step_code.png)

The model's step f(c+1) - f(c) at each corner without mismatch (tt 2.68 to
4.62 MHz, ss_hot 3.06 to 6.12, ss_cold 3.07 to 6.21, ff_cold 2.25 to 3.43;
`make model`). Each corner's largest step over 2.5 is dotted; the
step_ratio row itself is judged over 40 mismatch seeds (`make monotonic`).

![Phase noise](img/dsh_phase_noise.png)

Phase noise, an estimate (Leeson from .noise at the operating point), at
each corner at the code nearest 2.44 GHz, ss_hot bold (-113.3 dBc/Hz at
1 MHz), with the -105 limit and the -112 stretch at 1 MHz (`make model`).

![Start-up from EN](img/dsh_startup.png)

Start-up from EN out of sleep at ss_hot (1.62 V, 125 C): the tank swing per
period at codes 0 and 127, each code's 90% level and t90 (7.44 and
4.93 ns), the 0.8 V pp row and the 150 ns limit; transistors with the
extracted bank (`signoff sim signoff/banlo.toml startup --corner ss_hot`,
doc/runs/startup/). The swing overshoots to about 2.05 V pp (code 0) near
10 ns and is still falling slowly at the end of the 100 ns record; the
dco bench's steady swing at ss_hot (from the operating point with EN high)
is 1.743 V pp.

![The drawn bank](img/banlo_bank.png)

The drawn bank (layout/banlo_bank.py): 97.5 x 77.2 um, 16 x 8 unit sites,
bit 6 on a checkerboard, the lower bits point-symmetric about the centre,
a VSS ring of dummy units, TP and TN on met4, one control track a bit.

## The model

model/banlo_model.py: per side, the inductor half L_half with its series
loss R_s = 2 pi 2.44 GHz L_half / 10 in parallel with everything on that
side; f = (1/2 pi) sqrt(1/(L_half C) - (R_s/L_half)^2), C the mean of the
two sides:

C_side(code) = C_bank(127) + sum over bits in of dC_i + dC_swing(code) +
C_loads + C_wire + C_core(load)

Its parameters at each corner come from block runs in the model bench
(`make model`, doc/runs/model/model_CORNER.txt):

| parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| L_half, nH | 5.38 | 5.38 | 5.38 | 5.38 |
| C_wire a side, fF | 40 | 40 | 40 | 40 |
| C_loads TP / TN, fF | 25.5 / 25.5 | 25.3 / 25.3 | 24.7 / 24.7 | 26.0 / 26.0 |
| C_bank(127) TP / TN, fF | 252.3 / 274.0 | 278.5 / 300.2 | 271.2 / 293.8 | 227.2 / 248.5 |
| C_bank(0) TP / TN, .ac, fF | 569.3 / 583.6 | 703.7 / 718.2 | 704.3 / 718.7 | 456.6 / 470.9 |
| dC_swing at code 0, TP / TN, fF | -2.0 / -4.3 | -2.5 / -4.3 | -2.4 / -4.9 | -1.7 / -3.7 |
| dC_swing at code 127, TP / TN, fF | -8.3 / -8.4 | -9.8 / -9.9 | -9.7 / -9.8 | -6.9 / -6.9 |
| C_core at codes 0 / 127, fF | 343.8 / 361.2 | 327.3 / 347.0 | 346.4 / 360.8 | 354.5 / 369.2 |
| core run swing at codes 0 / 127, V pp | 2.003 / 2.255 | 1.845 / 2.231 | 1.911 / 2.270 | 2.085 / 2.256 |
| f(0) / f(64) / f(127), model, GHz | 2.1718 / 2.3656 / 2.6170 | 2.0511 / 2.2792 / 2.5974 | 2.0334 / 2.2630 / 2.5851 | 2.2946 / 2.4537 / 2.6474 |
| f(0) / f(64) / f(127), transistors (extracted), GHz | 2.1710 / 2.3658 / 2.6181 | 2.0489 / 2.2807 / 2.5973 | 2.0303 / 2.2637 / 2.5862 | 2.2949 / 2.4532 / 2.6495 |
| model error at codes 0 / 64 / 127, % | +0.037 / -0.007 / -0.040 | +0.105 / -0.065 / +0.002 | +0.155 / -0.031 / -0.042 | -0.014 / +0.023 / -0.079 |
| step ratio, no mismatch (with / without dC_swing) | 1.729 / 1.708 | 1.998 / 1.968 | 2.021 / 1.992 | 1.522 / 1.508 |
| phase-noise estimate at 1 MHz: code, F, loaded Q | 85, 8.95, 8.73 | 99, 8.40, 8.66 | 102, 10.14, 8.80 | 59, 9.82, 8.81 |
| phase noise at 1 MHz, dBc/Hz (estimate) | -114.4 | -113.3 | -115.1 | -115.1 |

C_bank(127) and dC_i are the extracted bank's .ac at 2.44 GHz on the bias
block; dC_swing is the bank's large-signal change at the core's swing
(codes 0 and 127, a straight line in the code between); C_loads is the CML's
and restorers' .ac in TEST low (R8); C_wire the core straps' estimate; C_core
the core's large-signal capacitance from core runs with the bank's values
and the loads in place, a straight line in the load between codes 0 and
127. Agreement with the whole circuit: freq_err_pct in the rows above.

Phase-noise estimate (model/phase_noise.py): .noise of the whole DCO at its
EN-high operating point, input the tank's ac current source; F = the total
noise across the tank over the tank loss's share; loaded Q from the slope
of the tank admittance with the core's own taken out; P_sig = V_rms^2
G_tank with the swing from the whole circuit's run; L(df) = 10 log10[(2 F k T
/ P_sig)(1 + (f0 / (2 Q df))^2)]. The triode loading of D5 is counted by a
large-signal R_eff = pi V_amp / (2 I_tail), which derates Q where it is
under the linear R_p; at ss_hot it is not (R_eff 1473 ohm, R_p 1425 ohm).
At ss_hot, code 99 (2.441 GHz): F 8.4 (the pair's channel noise is 88% of
it), Q 8.66, P_sig 0.39 mW: -113.3 dBc/Hz at 1 MHz. It is an estimate: an
operating-point .noise overstates the pair's cycle-averaged noise and
cannot see the tail's noise upconverted.

## The self-test

With test high the logic steps the code from 0 to 127. After each code it
waits 64 reference cycles (2.0 us: more than twice the 1 us that the bank's
recovery rows allow a switched-out node, and 29 times the frequency's
measured settling of 68.3 ns, `make codestep`), then counts DIV16 edges
for 2048 reference cycles (64 us). The smallest step that step_ratio 2.5
allows on the bracket's narrowest span is (2.52 - 2.36) GHz / 127 / 2.5 =
0.50 MHz, 31.5 kHz after the prescaler, 2.02 counts in 64 us. The counter
(14 bits, at most 11,200 counts) runs in the DIV16 domain; only a
count-enable flag and a counter-stopped flag cross, each through two flops;
the count is read once the counter has stopped. Each code's count must be
strictly above the previous code's; the first that is not is reported. A
whole sweep takes about 8.5 ms.

| figure | value | run |
|---|---|---|
| reference, window, settle wait | 32 MHz; 2048 cycles (64 us); 64 cycles (2.0 us) | rtl/banlo_selftest.sv |
| sweep time, codes 0 to 127 | about 8.5 ms | tests/rtl/tb_selftest.sv (53.5 ms simulated for its cases) |
| bench cases | PASS on the model's tt curve; reversals at 1, at the 63/64 carry and at 127 give fail codes 1, 64, 127; a flat step fails; 0.50 MHz steps pass; TEST dropped mid-sweep restarts; a dead or stopping DIV16 fails: 0 failed checks | CI, selftest |
| reset test | 0 unknown output bits at 12 check points | CI, selftest |
| cells (sky130hd), area | 500 logic cells, 89 flops; design area 5305 um2 (44% of its core; a 115 x 115 um die) | CI, flow |
| slack, slow (ss 1.60 V -40 C) / fast (ff 1.95 V -40 C), 5% derate | setup 0.430 / 3.641 ns, hold 0.367 / 0.102 ns | CI, flow |

## Not met, not run

- pushing_stretch (5 MHz/V) is missed at every corner: 14.1 to 18.1
  MHz/V (CI). The largest term is the swing's growth with VDD in a
  voltage-limited tank (design notes, pushing).
- The tank's trough is not brought to 0.1 V (D5): -0.013 to -0.004 V (CI,
  dco); a smaller tail would leave code 0 under R9's loop gain of 3. The
  phase-noise estimate counts the triode loading; at ss_hot it finds none
  to derate.
- C_off/C_u is 0.38/0.39 on the drawn bank against the plan's 0.33 budget
  (bankalone, tt); the coverage rows it served are met.
- The fill's capacitance is not flat within 5% over the swing (R1; first
  circuit): its large-signal value is in the model's C_core.
- The monotonic bench leaves out the bank's large-signal term; with it the
  model's nominal step ratio is 0.9 to 1.5% higher (model bench, every
  corner).
- After start-up from sleep the swing overshoots and is still falling
  slowly 100 ns after EN (start-up plot); its final value is not settled
  within the record.
- The phase noise is an estimate from .noise at the operating point
  (ngspice has no periodic noise analysis): F 8.4 is twice the plan's, set
  by the pair's channel noise at its start-up gm.
- Not run: the self-test logic against the transistor DCO in one
  simulation (the logic's bench runs around the model's curve); `make
  review` on the present design; the whole CI on a 2-core machine (about
  17,000 s of simulation summed: well over 2 hours).
- CI takes 45 minutes on 8 cores against the 30-minute aim (D7).
