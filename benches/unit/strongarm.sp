StrongARM latch unit bench
* ============================================================================
* strongarm.sp -- StrongARM threshold, trim, speed and supply current
* ============================================================================
.include analog/strongarm.spice
.include analog/bias.spice

* Supplies
* The latch alone draws from vdd; resets and sources use vdd_bench. The
* supply is altered for the step against supply, so every level below
* follows the bench supply instead of the corner's {vdd}.
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* Clock
* Period 4 ns, as the clock generator gives it: lclk high 0.7 ns from the
* decision, so the precharge falls inside the input reset.
vlclk_unit lclk_unit 0 pulse(0 1 4n 50p 50p 0.65n 4n)
blclk lclk 0 v = v(vdd_bench)*v(lclk_unit)

* Input reset
* Plates reset in ph1 and released 0.2 ns before ph1 ends (ph1e).
vreset_unit reset_unit 0 pulse(0 1 1.9n 50p 50p 2.35n 4n)
breset reset_bar 0 v = v(vdd_bench)*v(reset_unit)
* The level comes from the bias block, as in the slice.
iref vdd_bench ibias 20u
xbias ibias vbn reset_level vdd_bench 0 bias
xreset_p inp reset_bar reset_level vdd_bench sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_n inn reset_bar reset_level vdd_bench sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Input controls
* Cycle one decides on prior; later cycles on difference plus overdrive times sign.
vprior prior 0 dc -0.15
vdifference difference 0 dc 0
voverdrive overdrive 0 dc 0
vselect select 0 pwl(0 0 5n 0 5.01n 1)
venvelope envelope 0 pulse(0 1 2.3n 100p 100p 1.9n 4n)
vsign sign 0 pulse(-1 1 5n 10p 10p 3.99n 8n)
blevel level 0 v = (1 - v(select))*v(prior) + v(select)*(v(difference) + v(overdrive)*v(sign))

* Coupling capacitors
* The model adds 0.15 um to each side, so 3.01 x 3.01 um gives 20 fF.
bplate_p plate_p 0 v = 0.9 + 0.5*v(envelope)*v(level)
bplate_n plate_n 0 v = 0.9 - 0.5*v(envelope)*v(level)
xcouple_p inp plate_p sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcouple_n inn plate_n sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* Trim bits
vcode_p0 code_p0 0 dc 0
vcode_p1 code_p1 0 dc 0
vcode_p2 code_p2 0 dc 0
vcode_p3 code_p3 0 dc 0
vcode_n0 code_n0 0 dc 0
vcode_n1 code_n1 0 dc 0
vcode_n2 code_n2 0 dc 0
vcode_n3 code_n3 0 dc 0
btp0 tp0 0 v = v(vdd_bench)*v(code_p0)
btp1 tp1 0 v = v(vdd_bench)*v(code_p1)
btp2 tp2 0 v = v(vdd_bench)*v(code_p2)
btp3 tp3 0 v = v(vdd_bench)*v(code_p3)
btn0 tn0 0 v = v(vdd_bench)*v(code_n0)
btn1 tn1 0 v = v(vdd_bench)*v(code_n1)
btn2 tn2 0 v = v(vdd_bench)*v(code_n2)
btn3 tn3 0 v = v(vdd_bench)*v(code_n3)

* Device under test
xlatch inp inn lclk tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 out vdd 0 strongarm
cout out 0 5f

.control
set num_threads=1
option noinit
save v(out) v(inp) v(inn) v(vdd) v(reset_level) v(lclk) i(vsupply) v(xlatch.sense_p) v(xlatch.sense_n)

* State
* Vectors made before the first run live in the constant plot and survive destroy.
let failures = 0
let half = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let coupling_ratio = 0
let zero_input = 0
let common_mode = 0
let kick_mv = 0
let threshold = 0*vector(18)
let ratios = 0*vector(3)
let supply_value = 0

