# Bootstrap pass device overstressed its gate oxide

## 1. Failure
The device voltage check (benches/voltages.py on the frontend deck, schematic) found 2.737 V between gate and source of the bootstrap's boost pass device xmon at ff_cold and 2.65 V at tt, against the 1.98 V that a thin-oxide device may see. The worst case is the 1.0 V cell, whose input reaches 1.14 V in the deck's ramp.

## 2. Cause
xmon's gate was tied to ph1sb, which is at ground while the switch is on, and its source sits on the boosted top plate at vdd + vin. The gate to source voltage was therefore vdd + vin for the whole on phase.

## 3. Fix tried
xmon's gate is now its own node (pass), driven inside frontend_bootstrap. In the off phase a pfet gated by the switch gate holds pass on the top plate (at vdd), so xmon is off. When ph1sb falls, a local inverter turns on a kick nfet from pass to the bottom plate, which still sits at ground, and xmon turns on with vdd across it. While the gate is boosted, an nfet gated by the switch gate holds pass on the bottom plate (at vin), so xmon sees top less bottom, about vdd. Two side effects were found and mended:

- With the gate falling faster than the bottom plate at turn-off, the top plate stood vdd + vin above the gate (2.18 V at ff_cold). The bottom plate pull-down was widened from 1 to 2 um so that it falls with the gate.
- At turn-on the gate's charge is taken from the boost capacitor while the bottom plate floats, which pulled the bottom plate 0.3 V below ground and put 2.2 V on the kick nfet at ff_cold. A 20 fF MIM capacitor from the bottom plate to ground holds it near ground.

The ports are unchanged, so the rest of the front end is untouched. ph1sb carries about 3 fF more gate per bootstrap, so the frontend deck's load on ph1sb went from 80 to 105 fF and the clock generator deck's from 110 to 150 fF.

## 4. Results
The following table gives the frontend deck's figures before and after the fix, with the clock generator's longer decision window in the after columns (`signoff sim voltages/voltages.toml frontend_voltages --corner C` and `signoff sim signoff/laiflash.toml frontend --corner C`, schematic). The bootstrap columns give the largest |Vgs|, |Vgd| or |Vds| of any device inside frontend_bootstrap. ss_cold was not run before the fix.

| Corner | Bootstrap before (V) | Bootstrap after (V) | Tracking delay before, 0.6 / 1.0 V (ps) | Tracking delay after, 0.6 / 1.0 V (ps) | Spread after (ps) |
|---|---|---|---|---|---|
| tt | 2.653 | 1.896 | 18.6 / 18.5 | 19.7 / 19.6 | 0.15 |
| ss_hot | 2.559 | 1.784 | not run | 27.4 / 27.7 | 0.37 |
| ss_cold | not run | 1.823 | 20.1 / 20.0 | 21.5 / 21.4 | 0.11 |
| ff_cold | 2.737 | 2.083 | 15.5 / 15.4 | 16.3 / 16.1 | 0.20 |

The budget of 40 ps of tracking delay and 15 ps of spread over 0.6 to 1.0 V holds at every corner. The 2.083 V left at ff_cold lasts for the turn-off edge only, where the top plate leads the falling gate by about 0.1 V more than vdd. It is of the size of the clock generator's own edge overshoot at that corner (2.154 V in its cal latch, see the device voltage results).

## 5. Side effect on turn-on
The kick path adds an inverter and an nfet before xmon conducts, so at ss_cold the left plate reaches the input within 10 mV 490 ps after ph1sb falls, against 435 ps before. The frontend deck's reset memory at ss_cold rose from 0.84 to 1.49 mV, because the reset has less of ph1 after the left plate's step. The longer decision window then raised it to 2.28 mV (doc/notes, decision window).

## 6. Taken out on the extracted slice
The fix was drawn into the slice and the slice bench was run on the extracted layout (`signoff sim signoff/laiflash.toml slice --corner ss_hot --samples 2`, extracted). The residual offset after trim was 22.8 to 25.1 mV on both seeds, with T2's trim at its end (-15), against 1.8 to 2.9 mV for the same seeds with the first cut's bootstrap drawn in the same script. The extracted bootstrap gate carries 13 to 14 fF of wiring where the schematic assumed 2 fF, and the pass device's follower and kick path were sized for the lighter load. The slice_pair bench also missed twice as many decisions at ss_hot and ss_cold (9 and 12 of 45, against 4 and 4). The first cut's bootstrap was therefore restored in the schematic and the layout script. The oxide overstress of xmon (2.74 V at ff_cold in the frontend deck) is open again and is listed in signoff/pending. A second attempt must be sized against the extracted gate load.

