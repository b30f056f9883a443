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
the circuit. Design failures are described in doc/notes.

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
     - Converter ramp shows T2 to T14. LVS of the drawn slice is pending.
   * - 2
     - cal falls at clk_dig after a zero-input sample, so the first codes after cal_done are mid-scale, and a runt on the switch phases can short the input to a tap.
     - high
     - The clock generator retimes cal in a latch open during ph2; cal_done rises three cycles after cal falls; benches record from cal_done.
     - Converter at every corner prints early_code_errors (the first five codes after cal_done against the input). The logic bench is pending.
   * - 3
     - In calibration the reference gates never open at ph2's fall, so their charge, 5 to 10 mV at the end slices, is never trimmed.
     - high
     - Changed from the plan: the latches now decide before the reference gates open (see 16), so their charge enters no decision in either mode.
     - Slice bench at ss_hot over 20 seeds in CI (worst 4.4 mV). At ss_cold it runs outside CI (make mc MC_CORNER=ss_cold): worst 7.3 mV, one of 20 seeds above 6 mV, where the specification holds the row at ss_hot only.
   * - 4
     - Gain mismatch between neighbouring preamplifiers moves the interpolated thresholds, about 1 mV sigma, which calibration cannot see.
     - medium
     - Budgeted; reported for the interpolated latches alone.
     - Slice bench prints residual_interpolated_mv. The model's yield is pending.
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
     - Pending (fault and model not built yet).
   * - 9
     - Gain times coupling is about 2.2, so offset before trim is about 6 mV sigma and a 1 mV trim step covers too little.
     - medium
     - Trim step of 1.7 to 2.2 mV input-referred, range 25 to 33 mV.
     - Slice bench prints trim_step_mv and trim_range_mv.
   * - 10
     - The logic's power is left out, and clk_dig and t1 to t15 drive no load.
     - medium
     - The benches load t1 to t15 with 1.98 fF and clk_dig with 2.4 fF (the cells' Liberty pin capacitances).
     - Converter bench. The flow's power figure is pending.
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
     - Frontend unit deck. Carrying both figures into the model is pending.
   * - 14
     - Trim found at 1.98 V is never checked after the rail sags to 1.62 V, where the trim step is smaller.
     - high
     - A slice run that calibrates at 1.98 V, holds the trim and measures at slow, 1.62 V and 85 C, kept as the project's own row residual_offset_sag. The latch inputs now reset to a rail-independent level from the bias block and the preamplifier gain rose by a fifth, so the trim step follows the rail by 18% instead of 58%.
     - slice_sag bench in CI; listed in signoff/pending. Carrying the drift into the model's yield is pending.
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
