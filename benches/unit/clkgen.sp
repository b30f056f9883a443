clkgen unit bench
* ============================================================================
* clkgen.sp -- phases, gaps and drive of the clock generator
* ============================================================================

* bench clock, 250 MHz, 50 ps edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclk clksrc clk 50
vdd vdd 0 {vdd}
vcal calsrc 0 pwl(0 0 20.6n 0 20.65n {vdd} 36.6n {vdd} 36.65n 0)
rcal calsrc cal 1k
ccal cal 0 2f

xdut clk cal ph1sb ph1cb ph1e ph1eb ph2r ph2rb lclk clk_dig vdd 0 clkgen

* array loads
* Eight extracted slices and the trunk.
.include benches/phase_load.spice
xarray ph1sb ph1cb ph1eb ph2r ph2rb lclk 0 phase_load slices=8
cl3 ph1e  0 10f
cl8 clk_dig 0 10f

.control
set num_threads=1
tran 2p 48n
meas tran supply find v(vdd) at=1n
let hv = supply/2
* normal conversion, cycle starting at 8.5 ns
meas tran t_ph1s_fall   when v(ph1sb)=hv rise=1 td=10.4n
meas tran t_ph2r_rise   when v(ph2r)=hv rise=1 td=10.4n
meas tran t_ph2r_fall   when v(ph2r)=hv fall=1 td=12.4n
meas tran t_lclk_rise   when v(lclk)=hv rise=1 td=12.4n
meas tran t_ph1e_rise   when v(ph1eb)=hv fall=1 td=12.4n
meas tran t_ph1s_rise   when v(ph1sb)=hv fall=1 td=12.4n
meas tran t_ph1e_fall   when v(ph1eb)=hv rise=1 td=10.4n
meas tran t_clkdig_rise when v(clk_dig)=hv rise=1 td=10.4n
meas tran t_clk_fall    when v(clk)=hv fall=1 td=10.4n
let gap_ph1_ph2_ps = (t_ph2r_rise - t_ph1s_fall)*1e12
let gap_ph2_ph1_ps = (t_ph1e_rise - t_ph2r_fall)*1e12
let decision_window_ps = (t_ph2r_fall - t_lclk_rise)*1e12
let ph1e_lead_ps = (t_ph1s_fall - t_ph1e_fall)*1e12
let clkdig_delay_ps = (t_clkdig_rise - t_clk_fall)*1e12
meas tran t_ph2rb_rise  when v(ph2rb)=hv rise=1 td=12.4n
let reference_skew_ps = (t_ph2rb_rise - t_ph2r_fall)*1e12
echo "reference_skew_ps = $&reference_skew_ps"
echo "gap_ph1_ph2_ps = $&gap_ph1_ph2_ps"
meas tran t_ph1s_next_fall when v(ph1sb)=hv rise=1 td=14.4n
meas tran t_ph2r_next_rise when v(ph2r)=hv rise=1 td=14.4n
let ph1_width_ps = (t_ph1s_next_fall - t_ph1s_rise)*1e12
let ph2_width_ps = (t_ph2r_fall - t_ph2r_rise)*1e12
echo "ph1_width_ps = $&ph1_width_ps"
echo "ph2_width_ps = $&ph2_width_ps"
echo "gap_ph2_ph1_ps = $&gap_ph2_ph1_ps"
echo "decision_window_ps = $&decision_window_ps"
echo "ph1e_lead_ps = $&ph1e_lead_ps"
* break before make: reference gates off before the input switches close
meas tran t_ph1e_next_fall when v(ph1eb)=hv rise=1 td=14.4n
let ph1e_width_ps = (t_ph1e_next_fall - t_ph1e_rise)*1e12
let ph2_ph1s_gap_ps = (t_ph1s_rise - t_ph2rb_rise)*1e12
let ph1s_ph1e_lead_ps = (t_ph1e_rise - t_ph1s_rise)*1e12
echo "ph1e_width_ps = $&ph1e_width_ps"
echo "ph2_ph1s_gap_ps = $&ph2_ph1s_gap_ps"
echo "ph1s_ph1e_lead_ps = $&ph1s_ph1e_lead_ps"
* ph1eb's rising edge, the sampling instant
let lo = supply*0.1
let hi = supply*0.9
meas tran t_ph1eb_10 when v(ph1eb)=lo rise=1 td=14.4n
meas tran t_ph1eb_90 when v(ph1eb)=hi rise=1 td=14.4n
let ph1eb_rise_ps = (t_ph1eb_90 - t_ph1eb_10)*1e12
let sampling_delay_ps = (t_ph1e_next_fall - 14.525n)*1e12
echo "ph1eb_rise_ps = $&ph1eb_rise_ps"
echo "sampling_delay_ps = $&sampling_delay_ps"
* reference gate edges, 10 to 90%
* ph1eb's rise kicks ph2r up through the phase lines' coupling: the 10%
* crossing is taken within the edge, no earlier than its 90 to 50% span
* before its 50% crossing.
meas tran t_ph2r_90 when v(ph2r)=hi rise=1 td=14.4n
meas tran t_ph2r_50 when v(ph2r)=hv rise=1 td=14.4n
let t_ph2r_from = t_ph2r_50 - 1.5*(t_ph2r_90 - t_ph2r_50)
meas tran t_ph2r_10 when v(ph2r)=lo rise=1 td=$&t_ph2r_from
meas tran t_ph2rb_90 when v(ph2rb)=hi fall=1 td=14.4n
meas tran t_ph2rb_10 when v(ph2rb)=lo fall=1 td=14.4n
let ph2r_rise_ps = (t_ph2r_90 - t_ph2r_10)*1e12
let ph2rb_fall_ps = (t_ph2rb_10 - t_ph2rb_90)*1e12
let ph2r_on_to_lclk_ps = (t_lclk_rise + 4n - t_ph2r_90)*1e12
echo "ph2r_rise_ps = $&ph2r_rise_ps"
echo "ph2rb_fall_ps = $&ph2rb_fall_ps"
echo "ph2r_on_to_lclk_ps = $&ph2r_on_to_lclk_ps"
echo "clkdig_delay_ps = $&clkdig_delay_ps"
* lclk and input switch edges, 10 to 90%
meas tran t_lclk_10 when v(lclk)=lo rise=1 td=12.4n
meas tran t_lclk_90 when v(lclk)=hi rise=1 td=12.4n
meas tran t_ph1sb_up_10 when v(ph1sb)=lo rise=1 td=14.4n
meas tran t_ph1sb_up_90 when v(ph1sb)=hi rise=1 td=14.4n
meas tran t_ph1sb_dn_90 when v(ph1sb)=hi fall=1 td=12.4n
meas tran t_ph1sb_dn_10 when v(ph1sb)=lo fall=1 td=12.4n
let lclk_rise_ps = (t_lclk_90 - t_lclk_10)*1e12
let ph1sb_rise_ps = (t_ph1sb_up_90 - t_ph1sb_up_10)*1e12
let ph1sb_fall_ps = (t_ph1sb_dn_10 - t_ph1sb_dn_90)*1e12
echo "lclk_rise_ps = $&lclk_rise_ps"
echo "ph1sb_rise_ps = $&ph1sb_rise_ps"
echo "ph1sb_fall_ps = $&ph1sb_fall_ps"
* resets off (ph1eb at 90%) before the input switches open
let reset_off_to_open_ps = (t_ph1s_next_fall - t_ph1eb_90)*1e12
echo "reset_off_to_open_ps = $&reset_off_to_open_ps"
* decision window to ph2r's first 10% of fall
meas tran t_ph2r_f90 when v(ph2r)=hi fall=1 td=12.4n
let decision_window_90_ps = (t_ph2r_f90 - t_lclk_rise)*1e12
echo "decision_window_90_ps = $&decision_window_90_ps"
* resets off and input switches open, from clk's fall
let reset_off_after_clk_ps = (t_ph1eb_90 - 14.525n)*1e12
let open_after_clk_ps = (t_ph1s_next_fall - 14.525n)*1e12
echo "reset_off_after_clk_ps = $&reset_off_after_clk_ps"
echo "open_after_clk_ps = $&open_after_clk_ps"
* coupled kicks: ph2r at the sampling edge, ph1cb while converting
meas tran ph2r_kick max v(ph2r) from=14.4n to=$&t_ph2r_from
meas tran ph1cb_min_conv min v(ph1cb) from=8n to=20n
echo "ph2r_kick_v = $&ph2r_kick"
echo "ph1cb_min_conv_v = $&ph1cb_min_conv"
* calibration: ph1sb held high, ph1cb low in ph1 while cal is high
meas tran ph1s_max_cal  min v(ph1sb)  from=24n to=36n
meas tran ph1c_min_cal  min v(ph1cb)  from=24n to=36n
meas tran t_ph1c_rise_cal when v(ph1cb)=hv rise=1 td=26.4n
meas tran t_ph1s_rise_ref when v(ph1sb)=hv rise=1 td=10.4n
let calibration_switch_skew_ps = (t_ph1c_rise_cal - 16n - t_ph1s_rise_ref)*1e12
* supply current
meas tran idd avg i(vdd) from=8n to=20n
let power_uw = -idd*supply*1e6
echo "power_uw = $&power_uw"
echo "ph1sb_min_cal_v = $&ph1s_max_cal"
echo "ph1cb_min_cal_v = $&ph1c_min_cal"
echo "calibration_switch_skew_ps = $&calibration_switch_skew_ps"
meas tran t_lclk_fall when v(lclk)=hv fall=1 td=12.4n
let lclk_high_ps = (t_lclk_fall - t_lclk_rise)*1e12
let precharge_before_sampling_ps = (t_ph1s_next_fall - t_lclk_fall)*1e12
echo "lclk_high_ps = $&lclk_high_ps"
echo "precharge_lead_ps = $&precharge_before_sampling_ps"
.endc
.end
