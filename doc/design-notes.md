# Banlo design notes

Each design failure met while building the first circuit: what failed, its
cause, its fix. Figures are schematic simulations (ngspice 45, SKY130
continuous models) from the bench named; "scratch" marks a probe deck that is
not kept.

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
   inside (bracket, ss_hot and ff_cold, doc/runs/bracket_ss_hot.txt and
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
2. **Keeper reference.** The bank's keeper is a 0.42/0.15 PMOS at 20 nA; the
   VKP replica is 25 such fingers at 0.5 uA from a long NMOS copy of IBIAS,
   which stays in saturation down to VKP = 0.3 V (ss_cold).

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
