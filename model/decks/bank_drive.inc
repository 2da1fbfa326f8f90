* Included by the model's bank decks: the D pins as static logic levels
* d0..d6 (parameters of the including deck) through 1 kohm, banlo_drivers,
* and the bank on tp and tn, biased by banlo_bias (benches/lib/bias_en.inc).
VD0 s0 0 dc {d0*vdd}
VD1 s1 0 dc {d1*vdd}
VD2 s2 0 dc {d2*vdd}
VD3 s3 0 dc {d3*vdd}
VD4 s4 0 dc {d4*vdd}
VD5 s5 0 dc {d5*vdd}
VD6 s6 0 dc {d6*vdd}
RD0 s0 d0 1k
RD1 s1 d1 1k
RD2 s2 d2 1k
RD3 s3 d3 1k
RD4 s4 d4 1k
RD5 s5 d5 1k
RD6 s6 d6 1k
XDRV vdd 0 en d0 d1 d2 d3 d4 d5 d6 on0 on1 on2 on3 on4 on5 on6 banlo_drivers
XBANK tp tn on0 on1 on2 on3 on4 on5 on6 0 voff vkp banlo_bank
