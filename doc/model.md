# laiflash real-number model

## 1. Model

The model (model/laiflash_model.sv) is the macro's analog part written as its equations around the unchanged logic (rtl/calibration.sv, rtl/encoder.sv, rtl/laiflash_logic.sv). It runs in Icarus with -g2012. Each side of the input is sampled when ph1 ends, looking back by the tracking delay along the input's slope there. Comparator k decides 1 at the end of ph2 when

    v_s + p * (v_prev - T_k) + h * b_k + n_k  >  T_k + o_k + s_k * c_k + e_k

and the logic's trim search, thermometer register and encoder then act on the decisions as in the macro. In calibration every comparator sees zero input, so only o_k + s_k * c_k, the pull of its own last decision h * b_k and the noise enter. The following table lists the terms.

| Term | Meaning | Source |
|---|---|---|
| v_s | differential input at the sampling instant, each side delayed by d0 + d1 (v_side - 0.8 V) | tracking trials of the slice deck |
| T_k | ladder tap (k - 8) x 50 mV, times the ladder's 4000/4040 span between its 20 ohm references | bench values |
| o_k | offset: the systematic part plus sigma times a seeded normal draw, per comparator | slice deck without mismatch, and its mismatch seeds |
| s_k, c_k | trim step and the signed trim code of the logic (trim_p minus trim_n) | slice deck with code +15 forced |
| e_k | interpolation error of an interpolated comparator, (A_k+1 - A_k-1) / (A_k+1 + A_k-1) x 50 mV from its neighbours' preamplifier gains A | gain spread of the mismatch seeds |
| p | pull of the step from the last sample v_prev, per volt | slice deck: threshold after first samples -0.6 to +0.8 V from the level, fitted (section 2.1) |
| h, b_k | pull of comparator k's own last decision b_k (1 or 0) | the same fit |
| n_k | comparator noise, a Gaussian draw per decision | estimate from .noise, since ngspice's devices are silent in transient |

A die's values are one line a comparator in a text file named by +die=FILE, so one compiled model serves every die. When the rail sags after calibration, the file gives the offset and step at 1.98 V for calibration and those at the corner's supply for conversion.

## 2. Slice deck

The model bench (benches/model.py, bench model) takes every value from its own runs of one single-slice deck (benches/model_deck.py) at the corner it is given. Slice 4 is simulated from the extracted layout with the ladder, bias and clock generator, the phases loaded as seven absent slices load them, and its interpolated latch on its own preamplifier. Each threshold is bisected in a .control loop that alters DC sources between transients, so one mismatch sample holds through the trials. A threshold trial samples twice and judges the second sample, so the latch follows a decision at the same level as on a slow ramp.

The deck runs once without mismatch and once for each of three mismatch seeds. At tt the whole bench took 314 CPU-seconds on one thread (`signoff sim signoff/laiflash.toml model --corner tt -j 1 --out build/model_tt`, commit 1cc99b4): 183 for the deck without mismatch, of which about 85 for the memory's six bisections, 20 a seed, 2 for the .noise run, and 70 for the model's runs: the 1000 dies twice and the nominal die once. The following table gives the values that the model bench measured at the yield row's corners (`make yield`, extracted slice, doc/results/yield.md).

| Value | ss_hot | ss_cold |
|---|---|---|
| Offset of T7, direct and interpolated, without mismatch (mV) | -3.61, -3.09 | -0.70, -0.09 |
| Offset sigma over three seeds, direct and interpolated (mV) | 4.55, 12.95 | 4.24, 10.15 |
| Trim step at 1.62 V, direct and interpolated (mV) | 0.99, 1.34 | 0.82, 0.81 |
| Trim step at 1.98 V, direct and interpolated (mV) | 1.31, 1.27 | 1.14, 1.12 |
| Offset shift from 1.62 to 1.98 V, direct (mV) | +0.86 | -2.37 |
| Preamplifier gain, its spread over three seeds | 2.17, 0.69% | 2.20, 1.19% |
| Tracking delay at 0.8 V a side, its slope (ps, ps/V) | 48.9, 8.7 | 34.6, 5.0 |
| Noise, input-referred (mV rms) | 0.75 | 0.68 |

The noise is the preamplifier output's .noise over its gain with the reset closed, and the sampling capacitors' kT/C, added in quadrature.

