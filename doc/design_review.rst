Banlo design review table
=========================

The project's one review table: each finding of the design review of the
plan (R1 to R10), of the design review of the first circuit (D1 to D8), and
each case of the second review of the plan (C1 to C3, its cases 1 to 3),
with the run that shows it and its result; and each finding of the
review of the built specification (D9 to D17), of the review of the
repairs (D18 to D22), of the review of the fine-tuning plan (F1 to F5)
and the two findings on the drawn core's operating conditions (G1, G2).

How runs are named: ``sim BENCH C`` is ``signoff sim signoff/banlo.toml
BENCH --corner C``; "CI" is ``signoff run`` on signoff/banlo.toml and
signoff/bank.toml as ``.ci/run`` runs them (fixed seeds; corners tt, ss_hot,
ss_cold, ff_cold); ``make X`` is a make target whose output is recorded in
doc/runs/. Unless a row says "schematic", every figure comes from the whole
circuit as transistors with the bank's capacitance-only extraction (the
bank is drawn; the other blocks are schematics with junction areas and
estimated wire loads). "First circuit" marks a figure of the earlier,
undrawn design that has not been run again.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Finding
     - Run
     - Result
   * - R1 the fixed capacitance had no source
     - ``sim corecap`` at every corner; bankalone and bankmm; bracket at
       every corner and both ends of supply and temperature (CI)
     - The fill is thin oxide in accumulation against VSS (pfet_01v8; the
       kit's cap_var_lvt had Q 3 to 15). After the bank was drawn the fill
       was 7 fingers a side (0.22 pF) and L_half 5.38 nH (design notes,
       frequency plan on the extracted bank); with the core drawn it is 4
       fingers a side (about 0.12 pF) and L_half 5.79 nH (frequency plan on
       the drawn core). Fill flat within 5% over the
       swing: **not met** (replica -18%/+6% at ss_hot, first circuit);
       its effect is in every whole-circuit frequency. Bracket: see
       "code0_below / code127_above" in the README (CI).
   * - R2 the off-state pull-ups held off units at RF ground
     - ``sim bankcap`` at every corner (schematic bank, on the bias block)
     - Keepers of 51 to 56 nA (70 to 100 nA against an on pull-down): one
       off unit's parallel resistance 1.62 Mohm (ss_cold) to 2.42 Mohm
       (ff_cold), 1 Mohm or more: met (scratch runs of the keeper's
       redesign, schematic bank).
   * - R3 C_off/C_u and the top-end budget
     - ``sim bankalone tt`` on the extraction (signoff/bank.toml); bracket
       at the ss corner, -40 C, 1.98 V (CI)
     - C_off/C_u 0.2945 at tt on the schematic bank but **0.380/0.394 on the
       extracted bank** (TP/TN; budget 0.33: missed): each switch node
       carries 0.88 to 1.03 fF of wiring that the capm spacing rules force
       (design notes, drawn bank 5). The budget served code127_above, which
       is met after the fill and L were re-centred: f(127) 2.565 GHz at the
       ss corner, -40 C, 1.98 V (bracket, extracted bank).
   * - R4 the prescaler and restorer were sized at the wrong slow corner
     - ``sim testpath`` at every corner (make review, first circuit);
       testpath_mismatch at ss_cold, 8 samples (CI); prescale at every
       corner (CI)
     - count_err 0 at 3.3 GHz at ss_cold and ss_hot (first circuit); under
       mismatch at ss_cold, count_err 0 in all 8 samples (CI, row
       testpath_mismatch), and at the crossings (make crossings). Prescale,
       codes 0 and 127, with the extracted bank: count_err 0 at every
       corner (CI).
   * - R5 enable was slewed by a 50 uA leg; start-up had no seed
     - startup at ss_hot from sleep (CI); ``sim seedcut ss_hot``
       (doc/runs/seedcut_ss_hot.txt)
     - EN now wakes the bias too (D1): a 200 uA four-finger reference
       pulls the tail gates from VDD and the tail is switched by its series
       device. On 7145bdb, with the core's tail-gate filters (D11) the
       tail's gates carry 8.5 pF more and the tank starts later: t90 59.5 ns
       at ss_hot, 1.62 V, worst of codes 0 and 127 (150 ns or less: met);
       final swing 1.727 V pp (CI). The 30 ns of R5's plan is no longer met
       (7.44 ns before the filters). Seed cut tenfold (before the filters,
       not run again): t90 moved by 0.93 ns at most (under 2 ns: met).
   * - R6 the TEST state moved the frequency
     - dco at every corner, f_test_shift_mhz (CI)
     - Code 64, TEST high less TEST low: 0.182 MHz tt, 0.143 ss_hot,
       0.189 ss_cold, 0.124 ff_cold (goal under one LSB, about 3 MHz): met.
   * - R7 a code step had no settling budget
     - ``make codestep`` (doc/runs/codestep/codestep.txt) at ff_cold and
       ss_hot, extracted bank; bankstep with mismatch (CI); the self-test
       logic's wait (rtl/banlo_selftest.sv, tests/rtl/tb_selftest.sv)
     - The frequency stays within one LSB of its final value after 68.3 ns
       (ss_hot, 0 to 127), 62.2 ns (ff_cold, 0 to 127) and 50.7 ns or less
       at the 63/64 carry either way; 127 to 0 settles in 34 ns or less.
       The self-test waits 64 reference cycles (2.0 us) after each code:
       more than twice the slowest switched-out node's return to VOFF that
       the recovery rows allow (1 us; 801 ns worst, ss_cold, CI), and 29
       times the measured frequency settling: met. The bench checks each
       window opens at least 2.0 us after its code change.
   * - R8 the model left out the loads on the tank
     - ``make model`` (doc/runs/model/): the command bench model at every
       corner; row model_agreement (CI)
     - The model adds the CML's and the restorers' input capacitance in
       TEST low from their .ac at 2.44 GHz (24.7 to 26.0 fF a side), the
       core straps' wire estimate (40 fF a side, read from banlo_core),
       the extracted bank's C(127) and per-bit steps from its .ac, the
       bank's large-signal term (-2 to -10 fF a side) and the core's
       large-signal capacitance from core runs with the bank's values and
       the loads in place (design notes, model). Against the whole circuit
       at codes 0, 64 and 127: worst error 0.040% tt, 0.105% ss_hot,
       0.155% ss_cold, 0.079% ff_cold (1% or less: met; aim 0.3%: met).
   * - R9 the pair's gm was overstated
     - ``sim corecap`` at every corner on the drawn core (doc/runs/review/corecap.txt)
     - Small-signal loop gain 3.58 at ss_hot, code 0 (the drawn core's and
       the drawn bank's extractions, 4 fill fingers, L_half 5.79 nH;
       recorded; 5.08 to 7.66 at the other corners): 3 or more, met. The
       schematic core gave 3.67 in the same circuit (scratch). A 36-finger
       tail would give 3.16 (scratch; design notes, the model on the drawn
       core).
   * - R10 the pull-ups' n-wells tied the tank to VDD
     - pushing at every corner (CI)
     - The keepers' n-wells are on VOFF. Pushing on the drawn core with
       the reference from 20 Mohm: 16.0 MHz/V tt, 14.2 ss_hot, 18.8
       ss_cold, 17.2 ff_cold (CI on af6544a; limit 20: met;
       stretch 5: missed at every corner). The largest term is the swing's
       growth with VDD in a voltage-limited tank (design notes, pushing);
       the tail was cut from 24 to 22 fingers for it.
   * - D1 the macro does not sleep
     - sleep at every corner (CI, row sleep_current); startup from sleep
       (CI); sleep at ff 1.62 V 125 C (make crossings)
     - EN low opens the reference sink and holds VBP at VDD (every mirror
       leg off), the restorers' first inverters and the divider switch off.
       VDD current beyond the 50 uA reference, worst of TEST low/high and
       codes 0/127, now at both ends of supply and temperature (D9): 5.12 uA
       at worst (ff, 125 C, 1.98 V), 0.90 uA or less at the other corners
       (CI on af6544a; 10 uA or less: met). Start-up from that state, on
       the core before it was drawn: t90
       59.5 ns at ss_hot, restored clock within 18.3 to 34.9 ns at every
       corner (CI).
   * - D2 the restorers burn power in the mission mode
     - dco p_mw and f_test_shift_mhz at tt; scratch copy with the restorers
       off with TEST low
     - Off with TEST low they moved code 64 by 9.8 MHz at tt (about 3 LSB,
       against R6's one): their input fell from 11.4 to 5.9 fF a side.
       Decided: they stay on; the cost is 0.40 mA at tt (0.73 mA at
       ff_cold), about 0.7 mW (design notes, sleep 5).
   * - D3 the bank's benches ran on an ideal bias
     - bankcap, bankstep and bankmm on banlo_bias; recovery rows with 8
       samples at every corner (CI)
     - On the real bias the first keeper leg missed the recovery rows at
       ss_cold (1212 ns nominal, more than 1.5 us under mismatch). Fixed by
       the keeper current's redesign (VKP from a same-geometry copy of
       IBIAS, about 55 nA a keeper at every corner): the probed nodes back
       within 534 ns and the slowest of the 128 bit-6 nodes within 801 ns
       (ss_cold), 466 ns or less elsewhere, over 8 samples a corner (CI). The
       capacitance table runs on the real bias too (bankcap, bankmm).
   * - D4 the drawn bank's coupling had no budget
     - ``signoff run signoff/bank.toml`` (CI); bankalone on the extraction
       against ``--schematic``; bracket on the extracted bank
     - Switch nodes are kept off the TP/TN stripes and buses (cross-coupling
       0.010 fF A-TN, 0.015 fF B-TP a node). C(127) 252/272 fF a side
       against 145 fF on the schematic; C_off/C_u 0.380/0.394. L_half was
       re-centred once after the extraction (5.15 to 5.38 nH) and the fill
       cut from 11 to 7 fingers (design notes, frequency plan).
   * - D5 the tank is voltage-limited
     - dco at every corner prints trough_min_v (CI); scratch tails of 20 and
       18 fingers at ss_hot; ``make model`` (phase noise, ss_hot)
     - **Not met; trade recorded.** Smallest single-ended tank voltage of
       codes 0, 64, 127: -0.012 V tt, -0.009 ss_hot, -0.004 ss_cold,
       -0.013 ff_cold (CI; code 127 is the deepest). A tail of 20 fingers
       gave 0.119/0.051/-0.002 V at ss_hot with a loop gain of 3.02, one of
       18 fingers 0.162/0.073/0.008 V and 2.75 (under R9's 3): code 127
       stays voltage-limited at any tail that starts code 0 with a loop
       gain of 3. The phase-noise estimate counts the triode loading by a
       large-signal parallel resistance, R_eff = pi V_amp / (2 I_tail),
       derating Q by R_eff/R_p where that is under the linear tank's R_p
       (model/phase_noise.py): at ss_hot, code 97 (2.44 GHz), R_eff 1455
       ohm against R_p 1407 ohm, so no derating applies there; estimate
       (with the tail's term, D11) -112.9 dBc/Hz at 1 MHz (``make model``; -105 or better: met; stretch -112:
       met; F 8.4, loaded Q 8.66, 0.39 mW in the tank).
   * - D6 a listed parent hid its child's layout
     - every whole-circuit run (CI): the run's cells.spice holds
       "banlo_bank, extracted by Magic"
     - signoff/banlo.toml lists leaf blocks only; the whole-circuit harness
       includes cells/banlo_dco.spice. Fixed.
   * - D7 CI was over its aim before extraction
     - .ci/run on a clean clone on 8 cores, with the extracted bank
     - **Not met**: 45 minutes for the whole project (dfaed0a; 42 on fbdfc11: the model,
       its 40-seed monotonic bench, the self-test logic and its flow, three
       planted faults), against the 30-minute aim; 36 minutes before the
       model and logic were built, 30 before the bank's mismatch rows ran
       at every corner. The rows sum to about 15,500 s of simulation and
       the faults phase takes 765 s of wall time after them (design notes,
       CI time). The README's table gives each bench's run time from that
       run's folders. The frequency benches start from an EN-high operating
       point and read 16 periods (D8), which halved their transients. On
       7145bdb, with this revision's rows: 63 minutes, 21,907 s of
       processor time (D14, below).
   * - D8 frequency was read before it settled
     - ``make settle`` at tt and ss_hot, codes 0, 64 and 127
       (doc/runs/durations/settle.txt)
     - The frequency benches (dco, bracket, pushing; prescale too) start
       from the operating point with EN high and read 16 periods from
       10 ns. Against a 110 ns run the window reads 0.13 to 0.19 MHz high
       at code 64 and within 0.12 MHz at code 0 (0.1 LSB is about 0.27
       MHz): met there; at code 127 it reads 1.12 MHz (tt) and 1.86 MHz
       (ss_hot) high, 0.4 to 0.7 LSB: **not met** at code 127 (the
       switched-out units' nodes settle under swing over about 0.3 us;
       design notes, run lengths 1). The earlier record checked code 64
       only. The D8 case itself (16 to 30 ns
       after an EN edge read 2.7 MHz high at tt, 1.62 V) was shown on the
       first circuit by a scratch 400 ns run (design notes, D8).
   * - C1 no bench measured the CML output
     - dco cml_vpp_min at every corner (CI, row cml_swing); cml_block at
       ss_hot with 8 mismatch samples (CI, row cml_swing_mismatch)
     - Held for the plan. The dco bench prints the smallest OUTP-OUTN swing
       of codes 0, 64, 127 into the divider's latch pair: 1.36 V pp or more
       at every corner (CI, row cml_swing, 0.6 or more); under mismatch at
       ss_hot from a 0.8 V pp tank, 0.823 V pp or more over 8 samples (CI,
       row cml_swing_mismatch); 0.654 V pp at ss with res and cap low
       (make crossings). Fixed.
   * - C2 one keeper a unit left a switch node floating
     - bankstep on the bias block at every corner with 8 samples (CI, rows
       bank_node_a/b_recovery and bank_nodes_a/b_recovery_all)
     - Held for the plan. Each switch node has its own keeper and
       pull-down, both counted in C_off and in VOFF's current. On the bias
       block with 8 samples a corner: the slowest of the 128 bit-6 nodes back
       within 10 mV of VOFF in 801 ns at ss_cold, 466 ns or less at the
       other corners (CI; 1 us or less: met). Fixed.
   * - C3 the coverage margin vanished at the crossings
     - ``make crossings`` (doc/runs/crossings/): the bracket at both ends of
       supply and temperature at ff 1.62 V 125 C, ss with res and cap low
       and ff with res and cap high; each block's shortest bench there
     - Held for the plan (a hand budget from the plan's numbers left about
       1% at each end). On the extracted bank with the fill and L re-centred:
       f(0) at most 2.323 GHz (ss with cap low, 125 C, 1.62 V) and f(127) at
       least 2.589 GHz (ff with cap high, -40 C, 1.98 V) at the crossings,
       rows code0_below_crossed and code127_above_crossed: met. The blocks
       there: carries 1.47 fF or more (bankmm, 8 samples), slowest switched
       node 628 ns (bankstep, 8 samples), restorer margin 68.3 deg or more,
       testpath count_err 0 (8 samples), loop gain 4.0 or more (corecap):
       met. The CML's swing was met there (0.654 V pp or more) but its
       printed divide ratio failed at ss with cap low and ff at 1.62 V
       125 C, with no row to carry it (D10): mended and rerun, with a row
       (D10). Sleep was run at 1.62 V only (6.3 uA); with both ends of
       supply and temperature it is D9's run.
   * - D9 sleep missed its row at fast, hot, high supply
     - sleep at every corner and both ends of supply and temperature (CI,
       row sleep_current with ``at``); the crossings (``signoff sim
       benches/crossings.toml sleep``, doc/runs/crossings/sleep.txt); the
       start-up rows from that sleep (CI)
     - The failing case reproduced: 10.32 uA at ff, 125 C, 1.98 V, code 127
       (drivers 2.69 uA, bias copies 1.6 uA). Fixed: the bit drivers are
       NANDs with EN (every unit in, no driver PMOS held off, in sleep) and
       the VR, VOFF and VCMB copies have source switches; the bench prints
       each block's current. sleep_current at every corner and both ends of supply and temperature: 5.12 uA worst (ff, 125 C, 1.98 V), 0.90 uA or less elsewhere (CI on af6544a; 10 uA or less: met); 6.35 uA or less at the crossings (run with 1 Mohm beside the reference, 1.25 uA of it that resistor's).
       Start-up from that sleep: t90 59.5 ns and final swing 1.727 V pp at ss_hot, the restored clock full swing 18.3 to 34.9 ns after EN (CI; met). The bank's state in sleep is in
       the datasheet (every unit in, switch nodes at VSS).
   * - D10 the CML did not clock the divider at the crossings
     - cml_block at every corner with 8 samples (CI, rows
       cml_divide_mismatch and cml_swing_mismatch); the crossings
       (doc/runs/crossings/cml_block.txt, 8 samples each)
     - The failing case reproduced (ss_hot_caplow: ratio 0 to 0.40 in all 8
       samples; the old cell also failed at ss_hot with the reduced bias).
       Fixed: a two-stage buffer (design notes, CML 6). cml_divide_mismatch 0 edges in all 32 samples of the four corners, cml_swing_mismatch 1.367 V pp or more (CI; met); at the three
       crossings miscount 0 in all 24 samples, 1.25 V pp or more. A planted
       fault (stage 2's pair on stage 1's tail) is caught by
       cml_divide_mismatch. The buffer's header states its load and input
       swing as measured.
   * - D11 the phase-noise estimate omitted the tail's noise
     - model at every corner (CI; ``make model``, doc/runs/model/): the
       Leeson term, the tail's term from .noise of the sensed tail current
       and df/dI_tail from code-64 runs at IBIAS +-2%, and their total
     - With the tail's term added the estimate was -105.9 dBc/Hz at ss_hot
       (0.9 dB of the row; the bias block's noise, 111 pA/sqrt(Hz) of tail
       noise at 1 MHz, -58 MHz/mA). Fixed: the tail's gate and its
       cascode's gate are filtered (800 kohm with 6 and 2.5 pF, a wake
       bypass for 0.35 us). At ss_hot -112.9 dBc/Hz (Leeson -113.2, tail -124.9; CI, row phase_noise: met by 7.9 dB; stretch -112 met by 0.9 dB). The datasheet gives df/dIBIAS and the
       reference noise at 1 MHz that alone gives -115 dBc/Hz (26 to 83
       pA/sqrt(Hz)). Cost: the tank starts about 22 ns after EN instead of
       5 (start-up rows still met, above).
   * - D12 the model agreed by construction at codes 0 and 127
     - model at every corner at codes 0, 32, 63, 64, 96, 127 (CI, row
       model_agreement; row model_variant_agreement for the monotonic
       bench's variant); planted fault model_bit_step_column (CI)
     - model_agreement 0.154% at worst over codes 0, 32, 63, 64, 96 and 127 at every corner before the core was drawn; on the drawn core 0.640% (ss_hot, code 0; CI on af6544a: met). The worst at codes no fit uses is printed
       (freq_err_unfit_pct: 0.399 to 0.550% on the drawn core, ``make model``). The variant
       without the swing term that the monotonic bench runs: 0.700% at worst before; on the drawn core 1.059% (ss_cold, code 127; CI on af6544a, row model_variant_agreement: **not met**, listed in signoff/pending; design notes, the model on the drawn core). The
       fault (bit 5's step read from bit 6's column) moves the model's own
       curve and is caught by model_agreement: freq_err_pct 3.3 to 4.2% at the four corners, code 0 within 0.1% (the fit takes it up there; CI, faults). It replaces
       the crossed-bits fault, which moved the transistors. D16's rows run
       in the same bench (below).
   * - D13 the signed-off figures had no record
     - doc/runs/ci/ (the CI run's row tables, verdict lines and run times,
       written by .ci/run); ``sim corecap``
       (doc/runs/review/corecap.txt); the self-test curve test
       (tests/test_records.py)
     - The README, datasheet and this table cite the CI record. R9 on the
       drawn core: loop gain 3.58 at ss_hot, code 0 (recorded). The
       self-test curve file must equal the model run it names (a unit test
       in CI). The self-test's smallest-step case now steps 0.504 MHz from
       2.4001234 GHz: rises counted as 1 (23 codes) and as 3 (26) occur and
       the sweep passes. The datasheet states the inductor: two uncoupled
       halves of 5.79 nH, 11.58 nH differential (5.33 nH before the core was
       drawn).
   * - D14 CI would not land on two cores
     - .ci/run on a clean clone: processor time and wall time printed,
       run times by bench (doc/runs/ci/); long runs against the shortened
       ones (doc/runs/durations/, doc/runs/wake/)
     - **Not met**: 21,907 s of processor time summed over every process of the clean-clone CI run on 7145bdb and 63 minutes of wall time on 8 cores (doc/runs/ci/record_7145bdb.txt; run folders sum 21,647 s). Cut: prescale to 8 DIV16 periods (count_err
       0 in the long and the short runs at every corner), the start-up's
       long run only at the slow, hot, low-supply conditions (60 ns
       elsewhere), the crossed-bits fault's four model runs, the model's
       whole runs to 8 periods. Not cut: the frequency windows, which read
       code 127 1.1 to 1.9 MHz high already (settle at codes 0, 64, 127;
       design notes, run lengths 1); with the new rows the sum stays over
       the budget. Each bench's longest run is a third of its time-out or
       less on an idle machine (startup 50 minutes). The slow start-up
       tail: cause found (kicks on the IBIAS node at EN; the off units'
       nodes under swing), its effect over the first microsecond recorded
       (doc/runs/wake/), not shortened; the startup bench reads its final
       swing where it has settled (within 1% from 80 ns at code 127).
   * - D15 the typical curve stopped short of 2.62 GHz
     - dco at tt (CI, rows typical_code0 and typical_code127); the bracket
       at every corner and both ends (CI)
     - L_half 5.38 to 5.33 nH: f(0) 2.181 and f(127) 2.629 GHz at tt (CI, rows typical_code0 and typical_code127: met); bracket: f(0) 2.333 GHz at ff, 125 C, 1.62 V and f(127) 2.589 GHz at ss, -40 C, 1.98 V (CI): 27 and 69 MHz inside. The drawn
       core will move the curve again; the rows stay for its centring. The
       typical f(127) reads about 1.1 MHz high in the dco window (D14's
       settle record).
   * - D16 monotonicity was judged where least stressed
     - monotonic with 40 seeds at ss_cold (CI, rows monotonic_ss_cold and
       step_ratio_ss_cold)
     - At ss_cold, 40 seeds: 0 reversals and step ratio 2.015 at worst (CI, rows monotonic_ss_cold and step_ratio_ss_cold: met); at tt 1.739. The model bench prints the nominal ratio with the swing term beside the variant's: 2.020 against 1.992 at ss_cold (``make model``).
   * - D17 ``make main`` failed on a fresh clone
     - ``make main`` in a fresh clone with an empty HOME (7145bdb)
     - ``make main`` now draws the bank first; in a fresh clone with an
       empty HOME it drew the bank and ran the dco bench at tt: main_tt
       1.960 V pp, power 9.69 mW, typical_code0 2.181 and typical_code127
       2.629 GHz, every row met. ``make test`` is CI's command.
   * - D18 no circuit fault moved a figure of the model
     - CI's faults (doc/runs/ci/record_c45a001.txt); ``signoff sim
       signoff/banlo.toml monotonic --corner tt,ss_hot --samples 0`` on a
       patched copy; ``signoff extract signoff/bank.toml banlo_bank`` on the
       patched GDS
     - New fault bank_unit_on_bit3_track: one bit-4 unit of the drawn bank
       has its gate via on bit 3's track (a patch to layout/banlo_bank.py,
       the fault's build redraws the bank). The model's bank run reads the
       extracted bank, and the model's nominal curve falls at 4 codes
       (-4.1 MHz at tt, -5.3 MHz at ss_hot, code 112): caught by the new row
       monotonic_corners (nominal bank, every locked corner; a short bench,
       four runs of about 20 s). LVS in the bank's own configuration reports
       it too (ON3 3 gates more, ON4 3 fewer). The model fault
       (model_bit_step_column) now aims at the same row (1 reversal at
       ff_cold, -79 MHz at code 64). CI: 5 of 5 faults caught. A crossed
       driver input was not taken: the model's bank run stops on it (its
       check that bit k is switched in), and a stop is no catch.
   * - D19 wake advice from one corner; start-up against an unsettled swing
     - ``make wake`` (ss_hot, ss_cold, ff_cold; doc/runs/wake/); ``make
       startup_envelope`` (doc/runs/startup/startup_long_ss_hot.txt); CI
     - On the 16/1 tail (D20): frequency within 0.25 MHz of final from 350
       ns (ss_hot), 250 ns (ss_cold, ff_cold); swing within 1% from 90,
       170 and 130 ns. The datasheet's advice is the worst: start
       acquisition 0.35 us after EN. Start-up at ss_hot to 400 ns: code 0
       settles at 1.719 V pp (within 1% from 200 ns after EN), t90 against
       it 69.5 ns; CI's window (87-95 ns) reads 66.1 ns and 1.679 V pp,
       3.4 ns early and 2.3% low (recorded beside it; margins on the
       settled figures 80.5 ns and 0.92 V). The start-up plot is redrawn
       from the long run. Not run: wake at tt, codes other than 127.
   * - D20 pushing's margin under the bench's resolution
     - pushing_settle at ff_cold (doc/runs/pushing/settled_ff_cold.txt);
       the path breakdown (paths_ff_cold.txt); pushing at every corner (CI);
       supply_step at tt and ff_cold (supply_step.txt)
     - Settled: the window reads 0.138 to 0.143 MHz high at all three
       supplies, so 18.7 MHz/V was real. Largest path: the core's own supply
       (-23.0 MHz/V), the tail current falling with its enable switch's drop
       and its drain moving through the cascode. Cut: the tail 44 x 16/1
       with a 44 x 8/0.5 cascode. Pushing 12.8 (tt), 11.7 (ss_hot), 14.3
       (ss_cold), 14.33 MHz/V (ff_cold; CI): 15 or less at every corner,
       met. Cost: t90 at ss_hot 66.1 ns (59.5), restorer_startup 49.0 ns
       at ss_cold (34.9; its short run is 80 ns), phase noise -112.77
       dBc/Hz (-112.94). Supply step with the filters closed: -20.1 MHz/V
       at tt, -14.0 at ff_cold, larger than the DC pushing at tt (open:
       the terms were not run apart). Not rerun on the new tail:
       pushing_settle. On the drawn core (fill 4 fingers, L_half 5.79 nH)
       with the reference from 20 Mohm (G1; CI on af6544a): 16.0 (tt), 14.2
       (ss_hot), 18.8 (ss_cold), 17.2 (ff_cold) MHz/V: met.
   * - D21 CI twice its budget
     - .ci/run on a clean clone of c45a001 (doc/runs/ci/record_c45a001.txt);
       doc/runs/durations/profile_step.txt; stepcheck at ss_hot
     - **Met**: 11,054 s of processor time (23,132 s on ddcdb47), 30
       minutes of wall time on 8 cores. Cuts (design notes, run lengths for
       two cores): frequency step 3 to 5 ps (halving it moves code 127 by
       0.035%); one 8-period window from 6 ns with a swing steadiness check
       (dco, bracket, the model); dco's TEST-high run to make review; the
       restored clock at code 0 alone away from ss_hot; start-up and
       prescale at 5 ps (8 ps read start-up 5 ns late and was not taken);
       the tail's runs and the estimate at ss_hot alone; faults on the
       nominal monotonic row. Every row keeps its corners, points, samples
       and codes. Not met: the 9,000 s aim. Duplicated states that only the
       lock's figure names can remove are listed in the design notes. With
       the core drawn and extracted in every whole-circuit run (CI on
       6b00d6a, doc/runs/ci/record_6b00d6a.txt): 14,448 s and 38 minutes,
       **over the 12,000 s budget again**; the whole-circuit benches grew by
       35 to 65% (README, run times). CI on af6544a
       (doc/runs/ci/record_af6544a.txt): 15,082 s and 40 minutes, still
       over; CI on 0f9068d, the same figures: 21,059 s and 55 minutes
       (every bench about 40% longer, unchanged ones too).
   * - D22 stale arithmetic beside devices
     - the cited runs (cml_block, restcap, testpath, bankstep at tt;
       the wake record for XRBC)
     - XRBC stated as about 1.44 kohm at tt (0.29 V; 0.346 V at ss_hot);
       the bias leg's load about 16 pF with the 16/1 tail (an estimate);
       the prescale deck's clock time 18 to 35 ns from sleep; the footer
       2.6 times the drivers' 7.56 um of NMOS. Measured tables and
       histories moved to the design notes; comments that no present run
       shows were dropped or turned into design targets (the CML fault's
       patch was remade on the corrected cell). testpath's out_min_high_v reads
       millivolts (its window opens before the output path does; no row
       reads it): open, design notes.
   * - G1 pushing rested on the reference's source resistance
     - pushing at every corner (doc/runs/pushing/pushing_ref20meg.txt;
       CI on af6544a)
     - Reference 50 uA with 20 Mohm beside it (datasheet: 20 Mohm or
       more): 16.0 tt, 14.2 ss_hot, 18.8 ss_cold, 17.2 ff_cold MHz/V, met;
       circuit unchanged.
   * - G2 EN high while VDD ramps
     - a scratch run at ss, 1.62 V, 125 C, code 0 (not kept)
     - The wake bypass never opens; the tank starts microseconds late and
       the start-up row fails. The datasheet says to raise EN after VDD and
       IBIAS; circuit unchanged.
   * - F1 to F5 the fine-tuning plan
     - not run yet
     - The tracking bank is not built yet; its rows, cells and fault are
       for that stage.
