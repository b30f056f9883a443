# Bootstrap pass device overstressed its gate oxide

## 1. Failure
The device voltage check (benches/voltages.py on the frontend deck, schematic) found 2.737 V between gate and source of the bootstrap's boost pass device xmon at ff_cold and 2.65 V at tt, against the 1.98 V that a thin-oxide device may see. The worst case is the 1.0 V cell, whose input reaches 1.14 V in the deck's ramp.

## 2. Cause
xmon's gate was tied to ph1sb, which is at ground while the switch is on, and its source sits on the boosted top plate at vdd + vin. The gate to source voltage was therefore vdd + vin for the whole on phase.

## 3. Fix tried
xmon's gate is now its own node (pass), driven inside frontend_bootstrap. In the off phase a pfet gated by the switch gate holds pass on the top plate (at vdd), so xmon is off. When ph1sb falls, a local inverter turns on a kick nfet from pass to the bottom plate, which still sits at ground, and xmon turns on with vdd across it. While the gate is boosted, an nfet gated by the switch gate holds pass on the bottom plate (at vin), so xmon sees top less bottom, about vdd. Two side effects were found and mended:

- With the gate falling faster than the bottom plate at turn-off, the top plate stood vdd + vin above the gate (2.18 V at ff_cold). The bottom plate pull-down was widened from 1 to 2 um so that it falls with the gate.
- At turn-on the gate's charge is taken from the boost capacitor while the bottom plate floats, which pulled the bottom plate 0.3 V below ground and put 2.2 V on the kick nfet at ff_cold. A 20 fF MIM capacitor from the bottom plate to ground holds it near ground.

The ports are unchanged, so the rest of the front end is untouched. ph1sb carries about 3 fF more gate per bootstrap, so the frontend deck's load on ph1sb went from 80 to 105 fF and the clock generator deck's from 110 to 150 fF.

## 4. Results
The following table gives the frontend deck's figures before and after the fix, with the clock generator's longer decision window in the after columns (`signoff sim voltages/voltages.toml frontend_voltages --corner C` and `signoff sim signoff/laiflash.toml frontend --corner C`, schematic). The bootstrap columns give the largest |Vgs|, |Vgd| or |Vds| of any device inside frontend_bootstrap. ss_cold was not run before the fix.

| Corner | Bootstrap before (V) | Bootstrap after (V) | Tracking delay before, 0.6 / 1.0 V (ps) | Tracking delay after, 0.6 / 1.0 V (ps) | Spread after (ps) |
|---|---|---|---|---|---|
| tt | 2.653 | 1.896 | 18.6 / 18.5 | 19.7 / 19.6 | 0.15 |
| ss_hot | 2.559 | 1.784 | not run | 27.4 / 27.7 | 0.37 |
| ss_cold | not run | 1.823 | 20.1 / 20.0 | 21.5 / 21.4 | 0.11 |
| ff_cold | 2.737 | 2.083 | 15.5 / 15.4 | 16.3 / 16.1 | 0.20 |

The budget of 40 ps of tracking delay and 15 ps of spread over 0.6 to 1.0 V holds at every corner. The 2.083 V left at ff_cold lasts for the turn-off edge only, where the top plate leads the falling gate by about 0.1 V more than vdd. It is of the size of the clock generator's own edge overshoot at that corner (2.154 V in its cal latch, see the device voltage results).

## 5. Side effect on turn-on
The kick path adds an inverter and an nfet before xmon conducts, so at ss_cold the left plate reaches the input within 10 mV 490 ps after ph1sb falls, against 435 ps before. The frontend deck's reset memory at ss_cold rose from 0.84 to 1.49 mV, because the reset has less of ph1 after the left plate's step. The longer decision window then raised it to 2.28 mV (doc/notes, decision window).

## 6. Taken out on the extracted slice
The fix was drawn into the slice and the slice bench was run on the extracted layout (`signoff sim signoff/laiflash.toml slice --corner ss_hot --samples 2`, extracted). The residual offset after trim was 22.8 to 25.1 mV on both seeds, with T2's trim at its end (-15), against 1.8 to 2.9 mV for the same seeds with the first cut's bootstrap drawn in the same script. The extracted bootstrap gate carries 13 to 14 fF of wiring where the schematic assumed 2 fF, and the pass device's follower and kick path were sized for the lighter load. The slice_pair bench also missed twice as many decisions at ss_hot and ss_cold (9 and 12 of 45, against 4 and 4). The first cut's bootstrap was therefore restored in the schematic and the layout script. The oxide overstress of xmon (2.74 V at ff_cold in the frontend deck) is open again and is listed in signoff/pending. A second attempt must be sized against the extracted gate load.
