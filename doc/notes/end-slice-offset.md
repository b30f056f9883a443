# End slice: larger spread and a systematic offset at T1

## 1. Failure
In the first cut's 20-seed run at ss_hot, T1 (slice 1's direct latch) had a spread before trim of 8.7 mV against 4.8 mV for T3 (slice 2's direct latch), and after trim its mean stood at +2.8 mV. Without mismatch the trim search left every code at zero, yet T1 and T3 stood about 2 mV from their taps at every corner, with opposite signs.

## 2. Causes
Two mechanisms were separated on the schematic slice bench (`signoff sim signoff/laiflash.toml slice --corner C --samples 0`).

The first was the bench, not the slice. Its search gave each comparator one cycle in turn, so T1 always followed T3's level, 100 mV away, while T2 and T3 followed levels 50 mV away. The slice keeps a few percent of the previous sample's difference (the note on the slice bench memory), so T1 carried the largest and most seed-dependent memory term. With each level held for two cycles the zero-mismatch offsets at ss_hot moved from +2.78, -2.84 and -0.71 mV to -2.22, -0.07 and +2.29 mV.

The second is conversion-side and real. When a direct latch sits at its threshold, its two interpolated neighbours see about half a preamplifier swing of opposite sign, decide high and low, and kick the shared preamplifier outputs through their C/2 pairs. Inside the array the two kicks cancel. Slice 1 has no neighbour below it (the end dummy is a plain C/2 pair) and slice 2 in the bench has a grounded far pair, so T1 is pulled by about -2.2 mV and the bench's T3 by about +2.3 mV. Calibration cannot see this, as every neighbour then sits at zero input. The converter shows the same at T1, T2, T14 and T15 (1.9 mV at tt, 3.2 mV at ss_cold, first cut), while the inner transitions stay within 0.6 mV.

## 3. Attempts on the systematic part
Each attempt below was run without mismatch at ss_hot unless stated; figures are before trim, T1, T2 and T3 in mV.

| Attempt | Change | Result |
|---|---|---|
| 1 | Kick neutralization in the latch: 2.6 fF MIM from each integration node to the opposite input (interleaved search) | +6.03, -0.85, -3.47 (from +2.78, -2.84, -0.71): worse |
| 2 | Same with a w=2 nfet as the neutralizing capacitor (interleaved search) | +5.03, -2.10, -1.97: worse |
| 3 | End dummy as a real latch whose far plate is lifted by ph1sb after sampling (decides high in conversion only); the bench's slice 2 far pair driven alike (new slice, two-cycle search) | +5.78, +1.41, -3.21 at ss_hot; +4.67, +1.08, -3.01 at ss_cold: overcorrects |
| 4 | End dummy latch with its far pair taken crossed from preamplifier 2, the bench's slice 2 far pair crossed from preamplifier 1 | +5.03, +3.16, +1.04 at ss_hot; +3.92, +2.08, -0.01 at ss_cold: overcorrects T1 |

A deciding dummy moves T1 by 6 to 8 mV, three times what a real neighbour does, so a driven end dummy is not a fix yet. The plain C/2 end dummy of the first cut stays. The systematic end error remains about 2 mV at T1 and T15 and is listed against the 0.5 mV target.

## 4. Spread of the end slice
The following table gives each comparator's offset before and after trim over the seeds, in mV, on the present slice with the two-cycle search (schematic; `signoff sim signoff/laiflash.toml slice --corner ss_hot --samples 20 -j 3` and `--corner ss_cold --samples 10`).

| Corner, seeds | Comparator | Before, mean | Before, sigma | After, mean | After, sigma | After, worst |
|---|---|---|---|---|---|---|
| ss_hot, 20 | T1 | -1.65 | 6.12 | -2.76 | 1.15 | 4.77 |
| ss_hot, 20 | T2 | +1.09 | 5.44 | +0.12 | 1.14 | 2.08 |
| ss_hot, 20 | T3 | +3.35 | 4.45 | +2.13 | 1.24 | 3.70 |
| ss_cold, 10 | T1 | -3.17 | 5.67 | -3.35 | 0.98 | 4.38 |
| ss_cold, 10 | T2 | -0.15 | 5.78 | -0.53 | 1.54 | 2.34 |
| ss_cold, 10 | T3 | +3.70 | 4.27 | +3.02 | 1.00 | 4.32 |

T1's spread is 1.38 times T3's at ss_hot (1.33 at ss_cold), against 1.81 in the first cut's interleaved run. With 20 seeds that ratio is not significant (a one-sided F-test gives p of about 0.09), so most of the first cut's excess came from the bench. T2, which also hangs on preamplifier 1, spreads like T1; a seed-dependent share of the one-sided kick is the likely rest. Nothing further was done on the spread, and T1 still needs 1.65 + 3.5 x 6.12 = 23.1 mV of range against 21.1 mV at the smallest step (ss_cold, 1.41 mV).
