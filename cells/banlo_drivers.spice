* banlo_drivers: the bank's seven bit drivers, one CMOS NAND of D_i and EN a bit.
* Ports: VDD VSS EN D0..D6 (1.8 V CMOS logic inputs) ON0..ON6 (to banlo_bank).
* ON_i = not (D_i and EN). Awake, a bank unit is in when its bit is 0, so
* code 0 is every unit in (lowest frequency). Asleep (EN low, D9), one
* minimum PMOS a bit pulls every ON_i high and the shared NMOS footer XMNF
* opens: every unit is in, its switch nodes held at VSS by its pull-downs,
* and no driver PMOS is held off against VDD, whatever the code.
* Sizing: bit i switches 2^i units, each loading ON_i with one switch gate
* (1.4/0.15) and two pull-down gates (0.42/0.15). Each bit's inverter pair is
* k times the minimum inverter (n 0.42/0.15, p 0.84/0.15), with k = 2^i/8
* from bit 3 up, so bits 3 to 6 see the same load per unit of strength and
* their edges match; bits 0 to 2 take the minimum and are faster. Bit 6's
* units are in (node A under 0.1 V) 0.52-0.58 ns after its D edge crosses
* 0.9 V at tt (bankstep t_in_ns, 8 samples). The units-in edge (ON_i
* rising) is the bit's own PMOS; the units-out edge (ON_i falling) runs
* through the footer.
.subckt banlo_drivers VDD VSS EN D0 D1 D2 D3 D4 D5 D6 ON0 ON1 ON2 ON3 ON4 ON5 ON6
* sleep footer: 20/0.15, 2.6x the drivers' 7.56 um of NMOS together, so a
* step of every bit at once (code 0 to 127) sees about 0.4 of the pull-downs'
* own resistance in series, and bit 6 alone (3.36 um) about a sixth of its own
XMNF NF EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
* bit 0: 1 unit; minimum
XMN0 ON0 D0 NF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ (source on the footer) pulls ON0 low: units out
XMP0 ON0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the n width for about equal edges: units in
XMK0 ON0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, it only holds ON0 high against leakage with EN low
* bit 1: 2 units; minimum
XMN1 ON1 D1 NF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ (source on the footer) pulls ON1 low: units out
XMP1 ON1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the n width for about equal edges: units in
XMK1 ON1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, it only holds ON1 high against leakage with EN low
* bit 2: 4 units; minimum
XMN2 ON2 D2 NF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ (source on the footer) pulls ON2 low: units out
XMP2 ON2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the n width for about equal edges: units in
XMK2 ON2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, it only holds ON2 high against leakage with EN low
* bit 3: 8 units; minimum, k=1
XMN3 ON3 D3 NF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ (source on the footer) pulls ON3 low: units out
XMP3 ON3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the n width for about equal edges: units in
XMK3 ON3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, it only holds ON3 high against leakage with EN low
* bit 4: 16 units; k=2
XMN4 ON4 D4 NF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ (source on the footer) pulls ON4 low: units out
XMP4 ON4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ 2x the n width for about equal edges: units in
XMK4 ON4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, it only holds ON4 high against leakage with EN low
* bit 5: 32 units; k=4
XMN5 ON5 D5 NF VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ (source on the footer) pulls ON5 low: units out
XMP5 ON5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ 2x the n width for about equal edges: units in
XMK5 ON5 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, it only holds ON5 high against leakage with EN low
* bit 6: 64 units; k=8
XMN6 ON6 D6 NF VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ (source on the footer) pulls ON6 low: units out
XMP6 ON6 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02   $ 2x the n width for about equal edges: units in
XMK6 ON6 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sleep pull-up: minimum, it only holds ON6 high against leakage with EN low
.ends banlo_drivers
