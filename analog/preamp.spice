* ============================================================================
* preamp.spice -- resistively loaded NMOS differential preamplifier
* ============================================================================
* Gates sit at vdd at reset, so the tail node rests near 0.65 to 1.1 V and
* the loads drop 0.34 to 0.47 V. outp falls when inp rises. The preamp
* deck gives a gain of 3.0 (ff_cold) to 4.1 (ss_cold), 3.4 at tt, and a
* time constant of 48 to 85 ps into the latch-side coupling capacitors.

.subckt preamp inp inn outp outn vbn vdd vss

* input pair
xm1 outp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 78 uA each: gm 0.8 to 1.0 mS
xm2 outn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same

* tail, 7.5 x the bias diode
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15 ad=4.35 as=4.35 pd=38.7 ps=38.7  $ 155 uA; l=0.5 for output resistance

* loads
* 5.3 kohm keeps the drain 0.33 V or more below the input device's
* threshold (with body effect) at ss_hot, so the pair stays saturated.
xrp vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=10.2  $ 5.3 kohm: gain times coupling 2.5 to 3.4
xrn vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=10.2  $ same

.ends preamp
