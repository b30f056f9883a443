# Slice bench thresholds moved by the previous sample

## 1. Failure
Without mismatch, the slice bench put T1 at +2.78 mV, T2 at -2.84 mV and T3 at -0.71 mV at ss_hot, and the signs changed from corner to corner (tt: -1.62, +0.13, +2.38 mV). The trim search left every code at zero, so these figures were the whole residual.

## 2. Cause
The bench searched the three thresholds in turn, one cycle each. Each comparator therefore saw, in the cycle before its own decision, the level of another comparator 50 to 100 mV away. Holding each level for two cycles and counting only the second decision moved the thresholds at ss_hot by -5.0 mV (T1), +2.8 mV (T2) and +3.0 mV (T3), to -2.22, -0.07 and +2.29 mV (schematic, `signoff sim signoff/laiflash.toml slice --corner ss_hot --samples 0`, first-cut slice, midpoint calibration). The slice keeps a few percent of the previous sample's difference, which a slow ramp never shows but an interleaved search does.

## 3. Fix
The bench's search holds each level for two cycles and reads the second decision, so each threshold is the static one that a slow ramp sees. CYCLE_LIMIT rose from 160 to 172 cycles; the run time grows by the same 7.5%. The memory of a few percent of a 100 mV step is a dynamic error of the slice that the real-number model must carry for fast inputs; it is not an offset, and no trim can take it.
