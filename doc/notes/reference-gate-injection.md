# Reference gate charge at the decision

## 1. Failure
At ph2's fall, the left plates float, and the reference gates' channel charge moved them by 20 to 110 mV. Its tap-dependent part was 23 to 48 mV between the 0.6 V and 1.0 V taps, which is an offset between the two sides of the end slices larger than the trim range.

## 2. Cause
An nmos-pmos gate does not cancel the tap-dependent part of its charge. The nmos charge falls with the tap voltage and the pmos charge rises with it, so their contributions to the plate add instead of cancelling. The latches fired at the same edge, so this charge entered every decision.

## 3. Fix
The clock generator keeps ph2r high for a decision window after lclk rises (about 150 ps at ff_cold and 350 ps at ss_cold). The latches decide while the taps still hold the plates, and the charge arrives after the decision.
