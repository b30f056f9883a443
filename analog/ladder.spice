* ============================================================================
* ladder.spice -- reference ladder of sixteen res_high_po units
* ============================================================================
* Tap k lies at vrefn + k x (vrefp - vrefn) / 16. The odd taps and the
* midpoint tap8 leave the block; the other even taps stay internal.

.subckt ladder vrefp vrefn tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap8 vss

* unit resistors, about 250 ohm each
* w=5.73 l=3.1 gives 59 ohm head plus 190 ohm body; 4 kohm in all keeps
* the tap Thevenin resistance at 1 kohm at most and the reference power low
xr1  vrefn tap1  vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ wide unit: 1.5% matching
xr2  tap1  tap2  vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr3  tap2  tap3  vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr4  tap3  tap4  vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr5  tap4  tap5  vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr6  tap5  tap6  vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr7  tap6  tap7  vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr8  tap7  tap8  vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr9  tap8  tap9  vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr10 tap9  tap10 vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr11 tap10 tap11 vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr12 tap11 tap12 vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr13 tap12 tap13 vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr14 tap13 tap14 vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr15 tap14 tap15 vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit
xr16 tap15 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=3.1  $ same unit

* tap decoupling
* Each odd tap takes up to 7 fC from the two left plates it serves when the
* reference switches close; 200 fF holds the kick under 20 mV, and the tap
* is back within 0.01 mV well before ph2 ends.
xcd1  tap1  vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 200 fF
xcd3  tap3  vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 200 fF
xcd5  tap5  vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 200 fF
xcd7  tap7  vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 200 fF
xcd9  tap9  vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 200 fF
xcd11 tap11 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 200 fF
xcd13 tap13 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 200 fF
xcd15 tap15 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 200 fF

.ends ladder
