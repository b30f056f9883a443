* ============================================================================
* phase_load.spice -- phase trunk load of slices left out
* ============================================================================
* A bench that leaves slices out of the array loads the trunk with one
* instance of this: slices is the number left out, present the number of
* slices simulated, whose own buffers load the trunk themselves. Each
* absent slice puts its buffer's input and its share of the trunk's
* wiring on each line; its local phases are driven by its own buffers and
* load the clock generator no more.
*
* The buffer inputs are the charge that one phase_buffers inverter takes
* from the trunk over a full swing, with one slice's gates and 25 fF of
* wiring on its output (tt). The wiring is an estimate until the compact
* slice is drawn and extracted: 60 um of metal 2 a slice at 0.3 um width,
* 0.3 fF of area, 4.5 fF of fringe, 6 fF of sidewall to the two
* neighbouring trunk lines at 0.3 um, counted to ground, and 1 fF for the
* stub to the buffer's gate.

.subckt phase_load ph1s ph1c ph1e ph2 ph2b lclkb vss slices=7 present=1
.param trunk=12f
.param input_ph1s=14.7f input_ph1c=14.7f input_ph1e=17.3f
.param input_ph2=11.6f input_ph2b=11.1f input_lclkb=19.6f

* buffer inputs and trunk wiring
cph1s  ph1s  vss {slices*(input_ph1s + trunk) + present*trunk}
cph1c  ph1c  vss {slices*(input_ph1c + trunk) + present*trunk}
cph1e  ph1e  vss {slices*(input_ph1e + trunk) + present*trunk}
cph2   ph2   vss {slices*(input_ph2 + trunk) + present*trunk}
cph2b  ph2b  vss {slices*(input_ph2b + trunk) + present*trunk}
clclkb lclkb vss {slices*(input_lclkb + trunk) + present*trunk}

.ends phase_load
