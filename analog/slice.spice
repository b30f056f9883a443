* ============================================================================
* slice.spice -- one comparator slice: front end, preamp, two latches
* ============================================================================
* The direct latch compares this preamplifier's output alone. The
* interpolated latch averages it with the next slice's output through two
* C/2 pairs, so its threshold lies halfway between the two direct ones.
* Latch-side plates reset to vlatch until ph1e falls and so store the
* preamplifier's own offset. vlatch does not follow the rail, so neither
* does the latches' input level and with it the trim step. The trunk
* brings the true phases; the slice's own buffers invert them onto its
* gates.

.subckt slice vinp vinn refp refn outp outn outp_next outn_next
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ dtp0 dtp1 dtp2 dtp3 dtn0 dtn1 dtn2 dtn3
+ itp0 itp1 itp2 itp3 itn0 itn1 itn2 itn3
+ d i vdd vss

* phase buffers
xbuffers ph1s ph1c ph1e ph2 ph2b lclkb ph1sb ph1cb ph1eb ph2rb ph2r lclk vdd vss phase_buffers

* front end and preamplifier
xfront vinp vinn refp refn gp gn ph1s ph1sb ph1c ph1cb ph1eb ph2r ph2rb vdd vss frontend
xpre gp gn outp outn vbn vdd vss preamp

* direct coupling, C
* Two 2.08 um units a side: 20.02 fF in the kit's model against 20.09 fF as
* one 3.01 um square.
xcdp0 dp outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ 20 fF: four times the latch input, against kickback
xcdp1 dp outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ same
xcdn0 dn outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ same
xcdn1 dn outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ same
xmdp dp ph1eb vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ low threshold, level 0.3 V below vdd; twice the first cut's width cut the memory from 0.041 to 0.035 at ss_hot
xmdn dn ph1eb vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same

* interpolated coupling, C/2 from each neighbour
xcip1 ip outp      sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10 fF
xcip2 ip outp_next sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10 fF
xcin1 in outn      sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10 fF
xcin2 in outn_next sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ 10 fF
xmip ip ph1eb vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as direct
xmin in ph1eb vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same

* latches
xdirect dp dn lclk dtp0 dtp1 dtp2 dtp3 dtn0 dtn1 dtn2 dtn3 d vdd vss strongarm
xinterp ip in lclk itp0 itp1 itp2 itp3 itn0 itn1 itn2 itn3 i vdd vss strongarm

.ends slice

