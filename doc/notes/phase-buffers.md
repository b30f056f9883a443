# Phase buffers in the slice: the latch decided against 1 mV at ss

## 1. Failure
With each slice's phases buffered in the slice (analog/phase_buffers.spice) and the clock generator's last stages resized for the trunk, the decision deck (`signoff sim signoff/laiflash.toml decision --corner C`, schematic) failed at ss_hot and then at ss_cold: the latch decided against its 1 mV input, with the decision itself 194 to 277 ps ahead of ph2r's fall. The latch input before the step carried about 1 mV of the last decision, against its input.

## 2. Cause
The buffered phases have edges of 60 to 106 ps, against 0.3 to 0.9 ns before, so their 50% points came earlier and the intervals between them changed. ph1e lost about 200 ps at ss_hot (1.30 ns against 1.52 ns with the first clock generator), and lclk, which falls when ph1 starts, fell 356 ps after the resets had started at ss_cold: its path ran through ph1ei, loaded by the ph1s, ph1c and lclk gates, and through a nor3 with a 1.5 um pull-down into the 27 um trunk driver. The latches' minimum precharge devices, which take about 1.7 ns at ss, had 1.29 ns (ss_hot) to 1.36 ns (ss_cold) before the resets opened, so the precharge edge left part of the last decision on the latch inputs.

## 3. Fix
- The two ph2 feedback inverters are removed and xno1's pull-up doubled, so ph1e starts right after the reference gates open; the extension of ph2 stays at ten stages.
- ph1xe's gate (xse) and the ph1s and ph1c gates (xs1, xc1) are sized so that the input switches still close within 100 ps of the resets' start.
- xe1, xe2 and the lclk gate xl3 are sized so that lclk falls 181 ps after the resets start at ss_cold (356 ps before).

The following table gives the decision deck after the fix (`signoff sim signoff/laiflash.toml decision --corner C` and `signoff sim crossings/crossings.toml decision --corner C`, schematic). The latch input is the 1 mV step with what the last decision left, as the deck prints it.

| Corner | Window (ps) | Decision (ps) | Margin (ps) | Latch input (mV) | Result |
|---|---|---|---|---|---|
| tt | 318 | 250 | 68 | 1.21 | pass |
| ss_hot | 494 | 421 | 72 | -0.23 | decided against its input |
| ss_cold | 478 | 256 | 222 | 2.02 | pass |
| ff_cold | 239 | 193 | 47 | 1.02 | pass |
| ss_cold_162 | 478 | 256 | 222 | 2.02 | pass |
| ss_cold_198 | 330 | 226 | 103 | 1.33 | pass |
| ff_hot_162 | 317 | 293 | 24 | 1.13 | pass |
| ff_rc_high | 239 | 190 | 49 | 1.02 | pass |
| ss_rc_low | 494 | 390 | 104 | -0.46 | decided against its input |

The fix closes ss_cold but not ss_hot: the part of the last decision left on the latch inputs changes sign with a few tens of picoseconds of ph1e or of lclk's fall (three variants of xe1, xe2 and xl3 failed ss_hot, ss_cold or both). The first clock generator on the same compact schematic slice (the committed state before the buffers) also fails this deck at ss_hot (latch input -1.04 mV) and passes at ss_cold (2.49 mV). The memory lies in the latch side: its minimum precharge devices need about 1.7 ns at ss and the latch-side resets clear what they leave; the clock cannot give both more time without taking it from the reference settling.

## 4. Open
- The latch's decision of 1 mV at ss_hot and ss_rc_low (above); it goes with the latch-side resets, sized to their node by the memory figure.
- ph1e at ss_hot is 1.45 ns, about 70 ps shorter than with the first clock generator.
- The resets are off 48 ps before the input switches open at ff_cold, under the 50 ps of architecture section 9.2.
- The input switches open 1.06 to 1.09 ns after clk falls at ss. The benches now change their input across the clock rise, 0.65 ns or more clear of every switch edge (input_change_margin_ps in each bench).
- With the latch-side resets at 3 um (trim unit note), the decision deck passes at ss_rc_low (latch input 2.27 mV) and still fails at ss_hot (`signoff sim signoff/laiflash.toml decision --corner ss_hot`, `signoff sim crossings/crossings.toml decision --corner ss_rc_low`, schematic).
