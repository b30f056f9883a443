# Wiring load of the drawn slice

## 1. Failure
The first extraction of the drawn slice put 55 fF of wiring on each integration node and 34 fF on the sampling plates gp and gn, against the schematic's estimates of 1 to 3 fF; all nets together carried 1791 fF (`signoff run signoff/slice.toml --only drc,lvs,pex`, extracted layout).

## 2. Cause
Every net on more than one row ran to a metal 2 spine in the channel on the left, so each track crossed the whole slice, and one net took one track across its row, so the bands were tall. The two sides' interleaved trim units also coupled the integration nodes to each other by 13 to 19 fF through their adjacent gate tracks.

## 3. Fix
Only the trunks stay in the channel; any other net gets a metal 4 spine at the median of its stubs, nets whose stubs lie apart share a track, the two latches sit side by side over their coupling capacitors, the dummies' ground track runs between the two trim gate tracks, MIM top plates rise to their own band, away from the bottom plates' tracks, and the p and n halves and their spines are mirror images. The integration nodes now carry 27 to 28 fF, the sampling plates 17 to 18 fF and all nets 1010 fF. The load is still far above the estimates, so the latch and front end are to be judged on the extracted slice.
