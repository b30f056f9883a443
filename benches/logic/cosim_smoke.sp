laiflash logic d_cosim smoke test
* ============================================================================
* cosim_smoke.sp -- laiflash logic run through ngspice d_cosim
* ============================================================================
* Comparators T1 to T7 decide 1 and T9 to T15 decide 0 whatever their trim;
* T8 is a behavioural comparator with an offset of offset8 trim steps, so its
* search runs in a closed loop through the bridges. Run from the repository
* root after `make logic`, which builds build/logic/laiflash_cosim.vvp with
* iverilog -g2012 from rtl/laiflash_cosim.sv and the three logic sources.

.param vdd=1.8
.param tclk=4n
.param trelease=10n
.param offset8=7.3
.csparam vdd={vdd}
.csparam tclk={tclk}

* Supplies and stimulus
vhigh high 0 {vdd}
vlow low 0 0
vclk clk 0 pulse(0 {vdd} 0 10p 10p {tclk/2-10p} {tclk})
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+10p} {vdd})

* Comparator T8: positive res8 decides 1, tp raises the threshold
btrim8 res8 0 v={offset8} - (8*v(tp8_3) + 4*v(tp8_2) + 2*v(tp8_1) + v(tp8_0)
+ - 8*v(tn8_3) - 4*v(tn8_2) - 2*v(tn8_1) - v(tn8_0)) / {vdd}
aadc_t8 [res8] [d_t8] adc_comparator
.model adc_comparator adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* Inputs: clk, rst_n, T15 to T9 low, T7 to T1 high
aadc_in [clk rst_n low low low low low low low high high high high high high high]
+ [d_clk d_rst_n d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9
+ d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] adc_in
.model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Logic: din = {clk, rst_n, T15..T1}, dout[125] first
adut [d_clk d_rst_n d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6
+ d_t5 d_t4 d_t3 d_t2 d_t1 ] [ d_code_3 d_code_2 d_code_1 d_code_0 d_cal_done
+ d_cal d_tn15_3 d_tn15_2 d_tn15_1 d_tn15_0 d_tp15_3 d_tp15_2 d_tp15_1
+ d_tp15_0 d_tn14_3 d_tn14_2 d_tn14_1 d_tn14_0 d_tp14_3 d_tp14_2 d_tp14_1
+ d_tp14_0 d_tn13_3 d_tn13_2 d_tn13_1 d_tn13_0 d_tp13_3 d_tp13_2 d_tp13_1
+ d_tp13_0 d_tn12_3 d_tn12_2 d_tn12_1 d_tn12_0 d_tp12_3 d_tp12_2 d_tp12_1
+ d_tp12_0 d_tn11_3 d_tn11_2 d_tn11_1 d_tn11_0 d_tp11_3 d_tp11_2 d_tp11_1
+ d_tp11_0 d_tn10_3 d_tn10_2 d_tn10_1 d_tn10_0 d_tp10_3 d_tp10_2 d_tp10_1
+ d_tp10_0 d_tn9_3 d_tn9_2 d_tn9_1 d_tn9_0 d_tp9_3 d_tp9_2 d_tp9_1 d_tp9_0
+ d_tn8_3 d_tn8_2 d_tn8_1 d_tn8_0 d_tp8_3 d_tp8_2 d_tp8_1 d_tp8_0 d_tn7_3
+ d_tn7_2 d_tn7_1 d_tn7_0 d_tp7_3 d_tp7_2 d_tp7_1 d_tp7_0 d_tn6_3 d_tn6_2
+ d_tn6_1 d_tn6_0 d_tp6_3 d_tp6_2 d_tp6_1 d_tp6_0 d_tn5_3 d_tn5_2 d_tn5_1
+ d_tn5_0 d_tp5_3 d_tp5_2 d_tp5_1 d_tp5_0 d_tn4_3 d_tn4_2 d_tn4_1 d_tn4_0
+ d_tp4_3 d_tp4_2 d_tp4_1 d_tp4_0 d_tn3_3 d_tn3_2 d_tn3_1 d_tn3_0 d_tp3_3
+ d_tp3_2 d_tp3_1 d_tp3_0 d_tn2_3 d_tn2_2 d_tn2_1 d_tn2_0 d_tp2_3 d_tp2_2
+ d_tp2_1 d_tp2_0 d_tn1_3 d_tn1_2 d_tn1_1 d_tn1_0 d_tp1_3 d_tp1_2 d_tp1_1
+ d_tp1_0 ] laiflash_dut
.model laiflash_dut d_cosim simulation="ivlng" delay=10p
+ sim_args=["build/logic/laiflash_cosim.vvp"]

