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

5. **Figures once beside the drivers' and the unit's devices.** The sleep
   footer's comment gave the drivers' NMOS as 7.14 um together; they are
   7.56 um (four of 0.42, and 0.84, 1.68, 3.36), so the 20 um footer is 2.6
   times their sum, about 0.4 of their resistance in series on a step of
   every bit. Bit 6's units are in (node A under 0.1 V) after its D edge
   crosses 0.9 V (bankstep t_in_ns, 8 fixed-seed samples): 0.52-0.58 ns at
   tt with the NAND drivers (`signoff sim signoff/banlo.toml bankstep
   --corner tt --samples 8 -j 1`, build/signoff/hc_bankstep: 0.518-0.583
   ns). The cell also gave, for the NAND drivers, 0.36-0.41 ns at ff_cold,
   0.74-0.84 ns at ss_hot and 0.92-1.05 ns at ss_cold (0.96-1.12 ns with the
   inverters before the sleep gating), from runs whose folders were not
   kept; the crossings record, made with those inverters
   (doc/runs/crossings/bankstep.txt), gives 0.39-0.45 ns at ff_cold_caphigh,
   0.51-0.59 ns at ff_hot_low and 0.74-0.87 ns at ss_hot_caplow. The D
   inputs' capacitance, from the first circuit's inverters with the same
   gate devices (bankcap cin_d*_ff, doc/runs/first_circuit/review/bankcap.txt):
   1.49-1.53 fF for D0 to D3, 2.97-3.06 fF for D4 and 5.94-6.11 fF for D5
   over the four corners (D6, given as 12.1 fF, is not in that record). A
   unit's MIM is 3.92 fF at tt (bankcap c_u_ff, a lone unit MIM, same
   record); the kit's card gives 3.93 fF (2 fF/um2 and 0.19 fF/um on sides
   0.025 um short of the drawn 1.25 um).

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

8. **The two-stage buffer's measured figures (once in the cell's header).**
   cml_block: a half-tank source levelled to 0.8 V pp at INP-INN, the
   divider's first latch pair as load, 2.2 and 2.8 GHz at nominal and
   reduced bias (reference 40 uA, VCMB 1.0 V), 2.44 GHz at nominal; 8
   fixed-seed mismatch samples a corner. Swings are the smallest one-period
   pp of any case and sample; "every": no input edge off a divide-by-2 in
   any case or sample (div_miscount 0).

   | corner | OUTP-OUTN, V pp, nominal / reduced | divides by 2 | tank load a side (2.44 GHz, 0.2 V) | CML current (2.44 GHz) |
   |---|---|---|---|---|
   | tt | 1.510 / 1.243 | every | 14.1-14.3 fF, 32.4-33.1 kohm | 2.47-2.65 mA |
   | ss_hot | 1.489 / 1.285 | every | 14.2-14.3 fF, 32.3-33.0 kohm | 2.34-2.45 mA |
   | ss_cold | 1.611 / 1.327 | every | 14.8-15.0 fF, 30.5-31.3 kohm | 2.37-2.56 mA |
   | ff_cold | 1.366 / 1.110 | every | 13.8-14.0 fF, 32.7-33.5 kohm | 2.52-2.74 mA |
   | ff_hot_low | 1.267 / 1.065 | every | 13.5 fF, 34.7-35.2 kohm | 2.49-2.63 mA |
   | ss_hot_caplow | 1.253 / 1.044 | every | 13.1 fF, 33.6-34.1 kohm | 2.37-2.49 mA |
   | ff_cold_caphigh | 1.695 / 1.399 | every | 15.2-15.4 fF, 30.9-31.9 kohm | 2.50-2.72 mA |

   Runs: tt from `signoff sim signoff/banlo.toml cml_block --corner tt
   --samples 8 -j 1` (build/signoff/hc_cml_block); ss_hot, ss_cold and
   ff_cold from `signoff sim signoff/banlo.toml cml_block --corner
   tt,ss_hot,ss_cold,ff_cold --samples 8 -j 2`, whose folder was not kept
   (CI's cml_swing_mismatch row gives the same worst, 1.3665 V at ff_cold
   sample 2, doc/runs/ci/record_7145bdb.txt); the crossings from `signoff
   sim benches/crossings.toml cml_block --corner
   ff_hot_low,ss_hot_caplow,ff_cold_caphigh --samples 8`
   (doc/runs/crossings/cml_block.txt). Small-signal input (cmlcap, nominal
   seed, the four locked corners; no record kept): 14.2-15.0 fF and
   28.1-31.2 kohm a side, 14.0-14.7 fF at the reduced bias.
   The passives by the kit's card at tt (res_high_po: a 317.4 ohm/sq body
   of l + 0.247 by w - 0.001 - 0.0672 max(0.69 - w, 0), and one 345.8 ohm/sq
   head 1 um long on that width + 0.156; range over res corner and -40 to
   125 C): stage-1 loads 510 ohm (445-609; the cell had 520, 435-618),
   stage-2 loads 699 ohm (606-835; 713, 596-852), the common drop 205 ohm
   (180-245; 209), the gate-bias resistors 37.9 kohm (32.3-45.2; about
   40), the 7x7 couplers 103 fF (88-117 fF over the cap corners). Each
   coupler is about 6 times its gate node's own capacitance (the tank sees
   14 fF a side through it, so the node is about 16 fF), not twice.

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

