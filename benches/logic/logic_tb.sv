// ============================================================================
// logic_tb.sv -- self-checking bench for the laiflash logic
// ============================================================================
// Checks reset values, the encoder with clean and single-bubble codes, and the
// trim search against a behavioural comparator model. Exits through $fatal
// when any check fails.

`timescale 1ns / 1ps

module logic_tb;

  localparam real ClockPeriod   = 4.0;
  localparam int  Comparators   = 15;
  localparam int  MaximumCycles = 40;

  // Offsets in trim steps; positive decides 1 at zero input
  real Offsets [Comparators];
  initial Offsets = '{
    7.3, -3.6, 0.2, -0.4, 20.0, -20.0, 1.5, -1.5,
    14.6, -14.6, 0.7, -0.7, 9.9, -15.5, 5.05
  };

  logic        clk;
  logic        rst_n;
  logic [14:0] therm;
  logic        cal;
  logic        cal_done;
  logic [3:0]  code;
  logic [59:0] trim_p;
  logic [59:0] trim_n;

  int passed;
  int failed;
  int unknown_samples;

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
    #20000;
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

  // --------------------------------------------------------------------------
  // Comparator model
  // --------------------------------------------------------------------------
  // cal reaches the comparators after retime_cycles edges (clock generator);
  // trim_latency 1 or 2 places a trim written at edge n on the decision
  // sampled at edge n+1 or n+2. With flaky set, each comparator returns one
  // wrong decision in every three cycles.
  int          retime_cycles;
  int          trim_latency;
  bit          flaky;
  bit          drive_direct;
  logic [14:0] pattern;
  logic [7:0]  cal_history;
  logic [59:0] trim_p_seen;
  logic [59:0] trim_n_seen;
  logic [14:0] idle_decisions;
  logic [14:0] model_decisions;
  int          model_cycle;
  int          noise_seed = 1;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_history    <= '0;
      trim_p_seen    <= '0;
      trim_n_seen    <= '0;
      idle_decisions <= '0;
      model_cycle    <= 0;
    end else begin
      cal_history    <= {cal_history[6:0], cal};
      trim_p_seen    <= trim_p;
      trim_n_seen    <= trim_n;
      idle_decisions <= 15'($random(noise_seed));
      model_cycle    <= model_cycle + 1;
    end
  end

  always_comb begin
    logic cal_seen;
    cal_seen = (retime_cycles == 0) ? cal : cal_history[retime_cycles-1];
    for (int k = 0; k < Comparators; k++) begin
      int  tp;
      int  tn;
      bit  decision;
      tp = (trim_latency == 1) ? int'(trim_p[4*k +: 4]) : int'(trim_p_seen[4*k +: 4]);
      tn = (trim_latency == 1) ? int'(trim_n[4*k +: 4]) : int'(trim_n_seen[4*k +: 4]);
      decision = (Offsets[k] - real'(tp) + real'(tn)) > 0.0;
      if (flaky && ((model_cycle + k) % 3 == 0)) decision = ~decision;
      model_decisions[k] = cal_seen ? decision : idle_decisions[k];
    end
  end

  assign therm = drive_direct ? pattern : model_decisions;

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

  bit monitor_on;
  always @(clk) begin
    #0.1;
    if (monitor_on && outputs_unknown()) begin
      if (unknown_samples == 0)
        $display("FAIL %0t: unknown output cal=%b cal_done=%b code=%b trim_p=%h trim_n=%h",
                 $realtime, cal, cal_done, code, trim_p, trim_n);
      unknown_samples++;
    end
  end

  // --------------------------------------------------------------------------
  // Calibration run
  // --------------------------------------------------------------------------
  task automatic run_calibration(input string label);
    int edge_count;
    int cal_rise_edge;
    int cal_fall_edge;
    int done_edge;
    bit code_nonzero;
    bit cal_previous;
    bit done_previous;

    edge_count    = 0;
    cal_rise_edge = -1;
    cal_fall_edge = -1;
    done_edge     = -1;
    code_nonzero  = 0;
    drive_direct  = 0;

    // Reset, released mid-cycle
    @(negedge clk);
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
    while (done_edge < 0 && edge_count < MaximumCycles + 10) begin
      @(posedge clk);
      edge_count++;
      #0.1;
      if (cal && !cal_previous && cal_rise_edge < 0) cal_rise_edge = edge_count;
      if (!cal && cal_previous && cal_fall_edge < 0) cal_fall_edge = edge_count;
      if (cal_done && !done_previous) done_edge = edge_count;
      if (!cal_done && code != 4'd0) code_nonzero = 1;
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
    check(done_edge > 0 && done_edge <= MaximumCycles,
          $sformatf("%s: cal_done within %0d cycles of release (edge %0d)",
                    label, MaximumCycles, done_edge));
    check(!code_nonzero, {label, ": code is zero until cal_done"});
    $display("%s: cal rose at edge %0d, fell at edge %0d, cal_done at edge %0d",
             label, cal_rise_edge, cal_fall_edge, done_edge);

    // Final trims against the offsets
    for (int k = 0; k < Comparators; k++) begin
      int  tp;
      int  tn;
      int  expected;
      real residual;
      tp = int'(trim_p[4*k +: 4]);
      tn = int'(trim_n[4*k +: 4]);
      residual = Offsets[k] - real'(tp - tn);
      expected = (Offsets[k] > 0.0) ? int'($floor(Offsets[k])) : int'($floor(-Offsets[k]));
      if (expected > 15) expected = 15;
      if (Offsets[k] > 0.0)
        check(tn == 0 && tp == expected,
              $sformatf("%s: T%0d offset %+.2f gives tp=%0d tn=%0d, expected tp=%0d",
                        label, k + 1, Offsets[k], tp, tn, expected));
      else
        check(tp == 0 && tn == expected,
              $sformatf("%s: T%0d offset %+.2f gives tp=%0d tn=%0d, expected tn=%0d",
                        label, k + 1, Offsets[k], tp, tn, expected));
      if (Offsets[k] > 15.0 || Offsets[k] < -15.0)
        check(tp + tn == 15,
              $sformatf("%s: T%0d saturates at 15", label, k + 1));
      else
        check(residual <= 1.0 && residual >= -1.0,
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
  // Encoder run
  // --------------------------------------------------------------------------
  function automatic logic [14:0] clean_code(input int level);
    logic [14:0] value;
    for (int k = 0; k < 15; k++) value[k] = (k < level);
    return value;
  endfunction

  task automatic run_encoder();
    localparam int Patterns = 16 + 16 * 15;
    logic [14:0] patterns [Patterns];
    int          expected [Patterns];
    bit          exact    [Patterns];
    int          count;
    int          bubble_worst;

    // Clean codes then every single bubble
    count = 0;
    for (int level = 0; level <= 15; level++) begin
      patterns[count] = clean_code(level);
      expected[count] = level;
      exact[count]    = 1;
      count++;
    end
    for (int level = 0; level <= 15; level++) begin
      for (int bit_index = 0; bit_index < 15; bit_index++) begin
        patterns[count] = clean_code(level) ^ (15'd1 << bit_index);
        expected[count] = level;
        exact[count]    = 0;
        count++;
      end
    end

    // Stream one pattern a cycle, compare two edges later
    drive_direct = 1;
    bubble_worst = 0;
    for (int index = 0; index < Patterns + 2; index++) begin
      @(negedge clk);
      if (index >= 2) begin
        int reference;
        int error;
        reference = expected[index-2];
        error = int'(code) - reference;
        if (error < 0) error = -error;
        if (exact[index-2]) begin
          check(error == 0,
                $sformatf("encoder: clean code %0d gives %0d", reference, code));
        end else begin
          check(error <= 1,
                $sformatf("encoder: bubble %b (clean %0d) gives %0d",
                          patterns[index-2], reference, code));
          if (error > bubble_worst) bubble_worst = error;
        end
      end
      if (index < Patterns) pattern = patterns[index];
    end
    $display("encoder: %0d clean codes and %0d single bubbles, worst bubble error %0d LSB",
             16, Patterns - 16, bubble_worst);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    $timeformat(-9, 1, " ns", 10);
    passed          = 0;
    failed          = 0;
    unknown_samples = 0;
    monitor_on      = 1;
    retime_cycles   = 3;
    trim_latency    = 2;
    flaky           = 0;
    drive_direct    = 0;
    pattern         = '0;

    // Reset from time 0
    rst_n = 1'b0;
    #0.1;
    check(!outputs_unknown(), "reset: outputs known at time 0");
    repeat (3) @(negedge clk);

    // Slow pipeline, late cal, start-up noise
    run_calibration("calibration slow");
    run_encoder();

    // Fast pipeline, one wrong decision in three
    retime_cycles = 1;
    trim_latency  = 1;
    flaky         = 1;
    run_calibration("calibration flaky");

    // Asynchronous reset without a clock edge
    @(negedge clk);
    #1.0;
    rst_n = 1'b0;
    #0.1;
    check(cal == 1'b0 && cal_done == 1'b0 && code == 4'd0 && trim_p == '0 && trim_n == '0,
          "reset: asynchronous clear before the next edge");
    repeat (2) @(negedge clk);

    check(unknown_samples == 0,
          $sformatf("reset: no unknown output after reset (%0d unknown samples)", unknown_samples));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
