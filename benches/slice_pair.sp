slice pair decision bench
* ============================================================================
* slice_pair.sp -- two slices deciding inputs either side of their thresholds
* ============================================================================
* Slices 1 and 2 as the top level wires them, with the ladder, bias and
* clock generator. Slice 2's interpolated pair is tied off as the end
* dummy. Every trim bit is low and cal is held low, so the latches decide
* on their untrimmed offsets. Each cycle samples one level from the list
* below, 12.5 mV (0.25 LSB) either side of T1, T2 or T3, or over-range,
* and T1, T2 and T3 must give its sign in the next cycle.

* ---------------------------------------------------------------- supplies
vsupply supply 0 {vdd}
vrefp vrefp_source 0 1.0
rrefp vrefp_source vrefp 20
vrefn vrefn_source 0 0.6
rrefn vrefn_source vrefn 20
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
vlow low 0 0

* ---------------------------------------------------------------- clock
* 250 MHz through 50 ohm with 50 ps edges; clk rises at 0.55 ns + k x 4 ns.
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclock clock_source clk 50

* ---------------------------------------------------------------- input
* Level k is set across the clock rise that starts cycle k (0.55 + 4k ns), with
* 100 ps edges through 50 ohm a side. The list is scaled by 0.99, the ladder's
* share of the references behind their 20 ohm.
.param scale = 0.99
.param l0 = {-0.425*scale}
.param l1 = {-0.3625*scale}
.param l2 = {-0.3375*scale}
.param l3 = {0.425*scale}
.param l4 = {-0.3125*scale}
.param l5 = {-0.2875*scale}
.param l6 = {-0.425*scale}
.param l7 = {-0.2625*scale}
.param l8 = {-0.2375*scale}
.param l9 = {-0.2875*scale}
.param l10 = {-0.3125*scale}
.param l11 = {-0.3375*scale}
.param l12 = {-0.3625*scale}
.param l13 = {-0.2375*scale}
.param l14 = {-0.2625*scale}
.param l15 = {-0.3625*scale}
vinput difference 0 pwl(
+ 0 {l0}
+ 4.50n {l0} 4.60n {l1}
+ 8.50n {l1} 8.60n {l2}
+ 12.50n {l2} 12.60n {l3}
+ 16.50n {l3} 16.60n {l4}
+ 20.50n {l4} 20.60n {l5}
+ 24.50n {l5} 24.60n {l6}
+ 28.50n {l6} 28.60n {l7}
+ 32.50n {l7} 32.60n {l8}
+ 36.50n {l8} 36.60n {l9}
+ 40.50n {l9} 40.60n {l10}
+ 44.50n {l10} 44.60n {l11}
+ 48.50n {l11} 48.60n {l12}
+ 52.50n {l12} 52.60n {l13}
+ 56.50n {l13} 56.60n {l14}
+ 60.50n {l14} 60.60n {l15})
einp vinp_source 0 vol = {0.8} + v(difference)/2
einn vinn_source 0 vol = {0.8} - v(difference)/2
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* ---------------------------------------------------------------- macro part
xladder vrefp vrefn tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 vcm 0 ladder
xbias ibias vbn vlatch supply 0 bias
xclock clk low ph1s ph1c ph1e ph2 ph2b lclkb clk_dig supply 0 clkgen
xslice1 vinp vinn tap1 tap15 outp1 outn1 outp2 outn2
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ low low low low low low low low low low low low low low low low
+ t1 t2 supply 0 slice
xslice2 vinp vinn tap3 tap13 outp2 outn2 0 0
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ low low low low low low low low low low low low low low low low
+ t3 t4 supply 0 slice

* end dummy on preamplifier 1, as at the top level
xdummyp dummy_p outp1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xdummyn dummy_n outn1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xmdummyp dummy_p ph1eb vlatch supply sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdummyn dummy_n ph1eb vlatch supply sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdummy_bn ph1eb ph1e 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmdummy_bp ph1eb ph1e supply supply sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
cph1eb ph1eb 0 3f
cdummyp dummy_p 0 5f
cdummyn dummy_n 0 5f

