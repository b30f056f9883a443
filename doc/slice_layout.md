# Drawn comparator slice

## 1. Scope

The comparator slice (`.subckt slice` with its phase buffers, front end, four bootstrapped switches, preamplifier and two StrongARM latches) is drawn by one Magic script, layout/slice.tcl, from the kit's device generators: each device at its own coordinate and each wire an explicit segment, with no router or track assignment. `make layout` writes build/layout/slice.gds; `make core` draws it and runs `signoff run signoff/slice.toml`. Only the script is committed.

The drawing holds the new device set: one inverter a phase in the slice (ph1sb, ph1cb, ph1eb, ph2r, ph2rb, lclk, driven from the trunk phases ph1s, ph1c, ph1e, ph2, ph2b, lclkb), the Abo and Gray bootstrap of eleven devices, trim units of 1.5 um a unit, always-on loads of 1.5/0.3 um and latch-side resets of 3/0.35 um. Until that schematic is merged, signoff/slice.toml still lists the previous one, and the checks of section 5 run against a copy of the configuration pointed at the new schematic without its wire estimates.

## 2. Floorplan

The p half lies left of the slice's axis and the n half is its mirror image. Metal 1 carries the rails over their taps, metal 2 the vertical stubs from terminals, metal 3 the horizontal tracks, and metal 4 the vertical lines of the channels and the capacitor plates. A net that both halves tap runs on the axis or as a mirrored pair of lines joined where they end, so the two halves reach it alike. The following table gives the channels' lines.

| Channel | Lines (x in um, p side; pairs at -x and +x) |
|---|---|
| Axis | ph1cb 0 (bottom edge to the calibration bootstraps), lclk 0 (between the latches) |
| Central, full height | vss pair 0.7, vdd -1.6, vbn 1.6, ph1e -2.3, ph2 2.3, ph2b -3.0 |
| Central, local pairs | ph1eb 3.7 (front-end resets to coupling block), ph1sb 3.7, ph2r 5.8, ph2rb 6.8 (bottom edge to the bootstraps) |
| Outer, full height | vlatch 16.6, ph1c 17.3, ph1s 18.0, vinp -18.7 and vinn 18.7, lclkb 19.7 (joined along the top edge, away from the latch inputs) |

The blocks, from the bottom edge, are given in the following table.

| Block | Content |
|---|---|
| Joins | vlatch, ph1c and ph1s pairs crossing the slice on metal 3 |
| Phase buffers | ph1sb, ph1cb, ph2r and ph2rb: two strips of two inverters, each under its trunk input; then the joins of their pairs |
| Input bootstraps | a band of source and drain tracks, one row of ten devices (the three pfets in their own well on the top plate), a band of gate tracks, the 6.9 um boost capacitor (100 fF) turned a quarter so that it fits between the lp riser and the ph2rb line, its top plate reached by a riser beside its bottom strip |
| Calibration bootstraps | the same, with the reference nfet and pfet near the axis |
| ph1eb buffer | in the free middle of the front end, between the plate resets and the coupling block it drives |
| Sampling | five 2.08 um units a side in two columns beside the preamplifier's gate, the reset to vdd, the equalizer on the axis |
| Preamplifier | the tail of fifteen fingers on the axis, the input pair beside the load resistor, outp rising at the resistor's column |
| Coupling | two rows between the preamplifier and the direct latch: direct units on outp, interpolating units on outp and outp_next; the latch-side resets beside the channel |
| Direct latch | input row with the tail, trim units beside the integration node's row, logic above |
| lclk buffer | between the latches, where its load is |
| Interpolated latch | as the direct latch; ip rises at x = -15.95 beside the vlatch line |

