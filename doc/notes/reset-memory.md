# Preamplifier gate reset left memory at ss_cold

## 1. Failure
The frontend bench at ss_cold found 24 mV of spread between the right plates at the sampling instant. It depended on the voltage that the previous ph2 had left on each plate.

## 2. Cause
The 1 um pfet reset had a 300 ps time constant at ss_cold. The shorter ph1 of the final clock generator (1.05 to 1.1 ns at ss) gave fewer than four time constants.

## 3. Fix
The reset is 3 um wide, with a 100 ps time constant. The memory is 0.7 mV at ss_cold and ss_hot, and 0.04 mV at tt.
