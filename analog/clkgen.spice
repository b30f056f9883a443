* ============================================================================
* clkgen.spice -- two-phase non-overlapping clock generator
* ============================================================================
* From the 250 MHz bench clock: ph1 while clk is high, ph2 while it is
* low, with non-overlap gaps set by the gates below. The outputs are the
* trunk's true phases (ph1s, ph1c, ph1e, ph2 and its complement ph2b, and
* lclkb); each slice's own buffers invert them onto its gates, so the last
* stages here drive eight buffer inputs and the trunk's wiring. Figures
* below are the clkgen deck's at the slice's gates (schematic, trunk
* estimate), ff_cold to ss_hot or ss_cold. ph1e lasts 1.45 ns (ss_hot) to
* 1.74 ns (ff_cold); the resets are off 48 to 126 ps before the input
* switches open, which is 0.55 to 1.09 ns after clk falls. The input
* switches take ph1s, the calibration switches ph1c; both close 112 to
* 230 ps after the reference gates have opened, and 34 to 75 ps after the
* resets start. lclk fires the latches at ph2's fall and falls when ph1e
* rises; the reference gates stay closed for a decision window of 240 ps
* (ff_cold) to 494 ps (ss_hot) after lclk rises, and clk_dig rises with
* clk's fall. cal is retimed by a latch open during ph2, so that ph1s = ph1
* and not cal and ph1c = ph1 and cal change only inside ph2. ph2 ignores
* cal: in calibration the reference gates switch exactly as in conversion.

* ---------------------------------------------------------------- gates
.subckt clkgen_inverter a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inverter

.subckt clkgen_nor3 a b c y vdd vss wn=0.42 wp=2.52
xmna y  a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb y  b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc y  c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb m2 b m1  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc y  c m2  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor3

.subckt clkgen_nor2 a b y vdd vss wn=0.42 wp=1.68
xmna y  a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb y  b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y   b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

.subckt clkgen_oai21 a b c y vdd vss wn=0.84 wp=1.68
xmna y  a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb y  b mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc mid c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa m   a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y   b m   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc y   c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_oai21

* Always-on pass gate: a non-inverting stage with an inverter's delay.
.subckt clkgen_passgate a y vdd vss wn=0.84 wp=1.68
xmn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_passgate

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
.subckt clkgen clk cal ph1s ph1c ph1e ph2 ph2b lclkb clk_dig vdd vss

* input buffer
xib1 clk   clkb  vdd vss clkgen_inverter wn=1 wp=2
xib2 clkb  clki  vdd vss clkgen_inverter wn=1 wp=2

* ph1 end delay
* Moves 0.24 ns (ss) of the period from ph2 to ph1, where the
* preamplifier output and the latch-side plates settle through the resets
* after an over-range sample. Hazard: the input switches then open 0.96 to
* 0.99 ns after clk falls at ss, just ahead of the slice_pair deck's level
* change at 1.0 ns; a longer delay here samples that change.
xdl1 clkb clkd1 vdd vss clkgen_inverter
xdl2 clkd1 clkd2 vdd vss clkgen_inverter
xdl3 clkd2 clkd3 vdd vss clkgen_inverter
xdl4 clkd3 clkbd vdd vss clkgen_inverter wn=1 wp=2  $ drives xno1 and xse

* non-overlap core
* ph2 waits for ph1ei, which opens the input switches three stages later;
* the reference gates close 204 ps (ff_cold) to 364 ps (ss_cold) after the
* input switches open.
xno1 clkbd ph2e ph1x vdd vss clkgen_nor2 wn=0.84 wp=6
xno2 clki ph1ei ph2x vdd vss clkgen_nor2 wn=0.84 wp=3.36

* ph1e and ph1
xe1 ph1x  ph1xb  vdd vss clkgen_inverter wn=4 wp=8  $ drives xe2 and xe3
xe2 ph1xb ph1ei  vdd vss clkgen_inverter wn=6 wp=12  $ the ph1s, ph1c, ph2 and lclk gates, 0.1 pF

* ph2
xg1 ph2x  ph2xb  vdd vss clkgen_inverter wn=1 wp=2
xg2 ph2xb ph2i   vdd vss clkgen_inverter wn=3 wp=6
xg3 ph2i  ph2ib  vdd vss clkgen_inverter wn=0.84 wp=1.68

