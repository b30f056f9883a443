// ============================================================================
// calibration.sv -- start-up comparator offset trim search
// ============================================================================
// All fifteen comparators run a sign-magnitude binary search in parallel while
// cal is high. A trim written at edge n reaches the thermometer register at
// edge n+1 at the earliest; the search takes the decisions registered at edges
// n+2, n+3 and n+4, uses them at edges n+3, n+4 and n+5, and writes the next
// trim at edge n+5.
//
// Cycle plan (edge 1 is the first clk edge after rst_n is released; the
// cycle register holds the number of edges before the current one):
//   edge 1        cal rises
//   edges 2-6     start-up: cal retimed by the clock generator, zero trim
//   edges 7-9     sign decisions registered
//   edge 10       sign decided, magnitude bit 3 set
//   edges 15-25   magnitude bits 3 to 1 decided, next bit set
//   edge 30       magnitude bit 0 decided
//   edge 31       cal falls
//   edge 34       cal_done rises

module calibration #(
  parameter int Comparators = 15
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic [Comparators-1:0]     decision,
  output logic                       cal,
  output logic                       cal_done,
  output logic [4*Comparators-1:0]   trim_p,
  output logic [4*Comparators-1:0]   trim_n
);

  // Schedule
  localparam int StartCycles = 4;
  localparam int StepCycles  = 5;
  localparam int Steps       = 5;
  localparam int EndCycle    = StartCycles + Steps * StepCycles + 1;
  localparam int DoneCycle   = EndCycle + 3;

  logic [5:0]             cycle;
  logic [2:0]             slot;
  logic [2:0]             step;
  logic                   searching;
  logic [Comparators-1:0] vote_first;
  logic [Comparators-1:0] vote_second;
  logic [Comparators-1:0] majority;
  logic [Comparators-1:0] sign;
  logic [3:0]             magnitude [Comparators];
  logic [3:0]             trial_bit;
  logic [3:0]             trial_next;

  assign searching = (cycle >= 6'(StartCycles)) && (step < 3'(Steps));

  // Bit under test and the next bit to try
  assign trial_bit  = (step == 3'd0) ? 4'b0000 : 4'b1000 >> (step - 3'd1);
  assign trial_next = (step == 3'd0) ? 4'b1000 : trial_bit >> 1;

  // Majority of three decisions
  assign majority = (vote_first & vote_second) | (vote_first & decision)
                  | (vote_second & decision);

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle    <= '0;
      slot     <= '0;
      step     <= '0;
      cal      <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      if (cycle != 6'(DoneCycle)) cycle <= cycle + 6'd1;
      if (cycle == 6'd0) cal <= 1'b1;
      if (cycle == 6'(EndCycle)) cal <= 1'b0;
      if (cycle == 6'(DoneCycle)) cal_done <= 1'b1;
      if (searching) begin
        if (slot == 3'(StepCycles)) begin
          slot <= 3'd1;
          step <= step + 3'd1;
        end else begin
          slot <= slot + 3'd1;
        end
      end
    end
  end

  // Decision votes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vote_first  <= '0;
      vote_second <= '0;
    end else if (searching) begin
      if (slot == 3'd3) vote_first <= decision;
      if (slot == 3'd4) vote_second <= decision;
    end
  end

  // Sign and magnitude search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sign <= '0;
      for (int k = 0; k < Comparators; k++) magnitude[k] <= 4'd0;
    end else if (searching && slot == 3'(StepCycles)) begin
      for (int k = 0; k < Comparators; k++) begin
        if (step == 3'd0) sign[k] <= majority[k];
        if (step == 3'd0 || majority[k] == sign[k])
          magnitude[k] <= magnitude[k] | trial_next;
        else
          magnitude[k] <= (magnitude[k] & ~trial_bit) | trial_next;
      end
    end
  end

  // Trim outputs
  always_comb begin
    for (int k = 0; k < Comparators; k++) begin
      trim_p[4*k +: 4] = sign[k] ? magnitude[k] : 4'd0;
      trim_n[4*k +: 4] = sign[k] ? 4'd0 : magnitude[k];
    end
  end

endmodule
