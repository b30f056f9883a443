# Drawn comparator slice

## 1. Scope

The comparator slice (`.subckt slice` with its front end, preamplifier and two StrongARM latches) is drawn by one Magic script, layout/slice.tcl, from the kit's device generators. `make layout` writes build/layout/slice.gds; `make core` draws it and runs `signoff run signoff/slice.toml`. Only the script is committed.

## 2. Floorplan

Devices sit in rows. Below each row runs a band of metal 3 tracks that the gates, resistor feet and MIM bottom plates drop onto; above it runs a band that the sources, drains, taps, resistor heads and MIM top plates rise to. A stub is straight metal 2 (metal 4 from a MIM plate). Nets whose stubs lie apart share a track. A net on more than one band gets a metal 4 spine at the median of its stubs, moved sideways only to clear the capacitors and the other spines; a p net and its n partner get spines at mirror positions. The phases, inputs, bias and supplies are metal 2 trunks in a channel on the left, over the full height, so that slices abut in a column at a pitch equal to their height. The rows of one block are centred on the slice's axis, and their p and n halves are mirror images about it, sources and drains exchanged; the two latches stand side by side above it, each centred in its own column.

The rows, from the bottom, are these:

| Rows | Block | Content |
|---|---|---|
| 1 to 4 | front end | boost capacitors; bootstrap, reference and calibration nfets; their pfets, each bootstrap's in its own well on its top plate; sampling capacitors |
| 5 to 6 | preamplifier | input pair; tail fingers between the two res_high_po loads |
| 7 to 8 | coupling | direct and interpolated coupling capacitors, each under its latch; their resets |
| 9 to 14 | latches | direct and interpolated latch side by side: input pair, trim row, pull-downs and output logic, pull-ups and precharge, trim drivers |

## 3. Matching

The following table gives the arrangement of each matched group. In every row the p and n halves are mirror images about the block's centre.

| Group | Arrangement |
|---|---|
| Preamplifier pair | ABBA, two 2 um fingers a side, a dummy at each end |
| Latch input pair | ABBA about the tail, two 2 um fingers a side, loads outside, a dummy at each end |
| Cross-coupled pull-downs | ABBA, two 1.5 um fingers a side, a dummy at each end |
| Cross-coupled pull-ups | AB with a dummy at each end, between the mirrored precharge pfets |
| Trim units | one row, the two sides alternating unit by unit; bit 3 on every other unit, bit 0 at the centre; a dummy at each end; the dummies' ground track runs between the two gate tracks |
| Sampling capacitors | five 2.08 um MIM units a side in one row, p n n p p n n p p n |
| Coupling capacitors | direct: 2.08 um units, p n n p; interpolated: 2.09 um units, p(own) n(own) n(next) p(next) |

## 4. Ports

Every port of `.subckt slice` carries a label on its spine. The following table gives where each port is reached.

| Ports | Metal | Extent |
|---|---|---|
| vss, vdd (1 um wide), vbn, vinp, vinn, vcm, ph1sb, ph1eb, ph2r, ph2rb, calr, calrb, lclk | metal 2 trunk | full height, abutting the next slice |
| refp, refn, outp, outn, outp_next, outn_next, d, i, dtp0 to dtp3, dtn0 to dtn3, itp0 to itp3, itn0 to itn3 | metal 4 spine | inside the slice |

The ladder taps differ from slice to slice, so refp and refn are not trunks; the column joins them, and each slice's outp and outn to the next one's outp_next and outn_next, above the slices.

## 5. Results

The following table gives the drawn slice's figures. The checks come from `signoff run signoff/slice.toml --only drc,lvs,pex`; the wiring figures are the extracted layout's wiring capacitance (Magic, parasitics "c", no corner), summed over each net's couplings.

| Figure | Value |
|---|---|
| Size | 82.5 x 154.0 um (12,703 um2, slice.area_um2) |
| Column pitch | 153.95 um |
| DRC, KLayout deck and Magic full rules | 0 errors |
| DRC of three abutted slices, KLayout deck (`make layout-abutment`) | 0 errors |
| Device match (`signoff extract signoff/slice.toml slice`, 1.7 s) | matched |
| LVS item of the run | fails: the schematic's thirteen wire-estimate capacitors are ideal elements, which no layout can hold |
| Wiring capacitance, all nets (slice.wiring_fF) | 1010 fF |
| Sampling plates gp, gn | 17.7, 17.4 fF |
| Left plates xfront_lp, xfront_ln | 24.7, 25.3 fF |
| Preamplifier outputs outp, outn | 17.7, 17.9 fF |
| Latch-side plates dp, dn; ip, in | 9.0, 8.7; 8.7, 8.7 fF |
| Direct latch integration nodes p, n; sense nodes p, n | 27.0, 27.9; 15.5, 15.8 fF |
| Interpolated latch integration nodes p, n; sense nodes p, n | 27.1, 27.5; 15.5, 15.3 fF |
| Bootstrap gates p, n | 9.5, 7.5 fF |
| Preamplifier tail | 46.1 fF |

The schematic's wire estimates are 1 to 3 fF on these nets, so every block that is sized on the schematic sees far more load on the extracted slice; the integration nodes carry more than three times the latch's 8 fF load capacitor.

## 6. Picture

doc/slice_layout.png is rendered from build/layout/slice.gds by layout/picture.py with the kit's KLayout layer colours (`make layout-picture`).

![Drawn slice](slice_layout.png)
