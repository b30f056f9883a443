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

The deck runs once without mismatch and once for each of three mismatch seeds. In `signoff run signoff/laiflash.toml` on d676459, with seven jobs on eight cores, the bench took 373 to 459 s of wall time a corner on one thread. At tt that was 238 s for the deck without mismatch, which holds the memory's six bisections, about 27 s a seed, 2 s for the .noise run and 98 s for the model's runs, the 1000 dies twice and the nominal die once. The following table gives the values that the model bench measured at the yield row's corners in that run (extracted slice, doc/results/yield.md).

| Value | ss_hot | ss_cold |
|---|---|---|
| Offset of T7 at zero trim, direct and interpolated, without mismatch (mV) | 8.81, 1.88 | 8.44, 1.88 |
| Offset sigma over three seeds, direct and interpolated (mV) | 2.53, 8.72 | 1.52, 8.17 |
| Trim step at 1.62 V, direct and interpolated (mV) | 1.84, 2.24 | 1.72, 2.14 |
| Trim step at 1.98 V, direct and interpolated (mV) | 2.08, 2.54 | 2.11, 2.61 |
| Offset shift from 1.62 to 1.98 V, direct and interpolated (mV) | -0.15, -1.05 | -1.02, -1.85 |
| Gain to the latch input, preamplifier gain, gain spread over three seeds | 2.09, 2.89, 0.56% | 2.30, 3.16, 0.55% |
| Tracking delay at 0.8 V a side, its slope (ps, ps/V) | 62.5, 9.2 | 46.4, 6.6 |
| Noise, input-referred (mV rms) | 0.68 | 0.56 |

The noise is the preamplifier output's .noise over its gain with the reset closed, and the sampling capacitors' kT/C, added in quadrature.

### 2.1 Memory of the last sample

The memory is bisected on T7's direct latch after a first sample one step above the trial level, for steps of -0.6, -0.35, -0.1, +0.1, +0.45 and +0.8 V, against the threshold after two equal samples. The shift is how far the threshold falls, so a negative shift raises it. T7 sits at -50 mV, so the steps within full scale reach -0.35 and +0.45 V; -0.6 and +0.8 V stand for the near-Nyquist sine's largest steps at the end taps, up to 0.75 V, with T7's first sample 0.25 and 0.35 V over range. Each bisection takes seven trials in a window of 14.5 to 32 mV, which leaves a bracket of 0.25 mV at most. The converter bench's agreement part converts a ramp and measures the four steps within full scale alone, with six trials each.

The shifts follow

    shift = r + p * step + h * (step > 0)

The plates' pull p grows with the whole step, and the last decision adds a pull h of its own when the first sample lies above the threshold. r places the threshold after two equal samples within the decision's pull, since the first of the two decisions there may go either way. The bench fits r, p and h by least squares (measure/memory.py) and prints each step's measured and fitted shift. It fails when a bisection does not bracket its threshold, when the fit cannot be made, or when the fit misses a step by more than 2 mV. The model takes p and h; r is a constant on the offsets, which the trim takes out.

The following table gives the measured and fitted shifts in mV (`signoff run signoff/laiflash.toml` on d676459, extracted slice).

| Step from the level (V) | -0.60 (over range) | -0.35 | -0.10 | +0.10 | +0.45 | +0.80 (over range) |
|---|---|---|---|---|---|---|
| ss_hot, measured | +9.61 | +6.13 | +2.17 | -1.83 | -7.17 | -11.88 |
| ss_hot, fitted | +9.60 | +5.97 | +2.34 | -1.88 | -6.96 | -12.04 |
| tt, measured | +0.96 | +0.62 | +0.25 | -0.14 | -0.63 | -0.88 |
| tt, fitted | +0.90 | +0.61 | +0.31 | -0.13 | -0.55 | -0.96 |

The over-range steps lie on the same line as those within full scale: their residuals are 0.01 and 0.17 mV at ss_hot. The following table gives the fitted coefficients from the same runs.

