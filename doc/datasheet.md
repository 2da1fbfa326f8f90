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
circuit as transistors in ngspice 45 with the drawn bank's and the drawn
core's capacitance-only extractions and the other blocks as schematics with
junction areas and estimated wire loads; **schematic** is a block's schematic alone; **model**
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
| EN | in | 1.8 V CMOS enable; low: every block off (sleep). Raise EN after VDD and IBIAS are up: the start-up figures are timed from that edge (Sleep and wake) |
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
| reference | 50 uA into IBIAS from a source of 20 Mohm or more (a cascoded current source), as the benches apply it. A softer source adds its own supply dependence, times df/dIBIAS (the model's table), to the pushing |
| inductor | two halves TP-CT and CT-TN of 5.79 nH each, uncoupled (k = 0): 11.58 nH differential between TP and TN; each half with its series loss for Q 10 at 2.44 GHz (the bench model, benches/lib/banlo_tank.spice). A centre-tapped spiral whose halves couple (k > 0) has a differential inductance of 2 L_half (1 + k): for the same tank, its halves must be 5.79 / (1 + k) nH |
| loads | OUTP/OUTN into the PLL divider's latch pair; DIV16 50 fF |
| corners judged | tt 1.8 V 27 C; ss_hot ss 1.62 V 125 C (res, cap high); ss_cold ss 1.62 V -40 C (high); ff_cold ff 1.98 V -40 C (low); the bracket rows at both ends of supply and temperature at tt, ss and ff |

## Sleep and wake

**Power-up order.** EN is to be raised after VDD and IBIAS are up; every
start-up and wake figure here is timed from that edge (the benches start
from the EN-low operating point and raise EN 5 ns in). With EN already high
while VDD ramps (EN tied high, or driven from logic on the same supply), the
tail filter's wake bypass does not open: its timer's capacitor is a PMOS
gate to VDD and rises with the supply, so the bypass's control never
switches, and the tail's gate, whose decap is also to VDD, starts at VDD
with the tail off. The tank then starts only as the tail's filter settles (800 kohm
and about 6 pF, a 4.8 us time constant), microseconds later, and the
start-up row fails in that case.

**Sleep (EN low).** The reference leg's sink is open and VBP and VBC are
pulled to VDD: the core's tail and its series switch are off, and every
PMOS copy of the reference is off behind its own switch (VR, VOFF and VCMB
rest at 0.5 to 7 mV, VKP near 0 V). The CML is off (VBN at VSS). The
restorers' first inverters are unpowered and their outputs held low; the
divider is reset and DIV16 is low. The bit drivers hold every ON pin high
whatever the code: **every bank unit is switched in** (its switch on, both
switch nodes held at VSS by the unit's pull-downs), and the keepers (source
and gate near 0 V) carry nothing. The tank nodes rest at 0.08 to 0.23 V;
only the IBIAS diode carries the 50 uA reference. The current beyond the
reference is given by the row sleep_current at every corner and both ends
of supply and temperature (CI); at its worst corner (ff, 125 C, 1.98 V) the
sleep bench splits it by block (CI on af6544a, 5.12 uA in all): restorers
3.23, divider 1.23, core 0.45, bias 0.14, the reference's 20 Mohm 0.06 uA.

**The first microsecond after EN** (code 127, TEST high; `make wake`:
`signoff sim signoff/banlo.toml wake --corner C` for C = ss_hot, ss_cold,
ff_cold, doc/runs/wake/wake_C.txt; extracted bank, the core before it was
drawn (L_half 5.33 nH, 7 fill fingers), not run again on the drawn core,
whose code 127 settles more slowly in its first 40 ns: design notes,
frequency plan on the drawn core). The core's tail gates are
filtered (D11) and reach their bias through a bypass that opens a few
tenths of a microsecond after EN. The swing is within 1% of its final value
from 90 ns (ss_hot), 130 ns (ff_cold) and 170 ns (ss_cold); the frequency
is within 1 MHz of its final value from 250, 190 and 200 ns, and within
0.25 MHz (0.06 average LSB) from 350 ns (ss_hot) and 250 ns (ss_cold,
ff_cold), and holds to 1 us. What sets the slow part: the bias block's own
wake transient and the switched-out units' nodes settling under swing.
**An ADPLL should start frequency acquisition 0.35 us or more after EN**
(the worst of the three corners: the frequency then within 0.25 MHz and the
swing within 1%), or track a drift of a few LSB before that. Not run: tt,
and codes other than 127.

