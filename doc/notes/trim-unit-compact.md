# Trim unit for the compact integration node

The compact drawing's integration node carries 8 fF of wiring, against 23 fF on the first drawing and none on the bare schematic. With the first cut's unit (0.64 um) and the estimates in place, the model's slice deck gave a trim step of 0.96 mV at ss_hot, which is a range of 14 mV against an offset before trim of about 6 mV sigma (schematic, three seeds).

The step grows far more slowly than the unit. The following table gives the model bench's slice deck at ss_hot and ss_cold (`signoff sim signoff/laiflash.toml model --corner CORNER`, schematic slice with the compact wire estimates, latch-side resets at 3 um unless marked). Each row is one trial.

| Unit | Always-on load | Step at ss_hot | Step at ss_cold | Memory at ss_hot |
|---|---|---|---|---|
| 0.64 um | 3 um | 0.96 mV (resets 1.5 um) | not run | -0.035 |
| 1.1 um | 3 um | 1.13 mV (resets 1.5 um) | not run | -0.041 |
| 1.1 um | 3 um | 1.36 mV | not run | -0.033 |
| 1.5 um | 3 um | 1.56 mV | not run | -0.039 |
| 1.1 um | 1.5 um | 1.44 mV | not run | -0.029 |
| 1.5 um | 1.5 um | 1.67 mV | 1.27 mV | -0.035 |
| 2.0 um | 1 um | 1.84 mV | 1.30 mV | -0.041 |

At ss_cold and 1.62 V the integration node falls below the unit's threshold early in the integration, so a larger unit adds almost nothing there while it raises the step at every other corner. The unit is 1.5 um with a 1.5 um always-on load: 1.27 mV at ss_cold, the corner with the smallest step, gives a range of 19 mV, and the three seeds there give a sigma of 4.5 mV before trim. Three seeds are too few to close the range target; the slice bench's seeds judge the residual.
