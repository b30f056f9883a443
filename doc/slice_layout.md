# Drawn comparator slice

## 1. Scope

The comparator slice (`.subckt slice` with its front end, its four bootstrapped switches, preamplifier and two StrongARM latches) is drawn by one Magic script, layout/slice.tcl, from the kit's device generators. `make layout` writes build/layout/slice.gds; `make core` draws it and runs `signoff run signoff/slice.toml`. Only the script is committed. The schematic has no wire estimates in its drawn blocks (slice, frontend, frontend_bootstrap, preamp, strongarm): extraction supplies their wiring.

## 2. Floorplan

Devices sit in rows, and between two rows runs one band of metal 3 tracks that both rows reach: gates, resistor feet and MIM bottom plates drop to the band below their row, sources, drains, taps, resistor heads and MIM top plates rise to the band above. A fet drawn flipped has its gate contact on top, so each row can turn a net towards the row that shares it. Where a net has several terminals on one side of a row they meet on a metal 1 rail beside the row, which sends one stub to the band (none when the net stays in the row). The phases, inputs, bias, latch level and supplies are metal 2 trunks in a channel on the left, over the full height, and each row reaches them on rails of their own; no supply or phase track runs in a band. A net on more than one band gets a short metal 4 spine; the spines of the sensitive nets keep 1.6 um from the others, and a differential pair's two tracks never take adjacent slots.

The rows, from the bottom, are given in the following table.

| Rows | Block | Content |
|---|---|---|
| 1 | front end | boost and hold capacitors, calibration and input bootstrap of each side |
| 2 | front end | each side's calibration switch, reference nfet and input switch side by side, with their bootstrap nfets and pass device control nfets |
| 3 | front end | each bootstrap's recharge, pass and pass-control pfets in a well of its own on its top plate; its inverter pfet with the reference pfet in a well on vdd |
| 4 | front end | sampling capacitors |
| 5 | front end | sampling resets, drains down to the top plates |
| 6 | preamplifier | input pair between the two halves of the tail, one tail rail |
| 7 | preamplifier | load resistors, feet down to the drains |
| 8, 9 | coupling | direct and interpolated coupling capacitors, each under its latch; their resets to vlatch |
| 10 to 17 | latches | direct and interpolated latch side by side: input pair with the tail in three fingers, pull-downs (flipped), pull-ups and precharge, trim units, trim driver pull-ups and pull-downs (flipped), output logic |

In each latch the input drains and the pull-down sources meet in one band, the cross-coupled gates in the next, and the pull-up and precharge drains with the trim gates in the one above, so that the integration and sense nodes each cross only the pull-down and pull-up rows on a spine.

## 3. Matching

The following table gives the arrangement of each matched group. In every row the p and n halves are mirror images about the block's centre.

| Group | Arrangement |
|---|---|
| Preamplifier pair | ABBA, two 2 um fingers a side, a dummy at each end, between the tail's two halves of seven and eight fingers |
| Latch input pair | ABBA about the tail's three 2 um fingers, two 2 um fingers a side, loads outside in two 1.5 um fingers a side, a dummy at each end |
| Cross-coupled pull-downs | ABBA, two 1.5 um fingers a side, a dummy at each end, the two output buffers' pull-downs at the ends |
| Cross-coupled pull-ups | AB with a dummy at each end, between the mirrored precharge pfets and the buffer pull-ups |
| Trim units | one row, the two sides alternating unit by unit; bit 3 on every other unit, bit 0 at the centre; a dummy at each end; gates on four rails below the row: the p side's left half and the n side's right half on the inner rail, the other halves on the outer rail, the ground rail between |
| Sampling capacitors | five 2.08 um MIM units a side in one row, p n n p p n n p p n, the n units mirrored so that the two plates' contacts are mirror images |
| Coupling capacitors | direct: 2.08 um units, p n n p; interpolated: 2.09 um units, p(own) n(own) n(next) p(next); n units mirrored |
| Bootstraps | the n side's four blocks the mirror image of the p side's |

