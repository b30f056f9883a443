* ============================================================================
* bias.spice -- preamplifier tail bias and latch input level
* ============================================================================
* The diode sets vbn for the eight preamplifier tails, which use the same
* unit (w=2 l=0.5) fifteen times against the diode's two, a ratio of 7.5.
* vlatch, the latches' input level, is two stacked lvt diodes on a current
* mirrored from the bench current, so it follows the nfet threshold and
* not the rail.

.subckt bias ibias vbn vlatch vdd vss

* diode, two units in parallel
xmd1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit, 10 uA
xmd2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit, 10 uA

* vbn filter
* The tails kick vbn through their gate-drain overlap at every phase;
* 1 kohm and 1 pF keep vbn quiet above 160 MHz.
xrf ibias vbn vss sky130_fd_pr__res_high_po w=1.41 l=3.5  $ about 1 kohm
xcf vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ about 1 pF

* latch level current, four tail units
xml1 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit, 10 uA
xml2 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit, 10 uA
xml3 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit, 10 uA
xml4 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit, 10 uA
xmpd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ wide: saturated with 0.3 V across it
xmps vlatch mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ matches xmpd

* latch level
xmdu vlatch vlatch level_mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ upper diode
xmdl level_mid level_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ lower diode
xcl vlatch vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ about 1 pF: holds the level while the latch inputs reset

.ends bias
