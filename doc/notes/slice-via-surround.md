# Via 1 surround on the generated source and drain strips

## 1. Failure
The first drawn slice had 3572 Magic marks 'Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a)', at the top corners of every via on a source or drain; the KLayout deck passed.

## 2. Cause
The generators' metal 1 strip is 0.23 um wide and the via 0.26 um, so the strip's metal above and below the via was narrower than the via itself, and Magic's directional surround rule found no 0.03 um extension at its corners.

## 3. Fix
Each stub now paints a 0.26 um metal 1 pad from 0.1 um below its via to 0.06 um above it, within the strip's length, and each gate via a pad 0.06 um wider than the via on both sides.