* ---------------------------------------------------------------- loads
* Slices 3 to 8 and the phase trunk, as in the slice bench: six extracted
* slices' wiring and gates, the couplings between phase lines kept; the
* logic's D pins on the thermometer outputs and the clock tree's root on
* clk_dig.
.include benches/phase_load.spice
xabsent ph1s ph1c ph1e ph2 ph2b lclkb 0 phase_load slices=6
cload1 t1 0 1.98f
cload2 t2 0 1.98f
cload3 t3 0 1.98f
cload4 t4 0 1.98f
cclock clk_dig 0 2.4f

.options klu rshunt=1e12

.control
set num_threads=1
save t1 t2 t3 clk supply xslice1.ph1sb xslice2.ph1sb
* The run stops a quarter nanosecond past the last read: on the extracted
* slice at tt a stop at 68 ns, on a clock edge, failed with a time step
* too small at the reference source.
tran 5p 68.25n 0 20p

* ---------------------------------------------------------------- input changes
* Each level change must fall 0.2 ns or more after the input switches of
* both slices opened and end before either closes again.
let half = v(supply)[0]/2
let margin = 1
let cycle = 1
while cycle < 16
  let change = 0.5e-9 + 4e-9*cycle
  let window = change - 4e-9
  let change_end = change + 0.1e-9
  foreach gate xslice1.ph1sb xslice2.ph1sb
    let opened = -1
    let closed = -1
    meas tran opened when v($gate)=half rise=1 td=$&window
    meas tran closed when v($gate)=half fall=1 td=$&change
    if opened < 0 or closed < 0 or opened > change
      echo "error: input switch edges not found around cycle $&cycle"
      quit 1
    end
    let after_sampling = change - opened - 0.2e-9
    let before_closing = closed - change_end
    if after_sampling < margin
      let margin = after_sampling
    end
    if before_closing < margin
      let margin = before_closing
    end
  end
  let cycle = cycle + 1
end
let margin_ps = margin*1e12
echo "input_change_margin_ps = $&margin_ps"
if margin le 0
  echo "error: a level changes inside an input switch's sampling hold or closed time"
  quit 1
end

* ---------------------------------------------------------------- decisions
* The sample of cycle k is decided at clk's rise that starts cycle k+1 and
* held until the next decision; it is read 3 ns after that rise.
let levels = vector(16)
let levels[0] = -0.425
let levels[1] = -0.3625
let levels[2] = -0.3375
let levels[3] = 0.425
let levels[4] = -0.3125
let levels[5] = -0.2875
let levels[6] = -0.425
let levels[7] = -0.2625
let levels[8] = -0.2375
let levels[9] = -0.2875
let levels[10] = -0.3125
let levels[11] = -0.3375
let levels[12] = -0.3625
let levels[13] = -0.2375
let levels[14] = -0.2625
let levels[15] = -0.3625
let thresholds = vector(3)
let thresholds[0] = -0.35
let thresholds[1] = -0.30
let thresholds[2] = -0.25
let errors = 0
let reads = 0
let cycle = 1
while cycle < 16
  let read_time = 0.55e-9 + 4e-9*(cycle + 1) + 3e-9
  let decided_1 = -9
  let decided_2 = -9
  let decided_3 = -9
  meas tran decided_1 find v(t1) at=$&read_time
  meas tran decided_2 find v(t2) at=$&read_time
  meas tran decided_3 find v(t3) at=$&read_time
  if decided_1 = -9 or decided_2 = -9 or decided_3 = -9
    echo "error: decision measure failed in cycle $&cycle"
    quit 1
  end
  let decisions = vector(3)
  let decisions[0] = decided_1
  let decisions[1] = decided_2
  let decisions[2] = decided_3
  let comparator = 0
  while comparator < 3
    let level = levels[cycle]
    let expected = level gt thresholds[comparator]
    let got = decisions[comparator] gt half
    if expected ne got
      let errors = errors + 1
      let number = comparator + 1
      echo "miss: cycle $&cycle t$&number level $&level"
    end
    let reads = reads + 1
    let comparator = comparator + 1
  end
  let cycle = cycle + 1
end
echo "decisions_read = $&reads"
echo "decision_errors = $&errors"
.endc
.end
