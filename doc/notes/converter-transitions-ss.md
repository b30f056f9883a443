# Converter transitions move at the slow corners on the extracted slice

## 1. Failure
The converter bench on the extracted slice (`signoff run signoff/laiflash.toml`, build/so_laiflash) placed every transition inside its fine window (0.1 LSB either side of the tap) at tt, 250 MS/s, but not at ss_hot, ss_cold or tt at 400 MS/s. At ss_hot T5 and T6 lay above their windows and T8 to T15 below them; at ss_cold T4 to T6 above and T8 to T15 below. Each of these was bracketed by the last level of one window and the first level of the next, so the bench printed 26 mV and -23.5 mV, and INL reached 0.55 LSB. Two mismatch seeds at each slow corner showed the same pattern.

## 2. Cause
### 2.1 Clock loads
The clock generator's deck loaded the phases with 65 to 160 fF, the gate counts of eight slices. The following table gives the load of one extracted slice on each phase, measured by driving one phase at a time with a 100 ps ramp on the extracted slice (build/loads, tt; ss_hot agrees within 1 fF), and the load of eight slices with 30 fF of trunk.

| Phase | Wiring (fF) | Gates (fF) | One slice (fF) | Eight slices and trunk (fF) | First-cut deck (fF) |
|---|---|---|---|---|---|
| ph1sb | 54.1 | 13.4 | 67.5 | 570 | 110 |
| ph1cb | 56.3 | 13.3 | 69.6 | 587 | 110 |
| ph1eb | 50.9 | 15.7 | 66.6 | 563, and the end-dummy resets | 110 |
| ph2r | 47.9 | 3.4 | 51.3 | 440 | 65 |
| ph2rb | 47.4 | 4.9 | 52.3 | 448 | 75 |
| lclk | 51.0 | 21.4 | 72.4 | 609 | 160 |

Of the wiring, 4 to 17 fF a slice lies between neighbouring phase lines: 16.6 fF between ph2r and ph2rb, 16.7 fF between ph1eb and ph2r, ph1cb and ph1eb, lclk and ph2rb, and 17.4 fF between ph1cb and ph1sb. The clkgen deck now keeps these pairs as coupling capacitors and the rest to ground. An earlier estimate of these loads (0.49 to 0.73 pF to ground) was 8 to 30% high.

With these loads the clock generator of main gives, in the clkgen deck (`signoff sim signoff/laiflash.toml clkgen --corner C`, schematic clock generator, loads of the extracted slices):

- ph2r rises in 491 to 871 ps (10 to 90%) and reaches 90% 829 ps (ss_cold) to 887 ps (ss_hot) before lclk;
- ph2rb rises 205 to 475 ps after ph2r falls, so that the input switches close before the pmos halves of the reference gates have opened at tt, ss_cold and ff_cold (ph2rb's rise to ph1sb's fall -12, -196 and -73 ps);
- ph1eb rises in 294 to 529 ps, so that the resets are fully off (ph1eb at 90%) only 1.15 to 1.23 ns after clk falls at ss, after the benches' input change at 1.0 ns;
- the input switches close 71 to 127 ps after the resets have started (ph1sb's fall after ph1eb's), which the note on extracted sampling memory showed to kick the preamplifier gates late in the reset.

### 2.2 The transitions themselves
The converter's codes (build/cv_*/spec/converter/C/record.txt, read at each level with the bench's own timing) show what the bench's bracketing hides. Inside a fine window the code alternates between two values over two or three levels (2.5 to 7.5 mV), for example at ss_hot around T2: 1, 1, 1, 2, 1, 2. A comparator near its threshold thus decides against its last decision: the last decision is left on the latch side and opposes the next one of the same sign. After the coarse step into a window the last decision was low, so the first level of the window (0.1 LSB below the tap) can read high; the bench then places the transition between that level and the coarse level below, at -23.5 mV. At ss_hot T8 reads 8, 7, 8 at -5, -2.5 and 0 mV; at tt with the resized clock T11 to T13 read 11, 10, 11.