### 2.1 Memory of the last sample

The memory is bisected on T7's direct latch after a first sample one step above the trial level, for steps of -0.6, -0.35, -0.1, +0.1, +0.45 and +0.8 V, against the threshold after two equal samples. The shift is how far the threshold falls, so a negative shift raises it. T7 sits at -50 mV, so the steps within full scale reach -0.35 and +0.45 V; -0.6 and +0.8 V stand for the near-Nyquist sine's largest steps at the end taps, up to 0.75 V, with T7's first sample 0.25 and 0.35 V over range. Each bisection takes seven trials in a window of 14.5 to 32 mV, which leaves a bracket of 0.25 mV at most. The converter bench's agreement part converts a ramp and measures the four steps within full scale alone, with six trials each.

The shifts follow

    shift = r + p * step + h * (step > 0)

The plates' pull p grows with the whole step, and the last decision adds a pull h of its own when the first sample lies above the threshold. r places the threshold after two equal samples within the decision's pull, since the first of the two decisions there may go either way. The bench fits r, p and h by least squares (measure/memory.py) and prints each step's measured and fitted shift. It fails when a bisection does not bracket its threshold, when the fit cannot be made, or when the fit misses a step by more than 2 mV. The model takes p and h; r is a constant on the offsets, which the trim takes out.

The following table gives the measured and fitted shifts in mV (`signoff sim signoff/laiflash.toml model --corner C -j 1 --out build/model_C`, commit 1cc99b4, extracted slice).

| Step from the level (V) | -0.60 (over range) | -0.35 | -0.10 | +0.10 | +0.45 | +0.80 (over range) |
|---|---|---|---|---|---|---|
| ss_hot, measured | +8.97 | +5.48 | +1.61 | -5.91 | -11.35 | -15.88 |
| ss_hot, fitted | +8.96 | +5.35 | +1.75 | -6.01 | -11.05 | -16.09 |
| tt, measured | +2.01 | +1.76 | +1.49 | -0.14 | -0.45 | -0.88 |
| tt, fitted | +2.02 | +1.75 | +1.49 | -0.12 | -0.49 | -0.85 |

The over-range steps lie on the same line as those within full scale: their residuals are 0.02 and 0.21 mV at ss_hot. The following table gives the fitted coefficients from the same runs.

| Coefficient | ss_hot | tt |
|---|---|---|
| p, the plates' pull per volt of step | -0.0144 | -0.0011 |
| h, the last decision's pull (mV) | -4.88 | -1.40 |
| r, the reference (mV) | +0.31 | +1.39 |
| Worst residual (mV) | 0.30 | 0.04 |

At ss_hot a last sample 0.8 V above T7 thus raises it by 16 mV, 2.0% of the step, and one 0.35 V below lowers it by 5.5 mV.

## 3. Dies

Each die calibrates, converts a ramp of 2 mV steps (0.04 LSB, so a transition is placed to 0.02 LSB) and a coherent sine of 251 cycles in 512 samples at 250 MS/s (122.6 MHz, full scale). A die passes when its DNL and INL against the ideal line are both within 0.5 LSB. The same 1000 dies are then calibrated with the rail at 1.98 V and convert the ramp at the corner's supply. The nominal die, without mismatch and with its noise drawn as for the 1000, converts the same sine alone (sndr_nominal_db), for comparison with the transistors' converter. The following table gives the figures of `make yield` (model, values from the extracted slice).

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

The model takes one slice's values (T7) for every comparator, so the end slices' larger offsets are not in it. The systematic difference between what calibration and conversion see, about 2 mV at the end taps on the transistors, is not in it either: its offsets hold alike in both. Three seeds leave the offset sigmas uncertain: at 90% confidence the true sigma lies between 0.58 and 4.4 times the figure. The memory is measured on T7's direct latch alone and applied to every comparator, the interpolated ones included. The steps that the sine makes at the end taps within full scale are measured on T7 with its first sample over range. The plates' pull is taken as linear in the step; beyond -0.35 and +0.45 V its slope falls by 10 to 17% at ss_hot, which the straight line leaves within 0.3 mV. The offsets and trim steps are bisected after two equal samples, so each may sit anywhere within the last decision's pull (the reference r in section 2.1), and a trim step can carry an error of up to h / 15, 0.33 mV at ss_hot.
