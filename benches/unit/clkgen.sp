clkgen unit bench
* ============================================================================
* clkgen.sp -- phases at one slice's gates, orderings and drive
* ============================================================================
* The clock generator drives the trunk; one slice, with its own phase
* buffers, stands in the array, and the seven others load the trunk with
* their buffer inputs and wiring. Every edge and ordering is read at that
* slice's own device gates (its local phases), 50% crossings unless named.
* The generator has its own supply, so power_uw is its power alone.

* bench clock, 250 MHz, 50 ps edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclk clksrc clk 50
vdd vdd 0 {vdd}
vcal calsrc 0 pwl(0 0 20.6n 0 20.65n {vdd} 36.6n {vdd} 36.65n 0)
rcal calsrc cal 1k
ccal cal 0 2f

xdut clk cal ph1s ph1c ph1e ph2 ph2b lclkb clk_dig vdd 0 clkgen
cl8 clk_dig 0 10f

* one slice
* Input and taps at DC; its interpolated latch on its own preamplifier.
vslice vslice 0 {vdd}
iref vslice ibias 20u
xbias ibias vbn vlatch vslice 0 bias
vinp vinp 0 0.8
vinn vinn 0 0.8
vrefp refp 0 0.85
vrefn refn 0 0.75
xslice vinp vinn refp refn outp outn outp outn
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ d i vslice 0 slice
cd d 0 2f
ci i 0 2f

* the other seven slices and the trunk
.include benches/phase_load.spice
xarray ph1s ph1c ph1e ph2 ph2b lclkb 0 phase_load slices=7

.control
set num_threads=1
save v(clk) v(ph1s) v(ph1c) v(ph1e) v(ph2) v(ph2b) v(lclkb) v(clk_dig) v(vdd) i(vdd)
+ v(xslice.ph1sb) v(xslice.ph1cb) v(xslice.ph1eb) v(xslice.ph2r) v(xslice.ph2rb) v(xslice.lclk)
tran 2p 48n
meas tran supply find v(vdd) at=1n
let hv = supply/2
let lo = supply*0.1
let hi = supply*0.9

* conversion cycle: ph2 ends after 12.4 ns, clk falls at 14.525 ns
meas tran t_ph2r_fall   when v(xslice.ph2r)=hv fall=1 td=12.4n
meas tran t_ph2rb_rise  when v(xslice.ph2rb)=hv rise=1 td=12.4n
meas tran t_lclk_rise   when v(xslice.lclk)=hv rise=1 td=12.4n
meas tran t_lclk_fall   when v(xslice.lclk)=hv fall=1 td=12.4n
meas tran t_reset_on    when v(xslice.ph1eb)=hv fall=1 td=12.4n
meas tran t_close       when v(xslice.ph1sb)=hv fall=1 td=12.4n
meas tran t_reset_off   when v(xslice.ph1eb)=hv rise=1 td=14.4n
meas tran t_reset_off90 when v(xslice.ph1eb)=hi rise=1 td=14.4n
meas tran t_open        when v(xslice.ph1sb)=hv rise=1 td=14.4n
meas tran t_ph2r_rise   when v(xslice.ph2r)=hv rise=1 td=14.4n
meas tran t_ph2rb_fall  when v(xslice.ph2rb)=hv fall=1 td=14.4n
meas tran t_clk_fall    when v(clk)=hv fall=1 td=14.4n
meas tran t_clkdig_rise when v(clk_dig)=hv rise=1 td=14.4n

* reference gates open (ph2r fallen, ph2rb risen) before the input switches close
let reference_late = t_ph2r_fall
if t_ph2rb_rise > reference_late
  let reference_late = t_ph2rb_rise
