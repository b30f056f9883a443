* ============================================================================
* laiflash.spice -- top level: eight slices, ladder, bias, clocks
* ============================================================================
* Slice j compares against taps 2j-1 and 17-2j, so its direct threshold is
* (2j - 9) x 50 mV. Thermometer output t(2j-1) is slice j's direct latch and
* t(2j) its interpolated one. Slice 8's interpolated latch is an end dummy:
* its second coupling pair goes to vss and its trim is held at zero.
* Preamplifier 1 carries a dummy C/2 pair so that every output sees the
* same load. Trim bits tp<k>_<b>, tn<k>_<b> belong to comparator t<k>.

.subckt laiflash vinp vinn vrefp vrefn ibias clk cal clk_dig t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tp1_0 tp1_1 tp1_2 tp1_3 tp2_0 tp2_1 tp2_2 tp2_3 tp3_0 tp3_1 tp3_2 tp3_3
+ tp4_0 tp4_1 tp4_2 tp4_3 tp5_0 tp5_1 tp5_2 tp5_3 tp6_0 tp6_1 tp6_2 tp6_3
+ tp7_0 tp7_1 tp7_2 tp7_3 tp8_0 tp8_1 tp8_2 tp8_3 tp9_0 tp9_1 tp9_2 tp9_3
+ tp10_0 tp10_1 tp10_2 tp10_3 tp11_0 tp11_1 tp11_2 tp11_3 tp12_0 tp12_1
+ tp12_2 tp12_3 tp13_0 tp13_1 tp13_2 tp13_3 tp14_0 tp14_1 tp14_2 tp14_3
+ tp15_0 tp15_1 tp15_2 tp15_3 tn1_0 tn1_1 tn1_2 tn1_3 tn2_0 tn2_1 tn2_2 tn2_3
+ tn3_0 tn3_1 tn3_2 tn3_3 tn4_0 tn4_1 tn4_2 tn4_3 tn5_0 tn5_1 tn5_2 tn5_3
+ tn6_0 tn6_1 tn6_2 tn6_3 tn7_0 tn7_1 tn7_2 tn7_3 tn8_0 tn8_1 tn8_2 tn8_3
+ tn9_0 tn9_1 tn9_2 tn9_3 tn10_0 tn10_1 tn10_2 tn10_3 tn11_0 tn11_1 tn11_2
+ tn11_3 tn12_0 tn12_1 tn12_2 tn12_3 tn13_0 tn13_1 tn13_2 tn13_3 tn14_0
+ tn14_1 tn14_2 tn14_3 tn15_0 tn15_1 tn15_2 tn15_3
+ vdd vss

* shared blocks
xladder vrefp vrefn tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 vcm vss ladder
xbias ibias vbn vlatch vdd vss bias
xclock clk cal ph1s ph1c ph1e ph2 ph2b lclkb clk_dig vdd vss clkgen

* slices
xslice1 vinp vinn tap1 tap15 outp1 outn1 outp2 outn2
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ tp1_0 tp1_1 tp1_2 tp1_3 tn1_0 tn1_1 tn1_2 tn1_3
+ tp2_0 tp2_1 tp2_2 tp2_3 tn2_0 tn2_1 tn2_2 tn2_3
+ t1 t2 vdd vss slice
xslice2 vinp vinn tap3 tap13 outp2 outn2 outp3 outn3
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ tp3_0 tp3_1 tp3_2 tp3_3 tn3_0 tn3_1 tn3_2 tn3_3
+ tp4_0 tp4_1 tp4_2 tp4_3 tn4_0 tn4_1 tn4_2 tn4_3
+ t3 t4 vdd vss slice
xslice3 vinp vinn tap5 tap11 outp3 outn3 outp4 outn4
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ tp5_0 tp5_1 tp5_2 tp5_3 tn5_0 tn5_1 tn5_2 tn5_3
+ tp6_0 tp6_1 tp6_2 tp6_3 tn6_0 tn6_1 tn6_2 tn6_3
+ t5 t6 vdd vss slice
xslice4 vinp vinn tap7 tap9 outp4 outn4 outp5 outn5
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ tp7_0 tp7_1 tp7_2 tp7_3 tn7_0 tn7_1 tn7_2 tn7_3
+ tp8_0 tp8_1 tp8_2 tp8_3 tn8_0 tn8_1 tn8_2 tn8_3
+ t7 t8 vdd vss slice
xslice5 vinp vinn tap9 tap7 outp5 outn5 outp6 outn6
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ tp9_0 tp9_1 tp9_2 tp9_3 tn9_0 tn9_1 tn9_2 tn9_3
+ tp10_0 tp10_1 tp10_2 tp10_3 tn10_0 tn10_1 tn10_2 tn10_3
+ t9 t10 vdd vss slice
xslice6 vinp vinn tap11 tap5 outp6 outn6 outp7 outn7
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ tp11_0 tp11_1 tp11_2 tp11_3 tn11_0 tn11_1 tn11_2 tn11_3
+ tp12_0 tp12_1 tp12_2 tp12_3 tn12_0 tn12_1 tn12_2 tn12_3
+ t11 t12 vdd vss slice
xslice7 vinp vinn tap13 tap3 outp7 outn7 outp8 outn8
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ tp13_0 tp13_1 tp13_2 tp13_3 tn13_0 tn13_1 tn13_2 tn13_3
+ tp14_0 tp14_1 tp14_2 tp14_3 tn14_0 tn14_1 tn14_2 tn14_3
+ t13 t14 vdd vss slice
xslice8 vinp vinn tap15 tap1 outp8 outn8 vss vss
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ tp15_0 tp15_1 tp15_2 tp15_3 tn15_0 tn15_1 tn15_2 tn15_3
+ vss vss vss vss vss vss vss vss
+ t15 dummy_i8 vdd vss slice

* end dummies
xdummyp dummy_p outp1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ C/2 that slice 0 would hang on preamplifier 1
xdummyn dummy_n outn1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09  $ same
xmdummyp dummy_p ph1eb vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ resets as a latch input would
xmdummyn dummy_n ph1eb vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same
* The slices' ph1eb is local, so the dummy resets take their own ph1eb,
* sized to their two gates as the slice's ph1eb buffer is to its load.
xmdummy_bn ph1eb ph1e vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ reset edge with the slices'
xmdummy_bp ph1eb ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38  $ same
cph1eb ph1eb vss 3f  $ wire estimate
cdummyp dummy_p vss 5f  $ latch input estimate
cdummyn dummy_n vss 5f  $ same

* wire estimates
* The trunks and the inputs run through the extracted slices, which carry
* their own wiring; these are the feeds from the clock generator and the
* macro's pins to the column, about 50 um of metal 2 each.
cwph1s  ph1s  vss 5f
cwph1c  ph1c  vss 5f
cwph1e  ph1e  vss 5f
cwph2   ph2   vss 5f
cwph2b  ph2b  vss 5f
cwlclkb lclkb vss 5f
cwvinp  vinp  vss 5f
cwvinn  vinn  vss 5f

.ends laiflash
