* ============================================================================
* phase_load.spice -- clock phase load of extracted slices left out
* ============================================================================
* A bench that leaves slices out of the array loads their phases with one
* instance of this, slices set to the number left out. Each figure is one
* extracted slice's wiring and gates on its phase, driven one edge at a time
* (tt, and within 1 fF at ss_hot); the pairs of neighbouring phase lines
* stay couplings, since ph2r and ph2rb switch together in opposite
* directions. The trunk's 30 fF a phase is added once.

.subckt phase_load ph1sb ph1cb ph1eb ph2r ph2rb lclk vss slices=8 trunk=30f

* to ground
cph1sb  ph1sb vss {trunk + slices * 41.75f}
cph1cb  ph1cb vss {trunk + slices * 30.75f}
cph1eb  ph1eb vss {trunk + slices * 38.875f}  $ the plate equalizer's gate included
cph2r   ph2r  vss {trunk + slices * 13.625f}
cph2rb  ph2rb vss {trunk + slices * 10.25f}
clclk   lclk  vss {trunk + slices * 55.75f}

* between phase lines
cph2r_ph2rb  ph2r  ph2rb {slices * 16.625f}
cph1eb_ph2r  ph1eb ph2r  {slices * 16.75f}
cph1cb_ph1eb ph1cb ph1eb {slices * 16.75f}
cph1cb_ph1sb ph1cb ph1sb {slices * 17.375f}
clclk_ph2rb  lclk  ph2rb {slices * 16.625f}
cph1cb_ph2rb ph1cb ph2rb {slices * 4.75f}
cph1sb_ph2r  ph1sb ph2r  {slices * 4.375f}
cph1sb_ph2rb ph1sb ph2rb {slices * 4f}

.ends phase_load
