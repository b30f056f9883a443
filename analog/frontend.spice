* ============================================================================
* frontend.spice -- one slice's switched sampling capacitor pair
* ============================================================================
* ph1s: left plates track the input, right plates reset to vdd until ph1e
* falls (bottom-plate sampling). ph2r: left plates move to the taps, so the
* right plates carry (ref - vin) to the preamplifier gates.

* ---------------------------------------------------------------- bootstrap
* Constant gate drive near vdd for the input switch; the gate reaches
* vdd + vin, about 3 V, so the pull-down of the gate is cascoded.
.subckt frontend_bootstrap vin vout ph phb vdd vss
xmsw   vout gate vin  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 250 ohm at ss_cold, tau 15 ps with Cs
xmbot  bot  gate vin  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lifts the boost cap onto vin
xmcb   bot  phb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ bottom plate to ground when off
xmct   top  gate vdd  top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ recharges the boost cap to vdd; well on top
xmon   gate ctl  top  top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ passes the boosted top plate to the gate
xmx    ctl  gate top  top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds xmon off while the gate is low
xmxl   ctl  ph   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ turns xmon on; outruns xmx
xmcas  gate vdd  mid  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ cascode: gate swings above vdd
xmoff  mid  phb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ switch off within 50 ps
xcb    top  bot  sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3  $ 80 fF: 85% boost into 14 fF of gate load
cwire1 gate vss 2f  $ wire estimate
.ends frontend_bootstrap

* ---------------------------------------------------------------- front end
.subckt frontend vinp vinn refp refn inp inn ph1s ph1sb ph1eb ph2r ph2rb vdd vss

* input switches
xbsp vinp lp ph1s ph1sb vdd vss frontend_bootstrap
xbsn vinn ln ph1s ph1sb vdd vss frontend_bootstrap

* reference switches
* lvt transmission gates: the taps lie at 0.6 to 1.0 V, where standard-Vt
* gates do not conduct at ss_cold and 1.62 V.
xmrnp lp ph2r  refp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ low taps
xmrpp lp ph2rb refp vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1    $ high taps; lvt pfet needs l >= 0.35
xmrnn ln ph2r  refn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ low taps
xmrpn ln ph2rb refn vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1    $ high taps

* sampling capacitors
* Top plates face the preamplifier gates, which float; the bottom plates'
* parasitic then loads only the driven side.
xcsp inp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF: kT/C 0.4 mV differential
xcsn inn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF

* resets to vdd
xmsp inp ph1eb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tau 0.2 ns: 8 tau in ph1 at ss_cold
xmsn inn ph1eb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same

* wire estimates
cwlp lp  vss 3f
cwln ln  vss 3f
cwip inp vss 2f
cwin inn vss 2f

.ends frontend
