// ============================================================================
// reset_tb.sv -- unknown outputs of the logic through reset
// ============================================================================
// Every input but rst_n starts unknown and the thermometer stays unknown
// throughout, so that only the reset can set the outputs. Each output bit is
// sampled while reset is held, with the clock running, and from reset release
// up to the first clock edge after it. Prints reset_unknowns, the number of
// output bits found unknown or floating at any sample.

`timescale 1ns / 1ps

module reset_tb;

  localparam real ClockPeriod = 4.0;
  localparam int  Outputs     = 126;

  logic        clk;
  logic        rst_n;
  logic [14:0] therm;
  logic        cal;
  logic        cal_done;
  logic [3:0]  code;
  logic [59:0] trim_p;
  logic [59:0] trim_n;

  logic [Outputs-1:0] unknown_bits;
  int                 samples;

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

  // Sample every output bit
  // Bit by bit, since Icarus 13's $isunknown misreported a wide
  // concatenation of these nets.
  task automatic sample(input string when);
    logic [Outputs-1:0] outputs;
    int                 found;
    outputs = {cal, cal_done, code, trim_p, trim_n};
    found   = 0;
    for (int index = 0; index < Outputs; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!unknown_bits[index]) found++;
        unknown_bits[index] = 1'b1;
      end
    if (found != 0)
      $display("FAIL %0t: %0d output bits unknown %s: cal=%b cal_done=%b code=%b trim_p=%h trim_n=%h",
               $realtime, found, when, cal, cal_done, code, trim_p, trim_n);
    samples++;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    unknown_bits = '0;
    samples      = 0;
    clk          = 1'bx;
    rst_n        = 1'bx;
    therm        = 'x;

    // Reset asserted with the clock unknown
    #1.0;
    rst_n = 1'b0;
    #0.1;
    sample("as reset is asserted");
    #1.0;
    sample("in reset, clock unknown");

    // Clock running in reset
    clk = 1'b0;
    repeat (4) begin
      #(ClockPeriod / 2.0 - 0.1) clk = 1'b1;
      #0.1 sample("in reset, after a rising edge");
      #(ClockPeriod / 2.0 - 0.1) clk = 1'b0;
      #0.1 sample("in reset, after a falling edge");
    end

    // Release between edges, then up to the first rising edge
    #(ClockPeriod / 4.0 - 0.1);
    rst_n = 1'b1;
    #0.1;
    sample("after reset release");
    #(ClockPeriod / 4.0 - 0.2);
    sample("just before the first edge after release");

    $display("%0d samples of %0d output bits", samples, Outputs);
    $display("reset_unknowns = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