* Outputs back to voltages
adac_out [d_code_3 d_code_2 d_code_1 d_code_0 d_cal_done d_cal d_tn15_3
+ d_tn15_2 d_tn15_1 d_tn15_0 d_tp15_3 d_tp15_2 d_tp15_1 d_tp15_0 d_tn14_3
+ d_tn14_2 d_tn14_1 d_tn14_0 d_tp14_3 d_tp14_2 d_tp14_1 d_tp14_0 d_tn13_3
+ d_tn13_2 d_tn13_1 d_tn13_0 d_tp13_3 d_tp13_2 d_tp13_1 d_tp13_0 d_tn12_3
+ d_tn12_2 d_tn12_1 d_tn12_0 d_tp12_3 d_tp12_2 d_tp12_1 d_tp12_0 d_tn11_3
+ d_tn11_2 d_tn11_1 d_tn11_0 d_tp11_3 d_tp11_2 d_tp11_1 d_tp11_0 d_tn10_3
+ d_tn10_2 d_tn10_1 d_tn10_0 d_tp10_3 d_tp10_2 d_tp10_1 d_tp10_0 d_tn9_3
+ d_tn9_2 d_tn9_1 d_tn9_0 d_tp9_3 d_tp9_2 d_tp9_1 d_tp9_0 d_tn8_3 d_tn8_2
+ d_tn8_1 d_tn8_0 d_tp8_3 d_tp8_2 d_tp8_1 d_tp8_0 d_tn7_3 d_tn7_2 d_tn7_1
+ d_tn7_0 d_tp7_3 d_tp7_2 d_tp7_1 d_tp7_0 d_tn6_3 d_tn6_2 d_tn6_1 d_tn6_0
+ d_tp6_3 d_tp6_2 d_tp6_1 d_tp6_0 d_tn5_3 d_tn5_2 d_tn5_1 d_tn5_0 d_tp5_3
+ d_tp5_2 d_tp5_1 d_tp5_0 d_tn4_3 d_tn4_2 d_tn4_1 d_tn4_0 d_tp4_3 d_tp4_2
+ d_tp4_1 d_tp4_0 d_tn3_3 d_tn3_2 d_tn3_1 d_tn3_0 d_tp3_3 d_tp3_2 d_tp3_1
+ d_tp3_0 d_tn2_3 d_tn2_2 d_tn2_1 d_tn2_0 d_tp2_3 d_tp2_2 d_tp2_1 d_tp2_0
+ d_tn1_3 d_tn1_2 d_tn1_1 d_tn1_0 d_tp1_3 d_tp1_2 d_tp1_1 d_tp1_0 ] [ code_3
+ code_2 code_1 code_0 cal_done cal tn15_3 tn15_2 tn15_1 tn15_0 tp15_3 tp15_2
+ tp15_1 tp15_0 tn14_3 tn14_2 tn14_1 tn14_0 tp14_3 tp14_2 tp14_1 tp14_0 tn13_3
+ tn13_2 tn13_1 tn13_0 tp13_3 tp13_2 tp13_1 tp13_0 tn12_3 tn12_2 tn12_1 tn12_0
+ tp12_3 tp12_2 tp12_1 tp12_0 tn11_3 tn11_2 tn11_1 tn11_0 tp11_3 tp11_2 tp11_1
+ tp11_0 tn10_3 tn10_2 tn10_1 tn10_0 tp10_3 tp10_2 tp10_1 tp10_0 tn9_3 tn9_2
+ tn9_1 tn9_0 tp9_3 tp9_2 tp9_1 tp9_0 tn8_3 tn8_2 tn8_1 tn8_0 tp8_3 tp8_2
+ tp8_1 tp8_0 tn7_3 tn7_2 tn7_1 tn7_0 tp7_3 tp7_2 tp7_1 tp7_0 tn6_3 tn6_2
+ tn6_1 tn6_0 tp6_3 tp6_2 tp6_1 tp6_0 tn5_3 tn5_2 tn5_1 tn5_0 tp5_3 tp5_2
+ tp5_1 tp5_0 tn4_3 tn4_2 tn4_1 tn4_0 tp4_3 tp4_2 tp4_1 tp4_0 tn3_3 tn3_2
+ tn3_1 tn3_0 tp3_3 tp3_2 tp3_1 tp3_0 tn2_3 tn2_2 tn2_1 tn2_0 tp2_3 tp2_2
+ tp2_1 tp2_0 tn1_3 tn1_2 tn1_1 tn1_0 tp1_3 tp1_2 tp1_1 tp1_0 ] dac_out
.model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p