* Supplies of the runs
* Set 0 is the corner's own supply, sets 1 and 2 the rail's ends; each set
* measures its own coupling ratio and bisects the trim cases.
let supplies = vector(3)
tran 10p 20p
let supplies[0] = v(vdd)[0]
destroy all
let supplies[1] = 1.62
let supplies[2] = 1.98
let set = 0
while set < 3
let supply_value = supplies[set]
alter vsupply dc = $&supply_value
alter vbench dc = $&supply_value

* Coupling ratio
* Small-signal ratio of latch input to source difference, in cycle two.
let run = 0
while run < 2
  alter vdifference dc = 0.01*run
  tran 10p 9n
  let input_p = -9
  let input_n = -9
  meas tran input_p find v(inp) at=7.95n
  meas tran input_n find v(inn) at=7.95n
  if input_p = -9 or input_n = -9
    let failures = failures + 1
    echo "error: coupling measure failed"
  end
  if run = 0
    let zero_input = input_p - input_n
    if set = 0
      let common_mode = (input_p + input_n)/2
      let kick_mv = 1000*(common_mode - v(reset_level)[0])
    end
  else
    let coupling_ratio = (input_p - input_n - zero_input)/0.01
    let ratios[set] = coupling_ratio
  end
  destroy all
  let run = run + 1
end

* Bisection cases
* 0 code 0, 1 code 0 after a one, 2 tp unit, 3 tn unit, 4 tp all, 5 tn all.
let case = 0
while case < 6
 if set = 0 or case <> 1
  alter vcode_p0 dc = 0
  alter vcode_p1 dc = 0
  alter vcode_p2 dc = 0
  alter vcode_p3 dc = 0
  alter vcode_n0 dc = 0
  alter vcode_n1 dc = 0
  alter vcode_n2 dc = 0
  alter vcode_n3 dc = 0
  alter vprior dc = -0.15
  if case = 1
    alter vprior dc = 0.15
  end
  if case = 2
    alter vcode_p0 dc = 1
  end
  if case = 3
    alter vcode_n0 dc = 1
  end
  if case = 4
    alter vcode_p0 dc = 1
    alter vcode_p1 dc = 1
    alter vcode_p2 dc = 1
    alter vcode_p3 dc = 1
  end
  if case = 5
    alter vcode_n0 dc = 1
    alter vcode_n1 dc = 1
    alter vcode_n2 dc = 1
    alter vcode_n3 dc = 1
  end
  let low = -0.2
  let high = 0.2
  let step = 0
  while step < 13
    let middle = (low + high)/2
    alter vdifference dc = middle
    tran 10p 9n
    let decided = -9
    meas tran decided find v(out) at=8.9n
    if decided < -0.5
      let failures = failures + 1
      echo "error: decision measure failed in case $&case"
    end
    if decided > supply_value/2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end

* Bracket check
  if high < -0.199 or low > 0.199
    let failures = failures + 1
    echo "error: threshold outside the bisection bracket in case $&case"
  end
  let threshold[6*set + case] = coupling_ratio*(low + high)/2
 end
  let case = case + 1
end

let set = set + 1
end
let supply_value = supplies[0]
alter vsupply dc = $&supply_value
alter vbench dc = $&supply_value
let half = supplies[0]/2
let coupling_ratio = ratios[0]

