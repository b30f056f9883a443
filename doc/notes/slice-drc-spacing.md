# Spacing failures of the first drawn slices

## 1. Failure
Drawn slices failed capm.2b_a and capm.11 (metal 3 tracks 0.5 um from MIM bottom plates), nwell.2a (a well tap alone between two wells, 1.1 um from each) and LU.2 (trim units 17 um from the nearest substrate tap).

## 2. Cause
The bands kept the same 0.5 um from capacitors as from transistors, the two latches' pfet rows were joined through a tap in a well of its own, and the trim row had taps at its ends only.

## 3. Fix
A capacitor row keeps 1.5 um to its tracks; the right latch's tap joins that latch's well, and two wells stay 2 um apart; the trim row has a substrate tap at its centre, between the two bit 0 units.
