* ============================================================================
* bias.spice -- preamplifier tail bias from the bench current
* ============================================================================
* The diode sets vbn for the eight preamplifier tails, which use the same
* unit (w=2 l=0.5) fifteen times against the diode's two, a ratio of 7.5.

.subckt bias ibias vbn vdd vss

* diode, two units in parallel
xmd1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit, 10 uA
xmd2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit, 10 uA

* vbn filter
* The tails kick vbn through their gate-drain overlap at every phase;
* 1 kohm and 1 pF keep vbn quiet above 160 MHz.
xrf ibias vbn vss sky130_fd_pr__res_high_po w=1.41 l=3.5  $ about 1 kohm
xcf vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ about 1 pF

.ends bias
