# Decisions of the compact slice at ff_cold

## 1. Failure
On the compact drawing the row slice_decisions misses 4 of 45 decisions at ff_cold and none at tt, ss_hot and ss_cold (`signoff run signoff/slice.toml`, extracted slice, zero trim). The misses are the direct latches alone, each 12.5 mV above its threshold: T1 at -337.5 mV in cycles 2 and 11, T3 at -237.5 mV in cycles 8 and 13, all decided low. The direct thresholds therefore stand more than 12.5 mV above their taps at ff_cold.

An earlier state of the drawing missed T2 at every corner instead. There, lclk reached the interpolated latch's input in and not ip (0.50 fF against nothing), so its rise kicked one input alone as the latch decided. A grounded track between lclk's inverter and the interpolated latch's inputs, and lclkb moved to an outer pair, brought both to 0.07 fF and closed those misses.

## 2. Cause, by reading the extraction
The direct latch's inputs couple to the complementary trunk lines ph2 and ph2b as mirror images: dp to ph2b 0.30 fF, dn to ph2 0.26 fF, and neither to the other. ph2 and ph2b switch in opposite directions at the start of ph2, after ph1e has left dp and dn floating, so the kick is differential and stays on the plates until the decision: about 0.56 fF x vdd over some 30 fF of node, tens of millivolts at the latch input, largest at ff_cold's 1.98 V and fastest edges. This was read from the extracted netlist, not yet confirmed by a run with the coupling removed.

## 3. Fix, not yet drawn
Mirror symmetry is wrong for a complementary pair: dp and dn must each see ph2 and ph2b alike, or neither. The trunk lines ph2 and ph2b are to be drawn side by side on one side of the axis with a grounded line between them and the latch inputs, or the latch inputs shielded from both. The interpolation fault (interpolation_one_preamp) cannot be judged until the row passes.
