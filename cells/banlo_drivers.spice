* banlo_drivers: the bank's seven bit drivers, one CMOS NAND of D_i and EN a bit.
* Ports: VDD VSS EN D0..D6 (1.8 V CMOS logic inputs) ON0..ON6 (to banlo_bank).
* ON_i = not (D_i and EN): awake, a bank unit is switched in when its bit is
* 0, so code 0 is every unit in (lowest frequency). Each bit's inverter is
* sized for its bit's gate load: a unit's ON gates are the switch 1.4/0.15
* and two pull-downs 0.42/0.15, about 4 fF, so bit i loads its driver with
* 2^i x 4 fF plus the line. Strength k (x the minimum inverter n 0.42/0.15,
* p 0.84/0.15) is 2^i/8 from bit 3 up (about 32 fF of load per k, so the
* bits' edges match from bit 3 up); bits 0-2 take the minimum and are
* faster. Bit 6's units are in (node A under 0.1 V) 0.36-0.41 ns after its D
* edge crosses 0.9 V at ff_cold, 0.52-0.58 ns at tt, 0.74-0.84 ns at
* ss_hot and 0.92-1.05 ns at ss_cold (bankstep t_in_ns, 8 samples a corner;
* the inverters before the sleep gating gave 0.96-1.12 ns at ss_cold). Input
* capacitance of D_i is about k x 1.5 fF: 1.5 fF for D0-D3, 3.0 fF D4,
* 6.0 fF D5, 12.1 fF D6 (bank capacitance bench, cin_d*_ff).
* Sleep (EN low, D9): the NMOS pull-downs share one footer XMNF (gate EN),
* which opens, and a minimum PMOS a bit (gate EN) pulls every ON_i high:
* every bank unit is in, its switch nodes held at VSS by the unit's
* pull-downs, whatever the code. No driver PMOS is then off against VDD (at
* code 127 every driver PMOS was, 2.7 uA at ff, 125 C, 1.98 V); the NMOS
* that are off see the footer's stack. Awake, the units-in edge (ON_i
* rising) is the inverter's own PMOS, unchanged; the units-out edge (ON_i
* falling) runs through the footer.
.subckt banlo_drivers VDD VSS EN D0 D1 D2 D3 D4 D5 D6 ON0 ON1 ON2 ON3 ON4 ON5 ON6
* sleep footer: 20/0.15, 2.8x the drivers' 7.14 um of NMOS together, so a
* step of every bit at once (code 0 to 127) sees it as a small series
* resistance; bit 6 alone about a sixth of its own pull-down's
XMNF NF EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
* bit 0: 1 unit, about 4 fF of gate; minimum
XMN0 ON0 D0 NF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ (source on the footer) pulls ON0 low: units out
XMP0 ON0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the n width for equal edges: units in
XMK0 ON0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, only holds ON0 high against leakage with EN low
* bit 1: 2 units, about 8 fF of gate; minimum
XMN1 ON1 D1 NF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ (source on the footer) pulls ON1 low: units out
XMP1 ON1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the n width for equal edges: units in
XMK1 ON1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, only holds ON1 high against leakage with EN low
* bit 2: 4 units, about 16 fF of gate; minimum
XMN2 ON2 D2 NF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ (source on the footer) pulls ON2 low: units out
XMP2 ON2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the n width for equal edges: units in
XMK2 ON2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, only holds ON2 high against leakage with EN low
* bit 3: 8 units, about 32 fF of gate; minimum
XMN3 ON3 D3 NF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ (source on the footer) pulls ON3 low: units out
XMP3 ON3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the n width for equal edges: units in
XMK3 ON3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, only holds ON3 high against leakage with EN low
* bit 4: 16 units, about 64 fF of gate; k=2
XMN4 ON4 D4 NF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ (source on the footer) pulls ON4 low: units out
XMP4 ON4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ 2x the n width for equal edges: units in
XMK4 ON4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, only holds ON4 high against leakage with EN low
* bit 5: 32 units, about 128 fF of gate; k=4
XMN5 ON5 D5 NF VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ (source on the footer) pulls ON5 low: units out
XMP5 ON5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ 2x the n width for equal edges: units in
XMK5 ON5 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, only holds ON5 high against leakage with EN low
* bit 6: 64 units, about 256 fF of gate; k=8
XMN6 ON6 D6 NF VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ (source on the footer) pulls ON6 low: units out
XMP6 ON6 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02   $ 2x the n width for equal edges: units in
XMK6 ON6 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, only holds ON6 high against leakage with EN low
.ends banlo_drivers
