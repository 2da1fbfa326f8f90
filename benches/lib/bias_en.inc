* Included by the bank's benches (bankmm, bankcap, bankstep) and the model's
* block decks: the supply, the 50 uA reference (with 20 Mohm beside it) and
* banlo_bias with EN high through 1 kohm, as in the macro.
VDD vdd 0 dc {vdd}
IREF vdd ibias 50u
RREF vdd ibias 20meg
VEN ens 0 dc {vdd}
REN ens en 1k
XBIAS vdd 0 ibias en vbp vbc vbn voff vkp vcmb banlo_bias