end
let reference_open_margin_ps = (t_close - reference_late)*1e12
* resets off (ph1eb at 90%) before the input switches open
let reset_off_margin_ps = (t_open - t_reset_off90)*1e12
* ph2rb and ph2r together, at the gates' turn-off and turn-on
let reference_skew_ps = (t_ph2rb_rise - t_ph2r_fall)*1e12
let reference_skew_on_ps = (t_ph2r_rise - t_ph2rb_fall)*1e12
* input switches open before the reference gates close
let reference_early = t_ph2r_rise
if t_ph2rb_fall < reference_early
  let reference_early = t_ph2rb_fall
end
let switch_open_margin_ps = (reference_early - t_open)*1e12
* input switches closed within 100 ps of the resets' start
let close_after_reset_ps = (t_close - t_reset_on)*1e12
* decision window, lclk's rise to ph2r's fall
let decision_window_ps = (t_ph2r_fall - t_lclk_rise)*1e12
* latches precharged before the input switches open
let precharge_lead_ps = (t_open - t_lclk_fall)*1e12
* ph1e and the sampling instant
let ph1e_width_ps = (t_reset_off - t_reset_on)*1e12
let sampling_delay_ps = (t_reset_off - t_clk_fall)*1e12
let open_after_clk_ps = (t_open - t_clk_fall)*1e12
let reset_off_after_clk_ps = (t_reset_off90 - t_clk_fall)*1e12
let clkdig_delay_ps = (t_clkdig_rise - t_clk_fall)*1e12
echo "reference_open_margin_ps = $&reference_open_margin_ps"
echo "reset_off_margin_ps = $&reset_off_margin_ps"
echo "reference_skew_ps = $&reference_skew_ps"
echo "reference_skew_on_ps = $&reference_skew_on_ps"
echo "switch_open_margin_ps = $&switch_open_margin_ps"
echo "close_after_reset_ps = $&close_after_reset_ps"
echo "decision_window_ps = $&decision_window_ps"
echo "precharge_lead_ps = $&precharge_lead_ps"
echo "ph1e_width_ps = $&ph1e_width_ps"
echo "sampling_delay_ps = $&sampling_delay_ps"
echo "open_after_clk_ps = $&open_after_clk_ps"
echo "reset_off_after_clk_ps = $&reset_off_after_clk_ps"
echo "clkdig_delay_ps = $&clkdig_delay_ps"

* calibration cycle: the calibration switches in place of the input switches
meas tran t_cal_ph2r_fall  when v(xslice.ph2r)=hv fall=1 td=28.4n
meas tran t_cal_ph2rb_rise when v(xslice.ph2rb)=hv rise=1 td=28.4n
meas tran t_cal_close      when v(xslice.ph1cb)=hv fall=1 td=28.4n
meas tran t_cal_reset_off90 when v(xslice.ph1eb)=hi rise=1 td=30.4n
meas tran t_cal_open       when v(xslice.ph1cb)=hv rise=1 td=30.4n
let cal_reference_late = t_cal_ph2r_fall
if t_cal_ph2rb_rise > cal_reference_late
  let cal_reference_late = t_cal_ph2rb_rise
end
let cal_reference_open_margin_ps = (t_cal_close - cal_reference_late)*1e12
let cal_reset_off_margin_ps = (t_cal_open - t_cal_reset_off90)*1e12
meas tran t_ref_open when v(xslice.ph1sb)=hv rise=1 td=10.4n
let calibration_switch_skew_ps = (t_cal_open - 20n - t_ref_open)*1e12
meas tran ph1sb_min_cal min v(xslice.ph1sb) from=24n to=36n
meas tran ph1cb_min_conv min v(xslice.ph1cb) from=8n to=20n
echo "cal_reference_open_margin_ps = $&cal_reference_open_margin_ps"
echo "cal_reset_off_margin_ps = $&cal_reset_off_margin_ps"
echo "calibration_switch_skew_ps = $&calibration_switch_skew_ps"
echo "ph1sb_min_cal_v = $&ph1sb_min_cal"
echo "ph1cb_min_conv_v = $&ph1cb_min_conv"

