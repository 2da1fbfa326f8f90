dco: whole DCO, steady state at codes 0, 64 and 127 with TEST low
* Figures: vpp_min (smallest steady differential tank swing of codes 0, 64,
* 127), p_mw (supply power at code 64), f_code*_ghz, cml_vpp_min (smallest
* OUTP-OUTN swing into the PLL divider's latch pair, codes 0, 64, 127),
* trough_min_v (the smallest single-ended tank voltage, TP or TN, of codes
* 0, 64, 127: how deep the pair's on-device is driven into triode; D5),
* seed_ua (the start-up seed's sigma, from the tank's .noise).
* Steady state: each run starts from the operating point with EN high (the
* bias settled; the start-up from sleep is the startup bench's) and the seed
* starts the tank. Frequency and tank swing: the window of
* benches/lib/freq_window.ctl (8 periods from 6 ns, swing over 6-10 ns,
* maxstep 5 ps; its reading errors are given there). The off units' nodes
* take their level under swing after the tank starts, so code 127 reads
* about 2 MHz above a 110 ns run (settle bench). CML swing, trough and
* power over the same 6-10 ns (power: VDD current averaged, times VDD; the
* 50 uA reference is drawn from VDD and counted). The TEST-high shift of
* R6 (code 64, TEST high less low) is the testshift bench's, in make review.
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=0 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
* steady state: start from the operating point with EN high (the seed is
* sized above with EN low)
alterparam en0 = 1
setplot const
let vppmin = 100
let cmlmin = 100
let troughmin = 100
let f0 = 0
let f64 = 0
let f127 = 0
let p_mw = 0
foreach c 0 64 127
  alterparam code = $c
  set fw_run = "code $c"
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN) v(OUTP) v(OUTN) i(VDD) v(VDD)
.include $ROOT/benches/lib/freq_window.ctl
  let vo = v(OUTP)-v(OUTN)
  meas tran tpmin min v(TP) from=6n to=10n
  meas tran tnmin min v(TN) from=6n to=10n
  meas tran omax max vo from=6n to=10n
  meas tran omin min vo from=6n to=10n
  meas tran idd avg i(VDD) from=6n to=10n
  meas tran vsup avg v(VDD) from=6n to=10n
  let fg = fw_f/1e9
  let vpp = fw_vpp
  let cml = omax-omin
  let trough = tpmin
  if tnmin < tpmin
    let trough = tnmin
  end
  echo "f_run{$c}_ghz = $&fg"
  echo "vpp_run{$c} = $&vpp"
  echo "cml_vpp_run{$c} = $&cml"
  echo "trough_run{$c}_v = $&trough"
  if vpp < const.vppmin
    let const.vppmin = vpp
  end
  if cml < const.cmlmin
    let const.cmlmin = cml
  end
  if trough < const.troughmin
    let const.troughmin = trough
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
end
setplot const
echo "f_code0_ghz = $&f0"
echo "f_code64_ghz = $&f64"
echo "f_code127_ghz = $&f127"
echo "vpp_min = $&vppmin"
echo "cml_vpp_min = $&cmlmin"
echo "trough_min_v = $&troughmin"
echo "p_mw = $&p_mw"
.endc
.end