4. **Figures once beside the restorer's devices, checked again.** XRF and
   XRED (0.35/55) are 54.4 kohm at tt by the kit's card (46.3-65.0 kohm
   over res corner and temperature), not 50; with XCED's 6/4 gate (about
   0.2 pF) the E2 delay's RC is about 11 ns. The self-bias loop's phase
   margin is 68.2 deg at ss_cold (restorer_stability, CI,
   doc/runs/ci/record_7145bdb.txt) and 68.3 deg at ss_hot_caplow
   (doc/runs/crossings/restorer_loop.txt); the cell's "69 deg or more" was
   the first circuit's, before the EN header
   (doc/runs/first_circuit/review/restorer_loop.txt). With TEST low and the
   tank running, inverter 1 draws 0.177-0.187 mA at tt (testpath
   i_rest_test0_ma, `signoff sim signoff/banlo.toml testpath --corner tt -j
   1`, build/signoff/hc_testpath, 8 samples), 0.106-0.113 mA at
   ss_hot_caplow and 0.314-0.329 mA at ff_cold_caphigh
   (doc/runs/crossings/testpath.txt); the cell's 0.07 mA (ss_cold) and
   0.36 mA (ff_cold) were the first circuit's, without the header
   (doc/runs/first_circuit/review/testpath.txt). The restorer's input at tt
   is 11.4 fF with TEST low and 11.6 fF with TEST high (restcap, `signoff
   sim signoff/banlo.toml restcap --corner tt -j 1`, build/signoff/hc_restcap).
   Dropped from the cell for want of a present run: the 18 fF CLK load, the
   1 V swing at B, the header's 30 mV drop, the output "within 10% of the
   rails", and the 6 ns inverter 1 takes to its bias point after EN; where
   the sizing needs one, the cell states it as a design target.
