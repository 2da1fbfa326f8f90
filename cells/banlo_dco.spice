* banlo_dco: the Banlo 2.4 GHz digitally controlled LC oscillator macro.
* Ports: VDD VSS IBIAS EN TEST D0 D1 D2 D3 D4 D5 D6 TP TN CT OUTP OUTN DIV16
*   IBIAS   50 uA reference current in
*   EN      enable (1.8 V CMOS); low puts every block to sleep (D1, D9)
*   TEST    production test mode (1.8 V CMOS): high runs the restorer and
*           the prescaler path to DIV16
*   D0..D6  frequency code, D6 the MSB; frequency rises with the code (a bank
*           unit is in when its bit is 0)
*   TP TN CT  tank inductor terminals: the inductor is outside the macro
*   OUTP OUTN CML output to the PLL divider
*   DIV16   tank frequency / 16 while TEST is high, low otherwise
* Wires the blocks; no device of its own.
.subckt banlo_dco VDD VSS IBIAS EN TEST D0 D1 D2 D3 D4 D5 D6 TP TN CT OUTP OUTN DIV16
XBIAS VDD VSS IBIAS EN VBP VBC VBN VOFF VKP VCMB banlo_bias   $ every bias from IBIAS, switched off with EN low
XFILT VDD VSS VBP VBC EN VBPF VBCF banlo_tailfilter   $ low-pass on the tail gates, bypassed on wake
XCORE VDD VSS TP TN CT VBPF VBCF EN banlo_core   $ cross-coupled pair, tail, fill and straps on the tank
XDRV VDD VSS EN D0 D1 D2 D3 D4 D5 D6 ON0 ON1 ON2 ON3 ON4 ON5 ON6 banlo_drivers   $ ON_i = not (D_i and EN)
XBANK TP TN ON0 ON1 ON2 ON3 ON4 ON5 ON6 VSS VOFF VKP banlo_bank   $ 127 switched units on TP and TN
XCML VDD VSS TP TN OUTP OUTN VBN VCMB banlo_cml   $ mission output to the PLL divider
* restorers, one a tank side, so that both sides carry the same load (R6)
XRSP VDD VSS TP CLKP TEST EN banlo_restorer
XRSN VDD VSS TN CLKN TEST EN banlo_restorer
XDIV VDD VSS CLKP TEST EN DIV16 banlo_div16   $ TP side: the prescaler
XDUM VDD VSS CLKN banlo_clkdummy   $ TN side: the prescaler's CLK load, so both restorers see the same
.ends banlo_dco
