# Model SNDR below 23 dB at the slow corners

## 1. Failure
The model bench's near-Nyquist sine (251 cycles in 512 samples at 250 MS/s, full scale) reaches less than the specification's 23 dB on 1% of its 1000 dies at ss_hot and ss_cold, with the model's values taken from the extracted slice. The following table gives the SNDR that 99% of the dies reach, from `make yield` at ss_hot and ss_cold and from `signoff sim signoff/laiflash.toml model --corner C -j 1` at tt and ff_cold.

| Corner | SNDR of 99% of dies | Median | Memory of the last sample |
|---|---|---|---|
| tt | 24.14 dB | 24.50 dB | -0.032 |
| ss_hot | 22.67 dB | 23.07 dB | -0.081 |
| ss_cold | 22.92 dB | 23.27 dB | -0.075 |
| ff_cold | 24.94 dB | 25.09 dB | -0.010 |

## 2. Cause
The slice deck bisects T7 after a first sample 0.2 V above the level and finds the threshold raised by 12.3 mV at ss_hot and 11.4 mV at ss_cold, against 4.9 mV at tt and 1.5 mV at ff_cold. The model carries this as a share of the last sample's preamplifier output, limited to the preamplifier's 0.2 V range, so a near-Nyquist sine, whose successive samples lie on opposite sides, meets up to 16 mV (0.3 LSB) of error at the slow corners. The same 1000 dies at ss_hot without the memory and the tracking delay reach 24.88 dB instead of 22.70 dB, and their yield rises from 99.1% to 99.4% (`signoff sim` of the model bench with --without-frequency-terms at ss_hot, values from the extracted slice, on the code before the dies were run in one model process). The tracking delay is 35 to 49 ps with a slope of 5 to 9 ps/V, too little to matter, so the memory is the cause.

The deck's memory lumps two effects that it does not separate: the preamplifier's and plates' residue of the last sample, and the latch's decision history, since the first sample also decided the other way. The notes on the extracted sampling memory and the over-range memory describe the first on the transistors.

## 3. Attempts
None yet. The circuit is unchanged by this work; the row stays listed in signoff/pending.

## 4. Results
The yield row (99%) is met at every corner that was run, and the SNDR row at tt and ff_cold. A reset that clears more of the last sample at the slow corners, or a measurement that splits the latch's history from the residue, is the next step.
