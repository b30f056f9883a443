* ============================================================================
* phase_buffers.spice -- a slice's own last driver of each phase
* ============================================================================
* One inverter a phase, drawn at the slice's edge on the trunk. The trunk
* carries the true phases; each inverter drives one slice's gates and its
* 25 fF of wiring. Loads below are one slice's gates (measured on the
* extracted first-cut slice, plate equalizer added) and the wiring estimate.
* Edges and orderings are those of the clkgen deck at the local phases.

.subckt phase_buffers ph1s ph1c ph1e ph2 ph2b lclkb ph1sb ph1cb ph1eb ph2rb ph2r lclk vdd vss

* input switches: 4 bootstrap gates, 13 fF and 25 fF of wiring
xmph1sb_n ph1sb ph1s vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ closing edge
xmph1sb_p ph1sb ph1s vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16  $ opening edge

* calibration switches: the same load
xmph1cb_n ph1cb ph1c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as ph1sb
xmph1cb_p ph1cb ph1c vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16  $ as ph1sb

* resets and plate equalizer: 21 fF and 25 fF of wiring
xmph1eb_n ph1eb ph1e vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ resets on
xmph1eb_p ph1eb ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ sampling edge

* reference gates, pmos halves: 5 fF and 25 fF of wiring
xmph2rb_n ph2rb ph2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ gates on
xmph2rb_p ph2rb ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16  $ gates off with ph2r

* reference gates, nmos halves: 3 fF and 25 fF of wiring
xmph2r_n ph2r ph2b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ gates off
xmph2r_p ph2r ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16  $ gates on

* latches: two tails and eight precharge gates, 21 fF and 25 fF of wiring
xmlclk_n lclk lclkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ precharge
xmlclk_p lclk lclkb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ fires the latches

.ends phase_buffers
