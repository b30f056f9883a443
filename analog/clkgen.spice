* ============================================================================
* clkgen.spice -- two-phase non-overlapping clock generator
* ============================================================================
* From the 250 MHz bench clock: ph1 while clk is high, ph2 while it is low,
* with non-overlap gaps set by the feedback chains below. ph1e is ph1 less
* about 120 ps at its fall. lclk fires the latches at ph2's fall, and clk_dig
* rises with clk's fall. cal is retimed by a latch open during ph2, so that
* ph1s = ph1 and not cal, and ph2r = ph2 or (cal and ph1), change only
* inside ph2 with break before make.

* ---------------------------------------------------------------- gates
.subckt clkgen_inverter a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inverter

.subckt clkgen_nand2 a b y vdd vss wn=0.84 wp=0.84
xmna y  a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2

.subckt clkgen_nor2 a b y vdd vss wn=0.42 wp=1.68
xmna y  a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb y  b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y   b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

* Transparent while en is high; holds through feedback otherwise.
.subckt clkgen_latch d en enb q qb vdd vss
xmni d  en  x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpi d  enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1 x qb vdd vss clkgen_inverter
xinv2 qb q vdd vss clkgen_inverter
xmnf q  enb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpf q  en  x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends clkgen_latch

* ---------------------------------------------------------------- generator
.subckt clkgen clk cal ph1s ph1sb ph1e ph1eb ph2r ph2rb lclk clk_dig vdd vss

* input buffer
xib1 clk   clkb  vdd vss clkgen_inverter wn=1 wp=2
xib2 clkb  clki  vdd vss clkgen_inverter wn=1 wp=2

* non-overlap core
xno1 clkb ph2fb ph1x vdd vss clkgen_nor2
xno2 clki ph1i ph2x vdd vss clkgen_nor2

* ph1e and ph1
xe1 ph1x  ph1xb  vdd vss clkgen_inverter wn=0.84 wp=1.68
xe2 ph1xb ph1ei  vdd vss clkgen_inverter wn=1.68 wp=3.36
xd1 ph1ei ph1d1  vdd vss clkgen_inverter wn=0.84 wp=1.68
xd2 ph1d1 ph1i   vdd vss clkgen_inverter wn=2 wp=4


* ph2
xg1 ph2x  ph2xb  vdd vss clkgen_inverter wn=0.84 wp=1.68
xg2 ph2xb ph2i   vdd vss clkgen_inverter wn=1.68 wp=3.36
xg3 ph2i  ph2ib  vdd vss clkgen_inverter wn=0.84 wp=1.68

* ph2 feedback: sets the gap ph2 to ph1, the latches' decision window
xh1 ph2i  ph2f1  vdd vss clkgen_inverter
xh2 ph2f1 ph2f2  vdd vss clkgen_inverter
xh3 ph2f2 ph2f3  vdd vss clkgen_inverter
xh4 ph2f3 ph2f4  vdd vss clkgen_inverter
xh5 ph2f4 ph2f5  vdd vss clkgen_inverter
xh6 ph2f5 ph2f6  vdd vss clkgen_inverter
xh7 ph2f6 ph2f7  vdd vss clkgen_inverter
xh8 ph2f7 ph2fb  vdd vss clkgen_inverter

* cal retiming
xcal cal ph2i ph2ib calr calrb vdd vss clkgen_latch

* ph1s = ph1 and not cal
xs1 ph1i calrb ph1sn vdd vss clkgen_nand2 wn=2 wp=2
xs2 ph1sn ph1s   vdd vss clkgen_inverter wn=4 wp=8
xs3 ph1sn ph1sp  vdd vss clkgen_inverter wn=0.84 wp=1.68
xs4 ph1sp ph1sb  vdd vss clkgen_inverter wn=3 wp=6

* ph2r = ph2 or (cal and ph1)
xr1 calr  ph1i  calph1n vdd vss clkgen_nand2
xr2 ph2ib calph1n ph2rx vdd vss clkgen_nand2 wn=1.68 wp=1.68
xr3 ph2rx ph2rxb vdd vss clkgen_inverter wn=1.68 wp=3.36
xr4 ph2rxb ph2r  vdd vss clkgen_inverter wn=5 wp=10
xr5 ph2rx ph2rb  vdd vss clkgen_inverter wn=5 wp=10

* ph1e drivers
xe3 ph1ei ph1eb  vdd vss clkgen_inverter wn=4 wp=8
xe4 ph1eb ph1e   vdd vss clkgen_inverter wn=2 wp=4

* lclk, rising at ph2's fall
xl1 ph2i  lclk1  vdd vss clkgen_inverter
xl2 lclk1 lclk2  vdd vss clkgen_inverter
xl3 lclk2 lclkp  vdd vss clkgen_inverter wn=1.68 wp=3.36
xl4 lclkp lclkb  vdd vss clkgen_inverter wn=3 wp=6
xl5 lclkb lclk   vdd vss clkgen_inverter wn=8 wp=16

* clk_dig, rising at clk's fall
xk1 clkb  clkdb  vdd vss clkgen_inverter wn=0.84 wp=1.68
xk2 clkdb clk_dig vdd vss clkgen_inverter wn=2 wp=4

* wire estimates
cw1 ph1i vss 2f
cw2 ph2i vss 2f

.ends clkgen