* edges at the slice's gates, 10 to 90%
meas tran ph1sb_fall_a when v(xslice.ph1sb)=hi fall=1 td=12.4n
meas tran ph1sb_fall_b when v(xslice.ph1sb)=lo fall=1 td=12.4n
let ph1sb_fall_ps = (ph1sb_fall_b - ph1sb_fall_a)*1e12
meas tran ph1sb_rise_a when v(xslice.ph1sb)=lo rise=1 td=14.4n
meas tran ph1sb_rise_b when v(xslice.ph1sb)=hi rise=1 td=14.4n
let ph1sb_rise_ps = (ph1sb_rise_b - ph1sb_rise_a)*1e12
meas tran ph1cb_fall_a when v(xslice.ph1cb)=hi fall=1 td=28.4n
meas tran ph1cb_fall_b when v(xslice.ph1cb)=lo fall=1 td=28.4n
let ph1cb_fall_ps = (ph1cb_fall_b - ph1cb_fall_a)*1e12
meas tran ph1cb_rise_a when v(xslice.ph1cb)=lo rise=1 td=30.4n
meas tran ph1cb_rise_b when v(xslice.ph1cb)=hi rise=1 td=30.4n
let ph1cb_rise_ps = (ph1cb_rise_b - ph1cb_rise_a)*1e12
meas tran ph1eb_fall_a when v(xslice.ph1eb)=hi fall=1 td=12.4n
meas tran ph1eb_fall_b when v(xslice.ph1eb)=lo fall=1 td=12.4n
let ph1eb_fall_ps = (ph1eb_fall_b - ph1eb_fall_a)*1e12
meas tran ph1eb_rise_a when v(xslice.ph1eb)=lo rise=1 td=14.4n
meas tran ph1eb_rise_b when v(xslice.ph1eb)=hi rise=1 td=14.4n
let ph1eb_rise_ps = (ph1eb_rise_b - ph1eb_rise_a)*1e12
meas tran ph2r_fall_a when v(xslice.ph2r)=hi fall=1 td=12.4n
meas tran ph2r_fall_b when v(xslice.ph2r)=lo fall=1 td=12.4n
let ph2r_fall_ps = (ph2r_fall_b - ph2r_fall_a)*1e12
meas tran ph2r_rise_a when v(xslice.ph2r)=lo rise=1 td=14.4n
meas tran ph2r_rise_b when v(xslice.ph2r)=hi rise=1 td=14.4n
let ph2r_rise_ps = (ph2r_rise_b - ph2r_rise_a)*1e12
meas tran ph2rb_rise_a when v(xslice.ph2rb)=lo rise=1 td=12.4n
meas tran ph2rb_rise_b when v(xslice.ph2rb)=hi rise=1 td=12.4n
let ph2rb_rise_ps = (ph2rb_rise_b - ph2rb_rise_a)*1e12
meas tran ph2rb_fall_a when v(xslice.ph2rb)=hi fall=1 td=14.4n
meas tran ph2rb_fall_b when v(xslice.ph2rb)=lo fall=1 td=14.4n
let ph2rb_fall_ps = (ph2rb_fall_b - ph2rb_fall_a)*1e12
meas tran lclk_rise_a when v(xslice.lclk)=lo rise=1 td=12.4n
meas tran lclk_rise_b when v(xslice.lclk)=hi rise=1 td=12.4n
let lclk_rise_ps = (lclk_rise_b - lclk_rise_a)*1e12
meas tran lclk_fall_a when v(xslice.lclk)=hi fall=1 td=12.4n
meas tran lclk_fall_b when v(xslice.lclk)=lo fall=1 td=12.4n
let lclk_fall_ps = (lclk_fall_b - lclk_fall_a)*1e12
let edge_max_ps = ph1sb_fall_ps
if ph1sb_rise_ps > edge_max_ps
  let edge_max_ps = ph1sb_rise_ps
