// ============================================================================
// comparator_array.sv -- behavioural comparators in place of the model
// ============================================================================
// Stands where the real-number model will stand: a real differential input,
// the logic's cal and trims in, the thermometer code out. Offsets and the
// trim are counted in trim steps of step_volts, positive offsets deciding 1
// at zero input, and trim_p lowering the comparator's output.

`timescale 1ns / 1ps

module comparator_array #(
  parameter int  Comparators = 15,
  parameter real Lsb         = 0.05
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  real                      vin,
  input  logic                     cal,
  input  logic [4*Comparators-1:0] trim_p,
  input  logic [4*Comparators-1:0] trim_n,
  output logic [Comparators-1:0]   therm
);

  // Settings, written by the bench between runs
  real step_volts   = 0.002;
  real offset_steps [Comparators];
  int  return_edges = 1;
  int  trim_edges   = 1;
  int  toggling     = -1;
  bit  flaky        = 0;

  // cal and trims as the comparators see them. A decision sampled at edge k
  // uses cal as it stood after edge k - return_edges, and the trims as they
  // stood after edge k - trim_edges.
  logic [7:0]               cal_history;
  logic [4*Comparators-1:0] trim_p_history [4];
  logic [4*Comparators-1:0] trim_n_history [4];
  int                       edge_count;

  initial
    for (int k = 0; k < Comparators; k++) offset_steps[k] = 0.0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_history <= '0;
      for (int depth = 0; depth < 4; depth++) begin
        trim_p_history[depth] <= '0;
        trim_n_history[depth] <= '0;
      end
      edge_count <= 0;
    end else begin
      cal_history       <= {cal_history[6:0], cal};
      trim_p_history[0] <= trim_p;
      trim_n_history[0] <= trim_n;
      for (int depth = 1; depth < 4; depth++) begin
        trim_p_history[depth] <= trim_p_history[depth-1];
        trim_n_history[depth] <= trim_n_history[depth-1];
      end
      edge_count <= edge_count + 1;
    end
  end

  // Threshold of comparator k (T_k+1) against the ideal taps
  function automatic real threshold(input int k);
    return real'(k + 1 - 8) * Lsb;
  endfunction

  // Residual offset in trim steps for the trims that the logic now drives
  function automatic real residual_steps(input int k);
    return offset_steps[k] - real'(trim_p[4*k +: 4]) + real'(trim_n[4*k +: 4]);
  endfunction

  // Decisions
  always_comb begin
    logic                     cal_seen;
    logic [4*Comparators-1:0] tp_seen;
    logic [4*Comparators-1:0] tn_seen;
    cal_seen = (return_edges <= 1) ? cal : cal_history[return_edges-2];
    tp_seen  = (trim_edges   <= 1) ? trim_p : trim_p_history[trim_edges-2];
    tn_seen  = (trim_edges   <= 1) ? trim_n : trim_n_history[trim_edges-2];
    for (int k = 0; k < Comparators; k++) begin
      real input_volts;
      real effective_steps;
      bit  decision;
      input_volts     = cal_seen ? 0.0 : vin - threshold(k);
      effective_steps = offset_steps[k] - real'(tp_seen[4*k +: 4]) + real'(tn_seen[4*k +: 4]);
      decision        = input_volts + effective_steps * step_volts > 0.0;
      if (flaky && ((edge_count + k) % 3 == 0)) decision = ~decision;
      if (k == toggling) decision = (edge_count % 2 == 1);
      therm[k] = decision;
    end
  end

endmodule