* ph2 extended: falls after the latches' decision window
xw1 ph2x  ph2w1  vdd vss clkgen_inverter
xw2 ph2w1 ph2w2  vdd vss clkgen_inverter
xw3 ph2w2 ph2w3  vdd vss clkgen_inverter
xw4 ph2w3 ph2w4  vdd vss clkgen_inverter
xw5 ph2w4 ph2w5  vdd vss clkgen_inverter
xw6 ph2w5 ph2w6  vdd vss clkgen_inverter
xw9 ph2w6 ph2w7  vdd vss clkgen_inverter
xw10 ph2w7 ph2del vdd vss clkgen_inverter
xw7 ph2x ph2del ph2en vdd vss clkgen_nor2 wn=2.5 wp=10
xw8 ph2en ph2e   vdd vss clkgen_inverter wn=2.5 wp=5

* ph2 feedback: ph1 waits for ph2e
* No inverters between: the buffered reference gates now fall fast, and
* the gap from their fall to the input switches' closing needs no more
* than xno1 and the ph1 drivers.

* cal retiming
xcal cal ph2i ph2ib calq calqb vdd vss clkgen_latch

* ph1s = (ph1x early or ph1) and not cal
* ph1xe rises with ph2e's fall, as ph1x does, and xse and xs1 are sized
* so that the switches close 34 to 75 ps after the resets start. Closed late,
* the input switches kicked the preamplifier gates through Cs near the end
* of the reset, and an over-range sample was still on the preamplifier
* output when ph1e fell. ph1ei, not ph1xe, holds them closed past ph1e.
xse clkbd ph2e ph1xe vdd vss clkgen_nor2 wn=2 wp=8  $ drives xs1 and xc1
xs1 ph1xe ph1ei calqb ph1sn vdd vss clkgen_oai21 wn=8 wp=12  $ series pull-up: opens the switches 80 ps sooner at ss than 6
xs2 ph1sn ph1s   vdd vss clkgen_inverter wn=7 wp=20  $ trunk: 0.21 to 0.25 pF; slower trunk edges pushed the slices' past 115 ps at ss_hot

* ph1c = (ph1x early or ph1) and cal
* The same gates as ph1s, so that the calibration switches close and open
* with the input switches.
xc1 ph1xe ph1ei calq ph1cn vdd vss clkgen_oai21 wn=8 wp=12
xc2 ph1cn ph1c   vdd vss clkgen_inverter wn=7 wp=20  $ trunk: 0.21 to 0.25 pF; slower trunk edges pushed the slices' past 115 ps at ss_hot

* ph2 and ph2b = ph2 extended, and its complement
* Two trunk inverters at equal depth (the pass gate stands in for xw8),
* so that both halves of each reference gate turn off together: ph2rb
* rises 22 ps before (ff_cold) to 12 ps after (ss_cold) ph2r falls.
xr4 ph2en ph2enp vdd vss clkgen_passgate wn=3 wp=6  $ sets that skew
xr3 ph2enp ph2 vdd vss clkgen_inverter wn=7 wp=20  $ trunk: 0.21 to 0.25 pF; slower trunk edges pushed the slices' past 115 ps at ss_hot
xr5 ph2e ph2b vdd vss clkgen_inverter wn=7 wp=20  $ trunk: 0.21 to 0.25 pF; slower trunk edges pushed the slices' past 115 ps at ss_hot

* ph1e driver
xe3 ph1xb ph1e   vdd vss clkgen_inverter wn=7 wp=20  $ trunk, beside xe2 at the depth of the old ph1eb driver

* lclk: high from ph2's fall until ph1e rises
* The latches precharge while the latch-side resets are still closed, so
* the precharge edge kicked onto their inputs is not stored.
xl3 ph2x ph1ei clkb lclkp vdd vss clkgen_nor3 wn=4 wp=14  $ pull-down into xl4: lclk falls 181 ps after the resets start at ss_cold, 356 ps at 1.5
xl4 lclkp lclkb  vdd vss clkgen_inverter wn=7 wp=20  $ trunk: 0.21 to 0.25 pF; slower trunk edges pushed the slices' past 115 ps at ss_hot

* clk_dig, rising at clk's fall
xk1 clkb  clkdb  vdd vss clkgen_inverter wn=0.84 wp=1.68
xk2 clkdb clk_dig vdd vss clkgen_inverter wn=2 wp=4

* wire estimates
cw1 ph1ei vss 2f
cw2 ph2i vss 2f

.ends clkgen