## 4. Ports

Every port of `.subckt slice` carries a label on its spine or trunk. The following table gives where each port is reached.

| Ports | Metal | Extent |
|---|---|---|
| vss, vdd (1 um wide), vbn, vlatch, vinp, vinn, ph1sb, ph1cb, ph1eb, ph2r, ph2rb, lclk | metal 2 trunk | full height, abutting the next slice |
| refp, refn, outp, outn, outp_next, outn_next, d, i, dtp0 to dtp3, dtn0 to dtn3, itp0 to itp3, itn0 to itn3 | metal 4 spine | inside the slice |

The ladder taps differ from slice to slice, so refp and refn are not trunks; the column joins them, and each slice's outp and outn to the next one's outp_next and outn_next, above the slices.

## 5. Results

The following table gives the drawn slice's checks. They come from `signoff run signoff/slice.toml --only drc,lvs,pex --out build/so_slice` on the extracted layout (Magic, parasitics "c", no corner).

| Figure | Value |
|---|---|
| Size | 81.9 x 170.1 um (13,953 um2, slice.area_um2) |
| Column pitch | 170.13 um |
| DRC, KLayout deck and Magic full rules | 0 errors |
| DRC of eight abutted slices, KLayout deck (`make layout-abutment`) | 0 errors |
| LVS | match: 195 devices and 36 ports |
| Wiring capacitance, all nets (slice.wiring_fF) | 1,059 fF |

The following table gives the wiring capacitance of the critical nets against the floorplan's budget for each. Each figure sums every capacitor of the extracted netlist that touches the net, to ground and to other nets, as printed by `python3 layout/wiring.py build/so_slice/netlists/slice.spice` after the run above.

| Nets | p side | n side | Difference | Budget | Load met | Pair met |
|---|---|---|---|---|---|---|
| Direct latch integration nodes | 22.9 fF | 22.8 fF | 0.14 fF | 6 fF, 0.5 fF apart | no | yes |
| Direct latch sense nodes | 12.4 fF | 12.4 fF | 0.09 fF | 6 fF, 0.5 fF apart | no | yes |
| Interpolated latch integration nodes | 23.0 fF | 23.1 fF | 0.03 fF | 6 fF, 0.5 fF apart | no | yes |
| Interpolated latch sense nodes | 12.4 fF | 12.0 fF | 0.40 fF | 6 fF, 0.5 fF apart | no | yes |
| Sampling plates gp, gn | 14.5 fF | 13.9 fF | 0.60 fF | 6 fF, 0.5 fF apart | no | no |
| Left plates xfront_lp, xfront_ln | 21.6 fF | 19.7 fF | 1.99 fF | 10 fF, 0.5 fF apart | no | no |
| Preamplifier outputs outp, outn | 15.2 fF | 13.4 fF | 1.81 fF | 8 fF, 0.5 fF apart | no | no |
| Direct latch inputs dp, dn | 8.2 fF | 6.8 fF | 1.38 fF | 5 fF, 0.5 fF apart | no | no |
| Interpolated latch inputs ip, in | 8.2 fF | 6.8 fF | 1.34 fF | 5 fF, 0.5 fF apart | no | no |
| Input bootstrap gates | 14.2 fF | 13.5 fF | 0.75 fF | none | | |
| Calibration bootstrap gates | 12.9 fF | 12.8 fF | 0.16 fF | none | | |
| Input bootstrap top, bottom plates | 16.4, 15.9 fF | 16.4, 15.6 fF | 0.01, 0.21 fF | none | | |
| Calibration bootstrap top, bottom plates | 14.7, 16.7 fF | 14.8, 16.9 fF | 0.06, 0.14 fF | none | | |
| Preamplifier tail | 16.3 fF | | | none | | |
| Latch tails, direct and interpolated | 5.6, 5.6 fF | | | none | | |

