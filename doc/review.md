# Banlo review table

Each finding of the design review of the plan (R1 to R10), and each case
of the second review of the plan (C1 to C3, cases 1 to 3 of that review), with the run that shows it and
its result. Figures are schematic simulations (transistors, with junction
areas and estimated wire loads; nothing is drawn or extracted yet). A run
named `sim BENCH C` is `signoff sim signoff/banlo.toml BENCH --corner C`; its
output is recorded in doc/runs/ where a file is named. "CI" is `signoff run
signoff/banlo.toml` as `.ci/run` runs it.

| finding | run | result |
|---|---|---|
| R1 fixed capacitance had no source | `sim corecap` at every corner (doc/runs/review/corecap.txt); `sim bankcap`, `sim cmlcap`, `sim restcap` at every corner (doc/runs/review/); bracket at every corner and at both ends of supply and temperature (CI) | The fill is a pfet_01v8 in accumulation against VSS (the kit's cap_var_lvt had Q 3 to 15 at 2.44 GHz; design-notes, core 1). Core per side at 2.44 GHz: 548 fF tt, 537 ss_hot, 561 ss_cold, 550 ff_cold (within 2.3%). CML input 13.7 to 14.5 fF, restorer input 10.6 to 12.7 fF a side. Fill flat within 5% over the swing: **not met**: fill replica at the tank's common mode and 0.3 V either side: 310/337/353 fF at tt (-8%/+5%), 265/326/346 fF at ss_hot (-18%/+6%); its effect is in every whole-circuit frequency. Bracket (CI): f(0) at most 2.313 GHz, f(127) at least 2.583 GHz over the three process corners at both ends of supply and temperature: met. |
| R2 off-state pull-ups held off units at RF ground | `sim bankcap` at every corner | One off unit's parallel resistance 3.8 Mohm (ss_hot) to 5.8 Mohm (ff_cold); C_off/C_u 0.317 tt, 0.284 ss_hot, 0.276 ss_cold, 0.356 ff_cold. Met (1 Mohm or more). |
| R3 C_off/C_u and the top-end budget | `sim bankcap` at ss_hot (cap high); bracket at ss_hot and its -40 C end, code 127 (doc/runs/bracket_ss_hot.txt, CI) | C_on a unit 5.22 fF, C_off 1.417 fF at ss_hot, C_off/C_u 0.284 (0.33 or less: met; at ff_cold, cap low, 0.356). Per bit C_on and C_off are 2^i times the unit within 0.1% (bankcap prints each). f(127) at the ss corner: 2.583 to 2.637 GHz over both ends of supply and temperature, at least 2.52: met. |
| R4 prescaler and restorer sized at the wrong slow corner | `sim testpath` at every corner (3.3 GHz, 0.2 V amplitude, doc/runs/review/testpath.txt); `sim prescale ss_cold` (doc/runs/prescale_ss_cold.txt); prescale at every corner (CI) | count_err 0 at 3.3 GHz at ss_cold and ss_hot (and tt, ff_cold); restorer output within 10% of the rails every cycle. Prescale at ss_cold, codes 0 and 127: count_err 0. |
| R5 enable slewed by a 50 uA leg, no seed | `sim startup ss_hot` (doc/runs/startup_ss_hot.txt); `sim seedcut ss_hot` (doc/runs/review/seedcut.txt) | The tail is switched by a series device with VBP and VBC held. t90 17.9 ns (code 0) and 15.4 ns (code 127) at ss_hot, 1.62 V; with the seed cut tenfold t90 moves by 0.43 ns at most (under 2 ns: met). |
| R6 TEST state moved the frequency | dco at every corner, f_test_shift_mhz (CI; `sim dco tt`, doc/runs/dco_tt.txt); `sim restcap` | 0.170 MHz tt, 0.171 ss_hot, 0.208 ss_cold, 0.124 ff_cold (CI; goal under one LSB, 3 to 4.6 MHz): met. Restorer input capacitance moves 0.03 to 0.32 fF between TEST states. |
| R7 a code step had no settling budget | `make codestep`: codestep (0 to 127, 127 to 0) and codestep_carry (63 to 64, 64 to 63) at ff_cold and ss_hot (doc/runs/codestep/codestep.txt) | VOFF comes from a low-impedance follower with 5 pF of decap; each switch node has its own 20 nA keeper. Time to stay within one LSB of the final frequency: ss_hot 257 ns (0 to 127), 2.4 ns (127 to 0), 155 ns (63 to 64), 150 ns (64 to 63); ff_cold 83, 1.0, 42 and 42 ns. LSB (mean, 0 to 127) 4.6 MHz at ss_hot and 3.0 MHz at ff_cold; the carry step itself 4.4 and 3.0 MHz. The self-test's wait after each code must be 0.52 us or more (twice 257 ns). |
| R8 the model left out the loads on the tank | not run yet: the model is not built (signoff/pending). The loads it needs are measured: CML 13.7 to 14.5 fF and 31 to 34 kohm a side (cmlcap), restorers 10.6 to 12.7 fF in each TEST state (restcap), estimated wire load 40 fF a side (banlo_core), bank bottom plates 0.25 fF a unit (banlo_bank). | not run yet |
| R9 pair gm overstated | `sim corecap` at every corner, code 0 (doc/runs/review/corecap.txt) | Small-signal loop gain 4.48 tt, 3.24 ss_hot, 4.50 ss_cold, 6.48 ff_cold (3 or more at ss_hot: met), with pair 70/0.15 at 1.2 mA. |
| R10 pull-ups' n-wells tied the tank to VDD | pushing at every corner (CI; `sim pushing tt`, doc/runs/pushing_tt.txt) | The keepers' n-wells are on VOFF. Pushing 10.4 MHz/V tt, 8.8 ss_hot, 9.3 ss_cold, 12.8 ff_cold (CI; limit 20: met; stretch 5: missed at every corner). The largest term was not a junction but the swing's growth with VDD (design-notes, core 8 and 9). |
| C1 no bench measured the CML output | dco prints cml_vpp_min at codes 0, 64, 127 into the PLL divider's latch pair; project row cml_swing (0.6 V pp or more at every corner, CI); `sim cml_block` at every corner with the bias 20% low and VCMB 0.1 V low | Held for the plan. 1.55 V pp at tt (dco). cml_block with reduced bias: 0.724 V pp at ff_cold, 0.861 at ss_cold, 0.6 or more at every corner. Fixed: bench and row added. |
| C2 one keeper a unit left a switch node floating | bankstep at every corner; project rows bank_node_a_recovery and bank_node_b_recovery (1 us or less, CI) | Held for the plan. Each switch node has its own keeper to VOFF and its own pull-down; both count in C_off (bankcap) and in VOFF's current (8.4 uA at code 0, tt). Both nodes sit at VOFF before the step and return within 315 to 494 ns. Fixed. |
| C3 coverage margin vanished at the crossings | `make crossings`: bracket at ss with cap low and ff with cap high, both ends of supply and temperature (doc/runs/bracket_crossings.txt); rows code0_below_crossed and code127_above_crossed in benches/crossings.toml | Held for the plan (a hand budget from the plan's numbers, with L centred, left 1% at each end at the crossings, less than the temperature and supply spread). With the fill and L set from whole-circuit runs: f(0) at most 2.306 GHz and f(127) at least 2.609 GHz at the crossings: met. Step ratio from the 1/sqrt(C) law at ss_hot: (2.589/2.002)^3 = 2.16, under 2.5. |
