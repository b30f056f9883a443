# Bootstrap switch stuck off at ss_cold

## 1. Failure
The frontend bench at ss_cold showed a tracking time constant of 0.7 to 3 ns at 1.0 V input, against 40 ps. The boost capacitor's top plate sat near 0.9 V instead of vdd.

## 2. Cause
The pass device between the top plate and the switch gate had its gate on a node that only a weak pfet held at the top plate. When the phase fell, that node was pulled below ground, the pass device turned on during the off phase, and the gate pull-down discharged the boost capacitor. At ss_cold the weak pfet never recovered.

## 3. Fix
The pass device's gate is driven by ph1sb itself, which is high (off) for the whole off phase. The two devices of the floating control node were removed. The frontend bench now gives 24 ps of tracking delay at ss_cold at 0.6, 0.8 and 1.0 V.
