* ============================================================================
* frontend.spice -- one slice's switched sampling capacitor pair
* ============================================================================
* ph1sb low: left plates track the input, right plates reset to vdd until ph1e
* falls (bottom-plate sampling). ph2r: left plates move to the taps, so the
* right plates carry (ref - vin) to the preamplifier gates. In calibration
* ph1cb replaces ph1sb and the left plates stay on their own taps.

* ---------------------------------------------------------------- bootstrap
* Constant gate drive near vdd for the input switch (Abo and Gray). The
* gate and the top plate reach vdd + vin; the pass device's gate sits on
* the bottom plate while on, so every device sees the boost, not
* vdd + vin. ph pulls the pass gate down at turn-on; if it rises before
* phb falls, the bottom plate is still grounded and takes the charge.
.subckt frontend_bootstrap vin vout ph phb vdd vss
* switch and bottom plate
xmsw    vout gate vin  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 250 ohm at ss_cold, tau 15 ps with Cs
xmbot   bot  gate vin  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lifts the boost cap onto vin
xmcb    bot  phb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ bottom plate to ground when off
* boost capacitor and its charge
xmct    top  gate vdd  top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ recharges the boost cap to vdd; well on top
xcb     top  bot  sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9    $ 100 fF: at 80 fF the tracking delay reached 40.7 ps at ss_hot
* pass device and its gate
xmon    gate pass_gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ passes the boosted top plate to the gate; well on top
xmkick  pass_gate ph   bot  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ turn-on: overrides xmhold while the gate is low
xmfollow pass_gate gate bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on: pass gate follows vin; minimum, it only holds
xmhold  pass_gate gate top  top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off: pass gate on the top plate; well on top
* gate discharge
* The cascode's drain junction sits on the gate, up to vdd + vin: 2.45 V
* to the substrate at ff_cold. Its own pwell tied to mid would keep it
* within the rail, but the drawing has no deep nwell yet.
xmcas   gate vdd  mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ cascode: gate swings above vdd
xmoff   mid  phb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ switch off within 50 ps
.ends frontend_bootstrap

* ---------------------------------------------------------------- front end
.subckt frontend vinp vinn refp refn inp inn ph1s ph1sb ph1c ph1cb ph1eb ph2r ph2rb vdd vss

* input switches
xbsp vinp lp ph1s ph1sb vdd vss frontend_bootstrap
xbsn vinn ln ph1s ph1sb vdd vss frontend_bootstrap

* reference switches
* lvt transmission gates: the taps lie at 0.6 to 1.0 V, where standard-Vt
* gates do not conduct at ss_cold and 1.62 V. They open after the latches
* have decided, so their charge at that edge reaches no decision.
xmrnp lp ph2r  refp vss sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.15 ad=0.568 as=0.568 pd=4.5 ps=4.5  $ low taps
xmrpp lp ph2rb refp vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ high taps: 100 ps into the plate at 1 V, ss_hot
xmrnn ln ph2r  refn vss sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.15 ad=0.568 as=0.568 pd=4.5 ps=4.5  $ same
xmrpn ln ph2rb refn vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ same

* calibration switches
* Bootstrapped like the input switches, so that their on-resistance is the
* same at a slice's low and high tap and the reset's charge at ph1e divides
* alike on both sides. A transmission gate here, weaker at the high tap,
* gave up to 16 mV of offset at the end slices that conversion does not have.
xbcp refp lp ph1c ph1cb vdd vss frontend_bootstrap
xbcn refn ln ph1c ph1cb vdd vss frontend_bootstrap

* sampling capacitors
* Top plates face the preamplifier gates, which float; the bottom plates'
* parasitic then loads only the driven side.
* Five 2.08 um units a side, drawn as a common-centroid row: 50.04 fF in
* the kit's model against 50.23 fF as one 4.85 um square.
xcsp0 inp lp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ 50 fF: kT/C 0.4 mV differential
xcsp1 inp lp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ same
xcsp2 inp lp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ same
xcsp3 inp lp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ same
xcsp4 inp lp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ same
xcsn0 inn ln sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ 50 fF
xcsn1 inn ln sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ same
xcsn2 inn ln sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ same
xcsn3 inn ln sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ same
xcsn4 inn ln sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $ same

* resets to vdd
xmsp inp ph1eb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ tau 0.1 ns: 10 tau in the 1.1 ns ph1 at ss_cold
xmsn inn ph1eb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same

* plate equalizer
* The input switches close about 0.45 ns into the reset and kick the
* right plates by an amount that grows with the last level step; the
* preamplifier output, slower than the plates, still carried it when
* ph1e fell. Shorting the plates halves the kick and sheds it twice as
* fast. Both plates reset to vdd, so the latch-side plates store the
* same preamplifier offset as before. Its channel charge lifts both
* plates alike by 20 to 30 mV at the sampling instant.
xmeq inp ph1eb inn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ size of the resets: over-range memory 21 to 13 mV at the latch (probed slice_pair, first-cut phase loads)

.ends frontend
