* ============================================================================
* phase_load.spice -- phase trunk load of slices left out
* ============================================================================
* A bench that leaves slices out of the array loads the trunk with one
* instance of this: slices is the number left out, and present the number
* of slices simulated as schematic cells, whose trunk wiring no extraction
* supplies (0 where the slices are extracted). Each absent slice puts its
* buffer's input and its share of the trunk's wiring on each line; its
* local phases are driven by its own buffers and load the clock generator
* no more.
*
* The buffer inputs are the charge that one phase_buffers inverter takes
* from the trunk over a full swing, with one slice's gates and 25 fF of
* wiring on its output (tt). The wiring is one compact slice's extraction
* (signoff run signoff/slice.toml, parasitics "c"): each line's capacitance
* to every net but the other trunk lines, and the couplings between trunk
* lines, which switch, kept as couplings where above 1 fF.

.subckt phase_load ph1s ph1c ph1e ph2 ph2b lclkb vss slices=7 present=0
.param input_ph1s=14.7f input_ph1c=14.7f input_ph1e=17.3f
.param input_ph2=11.6f input_ph2b=11.1f input_lclkb=19.6f
.param wire_ph1s=41.9f wire_ph1c=43.9f wire_ph1e=22.5f
.param wire_ph2=29.6f wire_ph2b=16.6f wire_lclkb=46.3f
.param pair_ph1s_ph1c=34.3f pair_ph1e_ph2b=15.3f

* buffer inputs and wiring to fixed nets
cph1s  ph1s  vss {slices*(input_ph1s + wire_ph1s) + present*(wire_ph1s + pair_ph1s_ph1c)}
cph1c  ph1c  vss {slices*(input_ph1c + wire_ph1c) + present*(wire_ph1c + pair_ph1s_ph1c)}
cph1e  ph1e  vss {slices*(input_ph1e + wire_ph1e) + present*(wire_ph1e + pair_ph1e_ph2b)}
cph2   ph2   vss {slices*(input_ph2 + wire_ph2) + present*wire_ph2}
cph2b  ph2b  vss {slices*(input_ph2b + wire_ph2b) + present*(wire_ph2b + pair_ph1e_ph2b)}
clclkb lclkb vss {slices*(input_lclkb + wire_lclkb) + present*wire_lclkb}

* between trunk lines
cph1s_ph1c  ph1s ph1c  {slices*pair_ph1s_ph1c}
cph1e_ph2b  ph1e ph2b  {slices*pair_ph1e_ph2b}

.ends phase_load