## 7. Third attempt: two drives of the pass gate sized against the extracted load
### 7.1 Bench fix first
Since the clock generator's timing change the frontend deck's sampling instant (ph1eb rising in cycle 2) lies at 10.90 ns at ff_cold, 11.02 ns at tt and 11.22 to 11.24 ns at ss_hot and ss_cold, while the input ramp stopped at 11.0 ns. At the three slower corners the deck therefore compared the left plate with a ramp that the source had left. The ramp now spans 10.5 to 11.4 ns at the same 314 mV/ns, centred on 10.95 ns, and the delay is counted from that centre. The following table gives the deck's tracking delay before and after the fix on the first cut's bootstrap (`signoff sim signoff/laiflash.toml frontend --corner C`, schematic, no wire stand-in).

| Corner | Delay 0.6 / 0.8 / 1.0 V, old ramp (ps) | Delay 0.6 / 0.8 / 1.0 V, new ramp (ps) | Spread, new ramp (ps) | Reset memory (mV) |
|---|---|---|---|---|
| tt | 10.0 / 9.7 / 9.4 | 5.8 / 5.4 / 5.1 | 0.60 | 0.080 |
| ss_hot | 198.3 / 197.8 / 197.3 | 12.3 / 12.0 / 11.8 | 0.46 | 0.131 |
| ss_cold | 223.5 / 223.2 / 222.8 | 11.9 / 11.6 / 11.4 | 0.54 | 0.077 |
| ff_cold | 2.6 / 2.4 / 2.2 | 2.8 / 2.5 / 2.3 | 0.46 | 0.043 |

The reset memory, residue and reference settling do not depend on the ramp; they change by 1 uV at most.

### 7.2 First drive drawn: pass pulled down with the phase
xmon's gate is again its own node, pass, and five devices drive it without an inverter between phb and xmon. The following table lists them; the first cut's seven transistors and its 80 fF capacitor are unchanged but for xmon's gate.

| Device | Type, w/l (um) | Connection | Role |
|---|---|---|---|
| xmphase | pfet_01v8_lvt 1/0.35, well on top | pass to phb, gate on the bottom plate | off: holds pass on phb (high), so xmon is off |
| xmdrive | nfet_01v8 1/0.15 | pass to phb, gate kick | turn-on: pass falls with phb, as xmon's gate did in the first cut |
| xmhold | nfet_01v8 1/0.15 | pass to the bottom plate, gate on the switch gate | on: holds pass at vin, so xmon sees the boost, not vdd + vin |
| xmkp | pfet_01v8 0.42/0.15 | kick to vdd, gate mid | kick = not mid; restores kick while off |
| xmkn | nfet_01v8_lvt 1/0.15 | kick to vss, gate mid | pulls kick down once the cascode node mid follows the gate up (mid stops near 0.8 V at ss_cold) |

It was sized in the frontend deck with 12 fF added from the switch gate to ground, against the 9 fF that the first cut's extracted gate carries (`python3 layout/wiring.py` on the extracted netlist) and the 12 fF that this drawing gives it.

### 7.3 First drive on the schematic
The following table gives the frontend deck's figures (`signoff sim signoff/laiflash.toml frontend --corner C`, schematic, new ramp), for the first cut and the first drive, each with and without the 12 fF stand-in.

| Corner | First cut: delay 0.6 / 1.0 V, spread, memory | First cut + 12 fF | First drive + 12 fF | First drive |
|---|---|---|---|---|
| tt | 5.8 / 5.1 ps, 0.60 ps, 0.080 mV | 4.3 / 2.7 ps, 1.61 ps, 0.262 mV | 4.2 / 2.6 ps, 1.52 ps, 0.241 mV | 5.6 / 5.1 ps, 0.55 ps, 0.068 mV |
| ss_hot | 12.3 / 11.8 ps, 0.46 ps, 0.131 mV | 12.1 / 11.6 ps, 0.60 ps, 0.421 mV | 12.1 / 11.6 ps, 0.60 ps, 0.425 mV | 12.2 / 11.8 ps, 0.44 ps, 0.120 mV |
| ss_cold | 11.9 / 11.4 ps, 0.54 ps, 0.077 mV | 10.6 / 9.0 ps, 1.66 ps, 0.327 mV | 10.6 / 9.0 ps, 1.61 ps, 0.357 mV | 11.9 / 11.4 ps, 0.49 ps, 0.069 mV |
| ff_cold | 2.8 / 2.3 ps, 0.46 ps, 0.043 mV | 1.2 / -0.3 ps, 1.51 ps, 0.168 mV | 1.0 / -0.5 ps, 1.42 ps, 0.155 mV | 2.5 / 2.1 ps, 0.42 ps, 0.037 mV |