end
if ph1cb_fall_ps > edge_max_ps
  let edge_max_ps = ph1cb_fall_ps
end
if ph1cb_rise_ps > edge_max_ps
  let edge_max_ps = ph1cb_rise_ps
end
if ph1eb_fall_ps > edge_max_ps
  let edge_max_ps = ph1eb_fall_ps
end
if ph1eb_rise_ps > edge_max_ps
  let edge_max_ps = ph1eb_rise_ps
end
if ph2r_fall_ps > edge_max_ps
  let edge_max_ps = ph2r_fall_ps
end
if ph2r_rise_ps > edge_max_ps
  let edge_max_ps = ph2r_rise_ps
end
if ph2rb_rise_ps > edge_max_ps
  let edge_max_ps = ph2rb_rise_ps
end
if ph2rb_fall_ps > edge_max_ps
  let edge_max_ps = ph2rb_fall_ps
end
if lclk_rise_ps > edge_max_ps
  let edge_max_ps = lclk_rise_ps
end
if lclk_fall_ps > edge_max_ps
  let edge_max_ps = lclk_fall_ps
end
echo "ph1sb_fall_ps = $&ph1sb_fall_ps"
echo "ph1sb_rise_ps = $&ph1sb_rise_ps"
echo "ph1cb_fall_ps = $&ph1cb_fall_ps"
echo "ph1cb_rise_ps = $&ph1cb_rise_ps"
echo "ph1eb_fall_ps = $&ph1eb_fall_ps"
echo "ph1eb_rise_ps = $&ph1eb_rise_ps"
echo "ph2r_fall_ps = $&ph2r_fall_ps"
echo "ph2r_rise_ps = $&ph2r_rise_ps"
echo "ph2rb_rise_ps = $&ph2rb_rise_ps"
echo "ph2rb_fall_ps = $&ph2rb_fall_ps"
echo "lclk_rise_ps = $&lclk_rise_ps"
echo "lclk_fall_ps = $&lclk_fall_ps"
echo "edge_max_ps = $&edge_max_ps"
* trunk edges, 10 to 90%
meas tran trunk_ph1s_rise_a when v(ph1s)=lo rise=1 td=12.4n
meas tran trunk_ph1s_rise_b when v(ph1s)=hi rise=1 td=12.4n
let trunk_ph1s_rise_ps = (trunk_ph1s_rise_b - trunk_ph1s_rise_a)*1e12
meas tran trunk_ph1s_fall_a when v(ph1s)=hi fall=1 td=14.4n
meas tran trunk_ph1s_fall_b when v(ph1s)=lo fall=1 td=14.4n
let trunk_ph1s_fall_ps = (trunk_ph1s_fall_b - trunk_ph1s_fall_a)*1e12
meas tran trunk_ph1e_rise_a when v(ph1e)=lo rise=1 td=12.4n
meas tran trunk_ph1e_rise_b when v(ph1e)=hi rise=1 td=12.4n
let trunk_ph1e_rise_ps = (trunk_ph1e_rise_b - trunk_ph1e_rise_a)*1e12
meas tran trunk_ph1e_fall_a when v(ph1e)=hi fall=1 td=14.4n
meas tran trunk_ph1e_fall_b when v(ph1e)=lo fall=1 td=14.4n
let trunk_ph1e_fall_ps = (trunk_ph1e_fall_b - trunk_ph1e_fall_a)*1e12
meas tran trunk_ph2_fall_a when v(ph2)=hi fall=1 td=12.4n
meas tran trunk_ph2_fall_b when v(ph2)=lo fall=1 td=12.4n
let trunk_ph2_fall_ps = (trunk_ph2_fall_b - trunk_ph2_fall_a)*1e12
meas tran trunk_ph2_rise_a when v(ph2)=lo rise=1 td=14.4n
meas tran trunk_ph2_rise_b when v(ph2)=hi rise=1 td=14.4n
let trunk_ph2_rise_ps = (trunk_ph2_rise_b - trunk_ph2_rise_a)*1e12
meas tran trunk_ph2b_rise_a when v(ph2b)=lo rise=1 td=12.4n
meas tran trunk_ph2b_rise_b when v(ph2b)=hi rise=1 td=12.4n
let trunk_ph2b_rise_ps = (trunk_ph2b_rise_b - trunk_ph2b_rise_a)*1e12
meas tran trunk_ph2b_fall_a when v(ph2b)=hi fall=1 td=14.4n
meas tran trunk_ph2b_fall_b when v(ph2b)=lo fall=1 td=14.4n
let trunk_ph2b_fall_ps = (trunk_ph2b_fall_b - trunk_ph2b_fall_a)*1e12
meas tran trunk_lclkb_fall_a when v(lclkb)=hi fall=1 td=12.4n
meas tran trunk_lclkb_fall_b when v(lclkb)=lo fall=1 td=12.4n
let trunk_lclkb_fall_ps = (trunk_lclkb_fall_b - trunk_lclkb_fall_a)*1e12
meas tran trunk_lclkb_rise_a when v(lclkb)=lo rise=1 td=12.4n
meas tran trunk_lclkb_rise_b when v(lclkb)=hi rise=1 td=12.4n
let trunk_lclkb_rise_ps = (trunk_lclkb_rise_b - trunk_lclkb_rise_a)*1e12
let trunk_edge_max_ps = trunk_ph1s_rise_ps
if trunk_ph1s_fall_ps > trunk_edge_max_ps
  let trunk_edge_max_ps = trunk_ph1s_fall_ps