T9 to T15 at ss_hot and ss_cold read the higher code at every level of their windows, also after a high decision, so these thresholds lie more than 2.5 mV below the tap on top of the alternation; T3 to T6 at ss_hot lie about 5 mV above it. Both move towards mid-scale.

A copy of the ss_hot converter deck with the resized clock of variant 3 (build/cvp_v3_ss_hot, extracted slice) saved the taps, the clock phases, the preamplifier gates of slices 3 to 5, and the latch inputs of T8 (slice 4, interpolated) and T9 (slice 5, direct). Three parts add up.

- Taps. When the reference gates close in conversion, the odd taps take the charge of the plates that sampled the input: tap9 less tap7 drops from 49.6 to 39.5 mV and recovers with a time constant of about 0.58 ns. At lclk it is 47.5 mV, against 49.25 mV at every lclk of calibration, where the plates sit on their own taps. T9's reference is thus 1.7 mV short, and the thresholds move towards mid-scale. The resized clock gives the taps 177 ps (ss_hot) and 196 ps (ss_cold) more before lclk (section 5), which is not enough against this time constant.
- Last decision. In calibration the latch inputs of T8 and T9 alternate between -5.5 and -10.8 mV from one cycle to the next at a fixed input: 2.65 mV of the last decision stays on the latch side, about 1.7 mV referred to the input at the extracted 1.56 mV per mV.
- Last sample. At the first level of each window, after the 37 mV coarse step, both latch inputs lie 9.6 mV above the line through the following levels, about 6 mV referred to the input: the preamplifier output is still settling from the previous sample when ph1e falls. The first level of a window therefore reads the higher code unless the threshold lies about 1 mV or more above the tap.

