# Calibration on the midpoint against calibration on the taps

## 1. Schemes
The first cut calibrated with both left plates of every slice on the ladder midpoint through equal transmission gates, with the reference gates off. The specification puts each preamplifier's coupling capacitors on their own taps in both phases. The tap scheme now in analog/ does that: in ph1 of calibration each left plate reaches its own tap through a bootstrapped switch (the input switch's circuit, whose on-resistance does not depend on the tap voltage), and in ph2 the reference gates switch exactly as in conversion, including their decision window. The clock generator gives the calibration switches ph1cb, built from the same gates as ph1sb.

## 2. A/B without mismatch
Both schemes were run on the first-cut slice with the slice bench's two-cycle search (`signoff sim signoff/laiflash.toml slice --corner C --samples 0`, schematic), the midpoint from the first cut's sources and the taps from the change alone. The table gives each comparator's offset after trim in mV; every trim code was zero in both schemes.

| Corner | Midpoint T1 | T2 | T3 | Taps T1 | T2 | T3 |
|---|---|---|---|---|---|---|
| tt | -1.87 | +0.13 | +2.63 | -1.87 | +0.13 | +2.62 |
| ss_hot | -2.22 | +0.16 | +2.30 | -2.22 | -0.09 | +2.29 |
| ss_cold | -2.33 | +0.08 | +2.74 | -2.58 | +0.08 | +2.74 |
| ff_cold | -1.99 | -0.16 | +2.18 | -1.99 | -0.16 | +2.18 |

The two schemes agree within 0.25 mV at every comparator and corner. Neither leaves an error that can be traced to the reference path: the offsets of about 2 mV at T1 and T3 are conversion-side (section 3 of the note on the end slices), and calibration at zero input sees neither. The midpoint therefore does not win, and the tap scheme stays, as the specification describes it.

## 3. Resolution and the present slice
Without mismatch the trim search resolves calibration's view only to one trim step (about 1.4 mV), so these runs bound the systematic calibration-to-conversion error by the residuals above, not to 0.5 mV. The mean residual of each comparator over the seeds is the finer measure, since a search that sees what conversion sees leaves residuals centred on zero. On the present slice (tap scheme, vlatch, 5.3 kohm loads; `signoff sim signoff/laiflash.toml slice --corner ss_hot --samples 20 -j 3`, schematic) the means are -2.76 mV (T1), +0.12 mV (T2) and +2.13 mV (T3), each within about 0.3 mV; at ss_cold over 10 seeds they are -3.35, -0.53 and +3.02 mV. T2 meets the 0.5 mV target at ss_hot; T1 and T3 carry the conversion-side end error described in the note on the end slice, which the 0.5 mV target does not yet meet.

The following table gives the present slice without mismatch (`signoff sim signoff/laiflash.toml slice --corner C --samples 0`, schematic), before and after trim in mV, with the trim codes in parentheses.

| Corner | T1 | T2 | T3 |
|---|---|---|---|
| tt | -1.87, -1.87 (0) | +0.38, +0.38 (0) | +2.87, +2.87 (0) |
| ss_hot | -1.22, -1.22 (0) | +0.91, +0.91 (0) | +3.04, +3.04 (0) |
| ss_cold | -2.33, -2.08 (0) | +0.58, -0.92 (-1) | +3.24, +3.24 (0) |
| ff_cold | -1.99, -1.99 (0) | +0.10, +0.10 (0) | +2.18, +2.18 (0) |

