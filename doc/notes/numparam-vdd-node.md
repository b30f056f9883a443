# Supply node read as the vdd parameter

## 1. Failure
The first converter run at tt never raised cal_done, and every node of the macro sat near 0.34 V.

## 2. Cause
ngspice's parameter pass replaced the node name vdd with the value of the parameter vdd on the macro's instance line, which has 145 nodes. With fewer than about 100 nodes, or with a node named otherwise, the same line works.

## 3. Fix
The benches call the supply node supply. Blocks keep their vdd port, since their instance lines are short.