5. **testpath's output levels no longer see the restored clock (open).**
   out_min_high_v reads 1.3 mV at tt (build/signoff/hc_testpath) and 0.8
   to 2.2 mV at the crossings (doc/runs/crossings/testpath.txt), against
   1.67 to 2.06 V on the first circuit. Cause: its window opens 2 ns after
   TEST, but since the E2 delay (item 3 of "Sleep, wake and the
   mission-mode test path") the output path opens some 10 ns after TEST, so
   the window's first cycles are held low. The count (count_err 0) is not
   affected. Fix: open the level window after E2's delay.
6. The prescaler's comments: stage 1 is sized for 3.3 GHz, 1.23 times the
   highest f(127) of CI's bracket rows (2.6893 GHz,
   doc/runs/ci/record_7145bdb.txt); the counts to 4.2 GHz (item 2) and the
   19 uA asleep with TEST high (D1, item 2 of "Sleep, wake and the
   mission-mode test path") stay in these notes only; DIV16's 100 ps edges
   into 50 fF are a design target, not measured.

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
   With the reference's 20 Mohm in its place: 5.12 uA (CI on af6544a).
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

## Run lengths for two cores (D21)

CI on ddcdb47 took 23,132 s of processor time (64 minutes on 8 cores;
21,907 s in the record of 7145bdb), against 12,000 s. Every row keeps its
corners, `at` points, samples and codes; what changed is which transients
run, for how long and at what step. Each cut is argued against a finer or
longer run (doc/runs/durations/profile_step.txt unless named):

1. **Where the time goes.** One whole-circuit step costs 2.7 Newton
   iterations on 5,010 equations; device evaluation is 56% of the
   transient, the KLU factorisation 30%. The extracted bank's 635 MOSFETs
   each add five inner nodes (the kit's rbodymod = 1 and default nrd, nrs),
   3,175 of the equations, so the bank carries both. Nothing in the deck
   changes that; the number of time points and of runs does.
2. **Frequency step 3 to 5 ps** (dco, bracket, pushing, the model's whole
   and core runs). A frequency reads low by the trapezoidal rule's
   f (w h)^2/12: against 2 ps, 0.55 MHz at 2.06 GHz and 1.03 MHz at 2.61
   GHz (ss_hot); halving the step from 5 ps moves code 127 by 0.035%
   (stepcheck, ss_hot; the plan asks under 0.1%). The smallest margin that
   a frequency reading carries is typical_code127's, about 9 MHz. Cost:
   about 0.70 of the 3 ps run. 8 ps (0.46 of it) reads 3.3 MHz low at 2.61
   GHz and fails the plan's halving rule at code 127 (0.11%), so it was
   not taken.
3. **Window 8 periods from 6 ns, 11 ns a run** (dco, bracket, the model):
   the model's validated 8 periods, started where the tank has grown. The
   settle record (3 ps, 110 ns; doc/runs/durations/settle.txt) has the
   swing at 5-14 ns within 0.3% of 100-109 ns, and 16 periods from 6 ns
   within 0.3 MHz of the long run at codes 0 and 64, 1.8 MHz (tt) and 2.8
   MHz (ss_hot) high at code 127; 8 periods from 6 ns read 0.08 MHz below
   and 0.76 MHz above 8 periods from 8 ns (8 ps scratch runs). The
   bracket's margins are 27 MHz (f(0)) and 69 MHz (f(127)). The power row
   reads 0.2% (tt) to 1.6% (ss_hot, code 0) under its 100 ns value there,
   against a 5 mW margin. A tank that has not reached its swing by 6 ns
   fails the run: the swing over 6-7.5 ns and over 9-10.5 ns must agree
   within 2% (benches/lib/freq_window.ctl; the model's decks the same).
   Pushing keeps 16 periods from 10 ns over 20 ns (D20).
4. **dco's TEST-high run** fed only the printed R6 shift: it is the
   testshift bench, in `make review`. The dco bench runs codes 0, 64, 127.
5. **restorer_startup away from ss_hot: code 0 alone.** Code 0 bound at
   tt, ss_cold and ff_cold (22.4, 34.9, 18.3 ns against 19.6, 29.8, 17.3
   for code 127; doc/runs/durations/startup.txt). ss_hot keeps both codes
   for t90 and the final swing.
6. **The restored clock's short run missed at ss_cold on the 16/1 tail.**
   Failed: "the restored clock did not toggle after enable" in the 60 ns
   run (startup, ss_cold). Cause: the longer tail's gates (about 16 pF
   with the filters, against 10.7) wake later, and the tank starts about
   43 ns after EN there. Fix: the short run is 80 ns (it reads a t_clk up
   to about 70 ns); tt and ff_cold read 27.7 and 24.2 ns in it.
7. **Start-up and prescale at 5 ps** (start-up was at 3 ps): t_clk at tt
   22.358 ns against 22.356 at 3 ps. At 8 ps t_clk read 27.3 ns (the tank
   grew from the seed about 5 ns later), so neither the start-up benches
   nor prescale (whose count was exact at ss_cold at 8 ps too) take 8 ps.
8. **The model's tail runs and the phase-noise estimate only where the row
   reads them** (process ss, 100 C or more, 1.70 V or less: ss_hot); `make
   model` runs them at every corner (BANLO_MODEL_PN_ALL=1). At ss_hot the
   model bench on the new window prints -112.93 dBc/Hz (-112.94 on
   7145bdb) and 0.150% worst agreement (0.135%).
9. **Faults on short benches.** The model fault reran the model bench at
   every corner; it now aims at the new nominal monotonic row (four runs
   of about 20 s), as does the new circuit fault (D18). Both were seen to
   fail it before they were listed: the model fault with 1 reversal at
   ff_cold (code 64, -79 MHz), the bank fault with 4 at tt and ss_hot.
10. **Duplicates that stay.** With the lock's figure names as they are, some
   runs simulate a state another bench simulates too: the bracket's ends
   at ss 1.62 V 125 C, ss 1.62 V -40 C and ff 1.98 V -40 C are ss_hot's,
   ss_cold's and ff_cold's own conditions, where dco runs codes 0 and 127
   (6 runs); pushing's nominal supply is dco's code 64 at each corner (4
   runs, in a longer window); the model bench's whole-circuit runs at codes
   0, 64 and 127 are dco's (12 runs). Merging them needs the rows
   code0_below, code127_above (figures bracket.f_code0_ghz,
   bracket.f_code127_ghz), pushing (pushing.mhz_per_v) or model_agreement
   (model.freq_err_pct) to read a figure that another bench prints, which
   the lock's figure names decide.
11. **Two deck-reading failures while cutting.** (a) The start-up deck
    wrote `"codes = 0 127"` with its quotes (ngspice's echo of a list
    variable inside a quoted string), and the post script failed with "no
    value for codes" at ss_hot. Fix: the line is echoed unquoted. (b) At
    maxstep 8 ps ngspice wrote prescale's stop time twice, and the reader
    failed with "time does not rise". Fix: the reader drops a last point at
    the time of the one before it (a repeated time anywhere else still
    fails; unit tests both ways); prescale went back to 5 ps regardless.
12. **Result** (.ci/run on a clean clone of c45a001, 8 cores; doc/runs/ci/
    record_c45a001.txt): 11,054 s of processor time and 30 minutes of wall
    time, SIGNOFF PASS on both configurations, 5 of 5 faults caught. Run
    folders by bench (seconds summed): monotonic 1871 (84 runs), prescale
    1802, startup 1169, model 1085, bracket 788, faults 769, pushing 656,
    bankmm 625, bankstep 618, cml_block 527, sleep 346, dco 338, testpath
    182, flow 142, selftest 56. The 9,000 s aim is not met: prescale (8
    DIV16 periods at two codes and four corners) and the 84 monotonic
    runs are the largest items left.

## Pushing by path (D20)

Runs at ff_cold unless named; code 64, TEST low, from the operating point
with EN high. Records: doc/runs/pushing/.

1. **Pushing at ff_cold was 18.7 MHz/V, and the window was not the
   cause.** pushing_settle (110 ns a supply, `signoff sim build/hp/hp.toml
   pushing_settle --corner ff_cold --out
   build/signoff/hp_pushing_settle_ff_cold`, build/hp/hp.toml a scratch
   configuration that includes signoff/banlo.toml and adds the bench):
   the pushing bench's window reads 0.138, 0.139 and 0.143 MHz above the
   settled frequency at 1.62, 1.80 and 1.98 V, so the settled slopes are
   the window's: 18.68 and 14.14 MHz/V (window 18.68 and 14.12;
   doc/runs/pushing/settled_ff_cold.txt).
2. **The largest path is the core's own supply.** With each block on its
   own supply (scratch harness; doc/runs/pushing/paths_ff_cold.txt) the
   core's VDD alone gives -23.0 MHz/V from 1.62 to 1.80 V (-14.9 above),
   banlo_bias's +12.1 (+6.1), the restorers and the divider -4.1, the
   bench's 1 Mohm -2.4, the inputs' level -1.7, the CML +1.5, the drivers
   -1.4, the CML's load 0; they add up to the whole circuit's 3.36 MHz
   within 0.05 MHz. Cause: the tail current falls 3.3% as the core's VDD
   falls 0.18 V (the reference's VSG held), and the voltage-limited tank's
   swing and frequency with it (about 0.11 MHz/uA). Two terms: the enable
   switch XMS has VDD as its gate drive, so its drop grows at low VDD (34.2
   against 30.7 mV) and comes off the tail's VSG; and the cascode, whose
   gate is referred to VDD and whose drain (CT) is not, takes the whole
   supply change and passes about 4% of it to the tail's drain, where the
   8/0.5 finger, at 0.29 V of VSD near its saturation edge, has a gds/I of
   about 1.4 /V. The bias path is the replica switch XMPS doing the same in
   the reference, with the opposite sign; in the whole circuit the two
   switch terms cancel within 0.8 mV of VSG, and what is left is the
   cascode's finite gain into the tail's gds, the reference sink's drain
   (at VBC, which follows VDD) and the bench's 1 Mohm: -20.9 uA of tail
   current from 1.80 to 1.62 V at the operating point (scratch op of the
   bias block and core alone, build/hp/dcprobe.sp).
3. **More VSD for the tail failed.** XRBC 1.25 and 1.5 times longer
   (scratch copies): 17.6 and 17.2 MHz/V at ff_cold. Cause: the VSD that
   the tail gains the cascode loses, so it passes more of the supply to
   the tail's drain (12 against 9 mV from 1.80 to 1.62 V); with twice the
   drop (and an L 2 cascode) the cascode left saturation at ss_hot, 1.62 V
   (DC tail current -100 uA from 1.80 V). Not kept: XRBC stays 11.4 um.
4. **A longer cascode failed.** L 1 and 2 um (twice and four times the
   width): the DC tail current change at ff_cold fell only from -20.9 to
   -16.3 and -14.6 uA, since the longer cascode's larger VSG takes VSD from
   the tail (0.24 and 0.22 V, deeper in triode); the L 2 cascode's gate
   (some 12 pF) is also too slow to wake. Not kept.
5. **Half the current density alone was short.** 44 fingers of 8/0.5 for
   the tail and the cascode (reference and copies alike): 17.1 MHz/V at
   ff_cold, 15.4 at ss_cold (scratch pushing runs).
6. **A narrower replica switch was a trim, not a cut.** XMPS 15 um (three
   fingers): 14.2 MHz/V at ff_cold, but it raises the tail's VSG at every
   supply (code 64 at ff_cold 7.6 MHz lower) and leans on the match of two
   different devices across the corners. Not kept.
7. **Fix: a 16/1 tail finger.** The tail is 44 fingers of 16/1 um (the
   old finger's W/L at half its current: VSG 0.73 against 0.78 V at
   ff_cold), the cascode 44 of 8/0.5; the reference leg 8 and 8 of the
   same fingers, and each 50 uA copy (XMP2 to XMP5) two 16/1 fingers; the
   filter's decap XCF stays 60/20 um (item 9). DC tail current from 1.80 to 1.62 V:
   -13.6 (tt), -14.0 (ss_hot), -17.2 (ss_cold), -14.4 uA (ff_cold), from
   -20.5, -23.9, -23.2 and -20.9. Pushing (`signoff sim signoff/banlo.toml
   pushing --corner C --out build/signoff/hp_pushing_C`, maxstep 5 ps as
   the bench now reads): 12.78 (tt), 11.68 (ss_hot), 14.27 (ss_cold),
   14.29 MHz/V (ff_cold), from 15.7, 13.9, 16.5 and 18.7 in CI. dco (`signoff
   sim signoff/banlo.toml dco --corner C --out build/signoff/hp_dco_C`): tt
   f(0) 2.1810, f(64) 2.3771, f(127) 2.6312 GHz, vpp_min 1.949 V, cml_vpp_min
   2.121 V, 9.58 mW; ss_hot f(0) 2.0573, f(127) 2.6099 GHz, vpp_min 1.738 V,
   cml_vpp_min 1.775 V, 7.11 mW; ss_cold vpp_min 1.840 V, cml_vpp_min
   2.183 V; ff_cold vpp_min 2.056 V, cml_vpp_min 1.992 V. bracket's binding
   cases (`--at vdd=1.62 --at temp=125` at ff_cold, `--at vdd=1.98 --at
   temp=-40` at ss_hot; build/signoff/hp_bracket_ff_hot_low,
   hp_bracket_ss_cold_high): f(0) 2.3352 GHz (row 2.36), f(127) 2.5905 GHz
   (row 2.52). Records: doc/runs/pushing/pushing_16x1_tail.txt. These runs
   had XCF at 20/20 um (item 9),
   which moves nothing at the operating point that they start from.
   Costs: the reference and copies carry about 1.5 pF more gate on VBP,
   the cascode 0.5 pF more on VBCF and the tail some 3.5 pF more on VBPF,
   so the bias leg's wake load is about 16 pF (10.7 before). What
   remains of the pushing at ff_cold is mostly outside the tail: the
   restorers (4.1 MHz/V), the bench's 1 Mohm (2.4) and the inputs' level
   (1.7) on the low side.
8. **Above the filters' corner the supply sensitivity is larger than at
   DC (open).** A 50 mV supply step with the filters closed (supply_step,
   `signoff sim build/hp/hp.toml supply_step --corner C --out
   build/signoff/hp_supply_step2_C`; doc/runs/pushing/supply_step.txt):
   -20.1 MHz/V at tt (1.80 to 1.75 V) and -14.0 MHz/V at ff_cold (1.98 to
   1.93 V), steady from 1 to 20 ns after the step, the tail's VSG held
   within 0.15 mV. At tt that is above the DC pushing (12.8 and 9.8 MHz/V),
   presumably because the filters keep the tail's gates on VDD, so the
   reference's replica switch, which cancels the core switch's drop at DC
   (item 2), no longer reaches the tail. Not fixed here; the terms were not
   run apart.
9. **A smaller VBP filter decap cost phase noise.** Failed: with the 16/1
   tail's gate (704 um2) counted into the filter, XCF was cut to 20/20 um;
   the model at ss_hot then read -112.19 dBc/Hz (stretch -112; -112.94
   before), its tail term -119.1 against -124.9 dBc/Hz, the tail's noise
   27.9 against 14.7 pA/sqrt(Hz) at 1 MHz (`signoff sim signoff/banlo.toml
   model --corner ss_hot -j 1 --out build/signoff/hp_model_ss_hot`). Cause:
   the filter's own resistor noise reaches the tail as gm/C, and the
   lower-overdrive 16/1 tail has the higher gm while the gate gave less
   capacitance than the decap it replaced. Fix: XCF back at 60/20 um.
   Final cells: the model at ss_hot -112.77 dBc/Hz (tail term -123.3,
   17.3 pA/sqrt(Hz); build/signoff/hp_model2_ss_hot); pushing 12.80 (tt),
   11.70 (ss_hot), 14.29 (ss_cold) and 14.33 MHz/V (ff_cold)
   (build/signoff/hp_pushing2_C; within 0.04 MHz/V of the runs with the
   smaller decap, which moves no operating point, so the dco and bracket
   runs stand); start-up at ss_hot t90 66.1 ns, final swing 1.679
   V, restored clock 37.4 ns (build/signoff/hp_startup2_ss_hot; 46.8 ns,
   1.787 V and 26.3 ns with the smaller decap; the datasheet's CI figures
   before the change 59.5 ns, 1.727 V and 34.9 ns at its worst corner).
   Sleep at ff, 125 C, 1.98 V: 6.31 uA (`signoff sim signoff/banlo.toml
   sleep --corner ff_cold --at vdd=1.98 --at temp=125 -j 1 --out
   build/signoff/hp_sleep_ff_hot_high`; 6.35 in CI). Not rerun on the final
   cells: bracket at its other conditions, the start-up at other corners,
   wake, prescale, monotonic, bankstep, the crossings.

## Bias and core: figures and history once beside the devices (D22)

Measured on the cells before the 16/1 tail (8/0.5 fingers, 22 in the
tail) unless named; each comment in cells/banlo_bias.spice and
cells/banlo_core.spice now gives only the reason for its size.

1. **XRBC was said to be 1.75 kohm (0.35 V).** By the kit's card
   (res_high_po, 325 ohm a square and a head of about 115 ohm) its 4.1
   squares are about 1.44 kohm at tt: 0.29 V at the leg's 200 uA (0.294 V at the
   EN-high operating point, scratch op at tt); at ss_hot (res high,
   125 C) the wake record's VBP less VBC is 0.346 V (0.8316 and 0.4857 V
   at 990 ns; doc/runs/wake/wake_ss_hot.txt), about 1.7 kohm.
