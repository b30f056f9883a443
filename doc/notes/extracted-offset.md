# Residual offset on the extracted slice

## 1. Failure
With the slice drawn and extracted, `signoff run signoff/laiflash.toml` (build/so_laiflash, extracted slice, schematic ladder, bias and clock generator) gave a residual offset after trim of 1.21 to 8.11 mV over the 20 seeds at ss_hot, one seed (14) above the 6 mV limit, and 2.18 to 7.26 mV over the 10 rail-sag seeds, four above the limit. The 10 seeds at ss_cold stayed within 1.67 to 4.10 mV. The schematic slice gave 4.77, 4.77 and 4.38 mV at worst for the same three rows.

## 2. Cause
The extracted slice's trim step is 1.14 to 1.19 mV referred to the input at ss_hot, against 1.43 mV on the schematic: each integration node carries 23 fF of wiring (doc/slice_layout.md, section 5), which dilutes the trim capacitors. The five-bit range therefore shrinks to about 17 mV. At the same time the extracted slice adds a systematic offset of several mV at T2, the interpolated latch: before trim T2 reaches 25.4 mV on seed 14, and the p and n wiring of the latch inputs and preamplifier outputs differ by 1.3 to 1.8 fF. Seeds whose offset before trim exceeds the range keep the remainder.

## 3. Attempts
The following attempts bear on these rows; each is described in its own note.

| Attempt | Change | Result |
|---|---|---|
| 1 | Floorplan reworked so that internal nets stay local (doc/notes, slice wire load) | integration nodes from 27 to 23 fF, preamplifier outputs from 18 to 15 fF; the targets of 6 and 8 fF are not reached |
| 2 | Clock generator: input switches close right after ph2r opens, ph1 ends later, ph1eb driven harder (doc/notes, extracted sampling memory) | slice_pair misses from 4, 4, 1 to 1, 0, 0 at ss_hot, ss_cold, ff_cold; residual offset on two seeds at ss_hot 1.98 and 5.33 mV |

Two attempts were made; the rows stay in signoff/pending. The next steps are a trim unit sized against the extracted integration load, so that the range again covers the mean plus 3.5 sigma of every comparator, and a latch and coupling layout whose p and n nets carry equal wiring.