The budget of 40 ps and 15 ps holds everywhere; the reset memory is at or below the first cut's except at ss_cold with the stand-in (0.357 against 0.327 mV). The following table gives the largest |Vgs|, |Vgd| or |Vds| inside frontend_bootstrap (`signoff sim voltages/voltages.toml frontend_voltages --corner C`, schematic, new ramp; device_voltages.txt of each run).

| Corner | First cut | First cut, without xmon | First drive | First drive + 12 fF | Whole deck, first drive |
|---|---|---|---|---|---|
| tt | 2.628 V, xmon vgs | 1.874 V, xmcas vds | 1.890 V, xmkp vgs | 1.856 V, xmkp vgs | 2.004 V, xclock.xw10.xmp vds |
| ss_hot | 2.560 V, xmon vgs | 1.957 V, xmcas vds | 1.884 V, xmcas vds | 1.736 V, xmcas vds | 1.884 V, bootstrap xmcas |
| ss_cold | 2.580 V, xmon vgs | 1.987 V, xmcas vds | 1.932 V, xmcas vds | 1.764 V, xmcas vds | 1.932 V, bootstrap xmcas |
| ff_cold | 2.707 V, xmon vgs | 2.015 V, xmcb vgs | 2.052 V, xmkp vgs | 2.029 V, xmkp vgs | 2.186 V, xclock.xw10.xmp vds |

Every bootstrap device stays within 1.98 V at tt, ss_hot and ss_cold, the cascode included, which reaches 1.987 V at ss_cold in the first cut. At ff_cold, where the supply is itself 1.98 V, xmkp sees 2.05 V between the supply and mid, which dips below ground on an edge; this is of the same kind as the first cut's xmcb (2.015 V) and below the clock generator's 2.186 V (doc/notes, edge overshoot). At tt the deck's worst device is then the clock generator's xw10 (2.004 V), which the first cut's deck also has next after xmon.

### 7.4 First drive, drawn
The five devices were drawn in the frontend rows of layout/slice.tcl, the kick pfet in the vdd well beside the reference gate, the other pfet in the top plate's well; the n side mirrors the p side. `signoff run signoff/slice.toml --only drc,lvs` passed (DRC 0, LVS match) and `make layout-abutment` gave 0 errors. The slice grew from 86.3 x 165.9 um (14,321 um2) to 86.3 x 171.3 um (14,787 um2), the extra tracks of pass, kick and mid in the bands of the front end. The following table gives the wiring of the bootstrap nets (`python3 layout/wiring.py` on the extracted netlist of each slice bench run below).

| Net | First cut, p / n side | First drive, p / n side |
|---|---|---|
| Input switch gate | 9.42 / 9.15 fF | 12.42 / 12.06 fF |
| Input bootstrap bottom plate | 14.82 / 14.54 fF | 19.81 / 20.04 fF |
| Left plates lp / ln | 20.00 / 21.33 fF | 23.23 / 21.15 fF |

### 7.5 First drive on the extracted slice
The following table gives the slice bench's offsets per threshold (`signoff sim signoff/laiflash.toml slice --corner ss_hot --samples 4 -j 2`, extracted slice, schematic ladder, bias and clock generator), before trim / after trim in mV. The extra devices shift every later device's mismatch draw, so a seed is not the same sample in both columns; only the spreads compare.

| Seed | First cut: T1 | T2 | T3 | First drive: T1 | T2 | T3 |
|---|---|---|---|---|---|---|
| 1 | -13.85 / -2.60 | -0.99 / -1.24 | -4.13 / 0.12 | 4.85 / -4.40 | 1.57 / 0.32 | -3.72 / -2.47 |
| 2 | -1.22 / -3.47 | 2.65 / 1.40 | 2.52 / 2.27 | -3.47 / -5.72 | -2.71 / -0.96 | -0.96 / -1.21 |
| 3 | -15.43 / -1.68 | 1.89 / 0.64 | 7.21 / 3.46 | 4.28 / -4.48 | 5.48 / 3.23 | -2.32 / -1.07 |
| 4 | -11.03 / -1.78 | -1.55 / -1.30 | -9.08 / 1.17 | -0.37 / -2.62 | -2.03 / -0.78 | 2.31 / 0.06 |
| Residual | 1.78 to 3.47 | | | 2.62 to 5.72 | | |

