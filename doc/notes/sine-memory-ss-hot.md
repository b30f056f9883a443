# Memory of the last decision on the sine at ss_hot

## 1. Failure
No bench converted a sine on the transistors, and the model carried the memory of the last sample as a share of the preamplifier output capped at 0.2 V, measured at one 0.2 V step. The transistor sine bench (benches/sine.py, `make sine`, extracted slice, calibration by the logic, 31 cycles in 64 samples at 250 MS/s, full scale) gave 23.22 dB on the nominal die and 23.50 and 23.17 dB on mismatch seeds 1 and 2 at ss_hot, against an ideal quantizer's 25.44 to 25.52 dB on the same instants. The model's nominal die on the same instants gave 24.78 dB, and 21 of its 64 codes differed from the transistors'.

## 2. Cause
The model's slice deck, bisecting T7 after first samples from -0.6 to +0.8 V away (extracted slice), finds two parts: a pull that grows linearly with the step, 1.44% of it at ss_hot, and a pull of 4.9 mV set by the comparator's own last decision alone, present after a first sample only 5 mV away. The linear part lies in the preamplifier output when the latch-side resets open. The decision part does not: probed copies of the deck show the preamplifier output and the latch inputs equal, to 0.2 mV, at the sampling instant after either last decision. It enters after the sampling instant. The integration nodes were precharged through 0.42 um devices and, when the latch-side plates began to float, still lay 0.3 V below vdd at ss_hot, by amounts that differed by 80 mV with the last decision. Through the input devices' gate-drain overlap they then kicked the floating latch inputs apart by about 9 mV at the next decision.

## 3. Attempts
Each alternative below was tried first in a probed copy of the model's slice deck at ss_hot, with devices added to or resized in the extracted netlist, or with the clock generator's schematic changed. The figure is the spread of T7's threshold between a last sample 0.35 V below and one 0.45 V above (16.9 mV unchanged).

| Change | Spread | Remark |
|---|---|---|
| Input switches commanded with the reference gates' opening (clock generator) | 12.8 mV | sampling 105 ps later, which shortens ph2 and the reference settling; tuned to keep the sampling instant, 15.6 mV |
| Latch-side resets 6 and 9 um | 13.9, 12.6 mV | trim step at ff_cold +12% and +23% (listed miss) |
| Plate resets 6 um | 14.6 mV | |
| Plate equalizer 6 and 9 um | 13.4, 12.2 mV | direct offset +5 mV at 9 um |
| Faster bootstrap turn-on (kick and pass devices) | | one switch's boost plate stayed low; not pursued |
| Integration-node precharge 1.26 um | 13.4 mV | decision part 4.9 to 1.3 mV; kept, section 4 |

## 4. Fix
The integration-node precharge devices of both latches are 1.26 um instead of 0.42 um, in the schematic and the drawing (layout/slice.tcl, row B of each latch half). At the sampling instant the integration nodes now lie within 3 mV of vdd, and within 1 mV of each other whichever the last decision.

## 5. Results
The following table gives the model bench at ss_hot before and after (`signoff sim signoff/laiflash.toml model --corner ss_hot -j 1`, extracted slice).

| Figure | Before | After |
|---|---|---|
| Memory, linear part (per volt of step) | -0.0144 | -0.0145 |
| Memory, last decision | -4.88 mV | -1.32 mV |
| Direct trim step | 1.99 mV | 1.84 mV |
| SNDR that 99% of dies reach (sndr_db) | 23.72 dB | 24.09 dB |
| SNDR of the nominal die | 23.95 dB | 24.12 dB |
| Yield | 100% | 100% |

The following table gives the transistor sine at ss_hot (`make sine`, extracted slice; before on 3f0407f, after on the commit of the fix) with the model's nominal die on the same instants.

| Die | Transistors before | Transistors after | Ideal quantizer after | Model's nominal die after |
|---|---|---|---|---|
| nominal | 23.22 dB | 23.79 dB | 25.52 dB | 24.39 dB |
| seed 1 | 23.50 dB | 23.30 dB | 25.52 dB | 24.39 dB |
| seed 2 | 23.17 dB | 23.76 dB | 25.28 dB | 24.05 dB |

One 64-sample record moves by about 1 dB with the exact sampling instants, so a single die's change is not the fix's alone; the three dies rise by 0.32 dB on average. The decision deck (schematic) now decides a 1 mV input before ph2r falls at every corner and crossing, where it decided against it at ss_hot and ss_cold before (decision margin 126 ps at ss_hot, 29 ps at ff_hot_162). slice_pair still misses 4 decisions at ff_cold and none elsewhere; DRC, LVS and a column of eight are clean; the integration nodes carry 10.8 fF of wiring against 10.5 fF before.
