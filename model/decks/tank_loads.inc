* Included by the model's decks: the tank's loads other than the core and
* the bank, on tp and tn: the CML buffer into the PLL divider's latch pair
* (its own supply VDDL), both restorers (the prescaler behind the TP one,
* the clock dummy behind the TN one) with TEST at the including deck's
* parameter tst (0 or 1) through 1 kohm; biased by banlo_bias (benches/lib/bias_en.inc).
VDDL vddl 0 dc {vdd}
VTEST tests 0 dc {tst*vdd}
RTEST tests test 1k
XCML vdd 0 tp tn outp outn vbn vcmb banlo_cml
XLOAD vddl 0 outp outn cml_latch_load
XRSP vdd 0 tp clkp test en banlo_restorer
XRSN vdd 0 tn clkn test en banlo_restorer
XDIV vdd 0 clkp test en div16 banlo_div16
XDUM vdd 0 clkn banlo_clkdummy
CDIV div16 0 50f