After trim T1 sits at -4.3 mV on average against -2.4 mV, and the worst seed leaves 0.3 mV to the 6 mV limit against 2.5 mV. `signoff sim signoff/slice.toml slice_pair --corner ss_hot -j 1` (extracted) missed 2 of 45 decisions (cycle 4 T1, the sample after an over-range one, and cycle 7 T3) against 1 for the first cut (cycle 7 T3). The frontend deck's netlist rerun with the left plates saved (ngspice, schematic, 12 fF stand-in, ss_hot) shows why: after ph1sb falls the left plates come within 10 mV of a 0.2 V step in 520 to 596 ps and within 1 mV in 774 to 872 ps, against 436 to 504 and 684 to 770 ps for the first cut. Until kick falls, xmdrive and xmhold tie the bottom plate to phb, so the plate is lifted onto vin late, and the current that they pass meanwhile lifts ph1sb by up to 78 mV at ss_cold. The drawing also added 3.2 fF to lp and took 0.2 fF from ln (table in 7.4); the share of that in the change was not separated.

### 7.6 Other drives tried on the schematic
The following table gives the drives tried on the schematic with the 12 fF stand-in between the two drawn ones (frontend deck and device voltage bench as above, on a copy of the project holding each netlist; settling from the same rerun as in 7.5 at ss_hot).

| Drive of pass | Within 10 mV at ss_hot | Largest bootstrap voltage | Why not kept |
|---|---|---|---|
| lvt pfet from phb only | | | pass stops near 0.7 V at ss_cold, where xmon needs 1.03 V: 244 ps of tracking delay at 0.6 V |
| the same with xmon lvt (2/0.35) | | | the gate reaches only 0.6 V 700 ps after phb falls at ss_cold; reset memory 1.37 mV |
| kick nfet onto the bottom plate from an lvt-pfet inverter of phb (the classic) | 428 to 516 ps | 2.09 V tt, 2.24 V ff_cold, kick nfet | the bottom plate dips 0.39 V below ground while the gate takes its charge, under a kick gate at vdd |
| the same with 18 fF from the bottom plate to ground | | 2.18 V ff_cold, kick nfet | the dip is not absorbed |
| the same with the bottom plate lifted onto vin by the kick | 392 to 480 ps | 2.11 V ff_cold, xmct | the top plate rises before xmon conducts and stands 2.08 to 2.11 V above the gate, with the bottom plate pull-down 1 or 2 um wide |
| the same with the kick a threshold below vdd | 504 to 590 ps | 2.08 V ff_cold, inverter nfet | as slow as the drive drawn |
| pass held on mid instead of the bottom plate | 510 to 578 ps | 2.04 V ff_cold | xmon loses drive while the gate rises |

### 7.7 Second drive drawn: kick onto the bottom plate, with a weak lift
The classic drive was then drawn with the dip of the bottom plate held off: kick (phb inverted by an lvt pfet, so that it rises while phb is still about 1.1 V) ties pass to the bottom plate through xmdrive from phb's fall to the end of the phase, and a 0.42 um lvt nfet, also gated by kick, starts the bottom plate towards vin at once. The following table lists the devices added to the first cut.

| Device | Type, w/l (um) | Connection | Role |
|---|---|---|---|
| xmphase | pfet_01v8_lvt 1/0.35, well on top | pass to phb, gate on the bottom plate | off: holds pass on phb, so xmon is off |
| xmdrive | nfet_01v8 1/0.15 | pass to the bottom plate, gate kick | on: pass at the bottom plate, so xmon sees the boost |
| xmlift | nfet_01v8_lvt 0.42/0.15 | bottom plate to vin, gate kick | keeps the bottom plate from dipping below ground under xmdrive's gate; at 1 um the top plate ran ahead of the gate (7.6) |
| xmkp | pfet_01v8_lvt 1.5/0.35, vdd well | kick to vdd, gate phb | kick = not phb |
| xmkn | nfet_01v8 0.42/0.15 | kick to vss, gate phb | same |