The trunk phases and supplies run full height so that slices abut in a column. Every MIM unit keeps 1.34 um from any metal 3 of another net (Magic's capm.11), so bottom plates join on their metal 4 strips. Two of the six buffers leave the bottom edge, ph1eb's and lclk's, since at the edge their lines alone were 42 and 67 fF.

## 3. Matching

Each block's n half is the mirror image of its p half about the axis, so every twin sees the same neighbours; the axis carries a grounded line or lclk between them. The preamplifier tail and the equalizer are single devices on the axis, drawn once; the latch tail is one 3 um finger a half.

## 4. Ports

Every port of `.subckt slice` carries a label on metal in the top cell. The following table gives where each port is reached.

| Ports | Metal | Extent |
|---|---|---|
| vss, vdd, vbn, vlatch, vinp, vinn, ph1s, ph1c, ph1e, ph2, ph2b, lclkb | metal 4 line | full height, abutting the next slice |
| refp, refn | metal 3 | the calibration bootstrap's input track |
| outp, outn, outp_next, outn_next | metal 4 | the coupling capacitors' bottom-plate strips |
| d, i | metal 3 | each latch's output track |
| dtp0 to dtp3, dtn0 to dtn3, itp0 to itp3, itn0 to itn3 | metal 4 | each latch's trim driver spines |

The ladder taps differ from slice to slice, so refp and refn are not trunks; the column joins them, and each slice's outp and outn to the next one's outp_next and outn_next.

## 5. Results

The following table gives the drawn slice's checks, from `signoff run signoff/slice.toml` on commit bf6e37f (report in build/signoff/slice) and `make layout-abutment`. The four bootstrap cascodes xmcas sit on the substrate in the schematic and the drawing alike: the isolated pwells that would hold their drain junctions within the rail need a deep nwell, which Magic keeps 4.5 um from any other nwell, and the top-plate wells sit beside them (doc/notes, bootstrap oxide).

| Figure | Value |
|---|---|
| Size | 39.9 x 157.4 um (6,282 um2, slice.area_um2) |
| DRC, KLayout deck and Magic full rules | 0 errors |
| DRC of eight abutted slices, KLayout deck | 0 errors |
| LVS | match |
| Wiring capacitance, all nets | 915.5 fF |

The following table gives the wiring capacitance of the critical nets against their budgets (architecture, section 9.3), from `python3 layout/wiring.py build/signoff/slice/netlists/slice.spice` after the same run; each figure sums every capacitor that touches the net, to ground and to other nets.

| Nets | p side | n side | Difference | Budget | Load met | Twins met |
|---|---|---|---|---|---|---|
| Direct latch integration nodes | 10.78 fF | 10.71 fF | 0.07 fF | 8 fF | no | yes |
| Interpolated latch integration nodes | 10.77 fF | 10.70 fF | 0.07 fF | 8 fF | no | yes |
| Sense nodes, both latches | 11.08, 11.12 fF | 11.52, 11.56 fF | 0.44 fF | none | | yes |
| Sampling plates gp, gn | 8.89 fF | 8.84 fF | 0.04 fF | none | | yes |
| Left plates xfront_lp, xfront_ln | 27.68 fF | 27.56 fF | 0.12 fF | none | | yes |
| Preamplifier outputs outp, outn | 7.96 fF | 7.95 fF | 0.00 fF | 8 fF | yes | yes |
| Direct latch inputs dp, dn | 5.93 fF | 5.81 fF | 0.12 fF | none | | yes |
| Interpolated latch inputs ip, in | 14.46 fF | 14.42 fF | 0.04 fF | none | | yes |
| Bootstrap gates, input and calibration | 7.89, 7.86 fF | 7.89, 7.86 fF | 0.01 fF | none | | yes |
| Bootstrap top plates, input and calibration | 14.81, 14.86 fF | 14.80, 14.83 fF | 0.03 fF | none | | yes |
| Bootstrap bottom plates, input and calibration | 15.30, 15.27 fF | 15.29, 15.27 fF | 0.01 fF | none | | yes |
| Preamplifier tail; latch tails | 9.93; 5.40, 5.40 fF | | | none | | |

The following table gives each local phase's wiring against its 25 fF budget.

| Phase | ph1sb | ph1cb | ph1eb | ph2r | ph2rb | lclk |
|---|---|---|---|---|---|---|
| Wiring | 19.17 fF | 22.84 fF | 19.45 fF | 22.33 fF | 25.77 fF | 23.07 fF |
| Met | yes | yes | yes | yes | no | yes |

Every twin lies within 0.5 fF. The integration nodes miss their budget by 2.8 fF: about 4 fF of each goes to ground, mostly on the two gate straps of the trim row (the generator alternates a finger's gate contact between the two sides), and 4.9 fF to the trim units' own nets, the sense node and the tail beside it. ph1cb, as a pair between ph1sb and ph2r, carried 27.4 fF, most of it to those neighbours; on the axis it carries 22.9 fF. lclk reaches ip and in alike (0.065 and 0.076 fF) behind a grounded track, and lclkb, which falls as the latches fire, runs at the slice's sides, clear of the latch inputs (0 fF to dp, dn and ip, 0.03 fF to in). The gain from the slice input to the latch input has not been simulated on this drawing.

## 6. Decisions of two extracted slices

The following table gives the row slice_decisions: the slice_pair bench simulates two extracted slices with the schematic ladder, bias and clock generator at zero trim, and counts the decisions of T1 (first slice, direct latch), T2 (first slice, interpolated latch) and T3 (second slice, direct latch) that miss the sign of levels 0.25 LSB either side of their thresholds, 45 decisions a corner. The six absent slices load the trunk as extracted slices do (benches/phase_load.spice). The figures come from `signoff run signoff/slice.toml` on commit bf6e37f, without mismatch; the row's limit is 0. The bench prints the input-change margin from the slices' own switch gates.

| Corner | Misses | Missed decisions (cycle, latch, level in V) | Input-change margin |
|---|---|---|---|
| tt | 0 | | 868 ps |
| ss_hot | 0 | | 510 ps |
| ss_cold | 0 | | 469 ps |
| ff_cold | 4 | 2 T1 -0.3375, 8 T3 -0.2375, 11 T1 -0.3375, 13 T3 -0.2375 | 805 ps |

The row is unmet at ff_cold: the direct thresholds stand more than 12.5 mV above their taps there. The extraction shows the direct latch's inputs coupled to the complementary trunk lines as mirror images (dp to ph2b 0.30 fF, dn to ph2 0.26 fF), a differential kick at the start of ph2 that stays on the floating plates until the decision (doc/notes, decisions of the compact slice at ff_cold).

## 7. Planted faults

The following table gives the layout's planted faults, each a patch in tests/faults listed in signoff/slice.toml, from the same run.

| Fault | Slip | Must fail | Result |
|---|---|---|---|
| interpolation_one_preamp | the interpolated latch's second C/2 pair on outp and outn instead of outp_next and outn_next, in the schematic and the drawing alike | spec:slice_decisions | not judged: the clean slices already miss at ff_cold, so signoff counts no catch; listed in signoff/pending |
| missing_contact | the via between the sampling plates' strap and the preamplifier's gate left out on the p side | lvs | caught by LVS |

## 8. Picture

doc/slice_layout.png is rendered from the drawn layout, build/layout/slice.gds, by layout/picture.py with the kit's KLayout layer colours (`make layout-picture`).

![Drawn slice](slice_layout.png)