**Supply sensitivity above the tail filter's corner** (`signoff sim
signoff/banlo.toml supply_step --corner C`, doc/runs/pushing/supply_step.txt;
the core before it was drawn, not run again):
a -50 mV step of VDD with the filters closed moves the frequency by -20.1
MHz/V at tt and -14.0 MHz/V at ff_cold (it rises as VDD falls), steady from
1 to 20 ns after the step: this, not the DC pushing row, carries supply
ripple and LDO noise above about 33 kHz into phase noise.

## Rows

Limit, worst figure over the corners (or samples) the row is judged at,
margin to the limit, source and run.

| row | limit | worst | unit | where | margin | source | run |
|---|---|---|---|---|---|---|---|
| main_tt: smallest steady tank swing, codes 0, 64, 127 | >= 0.8 | 2.092 | V pp | tt | +1.292 V | extracted | CI, dco |
| main_corners: the same at every corner | >= 0.8 | 1.809 | V pp | ss_hot | +1.009 V | extracted | CI, dco |
| power: TEST low, code 64, 1.8 V, 27 C | <= 15 | 9.49 | mW | tt | 5.51 mW | extracted | CI, dco |
| code0_below: f(0), every corner, both ends of supply and temperature | <= 2.36 | 2.3249 | GHz | ff, 125 C, 1.62 V | 35.1 MHz (1.5%) | extracted | CI, bracket |
| code127_above: f(127), the same | >= 2.52 | 2.6055 | GHz | ss, 125 C, 1.98 V | 85.5 MHz (3.4%; the window reads code 127 about 8 MHz high at ss_hot, `make settle`) | extracted | CI, bracket |
| startup_time: EN to 90% of the final swing, ss_hot 1.62 V | <= 150 | 65.2 | ns | ss_hot, code 0 | 84.8 ns (the window reads t90 about 4 ns early, `make startup_envelope`) | extracted | CI, startup |
| startup_swing: final swing after EN | >= 0.8 | 1.759 | V pp | ss_hot | +0.959 V (the window reads the swing about 2% low) | extracted | CI, startup |
| restorer_startup: EN to a full-swing restored clock | <= 150 | 49.4 | ns | ss_cold | 100.6 ns | extracted | CI, startup |
| restorer_stability: phase margin of the restorer's self-bias loop | >= 60 | 68.2 | deg | ss_cold | +8.2 deg | schematic block (restorer) | CI, restorer_loop |
| prescale_exact: DIV16 edges against 16 tank edges, TEST high, codes 0 and 127 | 0 | 0 | edges | every corner | met | extracted | CI, prescale |
| pushing: code 64, 1.62 to 1.98 V | <= 20 | 18.82 | MHz/V | ss_cold | 1.18 MHz/V (17.19 at ff_cold) | extracted | CI, pushing |
| pushing_stretch (gates nothing) | <= 5 | 18.82 | MHz/V | ss_cold | missed by 13.8 | extracted | CI, pushing |
| model_agreement: model against transistors, codes 0, 32, 63, 64, 96, 127 | <= 1 | 0.640 | % | ss_hot | 0.360 points | model and extracted | CI, model |
| phase_noise: 1 MHz from 2.44 GHz (Leeson and the tail's term) | <= -105 | -111.97 | dBc/Hz | ss_hot | 7.0 dB | estimate (model) | CI, model |
| phase_noise_stretch (gates nothing) | <= -112 | -111.97 | dBc/Hz | ss_hot | missed by 0.03 dB | estimate (model) | CI, model |
| monotonic: codes that fail to rise, 40 mismatch seeds of the bank | 0 | 0 | codes | tt, 40 seeds | met | model (bank extracted, each seed) | CI, monotonic |
| step_ratio: largest over smallest step, 40 seeds | <= 2.5 | 1.738 |  | tt, seed 14 | 0.762 | model (bank extracted, each seed) | CI, monotonic |
| selftest_bench: failed checks of the bench around the model | 0 | 0 | checks | tt curve | met | RTL, Icarus | CI, selftest |
| selftest_reset: outputs unknown after reset | 0 | 0 | outputs |  | met | RTL, Icarus | CI, selftest |
| flow_clean: routed DRC, antenna and routing violations | 0 | 0 | violations |  | met | OpenROAD flow, sky130hd | CI, flow |
| flow_slack: worst setup or hold slack, slow and fast, 5% derate | >= 0 | 0.102 | ns | fast, hold | 0.102 ns | OpenROAD flow, sky130hd | CI, flow |

The project's own rows (signoff/banlo.toml and signoff/bank.toml):

| row | limit | worst | unit | where | margin | source | run |
|---|---|---|---|---|---|---|---|
| typical_code0: f(0), tt, 1.8 V, 27 C | <= 2.28 | 2.1806 | GHz | tt | 99 MHz | extracted | CI, dco |
| typical_code127: f(127), tt, 1.8 V, 27 C | >= 2.62 | 2.6381 | GHz | tt | 18.1 MHz in the window, which reads code 127 about 7 MHz high (`make settle`) | extracted | CI, dco |
| model_variant_agreement: the monotonic bench's model variant against transistors, the same codes | <= 1 | **1.059 (not met; pending)** | % | ss_cold | missed by 0.059 points | model and extracted | CI, model |
| monotonic_ss_cold: codes that fail to rise, 40 seeds, ss_cold | 0 | 0 | codes | ss_cold, 40 seeds | met | model (bank extracted, each seed) | CI, monotonic |
| step_ratio_ss_cold: largest over smallest step, 40 seeds, ss_cold | <= 2.5 | 2.008 |  | ss_cold, seed 14 | 0.492 | model (bank extracted, each seed) | CI, monotonic |
| sleep_current: EN low, beyond the 50 uA reference, every corner at both ends of supply and temperature | <= 10 | 5.12 | uA | ff, 125 C, 1.98 V | 4.88 uA | extracted | CI, sleep |
| cml_swing: OUTP-OUTN into the divider's latch pair, codes 0, 64, 127 | >= 0.6 | 1.817 | V pp | ss_hot | +1.217 V | extracted | CI, dco |
| cml_swing_mismatch: from a 0.8 V pp tank, 8 samples, every corner | >= 0.6 | 1.367 | V pp | ff_cold | +0.767 V | schematic block (CML) | CI, cml_block |
| cml_divide_mismatch: the divider's latch pair from a 0.8 V pp tank, input edges off a divide-by-2, 8 samples, every corner | 0 | 0 | edges | every corner | met | schematic block (CML and latch pair) | CI, cml_block |
| testpath_mismatch: restorer and divider at 3.3 GHz, 0.2 V, 8 samples | 0 | 0 | edges | ss_cold | met | schematic block (restorer, divider) | CI, testpath |
| bank_node_a/b_recovery: probed switched-out node back at VOFF, 8 samples | <= 1000 | 470 | ns | ss_cold | 530 ns | schematic block (extracted bank on the bias block) | CI, bankstep |
| bank_nodes_a/b_recovery_all: slowest of the 128 bit-6 nodes, 8 samples | <= 1000 | 755 | ns | ss_cold | 245 ns | schematic block (extracted bank on the bias block) | CI, bankstep |
| monotonic_corners / step_ratio_corners: the model on the nominal bank, every corner | 0 / <= 2.5 | 0 / 1.982 |  | ss_cold | met / 0.518 | model (bank extracted) | CI, monotonic |
| bank_carry_steps: smallest carry of either side, 8 samples | > 0 | 1.598 | fF | ff_cold | 1.598 fF | schematic block (extracted bank on the bias block) | CI, bankmm |
| bank_unit_con_sigma / coff_sigma: one unit's spread, 8 samples | <= 0.04 | 0.0123 / 0.0047 | fF | ss_cold | 0.0277 fF | schematic block (extracted bank on the bias block) | CI, bankmm |
| bank_carry_step (signoff/bank.toml): the bank alone | > 0 | 1.595 | fF | ff_cold | 1.595 fF | extracted bank alone | CI, bankalone |
| core_cap_side (signoff/core.toml): the drawn core's capacitance a side at 2.44 GHz, on bench bias, tt / ss_hot / ff_cold | 305 to 355 | 324.6 (328.8 tt, 328.2 ff_cold) | fF | ss_hot | 19.6 fF to the low end, 26.2 to the high | extracted core alone | CI, coreac |

The drawn bank (signoff/bank.toml, CI) and the drawn core
(signoff/core.toml, CI): zero DRC errors each (the kit's KLayout deck and
Magic's full rules), LVS match, extraction, each one's planted layout
fault caught by LVS; SIGNOFF PASS. The whole project on af6544a: SIGNOFF
OPEN on signoff/banlo.toml, with model_variant_agreement missed and listed
in signoff/pending (doc/runs/ci/record_af6544a.txt, the clean-clone CI run
on af6544a). Its benches apply the reference as in the operating
conditions (50 uA, 20 Mohm beside it).
"extracted" in these tables means the whole circuit as transistors with the
drawn bank's and the drawn core's extractions (each run's cells.spice holds
"banlo_bank, extracted by Magic" and "banlo_core, extracted by Magic"); signoff's own table labels these rows "met on the
schematic".

## Curves

![Frequency against code](img/dsh_freq_code.png)

Frequency against code at each corner: model (lines) and transistors with
the extracted bank (points, codes 0, 64, 127), the 2.36 to 2.52 GHz band
shaded (`make model`, doc/runs/model/).

![Step against code](img/dsh_step_code.png)

The model's step f(c+1) - f(c) at each corner without mismatch (tt 2.68 to 4.62, ss_hot 3.07 to 6.14, ss_cold 3.08 to 6.20, ff_cold 2.26 to 3.45 MHz;
`make model`). Each corner's largest step over 2.5 is dotted; the
step_ratio row itself is judged over 40 mismatch seeds (`make monotonic`).

![Phase noise](img/dsh_phase_noise.png)

Phase noise, an estimate (Leeson from .noise at the operating point, with
the tail current's noise turned into frequency noise), at each corner at
the code nearest 2.44 GHz, ss_hot bold (-111.97 dBc/Hz at 1 MHz), with the
-105 limit and the -112 stretch at 1 MHz (`make model`). Below about
300 kHz the tail's flicker noise, through its filter, rises over Leeson.

![Start-up from EN](img/dsh_startup.png)

Start-up from EN out of sleep at ss_hot (1.62 V, 125 C): the tank swing
per period at codes 0 and 127 to 400 ns after EN, each code's 90% level
and t90 against the settled swing (68.6 and 63.9 ns), the 0.8 V pp row and
the 150 ns limit; transistors with the extracted bank and core (`make
startup_envelope`: `signoff sim signoff/banlo.toml startup_long --corner
ss_hot`, doc/runs/startup/startup_long_ss_hot.txt). Code 0 settles at
1.822 V pp, within 1% from 200 ns after EN. The startup rows read CI's
100 ns run with its final swing from 87 ns: t90 64.7 ns and 1.778 V pp,
3.9 ns early and 2.4% low against the settled figures. That long run had
the former 1 Mohm beside the reference; on 20 Mohm CI reads 65.2 ns and
1.759 V pp (not run long).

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
C_loads + C_core(load)

Its parameters at each corner come from block runs in the model bench
(`make model`, doc/runs/model/model_CORNER.txt):

| parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| L_half, nH | 5.79 | 5.79 | 5.79 | 5.79 |
| C_loads TP / TN, fF | 26.0 / 26.0 | 25.7 / 25.7 | 25.3 / 25.3 | 26.4 / 26.4 |
| C_bank(127) TP / TN, fF | 253.0 / 274.2 | 279.4 / 300.7 | 271.8 / 293.9 | 227.7 / 248.6 |
| C_bank(0) TP / TN, .ac, fF | 569.3 / 583.6 | 703.7 / 718.2 | 704.3 / 718.7 | 456.6 / 470.9 |
| dC_swing at code 0, TP / TN, fF | -1.9 / -4.6 | -2.4 / -4.6 | -2.2 / -5.2 | -1.6 / -3.9 |
| dC_swing at code 127, TP / TN, fF | -8.2 / -8.3 | -9.6 / -9.8 | -9.6 / -9.7 | -6.9 / -6.9 |
| C_core at codes 0 / 127 (the drawn core, its straps in), fF | 306.0 / 347.5 | 286.3 / 334.5 | 288.8 / 341.6 | 326.0 / 357.0 |
| core run swing at codes 0 / 127, V pp | 2.139 / 2.573 | 1.933 / 2.490 | 2.065 / 2.589 | 2.264 / 2.655 |
| f(0) / f(64) / f(127), model, GHz | 2.1809 / 2.3749 / 2.6263 | 2.0535 / 2.2823 / 2.6018 | 2.0508 / 2.2809 / 2.6029 | 2.3023 / 2.4622 / 2.6568 |
| f(0) / f(64) / f(127), transistors (extracted), GHz | 2.1806 / 2.3818 / 2.6381 | 2.0404 / 2.2889 / 2.6100 | 2.0410 / 2.2869 / 2.6150 | 2.3070 / 2.4688 / 2.6708 |
| model error at codes 0 / 32 / 63 / 64 / 96 / 127, % | +0.013 / -0.170 / -0.279 / -0.289 / -0.421 / -0.444 | +0.640 / +0.097 / -0.269 / -0.286 / -0.536 / -0.316 | +0.482 / +0.037 / -0.249 / -0.263 / -0.510 / -0.462 | -0.202 / -0.232 / -0.259 / -0.266 / -0.385 / -0.527 |
| worst at codes no fit uses (32, 63, 64, 96), % | 0.421 | 0.536 | 0.510 | 0.385 |
| the monotonic bench's variant (no dC_swing): worst error, % | 0.953 | 0.961 | 1.059 (limit 1: not met, pending) | 0.960 |
| step ratio, no mismatch (with / without dC_swing) | 1.725 / 1.705 | 2.001 / 1.968 | 2.011 / 1.982 | 1.523 / 1.509 |
| phase-noise estimate at 1 MHz: code, F, loaded Q | 82, 10.68, 8.48 | 98, 9.91, 8.40 | 98, 12.30, 8.55 | 56, 11.79, 8.56 |
| Leeson term / tail's term / total at 1 MHz, dBc/Hz (estimate) | -113.9 / -116.4 / -112.0 | -112.7 / -120.0 / -112.0 | -114.6 / -119.7 / -113.4 | -114.7 / -112.7 / -110.6 |
| tail current's noise at 1 MHz, pA/sqrt(Hz) | 17.8 | 17.0 | 16.7 | 18.6 |
| df/dI_tail, MHz/mA (code 64) | -121.0 | -83.2 | -87.6 | -175.6 |
| df/dIBIAS at DC, MHz/uA (code 64) | -2.62 | -1.70 | -1.85 | -3.35 |
| gain from IBIAS to the tail current at 1 MHz (22 at DC) | 0.54 | 0.45 | 0.48 | 0.63 |
| IBIAS noise at 1 MHz that alone gives -115 dBc/Hz, pA/sqrt(Hz) | 39 | 67 | 60 | 23 |

All from `make model` (doc/runs/model/model_CORNER.txt; the same bench CI
runs). Codes 0 and 127 are the fit's own (the core runs); 32, 63, 64 and 96
no fit uses.

C_bank(127) and dC_i are the extracted bank's .ac at 2.44 GHz on the bias
block; dC_swing is the bank's large-signal change at the core's swing
(codes 0 and 127, a straight line in the code between); C_loads is the CML's
and restorers' .ac in TEST low (R8); C_core
the drawn core's large-signal capacitance (its extraction: devices, wiring
and the TP and TN straps) from core runs with the bank's values
and the loads in place, a straight line in the load between codes 0 and
127. Agreement with the whole circuit: freq_err_pct in the rows above.

Phase-noise estimate (model/phase_noise.py), two terms added as powers.
Leeson: .noise of the whole DCO at its EN-high operating point, input the
tank's ac current source; F = the total noise across the tank over the tank
loss's share; loaded Q from the slope of the tank admittance with the core's
own taken out; P_sig = V_rms^2 G_tank with the swing from the whole
circuit's run; L(df) = 10 log10[(2 F k T / P_sig)(1 + (f0 / (2 Q df))^2)].
The triode loading of D5 is counted by a large-signal R_eff = pi V_amp /
(2 I_tail), which derates Q where it is under the linear R_p; at ss_hot it
is not (R_eff 1629 ohm, R_p 1516 ohm). The tail's term (D11): the
voltage-limited tank's frequency follows its tail current (df/dI_tail from
two whole-circuit runs at code 64 with IBIAS 2% low and high), so the tail
current's noise density S_i (.noise of the core on its own bias block,
its tail current sensed) gives L_tail = 10 log10[(df/dI_tail)^2 S_i / (2
df^2)]. At ss_hot (2.44 GHz; the figures in the table above): Leeson
-112.7, tail -120.0, **-112.0 dBc/Hz** at 1 MHz (`make model` on the drawn
core; CI's row figure in the rows above). Before the tail's gates were filtered the tail's term alone
was -106.8 and the total -105.9 (design notes, phase noise). It is an
estimate: an operating-point .noise overstates the pair's cycle-averaged
noise and sees no other upconversion.

### Noise on IBIAS

The bench's 50 uA reference is noiseless; the integrator's is not. At DC
the frequency moves by df/dIBIAS (-1.70 to -3.35 MHz/uA at code 64 over the
corners, table above): a change of about 1 uA (2%) of IBIAS moves the
frequency by about one average LSB (2.7 MHz). At offsets above a few tens of kHz the
tail-gate filters (banlo_tailfilter: 33 kHz on the tail's gate, 80 kHz on
its cascode's) take the reference's noise down: at 1 MHz a reference
current reaches the tail at 0.45 to 0.63 of itself instead of 22 times. A
reference noise density of 23 pA/sqrt(Hz) at 1 MHz (ff_cold; 39 at tt, 67
at ss_hot) alone gives -115 dBc/Hz, 10 dB under the row; such a reference
at ss_hot adds its term (-115 dBc/Hz) to the estimate's -112.0 there. A 50 uA shot-noise-limited reference
has about 4 pA/sqrt(Hz).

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
| bench cases | PASS on the model's tt curve; reversals at 1, at the 63/64 carry and at 127 give fail codes 1, 64, 127; a flat step fails; 0.50 MHz steps at 1, 64, 127 pass, and every step 0.504 MHz from 2.4001234 GHz (off the counting grid: rises counted as 1, 2 and 3) passes; TEST dropped mid-sweep restarts; a dead or stopping DIV16 fails: 0 failed checks | CI, selftest |
| reset test | 0 unknown output bits at 12 check points | CI, selftest |
| cells (sky130hd), area | 500 logic cells, 89 flops; design area 5305 um2 (44% of its core; a 115 x 115 um die) | CI, flow |
| slack, slow (ss 1.60 V -40 C) / fast (ff 1.95 V -40 C), 5% derate | setup 0.430 / 3.641 ns, hold 0.367 / 0.102 ns | CI, flow |

## Not met, not run

- model_variant_agreement (1%) is **not met**: 1.059% at ss_cold (CI),
  listed in signoff/pending; the full model is within 0.64% (design notes,
  the model on the drawn core).
- pushing_stretch (5 MHz/V) is missed at every corner, and
  phase_noise_stretch (-112 dBc/Hz) by 0.03 dB at ss_hot (CI).
- The bracket's code-0 end is 35.1 MHz inside 2.36 GHz, under the 40 MHz
  aim: the typical row binds f(127) (design notes, frequency plan on the
  drawn core).
- The tank's trough is not brought to 0.1 V (D5): -0.024 to -0.021 V (CI, dco).
- C_off/C_u is 0.38/0.39 on the drawn bank against the plan's 0.33 budget
  (bankalone, tt); the coverage rows it served are met.
- The fill's capacitance is not flat within 5% over the swing (R1; first
  circuit): its large-signal value is in the model's C_core.
- The frequency windows read code 127 6.9 MHz (tt) and 8.0 MHz (ss_hot)
  above a 110 ns run on the drawn core, and the 5 ps step reads 0.5 to 1.0
  MHz low (make settle, run with the former 1 Mohm beside the reference;
  design notes).
- CI's budget: the clean-clone run on af6544a took 15,082 s of processor
  time and 40 minutes on 8 cores (doc/runs/ci/record_af6544a.txt), and the
  run on 0f9068d, with the same figures, 21,059 s and 55 minutes
  (doc/runs/ci/record_0f9068d.txt): over the 12,000 s budget (README, run
  times).
- The phase noise is an estimate from .noise at the operating point and a
  quasi-static tail term (ngspice has no periodic noise analysis).
- Not run on the drawn core: `make wake`, the supply step and pushing's
  path breakdown (recorded on the core before it was drawn), `make
  review` apart from corecap, `make codestep`, `make monotonic`, the seed
  cut (R5); the self-test logic against the transistor DCO in one
  simulation; the whole CI on a 2-core machine. Not run again with 20
  Mohm beside the reference (recorded with 1 Mohm): `make crossings`,
  `make settle`, `make startup_envelope`, corecap. The bias block, tail
  filter, drivers, CML, restorers and divider are not drawn.
