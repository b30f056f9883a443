# Calibration saw a different offset than conversion

## 1. Failure
At ss_hot without mismatch, the trim search drove comparator T1 to +15 and T3 to -15, and moved their thresholds the wrong way by 17 to 27 mV.

## 2. Cause
Two causes were found. First, the slice bench's logic wrapper did not bring cal out, so the slices kept converting during the search. Second, with cal reaching the slices, each left plate still sat on its own tap during calibration. The high tap's transmission gate is weak, so the reset's charge at ph1e divided differently on the two sides. At the end slices, that gave up to 16 mV at the preamplifier gates that conversion, with both plates on the bootstrapped switches, does not have.

## 3. Fix
The wrapper brings cal out. In calibration, both left plates now go to the ladder midpoint (vcm) through equal gates, and the reference gates stay off. At slice 1's taps, calibration and conversion now differ by 0.3 mV at the preamplifier gates. Without mismatch, the slice bench leaves 2.5 mV at T1 after trim.

## 4. Later change
Calibration now returns to each slice's own taps, through bootstrapped switches whose on-resistance does not depend on the tap voltage, with the reference gates switching as in conversion. The note on calibration on the midpoint against calibration on the taps gives the A/B.