Every critical net is below the first drawing's load (integration nodes 27 to 28 fF, sense nodes 15 fF, sampling plates 17.7 fF, left plates 25 fF, preamplifier outputs 18 fF, preamplifier tail 46 fF), and the latches' integration and sense pairs match within 0.5 fF, but no net meets its load budget. What is left on the integration nodes is spread over the trim row (37 um of rails and fifteen gate contacts a side) and the band between the input and pull-down rows, where both integration nodes and both sense nodes run side by side; a trim array of two rows of eight columns did not lower it (design note on the wiring load). The sampling and left plates run the 54 um sampling row, and outp and outn reach both latch columns. Meeting the budgets takes a denser placement of each block than rows with shared bands give.

Each bootstrap's gate now reaches seven terminals in three rows and carries 12.8 to 14.2 fF of wiring, where the bootstrap's schematic estimated 2 fF (removed here with the other wire estimates). Each bootstrap's bottom plate crosses the capacitor row on a spine placed before the others, through the gap beside its own capacitors; placed after them it went 20 um aside and carried 27 fF.

## 6. Decisions of two extracted slices

The following table gives the row slice_decisions: the slice_pair bench simulates two extracted slices with the schematic ladder, bias and clock generator at zero trim, and counts the decisions of T1 (first slice, direct latch), T2 (first slice, interpolated latch) and T3 (second slice, direct latch) that miss the sign of levels 0.25 LSB either side of their thresholds, 45 decisions a corner. The figures come from `signoff run signoff/slice.toml --out build/so_slice_all -j 2` on the extracted layout, without mismatch; the row's limit is 0.

| Corner | Misses | Missed decisions (cycle, latch, level in V) |
|---|---|---|
| tt | 0 | |
| ss_hot | 9 | 2 T1 -0.3375; 4 T2 -0.3125; 4 T3 -0.3125; 5 T2 -0.2875; 7 T2 -0.2625; 8 T3 -0.2375; 9 T2 -0.2875; 11 T1 -0.3375; 13 T3 -0.2375 |
| ss_cold | 12 | 2 T1 -0.3375; 5 T1 -0.2875; 5 T2 -0.2875; 7 T2 -0.2625; 8 T2 -0.2375; 8 T3 -0.2375; 9 T2 -0.2875; 10 T1 -0.3125; 11 T1 -0.3375; 13 T2 -0.2375; 13 T3 -0.2375; 14 T2 -0.2625 |
| ff_cold | 1 | 9 T2 -0.2875 |

The row is unmet at three corners. The drawing of the previous bootstrap (no pass device control, no hold capacitor) missed 4 decisions at ss_hot, 4 at ss_cold and 1 at ff_cold in `signoff sim signoff/slice.toml slice_pair --corner CORNER`, so the misses at the slow corners roughly doubled with the new bootstrap and its wiring. Several misses lie 0.75 to 1.25 LSB (38 to 63 mV) from the threshold, which a run without mismatch does not explain by the latches' offsets; it points at the sampling path, its tracking or its memory of the previous level. The wiring of the nets involved is in the tables of section 5.

## 7. Planted faults

The following table gives the layout's planted faults, each a patch in tests/faults listed in signoff/slice.toml, from `signoff run signoff/slice.toml --only faults --out build/so_faults -j 2`.

| Fault | Slip | Must fail | Result |
|---|---|---|---|
| interpolation_one_preamp | the interpolated latch's second C/2 pair on outp and outn instead of outp_next and outn_next, in the schematic and the drawing alike (LVS matches) | spec:slice_decisions | not caught: LVS matches and the faulty slices miss 3, 7, 10 and 4 decisions at tt, ss_hot, ss_cold and ff_cold, but the clean slices already fail the row at three corners, so signoff counts no catch |
| missing_contact | the metal 3 to metal 4 vias of the sampling plate gp left out of the script | lvs | caught: LVS finds gp and gn unmatched (111 nets in the layout, 109 in the schematic); DRC passes |

## 8. Picture

doc/slice_layout.png is rendered from the drawn layout, build/layout/slice.gds, by layout/picture.py with the kit's KLayout layer colours (`make layout-picture`).

![Drawn slice](slice_layout.png)
