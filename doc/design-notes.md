# Banlo design notes

Each design failure met while building the circuit and drawing the bank:
what failed, its cause, its fix. Figures are simulations (ngspice 45, SKY130
continuous models) from the bench named: schematic up to the section on the
drawn bank, and from there on with the bank's extraction where a note says
"extracted bank"; "scratch" marks a probe deck or configuration that is not
kept.

## Core and fill (banlo_core)

1. **The planned thin-oxide fill was lossy and moved too much.** Failed:
   sky130_fd_pr__cap_var_lvt (gate on the tank, well on VSS) gave Q of 3 to
   15 at 2.44 GHz and, at the tank's 0.7 V, -23% at ss_hot and +17% at
   ff_cold against tt (scratch C-V decks, w/l from 1/1 to 10/0.5). Cause: the
   kit's varactor model puts its n-well and poly resistance in series
   (several hundred ohms), and at 0.7 V it sits on the slope of its C-V
   curve, whose threshold the ss corner moves by +0.11 V. Fix: the fill is a
   pfet_01v8 in accumulation (gate on the tank, p+ diffusion and n-well on
   VSS): Q about 90, -4%/+3% over the corners at the tank's common mode.
2. **The fill is not flat within 5% over the swing.** Open. corecap prints
   the fill replica's C at the tank's common mode and 0.3 V either side:
   -8%/+5% at tt and -18%/+7% at ss_hot. Cause: accumulation is not complete
   at 0.45 V, the bottom of the swing. Its effect is carried in the
   large-signal frequency of every whole-circuit bench (bracket, pushing),
   which is why the frequency plan is set from whole-circuit runs, not from
   small-signal capacitance.
3. **Tail mirror 33% short.** Failed: a 16-finger 6/0.5 tail against a
   single 4/0.5 reference gave 0.79 mA for a planned 1.2 mA (scratch op).
   Cause: the continuous models bin by finger width, so the two geometries
   are different devices. Fix: the tail is made of the reference's own
   4/0.5 finger.
4. **Enable switch ate the tail's headroom.** Failed: a 40/0.15 series PMOS
   dropped 65 mV at 1 mA and cut the tail current by about 12%. Fix: 120/0.15
   (about 20 mV).
5. **Loop gain under 3 at ss_hot, code 0 (R9).** Failed: pair 50/0.15 at
   1.0 mA gave 2.67 (corecap, ss_hot); the bank's on-state loss at ss_hot
   (unit Q 32) is the largest term. Fix: pair 70/0.15: 3.42 at ss_hot and
   4.72 at tt with the final 1.2 mA cascoded tail (corecap).
6. **Bank share too large.** Failed: with the plan's 0.25 pF of fill, the
   whole circuit ran from 2.07 to 2.82 GHz at ss_hot (bracket, L 5.4 nH),
   a step ratio from the 1/sqrt(C) law of (2.82/2.07)^3 = 2.53, over the 2.5
   limit before any mismatch. Cause: under full swing the fixed capacitance
   is smaller than its small-signal value (item 2), about 0.32 pF. Fix: fill
   0.34 pF a side: 1.95 to 2.52 GHz at ss_hot at 5.4 nH, ratio cubed 2.13.
7. **Inductor.** With the fill fixed, the bracket's binding cases at 5.4 nH
   were f(127) = 2.517 GHz at ss, -40 C, 1.98 V and f(0) = 2.255 GHz at
   ff_cold, 125 C, 1.62 V. L was moved to 5.15 nH (it follows the
   capacitance), which centres both with about 2.2% of margin; after the
   tail changes below the binding cases are 2.583 GHz (ss_hot corner, -40 C,
   1.98 V) and 2.313 GHz (ff_cold corner, 125 C, 1.62 V): 2.5% and 2.0%
   inside (bracket, ss_hot and ff_cold, doc/runs/first_circuit/bracket_ss_hot.txt and
   bracket_ff_cold.txt).

8. **Pushing 32 MHz/V at tt** (pushing, tt; limit 20). Cause: the tail
   current rose 15% from 1.62 to 1.98 V (1.13 to 1.30 mA, scratch op), and
   the swing with it; the swing moves the frequency through the fill's and
   the pair's nonlinear capacitance (5% more bias current: -3.6 MHz, scratch
   tran). Most of the rise was the VBP reference leg: its NMOS current sink
   sat at VDS = VBP, 0.14 V at ss_cold and 1.62 V, and left saturation.
   The small-signal part was smaller: -2.5 MHz over the range, 1 MHz of it
   from the restorers (scratch .ac with and without them). Fix: the tail and
   its reference are cascoded low-threshold 8/0.5 fingers; a wide, long
   IBIAS diode (32/4) keeps the sinks saturated at 0.15 V; VBC is VBP less
   the drop of a poly resistor in the reference leg, which holds both
   fingers at 0.3 to 0.38 V. The tail now moves 3.4 to 3.8% over the supply
   range at every corner (scratch op) and pushing is 17.8 MHz/V at 1.6 mA.
9. **Swing down to VSS.** At 1.6 mA the tank's low side reached 6 mV (2.2 V
   pp); its growth with VDD set the pushing above. Fix: 24 tail fingers,
   1.2 mA: 1.93 V pp at tt, the low side at 36 mV, pushing 10.4 MHz/V at tt
   (pushing, tt). The tank is still near the voltage limit: the swing falls
   only 13% for 25% less current.

## Bias (banlo_bias)

The tail's reference leg, the wide IBIAS diode and VBC: see core, item 8.

1. **VOFF at the rail.** Failed: a standard PMOS source follower on a 1.0 V
   NMOS-diode level put VOFF and VCMB at VDD (scratch op). Cause: the kit's
   PMOS threshold (about 0.9 V) on top of the NMOS one. Fix: a low-threshold
   NMOS diode and low-threshold PMOS followers: VOFF 0.96 V (ss_hot) to
   1.30 V (ss_cold).
