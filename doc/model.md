# laiflash real-number model

## 1. Model

The model (model/laiflash_model.sv) is the macro's analog part written as its equations around the unchanged logic (rtl/calibration.sv, rtl/encoder.sv, rtl/laiflash_logic.sv). It runs in Icarus with -g2012. Each side of the input is sampled when ph1 ends, looking back by the tracking delay along the input's slope there. Comparator k decides 1 at the end of ph2 when

    v_s + m * S * tanh((v_prev - T_k) / S) + n_k  >  T_k + o_k + s_k * c_k + e_k

and the logic's trim search, thermometer register and encoder then act on the decisions as in the macro. In calibration every comparator sees zero input, so only o_k + s_k * c_k and the noise enter. The following table lists the terms.

| Term | Meaning | Source |
|---|---|---|
| v_s | differential input at the sampling instant, each side delayed by d0 + d1 (v_side - 0.8 V) | tracking trials of the slice deck |
| T_k | ladder tap (k - 8) x 50 mV, times the ladder's 4000/4040 span between its 20 ohm references | bench values |
| o_k | offset: the systematic part plus sigma times a seeded normal draw, per comparator | slice deck without mismatch, and its mismatch seeds |
| s_k, c_k | trim step and the signed trim code of the logic (trim_p minus trim_n) | slice deck with code +15 forced |
| e_k | interpolation error of an interpolated comparator, (A_k+1 - A_k-1) / (A_k+1 + A_k-1) x 50 mV from its neighbours' preamplifier gains A | gain spread of the mismatch seeds |
| m, S | share of the last sample's preamplifier output left at the decision, with the preamplifier's range S = 0.2 V | slice deck: threshold after a first sample 0.2 V above |
| n_k | comparator noise, a Gaussian draw per decision | estimate from .noise, since ngspice's devices are silent in transient |

A die's values are one line a comparator in a text file named by +die=FILE, so one compiled model serves every die. When the rail sags after calibration, the file gives the offset and step at 1.98 V for calibration and those at the corner's supply for conversion.

## 2. Slice deck

The model bench (benches/model.py, bench model) takes every value from its own runs of one single-slice deck (benches/model_deck.py) at the corner it is given. Slice 4 is simulated from the extracted layout with the ladder, bias and clock generator, the phases loaded as seven absent slices load them, and its interpolated latch on its own preamplifier. Each threshold is bisected in a .control loop that alters DC sources between transients, so one mismatch sample holds through the trials. A threshold trial samples twice and judges the second sample, so the latch follows a decision at the same level as on a slow ramp.

The deck runs once without mismatch and once for each of three mismatch seeds. At tt the whole bench took 280 CPU-seconds on one thread (`signoff sim signoff/laiflash.toml model --corner tt -j 1`): 132 for the deck without mismatch, 22 a seed, 2 for the .noise run, and 75 for the model's two runs over the 1000 dies. The following table gives the values that the model bench measured at the yield row's corners (`make yield`, extracted slice, doc/results/yield.md).

| Value | ss_hot | ss_cold |
|---|---|---|
| Offset of T7, direct and interpolated, without mismatch (mV) | -3.61, -3.09 | -0.70, -0.09 |
| Offset sigma over three seeds, direct and interpolated (mV) | 4.55, 12.95 | 4.24, 10.15 |
| Trim step at 1.62 V, direct and interpolated (mV) | 0.99, 1.34 | 0.82, 0.81 |
| Trim step at 1.98 V, direct and interpolated (mV) | 1.31, 1.27 | 1.14, 1.12 |
| Offset shift from 1.62 to 1.98 V, direct (mV) | +0.86 | -2.37 |
| Preamplifier gain, its spread over three seeds | 2.17, 0.69% | 2.20, 1.19% |
| Memory m of the last sample | -0.081 | -0.075 |
| Tracking delay at 0.8 V a side, its slope (ps, ps/V) | 48.9, 8.7 | 34.6, 5.0 |
| Noise, input-referred (mV rms) | 0.75 | 0.68 |

A negative memory means that a last sample above the threshold raises it: 0.2 V above raised T7 by 12.3 mV at ss_hot. The noise is the preamplifier output's .noise over its gain with the reset closed, and the sampling capacitors' kT/C, added in quadrature.

## 3. Dies

Each die calibrates, converts a ramp of 2 mV steps (0.04 LSB, so a transition is placed to 0.02 LSB) and a coherent sine of 251 cycles in 512 samples at 250 MS/s (122.6 MHz, full scale). A die passes when its DNL and INL against the ideal line are both within 0.5 LSB. The same 1000 dies are then calibrated with the rail at 1.98 V and convert the ramp at the corner's supply. The following table gives the figures of `make yield` (model, values from the extracted slice).

| Figure | ss_hot | ss_cold | Limit |
|---|---|---|---|
| Dies with DNL and INL within 0.5 LSB (yield_pct) | 99.1% | 99.5% | 99% |
| SNDR that 99% of the dies reach (sndr_db) | 22.67 dB | 22.92 dB | 23 dB |
| Median and worst SNDR | 23.07, 22.34 dB | 23.27, 22.55 dB | |
| Yield with the trim found at 1.98 V (yield_sag_pct) | 98.9% | 99.2% | reported |

The SNDR row is unmet at both corners (doc/notes, model SNDR).

## 4. Agreement with the transistors

The converter bench runs the same deck once without mismatch at its corner, and the model with those values converts the converter's own ramp without noise. model_error_lsb is the largest difference between the two sets of transitions.

The converter bench takes about 25 CPU-minutes a corner, so this part was run alone (`python3 benches/converter.py --from-record FOLDER` through `signoff sim`, extracted slice), against the transistors' transitions that the last sign-off run's converter bench recorded at each corner. This part took 47 to 65 CPU-seconds a corner (65 at ff_cold). The following table gives the result.

| Corner | model_error_lsb | Worst transition | Limit |
|---|---|---|---|
| tt | 0.150 | T5 | 0.2 |
| ss_hot | 0.545 | T6 | 0.2 |
| ss_cold | 0.545 | T5 | 0.2 |
| ff_cold | 0.575 | T15 | 0.2 |

At ss_hot, ss_cold and ff_cold the transistors' transitions stand outside the ramp's fine windows, bracketed 23 to 28 mV from their taps by the coarse levels, while the model's sit within a trim step of theirs. The model has no term for what moves the transistors' transitions there (doc/notes, converter transitions at the slow corners), so the row is unmet at those corners.

## 5. What the model leaves out

The model takes one slice's values (T7) for every comparator, so the end slices' larger offsets are not in it. The systematic difference between what calibration and conversion see, about 2 mV at the end taps on the transistors, is not in it either: its offsets hold alike in both. Three seeds leave the offset sigmas uncertain: at 90% confidence the true sigma lies between 0.58 and 4.4 times the figure. The memory term lumps the preamplifier's residue and the latch's decision history into one share of the last sample's preamplifier output, measured at a single 0.2 V step.
