dco: whole DCO, steady state at codes 0, 64 and 127 with TEST low, and code 64 with TEST high
* Figures: vpp_min (smallest steady differential tank swing of codes 0, 64,
* 127, TEST low), p_mw (supply power at code 64, TEST low), f_code*_ghz,
* f_test_shift_mhz (code 64, TEST high less TEST low; R6), cml_vpp_min
* (smallest OUTP-OUTN swing into the PLL divider's latch pair, codes 0, 64,
* 127), trough_min_v (the smallest single-ended tank voltage, TP or TN, of
* codes 0, 64, 127: how deep the pair's on-device is driven into triode;
* D5), seed_ua (the start-up seed's sigma, from the tank's .noise).
* Steady state: each run starts from the operating point with EN high (the
* bias settled; the start-up from sleep is the startup bench's) and the seed
* starts the tank. The off units' nodes take their level under swing after
* the tank starts: at code 127 the window reads 1.1 to 1.9 MHz above a 110
* ns run (0.4 to 0.7 LSB), at codes 0 and 64 within 0.2 MHz (settle bench,
* see below). Frequency: differential rising zero crossings over 16 periods after
* 10 ns, maxstep 3 ps (under T/100 at 2.8 GHz). Swings: peak-to-peak over
* 10-19 ns. Power: VDD current averaged over 10-19 ns, times VDD (the 50 uA
* reference is drawn from VDD and counted).
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=0 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
* steady state: start from the operating point with EN high (the seed is
* sized above with EN low). Window against a 110 ns run (settle bench at tt
* and ss_hot, doc/runs/durations/settle.txt): 16 periods from 10 ns read
* within 0.20 MHz of it at codes 0 and 64, but 1.12 MHz (tt) and 1.86 MHz
* (ss_hot) high at code 127, whose frequency still falls at 100 ns (the
* switched-out units' nodes settle under swing through their keepers); an
* earlier window reads higher, so the window is not moved (D14; open)
alterparam en0 = 1
setplot const
let vppmin = 100
let cmlmin = 100
let troughmin = 100
let f0 = 0
let f64 = 0
let f127 = 0
let f64t = 0
let p_mw = 0
* runs 0, 64, 127 with TEST low, then 64 with TEST high (given as 1064)
foreach c 0 64 127 1064
  if $c = 1064
    alterparam code = 64
    alterparam test = 1
  else
    alterparam code = $c
    alterparam test = 0
  end
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN) v(OUTP) v(OUTN) i(VDD) v(VDD)
  tran 3p 20n 0 3p
  let vd = v(TP)-v(TN)
  let vo = v(OUTP)-v(OUTN)
  meas tran ta when vd=0 rise=1 td=10n
  meas tran tb when vd=0 rise=17 td=10n
  meas tran dmax max vd from=10n to=19n
  meas tran dmin min vd from=10n to=19n
  meas tran tpmin min v(TP) from=10n to=19n
  meas tran tnmin min v(TN) from=10n to=19n
  meas tran omax max vo from=10n to=19n
  meas tran omin min vo from=10n to=19n
  meas tran idd avg i(VDD) from=10n to=19n
  meas tran vsup avg v(VDD) from=10n to=19n
  let per = tb-ta
  if per le 0
    echo "error: no frequency at run $c"
    quit 1
  end
  let fg = 16/per/1e9
  let vpp = dmax-dmin
  let cml = omax-omin
  let trough = tpmin
  if tnmin < tpmin
    let trough = tnmin
  end
  echo "f_run{$c}_ghz = $&fg"
  echo "vpp_run{$c} = $&vpp"
  echo "cml_vpp_run{$c} = $&cml"
  echo "trough_run{$c}_v = $&trough"
  if $c < 1000
    if vpp < const.vppmin
      let const.vppmin = vpp
    end
    if cml < const.cmlmin
      let const.cmlmin = cml
    end
    if trough < const.troughmin
      let const.troughmin = trough
    end
  end
  if $c = 0
    let const.f0 = fg
  end
  if $c = 64
    let const.f64 = fg
    let const.p_mw = -idd*vsup*1e3
  end
  if $c = 127
    let const.f127 = fg
  end
  if $c = 1064
    let const.f64t = fg
  end
end
setplot const
let shift = (f64t-f64)*1e3
echo "f_code0_ghz = $&f0"
echo "f_code64_ghz = $&f64"
echo "f_code127_ghz = $&f127"
echo "f_test_shift_mhz = $&shift"
echo "vpp_min = $&vppmin"
echo "cml_vpp_min = $&cmlmin"
echo "trough_min_v = $&troughmin"
echo "p_mw = $&p_mw"
.endc
.end