* Decision time and supply current
* Alternate signs at 1 mV overdrive from cycle two, so out toggles every cycle;
* the supply figure is therefore the worst case for output activity.
alter vcode_p0 dc = 0
alter vcode_p1 dc = 0
alter vcode_p2 dc = 0
alter vcode_p3 dc = 0
alter vcode_n0 dc = 0
alter vcode_n1 dc = 0
alter vcode_n2 dc = 0
alter vcode_n3 dc = 0
alter vprior dc = -0.15
alter vdifference dc = (threshold[0] + threshold[1])/(2*coupling_ratio)
alter voverdrive dc = 0.001/coupling_ratio
tran 5p 24n
let rise_ps = -9
let fall_ps = -9
let supply = 9
meas tran rise_ps trig v(lclk) val=half td=7.5n rise=1 targ v(out) val=half td=7.5n rise=1
meas tran fall_ps trig v(lclk) val=half td=11.5n rise=1 targ v(out) val=half td=11.5n fall=1
meas tran supply avg i(vsupply) from=8n to=24n
let split = abs(v(xlatch.sense_p) - v(xlatch.sense_n))
let resolve_rise = -9
let resolve_fall = -9
meas tran resolve_rise trig v(lclk) val=half td=7.5n rise=1 targ split val=half td=7.5n rise=1
meas tran resolve_fall trig v(lclk) val=half td=11.5n rise=1 targ split val=half td=11.5n rise=1
if resolve_rise = -9 or resolve_fall = -9
  let failures = failures + 1
  echo "error: resolve measure failed"
end
if rise_ps = -9
  let failures = failures + 1
  echo "error: rising decision measure failed"
end
if fall_ps = -9
  let failures = failures + 1
  echo "error: falling decision measure failed"
end
if supply = 9
  let failures = failures + 1
  echo "error: supply measure failed"
end

* Figures
* Thresholds are source differences times the coupling ratio, so kickback stays in.
let threshold_mv = 1000*(threshold[0] + threshold[1])/2
let hysteresis_mv = 1000*(threshold[1] - threshold[0])
let step_p_mv = 1000*(threshold[2] - threshold[0])
let step_n_mv = 1000*(threshold[0] - threshold[3])
let trim_step_mv = 1000*(threshold[2] - threshold[3])/2
let range_p_mv = 1000*(threshold[4] - threshold[0])
let range_n_mv = 1000*(threshold[0] - threshold[5])
let trim_range_mv = 1000*(threshold[4] - threshold[5])/2
let decision_ps = 1e12*max(rise_ps, fall_ps)
let resolve_ps = 1e12*max(resolve_rise, resolve_fall)
let supply_ua = -1e6*supply
let trim_linearity = trim_range_mv/(15*trim_step_mv)
let step_low_mv = 1000*(threshold[8] - threshold[9])/2
let step_high_mv = 1000*(threshold[14] - threshold[15])/2
let step_supply_pct = 100*(step_high_mv - step_low_mv)/step_low_mv
let range_low_mv = 1000*(threshold[10] - threshold[11])/2
let range_high_mv = 1000*(threshold[16] - threshold[17])/2
let range_drift_mv = range_high_mv - range_low_mv
let threshold_drift_mv = 1000*(threshold[12] - threshold[6])

* Polarity check
* A tp unit must raise the threshold and a tn unit lower it, on both bits tested.
if step_p_mv <= 0 or step_n_mv <= 0 or range_p_mv <= step_p_mv or range_n_mv <= step_n_mv
  let failures = failures + 1
  echo "error: trim polarity or monotonicity wrong"
end
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_p_mv = $&step_p_mv"
echo "trim_step_n_mv = $&step_n_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_range_p_mv = $&range_p_mv"
echo "trim_range_n_mv = $&range_n_mv"
echo "trim_linearity = $&trim_linearity"
echo "decision_ps = $&decision_ps"
echo "resolve_ps = $&resolve_ps"
echo "supply_ua = $&supply_ua"
echo "trim_step_1v62_mv = $&step_low_mv"
echo "trim_step_1v98_mv = $&step_high_mv"
echo "trim_step_supply_pct = $&step_supply_pct"
echo "trim_range_1v62_mv = $&range_low_mv"
echo "trim_range_1v98_mv = $&range_high_mv"
echo "trim_range_drift_mv = $&range_drift_mv"
echo "threshold_drift_mv = $&threshold_drift_mv"
echo "coupling_ratio = $&coupling_ratio"
echo "kickback_common_mode_mv = $&kick_mv"
echo "failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end
