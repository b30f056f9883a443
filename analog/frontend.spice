* ============================================================================
* frontend.spice -- one slice's switched sampling capacitor pair
* ============================================================================
* ph1sb low: left plates track the input, right plates reset to vdd until ph1e
* falls (bottom-plate sampling). ph2r: left plates move to the taps, so the
* right plates carry (ref - vin) to the preamplifier gates.

* ---------------------------------------------------------------- bootstrap
* Constant gate drive near vdd for the input switch; the gate reaches
* vdd + vin, about 3 V, so the pull-down of the gate is cascoded. xmon's
* gate (pass) follows the bottom plate while the switch is on, so every
* device sees at most about vdd: tied to ph1sb it saw vdd + vin, 2.74 V at
* ff_cold, and the frontend deck now finds 2.08 V at most, on the turn-off
* edge at ff_cold. pass is never left floating: a floating control node was pulled
* below ground when the phase fell, and at ss_cold the boost cap then
* stayed discharged.
.subckt frontend_bootstrap vin vout phb vdd vss
xmsw   vout gate vin  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 250 ohm at ss_cold, tau 15 ps with Cs
xmbot  bot  gate vin  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lifts the boost cap onto vin; 2 um for the 20 fF on bot
xmcb   bot  phb  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ bottom plate falls with the gate at turn-off
xmct   top  gate vdd  top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ recharges the boost cap to vdd; well on top
xmon   gate pass top  top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ passes the boosted top plate to the gate
xmcas  gate vdd  mid  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ cascode: gate swings above vdd
xmoff  mid  phb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ switch off within 50 ps

* pass device control
xmpi   on   phb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ on = not phb
xmni   on   phb  vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same
xmkick pass on   bot  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ starts the pass device from the grounded bottom plate
xmfol  pass gate bot  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds pass on vin with the gate boosted
xmpass pass gate top  top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: pass to the top plate, pass device off

xcb    top  bot  sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17  $ 80 fF: tracking delay 16 to 28 ps over the corners (frontend deck)
xcbot  bot  vss  sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01  $ 20 fF: holds bot near ground while the gate takes its charge
cwire1 gate vss 2f  $ wire estimate
.ends frontend_bootstrap

* ---------------------------------------------------------------- front end
.subckt frontend vinp vinn refp refn vcm inp inn ph1sb ph1eb ph2r ph2rb calr calrb vdd vss

* input switches
xbsp vinp lp ph1sb vdd vss frontend_bootstrap
xbsn vinn ln ph1sb vdd vss frontend_bootstrap

* reference switches
* lvt transmission gates: the taps lie at 0.6 to 1.0 V, where standard-Vt
* gates do not conduct at ss_cold and 1.62 V. They open after the latches
* have decided, so their charge at that edge reaches no decision.
xmrnp lp ph2r  refp vss sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.15 ad=0.568 as=0.568 pd=4.5 ps=4.5  $ low taps
xmrpp lp ph2rb refp vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ high taps: 100 ps into the plate at 1 V, ss_hot
xmrnn ln ph2r  refn vss sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.15 ad=0.568 as=0.568 pd=4.5 ps=4.5  $ same
xmrpn ln ph2rb refn vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ same

* calibration switches
* Both left plates sit on the ladder's midpoint through equal gates, so the
* comparators see zero input from equal source impedances. Left on their
* own taps, the high tap's weaker gate let the reset's charge at ph1e
* divide unlike the low one's: up to 16 mV of offset at the end slices that
* conversion does not have.
xmvnp lp calr  vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.8 V: both halves conduct at ss_cold
xmvpp lp calrb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
xmvnn ln calr  vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
xmvpn ln calrb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same

* sampling capacitors
* Top plates face the preamplifier gates, which float; the bottom plates'
* parasitic then loads only the driven side.
xcsp inp lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF: kT/C 0.4 mV differential
xcsn inn ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF

* resets to vdd
xmsp inp ph1eb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ tau 0.1 ns: 10 tau in the 1.1 ns ph1 at ss_cold
xmsn inn ph1eb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same

* wire estimates
cwlp lp  vss 3f
cwln ln  vss 3f
cwip inp vss 2f
cwin inn vss 2f

.ends frontend