2. **The leg's load was given as 2.2 pF within about 10 ns.** That
   predates the core's gate filters: the 200 uA leg pulls the two 0.35 pF
   decaps, the reference's and the tail's gates and, through the wake
   bypass, the filters' 6 and 2.5 pF, about 10.7 pF, and the tank starts
   about 22 ns after EN (wake record, ss_hot, code 127). With the 16/1 tail
   it is about 16 pF (estimate from the gate areas; the wake bench was
   not rerun).
3. Sleep: without their source switches the low-threshold copies (gate
   at VDD) leaked 0.4 to 0.6 uA each into VR, VOFF and VCMB at ff, 125 C,
   1.98 V; in sleep VOFF and VCMB fall under 7 mV and the block draws
   0.17 uA at ff, 125 C, 1.98 V (sleep bench).
4. Wake: the IBIAS node's kick at EN runs the leg up to 27% high; it
   relaxes with about 45 ns (wake bench, ss_hot, code 127).
5. VKP: 51 to 56 nA a keeper over the corners, 70 to 100 nA against an on
   pull-down; under mismatch the slowest of 128 bit-6 nodes takes about
   3.5 times the nominal 0.21 us; the off unit's parallel resistance is
   1.6 Mohm or more; C_off/C_u at ff_cold 0.3295 (0.327 at 54 nA). The ten
   16/4 fingers in series carry 2.04 to 2.23 uA over the corners (0.82 to
   0.89 of the ideal 2.5 uA in the kit's model). A replica of one nf=50
   device set VSG 21 mV high at ff_cold and 22 mV low at ss_cold, a factor
   2.2 in keeper current, hence 40 single fingers.
6. Core: the pair's loop gain at ss_hot, code 0, was 3.27 with the
   extracted bank (corecap). The fill: 11 fingers left 0.8% at each end of
   the bracket, 8 fingers 1.7%, 7 1.9%, with L re-centred each time; the
   drawn bank's C(127) is 272 fF on TN against 252 on TP. The tail
   filter's case (D11, item 1): the tail current's noise at 1 MHz was 111
   pA/sqrt(Hz) at ss_hot, 75% of it the IBIAS diode's, 19% its 200 uA
   sink's, 3% the reference fingers', about 58 MHz/mA, -106.8 dBc/Hz on its
   own; the resistor's noise at the gate about 4 nV/sqrt(Hz) at 125 C; the
   60/20 um decap gave 4.5 to 7 pF. The wake bypass: VBPF lagged VBP by 83
   mV at 30 ns, 6 mV at 100 ns and under 1 mV from 200 ns at ss_hot; the
   bypass's opening moved VBPF by -0.05 mV (ss_hot) and +0.5 mV (ff_cold),
   VBCF by about 1 mV; VBP sits at 0.87 V at ss, -40 C, 1.62 V. The timer
   opens the bypass about 0.35 us after EN at ss_hot and 0.26 us at
   ff_cold; the bias block's own wake starts with VBP 55 mV and VBC 148 mV
   off (wake bench, ss_hot).

## The drawn core (layout/banlo_core.py)

Figures from the core alone (coreac, signoff/core.toml: the core on bench
bias, 1.12 mA of tail current, the differential admittance at 2.44 GHz) on
the extraction that `signoff extract signoff/core.toml banlo_core` makes,
and from the whole circuit (dco at tt, `signoff sim`, scratch runs) with
the drawn bank's extraction in both.

1. **The tail filters had no place among the tank's devices.** The core's
   schematic carried the tail and cascode gate filters (three 800 kohm
   res_high_po resistors of 800 um, 10 pF of decaps) and their wake bypass
   and timer. Fix: they moved, unchanged, to a block of their own,
   banlo_tailfilter (cells/banlo_tailfilter.spice), between the bias block
   and the core, with its own minimum EN inverter for the timer's
   discharge device (it had used the core's ENB). The dco at tt gave the
   same figures before and after (f(0) / f(127) 2.18102 / 2.63117 GHz
   with the old wire loads in place, against 2.181 / 2.6313 in CI on
   c45a001; scratch). The core's drawn cell is the pair, fill, tail,
   cascode, switch and inverter, the CT decoupling and the straps.
2. **NC reached only the tail's left-hand drains.** Failed: LVS split the
   tail's drain net in three. Cause: the tail's drain bar (met2) was drawn
   to the cascode's right-hand end, and the cascode row is 22 um narrower
   than the tail's. Fix: the bar runs the tail's whole width.
3. **Latch-up spacing (Magic's LU.3).** Failed: 59 places where a p-diffusion
   lay over 15 um from an n-tap: the middle of the 57 um tail, the 35 um
   cascode and the 18.5 um decap, with taps only at the well ends. The
   kit's KLayout deck does not check it. Fix: an n-tap strip over the
   tail's and the cascode's gate bars (tap and li only, joined to the end
   columns, so that the CT bar can cross it on met1), a column at each
   side of the enable switch, and one at the decap's far end.
4. **Contacts at the tap joints.** Failed: the guard ring's four sides
   overlapped at the corners (licon and mcon arrays drawn twice: not
   rectangles), and abutting tap pieces each kept their li 0.035 um in
   (0.07 um gaps, li.3). Fix: the ring's vertical sides run between the
   horizontal ones, every tap piece's li covers the whole tap, and mcons
   sit 0.1 um in, so that two abutting pieces' mcons are 0.2 um apart.
5. **npc of the inverter's two gate contacts 0.16 um apart** (npc.2, 0.27):
   the NMOS's gate contact above its diffusion faced the PMOS's below its
   own. Fix: the NMOS 0.2 um lower.
6. **The core's row on the bias block counted as a schematic row.** The
   first coreac biased the drawn core with banlo_bias and banlo_tailfilter;
   in the analog configuration a row whose bench holds an undrawn block is
   "met on the schematic", which fails. Fix: the bench biases the core on
   its own: a servo on the tail gate sets 1.12 mA into CT (the bias
   block's figure at tt) and the cascode gate sits 0.30 V under it. C a
   side 328.77 fF on bench bias against 328.79 on the bias block at tt
   (scratch).
7. **The straps and the core's wiring came to 43 fF a side** against the 40
   fF estimate they replace: TP 36.0 fF and TN 35.3 fF to VSS and 2.65 fF
   TP-TN in the extraction; C a side 420.6 fF (extracted) against 377.9
   (schematic, no wire load) at tt, 413.3 / 370.7 at ss_hot, 421.2 / 378.4
   at ff_cold (coreac, 7 fill fingers).
8. **The extracted core's fill loses less than its schematic.** Magic
   extracts the fill as 7 devices of one finger each; the kit's model of
   one nf=7 device gives it about 0.21 mS a side more loss: the core's
   conductance a side -7.88 mS extracted against -7.67 on the schematic
   (coreac, tt), and -7.88 on the schematic with the fill written as 7
   single fingers (scratch). The pair's perimeter figures and its fingers
   written one by one changed nothing (-7.67 both, scratch). With less
   loss the tank swings more at code 127 (2.39 against 2.23 V pp at tt),
   and the swing's capacitance (D20) brings f(127) down: 2.594 GHz against
   2.631 on the schematic with the 40 fF loads, while f(0) moved only from
   2.181 to 2.178 (dco, tt, scratch). The span f(127)/f(0) fell from 1.206
   to 1.191: see the frequency plan on the drawn core.

## Frequency plan on the drawn core

1. **f(127) at tt 2.594 GHz against the typical curve's 2.62 (5.33 nH,
   7 fill fingers, extracted core and bank).** The bracket's ends were
   2.3237 GHz at code 0 (ff, 125 C, 1.62 V: 36 MHz inside 2.36) and 2.5597
   GHz at code 127 (ss, -40 C, 1.98 V: 40 MHz inside 2.52). Lifting f(127)
   at tt by L alone leaves f(0) at the ff corner about 13 MHz inside.
   Cause: item 8 above; the typical row, not the bracket, binds the top of
   the curve (f(127) at tt must reach 2.62 GHz while f(127) at the ss
   corner need only reach 2.52). Fix: less fixed capacitance, so that the
   bank's share of the tank widens the span, and L re-centred once on it.
   Trial runs (scratch, dco at tt and the bracket's two binding ends):

   | fill fingers a side, L_half | f(0) / f(127) at tt, GHz | f(0) ff 125 C 1.62 V | f(127) ss -40 C 1.98 V | f(127) tt over f(0) ff |
   |---|---|---|---|---|
   | 7, 5.33 nH | 2.1780 / 2.5942 | 2.3237 | 2.5597 | 1.1164 |
   | 5, 5.33 nH | 2.2397 / 2.6931 | 2.3883 | 2.6602 | 1.1276 |
   | 4, 5.33 nH | 2.2723 / 2.7481 | 2.4232 | 2.7159 | 1.1341 |
   | 4, 5.84 nH | 2.1695 / 2.6229 | 2.3126 | 2.5900 (ss, 125 C, 1.98 V) | 1.1342 |
   | 4, 5.82 nH | 2.1733 / 2.6275 | 2.3167 | 2.5946 (ss, 125 C, 1.98 V) | 1.1342 |

   Four fingers (TP 4 x 4/1, TN 4 x 3.66/1; the core's capacitance a side
   328.8 fF at tt) and L_half 5.82 nH read f(127) at tt 7.5 MHz over 2.62
   GHz in the dco bench's window, f(0) at the ff corner, 125 C, 1.62 V
   43.3 MHz under 2.36 GHz and the worst f(127), now at ss, 125 C, 1.98 V,
   74.5 MHz over 2.52 GHz (bracket, all twelve ends, scratch). The larger L
   raises the tank's parallel resistance: the small-signal loop gain at
   ss_hot, code 0 is 3.58 (corecap, extracted core and bank) against 3.26
   before (R9).
2. **The windows read f(127) about 7 MHz high on the drawn core.** Failed:
   the settle bench (110 ns, `make settle`, 5.82 nH) gave f(127) at tt
   2619.89 MHz settled, 0.1 MHz under the typical row's 2.62 GHz, while the
   dco bench's window (8 periods from 6 ns) read 2627.5; the window's error
   at code 127 was 6.8 MHz at tt and 8.0 MHz at ss_hot (16 periods from 6
   ns), against about 2 MHz on the earlier core (D8). Code 0 reads within
   0.2 MHz and code 64 within 1.1 MHz. Cause: at code 127 the tank's swing
   still grows by about 1% after 6 ns (2.621 V pp over 6 to 15 ns, 2.644
   from 100 ns, tt), and the swing's capacitance (D20) takes f(127) down
   with it; most of it is over by 40 ns (the 64-period figure from 40 ns is
   within 0.1 MHz of the final one). A tail of 40 fingers (1.0 mA) did not
   shorten it: 6.6 MHz at tt (settle, scratch). Fix: L_half set on the
   settled figure, 5.79 nH (+0.26% in frequency on 5.82): f(127) at tt
   2.6345 GHz in the window, 2626.8 MHz settled (6.8 MHz over 2.62; the
   window's error 6.9 MHz at tt and 8.0 at ss_hot, `make settle`);
   f(0) at the ff corner, 125 C, 1.62 V 2.3228 GHz (37.2 MHz under 2.36);
   the worst f(127) 2.6015 GHz in the window at ss, 125 C, 1.98 V, about
   73 MHz over 2.52 settled (bracket and dco, all corners, scratch runs of
   the committed design; `make settle` recorded on it in
   doc/runs/durations/settle_make.txt). The bracket's code-0 end, 37 MHz
   inside, misses the 40 MHz aim: with four fill fingers the settled span
   f(127, tt) over f(0, ff 125 C 1.62 V) is about 1.131, and the typical
   row binds the top end; 40 MHz at code 0 (about 5.80 nH) would leave the
   typical f(127) about 4 MHz over 2.62 GHz settled, inside the windows'
   own scatter (the 5 ps step reads 0.5 to 1 MHz low, D21). 5.79 nH splits
   the two: 37 MHz and 6.8 MHz.

3. **Pushing over 20 MHz/V at ss_cold.** Failed: CI on 52c33ac gave 21.2
   MHz/V at ss_cold and 20.2 at ff_cold (limit 20), against 11.7 to 14.3
   before the core was drawn; the low half of the supply range (1.62 to
   1.80 V) binds. Cause: with 4 fill fingers and L_half 5.79 nH the swing's
   capacitance is a larger share of the tank, and at ss_cold the tank on
   its 1.1 mA tail is voltage-limited, so the tail current moves f more;
   the benches' reference then had 1 Mohm beside its 50 uA source, so the
   reference itself rose about 1 uA per volt of supply and the tail copied
   it (that resistor alone gave 2.4 MHz/V at ff_cold on the earlier core,
   pushing by path, item 2). Fix: the reference is specified as a source
   of 20 Mohm or more (a cascoded current source; datasheet, operating
   conditions), and every bench that applies it has 20 Mohm beside the 50
   uA: 16.0 (tt), 14.2 (ss_hot), 18.8 (ss_cold) and 17.2 (ff_cold) MHz/V
   (doc/runs/pushing/pushing_ref20meg.txt), the circuit unchanged. A
   smaller tail was not taken: a 36-finger tail gave 14.7 MHz/V at
   ss_cold but left the small-signal loop gain at ss_hot, code 0 at 3.16
   against R9's 3 (scratch, 5.82 nH).

## The model on the drawn core

Figures from `make model` on the drawn core (fill 4 fingers, L_half 5.79
nH, the reference from 20 Mohm; doc/runs/model/) unless named; scratch
runs at 5.82 nH with the former 1 Mohm beside the reference.

1. **The model's error grew from 0.18% to 0.64%** (model_agreement, limit
   1%: met). At the fit codes themselves: -0.44% at code 127 at tt, +0.64%
   at code 0 at ss_hot. Cause, in part: the whole circuit's window reads
   f(127) about 7 MHz high (frequency plan on the drawn core, item 2), and
   the model's core runs and whole runs settle differently within it: the
   same model with both windows from 30 ns (scratch, tt, 5.82 nH) gave
   -0.16% at code 127 and 0.29% worst.
2. **The monotonic bench's variant misses its 1% (open).** Failed:
   model_variant_agreement 1.059% at ss_cold (0.953 tt, 0.961 ss_hot, 0.960
   ff_cold). Cause: the variant leaves out the bank's swing term (-9.7 fF a
   side at code 127, about 0.5% in frequency), on top of item 1. Tried
   (scratch, 5.82 nH): a tail of 40 fingers (1.0 mA) 1.040% at ss_cold; a
   tail of 36 fingers (0.9 mA) 0.977% at ss_cold (0.855% at tt), but the
   small-signal loop gain at ss_hot, code 0 falls to 3.16 against R9's 3
   (corecap), a margin of 5% for start-up at the slow, hot corner; windows
   from 30 ns in the model (core and whole runs)
   0.67% at tt, which would add about 800 s to CI (the model bench's whole
   runs and the monotonic bench's 84 samples of core runs). Listed in
   signoff/pending with its figure; the full model, which the locked row
   judges, is within 0.64%.
3. **F rose from 8.3 to 9.9 at ss_hot** (phase-noise estimate). Cause:
   with the fill extracted finger by finger its noise share falls from 1.7%
   to 0.25% of the tank's, so the rest counts as active (the same with a
   hand-flattened schematic, scratch); and the tail's term rose from -123.3
   to -120.0 dBc/Hz as df/dI_tail grew with the swing's share of the tank.
   phase_noise -112.0 dBc/Hz at ss_hot (limit -105: met); the stretch
   -112 is missed by 0.03 dB (-111.97, CI on af6544a).
4. **CI over its budget again with the drawn core (open).** Failed: the
   clean-clone CI run on 6b00d6a took 14,448 s of processor time and 38
   minutes (doc/runs/ci/record_6b00d6a.txt), against 11,054 s and 30
   minutes on c45a001. The whole-circuit benches' runs grew by 35 to 65%
   (dco 338 to 557 s, bracket 788 to 1116, prescale 1802 to 2753, startup
   1169 to 1818), the bank's and the blocks' own benches by 0 to 8%. A
   single dco run at tt with the drawn core's first cut (7 fill fingers,
   5.33 nH) had taken 87.5 s against 81 to 83 s on the schematic (scratch),
   so the growth is not the extraction's device count alone; the larger
   swing and its sharper troughs on 4 fingers and 5.79 nH were not run
   apart from it. CI on af6544a (the reference from 20 Mohm) took 15,082 s
   and 40 minutes (doc/runs/ci/record_af6544a.txt); CI on 0f9068d, with
   the same figures, 21,059 s and 55 minutes (doc/runs/ci/record_0f9068d.txt),
   every bench's runs about 40% longer, the Icarus self-test and the flow,
   which no change touched, among them.
5. **`make model` stops before it copies its records (open).** Failed: with
   model_variant_agreement missed, `signoff sim` exits 1, the recipe's pipe
   into tee fails and make stops before the per-corner copies into
   doc/runs/model/. The records of the run with the reference from 20 Mohm
   were copied with the recipe's own cp lines from that run's
   folder. Fix not made: the recipe should copy before it returns the
   run's status.