end
if trunk_ph1e_rise_ps > trunk_edge_max_ps
  let trunk_edge_max_ps = trunk_ph1e_rise_ps
end
if trunk_ph1e_fall_ps > trunk_edge_max_ps
  let trunk_edge_max_ps = trunk_ph1e_fall_ps
end
if trunk_ph2_fall_ps > trunk_edge_max_ps
  let trunk_edge_max_ps = trunk_ph2_fall_ps
end
if trunk_ph2_rise_ps > trunk_edge_max_ps
  let trunk_edge_max_ps = trunk_ph2_rise_ps
end
if trunk_ph2b_rise_ps > trunk_edge_max_ps
  let trunk_edge_max_ps = trunk_ph2b_rise_ps
end
if trunk_ph2b_fall_ps > trunk_edge_max_ps
  let trunk_edge_max_ps = trunk_ph2b_fall_ps
end
if trunk_lclkb_fall_ps > trunk_edge_max_ps
  let trunk_edge_max_ps = trunk_lclkb_fall_ps
end
if trunk_lclkb_rise_ps > trunk_edge_max_ps
  let trunk_edge_max_ps = trunk_lclkb_rise_ps
end
echo "trunk_ph1s_rise_ps = $&trunk_ph1s_rise_ps"
echo "trunk_ph1s_fall_ps = $&trunk_ph1s_fall_ps"
echo "trunk_ph1e_rise_ps = $&trunk_ph1e_rise_ps"
echo "trunk_ph1e_fall_ps = $&trunk_ph1e_fall_ps"
echo "trunk_ph2_fall_ps = $&trunk_ph2_fall_ps"
echo "trunk_ph2_rise_ps = $&trunk_ph2_rise_ps"
echo "trunk_ph2b_rise_ps = $&trunk_ph2b_rise_ps"
echo "trunk_ph2b_fall_ps = $&trunk_ph2b_fall_ps"
echo "trunk_lclkb_fall_ps = $&trunk_lclkb_fall_ps"
echo "trunk_lclkb_rise_ps = $&trunk_lclkb_rise_ps"
echo "trunk_edge_max_ps = $&trunk_edge_max_ps"

* the generator's supply
meas tran idd avg i(vdd) from=8n to=20n
let power_uw = -idd*supply*1e6
echo "power_uw = $&power_uw"
.endc
.end