| Coefficient | ss_hot | ss_cold | tt |
|---|---|---|---|
| p, the plates' pull per volt of step | -0.0145 | -0.0145 | -0.0012 |
| h, the last decision's pull (mV) | -1.32 | -0.92 | -0.21 |
| r, the reference (mV) | +0.89 | +0.78 | +0.20 |
| Worst residual (mV) | 0.21 | 0.17 | 0.09 |

At ss_hot a last sample 0.8 V above T7 thus raises it by 11.9 mV, 1.5% of the step, and one 0.35 V below lowers it by 6.1 mV.

## 3. Dies

Each die calibrates, converts a ramp of 2 mV steps (0.04 LSB, so a transition is placed to 0.02 LSB) and a coherent sine of 251 cycles in 512 samples at 250 MS/s (122.6 MHz, full scale). A die passes when its DNL and INL against the ideal line are both within 0.5 LSB. The same 1000 dies are then calibrated with the rail at 1.98 V and convert the ramp at the corner's supply. The nominal die, without mismatch and with its noise drawn as for the 1000, converts the same sine alone (sndr_nominal_db), for comparison with the transistors' converter. The following table gives the figures of `signoff run signoff/laiflash.toml` on d676459 (model, values from the extracted slice).

| Figure | ss_hot | ss_cold | tt | ff_cold | Limit |
|---|---|---|---|---|---|
| Dies with DNL and INL within 0.5 LSB (yield_pct) | 100% | 100% | 100% | 100% | 99% |
| SNDR that 99% of the dies reach (sndr_db) | 24.09 dB | 24.15 dB | 25.07 dB | 25.11 dB | 23 dB |
| Median and worst SNDR | 24.24, 24.07 dB | 24.28, 24.11 dB | 25.21, 25.04 dB | 25.27, 25.04 dB | |
| SNDR of the nominal die (sndr_nominal_db) | 24.11 dB | 24.32 dB | 25.23 dB | 25.25 dB | |
| Yield with the trim found at 1.98 V (yield_sag_pct) | 100% | 100% | 100% | 100% | reported |

The transistor sine (`make sine`, doc/results/sine.md, extracted slice) reads 23.79, 23.30 and 23.76 dB on the nominal die and two mismatch seeds at ss_hot. On the same 64 sampling instants the model's nominal die reads 24.39 dB, 0.6 dB above the transistors, and 17 of its 64 codes differ from theirs; at tt the two read 25.18 and 25.23 dB. This difference is listed as unmet (sine_model_agreement).

## 4. Agreement with the transistors

The converter bench runs the same deck once without mismatch at its corner, and the model with those values converts the converter's own ramp without noise. model_error_lsb is the largest difference between the two sets of transitions.

The following table gives the result of `signoff run signoff/laiflash.toml` on d676459 (model against the extracted slice).

| Corner | model_error_lsb | Worst transition | Limit |
|---|---|---|---|
| tt | 0.100 | T1 | 0.2 |
| ss_hot | 0.495 | T14 | 0.2 |
| ss_cold | 0.495 | T14 | 0.2 |
| ff_cold | 0.050 | T13 | 0.2 |

At ss_hot and ss_cold the transistors' transitions stand outside the ramp's fine windows, bracketed up to 23.5 mV from their taps by the coarse levels, while the model's sit within a trim step of theirs. The model has no term for what moves the transistors' transitions there (doc/notes, converter transitions at the slow corners), so the row is unmet at those corners.

## 5. What the model leaves out

The model takes one slice's values (T7) for every comparator, so the end slices' larger offsets are not in it. The systematic difference between what calibration and conversion see, about 2 mV at the end taps on the transistors, is not in it either: its offsets hold alike in both. Three seeds leave the offset sigmas uncertain: at 90% confidence the true sigma lies between 0.58 and 4.4 times the figure. The memory is measured on T7's direct latch alone and applied to every comparator, the interpolated ones included. The steps that the sine makes at the end taps within full scale are measured on T7 with its first sample over range. The plates' pull is taken as linear in the step; beyond -0.35 and +0.45 V its slope falls by about 12% at ss_hot, which the straight line leaves within 0.21 mV. The offsets and trim steps are bisected after two equal samples, so each may sit anywhere within the last decision's pull (the reference r in section 2.1), and a trim step can carry an error of up to h / 15, 0.09 mV at ss_hot.
