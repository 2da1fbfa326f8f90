settle: whole DCO at codes 0, 64 and 127, TEST low: the frequency benches' windows against a long run
* The dco, bracket and pushing benches start from the operating point with
* EN high and read the frequency over 16 periods from a start time (and the
* dco bench its swings, trough and power over a window after it). This bench
* runs the same start for 110 ns at each of codes 0, 64 and 127 (bracket:
* 0 and 127; pushing: 64; dco: all three) and prints, code C:
*   f_cC_fromTns_mhz    the frequency over 16 periods from T ns, T = 4, 5,
*                       6, 7, 8, 10 (10 is the windows' start before D14)
*   err_cC_fromTns_mhz  that less f_cC_final_mhz (0.1 LSB is about 0.27 MHz)
*   f_cC_mid_mhz        the frequency over 64 periods from 40 ns
*   f_cC_final_mhz      the frequency over 64 periods from 75 ns (the
*                       long run's final value; 150 ns runs before read it
*                       from 110 ns: doc/runs/settle.txt, code 64)
*   vpp_cC_fromTns, cml_cC_fromTns, trough_cC_fromTns_v, p_cC_fromTns_mw
*                       differential tank swing, OUTP-OUTN swing, smallest
*                       single-ended tank voltage and supply power over
*                       T to T+9 ns, T = 5, 6, 8, 10, and over 100-109 ns
*                       (T = 100: the long run's final value)
* Run at tt and ss_hot (make settle); no row uses it. It takes about 20
* minutes a corner (three 110 ns transients).
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=64 test=0 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
.include $ROOT/benches/lib/seed_from_noise.ctl
alterparam en0 = 1
foreach c 0 64 127
  alterparam code = $c
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN) v(OUTP) v(OUTN) i(VDD) v(VDD)
  tran 3p 110n 0 3p
  let vd = v(TP)-v(TN)
  let vo = v(OUTP)-v(OUTN)
  * the long run's final frequency, and a mid-run one to show the drift
  * (vector names apart from the node names TP and TN)
  let tfa = 0
  let tfb = 0
  meas tran tfa when vd=0 rise=1 td=75n
  meas tran tfb when vd=0 rise=65 td=75n
  let pf = tfb-tfa
  let tma = 0
  let tmb = 0
  meas tran tma when vd=0 rise=1 td=40n
  meas tran tmb when vd=0 rise=65 td=40n
  let pm = tmb-tma
  if pf le 0 | pm le 0
    echo "error: no final frequency at code $c"
    quit 1
  end
  let ff = 64/pf/1e6
  let fm = 64/pm/1e6
  echo "f_c{$c}_final_mhz = $&ff"
  echo "f_c{$c}_mid_mhz = $&fm"
  foreach t0 4 5 6 7 8 10
    let tds = $t0*1e-9
    let ta = 0
    let tb = 0
    meas tran ta when vd=0 rise=1 td=$&tds
    meas tran tb when vd=0 rise=17 td=$&tds
    let pw = tb-ta
    if pw le 0
      echo "error: no frequency from $t0 ns at code $c"
      quit 1
    end
    let fw = 16/pw/1e6
    let err = fw-ff
    echo "f_c{$c}_from{$t0}ns_mhz = $&fw"
    echo "err_c{$c}_from{$t0}ns_mhz = $&err"
  end
  foreach t0 5 6 8 10 100
    let tw0 = $t0*1e-9
    let tw1 = tw0+9e-9
    meas tran dmax max vd from=$&tw0 to=$&tw1
    meas tran dmin min vd from=$&tw0 to=$&tw1
    meas tran tpmin min v(TP) from=$&tw0 to=$&tw1
    meas tran tnmin min v(TN) from=$&tw0 to=$&tw1
    meas tran omax max vo from=$&tw0 to=$&tw1
    meas tran omin min vo from=$&tw0 to=$&tw1
    meas tran idd avg i(VDD) from=$&tw0 to=$&tw1
    meas tran vsup avg v(VDD) from=$&tw0 to=$&tw1
    let vpp = dmax-dmin
    let cml = omax-omin
    let trough = tpmin
    if tnmin < tpmin
      let trough = tnmin
    end
    let pmw = -idd*vsup*1e3
    echo "vpp_c{$c}_from{$t0}ns = $&vpp"
    echo "cml_c{$c}_from{$t0}ns = $&cml"
    echo "trough_c{$c}_from{$t0}ns_v = $&trough"
    echo "p_c{$c}_from{$t0}ns_mw = $&pmw"
  end
end
.endc
.end