2. **Keeper reference.** The bank's keeper is a 0.42/0.15 PMOS; the first
   VKP replica was 25 such fingers at 0.5 uA (20 nA a keeper) from a long
   NMOS copy of IBIAS. It was redrawn for the recovery rows: see "Keeper
   current" below.

## Bank and drivers (banlo_bank, banlo_drivers)

1. **Unit Q 23.5 at ss_hot.** A 1.0 um switch with 0.42 um pull-downs:
   ss at 125 C with 1.62 V of gate drive. Fix: 1.4 um switch: Q 32 to 33 at
   ss_hot, C_off/C_u 0.317 at tt (bankcap).
2. **A longer keeper broke C_off.** L = 0.3 to 2 um put C_off/C_u at 0.34 to
   0.52 at tt: the channel sits at VSD about 0 and its gate capacitance loads
   the node. Fix: minimum L.
3. **One keeper a unit left a node floating.** Each unit has two switch
   nodes; the plan kept only one. Fix: each node has its own keeper to VOFF
   and its own pull-down (bankstep prints both nodes at VOFF before a step
   and their recovery, 315 to 494 ns).
4. Bench faults met while building bankcap: unequal sides from a reference
   unit hung on the bank's own sources (given its own sources); a void first
   run from a .save without branch currents; a sign slip on the sense
   current; ac magnitudes reset by `reset` after `alterparam` (set again
   after each reset); a 1 Mohm resistor beside the 20 nA VKP source that
   would draw 30 times the keeper current (1 Gohm).

## CML buffer (banlo_cml)

1. **No tail headroom with a standard pair.** VGS 0.89 to 0.94 V at 0.75 mA
   left the tail under 0.1 V at ss_cold with VCMB at 1.0 V. Fix: a
   low-threshold pair; the tail sits at 0.19 to 0.31 V.
2. **Too much load on the tank.** A 30/0.15 pair put 33 to 38 fF a side on
   the tank. Fix: 10/0.15: 13.7 to 14.5 fF (cmlcap); the swing is about 10%
   lower.
3. **Too much loss on the tank.** 20 kohm bias resistors showed the tank 14
   to 20 kohm a side. Fix: 40 kohm: 31 to 34 kohm.
4. **Output common mode too high for the divider.** With 100 ohm of common
   drop the divider failed at ss_hot with reduced bias. Fix: 150 ohm (about
   VDD - 0.5 V).
5. Bench load: the divider latch pair sat at its balanced point in the
   noiseless transient (a 20 uA, 0.2 ns kick into one latch output breaks
   it), and with 700 ohm loads it self-oscillated above the band (900 ohm and
   the next stage's 15 fF).
6. **The divider did not divide from a 0.8 V pp tank (D10).** Failed: at
   ss, 1.62 V, 125 C with res and cap low (crossing ss_hot_caplow), the
   one-stage buffer swung 0.65 V pp, from 1.04 to 1.38 V, and the latch
   pair's ratio was 0 to 0.40 in all 8 samples (the old cell at ss_hot with
   the reduced bias also failed: ratio 0.85, seed 1). Cause: the divider's
   clock pair has its source held near 0.35 V by the sense pair above it, so
   the off clock device kept 0.69 V of VGS and both conducted; the latch
   moved 0.05 V and the count read clock feedthrough. The clock pair switches
   only with its low level under about VDD - 0.7 V and 0.45 V or more a
   side. Tried first, not kept: one stage with larger loads (35 mV of margin
   at the weak corner; at res high the pair fell into triode and the tank saw
   22 to 25 kohm). Fix: two stages. Stage 1, the tank's only load, as before
   but with 520 ohm loads straight to VDD; stage 2 an lvt 20/0.15 pair, 713
   ohm loads, 209 ohm common drop and a 24-unit tail from VBN. The load
   divides by 2 in every case and sample at the four corners and the three
   crossings (cml_block, 8 samples each); 1.04 V pp or more; 13.1 to 15.4 fF
   and 30.5 to 35.2 kohm a side; 2.3 to 2.7 mA. Cost: the macro's power at
   tt rose from 6.94 to about 9.7 mW (limit 15).
7. Bench: the ratio of crossing counts over a fixed window has a +-1 edge
   error at the window's ends, and a clock-following latch read 0.5 or 1.
   Replaced by an exact count a latch interval (div_miscount: the sum of
   |n - 2| over the intervals between the latch output's crossings).

## Restorer and prescaler (banlo_restorer, banlo_div16)

1. **No gain at ss_cold with standard devices.** VTn + |VTp| is close to
   1.62 V at ss, -40 C: the self-biased inverter sat in weak inversion (about
   1 uA/um). Fix: low-threshold devices for inverter 1.
2. **Second stage lost full swing at 3.8 GHz.** A NOR, then a NAND and an
   inverter in standard devices: their trip point moved against the
   low-threshold bias point with temperature and collapsed the duty cycle.
   Fix: stage 2 is a scaled copy of inverter 1 with a TEST footer; full
   swing to 4.2 GHz at both slow corners (testpath scratch sweeps).
3. Bench faults in testpath: the per-cycle high level started from VDD and
   missed the overshoot (a sentinel now), and a fixed stop time left too few
   DIV16 periods at 2.1 GHz (it follows the input period now).

## Benches and tooling

1. **Seed breakpoints tripled the run time.** trrandom samples every 5 ps
   cut the time step to 1 ps after each sample. Fix: 100 ps held samples,
   sized with the hold's sinc factor at 2.44 GHz.
2. **A .save card blocked the seed's .noise** ("no data saved"). Fix: save
   in the control section after the noise run.
3. **ngspice's `if` compares numbers only.** String tests ran no branch; the
   dco bench selects its runs by number.
4. **Two `signoff sim` runs of one bench share a folder** and the second
   refuses to start: give each its own --out.
5. **A code-step run was killed for memory (8 GB).** `reset` after
   `alterparam` drops the control section's save list, so every node was
   kept over 120,000 time points. Fix: every deck names its vectors again
   after each reset. The code-step deck also ran past signoff's 60-minute
   limit with four 800 ns runs in one deck; it is now two benches of two
   600 ns runs each (codestep, codestep_carry).
6. **The code-step LSB was read too early.** The first carry run took
   f(63) from 14 to 25 ns after enable and gave a 63-to-64 step of 0.16 MHz
   at ss_hot, against 4.4 MHz between the two runs' settled ends. Cause: the
   off units' nodes take their level under swing (VOFF less about the
   amplitude, through 20 nA keepers) over some 0.3 us after start-up, and
   the frequency drifts with them. Fix: the LSB comes from the settled ends
   of the two runs.
