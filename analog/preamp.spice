* ============================================================================
* preamp.spice -- resistively loaded NMOS differential preamplifier
* ============================================================================
* Gates sit at vdd at reset, so the tail node rests near 0.9 V and the
* loads drop 0.3 V. outp falls when inp rises.

.subckt preamp inp inn outp outn vbn vdd vss

* input pair
xm1 outp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ moderate inversion at 75 uA: gm near 1 mS
xm2 outn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same

* tail, 7.5 x the bias diode
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15 ad=4.35 as=4.35 pd=38.7 ps=38.7  $ 150 uA; l=0.5 for output resistance

* loads
xrp vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=7.4  $ 4 kohm: 0.3 V drop, gain near 4, tau 0.18 ns into 45 fF
xrn vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=7.4  $ same

.ends preamp
