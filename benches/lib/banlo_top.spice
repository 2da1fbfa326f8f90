* Whole-circuit bench harness for banlo_dco (bench-only, included by the
* top-level benches). The deck sets these parameters:
*   code  frequency code 0-127      test  TEST level, 0 or 1
*   ten   time of the EN edge (s)   sig   seed current, sigma (A)
*   en0   EN level before its edge (0 or 1; 1 for an operating point with
*         EN high; default 0)
*   cfrom, tstep  a code step: the D pins hold code cfrom until tstep, then
*         take code (100 ps edges); by default there is no step
*   iref  the IBIAS reference current (default 50 uA; the model's runs
*         of the tail's sensitivity move it by +-2%)
* The inductor half lh is set here: 5.79 nH, each half TP-CT and CT-TN
* (11.58 nH differential), the two halves uncoupled (k = 0). L follows the
* capacitance, L = 1/((2 pi f)^2 C), as the plan asks. Set on the drawn
* core (its extraction, the straps in it) with the core's fill cut from 7
* to 4 fingers a side, on the settled figures: the typical curve's f(127),
* which binds, some 7 MHz over the specification's 2.62 GHz after its
* slow last settling (the frequency windows read it about 7 MHz high), and
* f(0) at the ff corner, 125 C, 1.62 V some 37 MHz under 2.36 GHz
* (doc/design-notes.md, frequency plan on the drawn core).
* Sources are 1.8 V-style logic through 1 kohm with 100 ps edges; IBIAS is a
* 50 uA bench current source with 20 Mohm in parallel (a cascoded source, the
* datasheet's operating condition), drawn from VDD so that the supply current
* counts it; the CML drives the PLL divider's first latch
* pair (cml_latch_load, its own supply apart: VDDL) and DIV16 drives 50 fF.
.param en0=0 cfrom=-1 tstep=1 seedts=100p iref=50u
.param cf={cfrom < 0 ? code : cfrom}
.param a0={floor(cf/1)-2*floor(cf/2)}
.param a1={floor(cf/2)-2*floor(cf/4)}
.param a2={floor(cf/4)-2*floor(cf/8)}
.param a3={floor(cf/8)-2*floor(cf/16)}
.param a4={floor(cf/16)-2*floor(cf/32)}
.param a5={floor(cf/32)-2*floor(cf/64)}
.param a6={floor(cf/64)-2*floor(cf/128)}
.param lh=5.79n
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
* The top level is wiring only and is not a listed cell: it is included here,
* and signoff supplies its blocks (the bank's extracted layout once drawn).
.include $ROOT/cells/banlo_dco.spice
XDUT VDD VSS IBIAS EN TEST D0 D1 D2 D3 D4 D5 D6 TP TN CT OUTP OUTN DIV16 banlo_dco
VGND VSS 0 0
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
XIND TP CT TN banlo_tb_inductor lh={lh}
XLOAD VDDL VSS OUTP OUTN cml_latch_load
CDIV DIV16 VSS 50f
IREF VDD IBIAS {iref}
RREF VDD IBIAS 20meg
VEN ENS VSS pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+100p} {vdd})
REN ENS EN 1k
VTEST TESTS VSS {test*vdd}
RTEST TESTS TEST 1k
VD0 D0S VSS pwl(0 {a0*vdd} {tstep} {a0*vdd} {tstep+100p} {b0*vdd})
RD0 D0S D0 1k
VD1 D1S VSS pwl(0 {a1*vdd} {tstep} {a1*vdd} {tstep+100p} {b1*vdd})
RD1 D1S D1 1k
VD2 D2S VSS pwl(0 {a2*vdd} {tstep} {a2*vdd} {tstep+100p} {b2*vdd})
RD2 D2S D2 1k
VD3 D3S VSS pwl(0 {a3*vdd} {tstep} {a3*vdd} {tstep+100p} {b3*vdd})
RD3 D3S D3 1k
VD4 D4S VSS pwl(0 {a4*vdd} {tstep} {a4*vdd} {tstep+100p} {b4*vdd})
RD4 D4S D4 1k
VD5 D5S VSS pwl(0 {a5*vdd} {tstep} {a5*vdd} {tstep+100p} {b5*vdd})
RD5 D5S D5 1k
VD6 D6S VSS pwl(0 {a6*vdd} {tstep} {a6*vdd} {tstep+100p} {b6*vdd})
RD6 D6S D6 1k
* Start-up seed: Gaussian current samples held for 100 ps each across the
* tank, the only noise in the transient (ngspice's devices are silent there).
* sig is sized by the deck from the tank's own .noise at 2.44 GHz so that the
* seed's density across the tank equals the tank's noise density:
*   sig = sqrt(Sv / (2 ts sinc(f ts)^2)) / |Z|,  ts = 100 ps, f = 2.44 GHz
* (a held sample has the density 2 sig^2 ts sinc^2 one-sided). 100 ps rather
* than a few ps because each new sample is a breakpoint that shortens the
* next time step: 5 ps samples tripled the number of time points. trrandom
* draws from the run's fixed seed.
* seedts, the hold time, is 100 ps; a bench with no seed (sig 0) may
* lengthen it, since each sample is a breakpoint.
ISEED TP TN dc 0 ac 1 trrandom(1 {seedts} 0 {sig} 0)
