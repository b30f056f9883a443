decision window unit bench
* ============================================================================
* decision.sp -- latch decision on 1 mV against ph2r's fall
* ============================================================================
* The clock generator, through one slice's phase buffers, fires one
* StrongARM latch through the slice's direct coupling capacitors and its
* lvt resets to the bias block's vlatch. The far plates stand for the
* preamplifier outputs: in ph2 they split by a difference whose sign
* alternates each cycle, scaled so that the latch inputs differ by 1 mV.
* The latch has decided when its sense nodes differ by vdd/2; the margin
* is ph2r's fall less that instant, in cycles 3 (negative input) and 4
* (positive), whichever is smaller. The output's own margin, after the
* buffers and the SR latch, is printed beside it.

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclock clock_source clk 50
vcal cal 0 0
xclock clk cal ph1s ph1c ph1e ph2 ph2b lclkb clk_dig vdd 0 clkgen
iref vdd ibias 20u
xbias ibias vbn vlatch vdd 0 bias
.include analog/strongarm.spice
.include analog/phase_buffers.spice

* this slice's phase buffers
* ph2r and lclk are read here, at the slice's own gates.
xbuffers ph1s ph1c ph1e ph2 ph2b lclkb ph1sb ph1cb ph1eb ph2rb ph2r lclk vdd 0 phase_buffers

* the rest of the slice on its local phases
* The slice's second latch and its other resets as devices; the front
* end's gates as the charge one schematic slice takes (tt); 25 fF of
* wiring on each phase.
xsecond vlatch vlatch lclk 0 0 0 0 0 0 0 0 second_out vdd 0 strongarm
xmip vlatch ph1eb vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmin vlatch ph1eb vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsp vdd ph1eb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsn vdd ph1eb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmeq vdd ph1eb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwlclk  lclk  0 25f
cwph1eb ph1eb 0 25f
cph1sb  ph1sb 0 36.5f
cph1cb  ph1cb 0 36.5f
cph2r   ph2r  0 28.5f
cph2rb  ph2rb 0 29.2f

* the other seven slices and the trunk
.include benches/phase_load.spice
xarray ph1s ph1c ph1e ph2 ph2b lclkb 0 phase_load slices=7 present=1
cl8 clk_dig 0 10f

* preamplifier outputs
* High from mid ph2 (3.6 ns of each cycle), after the resets have opened
* at every corner, to 6 ns, past ph2r's fall; the sign flips at 6.5 ns,
* while the resets are closed.
vdrive drive 0 dc 0.01
venvelope envelope 0 pulse(0 1 3.5n 100p 100p 2.4n 4n)
vsign sign 0 pulse(-1 1 6.5n 10p 10p 3.99n 8n)
bfarp farp 0 v = {vdd} - 0.3 + 0.5*v(envelope)*v(sign)*v(drive)
bfarn farn 0 v = {vdd} - 0.3 - 0.5*v(envelope)*v(sign)*v(drive)

* slice coupling and resets
xcdp dp farp sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcdn dn farn sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xmdp dp ph1eb vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn dn ph1eb vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwdp dp 0 1f
cwdn dn 0 1f

* latch, trim code zero, into one register pin
xlatch dp dn lclk 0 0 0 0 0 0 0 0 out vdd 0 strongarm
cout out 0 2f

.control
set num_threads=1
let failures = 0
let ratio = 0
let run = 0
while run < 2
  tran 2p 19n
  let half = v(vdd)[0]/2
  let split = v(xlatch.sense_p) - v(xlatch.sense_n)
  let t_lclk_3 = -1
  let t_lclk_4 = -1
  meas tran t_lclk_3 when v(lclk)=half rise=1 td=12.4n
  meas tran t_lclk_4 when v(lclk)=half rise=1 td=16.4n
  if t_lclk_3 < 0 or t_lclk_4 < 0
    let failures = failures + 1
    echo "error: lclk did not rise in cycles 3 and 4"
  end
  let before_3 = t_lclk_3 - 20e-12
  let before_4 = t_lclk_4 - 20e-12
  let input_difference = v(dp) - v(dn)
  meas tran input_3 find input_difference at=$&before_3
  meas tran input_4 find input_difference at=$&before_4
* The ratio comes from the step alone. The reset leaves part of the last
* decision on the inputs, which latch_input_mv shows beside the 1 mV step.
  meas tran start_3 find input_difference at=11.45n
  meas tran start_4 find input_difference at=15.45n
  if run = 0
    let ratio = (input_4 - start_4 - input_3 + start_3)/(2*0.01)
    alter vdrive dc = 0.001/ratio
    destroy all
  end
  let run = run + 1
end

* decisions
let t_out_3 = -1
let t_out_4 = -1
let t_split_3 = -1
let t_split_4 = -1
let t_ph2r_3 = -1
let t_ph2r_4 = -1
meas tran t_out_3 when v(out)=half fall=1 td=$&t_lclk_3
meas tran t_out_4 when v(out)=half rise=1 td=$&t_lclk_4
let magnitude = abs(split)
meas tran t_split_3 when magnitude=half rise=1 td=$&t_lclk_3
meas tran t_split_4 when magnitude=half rise=1 td=$&t_lclk_4
meas tran t_ph2r_3 when v(ph2r)=half fall=1 td=$&t_lclk_3
meas tran t_ph2r_4 when v(ph2r)=half fall=1 td=$&t_lclk_4
if t_out_3 < 0 or t_out_4 < 0 or t_split_3 < 0 or t_split_4 < 0 or t_ph2r_3 < 0 or t_ph2r_4 < 0
  let failures = failures + 1
  echo "error: a decision or ph2r's fall was not found"
end
let after_3 = t_lclk_3 + 1e-9
let after_4 = t_lclk_4 + 1e-9
meas tran held_3 find v(out) at=$&after_3
meas tran held_4 find v(out) at=$&after_4
if held_3 > half or held_4 < half
  let failures = failures + 1
  echo "error: the latch decided against its input"
end

* figures
let latch_input_mv = 1e3*(input_4 - input_3)/2
let input_offset_mv = 1e3*(input_4 + input_3)/2
let decision_margin_ps = 1e12*min(t_ph2r_3 - t_split_3, t_ph2r_4 - t_split_4)
let output_margin_ps = 1e12*min(t_ph2r_3 - t_out_3, t_ph2r_4 - t_out_4)
let decision_ps = 1e12*max(t_split_3 - t_lclk_3, t_split_4 - t_lclk_4)
let output_ps = 1e12*max(t_out_3 - t_lclk_3, t_out_4 - t_lclk_4)
let window_ps = 1e12*min(t_ph2r_3 - t_lclk_3, t_ph2r_4 - t_lclk_4)
echo "coupling_ratio = $&ratio"
echo "latch_input_mv = $&latch_input_mv"
echo "input_offset_mv = $&input_offset_mv"
echo "decision_ps = $&decision_ps"
echo "output_ps = $&output_ps"
echo "window_ps = $&window_ps"
echo "decision_margin_ps = $&decision_margin_ps"
echo "output_margin_ps = $&output_margin_ps"
echo "failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end
