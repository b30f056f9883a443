frontend tracking bench
* ============================================================================
* frontend.sp -- input tracking, reference settling and reset residue
* ============================================================================
* Three front ends run side by side at 0.6, 0.8 and 1.0 V a side. In cycle
* 2 the input ramps at 314 mV/ns, the slope of a full-scale 125 MHz sine,
* through the sampling instant; the tracking delay is the left plate's lag
* behind the input there. Cycle 3 samples a level 0.2 V away from the tap,
* so ph2 must settle the left plate onto the tap through the reference
* gates, read as ph2r starts to fall. Cycle 4's reset must clear the 0.2 V
* that ph2 left on the right plate (memory of the last sample).

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclock clock_source clk 50
vcal cal 0 0
xclock clk cal ph1s ph1c ph1e ph2 ph2b lclkb clk_dig vdd 0 clkgen
iref vdd ibias 20u
xbias ibias vbn vlatch vdd 0 bias
.include analog/frontend.spice
.include analog/preamp.spice
.include analog/phase_buffers.spice

* one front end at one level
* The other seven slices' sampling capacitors load the input, the ladder's
* decoupling the tap. Each cell stands for one slice: its own phase
* buffers drive the front end, the slice's other gates (latches and
* latch-side resets, as one schematic slice takes them at tt) and 25 fF of
* wiring on each local phase.
.subckt tracking_cell lp gp ph1s ph1c ph1e ph2 ph2b lclkb vbn vdd vss level=0.8
xbuffers ph1s ph1c ph1e ph2 ph2b lclkb ph1sb ph1cb ph1eb ph2rb ph2r lclk vdd vss phase_buffers
cwph1sb ph1sb vss 25f
cwph1cb ph1cb vss 25f
cwph1eb ph1eb vss 25f
cwph2r  ph2r  vss 25f
cwph2rb ph2rb vss 25f
cwlclk  lclk  vss 45.7f
xmdp vlatch_cell ph1eb vlatch_cell vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn vlatch_cell ph1eb vlatch_cell vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmip vlatch_cell ph1eb vlatch_cell vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmin vlatch_cell ph1eb vlatch_cell vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
vlatch_cell vlatch_cell vss 1.3
.param away={level > 0.7 ? level - 0.2 : level + 0.2}
* The ramp spans 10.5 to 11.4 ns, centred on 10.95 ns, so that it covers the
* sampling instant at every corner: 10.90 ns at ff_cold, 11.24 ns at ss_cold.
vin vin_source vss pwl(0 {level - 0.1413} 10.5n {level - 0.1413} 11.4n {level + 0.1413} 11.5n {level + 0.1413} 11.6n {away})
rin vin_source vinp 50
vtap tap_source vss {level}
rtap tap_source tap 1k
vother other_source vss 0.8
rother other_source vinn 50
rothertap other_source othertap 1k
xfront vinp vinn tap othertap gp gn ph1s ph1sb ph1c ph1cb ph1eb ph2r ph2rb vdd vss frontend
xpre gp gn outp outn vbn vdd vss preamp
cinput vinp vss 400f
cothers vinn vss 400f
xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcother othertap vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
elp lp vss xfront.lp vss 1
etap tap_copy vss tap vss 1
.ends tracking_cell

xlow  lp_low  gp_low  ph1s ph1c ph1e ph2 ph2b lclkb vbn vdd 0 tracking_cell level=0.6
xmid  lp_mid  gp_mid  ph1s ph1c ph1e ph2 ph2b lclkb vbn vdd 0 tracking_cell level=0.8
xhigh lp_high gp_high ph1s ph1c ph1e ph2 ph2b lclkb vbn vdd 0 tracking_cell level=1.0

* trunk load of the five other slices
.include benches/phase_load.spice
xothers ph1s ph1c ph1e ph2 ph2b lclkb 0 phase_load slices=5 present=3

