sleep: whole DCO asleep (EN low), supply current beyond the reference
* EN is held low for the whole run (its edge is placed after the stop
* time); TEST low and high, codes 0 and 127. The current is read from a
* transient, never from an operating point: a failed operating point
* silently becomes a transient one, and the average late in a 100 ns
* transient is then a settling current, not a false zero.
* Figures (uA): sleep_t<T>_c<C>_ua for each state and sleep_ua, the worst of
* the four: the VDD source's current (it feeds the macro, the 50 uA IBIAS
* source and that source's 1 Mohm) less the 50 uA reference, averaged over
* 60-100 ns. The reference's 1 Mohm (about 1 uA) stays counted.
* Code 0 switches every bank unit in: every keeper faces an on pull-down;
* code 127 leaves every switch node to its keeper. TEST high enables the
* prescaler and would enable the restorers' output stages.
* No start-up seed: nothing oscillates (sig = 0).
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=0 test=0 ten=1 sig=0
.include $ROOT/benches/lib/banlo_top.spice
.control
option klu
setplot const
let worst = -1e30
let nrun = 0
* runs: T*1000 + C
* no seed: its samples would only add breakpoints (one every 100 ps)
alterparam seedts = 50n
foreach s 0 127 1000 1127
  if $s < 1000
    alterparam test = 0
    alterparam code = $s
    set tlev = 0
    set clev = $s
  else
    alterparam test = 1
    let cc = $s - 1000
    alterparam code = $&cc
    set tlev = 1
    set clev = $&cc
  end
  reset
  * reset drops the save list: name the vectors again
  save i(VDD) v(VDD) v(EN) v(xdut.voff) v(xdut.vkp) v(xdut.vbp)
  tran 1n 100n 0 1n
  * sentinels: a failed meas keeps the old value, so each is checked
  let idd = 1e30
  let ven = 1e30
  let vsup = 1e30
  meas tran idd avg i(VDD) from=60n to=100n
  meas tran ven max v(EN) from=0 to=100n
  meas tran vsup avg v(VDD) from=60n to=100n
  if idd > 1e29
    echo "error: sleep current not measured (T=$tlev, code $clev)"
    quit 1
  end
  if vsup > 1e29
    echo "error: supply not measured (T=$tlev, code $clev)"
    quit 1
  end
  if ven > 0.1
    echo "error: EN not low through the run (T=$tlev, code $clev)"
    quit 1
  end
  * the VDD source's current flows into its + terminal: the load draws -i
  let ua = -idd*1e6 - 50
  let voff = v(xdut.voff)[length(v(xdut.voff))-1]
  let vkp = v(xdut.vkp)[length(v(xdut.vkp))-1]
  let vbp = v(xdut.vbp)[length(v(xdut.vbp))-1]
  echo "sleep_t{$tlev}_c{$clev}_ua = $&ua"
  echo "voff_t{$tlev}_c{$clev}_v = $&voff"
  echo "vkp_t{$tlev}_c{$clev}_v = $&vkp"
  echo "vbp_t{$tlev}_c{$clev}_v = $&vbp"
  if ua > const.worst
    let const.worst = ua
  end
  let const.nrun = const.nrun + 1
end
setplot const
if nrun < 4
  echo "error: only $&nrun of 4 sleep runs"
  quit 1
end
echo "sleep_ua = $&worst"
.endc
.end