7. **Open: the steady-state benches read the frequency before that drift
   ends.** dco, bracket and pushing measure from 16 ns after enable; at
   ff_cold, code 127 read 2.6487 GHz there and settles at 2.6440 GHz
   (codestep, up0 run), 0.18% lower. The bracket's margins are 2% or more;
   the model's 1% agreement row will need the settled value or this offset.

## Sleep, wake and the mission-mode test path (D1, D2)

1. **The macro did not sleep (D1).** Failed: with EN low, 739 uA at tt
   (TEST low), 1032 uA (TEST high), 1092 uA at ff_cold. Cause: the bias legs
   had no switch and the restorers' first inverters sat at their trip
   points. Fix: EN opens the reference leg's sink and a pull-up holds VBP at
   VDD, so the core tail and every PMOS copy of the reference (VBN, VR,
   VOFF, VCMB legs) are off; the restorers' first inverters get an EN
   header. sleep_ua 0.83 to 1.22 uA at every corner (sleep), most of it the
   bench's own 1 Mohm beside IBIAS, which stays counted.
2. **The prescaler drew 19 uA asleep with TEST high.** Cause: the restorer
   held CLK low, stage 1's output floated high and stage 2's dynamic nodes
   sat near mid-rail. Fix: the divider resets on NOT(TEST AND EN).
3. **Wake made a false clock edge.** Failed: at ss_hot the restored clock
   ran at 0.945 of the tank rate (startup). Cause: inverter 1 wakes with its
   output at VSS, and its first rise made one long full-swing pulse before
   the tank toggled. Fix: the restorer's output path opens about 10 ns after
   EN (50 kohm poly and 0.2 pF of gate): t_clk 9.9 ns at ss_hot.
4. **Waking the tail gates with a 50 uA leg (R5).** With VBP released in
   sleep, one reference finger at 50 uA would slew about 2.2 pF of tail
   gates and decaps in about 35 ns. Fix: the reference is four tail fingers
   at 200 uA (+0.27 mW): t90 7.0 ns at ss_hot from sleep (startup).
