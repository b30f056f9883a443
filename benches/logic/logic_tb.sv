// ============================================================================
// logic_tb.sv -- self-checking bench for the laiflash logic
// ============================================================================
// The logic runs against comparator_array, which the real-number model will
// replace. Each run resets the logic with the input held at one code,
// calibrates, and checks the trims, the schedule and the first codes after
// cal_done. Runs whose comparators behave then convert a slow ramp and every
// single bubble at every code. Prints failures and bubble_error_lsb; with
// +keep_going a failed check does not end the run through $fatal.

`timescale 1ns / 1ps

module logic_tb;

  localparam real ClockPeriod   = 4.0;
  localparam real Lsb           = 0.05;
  localparam int  Comparators   = 15;
  localparam int  CycleLimit    = 64;
  localparam int  RampPerCode   = 8;
  localparam int  FirstCodes    = 4;

  logic        clk;
  logic        rst_n;
  real         vin;
  logic [14:0] bubble;
  logic [14:0] decisions;
  logic [14:0] therm;
  logic        cal;
  logic        cal_done;
  logic [3:0]  code;
  logic [59:0] trim_p;
  logic [59:0] trim_n;

  int passed;
  int failed;
  int unknown_samples;
  int bubble_worst;

  // --------------------------------------------------------------------------
  // Design and comparators
  // --------------------------------------------------------------------------
  comparator_array #(.Comparators(Comparators), .Lsb(Lsb)) comparators (
    .clk    (clk),
    .rst_n  (rst_n),
    .vin    (vin),
    .cal    (cal),
    .trim_p (trim_p),
    .trim_n (trim_n),
    .therm  (decisions)
  );

  // Bubbles are forced between the comparators and the logic
  assign therm = decisions ^ bubble;

  laiflash_logic dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .therm    (therm),
    .cal      (cal),
    .cal_done (cal_done),
    .code     (code),
    .trim_p   (trim_p),
    .trim_n   (trim_n)
  );

  // Clock
  initial clk = 1'b0;
  always #(ClockPeriod / 2.0) clk = ~clk;

  // Watchdog
  initial begin
    #400000;
    $display("FAIL: watchdog, bench did not finish");
    $fatal(1, "watchdog: bench did not finish");
  end

  // Check bookkeeping
  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  // Middle of code c, and the ideal code of a level
  function automatic real code_centre(input int level);
    return (real'(level) - 7.5) * Lsb;
  endfunction

  function automatic int ideal_code(input real volts);
    int count;
    count = 0;
    for (int k = 1; k <= Comparators; k++)
      if (volts > real'(k - 8) * Lsb) count++;
    return count;
  endfunction

  // --------------------------------------------------------------------------
  // Unknown output monitor
  // --------------------------------------------------------------------------
  // Bit by bit, since Icarus 13's $isunknown misreported a wide concatenation
  // of these nets as unknown while every bit was 0 or 1.
  function automatic bit outputs_unknown();
    logic [125:0] outputs;
    outputs = {cal, cal_done, code, trim_p, trim_n};
    for (int index = 0; index < 126; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) return 1'b1;
    return 1'b0;
  endfunction

  always @(clk) begin
    #0.1;
    if (outputs_unknown()) begin
      if (unknown_samples == 0)
        $display("FAIL %0t: unknown output cal=%b cal_done=%b code=%b trim_p=%h trim_n=%h",
                 $realtime, cal, cal_done, code, trim_p, trim_n);
      unknown_samples++;
    end
  end

  // --------------------------------------------------------------------------
  // Calibration run
  // --------------------------------------------------------------------------
  // With disturbed set, the comparators misbehave after calibration too, so
  // the first codes are not judged; a toggling comparator's own trim is
  // judged only for a single sign.
  task automatic run_calibration(input string label, input int held_code, input bit disturbed);
    int edge_count;
    int cal_rise_edge;
    int cal_fall_edge;
    int done_edge;
    int first_codes_seen;
    bit code_nonzero;
    bit first_codes_right;
    bit cal_previous;
    bit done_previous;

    edge_count        = 0;
    cal_rise_edge     = -1;
    cal_fall_edge     = -1;
    done_edge         = -1;
    first_codes_seen  = 0;
    first_codes_right = 1;
    code_nonzero      = 0;
    bubble            = '0;

    // Reset with the input on one code, released mid-cycle
    @(negedge clk);
    vin   = code_centre(held_code);
    rst_n = 1'b0;
    @(negedge clk);
    #0.1;
    check(cal == 1'b0 && cal_done == 1'b0 && code == 4'd0 && trim_p == '0 && trim_n == '0,
          {label, ": reset values"});
    @(negedge clk);
    rst_n = 1'b1;

    // Edge bookkeeping, edge 1 is the first edge after release
    cal_previous  = cal;
    done_previous = cal_done;
    while (first_codes_seen < FirstCodes && edge_count < CycleLimit + 10) begin
      @(posedge clk);
      edge_count++;
      #0.1;
      if (cal && !cal_previous && cal_rise_edge < 0) cal_rise_edge = edge_count;
      if (!cal && cal_previous && cal_fall_edge < 0) cal_fall_edge = edge_count;
      if (cal_done && !done_previous) done_edge = edge_count;
      if (!cal_done && code != 4'd0) code_nonzero = 1;

      // First codes after cal_done, from the first code register update
      if (done_edge > 0 && edge_count > done_edge) begin
        if (code != 4'(held_code)) begin
          if (first_codes_right && !disturbed)
            $display("%s: code %0d at edge %0d after cal_done, held code %0d",
                     label, code, edge_count, held_code);
          first_codes_right = 0;
        end
        first_codes_seen++;
      end
      cal_previous  = cal;
      done_previous = cal_done;
    end

    check(cal_rise_edge == 1,
          $sformatf("%s: cal rises at the first edge after release (edge %0d)", label, cal_rise_edge));
    check(cal_fall_edge == 31,
          $sformatf("%s: cal falls 30 cycles after rising (edge %0d)", label, cal_fall_edge));
    check(done_edge > 0 && done_edge - cal_fall_edge == 3,
          $sformatf("%s: cal_done rises three cycles after cal falls (%0d, %0d)",
                    label, cal_fall_edge, done_edge));
    check(done_edge > 0 && done_edge <= CycleLimit,
          $sformatf("%s: cal_done within %0d cycles of release (edge %0d)",
                    label, CycleLimit, done_edge));
    check(!code_nonzero, {label, ": code is zero until cal_done"});
    if (!disturbed)
      check(first_codes_seen == FirstCodes && first_codes_right,
            $sformatf("%s: the first %0d codes after cal_done give the held code %0d",
                      label, FirstCodes, held_code));
    $display("%s: cal rose at edge %0d, fell at edge %0d, cal_done at edge %0d",
             label, cal_rise_edge, cal_fall_edge, done_edge);

    // Final trims against the offsets
    for (int k = 0; k < Comparators; k++) begin
      int  tp;
      int  tn;
      int  expected;
      real offset;
      real residual;
      tp       = int'(trim_p[4*k +: 4]);
      tn       = int'(trim_n[4*k +: 4]);
      offset   = comparators.offset_steps[k];
      residual = offset - real'(tp - tn);
      expected = (offset > 0.0) ? int'($floor(offset)) : int'($floor(-offset));
      if (expected > 15) expected = 15;
      check(tp == 0 || tn == 0,
            $sformatf("%s: T%0d trims one side only (tp=%0d tn=%0d)", label, k + 1, tp, tn));
      if (k == comparators.toggling) continue;
      if (offset > 0.0)
        check(tn == 0 && tp == expected,
              $sformatf("%s: T%0d offset %+.2f gives tp=%0d tn=%0d, expected tp=%0d",
                        label, k + 1, offset, tp, tn, expected));
      else
        check(tp == 0 && tn == expected,
              $sformatf("%s: T%0d offset %+.2f gives tp=%0d tn=%0d, expected tn=%0d",
                        label, k + 1, offset, tp, tn, expected));
      if (offset > 15.0 || offset < -15.0)
        check(tp + tn == 15,
              $sformatf("%s: T%0d saturates at 15", label, k + 1));
      else
        check(residual < 1.0 && residual > -1.0,
              $sformatf("%s: T%0d residual %+.2f within one step", label, k + 1, residual));
    end

    // Trims hold after calibration
    begin
      logic [59:0] held_p;
      logic [59:0] held_n;
      held_p = trim_p;
      held_n = trim_n;
      repeat (20) @(posedge clk);
      #0.1;
      check(trim_p == held_p && trim_n == held_n, {label, ": trims hold after calibration"});
    end
  endtask

  // --------------------------------------------------------------------------
  // Slow ramp
  // --------------------------------------------------------------------------
  // One level a cycle, RampPerCode levels a code, placed between the levels
  // where a threshold can fall. Each code is compared two edges later with
  // the comparators' own thermometer, and away from the thresholds by more
  // than the largest residual offset with the ideal code.
  task automatic run_ramp(input string label);
    localparam int Levels = (Comparators + 3) * RampPerCode;
    real         levels    [Levels];
    int          expected  [Levels];
    int          ideal     [Levels];
    bit          clean     [Levels];
    real         guard;
    int          previous;
    int          exact_misses;
    int          ideal_misses;
    int          order_misses;
    int          clean_misses;
    bit [15:0]   codes_seen;

    // Guard band from the trims left
    guard = 0.0;
    for (int k = 0; k < Comparators; k++) begin
      real residual;
      residual = comparators.residual_steps(k) * comparators.step_volts;
      if (residual < 0.0) residual = -residual;
      if (residual > guard) guard = residual;
    end
    guard = guard + 0.001;

    for (int index = 0; index < Levels; index++)
      levels[index] = -9.5 * Lsb + (real'(index) + 0.5) * Lsb / real'(RampPerCode);

    bubble       = '0;
    previous     = 0;
    exact_misses = 0;
    ideal_misses = 0;
    order_misses = 0;
    clean_misses = 0;
    codes_seen   = '0;
    for (int index = 0; index < Levels + 2; index++) begin
      @(negedge clk);
      if (index >= 2) begin
        int  sample;
        sample = index - 2;
        codes_seen[code] = 1'b1;
        if (int'(code) != expected[sample]) begin
          if (exact_misses == 0)
            $display("%s: level %+.4f V gives code %0d, thermometer count %0d",
                     label, levels[sample], code, expected[sample]);
          exact_misses++;
        end
        if (ideal[sample] >= 0 && int'(code) != ideal[sample]) begin
          if (ideal_misses == 0)
            $display("%s: level %+.4f V gives code %0d, ideal code %0d",
                     label, levels[sample], code, ideal[sample]);
          ideal_misses++;
        end
        if (int'(code) < previous) order_misses++;
        if (!clean[sample]) clean_misses++;
        previous = code;
      end
      if (index < Levels) begin
        real distance;
        vin = levels[index];
        #0.1;
        expected[index] = $countones(decisions);
        clean[index]    = (decisions == 15'((1 << expected[index]) - 1));
        distance = 1.0;
        for (int k = 1; k <= Comparators; k++) begin
          real gap;
          gap = vin - real'(k - 8) * Lsb;
          if (gap < 0.0) gap = -gap;
          if (gap < distance) distance = gap;
        end
        ideal[index] = (distance > guard) ? ideal_code(vin) : -1;
      end
    end

    check(clean_misses == 0,
          $sformatf("%s: thermometer clean at every level (%0d not)", label, clean_misses));
    check(exact_misses == 0,
          $sformatf("%s: code equals the thermometer count at every level (%0d misses)",
                    label, exact_misses));
    check(ideal_misses == 0,
          $sformatf("%s: ideal code away from the thresholds (%0d misses, guard %.1f mV)",
                    label, ideal_misses, guard * 1e3));
    check(order_misses == 0,
          $sformatf("%s: codes never fall on the rising ramp (%0d falls)", label, order_misses));
    check(codes_seen == 16'hffff,
          $sformatf("%s: every code 0 to 15 appears (%b)", label, codes_seen));
  endtask

  // --------------------------------------------------------------------------
  // Bubbles
  // --------------------------------------------------------------------------
  // At the middle of every code, the clean thermometer and each of its
  // fifteen single bubbles, one a cycle, compared two edges later.
  task automatic run_bubbles(input string label);
    localparam int Patterns = 16 * 16;
    int  level_of  [Patterns];
    int  flipped   [Patterns];
    int  worst;
    int  clean_misses;
    int  bubble_misses;

    worst         = 0;
    clean_misses  = 0;
    bubble_misses = 0;
    for (int index = 0; index < Patterns + 2; index++) begin
      @(negedge clk);
      if (index >= 2) begin
        int sample;
        int error;
        sample = index - 2;
        error  = int'(code) - level_of[sample];
        if (error < 0) error = -error;
        if (flipped[sample] < 0) begin
          if (error != 0) begin
            $display("%s: clean code %0d gives %0d", label, level_of[sample], code);
            clean_misses++;
          end
        end else begin
          if (error > 1) begin
            if (bubble_misses == 0)
              $display("%s: code %0d with T%0d flipped gives %0d",
                       label, level_of[sample], flipped[sample] + 1, code);
            bubble_misses++;
          end
          if (error > worst) worst = error;
        end
      end
      if (index < Patterns) begin
        level_of[index] = index / 16;
        flipped[index]  = index % 16 - 1;
        vin    = code_centre(level_of[index]);
        bubble = (flipped[index] < 0) ? 15'd0 : 15'(1 << flipped[index]);
      end
    end
    bubble = '0;

    check(clean_misses == 0,
          $sformatf("%s: every clean code exact (%0d misses)", label, clean_misses));
    check(bubble_misses == 0,
          $sformatf("%s: every single bubble within 1 LSB (%0d beyond, worst %0d)",
                    label, bubble_misses, worst));
    if (worst > bubble_worst) bubble_worst = worst;
    $display("%s: 16 clean codes and 240 single bubbles, worst bubble error %0d LSB",
             label, worst);
  endtask

  // --------------------------------------------------------------------------
  // Comparator settings
  // --------------------------------------------------------------------------
  // Offsets in trim steps avoid whole numbers, where a comparator at exactly
  // zero input would make the expected trim ambiguous.
  task automatic set_comparators(input real offsets [], input int return_edges,
                                 input int trim_edges, input int toggling, input bit flaky);
    for (int k = 0; k < Comparators; k++) comparators.offset_steps[k] = offsets[k];
    comparators.return_edges = return_edges;
    comparators.trim_edges   = trim_edges;
    comparators.toggling     = toggling;
    comparators.flaky        = flaky;
  endtask

  task automatic converting_run(input string label, input real offsets [],
                                input int return_edges, input int trim_edges, input int held_code);
    set_comparators(offsets, return_edges, trim_edges, -1, 0);
    run_calibration(label, held_code, 0);
    run_ramp(label);
    run_bubbles(label);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  real zero     [];
  real positive [];
  real negative [];
  real beyond   [];
  real mixed    [];

  initial begin
    $timeformat(-9, 1, " ns", 10);
    passed          = 0;
    failed          = 0;
    unknown_samples = 0;
    bubble_worst    = 0;
    bubble          = '0;
    vin             = 0.0;

    zero     = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    positive = '{0.4, 1.6, 2.3, 3.7, 4.1, 5.9, 6.2, 7.8, 8.4, 9.1, 10.6, 11.3, 12.9, 13.5, 14.7};
    negative = '{-14.7, -13.5, -12.9, -11.3, -10.6, -9.1, -8.4, -7.8, -6.2, -5.9, -4.1, -3.7,
                 -2.3, -1.6, -0.4};
    beyond   = '{15.4, -15.4, 17.2, -18.9, 24.0, -24.0, 0.6, -0.6, 14.9, -14.9, 20.5, -20.5,
                 3.3, -3.3, 16.1};
    mixed    = '{7.3, -3.6, 0.2, -0.4, 11.5, -12.5, 1.5, -1.5, 14.6, -14.6, 0.7, -0.7,
                 9.9, -13.5, 5.05};

    // Reset from time 0
    rst_n = 1'b0;
    #0.1;
    check(!outputs_unknown(), "reset: outputs known at time 0");
    repeat (3) @(negedge clk);

    // Offsets of each kind, each cal return and trim latency
    converting_run("zero offsets",     zero,     1, 1, 5);
    converting_run("positive offsets", positive, 2, 2, 0);
    converting_run("negative offsets", negative, 3, 2, 15);
    converting_run("beyond the range", beyond,   3, 1, 9);

    // Comparators that misbehave in calibration
    set_comparators(mixed, 2, 2, 7, 0);
    run_calibration("T8 toggling", 11, 1);
    set_comparators(mixed, 1, 1, -1, 1);
    run_calibration("one wrong decision in three", 3, 1);

    // Asynchronous reset without a clock edge
    @(negedge clk);
    #1.0;
    rst_n = 1'b0;
    #0.1;
    check(cal == 1'b0 && cal_done == 1'b0 && code == 4'd0 && trim_p == '0 && trim_n == '0,
          "reset: asynchronous clear before the next edge");
    repeat (2) @(negedge clk);

    check(unknown_samples == 0,
          $sformatf("outputs known through every run (%0d unknown samples)", unknown_samples));

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("bubble_error_lsb = %0d", bubble_worst);
    if (failed != 0 && !$test$plusargs("keep_going")) $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
