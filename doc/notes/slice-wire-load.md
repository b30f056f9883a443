# Wiring load of the drawn slice

## 1. Failure
The first extraction of the drawn slice put 55 fF of wiring on each integration node and 34 fF on the sampling plates gp and gn, against the schematic's estimates of 1 to 3 fF; all nets together carried 1791 fF (`signoff run signoff/slice.toml --only drc,lvs,pex`, extracted layout). A second floorplan, with local metal 4 spines, brought the integration nodes to 27 to 28 fF, the sense nodes to 15 fF, gp and gn to 17.7 fF, the left plates to 25 fF, the preamplifier outputs to 18 fF and the preamplifier tail to 46 fF, all nets 1010 fF: still more than three times the latch's 8 fF load capacitor on its integration nodes.

## 2. Cause
Every net went through the band of tracks above or below its row and a spine between bands: each row had a band of its own on each side, so two rows that share a net were two bands and a spine apart, and the supplies and phases took a track in nearly every band, from the channel on the left to their last terminal. The trim row's thirty gates each had a stub of their own to the integration node's track, and the two sides' tracks ran side by side over the whole row.

## 3. Fix
Two rows now share the band between them, and each block's rows face each other so that a critical net meets in one band where it can (latch input drains and pull-down sources; cross-coupled gates; pull-up and precharge drains with the trim gates). A net's terminals on one side of a row meet on a metal 1 rail with one stub to the band, or none for a local net such as a tail; the supplies and phases reach their trunks on rails of their own and left the bands. The trim gates sit on four rails, each side's halves on the inner and outer rail in turn with the ground rail between, so that both integration nodes see the same; the preamplifier pair sits between the tail's halves on one tail rail, the sampling resets face the top plates, and each front-end side's switches to the left plate stand side by side. All nets now carry 978 fF; the integration nodes 22.8 to 23.1 fF, the sense nodes 12.0 to 12.4 fF, gp and gn 13.9 to 14.5 fF, the left plates 20 to 21 fF, the preamplifier outputs 13.4 to 15.2 fF, the latch inputs 6.8 to 8.2 fF and the preamplifier tail 16 fF (same run, then `python3 layout/wiring.py build/so_slice/netlists/slice.spice`, extracted layout). No critical net meets its budget yet, and several pairs differ by more than 0.5 fF (table in Drawn comparator slice, section 5); the trim row's 37 um span and the crowded band between the input and pull-down rows remain the largest terms on the integration nodes. A trim array of two rows of eight columns, each column one side's in both rows and the gates of both rows meeting in the band between them, made the slice 61.6 um wide (10,848 um2) but left the integration nodes at 24.4 to 25.3 fF (same run), so it was not kept.

## 4. Bootstrap bottom plate
With the bootstrap's pass device control and hold capacitor drawn, each input bootstrap's bottom plate carried 25.3 to 27.0 fF of wiring, against 14.5 to 14.8 fF before (`signoff run signoff/slice.toml --only drc,lvs,pex`, extracted layout, then layout/wiring.py). The bottom plate reaches the band below the capacitor row, so its spine must pass between two capacitors; the pass and calibration nets' spines, planned first, took the gaps beside it, and the spine went 20 um aside. The bottom plates' spines are now planned right after the sensitive nets', and the calibration bootstraps are mirrored like the input ones: the bottom plates carry 15.6 to 16.9 fF and the slice is 1.4 um shorter (same run).