Taking T9's threshold where slice 5's direct latch input, without these two memories, reaches the middle of its calibration values puts it 2 to 4 mV below the tap (the probe reads the input at the sampling edge, 2 to 3 mV from the bench's levels), 1.7 mV of it from the tap.

## 3. Fix
The clock generator's drivers are sized for the loads of section 2.1, both edges alike, and ph1e is kept at its length before the resize. This corrects the clock's own timing on the extracted loads; it does not bring the transitions into their windows (section 5), since the taps, the last decision and the last sample of section 2.2 lie outside the clock generator.

- ph1eb: xe3 w=40/80 (from 8/16) behind xe1 4/8 and xe2 10/20;
- ph1sb and ph1cb: xs3 and xc3 w=30/40 (from 4/8) behind xs2 and xc2 4/12, xs1 and xc1 with a pull-down of 10, and xse with a pull-up of 8, so that the switches still close before the resets start;
- ph2r and ph2rb: xr7 15/30 and xr6 15/40 (from 5/10) behind xr5 8/8 and xr3 8/16 with a second pass gate, so that ph2rb rises with ph2r's fall;
- lclk: xl5 24/48 and xl4 8/16 (from 8/16 and 3/6);
- the two inverters of the ph2 feedback are removed: with the faster ph2r they cost 110 to 180 ps of ph1e.

## 4. Attempts
The following table gives the variants tried, each in the clkgen deck with the extracted loads (schematic clock generator); the converter runs are on the extracted slice.

| Variant | Change | Result |
|---|---|---|
| 0 | Closing edges of ph2r and ph2rb three times stronger, opening edges unchanged; input switch pull-up 24 um | The input switches open before the resets are fully off at every corner (-125 to -208 ps), and ph2rb still rises 97 to 283 ps after the input switches close. Its converter run at ss_hot was stopped unfinished. |
| 1 | Variant 0, with ph1eb, ph1sb and lclk drivers sized | ph2rb rises 339 to 626 ps after ph2r falls; the input switches close 331 to 586 ps before it. |
| 2 | Both edges of ph2r and ph2rb sized (xr6 15/30, xr7 15/30, xr3 4/16), other drivers as in variant 1 | Every ordering holds; ph2rb rises 46 to 131 ps after ph2r falls. |
| 3 | Variant 2 with xr6 15/40 and xr3 8/16 | Every ordering holds, but ph1e is 120 to 233 ps shorter than before. Converter (extracted): tt fails (T11 to T13 below their windows, INL 0.52 LSB) where main passed; ss_hot and ss_cold unchanged in kind (T8 to T15 below, INL 0.54 LSB). |
| 3, ph1eb driver 30/60 | Smaller xe3 | 2% less clock power, ph1eb rises in 102 to 180 ps; not taken. |
| 4b | Variant 3 without the feedback inverters | ph1e 18 to 110 ps longer, but the input switches close 51 to 119 ps after the resets start. |
| 4c, 4d | Two more inverters in the ph1 end delay | The resets are fully off only 0.90 to 0.93 ns after clk at ss, 70 to 100 ps ahead of the input change; 4d alone leaves ph1e 80 to 150 ps short. Not taken. |
| 4 (taken) | Variant 4b with a faster ph1s and ph1c chain | See section 5. |

## 5. Results
The following table gives the clkgen deck before (main's clock generator) and after the fix, both with the extracted loads (`signoff sim signoff/laiflash.toml clkgen --corner C`, schematic clock generator; before from the same deck with main's netlist). Each cell reads before to after.

| Corner | ph2r rise (ps) | ph2r at 90% to lclk (ps) | Decision window (ps) | Input switches open to ph2r (ps) | ph2rb rise to input switches close (ps) | Power (uW) |
|---|---|---|---|---|---|---|
| tt | 625 to 241 | 1177 to 1318 | 286 to 340 | 47 to 161 | -12 to 96 | 2730 to 3445 |
| ss_hot | 811 to 315 | 887 to 1064 | 456 to 522 | 76 to 201 | 36 to 133 | 2229 to 2802 |
| ss_cold | 871 to 338 | 829 to 1025 | 376 to 459 | 81 to 239 | -196 to 85 | 2205 to 2766 |
| ff_cold | 491 to 188 | 1364 to 1481 | 179 to 242 | 44 to 128 | -73 to 78 | 3291 to 4161 |

The following table gives the sampling edge and the reset from the same runs. The window to 10% gives the time from lclk's rise to ph2r's first 10% of fall, where the reference gates begin to release their charge.

| Corner | ph1eb rise (ps) | Resets off (90%) to input switches open (ps) | Resets off after clk falls (ps) | ph1e width (ps) | Input switches close before the resets start (ps) | lclk rise (ps) | Window to 10% (ps) |
|---|---|---|---|---|---|---|---|
| tt | 362 to 103 | 71 to 207 | 847 to 647 | 1704 to 1686 | -97 to 28 | 401 to 160 | 134 to 278 |
| ss_hot | 468 to 133 | 105 to 306 | 1151 to 897 | 1527 to 1519 | -127 to 36 | 533 to 206 | 248 to 440 |
| ss_cold | 529 to 142 | 149 to 310 | 1230 to 927 | 1604 to 1552 | -113 to 42 | 590 to 227 | 193 to 382 |
| ff_cold | 294 to 81 | 50 to 145 | 661 to 489 | 1815 to 1785 | -71 to 26 | 324 to 128 | 72 to 200 |

The following table gives the decision deck rerun with the clkgen deck's extracted loads in place of its first-cut loads (a copy of benches/unit/decision.sp under build/, schematic clock generator, bias and latch; each cell reads before to after). The committed deck, with its first-cut loads, passes with the fix at all four corners (`signoff sim signoff/laiflash.toml decision --corner C`: decision margins 88 to 233 ps, output margins 11 to 48 ps).

| Corner | Window (ps) | Decision margin (ps) | Output margin (ps) | Last decision left on the latch input (mV) | Result |
|---|---|---|---|---|---|
| tt | 283 to 339 | 67 to 140 | -52 to 25 | 0.095 to 0.062 | pass to pass |
| ss_hot | 453 to 521 | 55 to 253 | not found to 65 | 0.79 to 0.57 | the latch decided against its 1 mV input, to pass |
| ss_cold | 372 to 458 | 81 to 215 | -111 to 29 | 0.51 to 0.39 | pass to pass |
| ff_cold | 179 to 241 | 36 to 100 | -40 to 28 | 0.004 to 0.003 | pass to pass |

The following table gives the converter bench on the extracted slice (`signoff sim signoff/laiflash.toml converter --corner C --out build/cv_NAME_C -j 1`; ladder, bias and clock generator from the schematic). The worst transition is the bench's figure: the distance of the bracketed transition from the tap, in mV against the tap that the bench makes and in LSB against the ideal tap. main's figures are those of section 1 and of the pending list; main was not rerun here.

| Clock | Corner | Outside their windows | Worst transition | INL (LSB) | DNL (LSB) | Missing codes | cal_cycles | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| main | ss_hot | T5, T6, T8 to T15 | +26 and -23.5 mV | 0.55 | | | | |
| main | tt | none | within 0.13 LSB | | | | | 7.01 |
| 3 | ss_hot | T8 to T15 | -23.5 mV, 0.54 LSB | 0.539 | 0.455 | 0 | 33 | 6.463 |
| 3 | ss_cold | T8 to T15 | -23.5 mV, 0.54 LSB | 0.539 | 0.455 | 0 | 33 | 6.357 |
| 3 | tt | T11 to T13 | -23.5 mV, 0.52 LSB | 0.520 | 0.405 | 0 | 33 | 7.724 |
| 4 (fix) | ss_hot | T8 to T15 | -23.5 mV, 0.54 LSB | 0.539 | 0.455 | 0 | 33 | 6.464 |
| 4 (fix) | tt | T11 to T13 | -23.5 mV, 0.52 LSB | 0.520 | 0.405 | 0 | 33 | 7.724 |
| 4 (fix) | ss_cold | T5, T9 to T15 | +26 mV, 0.55 LSB | 0.550 | 0.505 | 0 | 33 | 6.361 |
With the fix T1 to T7 lie within 3.8 mV of their taps at ss_hot and tt, T5 and T6 included, which lay outside their windows with main's clock at ss_hot. T8 to T15 at ss_hot, and T11 to T13 at tt, where main placed every transition within 0.13 LSB, read the higher code at the first level of their windows and are bracketed at -23.5 mV. The clock generator's larger drivers add about 0.7 mW at tt (7.72 against 7.01 mW), within the 13 mW limit.

The following table gives slice_decisions (`signoff sim signoff/slice.toml slice_pair --corner ss_hot -j 1 --out build/sp_NAME_ss_hot`, extracted slices, schematic clock generator), and T3's latch input at lclk in cycle 7, where main misses (level -262.5 mV after -425 mV; a probed copy of the deck under build/). The deck stands for the six absent slices with 40 to 110 fF a phase; the last column reruns the probed copy with their extracted loads (338 to 464 fF a phase).

| Clock | Misses | T3 latch input, cycle 7 (mV) | Misses, extracted absent loads |
|---|---|---|---|
| main (probed copy) | 1 (cycle 7 T3) | -9.6 | 2 (cycle 4 T1, cycle 7 T3) |
| 3 | 1 (cycle 7 T3) | -9.0 | 2 (cycle 4 T1, cycle 7 T3) |
| 4 (fix) | 0 | -15.8 | 0 |

The fix makes the over-range memory at ss_hot smaller, not larger: T3's latch input after the over-range level lies 6 mV further on its own side. With the fix slice_pair also misses no decision at tt, ss_cold and ff_cold (same command at each corner), as with main.

## 6. Open
- The transitions are not inside their windows at ss_hot, ss_cold, or now at tt (T11 to T13). What moves them lies outside the clock generator: the odd taps recover from the plates' charge with about 0.58 ns, and the 1.03 to 1.06 ns from ph2r at 90% to lclk at ss with the fix (1.12 to 1.15 ns in the probed variant) leave about 1.7 mV at T9 (a ladder of lower resistance, or taps driven by buffers, would shorten it); the latch side keeps 2.65 mV of the last decision; and the preamplifier output keeps about 6 mV (input-referred) of a 37 mV step at the next sampling instant.
- The bench's fine windows begin right after a coarse step of 0.74 LSB, so the last-sample memory decides the first level of every window. A comparator whose threshold lies within about 1 mV of its tap or below it is then bracketed at -23.5 mV, which overstates the error; the bench does not say how far T8 to T15 really lie from their taps.
- The top-level netlist has no trunk capacitance on ph1cb.
- The converter with the fix was not run at tt at 400 MS/s or at ff_cold.

## 7. Taken out
The decision, frontend and slice_pair decks and the slice bench now load the phases as extracted slices do (the clkgen deck's loads, scaled to the slices each deck leaves out, with the couplings between phase lines kept). With those loads both clock generators were run on the committed decks; the following table gives the figures (`signoff sim signoff/laiflash.toml frontend --corner C`, `signoff sim signoff/laiflash.toml decision --corner ss_hot` and `signoff sim signoff/slice.toml slice_pair --corner C`; schematic clock generator, frontend deck schematic, slice_pair on the extracted slices).

| Figure | main's clock generator | Variant 4 (fix) |
|---|---|---|
| Left plate to tap at the end of ph2, tt (frontend deck) | 4.38 mV | 44.1 mV |
| Left plate to tap at the end of ph2, ss_hot (frontend deck) | 7.03 mV | 56.7 mV |
| Decision of 1 mV at ss_hot (decision deck) | the latch decided against its input | margin 253 ps |
| slice_pair misses at tt, ss_hot, ss_cold, ff_cold | 0, 1, 1, 0 | 0, 0, 1, 0 |

The fix closes the switch ordering and the decision at ss_hot, but it leaves the left plates ten times further from their taps when ph2 ends, the likely cause of the transitions it moved at tt, and it still misses one decision at ss_cold. It was therefore taken out of the clock generator, and main's drivers stay. The clkgen deck with the extracted loads, this note and the benches' loads stay. Open with main's clock generator, each listed in signoff/pending: the switch ordering at tt, ss_cold and ff_cold (section 5), the latch's decision of 1 mV at ss_hot with the extracted loads, the reference settling of 4.38 mV at tt against 2.5 mV, and the slice_pair misses at ss_hot and ss_cold.

A resize of the ph1eb and lclk drivers alone (xe1 to xe3, xl4 and xl5 as in variant 4, the other drivers as in main) was also run on the same decks: it passed the decision deck at ss_hot (margin 278 ps), but left the left plates 7.69 mV from their taps at tt and missed 1 and 2 decisions of slice_pair at ss_hot and ss_cold, so it was not kept. Its slice bench at ss_hot over four seeds did not finish within the bench's 10 minutes a seed, with eight runs sharing the machine, and was not rerun.

## 8. On the drawing with the plate equalizer
The following table gives each transition's distance from the tap that the bench makes, in mV, on the present drawing (symmetric latch layout and sampling-plate equalizer; `signoff run signoff/laiflash.toml --out build/so_laiflash -j 8`, extracted slice, main's clock generator). A figure of +26 or -23.5 mV is a transition bracketed by coarse levels outside its window.

| Transition | ss_hot | ss_cold | ff_cold | tt | tt, 400 MS/s |
|---|---|---|---|---|---|
| T1 to T4 | +26 | +26, +3.7, +26, +26 | +26 | +3.7 | +26 |
| T5 | +26 | +26 | +26 | +6.2 | +26 |
| T6 | +26 | +3.7 | +26 | +3.7 | +26 |
| T7 | +3.7 | +3.7 | +26 | +3.7 | +26 |
| T8 | +3.8 | +1.2 | +26 | +3.8 | +3.8 |
| T9 to T14 | -23.5 | -23.5 | +26 | +1.3 to +3.8 | -23.5 |
| T15 | -3.7 | -23.5 | +27.5 | +3.8 | -23.5 |

ff_cold, which stood within its windows on the drawing before these two changes, now places every transition above its window, which points at a common shift of the whole converter at that corner rather than at one comparator. Its cause was not found in this round.

## 9. Attempt 4: the 44 mV of variant 4, and a resize that meets the clock checks
### 9.1 The 44 mV was a misread
A probed copy of the frontend deck with variant 4 (section 3) at tt read the left plates 30 ps before ph2r's 90% fall (17.248 ns). At that instant ph2rb had already risen to 0.43 V, since variant 4 turns the pmos halves off 47 to 63 ps before ph2r falls at tt, ss_hot and ff_cold (clkgen deck, reference skew -48.9, -62.6, +13.6 and -46.9 ps at tt, ss_hot, ss_cold, ff_cold). Its edge, and ph2r pushed to 1.87 V through the 0.13 pF between the lines, kicked the high plate 51 mV above its tap. At 17.19 ns, before either edge, the plates stood within 1.4 mV of their taps. The figure was real at the read instant but measured the turn-off kick, not the settling.

### 9.2 Variant 9g
Variant 4 with these changes: xr3 4/16 and xr6 30/50, so that ph2rb rises 7 to 24 ps after ph2r falls; two inverters (1.68/3.36, 4/8) ahead of xr5 and of xr3 each; the ph2 delay chain ends in a pass gate in place of its last two inverters, so that ph1e keeps its length; two inverters taken from the ph1 end delay, so that the input switches open 1.02 to 1.04 ns after clk falls at ss, ahead of the slice_pair deck's level change (with them, an over-range level reached the left plates after the resets were off and T1 missed cycle 2 at ss_cold, as with main's clock generator); xs1 and xc1 10/16, xs2 and xc2 12/24, xs3 and xc3 18/60 for a faster opening edge.