5. **Restorers off with TEST low (D2) moved the tank.** Failed: switched off
   with TEST low, the restorers moved code 64 by 9.8 MHz at tt (about
   3 LSB, against R6's one). Cause: each restorer's input fell from 11.4 to
   5.9 fF and its loss from 12.6 to 80 kohm. Decision: they stay on with
   TEST low; the cost is 0.40 mA at tt (0.73 mA at ff_cold), about 0.7 mW.

6. **Sleep over its row at ff, 125 C, 1.98 V (D9).** Failed: 10.32 uA at
   code 127 (`sim sleep ff_cold --at temp=125`; row 10 uA), VOFF lifted to
   0.12 V; the row had run only at the four locked corners. Cause: at code
   127 every bit driver's PMOS was off against VDD (2.69 uA), and the
   low-threshold VR, VOFF and VCMB copies (gate at VDD in sleep) leaked
   1.6 uA. Fix: each driver is a NAND of its D and EN (one shared footer on
   EN; a minimum PMOS on EN holds ON high in sleep, so every unit is in and
   no driver PMOS is held off), and each copy has a source switch on ENB.
   Result: 6.21 uA worst over four corners at both ends of supply and
   temperature (ff, 125 C, 1.98 V: restorers 3.23, divider 1.23, the bench's
   1 Mohm beside IBIAS 1.25 uA), 6.35 uA at the crossings (sleep, with `at`).
7. Sleep states by `alter` without a reset drifted: the second state's
   current moved from 6.20 to 6.09 uA over 12 ns. Fix: `reset` between the
   states.
8. A short mean of the sleep current was unsteady (2-7 ns against 7-12 ns
   differed by up to 0.22 uA). Cause: the PLL divider's latch load free-runs
   while the CML is off (+-1.5 uA of ripple on its own supply). Fix: the
   figure is the operating-point current; a 6 ns transient shows it settled
   (VOFF flat; mean within 5% + 0.3 uA).
9. KLU after a reset stopped the sleep bench ("timestep too small" at tt,
   125 C, 1.98 V). Fix: the default solver in that bench.
10. A bank node named as in the schematic (xdut.xbank.xb6u0.a) is not mapped
   inside a nested instance of the extracted bank. Fix: the wake bench
   probes its flat extracted name xdut.xbank.xb6u0_a.
11. **The swing and frequency settle slowly after EN (D14; open).** At
   ss_hot, code 127 (wake bench, 1 us): the swing peaks at 2.53 V pp at 8 to
   12 ns and settles at 2.23 V pp (within 1% from 110 ns); the frequency
   starts 56 MHz low and settles within 0.25 MHz from 275 ns. VOFF is near
   its level by about 40 ns and is not the cause. Cause: the reference leg
   runs up to 27% high just after EN, and VBP and VBC (55 and 148 mV off at
   first) relax with about 45 ns: the IBIAS node (about 11 pF of gate on
   the 50 uA diode) is kicked at EN, first by the 200 uA sink's channel
   charge as its sleep switch closes (IBIAS from 0.755 to 0.831 V), then by
   the keeper current stack's ten 16/4 gates as VKP rises with VOFF over
   about 50 ns (a bias-block-only scratch deck; with the stack's gates off
   IBIAS, VBP settled within 1.3 mV by 55 ns). A 43/4 charge-cancelling
   dummy on ENB cut the first peak to +25 mV but left the 50 ns tail; not
   kept. Not shortened yet: a stack gate of its own that keeps the exact
   1/10 copy of IBIAS is the candidate. With the core's tail-gate filters
   (D11) the same run gives: the tank starts about 22 ns after EN, swing
   within 1% from 80 ns, frequency within 1 MHz from 225 ns and 0.25 MHz
   from 325 ns, steady to 1 us (doc/runs/wake/wake_ss_hot.txt).

## Bank on the real bias (D3)

1. **Switched-out nodes recover too slowly on the real bias.** Failed:
   bank_node_a/b_recovery on banlo_bias: 1212 ns at ss_cold (limit 1 us);
   under mismatch the probed unit took 643 to 1408 ns, and 29 to 53 of the
   128 bit-6 nodes were still out of the 10 mV band at 1.5 us (bankstep, 8
   samples). Cause: VOFF is 1.37 V at ss_cold and the VKP leg gives only
   13.6 nA a keeper there (28 nA tt, 54 nA ff_cold: its 0.42/5 NMOS copy of
   the 32/4 IBIAS diode is no exact ratio); a minimum keeper in weak
   inversion spreads its current widely with threshold mismatch. Doubling
   the VKP leg gave the slowest node 1.0 to 2.1 us at ss_cold. Fixed by the
   keeper current's redesign: see "Keeper current" below.
2. **C_off depended on the sign of a few microvolts.** Failed: on the real
   bias at tt, bit 6's step came out 2.6 to 3.3% short of 64 bit-0 steps and
   the sides differed by 1.1 fF. Cause: an off node sits 5 to 14 uV below
   VOFF and ngspice's default tolerances left the sign of that difference
   to solver noise; the kit's MOS model gives the keeper about 0.1 fF less
   capacitance when it flips. Fix: bankcap and bankmm solve their operating
   points with reltol 1e-7, vntol 1e-12, abstol 1e-16 and check that the
   off nodes sit just below VOFF; bit 6's step is then 64.0 bit-0 steps.
3. VOFF droops 26 to 30 mV on a bit-6 step with its 5 pF decap (0.4 mV in
   the old bench with 200 pF): part of the code-step settling (R7).
4. Bench fault: `let const.x` stored nothing in ngspice 45 inside a loop and
   `$&x` keeps only 6 digits; results between runs are kept in a plot of
   their own.

## Frequency windows (D8)

1. **The frequency was read before it settled.** Failed: from EN at 1 ns,
   code 64 at tt read 2354.8 MHz over 16 to 29 ns and settled at 2352.1 MHz
   after about 40 ns (scratch 400 ns run of the committed first circuit):
   about 0.9 LSB high. Cause: after start-up the off units' nodes take their
   level under swing (about 0.19 V under VOFF for bit 6's nodes at tt) and
   VOFF recovers from the kick, over some 30 ns. With the sleep repair the
   bias, VOFF and the off nodes also start with the tank, which lengthens
   this to some 0.3 us. Fix: the steady-state benches (dco, bracket,
   pushing, and prescale) start from the operating point with EN high, where
   the bias and the nodes are settled, and the tank starts from the seed
   within 4 ns; the frequency is within 0.1 MHz of its final value by 7 ns
   at tt, ss_hot and ff_cold (scratch 150 ns runs), so the windows open at
   10 ns and read 16 periods; the dco bench's four runs now take 3.1 instead
   of 5.4 minutes at tt. The settle bench shows the window against a 150 ns
   run (make settle). The start-up from sleep is the startup bench's.

## The drawn bank (layout/banlo_bank.py; D4)

Figures from the bank alone (bankalone at tt, 0.7 V DC a side, 2.44 GHz)
on the extraction that `signoff run signoff/bank.toml` makes, against the
schematic (`--schematic`).

1. **Straps across the bands loaded the tank.** Failed: the first floor plan
   joined the plates with vertical met3 straps on the column boundaries,
   crossing every row: 147 fF of TP wiring (44 to VSS, 27 to TN, about 35 to
   ON, VOFF and VKP), C(127) 353/345 fF a side against 145 fF on the
   schematic. Cause: the straps crossed every row's rails and bit tracks,
   and each site had its TP and TN plates side by side. Fix: alternate rows
   are flipped so that like plates face each other, each side is joined in
   horizontal stripes ended by edge buses, and no plate lies over a device
   band: TP wiring 96 fF, TP-TN 9.4 fF, C(127) 286/288 fF.
2. **The ring dummies loaded the tank.** Failed: C(127) 286/288 fF. Cause:
   the ring's 52 dummy plates a side shared met3 with the TP and TN stripes.
   Fix: the ring is one VSS met3 sheet (both plates of every dummy on VSS,
   so LVS drops them), set 0.98 um further out and crossed by met4 jumpers;
   TP wiring 67 fF, C(127) 252/272 fF.
3. **Edge bus and ring plates too close to a MIM.** Failed: Magic's capm.11
   (1.34 um from a capm to other met3) flagged 54 errors at the edge buses,
   and capm.2b / capm.11 256 then 36 at the ring; the KLayout deck checks
   only 0.5 um. Fix: the buses moved 0.5 um out, ring capm 1.82 um from core
   capm, each ring-column plate one piece with a 0.8 um spine.
4. **Tap contacts too close to the tap edge.** Magic's licon.7 wants the tap
   to overlap its contact by 0.12 um one way; the KLayout deck does not
   check it. Fix: longer p and n taps.
5. **C_off/C_u 0.38/0.39 against the 0.33 budget (open).** Each switch node
   carries 0.88 fF (A) to 1.03 fF (B) of wiring against the schematic's old
   0.2 fF estimate. Cause: the node's landing must sit 1.34 um from every
   capm (capm.11), which forces a 1.9 to 3.4 um met4 stub, a via stack and
   li runs; the A-B li coupling counts twice in antiphase. The MIM turned
   round (bottom plate on the switch node, D4's alternative) was drawn and
   extracted and does not pay: each unit's own plate to substrate and B's
   met3 over the met2 bit tracks add 0.23 and 0.41 fF, C_off/C_u 0.385/0.413,
   and the span C(0) - C(127) is no wider. The top plate stays on the switch
   node; the wider C(127) is taken up in the frequency plan (fill and L,
   core and frequency plan below).
6. **TN keeps more fixed capacitance than TP (open).** C(127) 252 against
   272 fF. Cause: eight core rows give five TN stripes and four TP, and the
   TN plates' band edge lies beside the VSS rail and the first bit track.
   The buses on met4 took 3 fF off TN; moving the bit tracks would add
   0.033 fF to every switch node. Taken up by the fill (core, below).
7. **TP-VOFF coupling is spread over every plate.** 12.5 fF against TN's 2:
   each TP plate's enclosure lies over the VOFF rail. Moving the caps away
   only turns it into coupling to VSS and lengthens A's stub; the VOFF rail
   narrowed to 0.23 um saved 1.5 fF.

## Frequency plan on the extracted bank (D4)

1. **The drawn bank narrowed the coverage.** Failed: with the bank's first
   extraction in the whole circuit (fill 11 fingers, L_half 5.15 nH),
   f(127) at the ss corner, -40 C, 1.98 V fell from 2.583 to 2.412 GHz
   (code127_above, limit 2.52) and f(0) at the ff corner, 125 C, 1.62 V from
   2.313 to 2.222 GHz (bracket, scratch runs). Cause: the drawn bank adds
   fixed capacitance (plate wiring and the switch nodes' extra C_off,
   C(127) 286/288 fF a side against 145 fF on the schematic) that the
   schematic's estimate lacked; with the bank's share of the tank smaller,
   the ratio of the two binding frequencies fell to 1.086 against the 1.068
   that 2.52/2.36 needs: 0.8% at each end after re-centring L. Fix: the
   layout's second pass took 34 and 16 fF off the sides (ring dummies on
   VSS), and the fill gave back the rest: 7 fingers a side instead of 11
   (8 gave 1.7% at each end, 7 1.9%), TN's 2.4 um narrower for the
   layout's 20 fF imbalance. L_half was re-centred once, to 5.38 nH: f(0)
   2.314 GHz at the ff corner, 125 C, 1.62 V and f(127) 2.565 GHz at the ss
   corner, -40 C, 1.98 V (bracket, extracted bank), 2.0% and 1.8% inside.
   The small-signal loop gain at ss_hot, code 0, rose from 3.24 to 3.52
   (corecap, extracted bank): the larger L raises the tank's resistance.

## Tank trough (D5)

1. **The tank is voltage-limited.** The trough (the smallest single-ended
   tank voltage, dco bench, extracted bank) is 0.021, 0.001 and -0.017 V at
   codes 0, 64 and 127 at tt, under the 0.1 V that D5 asks for: about
   1.2 mA of tail current drives a 2.1 to 2.4 V pp swing around a 0.55 V
   common mode, and the pair's on-device enters deep triode every cycle
   (the low side dips 17 mV under VSS at code 127, too little to forward a
   junction). Tried (scratch copies of the core, extracted bank, ss_hot):
   a 20-finger tail (1.0 mA) gave troughs of 0.119/0.051/-0.002 V and a
   loop gain of 3.02 at code 0; an 18-finger tail (0.9 mA) 0.162/0.073/0.008
   V and 2.75, under R9's 3. Cause: code 127 has the least bank loss and the
   highest tank resistance, so it reaches the voltage limit at any tail
   current that still starts code 0 with a loop gain of 3; only an amplitude
   control would lift it. The trade is recorded rather than made: the
   24-finger tail stays (loop gain 3.52 at ss_hot, code 0), and the
   phase-noise estimate (the model, not built yet) must derate the tank's Q
   for the triode loading at each corner's trough, as D5 allows. dco prints
   the trough at every corner in CI.

## Keeper current (D3, second review case 2)

1. **Keeper recovery failed at ss_cold under mismatch.** Failed: on the
   real bias the slowest switched-out node took more than 1.5 us at ss_cold
   (1212 ns nominal). Cause: the VKP leg's 0.42/5 NMOS copy of the 32/4
   IBIAS diode moved with the corners (13.6 nA a keeper at ss_cold, 54 nA at
   ff_cold), and a weak-inverted minimum keeper spreads its current as
   exp(dVT/(n UT)), so the slowest of 128 nodes takes about 3.5 times the
   nominal. Fix: VKP from 40 single-finger keeper replicas fed by ten
   IBIAS-diode fingers in series (the diode's own 16/4 finger, so no size
   ratio for the corners to move): 51 to 56 nA a keeper at every corner.
   The slowest node is 0.41 to 0.74 us at ss_cold over 16 samples on the
   schematic bank (scratch runs), and 0.47 to 0.80 us over 8 samples on the
   extracted bank (bankstep, ss_cold); nominal 139 ns tt, 155 ss_hot,
   209 ss_cold, 125 ff_cold (schematic bank).
2. **A multi-finger replica did not copy the keeper over corners.** Failed:
   a 50-finger replica gave 69 nA a keeper against an on pull-down at
   ss_cold but 183 nA at ff_cold, and C_off/C_u 0.331 at ff_cold (schematic).
   Cause: the kit's corner shift for an nf=50 device is not a single
   finger's (its VSG 21 mV higher at ff_cold, 22 mV lower at ss_cold). Fix:
   separate single-finger replicas, each with its own mismatch draw.
3. **Keeper current costs C_off at ff_cold and pulls VOFF down at code 0
   (open).** C_off/C_u at ff_cold went from 0.327 to 0.3295 (schematic bank)
   and VOFF at code 0 falls 26 to 33 mV below its code-127 value, once each
   keeper carries 70 to 100 nA against an on pull-down: 254 keepers draw 18
   to 26 uA through the follower's roughly 1.3 kohm. The carries (bankmm)
   did not move and the ss_hot frequencies moved by 0.35 MHz or less; a
   lower-impedance VOFF would remove it.

## Pushing after the sleep bias and the drawn bank

1. **Pushing rose to 19.3 MHz/V at ff_cold** (limit 20; pushing,
   extracted bank, 24 tail fingers, L_half 5.38 nH; 16.8 at tt, 17.9 at
   ss_cold; the first circuit read 12.8 at ff_cold). Cause: the tank is
   voltage-limited (D5), and with the larger L and the smaller fill it
   swings more (2.1 to 2.4 V pp at tt), so the swing's growth with VDD moves
   the pair's and the fill's capacitance more; both slopes are steeper from
   1.62 to 1.80 V than from 1.80 to 1.98 V (tail headroom at the low end).
   Fix: 22 tail fingers (1.1 mA): 18.1 MHz/V at ff_cold with the loop gain
   at ss_hot 3.27 (scratch copy of the core; 20 fingers gave 16.4 MHz/V but
   a loop gain of 3.02, at R9's limit).

## CI time (D7)

1. **CI over its 30-minute aim with the extracted bank.** Failed: the
   second `.ci/run` on a clean clone took 36 minutes on 8 cores (the first,
   before the bank's mismatch rows ran at every corner, 30). Cause: the
   summed simulation time (about 17,000 s) is over 8 x 30 minutes, and the
   extracted bank slows every whole-circuit transient by about 40% (a
   bracket run: 142 s against 102 s on the schematic bank); the prescale
   bench (4 x 1,300 s) and the start-up bench (4 x 900 s) are half of it.
   Fix so far: the frequency benches start from an EN-high operating point
   and read 16 periods from 10 ns (D8: the dco bench 3.1 instead of 5.4
   minutes at tt on the schematic); the prescale transients end when 17
   prescaler edges are in (150 ns at code 0, 125 ns at code 127) with a
   5 ps maxstep (the figure is a count, not a frequency); the sleep bench
   holds its zero seed for 50 ns instead of making a breakpoint every
   100 ps. Not yet measured in a whole CI run.

## The model (model/)

1. **The core run's bank loss drew DC current.** Failed: the first model
   bench at ss_hot gave the core run at code 0 a steady swing of 1.06 V pp
   against 1.74 V in the whole circuit. Cause: the bank's loss conductance
   (324 uS a side at ss_hot, code 0) was a bench resistor from each tank
   side to ground, which at DC drew about 230 uA a side of the tail's
   1.1 mA from the tank's common mode; the bank's loss is behind its MIM
   and draws none. Fix: each conductance sits behind a 100 pF bench DC
   block (0.65 ohm at 2.44 GHz); the core run's swing then came within
   0.05 V of the whole circuit's at tt.
2. **The loads' measured admittance left the core run's swing short.**
   Failed: with the CML and restorers replaced by their admittance from a
   sine drive (0.56 V amplitude at 2.62 GHz, tt: 26.7 fF and 84.6 uS a
   side, against 25.5 fF and 110 uS from .ac), the core run swung 2.10 V pp
   at code 127 against 2.25 V in the whole circuit, and the core's
   capacitance, which moves by about 40 fF a volt of swing (the fill's C-V
   and the pair in triode), came out 5 to 15 fF a side off: model errors of
   +0.4 to +0.9%. Cause: the restorers' input current over the tank's own
   waveform (flattened at its trough) is not what an ideal sine drive
   draws. Fix: the core run carries the loads as transistors, with bench
   C and G only for the bank; the loads' .ac capacitance stays the model's
   load term (R8).
3. **The bank's .ac capacitance is high at a large swing.** Failed: with
   the swing right, the model was 0.58% low at code 127 (tt). Cause: an off
   unit's switch nodes swing with the tank through its MIM, and their
   junctions and keepers over that swing average to less than their
   small-signal capacitance: a sine drive of the extracted bank at the
   core run's swing gave 8.3 fF a side less than its .ac at code 127 and 2
   to 4 fF less at code 0. Fix: the model adds that difference (dC_swing)
   as a straight line in the code, and the core run is repeated on the
   bank's large-signal values. Model errors at tt: +0.04, -0.01 and -0.04%
   at codes 0, 64 and 127 (a hand run of the model's steps on the tt
   corner's header; the recorded runs are in doc/runs/model/).
4. **Hand runs disagreed with signoff's runs by 0.14%.** A core deck run
   by hand gave 2.6393 GHz where the same deck under signoff gave 2.6355.
   Cause: signoff runs ngspice with its own init file (ngbehavior=hsa,
   among others), which the hand run lacked. Fix: every model run goes
   through signoff (`signoff sim ... model`), and hand runs set
   SPICE_USERINIT_DIR to a copy of that init.

## Phase-noise estimate (model/phase_noise.py)

1. **F is twice the plan's; the stretch is missed.** Failed: ss_hot, code
   99, estimate -110.5 dBc/Hz derated (-111.7 raw) against the -112 stretch
   and the plan's -113 (F 8.4, loaded Q 8.65, 0.27 mW; a first cut with the
   code taken from the README's figures). Cause: at the balanced operating
   point the pair is at its start-up gm, about 3.5 times the tank's loss
   (R9); its channel noise is 88% of the noise across the tank, the
   inductor 9%. The operating-point .noise overstates the pair's
   cycle-averaged noise and cannot see tail-noise upconversion. Fix: none
   for the -105 row; the stretch would need a smaller start-up gm, against
   R9's loop gain of 3, or an amplitude control. Open.
2. **A save list dropped the noise generators.** A `save` before `.noise`
   left the noise plot with only the saved vectors and no per-device
   contributions. Fix: the noise runs before any save.
3. **A failed .noise left the old plot.** After an aborted noise run,
   `setplot noise1` failed and `write` saved the operating-point plot under
   the noise file's name. Fix: the reader checks each file's plot name,
   point count, frequency and values.

## Self-test logic (rtl/banlo_selftest.sv)

1. **The reset test read every output unknown.** The first reset run
   printed x_outputs = 16: every output unknown 1 ns after reset, before
   any clock edge. Cause: in the bench, rst_n was given 0 in its
   declaration, so it never had a falling edge and the flops reset on that
   edge stayed X until the first clock. Fix: rst_n starts unknown and is
   driven low at time 0, as from power-up; all 16 bits are then known at
   all 12 check points. The RTL was not changed.
2. **The bench's code monitor raced TEST.** It reported 131 sequence
   errors on a passing sweep: it sampled the code at the reference's
   falling edge, saw the old pll_code at TEST's rise and stamped each
   change half a cycle late (a settle wait of 1984.4 ns read for 2000 ns).
   Fix: change times are taken from an event on the code itself, and the
   monitor starts 1 ns after TEST rises.
3. **A flat step is caught only when its counts come out equal.** A count
   over a fixed window is off by up to one either way, so two codes of
   equal frequency give counts equal or one apart: a flat step, or a
   reversal under one count (250 kHz at the tank), can pass. The 2.02-count
   window makes any step of 0.50 MHz or more rise and any 0.50 MHz
   reversal fall. The bench puts its flat pair at 2.5 GHz, where 64 us
   holds exactly 10,000 DIV16 periods, so that case tests the comparison
   itself. Open risk, not simulated: a synchroniser that resolves late can
   add one DIV16 edge at either end of a window; two such rare events on
   neighbouring codes could make a 2.02-count step read flat.

## CI time with the model and the logic (D7)

1. **CI at 45 minutes.** Failed: the `.ci/run` on a clean clone of dfaed0a
   took 45 minutes on 8 cores (aim 30; SIGNOFF PASS). Cause: the rows sum
   to about 15,500 s of simulation: start-up (4 x 780 s) and prescale
   (4 x 750 s) are 40% of it; the model bench adds 4 x 345 s, the
   monotonic bench 40 x 30 s; the faults phase, which starts after the
   rows, took 765 s of wall time, most of it the crossed-bank fault's four
   model runs. Fix: not yet; the start-up transient (100 ns; the swing is
   still falling slowly at its end, doc/img/dsh_startup.png) and the
   whole-circuit windows are where time could go. Open.

## Self-test logic through the flow (flow/)

1. **The DIV16 counter missed setup at the slow corner.** Failed: the
   14-bit counter missed setup by 1.74 ns at the slow corner (ss, 1.60 V,
   -40 C, 5.0 ns clock) in the first routed run. Cause: with two clocks the
   stock flow's synthesis got no clock period, so ABC mapped for area, and
   the stock adder map built the increment as a ripple of 13 half adders,
   which the flow's timing repair cannot restructure. Fix: ABC gets the
   DIV16 period (ABC_CLOCK_PERIOD_IN_PS = 5000), maps for speed (ABC_AREA =
   0), and the adder map is dropped (ADDER_MAP_FILE empty): slow setup
   slack +0.43 ns with no RTL change (flow at the slow and fast corners,
   5% derate).

## Phase noise with the tail's noise (D11)

1. **The tail's noise took the estimate to 0.9 dB of the row.** Failed:
   with the tail current's noise turned into frequency noise added to the
   Leeson term, the estimate at ss_hot was -105.9 dBc/Hz at 1 MHz (row
   -105; scratch model run at ss_hot, before the fix): the tail current's
   noise density at 1 MHz was 111 pA/sqrt(Hz) (.noise of the core-alone
   circuit's sensed tail current) and df/dI_tail -58.4 MHz/mA (code 64,
   IBIAS +-2%), -106.8 dBc/Hz on its own beside Leeson's -113.3. Cause: 99%
   of that noise is the bias block's: the IBIAS diode (75%), its 200 uA
   sink (19%) and the reference fingers (3%), copied x5.5 from the
   reference leg into the tail; the tail device itself gives 0.6%. The
   IBIAS reference's own noise adds through the same copy (df/dIBIAS
   -1.19 MHz/uA). Fix: the tail's gate takes VBP through an 800 kohm, 6 pF
   filter (33 kHz), and the cascode's gate VBC through 800 kohm and 2.5 pF,
   each with a transmission gate that bypasses the resistor while EN is low
   and for about 0.3 us after EN (banlo_core). With VBP's filter alone the
   tail's noise at 1 MHz fell only to 40 pA/sqrt(Hz): the bias block's noise
   still reached the tail through its cascode's gate (37 pA of it; with VBC
   held quiet in a scratch run, 13.8 pA), since the tail, at 0.3 V of VSD,
   lets its cascode's gate through at about 1/r_o. With both filters, at
   ss_hot: the tail's noise 14.7 pA/sqrt(Hz), its term -124.9 dBc/Hz, the
   total -112.9 dBc/Hz (scratch model run; the recorded figures are CI's).
   The gain from IBIAS to the tail current at 1 MHz fell from about 22 to
   0.64. Cost: about 1700 um2 of decap and two 0.35 x 800 um poly resistors
   in the core; the tail's gates carry 8.5 pF more, which the bias block's
   200 uA leg pulls from VDD on wake, so the tail reaches its current later
   (the start-up figures are the startup bench's); the tail follows a
   change of IBIAS with a 4.8 us time constant; the bypass's opening leaves
   the tail's gate within about 0.5 mV of VBP, which then relaxes with that
   time constant.
2. **The first wake bypass opened at once.** Failed: at ss_hot, code 127,
   the swing settled near 0.7 V pp (against 2.2) and the frequency crept by
   27 MHz over the first microsecond after EN (wake bench). Cause: the
   bypass timer's NMOS gate capacitor, below its threshold while DLY rose to
   the inverter's threshold, was a few tenths of its inverted value, so the
   bypass opened about 17 ns after EN with the tail's gate still 0.25 V
   above VBP; it then relaxed through the 800 kohm (4.8 us). Fix: the timer
   capacitor is a PMOS gate to VDD (inverted over that rise; the bypass
   opens at 0.35 us at ss_hot, 0.26 us at ff_cold) and the transmission
   gates are twice as wide; VBPF then lies within 1 mV of VBP from 200 ns
   (scratch runs of the bias block and core alone at ss_hot and ff_cold).
3. The first tail-noise deck wrote no spectrum: the operating point's save
   list, still set, dropped onoise_spectrum from the second .noise
   ("no writable vector found"). Fix: `delete all` before it.
4. A comment in the whole-circuit deck named its own field (@RUNS@), and
   the filled runs landed in the netlist before .control ("can't find model
   'vd'"). Fix: the comment no longer names the field.

## The model judged away from its fit (D12)

1. **Agreement at the fit's own codes.** The core's capacitance is fitted
   from core runs at the bank's values of codes 0 and 127, so the model
   returned those runs' frequencies at 0 and 127 almost exactly; only code
   64 was a prediction. The agreement now also runs codes 32, 63 and 96,
   which no fit uses (worst of all six printed; 0.135% at code 96, ss_hot,
   scratch run). The monotonic bench's variant (no swing term) has its own
   row against the same transistor runs: 0.66% at code 127, ss_hot
   (scratch run; limit 1%): the swing term is worth about 0.6% at code 127
   and almost nothing at code 0.

## Typical curve (D15)

1. **f(127) at tt 2.617 GHz against the typical curve's 2.62.** The
   specification asks the typical curve to reach 2.62 GHz; the bracket
   rows were centred between their binding cases instead. Fix: L_half
   from 5.38 to 5.33 nH (+0.47% in frequency), which keeps f(0) at the ff
   corner, 125 C, 1.62 V about 27 MHz under 2.36 GHz. The drawn core will
   move the curve again: the rows typical_code0 and typical_code127 stay
   for its centring.

## Run lengths (D14)

1. **The frequency windows read code 127 high (open).** Failed: a 16-period
   window from 10 ns reads +1.12 MHz (tt) and +1.86 MHz (ss_hot) above a
   110 ns run at code 127 (settle, doc/runs/durations/settle.txt), 0.4 to
   0.7 LSB against D8's 0.1 LSB; codes 0 and 64 read within 0.2 MHz.
   Cause: starting from the EN-high operating point, the switched-out
   units' nodes take their level under swing over about 0.3 us; D8 had
   checked code 64 only. An earlier window reads higher still, so no
   frequency window was shortened. Not fixed: it needs the off nodes to
   settle faster, or a settled reference value. The typical_code127 row's
   reading is about 1.1 MHz optimistic by it.
2. The start-up deck lost its run length: "TSTOP is invalid" at every
   corner. Cause: a vector made after the seed's .noise and .ac lives in
   that plot, and the transients after `reset` do not see it. Fix: the run
   length is kept in a variable.
3. signoff gives a deck no corner name (no SIGNOFF_* variable in the
   running ngspice's environment), and ngspice lower-cases environment
   names in `set` and `strcmp`. Fix: the startup deck takes its long run
   from the rows' own conditions, the temperature and the supply (100 C or
   more at 1.70 V or less: among the locked corners, ss_hot alone).
4. A vector named `tn` shadowed node TN in the settle deck: `meas ... v(TN)`
   read 0. Fix: vector names are kept apart from node names.
5. The 35 ns restorer run was too short on the filtered core: t_clk grew
   from 8 to 12 ns to 18 to 35 ns (the tail's gates carry 8.5 pF more).
   Fix: the short start-up run is 60 ns and fails (never passes) if the
   clock comes later than it can read.
6. **CI over its budget (open).** With the new rows (sleep at both ends of
   supply and temperature, the CML's divide row with 8 samples at every
   corner, the model at six codes and the tail's runs, 40 more monotonic
   seeds at ss_cold) and the windows kept, the prescale runs' cut (150/125
   to 88/72 ns: 3011 to 1753 s over the four corners, count_err 0 in both)
   and the shorter start-up runs at three corners do not bring a CI run to
   12,000 s of simulation; the CI record gives the sum.