.options noinit

.control
set num_threads=1
save clk rst_n cal cal_done code_3 code_2 code_1 code_0
+ tp8_3 tp8_2 tp8_1 tp8_0 tn8_3 tn8_2 tn8_1 tn8_0
+ tp1_3 tp1_2 tp1_1 tp1_0 tn15_3 tn15_2 tn15_1 tn15_0
tran 10p 200n
let failures = 0
let vhalf = vdd / 2

* Release and cal_done times; a failed measure keeps the sentinel
let t_release = -1
let t_cal_done = -1
let t_cal_fall = -1
meas tran t_release when v(rst_n)=$&vhalf rise=1
meas tran t_cal_done when v(cal_done)=$&vhalf rise=1
meas tran t_cal_fall when v(cal)=$&vhalf fall=1
if t_release < 0
  echo FAIL: rst_n release not found
  let failures = failures + 1
end
if t_cal_done < 0
  echo FAIL: cal_done never rose
  let failures = failures + 1
end
if t_cal_fall < 0
  echo FAIL: cal never fell
  let failures = failures + 1
end

* Cycles from release to cal_done, counting the edge that raised it
let cal_cycles = floor((t_cal_done - t_release) / tclk) + 1
let done_after_fall = floor((t_cal_done - t_cal_fall) / tclk + 0.5)

* Final values at the last time point
let last = length(time) - 1
let tp8 = 8*floor(v(tp8_3)[last]/vdd + 0.5) + 4*floor(v(tp8_2)[last]/vdd + 0.5)
+ + 2*floor(v(tp8_1)[last]/vdd + 0.5) + floor(v(tp8_0)[last]/vdd + 0.5)
let tn8 = 8*floor(v(tn8_3)[last]/vdd + 0.5) + 4*floor(v(tn8_2)[last]/vdd + 0.5)
+ + 2*floor(v(tn8_1)[last]/vdd + 0.5) + floor(v(tn8_0)[last]/vdd + 0.5)
let tp1 = 8*floor(v(tp1_3)[last]/vdd + 0.5) + 4*floor(v(tp1_2)[last]/vdd + 0.5)
+ + 2*floor(v(tp1_1)[last]/vdd + 0.5) + floor(v(tp1_0)[last]/vdd + 0.5)
let tn15 = 8*floor(v(tn15_3)[last]/vdd + 0.5) + 4*floor(v(tn15_2)[last]/vdd + 0.5)
+ + 2*floor(v(tn15_1)[last]/vdd + 0.5) + floor(v(tn15_0)[last]/vdd + 0.5)
let code = 8*floor(v(code_3)[last]/vdd + 0.5) + 4*floor(v(code_2)[last]/vdd + 0.5)
+ + 2*floor(v(code_1)[last]/vdd + 0.5) + floor(v(code_0)[last]/vdd + 0.5)

* Expected: 34 edges, T8 trimmed to tp 7, ends saturated, code 8
if cal_cycles > 40
  echo FAIL: cal_done later than 40 cycles
  let failures = failures + 1
end
if done_after_fall <> 3
  echo FAIL: cal_done not three cycles after cal fell
  let failures = failures + 1
end
if tp8 <> 7 or tn8 <> 0
  echo FAIL: T8 trim is not tp 7
  let failures = failures + 1
end
if tp1 <> 15 or tn15 <> 15
  echo FAIL: end comparators not saturated
  let failures = failures + 1
end
if code <> 8
  echo FAIL: code after calibration is not 8
  let failures = failures + 1
end

echo "cal_cycles = $&cal_cycles"
let cal_done_ns = t_cal_done * 1e9
echo "cal_done_ns = $&cal_done_ns"
echo "cal_done_after_cal_fall = $&done_after_fall"
echo "tp8 = $&tp8"
echo "tn8 = $&tn8"
echo "tp1 = $&tp1"
echo "tn15 = $&tn15"
echo "code = $&code"
echo "smoke_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end