xmkp and xmkn add 0.59 um2 of gate to phb in each bootstrap where xmon's 0.30 um2 left it; the frontend deck's and the slice bench's loads for the absent slices' phases were left at the first cut's values.

The following table gives its frontend deck figures (`signoff sim signoff/laiflash.toml frontend --corner C`, schematic, new ramp) and the largest voltage inside frontend_bootstrap (`signoff sim voltages/voltages.toml frontend_voltages --corner C`, schematic), with and without the 12 fF stand-in; the first cut's are in 7.3.

| Corner | Delay 0.6 / 1.0 V, spread, memory | The same + 12 fF | Largest bootstrap voltage | The same + 12 fF |
|---|---|---|---|---|
| tt | 5.5 / 4.9 ps, 0.61 ps, 0.074 mV | 3.4 / 1.5 ps, 1.91 ps, 0.308 mV | 1.901 V, xmkn vds | 1.901 V, xmkn vds |
| ss_hot | 12.2 / 11.7 ps, 0.51 ps, 0.126 mV | 12.0 / 11.5 ps, 0.49 ps, 0.476 mV | 1.857 V, xmcas vds | 1.727 V, xmdrive vgd |
| ss_cold | 11.7 / 11.0 ps, 0.62 ps, 0.077 mV | 9.4 / 7.2 ps, 2.28 ps, 0.414 mV | 1.883 V, xmcas vds | 1.781 V, xmct vgd |
| ff_cold | 2.5 / 2.0 ps, 0.45 ps, 0.039 mV | 0.3 / -1.5 ps, 1.78 ps, 0.196 mV | 2.076 V, xmkn vds | 2.076 V, xmkn vds |

Without the stand-in the reset memory is at or below the first cut's at every corner; with it, it is 13 to 27% above the first cut's with the stand-in. The bootstrap stays within 1.98 V at tt, ss_hot and ss_cold; at ff_cold kick overshoots vdd by 95 mV on phb's rising edge, through the inverter's own gate-drain overlap, which puts 2.076 V on xmkn against the first cut's 2.015 V on xmcb. The whole deck's worst device is the clock generator's xw10 at tt (2.004 V) and ff_cold (2.186 V). With the stand-in, the left plates came within 10 mV of a 0.2 V step in 384 to 468 ps at ss_hot and 432 to 534 ps at ss_cold after ph1sb fell, against 436 to 504 and 512 to 558 ps for the first cut (the rerun of 7.5).

It was drawn like the first drive (DRC 0, LVS match, `make layout-abutment` 0 errors, 86.3 x 171.3 um, 14,787 um2). The extracted gate carries 13.02 / 12.91 fF, the bottom plate 22.64 / 22.48 fF and the left plates 20.75 / 22.32 fF (p / n, `python3 layout/wiring.py`). The following table gives the slice bench's offsets per threshold, before trim / after trim in mV (`signoff sim signoff/laiflash.toml slice --corner ss_hot --samples 4 -j 2`, extracted slice).

| Seed | T1 | T2 | T3 |
|---|---|---|---|
| 1 | -14.91 / -3.16 | -3.07 / 0.18 | -20.23 / -2.48 |
| 2 | -12.33 / -3.08 | 2.52 / 1.77 | -24.64 / -6.89 |
| 3 | -10.55 / -1.30 | -7.27 / 1.48 | -3.99 / -0.24 |
| 4 | 4.87 / -4.88 | -6.67 / 3.08 | -15.22 / -0.47 |

