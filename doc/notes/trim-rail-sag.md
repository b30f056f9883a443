# Trim found at 1.98 V does not hold at 1.62 V

## 1. Failure
The slice_sag bench calibrates at 1.98 V, holds the trim, and measures at slow, 1.62 V and 85 C. Over 10 seeds the worst comparator offset was 0.64 to 11.47 mV, and 5 seeds exceeded the 6 mV limit. The slice bench, which calibrates at 1.62 V, stays within 4.4 mV over 20 seeds.

## 2. Cause
The worst seed's T1 has 26 mV of offset at 1.98 V and 28.5 mV at 1.62 V. The search found -10 steps of 2.5 mV at 1.98 V, but at 1.62 V a step is worth 1.7 mV, so 8 mV of the correction is lost and the offset itself has grown by 2.5 mV. A capacitive trim on the integration nodes acts in proportion to the voltage that those nodes fall through before the latch trips, about vdd less the latch threshold, and that voltage falls by a quarter with the rail.

## 3. Fix
None yet. A trim whose input-referred step does not follow the rail (for example a current trim in the latch's input pair) would remove most of the drift. The row residual_offset_sag stays open in signoff/pending until then.
