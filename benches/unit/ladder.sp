ladder unit bench
* ============================================================================
* ladder.sp -- tap accuracy and settling after the sampling kick
* ============================================================================
* The references come through 20 ohm. At 1 ns each odd tap k takes the
* charge that a full-scale input (1.0 V and 0.6 V a side) leaves on the two
* left plates it serves, 20 fF x (1.6 V - 2 V_k): the plate's own 10 fF
* plus 50 fF in series with the floating preamplifier gate. The taps must
* be back within 2.5 mV by the end of ph2, 1.7 ns later.

vrefp vrefp_source 0 1.0
rrefp vrefp_source vrefp 20
vrefn vrefn_source 0 0.6
rrefn vrefn_source vrefn 20
xdut vrefp vrefn tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap8 0 ladder

* sampling kicks
ik1 0 tap1 pulse(0 87.5u 1n 10p 10p 80p 4n)
ik3 0 tap3 pulse(0 62.5u 1n 10p 10p 80p 4n)
ik5 0 tap5 pulse(0 37.5u 1n 10p 10p 80p 4n)
ik7 0 tap7 pulse(0 12.5u 1n 10p 10p 80p 4n)
ik9 0 tap9 pulse(0 -12.5u 1n 10p 10p 80p 4n)
ik11 0 tap11 pulse(0 -37.5u 1n 10p 10p 80p 4n)
ik13 0 tap13 pulse(0 -62.5u 1n 10p 10p 80p 4n)
ik15 0 tap15 pulse(0 -87.5u 1n 10p 10p 80p 4n)

.control
set num_threads=1
op
let resistance = (v(vrefp) - v(vrefn))/(-i(vrefp))
let step = (v(vrefp) - v(vrefn))/16
let worst = 0
let error1 = abs(v(tap1) - v(vrefn) - 1*step)
let error3 = abs(v(tap3) - v(vrefn) - 3*step)
let error5 = abs(v(tap5) - v(vrefn) - 5*step)
let error7 = abs(v(tap7) - v(vrefn) - 7*step)
let error9 = abs(v(tap9) - v(vrefn) - 9*step)
let error11 = abs(v(tap11) - v(vrefn) - 11*step)
let error13 = abs(v(tap13) - v(vrefn) - 13*step)
let error15 = abs(v(tap15) - v(vrefn) - 15*step)
let tap_error_uv = 1e6*max(max(max(error1, error3), max(error5, error7)), max(max(error9, error11), max(error13, error15)))
let full_scale_loss_mv = 1e3*(0.4 - (v(vrefp) - v(vrefn)))
echo "ladder_ohm = $&resistance"
echo "tap_error_uv = $&tap_error_uv"
echo "full_scale_loss_mv = $&full_scale_loss_mv"
let dc1 = v(tap1)
let dc9 = v(tap9)
let dc15 = v(tap15)
tran 2p 3n
meas tran settled1  find v(tap1)  at=2.7n
meas tran settled9  find v(tap9)  at=2.7n
meas tran settled15 find v(tap15) at=2.7n
meas tran kick1 max v(tap1) from=1n to=1.5n
let settle_mv = 1e3*max(max(abs(settled1 - op1.dc1), abs(settled9 - op1.dc9)), abs(settled15 - op1.dc15))
let kick_mv = 1e3*abs(kick1 - op1.dc1)
echo "settle_error_mv = $&settle_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