The following table gives main's clock generator against variant 9g (schematic clock generator, extracted phase loads; slice_pair on the extracted slices). Commands: `signoff sim CONFIG clkgen --corner C`, `frontend`, `decision`, and `signoff sim SLICECONFIG slice_pair --corner C -j 1`, with configurations under build/var that take the variant's netlist.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ph2rb rise to input switches close (ps), main / 9g | -10.9 / 58.0 | 38.7 / 84.2 | -198.2 / 73.7 | -68.9 / 24.4 |
| ph2rb rise after ph2r fall (ps), main / 9g | 204 / 7.5 | 233 / 11.7 | 478 / 24.3 | 214 / 16.0 |
| Input switches close after the resets start (ps), main / 9g | 89.9 / 36.2 | 117.1 / 54.2 | 103.6 / 41.4 | 66.2 / 18.0 |
| ph1e width (ps), 9g | 1687 | 1503 | 1545 | 1794 |
| Decision window (ps), 9g | 337 | 529 | 475 | 235 |
| Decision margin of 1 mV (ps), 9g | 137.5 | 261.4 | 232.7 | 92.2 |
| reference_settle_mv, main / 9g | 4.38 / 0.82 | 7.03 (section 7) / 0.87 | not run / 3.26 | not run / 1.74 |
| slice_pair misses, main / 9g | not rerun / 0 | 0 / 0 | 1 / 0 | not rerun / 0 |
| Clock generator power (uW), main / 9g | 2759 / 3650 | 2252 / 2967 | 2227 / 2906 | 3327 / 4416 |

At ss_cold the frontend deck's read falls on ph2r's fall onset (a 35 mV bump of ph2r and a 28 mV dip of ph2rb); 130 ps earlier the plates stood within 0.7 mV of their taps. The tracking delay reads -8 to -31 ps (spread 1.1 to 1.7 ps) with the faster ph1eb, since the deck reads the plate inside ph1eb's kick. The slice bench over four seeds was not run, and variant 9g is not in the clock generator yet.
