// ============================================================================
// laiflash_model.sv -- real-number model of the laiflash macro
// ============================================================================
// The analog part is written as its equations around the macro's own logic.
// Per-die values come from the text file named by +die=FILE, one line a
// comparator k = 1..15:
//   k  offset_mv  offset_cal_mv  step_mv  step_cal_mv  gain
// offset and step hold during conversion, offset_cal and step_cal during
// calibration (they differ only when the rail moves after calibration);
// gain is the comparator's preamplifier gain, read for direct comparators
// (k odd) only. The file may hold several dies one after another: the
// first is read at the start and each later reset reads the next.
// Corner-wide values are plusargs (see the corner block).

`timescale 1ps / 1ps

module laiflash_model (
  input  real         vinp,
  input  real         vinn,
  input  logic        clk,
  input  logic        rst_n,
  output logic        cal,
  output logic        cal_done,
  output logic [3:0]  code,
  output logic [59:0] trim_p,
  output logic [59:0] trim_n
);

  localparam int  Comparators = 15;
  localparam real Lsb         = 0.05;
  localparam real CommonMode  = 0.8;
  localparam int  Reach       = 3;

  // ---------------------------------------------------------------- corner
  real delay_ps;          // tracking delay at the common mode
  real delay_slope_ps;    // its change per volt of one side's level
  real memory_plates;     // pull of the step from the last sample, per volt
  real memory_decision;   // pull of the comparator's own last decision of one (V)
  real noise_sigma;       // comparator noise (V rms), input-referred
  real tap_scale;         // ladder span against the ideal
  int  seed;

  // ---------------------------------------------------------------- die
  real offset      [1:Comparators];
  real offset_cal  [1:Comparators];
  real step        [1:Comparators];
  real step_cal    [1:Comparators];
  real gain        [1:Comparators];
  real tap         [1:Comparators];
  real interpolation [1:Comparators];
  real threshold     [1:Comparators];
  real threshold_cal [1:Comparators];

  // ---------------------------------------------------------------- state
  real         last_p_time, last_p, previous_p_time, previous_p;
  real         last_n_time, last_n, previous_n_time, previous_n;
  real         sampled;
  real         sampled_previous;
  logic        sampled_cal;
  logic [14:0] therm = '0;

  // ---------------------------------------------------------------- die file
  string die_path;
  int    die_file;
  int    die_count;

  initial begin
    if (!$value$plusargs("delay_ps=%f", delay_ps)) delay_ps = 0.0;
    if (!$value$plusargs("delay_slope_ps=%f", delay_slope_ps)) delay_slope_ps = 0.0;
    if (!$value$plusargs("memory_plates=%f", memory_plates)) memory_plates = 0.0;
    if (!$value$plusargs("memory_decision=%f", memory_decision)) memory_decision = 0.0;
    if (!$value$plusargs("noise=%f", noise_sigma)) noise_sigma = 0.0;
    if (!$value$plusargs("tap_scale=%f", tap_scale)) tap_scale = 1.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("die=%s", die_path)) $fatal(1, "no +die=FILE given");
    die_file = $fopen(die_path, "r");
    if (die_file == 0) $fatal(1, "cannot open die file %s", die_path);
    die_count = 0;
    read_die();
  end

  // the next die at every reset after the first
  always @(negedge rst_n) if ($realtime > 0.0) read_die();

  task automatic read_die();
    int  index, count;
    real value_offset, value_offset_cal, value_step, value_step_cal, value_gain;
    for (int k = 1; k <= Comparators; k++) begin
      count = $fscanf(die_file, "%d %f %f %f %f %f\n", index, value_offset, value_offset_cal,
                      value_step, value_step_cal, value_gain);
      if (count != 6 || index != k)
        $fatal(1, "die file %s: die %0d, line %0d garbled", die_path, die_count + 1, k);
      offset[k]     = value_offset * 1e-3;
      offset_cal[k] = value_offset_cal * 1e-3;
      step[k]       = value_step * 1e-3;
      step_cal[k]   = value_step_cal * 1e-3;
      gain[k]       = value_gain;
      tap[k]        = (k - 8) * Lsb * tap_scale;
    end
    die_count++;

    // Interpolation error from the neighbours' gain mismatch
    for (int k = 1; k <= Comparators; k++) begin
      if (k % 2 == 0)
        interpolation[k] = (gain[k+1] - gain[k-1]) / (gain[k+1] + gain[k-1])
                         * (tap[k+1] - tap[k-1]) / 2.0;
      else
        interpolation[k] = 0.0;
    end
    update_thresholds();
  endtask

  // ---------------------------------------------------------------- input
  // Each side keeps its last two values, so that the sampling instant can
  // look back by the tracking delay along the latest slope.
  initial begin
    last_p = CommonMode;  previous_p = CommonMode;  last_p_time = 0.0;  previous_p_time = -1.0;
    last_n = CommonMode;  previous_n = CommonMode;  last_n_time = 0.0;  previous_n_time = -1.0;
    sampled = 0.0;
    sampled_previous = 0.0;
  end

  always @(vinp) begin
    previous_p = last_p;  previous_p_time = last_p_time;
    last_p = vinp;        last_p_time = $realtime;
  end

  always @(vinn) begin
    previous_n = last_n;  previous_n_time = last_n_time;
    last_n = vinn;        last_n_time = $realtime;
  end

  function real tracked(input real value, input real value_time,
                        input real earlier, input real earlier_time);
    tracked = value;
    if (value_time > earlier_time)
      tracked = value - (value - earlier) / (value_time - earlier_time)
                        * (delay_ps + delay_slope_ps * (value - CommonMode));
  endfunction

  // ---------------------------------------------------------------- sampling
  // ph1e falls just before ph1 (clk high) ends.
  always @(negedge clk) begin
    sampled_previous = sampled;
    sampled_cal      = cal;
    sampled = tracked(last_p, last_p_time, previous_p, previous_p_time)
            - tracked(last_n, last_n_time, previous_n, previous_n_time);
  end

  // ---------------------------------------------------------------- comparators

  // Thresholds follow the trim
  always @(trim_p or trim_n) update_thresholds();

  task automatic update_thresholds();
    int trim;
    for (int k = 1; k <= Comparators; k++) begin
      trim = (trim_p === 'x) ? 0 : int'(trim_p[4*(k-1) +: 4]) - int'(trim_n[4*(k-1) +: 4]);
      threshold[k]     = offset[k] + step[k] * trim + interpolation[k];
      threshold_cal[k] = offset_cal[k] + step_cal[k] * trim;
    end
  endtask

  // Decisions at ph2's end (clk rises). In calibration every comparator
  // sees zero input and its neighbours alike, so neither the interpolation
  // error nor the plates' memory enters; its own last decision does.
  // therm still holds the last decisions here, before this edge's update.
  // Loop indices are module variables: Icarus runs such loops about twice
  // as fast as ones over automatic variables.
  integer      index, nearest, lowest, highest;
  logic [14:0] decision;
  real         margin;

  // Comparator noise is an estimate from .noise, since ngspice's devices
  // are silent in transient: a Gaussian draw of noise_sigma for each
  // decision, seeded by +seed. A comparator further than eight sigma from
  // its threshold takes no draw, which saves time and changes no decision
  // that a draw could change.
  always @(posedge clk) begin
    if (sampled_cal) begin
      for (index = 1; index <= Comparators; index = index + 1) begin
        margin = memory_decision * therm[index-1] - threshold_cal[index];
        if (noise_sigma > 0.0 && margin < 8.0 * noise_sigma && margin > -8.0 * noise_sigma)
          margin = margin + noise_sigma * $dist_normal(seed, 0, 1000000) * 1e-6;
        decision[index-1] = margin > 0.0;
      end
    end else begin
      // Comparators more than Reach taps from the sample decide by their
      // tap alone: offset, residual trim, interpolation error, memory and
      // noise together stay far below Reach x 50 mV.
      nearest = $rtoi(sampled / (Lsb * tap_scale) + 8.5);
      lowest  = (nearest - Reach < 1) ? 1 : nearest - Reach;
      highest = (nearest + Reach > Comparators) ? Comparators : nearest + Reach;
      decision = '0;
      for (index = 1; index < lowest; index = index + 1) decision[index-1] = 1'b1;

      // memory: the step from the last sample and the last decision
      for (index = lowest; index <= highest; index = index + 1) begin
        margin = sampled + memory_plates * (sampled_previous - tap[index])
               + memory_decision * therm[index-1] - tap[index] - threshold[index];
        if (noise_sigma > 0.0 && margin < 8.0 * noise_sigma && margin > -8.0 * noise_sigma)
          margin = margin + noise_sigma * $dist_normal(seed, 0, 1000000) * 1e-6;
        decision[index-1] = margin > 0.0;
      end
    end
    therm <= decision;
  end

  // ---------------------------------------------------------------- logic
  // clk_dig rises with the bench clock's fall.
  laiflash_logic logic_unit (
    .clk      (~clk),
    .rst_n    (rst_n),
    .therm    (therm),
    .cal      (cal),
    .cal_done (cal_done),
    .code     (code),
    .trim_p   (trim_p),
    .trim_n   (trim_n)
  );

endmodule
