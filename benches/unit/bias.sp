bias unit bench
* ============================================================================
* bias.sp -- vbn and the eight preamplifier tail currents
* ============================================================================

vdd vdd 0 {vdd}
vpreamp preamp_supply 0 {vdd}
iref vdd ibias 20u
xdut ibias vbn vlatch vdd 0 bias
iload vlatch 0 0
.include analog/preamp.spice

* eight preamplifiers, gates at vdd as after reset, on their own supply
x1 vdd vdd o1p o1n vbn preamp_supply 0 preamp
x2 vdd vdd o2p o2n vbn preamp_supply 0 preamp
x3 vdd vdd o3p o3n vbn preamp_supply 0 preamp
x4 vdd vdd o4p o4n vbn preamp_supply 0 preamp
x5 vdd vdd o5p o5n vbn preamp_supply 0 preamp
x6 vdd vdd o6p o6n vbn preamp_supply 0 preamp
x7 vdd vdd o7p o7n vbn preamp_supply 0 preamp
x8 vdd vdd o8p o8n vbn preamp_supply 0 preamp

.control
set num_threads=1
let vlatch_v = 0
let vlatch_low = 0
let vlatch_high = 0
op
let vbn_v = v(vbn)
let tail_ua = -1e6*i(vpreamp)/8
let tail_ratio = tail_ua/20
echo "vbn_v = $&vbn_v"
echo "tail_ua = $&tail_ua"
echo "tail_ratio = $&tail_ratio"
let drop = v(preamp_supply) - v(o1p)
echo "load_drop_v = $&drop"
let vlatch_v = v(vlatch)

* latch level against the rail and a load
alter vdd dc = 1.62
op
let vlatch_low = v(vlatch)
alter vdd dc = 1.98
op
let vlatch_high = v(vlatch)
alter vdd dc = 1.62
alter iload dc = -10u
op
let vlatch_loaded = v(vlatch)
let vlatch_rail_mv = 1000*(vlatch_high - vlatch_low)
let vlatch_sink_mv = 1000*(vlatch_loaded - vlatch_low)
echo "vlatch_v = $&vlatch_v"
echo "vlatch_1v62_v = $&vlatch_low"
echo "vlatch_rail_mv = $&vlatch_rail_mv"
echo "vlatch_10ua_in_mv = $&vlatch_sink_mv"
.endc
.end
