# Precharge edge stored on the latch inputs

## 1. Failure
The StrongARM unit deck showed the latch inputs 0.2 to 0.4 V above vdd at the decision, and 2.39 V at ff_cold, where the reset pfet's drain junction began to conduct.

## 2. Cause
lclk fell at the start of ph2, after the latch-side resets had opened at ph1e. The precharge edge coupled onto the floating latch inputs and stayed there.

## 3. Fix
lclk is now high only from ph2's fall until ph1e rises. The latches precharge early in ph1, while the latch-side resets are still closed, and the resets clear the kick before ph1e falls. The latch-side resets were widened to 1.5 um so that they settle within the 1.05 ns ph1 at ss_hot.
