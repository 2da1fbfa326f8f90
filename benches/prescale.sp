prescale: whole DCO, TEST high, codes 0 and 127: DIV16 against the tank
* The post script (benches/post/banlo_wave.py prescale) counts the tank's
* rising zero crossings in each DIV16 period from 8 ns on (17 or more DIV16
* edges, 16 or more periods: 150 ns at code 0, 125 ns at code 127) and prints count_err, the
* largest deviation from 16 of the two codes. DIV16 drives 50 fF. Each run
* starts from the operating point with EN high (the start-up from sleep is
* the startup bench's); the seed is the tank's own noise level, sized from
* .noise.
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
.param code=0 test=1 ten=1n sig=1u
.include $ROOT/benches/lib/banlo_top.spice
.control
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/lib/seed_from_noise.ctl
alterparam en0 = 1
foreach c 0 127
  alterparam code = $c
  reset
  * reset drops the save list: name the vectors again
  save v(TP) v(TN) v(DIV16) v(VDD)
  * maxstep 5 ps (T/77 at 2.6 GHz): the figure is a count of edges, not a
  * frequency (the frequency benches keep 3 ps for their accuracy).
  * long enough for 17 DIV16 edges after 8 ns: code 0 runs at 2.0 GHz or
  * more at every corner (150 ns: 17 prescaler periods at 2.03 GHz), code 127
  * at 2.5 GHz or more (125 ns: 18)
  if $c = 0
    tran 5p 150n 0 5p
  else
    tran 5p 125n 0 5p
  end
  let vd = v(TP)-v(TN)
  let div16 = v(DIV16)
  wrdata prescale_code{$c}.dat vd div16
  meas tran vsup avg v(VDD) from=8n to=125n
end
echo "t_from = 8e-9" > prescale.params
echo "vdd = $&vsup" >> prescale.params
.endc
.end
