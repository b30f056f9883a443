over-range junction unit bench
* ============================================================================
* overrange.sp -- whole macro at the ramp's over-range ends
* ============================================================================
* The input holds -425 mV for three cycles, then +425 mV for three, as at
* the ends of the converter's ramp. The end slices' preamplifier gates and
* latch inputs then rise above vdd, and the reset pfets' drains with them.
* Trims are zero and the logic is left out: the thermometer outputs drive
* register-pin loads only.

* supplies and references
* The supply node is not called vdd: ngspice reads a node that shares a
* parameter's name as that parameter on an instance line of over 100 nodes.
vsupply supply 0 {vdd}
vrefp vrefp_source 0 1.0
rrefp vrefp_source vrefp 20
vrefn vrefn_source 0 0.6
rrefn vrefn_source vrefn 20
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 20u
vcal cal 0 0

* clock and input
* The input changes in mid ph2, while every input switch is open.
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclock clock_source clk 50
vinp vinp_source 0 pwl(0 0.5875 11.5n 0.5875 11.6n 1.0125)
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 1.0125 11.5n 1.0125 11.6n 0.5875)
rinn vinn_source vinn 50

.include analog/laiflash.spice
xdut vinp vinn vrefp vrefn ibias clk cal clk_dig t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ supply 0 laiflash

* register pins
cload1 t1 0 2f
cload2 t2 0 2f
cload3 t3 0 2f
cload4 t4 0 2f
cload5 t5 0 2f
cload6 t6 0 2f
cload7 t7 0 2f
cload8 t8 0 2f
cload9 t9 0 2f
cload10 t10 0 2f
cload11 t11 0 2f
cload12 t12 0 2f
cload13 t13 0 2f
cload14 t14 0 2f
cload15 t15 0 2f
cclock clk_dig 0 2.4f

.control
set num_threads=1
tran 5p 24n
meas tran gate_high_n max v(xdut.xslice1.gn) from=12n to=24n
meas tran gate_high_p max v(xdut.xslice8.gp) from=0 to=12n
meas tran latch_high max v(xdut.xslice1.dp) from=0 to=24n
meas tran supply_v find v(supply) at=1n
let gate_over_v = max(gate_high_n, gate_high_p) - supply_v
echo "gate_over_vdd_v = $&gate_over_v"
.endc
.end
