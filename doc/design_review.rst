.. ============================================================================
.. design_review.rst -- review findings of the laiflash plan and their fixes
.. ============================================================================

laiflash design review
======================

1. Scope
--------

The plan was read against the specification by reviewers who had no part in
it, each hunting one kind of failure by working concrete cases. A second
reading of the plan added cases 13 and 14. Cases 15 to 19 were met in the
first transistor runs and are kept here with the plan's, because each changed
the circuit. Cases 20 to 24 come from a second review round on the offset
chain, the drawn slice and the CI budget. Cases 25 to 42 are the items of the
second round of work on the schematic and the drawn slice, with the runs that
cover them, failures included. Cases 43 to 49 come from the model, the logic's
bench and flow, and the datasheet. Cases 50 to 56 come from a third review
round on the extracted slice and the period, and cases 57 to 61 are the
items of the work that settled the slice's devices on the schematic and drew
it again compact, with the runs that cover them. Design failures are
described in doc/notes.

A figure marked "extracted" comes from a run on the slice drawn by
layout/slice.tcl and extracted by signoff; "schematic" means the transistor
schematic with junction areas. Every run named below is a `signoff sim` or
`signoff run` command of the project, or a make target built on them.

2. Findings
-----------

The following table gives each failing case, its severity, the fix and the
test or run that covers it. "Pending" means that the covering run waits for a
part that is not built yet; each such part is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The slice has no ports for its own preamplifier outputs, so slice k+1 cannot reach slice k's interpolated latch.
     - high
     - Slice ports outp, outn; the top wires slice k+1's outputs to slice k's outp_next, outn_next and a dummy C/2 pair to preamplifier 1.
     - Converter ramp shows T2 to T14; LVS of the drawn slice in CI (signoff/slice.toml).
   * - 2
     - cal falls at clk_dig after a zero-input sample, so the first codes after cal_done are mid-scale, and a runt on the switch phases can short the input to a tap.
     - high
     - The clock generator retimes cal in a latch open during ph2; cal_done rises three cycles after cal falls; benches record from cal_done.
     - Converter at every corner prints early_code_errors (the first five codes after cal_done against the input). The logic bench in CI (row logic_failures) checks cal_done's cycle against the 64-cycle limit and the first codes after it, on a behavioural comparator array.
   * - 3
     - In calibration the reference gates never open at ph2's fall, so their charge, 5 to 10 mV at the end slices, is never trimmed.
     - high
     - Changed from the plan: the latches now decide before the reference gates open (see 16), so their charge enters no decision in either mode.
     - Slice bench in CI on the extracted slice: 20 seeds at ss_hot (1.21 to 8.11 mV, one seed above 6 mV, unmet) and the own row residual_offset_cold, 10 seeds at ss_cold (1.67 to 4.10 mV).
   * - 4
     - Gain mismatch between neighbouring preamplifiers moves the interpolated thresholds, about 1 mV sigma, which calibration cannot see.
     - medium
     - Budgeted; reported for the interpolated latches alone.
     - Slice bench prints residual_interpolated_mv. The model draws each preamplifier's gain from the spread of its slice deck's seeds and gives the interpolated comparators the error of their neighbours' gains; model bench in CI (rows yield and sndr).
   * - 5
     - A ramp of 8 samples a code resolves transitions to 0.125 LSB only, too coarse for the 0.2 LSB agreement row.
     - high
     - Fine steps of 0.025 LSB in windows around each transition, coarse between; the transition is the midpoint of its bracketing samples.
     - Measurement tests with thresholds between unequal steps, in both orders.
   * - 6
     - lvt transmission gates cannot meet the tracking budget at ss_cold, and their gate load costs 6 to 8 mW of clock power.
     - high
     - Bootstrapped nfet_01v8_lvt input switches; small pfet resets.
     - Frontend unit deck at 0.6, 0.8 and 1.0 V a side; power row.
   * - 7
     - CI recount: about 450 CPU-minutes with faults.
     - high
     - The slice bench bisects its three thresholds with bench logic in d_cosim instead of staircases; the converter uses KLU and windowed ramps.
     - CI wall and CPU time are recorded with each landing.
   * - 8
     - Untrimmed yield is already near 99.4%, so a smaller trim unit cannot fail the model rows.
     - high
     - The model-moving fault is swapped trim polarity.
     - tests/faults/trim_polarity.patch swaps the trim polarity in strongarm.spice and layout/slice.tcl alike; the model bench's slice deck then measures a negative step and the yield falls from 99.1% to 0% at ss_hot (one run on a patched copy); [[fault]] on the yield row in CI.
   * - 9
     - Gain times coupling is about 2.2, so offset before trim is about 6 mV sigma and a 1 mV trim step covers too little.
     - medium
     - Trim step of 1.7 to 2.2 mV input-referred, range 25 to 33 mV.
     - Slice bench prints trim_step_mv and trim_range_mv.
   * - 10
     - The logic's power is left out, and clk_dig and t1 to t15 drive no load.
     - medium
     - The benches load t1 to t15 with 1.98 fF and clk_dig with 2.4 fF (the cells' Liberty pin capacitances).
     - Converter bench. The flow bench in CI prints the logic's power at typical and 250 MHz (4.04 mW with the flow's default switching activity, `signoff sim signoff/laiflash.toml flow --corner tt`), which the datasheet gives beside the power row.
   * - 11
     - Standard-Vt gates at 0.8 V do not conduct at ss_cold and 1.62 V.
     - high
     - No standard-Vt gate at mid supply; resets go to vdd.
     - Frontend unit deck at ss_cold (reference settling, tracking).
   * - 12
     - Latch-side resets opened on ph1 would store input movement after the sampling instant.
     - high
     - Every reset opens on ph1e.
     - Slice bench, whose input moves every cycle.
   * - 13
     - No figure of the model depends on input frequency, so tracking delay that grows with level, or incomplete reset after a large step, escapes the SNDR row.
     - high
     - The frontend deck measures tracking delay against input level and the reset memory after a 0.2 V step at each corner (delay spread under 0.4 ps, memory under 1 mV at ss).
     - Frontend unit deck. The model bench's slice deck measures the tracking delay against level and the memory of the last sample at each corner, and the model carries both; with them the SNDR of 99% of dies falls from 24.88 to 22.70 dB at ss_hot (model-sndr note), so the sndr row is unmet at ss_hot and ss_cold, listed.
   * - 14
     - Trim found at 1.98 V is never checked after the rail sags to 1.62 V, where the trim step is smaller.
     - high
     - A slice run that calibrates at 1.98 V, holds the trim and measures at slow, 1.62 V and 85 C, kept as the project's own row residual_offset_sag. The latch inputs now reset to a rail-independent level from the bias block and the preamplifier gain rose by a fifth, so the trim step follows the rail by 18% instead of 58%.
     - slice_sag bench in CI: 4.77 mV worst on the schematic; on the extracted slice with the extracted phase loads 4.93 to 14.19 mV (9 of 10 seeds above 6 mV, listed in signoff/pending). The model bench's slice deck measures offset and step at 1.98 V and at the corner's supply, and prints yield_sag_pct (98.9% at ss_hot, 99.2% at ss_cold, `make yield`, model).
   * - 15
     - In calibration, each left plate sat on its own tap; the high tap's weak gate let the reset's charge divide unlike the low one's, up to 16 mV at the end slices.
     - high
     - First both left plates went to the ladder midpoint through equal gates; now each goes to its own tap through a bootstrapped switch whose on-resistance does not depend on the tap voltage, and the reference gates switch as in conversion. The A/B of the two schemes without mismatch agrees within 0.25 mV.
     - Slice bench (end pair) at ss_hot.
   * - 16
     - The reference gates' tap-dependent charge at ph2's fall, 23 to 48 mV between the end taps, reached the latches at their decision.
     - high
     - ph2r stays high for a decision window after lclk rises.
     - Clock generator unit deck prints decision_window_ps; slice bench.
   * - 17
     - The latch precharge edge was stored on the latch inputs, 0.2 to 0.4 V above vdd.
     - medium
     - lclk falls when ph1e rises, so precharge happens while the resets hold the inputs.
     - Clock generator unit deck prints precharge_lead_ps.
   * - 18
     - The bootstrap stayed discharged at ss_cold, with a tracking time constant of up to 3 ns.
     - high
     - The boost pass device's gate is driven by the phase itself.
     - Frontend unit deck at ss_cold.
   * - 19
     - The preamplifier gate reset left 24 mV of memory at ss_cold.
     - medium
     - Reset widened to 3 um.
     - Frontend unit deck prints reset_memory_mv.
   * - 20
     - A trim range of 4.5 sigma with a step of 2 mV at most cannot reach T1 (sigma 8.7 mV), and one whole search step plus drift plus the systematic error already exceeds the residual target.
     - high
     - T1's larger sigma was traced to the slice bench, whose interleaved search put each comparator after another comparator's level 50 to 100 mV away (slice-bench-memory and end-slice-offset notes); each level is now held two cycles, and T1's sigma is 6.12 mV against 4.45 mV for T3 (schematic, ss_hot, 20 seeds), not significant at 20 seeds. The range target is the mean plus 3.5 sigma: T1 needs 23.1 mV against 21.1 mV at the smallest step (ss_cold, schematic), unmet. Centring the search's residual was not done: a fixed half unit cannot centre a sign-magnitude search (search-residual note), unmet.
     - Slice bench prints each comparator's before and after offsets, the trim step and range (`signoff sim signoff/laiflash.toml slice --corner ss_hot --samples 20`, `--corner ss_cold --samples 10`); rows residual_offset, residual_offset_cold and residual_offset_sag in CI. Unmet targets are listed in signoff/pending.
   * - 21
     - A gain times coupling of 4 does not fit the preamplifier at ss_hot.
     - high
     - Loads raised from 4 to 5.3 kohm: gain 3.0 to 4.1 over the four corners, gain times coupling 2.5 to 3.4, time constant 48 to 85 ps, drain-gate margin at least 0.33 V at ss_hot (preamp deck, schematic). At the crossing ff, 1.62 V, 85 C the gain falls to the values in doc/results/crossings.md.
     - `signoff sim signoff/laiflash.toml preamp --corner C` at the four corners; `make crossings`.
   * - 22
     - A rail-independent latch input level holds only part of the step while lclk swings to vdd, and the latch slows at ff_cold.
     - high
     - The latch-side plates reset through pfet_01v8_lvt devices to vlatch, two stacked lvt diodes on 40 uA mirrored from the bench current (1.25 to 1.36 V over the corners, 11 to 12 mV from 1.62 to 1.98 V). The trim step follows the rail by 18% instead of 58% (strongarm deck, ss_hot); the drift from 1.98 to 1.62 V is 1.8 mV at the largest code the seeds used (11). A latch decided 1 mV before ph2r falls at every corner and crossing with the first-cut phase loads: margins 77, 164, 173 and 46 ps at tt, ss_hot, ss_cold and ff_cold and 37 ps at ff, 1.62 V, 85 C (decision deck, schematic). With the phases loaded as eight extracted slices (case 41) it decides against its input at ss_hot; unmet, listed. The SR output itself settles 12 to 37 ps after ph2r falls, which no decision depends on.
     - Strongarm deck (step against supply); decision deck (`signoff sim signoff/laiflash.toml decision --corner C`, `make crossings`); slice_sag in CI.
   * - 23
     - A fault aimed at residual_offset reruns 20 seeds, and CI already neared its CPU budget before extraction.
     - medium
     - Both faults of the drawn slice are aimed at short runs: the circuit slip at slice_decisions (four runs of about 40 s), the missing contact at LVS. The extracted converter run was timed first (42 minutes on one core at tt with the 0.025 LSB ramp); the ramp now uses 0.05 LSB steps within 0.1 LSB of each transition, and the slice search spans 8 mV after trim and skips the rail-sag wait unless the rail sags.
     - CI wall and CPU time in the closing note of each landing.
   * - 24
     - A slice tested alone has no next preamplifier, so its interpolated threshold cannot be placed.
     - medium
     - The slice_pair deck runs two extracted slices, the second with its interpolated pair tied off as the end dummy, with the schematic ladder, bias and clock generator, zero trim, inputs through 50 ohm with 100 ps edges. With the six absent slices loaded as first-cut gate estimates it missed none of the 45 decisions at any corner (extracted), after the symmetric latch and coupling layout of case 37 and the sampling-plate equalizer of case 38, and both planted faults were caught. With the absent slices loaded as extracted slices load the phases (case 41) it misses 1 at ss_hot and 1 at ss_cold (cycle 2, T1 12.5 mV above its threshold after a level 12.5 mV below), so the interpolation fault cannot be judged. Unmet, listed.
     - `signoff run signoff/slice.toml` in CI (row slice_decisions).
   * - 25
     - Calibration with both left plates on the ladder midpoint missed the tap-dependent part of the reference path.
     - high
     - Calibration now follows the specification: each left plate reaches its own tap in ph1 through a bootstrapped switch (equal on-resistance at both taps), and the reference gates switch in ph2 exactly as in conversion. The zero-mismatch A/B of the two schemes (slice bench, four corners, schematic) agrees within 0.25 mV, so the tap scheme stays (calibration-scheme-ab note).
     - `signoff sim signoff/laiflash.toml slice --corner C --samples 0` at the four corners.
   * - 26
     - Systematic calibration-to-conversion error at the end comparators, target 0.5 mV at every corner without mismatch.
     - high
     - The one-sided kick of the end slice's interpolated neighbour leaves about -2.2 mV at T1 and +2.3 mV at the bench's T3 at every corner (schematic); T2 meets the target (+0.12 mV after trim, ss_hot). Four attempts (two neutralization variants, two driven end dummies) made it worse and were taken out (end-slice-offset note). Unmet, listed.
     - Slice bench without mismatch at the four corners (schematic).
   * - 27
     - The trim step must be at most 2 mV at every corner and supply.
     - medium
     - Step 1.43 and 1.41 mV at ss_hot and ss_cold, 2.08 mV at tt and 3.05 mV at ff_cold referred to the input (slice bench, schematic); on the extracted slice 1.14 to 1.19 mV at ss_hot. A smaller unit would leave about 14 mV of range at the slow corners. Unmet at tt and ff_cold, listed.
     - Slice bench prints trim_step_mv and trim_range_mv.
   * - 28
     - Device comments stated figures that no deck measured (preamplifier gain near 4 and 0.18 ns).
     - low
     - Every comment of the changed blocks now quotes what its deck measures.
     - Preamp, strongarm, clkgen, frontend and bias decks.
   * - 29
     - The bootstrap's boost pass device sees vdd plus the input across its oxide: 2.74 V at ff_cold and 2.65 V at tt (frontend deck).
     - high
     - A follower-driven pass device brought the bootstrap within 1.9 V on the schematic (bootstrap-oxide note), but on the extracted slice it left 22.8 to 25.1 mV after trim at ss_hot and doubled the slice_pair misses, so the first cut's bootstrap was restored. Two more drives of xmon's gate, drawn and sized against the extracted gate load (a kick nfet that follows phb, and the classic kick onto the bottom plate with a clamp), met the limit inside the bootstrap at tt, ss_hot and ss_cold on the schematic (at most 1.93 V) and left 2.05 and 2.08 V at ff_cold, where the rail itself is 1.98 V; on the extracted slice each raised the worst residual offset over four seeds (to 5.72 and 6.89 mV, against 3.47 mV) and added a slice_pair miss at ss_hot, so the first cut's bootstrap stays. xmon sees 2.71 V at ff_cold in the frontend deck (schematic). Open, listed.
     - `make voltages` (frontend deck at every corner, schematic).
   * - 30
     - No check held thin-oxide device voltages, which signoff does not judge.
     - high
     - measure/voltages.py saves every thin-oxide device's terminals and prints the largest |Vgs|, |Vgd| and |Vds| with the device named; `make voltages` runs it on the frontend deck at every corner and on one converter run at ff_cold and writes doc/results/voltages.md. At ff_cold, where the rail is 1.98 V, edge overshoot puts many devices briefly above 1.98 V (clock generator gates, trim drivers, SR latches; edge-overshoot note). Unmet, listed.
     - `make voltages` (outside CI).
   * - 31
     - Over-range inputs lift the preamplifier gates and latch inputs above vdd, so a reset pfet's drain junction may conduct at 85 C.
     - medium
     - The over-range deck holds the macro at +-425 mV: the largest forward bias of the 50 reset pfets' drain junctions is 0.38 V with 8.9 nA at ss_hot and 0.39 V with 10 nA at ff, 1.62 V, 85 C (schematic, final clock generator). The junctions do conduct a little; the charge lost, under 1 uV a cycle, is an estimate, not a measured figure.
     - `make voltages` (overrange_junctions runs).
   * - 32
     - The corners were closed without the crossings of the specification's ranges.
     - high
     - crossings/crossings.toml (outside signoff/) holds slow and cold at 1.62 and 1.98 V, fast and hot at 1.62 V, and passives high with fast devices and low with slow ones; `make crossings` runs every unit deck there and writes doc/results/crossings.md, failures included. The decision window was short at ff, 1.62 V, 85 C and was mended in the clock generator (decision-window note). Rerun with the phases loaded as extracted slices load them (source a6f03bc, schematic): every latch decides its 1 mV input before ph2r falls, with decision margins of 34 to 150 ps, and the tracking delay stays within 15 to 24 ps with a spread of 0.21 ps at most; the left plates stand 1.2 to 7.0 mV from their taps at the end of ph2 against 2.5 mV (unmet, with the reference settling row), and the preamplifier gain falls to 2.63 at ff, 1.62 V, 85 C (unmet, listed).
     - `make crossings` (outside CI).
   * - 33
     - After a large or over-range sample the extracted slice had not settled at the sampling instant at the slow corners (4, 4 and 1 misses at ss_hot, ss_cold and ff_cold).
     - high
     - The clock generator closes the input switches right after ph2r opens, ends ph1 later, drives ph1eb harder and fires lclk earlier (extracted-sampling-memory note): 1, 0 and 0 misses; the last one is case 38.
     - slice_pair in CI.
   * - 34
     - make mc ran only the slice bench, and no command counted clean transistor dies.
     - medium
     - make mc runs the converter over 8 seeds at ss_hot and ss_cold and the slice bench over its seeds, and measure/cli.py writes doc/results/mc.md. On the present drawing (source 868d35c, extracted slice) all 18 converter runs, nominal and 8 seeds at ss_hot and at ss_cold, have no missing code and calibrate in 33 cycles; DNL is 0.41 to 0.56 LSB and INL 0.57 to 0.59 LSB, set by the transitions outside the fine windows (case 42). The slice bench's 20 seeds at ss_hot are in the same results file.
     - `make mc` (outside CI).
   * - 35
     - The converter's early-code check took the first five recorded levels to lie below T1, and counted a correct code as an error on a seed whose T1 sat at -358.9 mV.
     - medium
     - Each early code is judged against its input level and the transitions measured on the rest of the ramp (measure/transitions.py), with that case in its tests.
     - pytest; converter bench in CI prints early_code_errors.
   * - 36
     - The drawn slice's critical nets carry more wiring than their budgets: integration nodes 23 fF, sampling plates 14 fF, latch inputs 7 to 8 fF, with p and n differing by up to 1.8 fF.
     - medium
     - Two reworks of the floorplan cut the loads by 17 to 65%; the remaining load is carried by the extracted benches (slice-wire-load note, doc/slice_layout.md). The p and n coupling differences caused the extracted offset at T2 (case 37). The loads stay above budget. Open.
     - `signoff run signoff/slice.toml` (pex); layout/wiring.py.
   * - 37
     - The extracted slice's trim step is about a fifth smaller than the schematic's, and the T2 comparator's offset before trim is larger.
     - medium
     - T2's offset came from net-to-net coupling, not from the load: lclk and vlatch ran beside the interpolated latch's inputs, the coupling resets were not mirrored, and the interpolated block was centred with its spacer. Supply rails now shield the latch inputs, the resets are mirrored and both latches' bands line up: T2's systematic offset at ss_hot fell from +10.6 to +0.6 mV (extracted-offset note, attempt 3). The trim unit was kept.
     - `signoff run signoff/laiflash.toml` in CI.
   * - 38
     - After an over-range level the extracted slice pair still missed one decision at ss_hot (cycle 7, T3): the input switches kick the sampling plates in proportion to the last level step, and the preamplifier output still carried the kick when the latch-side reset ended.
     - high
     - A pfet between gp and gn, gated by ph1eb and sized as the plate resets, halves the kick and damps it twice as fast; both plates still reset to vdd, so the latch side stores the preamplifier's offset as before. An equalizer across the preamplifier outputs also closed the miss but stopped the latch side from storing that offset and moved the offsets before trim by up to 12 mV, so it was not kept (over-range-memory note).
     - slice_pair in CI (row slice_decisions); slice bench in CI.
   * - 39
     - The frontend deck's input ramp stopped at 11 ns, before the sampling instant of the final clock generator (10.90 ns at ff_cold, 11.22 to 11.24 ns at the slow corners), so its tracking delays of about 200 ps at ss_hot and ss_cold, and 10 ps at tt, were not real.
     - medium
     - The ramp runs from 10.5 to 11.4 ns at the same slope: the tracking delay is 2.3 to 12.3 ps with a spread of 0.6 ps at most over 0.6 to 1.0 V at the four corners (schematic), within 40 and 15 ps; reset memory and reference settling move by 1 uV at most (bootstrap-oxide note, section 7).
     - `signoff sim signoff/laiflash.toml frontend --corner C`; `make units`.
   * - 40
     - With the ramp fixed, the bootstrap's gate cascode xmcas reaches 1.987 V between drain and source at ss_cold in the frontend deck, above the 1.98 V limit.
     - low
     - Not mended. Listed with the bootstrap oxide row.
     - `make voltages` (outside CI).
   * - 41
     - The unit decks, the slice bench and slice_pair loaded the phases with first-cut gate estimates (40 to 160 fF), while eight extracted slices load them with 440 to 609 fF, 4 to 17 fF a slice of it coupling neighbouring phase lines.
     - high
     - The loads were measured by driving one phase at a time on the extracted slice; the clkgen, decision and frontend decks, the slice bench and slice_pair now carry them, with the couplings kept. With them the clock generator's edges slow: the input switches close before ph2rb has opened the reference gates at tt, ss_cold and ff_cold, the latch decides against 1 mV at ss_hot, and the left plates stand 4.38 mV (tt) and 7.03 mV (ss_hot) from their taps at the end of ph2 against 2.5 mV (converter-transitions-ss note). Unmet, listed.
     - `signoff sim signoff/laiflash.toml clkgen|decision|frontend --corner C`; slice bench and slice_pair in CI.
   * - 42
     - The converter's transitions at the slow corners, and on the present drawing at ff_cold too, lie up to 0.59 LSB from the taps on the extracted slice.
     - medium
     - A clock generator resized for the extracted loads (closing edges three times stronger, ph2 feedback shortened) closed the switch ordering and the 1 mV decision at ss_hot, but left the plates 44 to 57 mV from their taps at the end of ph2 and moved T11 to T13 at tt, so it was taken out. The probed causes are the odd taps' recovery (about 0.58 ns), the latch side's memory of the last decision and the preamplifier's memory of the last sample (converter-transitions-ss note). Unmet, listed.
     - Converter bench in CI prints transition_error_max_lsb; `make corners`.
   * - 43
     - Five benches typed out the absent slices' phase loads by hand, each scaled to its own slice count, so a new load figure had to be copied five times.
     - low
     - One subcircuit, benches/phase_load.spice, carries one extracted slice's load on each phase and between neighbouring phases with a slice-count parameter and the trunk; the clkgen, decision and frontend decks, slice_pair, the slice bench and the model's slice deck instance it. The clkgen deck's figures at tt are unchanged; the other decks' loads move by 0.5 fF at most.
     - `signoff sim signoff/laiflash.toml clkgen --corner tt`; slice_pair and the slice bench in CI.
   * - 44
     - The logic's reset release failed its removal check at the slow corner (-0.20 ns), and the step counter's path missed setup by 0.02 ns, with every port given the same arbitrary budget.
     - medium
     - The ports are budgeted as the converter drives them (rst_n released a quarter period before clk_dig rises; the thermometer bits arrive between 2.0 and 2.5 ns). The chip must release rst_n in step with the clock; a reset synchronizer is not built (logic-reset-release note).
     - Flow bench in CI (rows flow_violations, setup_slack, hold_slack).
   * - 45
     - The model's slice deck first read the latch outputs before the SR latch had settled at the slow corners, and so read the previous decision.
     - medium
     - The outputs are read 2.7 ns after the clock's rise, and each threshold trial samples twice and judges the second sample (model document, section 2).
     - Model bench in CI.
   * - 46
     - A sample 0.2 V above the last raises T7 by 12.3 mV at ss_hot, so the SNDR of 99% of the model's dies is 22.67 dB at ss_hot and 22.92 dB at ss_cold against 23 dB.
     - high
     - None yet: the memory lies in the preamplifier's residue and the latch's last decision, the same causes that move the converter's transitions at the slow corners (case 42). Unmet, listed.
     - Model bench in CI (row sndr); `make yield`.
   * - 47
     - The model agrees with the transistors within 0.150 LSB at tt, but 0.545 to 0.575 LSB at ss_hot, ss_cold and ff_cold, where the transistors' transitions lie outside the ramp's fine windows.
     - medium
     - None yet: the model has no term for what moves the transistors' transitions at those corners (case 42). Unmet, listed.
     - Converter bench in CI prints model_error_lsb (row model_agreement).
   * - 48
     - The logic bench runs against a behavioural comparator array in the bench, not against the real-number model.
     - low
     - The bench forces every bubble between the array and the logic; the real-number model has no such point yet. Listed.
     - Logic bench in CI (rows logic_failures, encoder_bubble, logic_reset); encoder fault caught.
   * - 49
     - With the model, the flow and the logic bench, CI would exceed its 240 CPU-minutes.
     - medium
     - The slice bench and the converter bench step at most 40 ps instead of 20 ps. The slice bench takes a fifth fewer time points, and its offsets on two seeds at ss_hot moved by 0.03 mV at most; the converter at tt took 23.7 instead of 26.4 CPU-minutes with every printed figure the same but power (7.0317 against 7.0302 mW, extracted slice).
     - Clean-clone CI of 58bfeed: 40.4 minutes of wall time and 272.8 CPU-minutes on 8 cores, over the 240 CPU-minutes. Unmet, listed (ci_cpu_budget).
   * - 50
     - The first period budget was summed at ss_cold alone and asked for five reset time constants, which the measured gaps do not leave; the reset is worst at ss_hot, and 400 MS/s needs its own budget.
     - high
     - Not built yet: the period is re-budgeted with the fast ladder (architecture 9.2). The phase buffers in each slice take the phases' edges from 0.3 to 0.9 ns to 64 to 106 ps at the slice's own gates, the time that the budget hands to the reset. ph1e is 1.45 ns at ss_hot.
     - Clock generator deck at every corner and crossing (schematic); the memory figure of the model bench in CI. Pending (reset_time_budget).
   * - 51
     - A 1 kohm ladder needs 62.5 ohm segments, which one res_high_po unit cannot make, and the benches hold the ladder's span as a constant 4000/4040.
     - high
     - Not built yet: segments of several units in parallel with dummies, and the scale read from the taps at the bench's operating point.
     - Pending (reference_settling, ladder_scale_constant).
   * - 52
     - A clamp across the preamplifier outputs compresses them at an interpolated threshold and leaks the stored offsets into it.
     - high
     - No clamp is built; the outputs stay linear. The plate equalizer shorts the sampling plates during their reset only.
     - Slice bench in CI (interpolated residual printed as residual_interpolated_mv).
   * - 53
     - A bootstrap whose pass pfet's gate follows the switch's gate conducts as a diode, and the first cut's pass pfet saw vin + vdd, 2.67 V at ff_cold.
     - high
     - The Abo and Gray arrangement for the input and calibration switches: the pass pfet's gate follows the bottom plate through an nfet, an nfet on the true phase pulls it down at turn-on, a pfet on the top plate's well holds it high while off, the discharge is cascoded and the cascode sits in its own pwell; boost capacitor 100 fF. Tracking 21 to 39 ps, spread under 1 ps; every terminal pair within 1.98 V at ss_hot and ss_cold, over it at ff_cold by edge overshoot (doc/notes, bootstrap oxide, section 8).
     - Frontend deck and `make voltages` (frontend runs) at every corner, schematic; the converter at ff_cold was not rerun. Overshoot listed (bootstrap_oxide).
   * - 54
     - With 0.1 LSB steps and the model bracketed on the same levels, the agreement figure is a multiple of 0.1 LSB.
     - medium
     - Not built yet: the model's transitions from its own 0.005 LSB ramp.
     - Pending (model_agreement).
   * - 55
     - The benches changed the input 1.0 ns after clk fell, at or near the sampling instant at ss, and at 400 MS/s on tt's sampling instant.
     - medium
     - Every stepping bench changes its input across the clock rise that starts the sampling cycle, while every input switch is open, and prints input_change_margin_ps from its own switch gates (ph1sb at the slices); a margin of zero or less fails the bench. The measurement is tested (measure/sampling.py).
     - Converter, converter400, slice, slice_sag, slice_pair and model benches in CI; 650 to 980 ps on the schematic and extracted slices at tt, ss_hot, ss_cold and ff_cold.
   * - 56
     - Per-slice phase buffers of equal depth do not give equal delay, and the trunk's load was an estimate.
     - medium
     - One inverter a phase in each slice (analog/phase_buffers.spice), each ordering measured at the slice's own gates: reference gates open 112 to 230 ps before the input switches close, resets off 48 to 126 ps before they open, ph2r and ph2rb within 22 ps at turn-off; the absent slices' trunk load from the extraction (benches/phase_load.spice).
     - Clock generator deck at every corner and crossing (schematic, doc/notes, phase buffers); slice_pair on the extracted slice in CI.
   * - 57
     - The slice's devices were sized for the first drawing's wire loads, which the compact drawing does not have.
     - high
     - Settled on the schematic with the compact drawing's targets as wire estimates, then drawn once: phase buffers, bootstrap, trim unit 1.5 um with a 1.5 um always-on load (doc/notes, trim unit for the compact integration node), latch-side resets 3 um (memory 0.041 to 0.035 at ss_hot).
     - Model bench trials at ss_hot and ss_cold (schematic); slice bench in CI (extracted).
   * - 58
     - Every bench that steps its input must show that it does not sample its own edges.
     - medium
     - As case 55.
     - As case 55.
   * - 59
     - The drawing was a router script with every net over 20 fF and the differential lines coupled.
     - high
     - layout/slice.tcl places each device at its coordinate and draws each wire as a segment, mirrored about the axis, on a floorplan with the trim units beside the integration nodes, the coupling capacitors between the preamplifier and the latches, and the phase buffers beside their loads; 5,953 um2 (doc/slice_layout.md).
     - signoff/slice.toml in CI: DRC, LVS, extraction and slice_pair; `make layout-abutment`; layout/wiring.py.
   * - 60
     - The slice's rows and faults must be judged again on the new drawing.
     - high
     - slice_decisions, the residual rows and the converter rows are rerun on the extracted compact slice; the slice faults follow the new script.
     - signoff run on both configurations in CI; figures in README section 2 and signoff/pending.
   * - 61
     - CI exceeded its 240 CPU-minutes.
     - medium
     - The stretch rate's converter judges missing codes on a half-LSB staircase (35 levels against 94). Not enough: the extracted slice bench still costs about 4 CPU-minutes a seed.
     - Clean-clone CI, wall and CPU time in the closing record; pending (ci_cpu_budget).
   * - 62
     - No transistor sine; the model's memory capped at one 0.2 V step.
     - medium
     - Model memory fitted to 0.8 V steps; integration-node precharge 1.26 um (doc/notes, memory of the last decision).
     - make sine; model bench in CI.
   * - 63
     - Datasheet from the first drawing; no rst_n release condition: released 10 ns after a 1 ns power-up, trims end near -14.
     - medium
     - Datasheet regenerated; section 5 gives the least wait and synchronous release.
     - make startup at ss_cold; make datasheet.
