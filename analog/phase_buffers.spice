* ============================================================================
* phase_buffers.spice -- a slice's own last driver of each phase
* ============================================================================
* One inverter a phase, drawn at the slice's edge on the trunk. The trunk
* carries the true phases; each inverter drives one slice's gates and its
* 25 fF of wiring. Each load below is that of one schematic slice with its
* wire estimate, from the charge of a full swing at tt. Edges (10 to 90%)
* are the clkgen deck's worst over the corners and crossings, all at
* ss_hot, with the trunk's 0.13 to 0.23 ns edges at their inputs. A first
* cut of 1.5 to 2.5 um nfets and twice the pfet gave 140 to 197 ps at
* ss_cold.

.subckt phase_buffers ph1s ph1c ph1e ph2 ph2b lclkb ph1sb ph1cb ph1eb ph2rb ph2r lclk vdd vss

* input switches
xmph1sb_n ph1sb ph1s vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 36.5 fF; input switches close in 92 ps
xmph1sb_p ph1sb ph1s vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16  $ open in 102 ps

* calibration switches
xmph1cb_n ph1cb ph1c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 36.5 fF; calibration switches close in 92 ps
xmph1cb_p ph1cb ph1c vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16  $ open in 102 ps

* resets and plate equalizer
xmph1eb_n ph1eb ph1e vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 43.9 fF; resets on in 94 ps
xmph1eb_p ph1eb ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ sampling edge, 104 ps

* reference gates, pmos halves
* ph2rb rises 22 ps before (ff_cold) to 12 ps after (ss_cold) ph2r falls.
xmph2rb_n ph2rb ph2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ 29.2 fF; pmos halves on in 87 ps
xmph2rb_p ph2rb ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16  $ pmos halves off in 105 ps

* reference gates, nmos halves
xmph2r_n ph2r ph2b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 28.5 fF; nmos halves off in 90 ps
xmph2r_p ph2r ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16  $ nmos halves on in 102 ps

* latches: two tails, eight precharge gates
xmlclk_n lclk lclkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45.7 fF; precharge in 94 ps
xmlclk_p lclk lclkb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ fires the latches in 106 ps

.ends phase_buffers
