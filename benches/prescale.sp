prescale: whole DCO, TEST high, codes 0 and 127: DIV16 against the tank
* The post script (benches/post/banlo_wave.py prescale) counts the tank's
* rising zero crossings in each DIV16 period from 8 ns on (8 or more
* periods, the deck's `periods` below) and prints count_err, the largest
* deviation from 16 of the two codes, the edges and the periods it counted.
* Length (D14): 8 DIV16 periods (128 tank edges) after 8 ns. The 150/125 ns
* runs before (16 or more periods; doc/runs/durations/prescale.txt) counted
* exactly 16 in every period at every locked corner. Each run starts from
* the operating point with EN high (the start-up from sleep is the startup
* bench's, where the restored clock is full swing 18 to 35 ns after EN;
* from this operating point the tank is grown by about 5 ns), and the
* restored clock is steady after it, so a divider that misses an edge at
* that clock misses it in every few periods, not once late in a run. DIV16
* drives 50 fF. The seed is the tank's own noise level, sized from .noise.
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
  * maxstep 5 ps (T/77 at 2.66 GHz): the figure is a count of edges, not a
  * frequency. At 8 ps the start-up benches read the tank's growth from the
  * seed 5 ns late (benches/lib/startup_runs.ctl), so the divider is not
  * judged at that step either, although at ss_cold it counted as at 5 ps.
  * long enough for 10 DIV16 edges after 8 ns (the first may come a whole
  * DIV16 period after 8 ns, the last window closes half a tank period after
  * an edge): code 0 runs at 2.03 GHz or more at every locked corner (7.9 ns
  * a DIV16 period: 8 + 10 x 7.9 = 87 ns, run 88 ns), code 127 at 2.5 GHz or
  * more (6.4 ns: 72 ns)
  if $c = 0
    tran 5p 88n 0 5p
  else
    tran 5p 72n 0 5p
  end
  let vd = v(TP)-v(TN)
  let div16 = v(DIV16)
  wrdata prescale_code{$c}.dat vd div16
  meas tran vsup avg v(VDD) from=8n to=72n
end
echo "t_from = 8e-9" > prescale.params
echo "vdd = $&vsup" >> prescale.params
echo "periods = 8" >> prescale.params
.endc
.end
