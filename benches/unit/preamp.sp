preamp unit bench
* ============================================================================
* preamp.sp -- gain, bandwidth and noise of the preamplifier
* ============================================================================

vdd vdd 0 {vdd}
iref vdd ibias 20u
xbias ibias vbn vlatch vdd 0 bias

* gates at vdd, as after reset, with a small differential signal
vcm gcm 0 {vdd}
vip inp gcm dc 0 ac 0.5
vin inn gcm dc 0 ac -0.5
.include analog/preamp.spice
xdut inp inn outp outn vbn vdd 0 preamp

* next stage
* The direct latch's C, its own interpolated C/2 and the previous slice's
* C/2, each into about 5 fF of latch input.
xcd  ldp outp sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xci1 lip outp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xci2 lqp outp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
cld ldp 0 5f
cli lip 0 5f
clq lqp 0 5f
xcdn ldn outn sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcin1 lin outn sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xcin2 lqn outn sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
cldn ldn 0 5f
clin lin 0 5f
clqn lqn 0 5f
rld ldp vdd 1g
rli lip vdd 1g
rlq lqp vdd 1g
rldn ldn vdd 1g
rlin lin vdd 1g
rlqn lqn vdd 1g

.control
set num_threads=1
op
let tail_v = v(xdut.tail)
let out_cm_drop = v(vdd) - v(outp)
* drain-gate margin: the input device's threshold less its gate-drain voltage
let threshold_v = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vth]
let input_gm_ms = 1000*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let drain_gate_margin_v = threshold_v - (v(inp) - v(outp))
echo "tail_v = $&tail_v"
echo "load_drop_v = $&out_cm_drop"
echo "input_threshold_v = $&threshold_v"
echo "input_gm_ms = $&input_gm_ms"
echo "drain_gate_margin_v = $&drain_gate_margin_v"
ac dec 40 1e6 1e11
let gain = mag(v(outp)-v(outn))
meas ac gain_dc find gain at=1e6
let g3 = gain_dc/sqrt(2)
meas ac f3db when gain=g3 fall=1
let tau_ps = 1e12/(2*3.14159265*f3db)
echo "gain = $&gain_dc"
set gain_value = $&gain_dc
echo "tau_ps = $&tau_ps"
* Integrate the output spectrum here: noise2's totals read far too high in
* this build, about 500 times the integral of the spectrum.
noise v(outp,outn) vip dec 20 1e6 1e10
setplot noise1
let output_squared = integ(onoise_spectrum^2)
let points = length(output_squared)
let input_uv = 1e6*sqrt(output_squared[points-1])/$gain_value
echo "input_noise_uv_rms = $&input_uv"
.endc
.end
