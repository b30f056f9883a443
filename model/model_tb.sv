// ============================================================================
// model_tb.sv -- one die of the model: calibration, ramp, sine
// ============================================================================
// Runs +dies=N dies (default 1) of the file that the model reads, and
// writes to +out=FILE, for each die, its calibration length and one code a
// sample:
//   die N
//   cal_cycles N
//   ramp CODE           (levels from +levels=FILE, else +ramp_low to
//                        +ramp_high in +ramp_step)
//   sine CODE           (coherent sine, +sine_cycles in +sine_samples)
//                       with +sine_phase radians at sine_start (default 0);
//                       sine sample n takes the input driven half a period
//                       before its sampling edge, at sine_start + (n - 1/2) Period
// The input is driven just before each sampling edge, twice, so that the
// model sees its slope there.

`timescale 1ps / 1ps

module model_tb;

  localparam real Period       = 4000.0;
  localparam real SlopeSpan    = 50.0;
  localparam real CommonMode   = 0.8;
  localparam int  ResetCycles  = 3;
  localparam int  LatencyEdges = 2;
  localparam int  MaximumLevels = 4096;

  real  vinp, vinn;
  logic clk, rst_n;
  logic cal, cal_done;
  logic [3:0]  code;
  logic [59:0] trim_p, trim_n;

  real ramp_level [MaximumLevels];
  int  ramp_count;
  real ramp_low, ramp_high, ramp_step;
  int  sine_cycles, sine_samples;
  real sine_amplitude;
  real sine_phase;
  real sine_start;
  string out_path, levels_path;
  int  out_file;
  int  dies;

  // 0 idle, 1 ramp, 2 sine
  int  mode;
  int  sample_index;
  real ramp_value;

  laiflash_model dut (
    .vinp     (vinp),
    .vinn     (vinn),
    .clk      (clk),
    .rst_n    (rst_n),
    .cal      (cal),
    .cal_done (cal_done),
    .code     (code),
    .trim_p   (trim_p),
    .trim_n   (trim_n)
  );

  // Clock: ph1 while high, sampling at the fall
  initial begin
    clk = 1'b0;
    forever #(Period / 2) clk = ~clk;
  end

  // Input, twice before every sampling edge: 51 and 1 ps ahead of it, so
  // that the model sees the slope there
  initial begin
    vinp = CommonMode;
    vinn = CommonMode;
    #(Period / 2 - SlopeSpan - 1.0);
    forever begin
      drive($realtime);
      #(SlopeSpan);
      drive($realtime);
      #(Period - SlopeSpan);
    end
  end

  task automatic drive(input real now);
    real difference;
    if (mode == 2)
      difference = sine_amplitude
                 * $sin(2.0 * 3.14159265358979 * sine_cycles / sine_samples
                        * (now + 1.0 - sine_start) / Period + sine_phase);
    else
      difference = ramp_value;
    vinp = CommonMode + difference / 2.0;
    vinn = CommonMode - difference / 2.0;
  endtask

  // Stimulus and record
  initial begin
    int file, count, cycles;
    real level;
    string label;

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE given");
    if (!$value$plusargs("dies=%d", dies)) dies = 1;
    if (!$value$plusargs("ramp_low=%f", ramp_low)) ramp_low = -0.425;
    if (!$value$plusargs("ramp_high=%f", ramp_high)) ramp_high = 0.425;
    if (!$value$plusargs("ramp_step=%f", ramp_step)) ramp_step = 0.001;
    if (!$value$plusargs("sine_cycles=%d", sine_cycles)) sine_cycles = 509;
    if (!$value$plusargs("sine_samples=%d", sine_samples)) sine_samples = 1024;
    if (!$value$plusargs("sine_amplitude=%f", sine_amplitude)) sine_amplitude = 0.4;
    if (!$value$plusargs("sine_phase=%f", sine_phase)) sine_phase = 0.0;

    // Ramp levels
    ramp_count = 0;
    if ($value$plusargs("levels=%s", levels_path)) begin
      file = $fopen(levels_path, "r");
      if (file == 0) $fatal(1, "cannot open levels file %s", levels_path);
      while (!$feof(file) && ramp_count < MaximumLevels) begin
        count = $fscanf(file, "%f\n", level);
        if (count != 1) $fatal(1, "levels file %s: line %0d garbled", levels_path, ramp_count + 1);
        ramp_level[ramp_count] = level;
        ramp_count++;
      end
      $fclose(file);
    end else begin
      count = $rtoi((ramp_high - ramp_low) / ramp_step + 1e-6) + 1;
      if (count > MaximumLevels) $fatal(1, "ramp of %0d levels, at most %0d", count, MaximumLevels);
      for (ramp_count = 0; ramp_count < count; ramp_count++)
        ramp_level[ramp_count] = ramp_low + ramp_step * ramp_count;
    end

    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot open %s", out_path);

    for (int die = 1; die <= dies; die++) begin
      $fdisplay(out_file, "die %0d", die);

      // Reset, then calibration; every reset after the first loads the next die
      mode = 0;
      ramp_value = 0.0;
      rst_n = 1'b0;
      repeat (ResetCycles) @(posedge clk);
      #(Period / 4) rst_n = 1'b1;
      cycles = 0;
      while (!cal_done) begin
        @(posedge clk);
        cycles++;
        if (cycles > 200) $fatal(1, "calibration never ended");
      end
      $fdisplay(out_file, "cal_cycles %0d", cycles);

      // Ramp: each level is set in ph2 and taken at the next sampling edge
      mode = 1;
      for (int index = 0; index <= ramp_count + LatencyEdges; index++) begin
        @(negedge clk);
        #1;
        if (index > LatencyEdges)
          $fdisplay(out_file, "ramp %0d", code);
        #(Period / 4 - 1.0);
        if (index < ramp_count) ramp_value = ramp_level[index];
      end

      // Coherent sine: sample n is taken at the nth sampling edge from sine_start
      if (sine_samples > 0) begin
        @(negedge clk);
        #(Period / 4);
        sine_start = $realtime + 3.0 * Period / 4.0;
        mode = 2;
        for (int index = 0; index < sine_samples + LatencyEdges; index++) begin
          @(negedge clk);
          #1;
          if (index >= LatencyEdges) $fdisplay(out_file, "sine %0d", code);
        end
      end
    end

    $fclose(out_file);
    $finish;
  end

endmodule