The residual offset is 1.48 to 6.89 mV: seed 2 misses the 6 mV limit, its T3 at -24.6 mV before trim being beyond the 17.2 to 17.6 mV range of the extracted trim (code 15). T3 before trim averages -16 mV over the four seeds, against -0.9 mV for the first cut and -1.2 mV for the first drive, so this drive adds a systematic offset at T3 of about -15 mV whose cause was not found. `signoff sim signoff/slice.toml slice_pair --corner ss_hot -j 1` (extracted) missed the same 2 of 45 decisions as the first drive (cycle 4 T1 and cycle 7 T3), against 1 for the first cut. Since both drawings miss cycle 4 T1 while the second drive settles as fast as the first cut on the schematic, the miss may come from the drawing (taller front end, left plates' wiring) rather than from either drive; this was not separated.

### 7.8 Outcome
Both drives meet the oxide limit inside the bootstrap on the schematic at tt, ss_hot and ss_cold, and the tracking budget and the reset memory of the first cut everywhere without the stand-in. On the extracted slice neither holds: the first raises the residual offset from 1.78 to 3.47 mV to 2.62 to 5.72 mV over four seeds, the second to 1.48 to 6.89 mV with one seed over the limit, and both miss one more slice_pair decision than the first cut. The first cut's bootstrap was therefore restored in the schematic and the layout script, and the oxide overstress of xmon (2.71 V at ff_cold) stays open. The next steps are to find the second drive's systematic offset at T3 in a probed slice bench, and to separate the drawing's share of the cycle 4 miss by drawing the first cut with the taller front end.

## 8. Fourth attempt: Abo and Gray, on the schematic with the compact wire estimates
### 8.1 Attempt
The pass device xmon keeps its place (top plate to the switch gate, well on top); its gate is a node of its own, pass_gate. Three devices drive it, and the true phase ph becomes a port of frontend_bootstrap (ph1s for the input switches, ph1c for the calibration switches, both new ports of frontend).

| Device | Type, w/l (um) | Connection | Role |
|---|---|---|---|
| xmkick | nfet_01v8 1/0.15 | pass_gate to the bottom plate, gate ph | turn-on: pulls pass_gate down against xmhold |
| xmfollow | nfet_01v8 0.42/0.15 | pass_gate to the bottom plate, gate on the switch gate | on: pass_gate at vin, so xmon sees the boost, not vdd + vin |
| xmhold | pfet_01v8 0.42/0.15, well on top | pass_gate to the top plate, gate on the switch gate | off: pass_gate on the top plate, so xmon is off |

The cascode xmcas was to move into its own pwell, isolated by a deep nwell at vdd and tied to mid, and the boost capacitor grows from 80 to 100 fF. The compact drawing has no room yet for the deep nwell (Magic keeps any other nwell 4.5 um from it, and the top-plate wells sit beside xmcas), so xmcas stays on the substrate in the schematic and the drawing alike, and its drain junction's 2.45 V at ff_cold is listed. The left plates' and sampling plates' wire estimates, which sat inside frontend_bootstrap on nodes of its own, move to frontend, where lp, ln, inp and inn are. The frontend deck makes ph1s and ph1c with one inverter each from the clock generator's ph1sb and ph1cb, so that its true phase rises after ph1sb falls; the slice's order is the reverse (ph1sb is the local inverse of ph1s). A copy of the deck with the slice's order (ph1s as the trunk, a local inverter making the cells' ph1sb and ph1cb) was run beside it and is called the lead-order deck below.

### 8.2 Causes found on the way
- The device check judged |Vgs|, |Vgd| and |Vds| only. Judged on every pair, the first cut's cascode xmcas has its drain junction on the switch gate: 2.42 V to the substrate at tt and 2.45 V at ff_cold. In its own pwell tied to mid the junction sees gate less mid, 1.84 V at tt.
- With the true phase late, xmkick dumps pass_gate's charge into the bottom plate after xmcb has let go: the bottom plate rises 0.19 V while the switch gate is still at ground, and the top plate stands vdd + 0.14 V above the gate (2.12 V at ff_cold on xmct, xmon and xmhold). The same charge leaves the boost capacitor, and with 80 fF the tracking delay at ss_hot reached 40.7 ps at 1.0 V (39.6 ps in the lead-order deck). 100 fF brings it to 39.0 ps. A narrower pass device (1.5 um) and kick (0.64 um) gained 0.3 ps and raised the reset memory from 0.27 to 0.37 mV; a longer xmhold (0.5 um) left pass_gate below the top plate after turn-off, so that xmon drained the boost capacitor in the off phase (44 ps at 0.6 V). Neither was kept.
- The calibration switches' xmcb and xmoff see ph1cb itself, which the deck's phase couplings lift to 2.02 V at tt and 2.23 V at ff_cold while it should stand at vdd (the first cut's deck shows the same 2.23 V). The lead-order deck, whose ph1cb comes from a local inverter, keeps them within vdd.

### 8.3 Results
The following table gives the frontend deck's figures of the first cut (the wire estimates in frontend, as here) and of this bootstrap (`signoff sim signoff/laiflash.toml frontend --corner C`, schematic; lead order from the same deck with the slice's phase order). Delay at 0.6 / 0.8 / 1.0 V, spread, reference settling and reset memory.

| Corner | First cut | This bootstrap | Lead-order deck |
|---|---|---|---|
| tt | 24.4 / 24.5 / 24.7 ps, 0.23 ps, 2.43 mV, 0.019 mV | 26.0 / 26.1 / 26.2 ps, 0.16 ps, 2.43 mV, 0.016 mV | 26.0 / 26.0 / 26.1 ps, 0.14 ps, 2.44 mV, 0.015 mV |
| ss_hot | 35.1 / 35.8 / 36.6 ps, 1.53 ps, 4.63 mV, 0.087 mV | 38.2 / 38.5 / 39.0 ps, 0.86 ps, 4.63 mV, 0.267 mV | 37.1 / 37.6 / 38.1 ps, 1.03 ps, 5.03 mV, 0.257 mV |
| ss_cold | 25.6 / 25.8 / 26.1 ps, 0.48 ps, 3.63 mV, 0.063 mV | 27.2 / 27.4 / 27.6 ps, 0.33 ps, 3.62 mV, 0.249 mV | 26.9 / 27.1 / 27.2 ps, 0.31 ps, 5.14 mV, 0.223 mV |
| ff_cold | 19.6 / 19.6 / 19.6 ps, 0.06 ps, 0.63 mV, 0.007 mV | 21.3 / 21.3 / 21.3 ps, 0.07 ps, 0.63 mV, 0.006 mV | 21.5 / 21.4 / 21.4 ps, 0.07 ps, 0.62 mV, 0.006 mV |

The tracking budget (40 ps, 15 ps of spread) holds at every corner, ss_hot with 1.0 ps to spare; reference settling is unchanged in the deck (the lead-order deck's ph1sb comes two inverters later, so its switches open later and its settling is not comparable). The reset memory at the slow corners rises from 0.06 to 0.09 mV to 0.25 to 0.27 mV, within the 2 mV of a threshold shift but a step that the slice deck has to confirm.

The following table gives the largest voltage of any pair inside the four bootstraps of each cell, input and calibration switches apart, and the top-plate wells' largest reverse bias (`make voltages VOLTAGE_RUNS="frontend_voltages.tt frontend_voltages.ss_hot frontend_voltages.ss_cold frontend_voltages.ff_cold" JOBS=2`, schematic; lead order through a copy of voltages/voltages.toml naming the lead-order deck).

| Corner | Input switches | Calibration switches | Top-plate well | Lead order: input / calibration |
|---|---|---|---|---|
| tt | 1.937 V, xmct vgd | 2.018 V, xmcb vgs (ph1cb) | 2.50 V | 1.850 / 1.804 V |
| ss_hot | 1.744 V, xmct vgd | 1.807 V, xmoff vgd | 2.40 V | 1.689 / 1.625 V |
| ss_cold | 1.766 V, xmct vgd | 1.796 V, xmoff vgd | 2.42 V | 1.666 / 1.624 V |
| ff_cold | 2.121 V, xmct vgd | 2.230 V, xmcb vgs (ph1cb) | 2.55 V | 2.008 / 1.983 V |

The first cut's 2.53 to 2.67 V on xmon (gate to source) is gone: xmon now sees at most 1.94 V at tt. The top-plate nwell faces the substrate with up to vin + vdd, 2.55 V at ff_cold; it is a reverse-biased well junction, not an oxide, and is judged against the kit's junction rating (its 5 V devices use the same nwell at 5.5 V; the model's nwell breakdown is 16.8 V), with no forward bias at any corner (its forward figure is below -1.1 V). The isolated pwells of xmcas stand at most vdd below their deep nwell (2.02 V at ff_cold, vdd plus the phase edge), also with no forward bias.

At ff_cold, where vdd is itself 1.98 V, edge overshoot remains: in the deck 96 of 120 bootstrap devices pass 1.98 V at some instant, 42 of them 2.0 V. The worst are the calibration switches' xmcb and xmoff at 2.23 V, from ph1cb lifted 0.25 V above vdd by the deck's phase couplings, and the input switches' xmct, xmon and xmhold at 2.12 V, from the late true phase lifting the bottom plate (8.2). In the lead-order deck 30 devices pass 2.0 V, the worst xmct at 2.008 V: at turn-on the switch gate is kicked 17 mV below ground through xmoff's and xmcas's overlap as ph1sb falls, while the top plate stands 10 mV above vdd.
