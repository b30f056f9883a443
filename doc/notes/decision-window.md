# Latch undecided on 1 mV when ph2r fell at fast, hot and 1.62 V

## 1. Failure
The decision deck (benches/unit/decision.sp: the clock generator firing one StrongARM latch through the slice's direct coupling capacitors and resets, with a 1 mV step at the latch input) was run at every corner and crossing (`make crossings`, schematic). At ff_hot_162 (ff, 1.62 V, 85 C) the latch's sense nodes reached a difference of vdd/2 29 ps after ph2r had fallen. At ff_rc_high and ff_cold the margin was 1.5 ps and 1 ps.

## 2. Cause
ph2r's extension past ph2 came from ten minimum inverters, 146 ps at ff_cold and 204 ps at ff_hot_162. The latch regenerates more slowly than that chain at a low supply and high temperature (233 ps from lclk for 1 mV at ff_hot_162), so the fast and low-supply crossing lost the window that the four corners kept.

## 3. Fix
Four inverters were added to the extension, and two of the four inverters of the ph2 feedback chain were removed. The window grew by about 65 ps at ff_cold and 130 ps at ss_cold, and ph1 lost about 30 ps at ff_cold and 50 ps at ss_cold. The last inverter of the extension is twice the minimum width, because the extension's NOR gate pfet kicked its input 0.23 V below ground at ff_cold.

The following table gives the decision margins after the fix (`signoff sim signoff/laiflash.toml decision --corner C` and `make crossings`, schematic). The margin counts from the instant at which the sense nodes differ by vdd/2. The latch output's own margin, after the buffers and the SR latch, is given beside it.

| Corner | Window (ps) | Decision from lclk (ps) | Margin (ps) | Output margin (ps) |
|---|---|---|---|---|
| tt | 310 | 205 | 106 | -11 |
| ss_hot | 486 | 292 | 193 | 5 |
| ss_cold | 482 | 259 | 223 | 33 |
| ff_cold | 213 | 146 | 67 | -9 |

The crossings are in the crossings results file.

## 4. Side effects
ph1 is shorter, so the preamplifier gate resets have less time after the left plate's step. The frontend deck's reset memory at ss_cold rose from 1.49 to 2.28 mV, and at ss_hot it is 2.50 mV. The gap from ph2r's fall to ph1 fell from 188 to 149 ps at ff_cold, and ph2rb still rises 41 ps after ph2r falls.

At ss_hot and ss_cold the latch-side reset leaves part of the last decision on the latch inputs, about 0.8 mV at the latch input, so the deck prints latch_input_mv of 1.8 mV beside the 1 mV step there. In the alternating pattern of the deck it aids the next decision; a decision that follows one of the same sign would see it oppose.
