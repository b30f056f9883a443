* ============================================================================
* strongarm.spice -- StrongARM latch with five-bit offset trim
* ============================================================================
* A tp unit raises the threshold (out = 1 needs more inp - inn), a tn unit
* lowers it. Code 0 (all bits low) turns every trim capacitor off. With the
* inputs reset to vlatch and the compact drawing's wire estimates, the
* model's slice deck gives a step referred to the slice input of 1.67 mV
* at ss_hot and 1.27 mV at ss_cold (1.80 and 1.91 mV at 1.98 V), so the
* range at the smallest step is 19 mV (schematic, model bench, 3 seeds).
.subckt strongarm inp inn lclk tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 out vdd vss

* Input pair and tail
xtail tail lclk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ deep triode: step +18% from 1.62 to 1.98 V, +24% at w=3
xinput_p integrate_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 um2; coupling 0.80 to 0.84 from the 20 fF plate
xinput_n integrate_n inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinput_p

* Integration node load
* Always-on MOS capacitors set the trim unit's share of the node and cut
* the cross-coupled pull-downs' share of the offset.
xload_p vss integrate_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the first cut's: the unit's share of the node against the 8 fF of wiring
xload_n vss integrate_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xload_p

* Cross-coupled latch
* Low-threshold devices: standard pfet_01v8 barely conducts at ss, -20 C, 1.62 V,
* and a standard-threshold pull-down refers its own offset to the input times five.
xcross_pulldown_p sense_p sense_n integrate_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ speed against latch offset
xcross_pulldown_n sense_n sense_p integrate_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xcross_pulldown_p
xcross_pullup_p sense_p sense_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length; small offset share
xcross_pullup_n sense_n sense_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xcross_pullup_p

* Precharge
* The integration nodes must be back at vdd before the latch-side plates
* float at the sampling instant: a node still rising then kicks its input
* through the input device's gate-drain overlap by an amount set by the
* last decision. At the minimum width the node was 0.3 V short at ss_hot
* and the last decision moved the threshold by 4.9 mV; at 1.26 um it moves
* it by 1.3 mV (model slice deck, extracted).
xprecharge_sense_p sense_p lclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; settles in 1.7 ns at ss
xprecharge_sense_n sense_n lclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; settles in 1.7 ns at ss
xprecharge_integrate_p integrate_p lclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ within 3 mV of vdd, either last decision, when the latch-side resets open at ss_hot
xprecharge_integrate_n integrate_n lclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches xprecharge_integrate_p

* Trim, p side
* Gate on the integration node; a bit at 1 pulls the channel to 0 V and turns the unit on.
xtrim_driver_pulldown_p0 trim_p0 tp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds 1 unit at 0 V
xtrim_driver_pullup_p0 trim_p0 tp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; static when off
xtrim_p0 trim_p0 integrate_p trim_p0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=4.36 ps=4.36 $ one unit: 1.27 mV at ss_cold, where 2 um gave 1.30
xtrim_driver_pulldown_p1 trim_p1 tp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds 2 units at 0 V
xtrim_driver_pullup_p1 trim_p1 tp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; static when off
xtrim_p1 trim_p1 integrate_p trim_p1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.6525 as=0.6525 pd=6.539 ps=6.539 $ 2 units as fingers
xtrim_driver_pulldown_p2 trim_p2 tp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds 4 units at 0 V
xtrim_driver_pullup_p2 trim_p2 tp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; static when off
xtrim_p2 trim_p2 integrate_p trim_p2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=1.087 as=1.087 pd=10.9 ps=10.9 $ 4 units as fingers
xtrim_driver_pulldown_p3 trim_p3 tp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds 8 units at 0 V
xtrim_driver_pullup_p3 trim_p3 tp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; static when off
xtrim_p3 trim_p3 integrate_p trim_p3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.957 as=1.957 pd=19.62 ps=19.62 $ 8 units as fingers
* Trim, n side
xtrim_driver_pulldown_n0 trim_n0 tn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds 1 unit at 0 V
xtrim_driver_pullup_n0 trim_n0 tn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; static when off
xtrim_n0 trim_n0 integrate_n trim_n0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=4.36 ps=4.36 $ one unit: 1.27 mV at ss_cold, where 2 um gave 1.30
xtrim_driver_pulldown_n1 trim_n1 tn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds 2 units at 0 V
xtrim_driver_pullup_n1 trim_n1 tn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; static when off
xtrim_n1 trim_n1 integrate_n trim_n1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.6525 as=0.6525 pd=6.539 ps=6.539 $ 2 units as fingers
xtrim_driver_pulldown_n2 trim_n2 tn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds 4 units at 0 V
xtrim_driver_pullup_n2 trim_n2 tn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; static when off
xtrim_n2 trim_n2 integrate_n trim_n2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=1.087 as=1.087 pd=10.9 ps=10.9 $ 4 units as fingers
xtrim_driver_pulldown_n3 trim_n3 tn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds 8 units at 0 V
xtrim_driver_pullup_n3 trim_n3 tn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; static when off
xtrim_n3 trim_n3 integrate_n trim_n3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.957 as=1.957 pd=19.62 ps=19.62 $ 8 units as fingers

* Output buffers
* The SR latch's gate load depends on the held state and gave up to 30 mV of
* hysteresis on the sense nodes; equal inverters isolate it.
xbuffer_pullup_p pulse_p sense_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low threshold trips early at ss; small load
xbuffer_pulldown_p pulse_p sense_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbuffer_pullup_n pulse_n sense_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xbuffer_pullup_p
xbuffer_pulldown_n pulse_n sense_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdrive_pullup_p set_bar pulse_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores set_bar within precharge
xdrive_pulldown_p set_bar pulse_p vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives two NAND gates
xdrive_pullup_n reset_bar pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xdrive_pullup_p
xdrive_pulldown_n reset_bar pulse_n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xdrive_pulldown_p

* SR latch
* out = nand(set_bar, out_bar), out_bar = nand(reset_bar, out).
xset_pullup_input out set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the 5 fF output load
xset_pullup_feedback out out_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds out high through precharge
xset_pulldown_input set_stack set_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum
xset_pulldown_feedback out out_bar set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum
xreset_pullup_input out_bar reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xset_pullup_input
xreset_pullup_feedback out_bar out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xset_pullup_feedback
xreset_pulldown_input reset_stack reset_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum
xreset_pulldown_feedback out_bar out reset_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum

.ends strongarm
