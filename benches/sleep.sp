sleep: whole DCO asleep (EN low), supply current beyond the reference, and each block's share
* EN is held low for the whole run. The four sleep states are TEST low and
* high at codes 0 and 127; the figure sleep_ua is the worst of the four.
* Two circuits run side by side in each run:
*  - the macro itself (cells/banlo_dco.spice in the harness below, fed by
*    VDD): sleep_t<T>_c<C>_ua, VDD's current (the macro, the 50 uA IBIAS
*    source and that source's 20 Mohm) less the 50 uA reference. The
*    reference's 20 Mohm stays counted;
*  - a bench copy of banlo_dco's wiring (below; the same blocks on the same
*    input pins, its own supply VDDC) with a zero-volt sense source in each
*    block's supply: each block's share, <block>_t<T>_c<C>_ua, and their sum
*    blocks_sum_t<T>_c<C>_ua with the copy's reference resistor. The sum
*    must equal the macro's own figure within 1% + 0.02 uA
*    (blocks_vs_macro_t<T>_c<C>_ua prints the difference), else the run
*    fails: the copy has drifted from cells/banlo_dco.spice or a block
*    bypasses its sense source. The bank has no VDD pin: its current is
*    the drivers' (ON pins) and the bias block's (VOFF, VKP).
* States: two runs, TEST low at code 0 and TEST high at code 127; the other
* two are composed from the blocks' shares, exactly: TEST reaches only the
* restorers and the divider (group A: restorers, div16, clkdummy), and the
* code only the drivers and through them the bank (whose off nodes load
* VOFF in the bias block); the restorers and the CML see the tank only
* through MIM couplers, so no DC path joins the groups. A state's current
* is A(TEST) + B(code), B the rest (bias, core, drivers, CML, the reference
* resistor): sleep_t0_c127_composed_ua = A(T0) + B(C127) and
* sleep_t1_c0_composed_ua = A(T1) + B(C0). Four direct states, run before
* this bench was shortened (ff, 125 C, 1.98 V, the design of D9's fix),
* gave A within 0.0002 uA between codes and B within 0.0015 uA between
* TEST levels.
* In sleep the drivers hold every ON pin high (banlo_drivers): every bank
* unit is in at either code, its switch nodes at VSS; the code changes only
* which driver devices carry the leakage.
* Reading: every current is the operating point's (the transient's first
* point), and the 6 ns transient that follows (1 ns steps) proves that
* point a settled state: the run fails unless VOFF moves by less than 1 mV
* over 1-6 ns (a state still settling, VOFF charging its decap from a
* leakage of a few uA, moves it by about 1 mV/ns) and the VDD current's
* mean over 1-6 ns (sleep_mean_t<T>_c<C>_ua) agrees with the operating
* point's within 5% + 0.3 uA: a failed operating point that silently became
* a transient one is caught there. That band is
* wide because of the load: the PLL divider's latch pair (the CML's load,
* on its own supply VDDL) runs free at its self-oscillation while the CML is
* off and its clock gates hang on OUTP/OUTN, which puts up to +-1.5 uA of
* ripple at GHz on the CML's supply current (tt, -40 C, 1.62 V, scratch
* probe of this deck); a 5 ns mean of it differed from the operating point
* by up to 0.31 uA over the 16 supply and temperature ends (tt, 125 C,
* 1.98 V; a run of this bench that read the mean), while 10 ns and 50 ns
* means differed by 0.03 uA (scratch, the same probe). The operating point
* holds no ripple: the divider's DC current is drawn from VDDL.
* Harness: as benches/lib/banlo_top.spice (1 kohm logic sources, the 50 uA
* reference with 20 Mohm from VDD, the lumped inductor, the divider's latch
* pair on the CML, 50 fF on DIV16), but with DC sources on the D and TEST
* pins, set by the parameters test and dall.
* No start-up seed: nothing oscillates.
.include $ROOT/benches/lib/banlo_tank.spice
.include $ROOT/benches/lib/cml_latch_load.spice
* the inductor half of benches/lib/banlo_top.spice (no current in sleep)
.param lh=5.79n
* the state: TEST level (0/1) and every D pin's level (0: code 0, 1: code 127)
.param test=0 dall=0
.include $ROOT/cells/banlo_dco.spice
XDUT VDD VSS IBIAS EN TEST D0 D1 D2 D3 D4 D5 D6 TP TN CT OUTP OUTN DIV16 banlo_dco
VGND VSS 0 0
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
XIND TP CT TN banlo_tb_inductor lh={lh}
XLOAD VDDL VSS OUTP OUTN cml_latch_load
CDIV DIV16 VSS 50f
IREF VDD IBIAS 50u
RREF VDD IBIAS 20meg
VEN ENS VSS dc 0
REN ENS EN 1k
VTEST TESTS VSS dc {test*vdd}
RTEST TESTS TEST 1k
VD0 D0S VSS dc {dall*vdd}
RD0 D0S D0 1k
VD1 D1S VSS dc {dall*vdd}
RD1 D1S D1 1k
VD2 D2S VSS dc {dall*vdd}
RD2 D2S D2 1k
VD3 D3S VSS dc {dall*vdd}
RD3 D3S D3 1k
VD4 D4S VSS dc {dall*vdd}
RD4 D4S D4 1k
VD5 D5S VSS dc {dall*vdd}
RD5 D5S D5 1k
VD6 D6S VSS dc {dall*vdd}
RD6 D6S D6 1k
* ---- bench copy of banlo_dco (cells/banlo_dco.spice) with a sense source
* in each block's supply; keep it equal to the macro's wiring (the run
* checks the sum against the macro's own current)
VDDC VDDC 0 {vdd}
VSBIAS VDDC VDD_BIAS 0
VSCORE VDDC VDD_CORE 0
VSDRV VDDC VDD_DRV 0
VSCML VDDC VDD_CML 0
VSRSP VDDC VDD_RSP 0
VSRSN VDDC VDD_RSN 0
VSDIV VDDC VDD_DIV 0
VSDUM VDDC VDD_DUM 0
VSREF VDDC VDD_REF 0
IREFC VDD_REF CIBIAS 50u
RREFC VDD_REF CIBIAS 20meg
XCBIAS VDD_BIAS VSS CIBIAS EN CVBP CVBC CVBN CVOFF CVKP CVCMB banlo_bias
* the tail filter on the core's sense source, as it was inside the core
XCFILT VDD_CORE VSS CVBP CVBC EN CVBPF CVBCF banlo_tailfilter
XCCORE VDD_CORE VSS CTP CTN CCT CVBPF CVBCF EN banlo_core
XCDRV VDD_DRV VSS EN D0 D1 D2 D3 D4 D5 D6 CON0 CON1 CON2 CON3 CON4 CON5 CON6 banlo_drivers
XCBANK CTP CTN CON0 CON1 CON2 CON3 CON4 CON5 CON6 VSS CVOFF CVKP banlo_bank
XCCML VDD_CML VSS CTP CTN COUTP COUTN CVBN CVCMB banlo_cml
XCRSP VDD_RSP VSS CTP CCLKP TEST EN banlo_restorer
XCRSN VDD_RSN VSS CTN CCLKN TEST EN banlo_restorer
XCDIV VDD_DIV VSS CCLKP TEST EN CDIV16 banlo_div16
XCDUM VDD_DUM VSS CCLKN banlo_clkdummy
* the copy's loads, as in the harness
XCIND CTP CCT CTN banlo_tb_inductor lh={lh}
XCLOAD VDDL VSS COUTP COUTN cml_latch_load
CCDIV CDIV16 VSS 50f
.control
* the default sparse solver: KLU after a reset stopped one run on
* "timestep too small" (tt, 125 C, 1.98 V)
setplot const
let nrun = 0
* the two runs: TEST low at code 0, TEST high at code 127 (see "States")
let grpa = vector(2)
let grpb = vector(2)
let macro = vector(2)
let k = 0
foreach s 0 1127
  if $s = 0
    alterparam test = 0
    alterparam dall = 0
    set tlev = 0
    set clev = 0
  else
    alterparam test = 1
    alterparam dall = 1
    set tlev = 1
    set clev = 127
  end
  reset
  * reset drops the save list: name the vectors again
  save i(VDD) v(VDD) v(EN) v(D0) v(D6) v(TEST) v(xdut.voff) v(xdut.vkp) v(xdut.vbp) v(TP)
  save i(VSBIAS) i(VSCORE) i(VSDRV) i(VSCML) i(VSRSP) i(VSRSN) i(VSDIV) i(VSDUM) i(VSREF)
  tran 1n 6n 0 1n
  * sentinels: a failed meas keeps the old value, so each is checked
  let idd = 1e30
  let ven = 1e30
  let vsup = 1e30
  let vofa = 1e30
  let vofb = 1e30
  let vd0 = 1e30
  let vd6 = 1e30
  let vts = 1e30
  let ib = 1e30
  let ic = 1e30
  let id = 1e30
  let im = 1e30
  let irp = 1e30
  let irn = 1e30
  let iv = 1e30
  let ik = 1e30
  let ir = 1e30
  meas tran idd avg i(VDD) from=1n to=6n
  meas tran ven max v(EN) from=0 to=6n
  meas tran vsup avg v(VDD) from=1n to=6n
  meas tran vofa find v(xdut.voff) at=1n
  meas tran vofb find v(xdut.voff) at=6n
  meas tran vd0 find v(D0) at=6n
  meas tran vd6 find v(D6) at=6n
  meas tran vts find v(TEST) at=6n
  meas tran ib avg i(VSBIAS) from=1n to=6n
  meas tran ic avg i(VSCORE) from=1n to=6n
  meas tran id avg i(VSDRV) from=1n to=6n
  meas tran im avg i(VSCML) from=1n to=6n
  meas tran irp avg i(VSRSP) from=1n to=6n
  meas tran irn avg i(VSRSN) from=1n to=6n
  meas tran iv avg i(VSDIV) from=1n to=6n
  meas tran ik avg i(VSDUM) from=1n to=6n
  meas tran ir avg i(VSREF) from=1n to=6n
  if idd > 1e29
    echo "error: sleep current not measured (T=$tlev, code $clev)"
    quit 1
  end
  if vsup > 1e29 | vofa > 1e29 | vofb > 1e29 | vd0 > 1e29 | vd6 > 1e29 | vts > 1e29
    echo "error: supply, pins or VOFF not measured (T=$tlev, code $clev)"
    quit 1
  end
  if ib > 1e29 | ic > 1e29 | id > 1e29 | im > 1e29 | irp > 1e29 | irn > 1e29 | iv > 1e29 | ik > 1e29 | ir > 1e29
    echo "error: a block's current not measured (T=$tlev, code $clev)"
    quit 1
  end
  if ven > 0.1
    echo "error: EN not low through the run (T=$tlev, code $clev)"
    quit 1
  end
  * the pins at the state's levels (the D pins all low or all high)
  let dwant = vsup*$clev/127
  let twant = vsup*$tlev
  if abs(vd0 - dwant) > 0.01 | abs(vd6 - dwant) > 0.01 | abs(vts - twant) > 0.01
    echo "error: the D or TEST pins not at the state's levels (T=$tlev, code $clev)"
    quit 1
  end
  * the VDD source's current flows into its + terminal: the load draws -i
  let ua = -i(VDD)[0]*1e6 - 50
  let uam = -idd*1e6 - 50
  * settled: the transient's mean at the operating point's current, VOFF flat
  if abs(uam - ua) > 0.05*abs(ua) + 0.3
    echo "error: sleep current not settled: $&ua uA at the operating point, $&uam uA over 1-6 ns (T=$tlev, code $clev)"
    quit 1
  end
  if abs(vofb - vofa) > 1e-3
    echo "error: VOFF still moving: $&vofa V at 1 ns, $&vofb V at 6 ns (T=$tlev, code $clev)"
    quit 1
  end
  * a sense source's current flows from VDDC into the block: +i is drawn
  * (the means ib..ir above check that each was measured; the shares are
  * the operating point's)
  let ubias = i(VSBIAS)[0]*1e6
  let ucore = i(VSCORE)[0]*1e6
  let udrv = i(VSDRV)[0]*1e6
  let ucml = i(VSCML)[0]*1e6
  let urs = (i(VSRSP)[0]+i(VSRSN)[0])*1e6
  let udiv = i(VSDIV)[0]*1e6
  let udum = i(VSDUM)[0]*1e6
  let urref = i(VSREF)[0]*1e6 - 50
  let usum = ubias + ucore + udrv + ucml + urs + udiv + udum + urref
  let dsum = usum - ua
  if abs(dsum) > 0.01*abs(ua) + 0.02
    echo "error: the blocks' sum $&usum uA differs from the macro's $&ua uA (T=$tlev, code $clev)"
    quit 1
  end
  let voff = v(xdut.voff)[length(v(xdut.voff))-1]
  let vkp = v(xdut.vkp)[length(v(xdut.vkp))-1]
  let vbp = v(xdut.vbp)[length(v(xdut.vbp))-1]
  let vtp = v(TP)[length(v(TP))-1]
  echo "sleep_t{$tlev}_c{$clev}_ua = $&ua"
  echo "bias_t{$tlev}_c{$clev}_ua = $&ubias"
  echo "core_t{$tlev}_c{$clev}_ua = $&ucore"
  echo "drivers_t{$tlev}_c{$clev}_ua = $&udrv"
  echo "cml_t{$tlev}_c{$clev}_ua = $&ucml"
  echo "restorers_t{$tlev}_c{$clev}_ua = $&urs"
  echo "div16_t{$tlev}_c{$clev}_ua = $&udiv"
  echo "clkdummy_t{$tlev}_c{$clev}_ua = $&udum"
  echo "iref_shunt_t{$tlev}_c{$clev}_ua = $&urref"
  echo "sleep_mean_t{$tlev}_c{$clev}_ua = $&uam"
  echo "blocks_sum_t{$tlev}_c{$clev}_ua = $&usum"
  echo "blocks_vs_macro_t{$tlev}_c{$clev}_ua = $&dsum"
  echo "voff_t{$tlev}_c{$clev}_v = $&voff"
  echo "vkp_t{$tlev}_c{$clev}_v = $&vkp"
  echo "vbp_t{$tlev}_c{$clev}_v = $&vbp"
  echo "tank_t{$tlev}_c{$clev}_v = $&vtp"
  * the TEST part (restorers, divider, dummy) and the code part (the rest)
  let const.grpa[const.k] = urs + udiv + udum
  let const.grpb[const.k] = ubias + ucore + udrv + ucml + urref
  let const.macro[const.k] = ua
  let const.k = const.k + 1
  let const.nrun = const.nrun + 1
end
setplot const
if nrun < 2
  echo "error: only $&nrun of 2 sleep runs"
  quit 1
end
* the other two states composed from the blocks (see "States")
let t0c127 = grpa[0] + grpb[1]
let t1c0 = grpa[1] + grpb[0]
echo "sleep_t0_c127_composed_ua = $&t0c127"
echo "sleep_t1_c0_composed_ua = $&t1c0"
let worst = macro[0]
if macro[1] > worst
  let worst = macro[1]
end
if t0c127 > worst
  let worst = t0c127
end
if t1c0 > worst
  let worst = t1c0
end
echo "sleep_ua = $&worst"
.endc
.end
