bias unit bench
* ============================================================================
* bias.sp -- vbn and the eight preamplifier tail currents
* ============================================================================

vdd vdd 0 {vdd}
iref vdd ibias 20u
xdut ibias vbn vdd 0 bias
.include analog/preamp.spice

* eight preamplifiers, gates at vdd as after reset
x1 vdd vdd o1p o1n vbn vdd 0 preamp
x2 vdd vdd o2p o2n vbn vdd 0 preamp
x3 vdd vdd o3p o3n vbn vdd 0 preamp
x4 vdd vdd o4p o4n vbn vdd 0 preamp
x5 vdd vdd o5p o5n vbn vdd 0 preamp
x6 vdd vdd o6p o6n vbn vdd 0 preamp
x7 vdd vdd o7p o7n vbn vdd 0 preamp
x8 vdd vdd o8p o8n vbn vdd 0 preamp

.control
set num_threads=1
op
let vbn_v = v(vbn)
let tail_ua = 1e6*(-i(vdd) - 20e-6)/8
let tail_ratio = tail_ua/20
echo "vbn_v = $&vbn_v"
echo "tail_ua = $&tail_ua"
echo "tail_ratio = $&tail_ratio"
let drop = v(vdd) - v(o1p)
echo "load_drop_v = $&drop"
.endc
.end
