# Trim found at 1.98 V does not hold at 1.62 V

## 1. Failure
The slice_sag bench calibrates at 1.98 V, holds the trim, and measures at slow, 1.62 V and 85 C. Over 10 seeds the worst comparator offset was 0.64 to 11.47 mV, and 5 seeds exceeded the 6 mV limit. The slice bench, which calibrates at 1.62 V, stays within 4.4 mV over 20 seeds.

## 2. Cause
The worst seed's T1 has 26 mV of offset at 1.98 V and 28.5 mV at 1.62 V. The search found -10 steps of 2.5 mV at 1.98 V, but at 1.62 V a step is worth 1.7 mV, so 8 mV of the correction is lost and the offset itself has grown by 2.5 mV. A capacitive trim on the integration nodes acts in proportion to the voltage that those nodes fall through before the latch trips, about vdd less the latch threshold, and that voltage falls by a quarter with the rail.

## 3. Levers measured
The strongarm deck now measures the trim step at 1.62 V and 1.98 V with the trim held, at the latch input, with the clock generator's precharge timing (`signoff sim signoff/laiflash.toml strongarm --corner ss_hot`, schematic). The preamp deck gives gain, time constant and drain-gate margin (`signoff sim signoff/laiflash.toml preamp --corner C --schematic`). The following table gives each lever at ss_hot.

| Lever | Step at 1.62 V | Step at 1.98 V | Change | Range drift, code 15 |
|---|---|---|---|---|
| Latch inputs reset to vdd (first cut) | 5.21 mV | 8.24 mV | +58% | 30.1 mV |
| Reset to an ideal 1.3 V level, pfet_01v8_lvt resets | 3.74 mV | 4.57 mV | +22% | 8.2 mV |
| Reset to an ideal 1.4 V level | 4.31 mV | 5.29 mV | +23% | 9.5 mV |
| Reset to the bias block's vlatch (1.26 V) | 3.49 mV | 4.34 mV | +24% | 8.5 mV |
| Same, lclk held at 1.62 V (experiment only) | 3.49 mV | 3.93 mV | +12% | |
| vlatch and a latch tail of w=6 instead of w=3 | 4.62 mV | 5.45 mV | +18% | 8.0 mV |

Half of what a fixed level leaves comes from lclk, the tail's gate, which still swings to vdd; a stronger tail in deep triode takes part of it. The preamplifier's loads went from 4 to 5.3 kohm, which raises its gain from 3.07 to 3.77 at ss_hot (2.52 to 2.98 at ff_cold, 3.32 to 4.08 at ss_cold) with a time constant of 48 to 85 ps and at least 0.33 V between the input device's threshold and its drain-gate voltage, so every offset needs about a fifth less correction.

## 4. Fix
The latch-side resets now take vlatch from the bias block (two stacked lvt diodes on 40 uA mirrored from the bench current) through pfet_01v8_lvt devices. The bias deck gives vlatch at 1.25 to 1.36 V over the corners, 11 to 12 mV of change from 1.62 to 1.98 V, and 30 mV of rise for 10 uA pushed into it (`signoff sim signoff/laiflash.toml bias --corner C`). The slice's step at ss_hot is then 1.43 mV at 1.62 V. Scaled by the slice's ratio of input-referred to latch-side step (1.43 against 4.62 mV), the deck's range drift of 8.0 mV at code 15 is 2.5 mV at the slice input, and 1.8 mV at code 11, the largest that the 20 seeds at ss_hot use.

## 5. Result
The slice_sag bench (`signoff sim signoff/laiflash.toml slice_sag --corner ss_hot --samples 10 -j 4`, schematic) now leaves 1.82 to 4.77 mV over the 10 seeds, against 0.64 to 11.47 mV before; the row residual_offset_sag is met. After trim the means are -2.47 mV (T1), +0.07 mV (T2) and +2.91 mV (T3) with sigmas of 2.0, 2.0 and 1.5 mV; the largest codes used were 5, 6 and 3. T1 and T3 carry the end error of about 2.5 mV described in the note on the end slice.

The following table gives the trim step referred to the slice input at each corner's own supply, the mean of (offset after less offset before) over the trim code of every comparator with a code of 3 or more, and the range of fifteen steps (`signoff sim signoff/laiflash.toml slice --corner C --samples N`, schematic).

| Corner | Seeds | Step | Range |
|---|---|---|---|
| ss_hot, 1.62 V | 20 | 1.43 mV (1.27 to 1.58) | 21.5 mV |
| ss_cold, 1.62 V | 10 | 1.41 mV (1.33 to 1.49) | 21.1 mV |
| tt, 1.80 V | 2 | 2.08 mV | 31.2 mV |
| ff_cold, 1.98 V | 2 | 3.05 mV | 45.8 mV |

The step is 2 mV at most only at the slow corners. Its spread of 2.2 between ss_cold and ff_cold comes mostly from the preamplifier's gain (4.08 against 2.98) and the latch's own step (4.9 against 6.4 mV at the corner's supply); shrinking the unit to bring ff_cold to 2 mV would leave 14 mV of range at the slow corners, less than T1 and T2 need.