.control
set num_threads=1
tran 2p 20n
meas tran supply find v(vdd) at=1n
let hv = supply/2
let early = 0.9*supply
meas tran t_ph2_end when v(xmid.ph2r)=early fall=1 td=15n
let after_time = t_ph2_end + 60e-12
meas tran after_low  find v(xlow.xfront.lp)  at=$&after_time
meas tran after_mid  find v(xmid.xfront.lp)  at=$&after_time
meas tran after_high find v(xhigh.xfront.lp) at=$&after_time
meas tran t_reset when v(xmid.ph1eb)=hv rise=1 td=17n
meas tran t_sample when v(xmid.ph1eb)=hv rise=1 td=10n
meas tran sampled_low  find v(xlow.xfront.lp)  at=t_sample
meas tran sampled_mid  find v(xmid.xfront.lp)  at=t_sample
meas tran sampled_high find v(xhigh.xfront.lp) at=t_sample
meas tran input_low  find v(xlow.vinp)  at=t_sample
meas tran input_mid  find v(xmid.vinp)  at=t_sample
meas tran input_high find v(xhigh.vinp) at=t_sample
let read_time = t_ph2_end - 30e-12
meas tran left_low  find v(xlow.xfront.lp)  at=$&read_time
meas tran left_mid  find v(xmid.xfront.lp)  at=$&read_time
meas tran left_high find v(xhigh.xfront.lp) at=$&read_time
meas tran tap_low  find v(xlow.tap)  at=$&read_time
meas tran tap_mid  find v(xmid.tap)  at=$&read_time
meas tran tap_high find v(xhigh.tap) at=$&read_time
meas tran right_low  find v(gp_low)  at=t_reset
meas tran right_mid  find v(gp_mid)  at=t_reset
meas tran right_high find v(gp_high) at=t_reset
* lag behind the source, so the 50 ohm and the other slices' load count
let slope = 0.314e9
let tau_low = (0.6 + slope*(t_sample - 10.95e-9) - sampled_low)/slope*1e12
let tau_mid = (0.8 + slope*(t_sample - 10.95e-9) - sampled_mid)/slope*1e12
let tau_high = (1.0 + slope*(t_sample - 10.95e-9) - sampled_high)/slope*1e12
let tau_max = max(max(tau_low, tau_mid), tau_high)
let tau_min = min(min(tau_low, tau_mid), tau_high)
let tau_spread = tau_max - tau_min
let settle = max(max(abs(left_low - tap_low), abs(left_mid - tap_mid)), abs(left_high - tap_high))*1e3
* The cells' right plates carried -0.2, +0.2 and -0.2 V into the reset:
* their spread at the sampling instant is memory of the last sample, the
* common part only a shift that every sample shares.
let residue = max(max(abs(right_low - supply), abs(right_mid - supply)), abs(right_high - supply))*1e3
let memory = (max(max(right_low, right_mid), right_high) - min(min(right_low, right_mid), right_high))*1e3
echo "delay_060_ps = $&tau_low"
echo "delay_080_ps = $&tau_mid"
echo "delay_100_ps = $&tau_high"
echo "delay_spread_ps = $&tau_spread"
echo "reference_settle_mv = $&settle"
echo "reset_residue_mv = $&residue"
echo "reset_memory_mv = $&memory"
* Left-plate step at ph2's fall: the part that differs between taps is an
* offset between the two sides of a slice, which the trim must take.
let injection_low = (after_low - left_low)*1e3
let injection_mid = (after_mid - left_mid)*1e3
let injection_high = (after_high - left_high)*1e3
let injection_spread = max(max(injection_low, injection_mid), injection_high) - min(min(injection_low, injection_mid), injection_high)
echo "injection_060_mv = $&injection_low"
echo "injection_080_mv = $&injection_mid"
echo "injection_100_mv = $&injection_high"
echo "injection_spread_mv = $&injection_spread"
.endc
.end
