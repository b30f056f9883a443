# Edge overshoot beyond the rails at ff_cold

## 1. Failure
`make voltages` (schematic) finds every thin-oxide device within 1.98 V in the frontend deck at tt (1.968 V), ss_hot and ss_cold, but not at ff_cold, where the supply is itself 1.98 V. In the converter run at ff_cold, 1114 of 1300 devices exceed 1.98 V at some instant and 561 exceed 2.05 V. The largest are the StrongARM trim drivers (2.29 V, between tp3 and the trim channel node), the StrongARM SR latch's stacked pull-downs (2.23 V), the clock generator's gates (2.18 V in xr3, 2.15 V in the cal latch) and the bootstrap (2.08 V on its turn-off edge).

## 2. Cause
Each is an edge coupled through a gate-drain or MOS capacitance onto a node that a small device holds: the node leaves the rail by 0.1 to 0.3 V for tens of picoseconds. The trim channel node is held by a 0.42 um driver while the integration node that it faces through eight trim units falls from vdd to ground when the latch fires. In the clock generator, minimum inverters drive wide NOR and NAND pfets, whose overlap capacitance kicks the driving node when the gate's other input switches.

## 3. Fix
The extension's last inverter was widened (doc/notes, decision window), which took the extension from 2.21 to 2.14 V in the frontend deck at ff_cold and brought the frontend deck at tt within 1.98 V (2.02 V before). The other edges are not mended yet: the trim drivers and the SR latch belong to the StrongARM cell, and the clock generator's gates need their drivers sized against their loads' overlap capacitance, at the cost of the delays that the decision window rests on.
