# Extracted slice keeps the last sample at the slow corners

## 1. Failure
The row slice_decisions (two extracted slices, zero trim, levels 12.5 mV either side of T1, T2 and T3 and over-range) passed at tt but missed 4 decisions at ss_hot and ss_cold and 1 at ff_cold (`signoff sim signoff/slice.toml slice_pair --corner C -j 1`, extracted slice, schematic clock generator). The schematic slice passed at every corner. The misses at ss_hot were cycle 4 T1, cycle 5 T2, cycle 7 T3 and cycle 9 T2; the first three follow an over-range sample or a sample 0.16 V below.

## 2. Cause
The same deck, rerun with ngspice and the preamplifier outputs, gates and latch inputs saved (extracted, ss_hot), shows three parts of one problem.

- ph1e lasted 1.04 ns at ss_hot. After the over-range sample the preamplifier output difference starts at 0.87 V and settles through the load resistor and the latch-side reset device in series with the coupling capacitors, with a time constant of about 0.45 ns. It was still 91 mV at the sampling instant, and the latch-side difference at the next decision was -40 mV, where the same level after a nearby one gives +33 mV.
- The input switches closed 0.15 to 0.19 ns after ph1e rose, and the bootstrapped gate needs another 0.25 ns to conduct. Until then the left plates float and follow the gates as the resets pull them to vdd; when the switches close, the left plates step back and kick the gates by about -0.1 V through Cs, about 0.5 ns into the reset.
- ph1eb, which ends the reset, rose in 474 ps (10 to 90%) in this deck, from a driver of w=4/8 behind a driver of fan-out 5.

The extracted slice is also less sensitive than the schematic: at the latch inputs it gives 1.6 mV per mV of input against 2.6 mV for the schematic, which matches the extracted coupling between gp and gn (4.3 fF) and between dp and dn (2.1 fF). Its slice 1 also has about -19 mV at the direct latch's input midway between its two T1 levels, where the schematic has -2 mV (probed deck, trial clock).

## 3. Fix
The clock generator (schematic) now:

- closes the input and calibration switches from ph2e's fall through a nor and an oai gate, ahead of the ph2 feedback, so ph1sb falls 14 to 28 ps before ph1eb instead of 97 to 185 ps after it, and 92 ps (ff_cold) to 200 ps (ss_cold) after ph2rb has opened the reference gates;
- takes two inverters out of the ph2 feedback, so ph1e rises 138 to 284 ps after ph2r falls instead of 188 to 375 ps;
- ends ph1 four inverters after clk falls, which moves the sampling instant 0.11 to 0.24 ns later;
- opens the input switches from ph1ei, two stages earlier than before, and starts ph2 from ph1ei directly, four stages earlier, so ph2 is not shortened by the whole delay;
- fires lclk from ph2x and removes two inverters from the ph2r delay chain, which keeps the decision window at least as long as before while ph1e starts earlier;
- drives ph1eb with w=8/16 behind stages of w=1.68/3.36 and 3.36/6.72.

## 4. Result
The following table gives the clkgen deck's figures before and after (`signoff sim signoff/laiflash.toml clkgen --corner C`, schematic; the first cut's figures from the same deck run on the previous netlist).

| Corner | ph1e width | Decision window | ph2r fall to ph1e rise | ph2rb rise to ph1s close | ph1eb rise to ph1sb rise | ph1eb rise time | ph1e fall after clk fall | ph2r width | Power |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1375 to 1627 ps | 221 to 273 ps | 255 to 191 ps | 334 to 135 ps | 137 to 143 ps | 184 to 105 ps | 339 to 496 ps | 2026 to 1893 ps | 887 to 945 uW |
| ss_hot | 1044 to 1429 ps | 360 to 429 ps | 375 to 276 ps | 485 to 188 ps | 191 to 206 ps | 237 to 137 ps | 464 to 699 ps | 2081 to 1888 ps | 723 to 771 uW |
| ss_cold | 1081 to 1461 ps | 346 to 409 ps | 371 to 284 ps | 479 to 200 ps | 194 to 218 ps | 260 to 144 ps | 478 to 718 ps | 2055 to 1841 ps | 701 to 746 uW |
| ff_cold | 1563 to 1746 ps | 146 to 187 ps | 188 to 138 ps | 245 to 92 ps | 103 to 104 ps | 147 to 84 ps | 263 to 376 ps | 1999 to 1902 ps | 1069 to 1140 uW |

The following table gives the misses of slice_decisions (`signoff sim signoff/slice.toml slice_pair --corner C -j 1`, extracted slice).

| Corner | Before | After | Schematic slice, after |
|---|---|---|---|
| tt | 0 | 0 | |
| ss_hot | 4 | 1 (cycle 9 T2) | 0 |
| ss_cold | 4 | 0 | 0 |
| ff_cold | 1 | 0 | 0 |

In the probed copy of the deck at ss_hot, the preamplifier output difference at the sampling instant after the over-range sample fell from 91 to 29 mV, and the input switches now open 0.96 ns (ss_hot) to 0.99 ns (ss_cold) after clk falls.

The slice bench (`signoff sim signoff/laiflash.toml slice --corner ss_hot --samples 2 --out build/slice_new -j 2`, extracted slice; the command refuses one sample) leaves a residual offset of 1.98 and 5.33 mV, within the 6 mV limit.

## 5. Open
Cycle 9 T2 (level -0.2875 V after -0.2375 V) still misses at ss_hot. The interpolated latch's input is +1.4 mV when lclk rises, against +23 mV on the schematic slice with the first-cut clock, and it stayed between -1.4 and +1.4 mV over every variant tried in the probed deck: ph1e from 1.05 to 1.54 ns, ph2 starting two stages earlier, ph2r drivers of half width, and the latch-side resets doubled in width in the extracted netlist. It is the extracted slice pair's own offset at T2 against a 12.5 mV level, not memory, and it needs a change in the drawn slice (the gp to gn and dp to dn coupling, and the asymmetry that gives slice 1 its offset), which this note does not make. Cycle 5 T2, the same level, passes partly because the next level's step of -0.1375 V reaches the preamplifier output before ph2r closes; the switches now open only 30 to 70 ps before slice_pair's level change, 1.02 ns after clk falls, so a longer ph1 delay would sample that change.

Four more inverters in the ph2r delay chain (a decision window 166 ps longer at ss_hot) bring the misses back to 3 at ss_hot and 2 at ss_cold in the probed deck: a longer window has to come out of ph1e or ph2's settling, and both are already short at the slow corners with a 4 ns period.
