# Compact slice: two rules the first placement broke

## 1. Failure
The first placement of the coupling capacitors failed Magic's DRC with 122 errors of capm.11 (MiM cap spacing to unrelated metal 3 under 1.34 um): two units on the same bottom plate net abutted their metal 3, and a track ran 0.6 um from a unit. The first drawing of the phase buffers then failed LVS: each multi-finger inverter came out as two devices that did not merge, with one finger's gate left floating.

## 2. Cause
Magic treats any metal 3 that is not a unit's own plate as unrelated, even on the same net, and keeps it 1.34 um from the unit's MIM layer; units 5.1 um apart in x and 3.7 um in y are the closest that pass. The kit's fet generator, asked for gate contacts on one side only, still alternates them finger by finger between the two sides, so one strap joins only half of the gates.

## 3. Fix
Units stand 5.1 by 3.7 um apart and their bottom plates join on their metal 4 strips, with every metal 3 track 1.34 um from the MIM layer. Each multi-finger device takes contacts on both sides, both rows strapped on metal 1 and joined beside the device. The drawing then passes DRC (Magic and the KLayout deck) and matches the schematic.
