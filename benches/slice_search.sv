// ============================================================================
// slice_search.sv -- threshold search of the slice pair bench
// ============================================================================
// Bench logic, not part of the macro. It bisects the thresholds of
// comparators T1, T2 and T3 by driving the input through a 13-bit DAC of
// 0.125 mV steps: first with the macro's logic held in reset (every trim
// zero), then again after the logic's trim search. The three searches take
// turns, two cycles each, and only the second cycle's decision counts: a
// comparator then sees its own level in the cycle before, as on a slow
// ramp. With one cycle each, the other comparators' levels 50 to 100 mV
// away moved the thresholds by up to 5 mV (reset memory of the slice). A
// new level is set at clk's fall (the start of ph1), and the decision of
// that cycle is read at the rise two edges later. Between
// cal_done and the second search, sag stays high for SETTLE_CYCLES (set by a
// sagging bench at build time) so that a
// bench can move the supply with the trim held.

`timescale 1ps / 1ps

module slice_search #(
  parameter int SETTLE_CYCLES = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  decision,
  input  logic        cal_done,
  output logic        logic_rst_n,
  output logic [12:0] level,
  output logic        sag,
  output logic        done
);

  localparam int MIDSCALE    = 4096;
  localparam int CODES_A_LSB = 400;
  // Before trim the search spans +-32 mV to 0.5 mV, after it +-8 mV to 0.25 mV.
  localparam int BEFORE_FIRST_STEP = 256;
  localparam int BEFORE_STEPS      = 7;
  localparam int AFTER_FIRST_STEP  = 64;
  localparam int AFTER_STEPS       = 6;

  typedef enum logic [2:0] {BEFORE, RELEASE, WAIT_CAL, SETTLE, AFTER, FINISHED} phase_t;

  phase_t      phase;
  int          steps;
  int          settle;
  int          guess [3];
  int          step [3];
  int          count [3];
  logic [1:0]  slot;
  logic [1:0]  applied;
  logic        applied_valid;
  logic        held;

  function automatic int nominal(input int index);
    return MIDSCALE + (index + 1 - 8) * CODES_A_LSB;
  endfunction

  // thresholds in DAC steps from midscale, read by the bench script
  task automatic report(input string label);
    for (int index = 0; index < 3; index++)
      $display("search %s t%0d = %0d", label, index + 1, guess[index] - MIDSCALE);
  endtask

  // level for the comparator whose turn it is
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level         <= 13'(MIDSCALE + (1 - 8) * CODES_A_LSB);
      applied       <= 2'd0;
      applied_valid <= 1'b0;
      slot          <= 2'd0;
      held          <= 1'b0;
    end else begin
      level         <= 13'(guess[slot]);
      applied       <= slot;
      applied_valid <= held && (phase == BEFORE || phase == AFTER) && count[slot] < steps;
      held          <= !held;
      if (held) slot <= (slot == 2'd2) ? 2'd0 : slot + 2'd1;
    end
  end

  // decisions, two edges after their level
  logic [1:0] reading;
  logic       reading_valid;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reading       <= 2'd0;
      reading_valid <= 1'b0;
      phase         <= BEFORE;
      logic_rst_n   <= 1'b0;
      done          <= 1'b0;
      sag           <= 1'b0;
      settle        <= 0;
      steps         <= BEFORE_STEPS;
      for (int index = 0; index < 3; index++) begin
        guess[index] <= nominal(index);
        step[index]  <= BEFORE_FIRST_STEP;
        count[index] <= 0;
      end
    end else begin
      reading       <= applied;
      reading_valid <= applied_valid;

      if (reading_valid && count[reading] < steps) begin
        guess[reading] <= decision[reading] ? guess[reading] - step[reading]
                                            : guess[reading] + step[reading];
        step[reading]  <= (step[reading] > 1) ? step[reading] / 2 : 1;
        count[reading] <= count[reading] + 1;
      end

      case (phase)
        BEFORE:
          if (count[0] == steps && count[1] == steps && count[2] == steps) begin
            report("before");
            phase       <= RELEASE;
            logic_rst_n <= 1'b1;
          end
        RELEASE:
          phase <= WAIT_CAL;
        WAIT_CAL:
          if (cal_done) begin
            sag   <= 1'b1;
            phase <= SETTLE;
          end
        SETTLE:
          if (settle == SETTLE_CYCLES) begin
            for (int index = 0; index < 3; index++) begin
              guess[index] <= nominal(index);
              step[index]  <= AFTER_FIRST_STEP;
              count[index] <= 0;
            end
            steps <= AFTER_STEPS;
            phase <= AFTER;
          end else
            settle <= settle + 1;
        AFTER:
          if (count[0] == steps && count[1] == steps && count[2] == steps) begin
            report("after");
            phase <= FINISHED;
            done  <= 1'b1;
          end
        default: ;
      endcase
    end
  end

endmodule

// Bench top for d_cosim: din = {clk, rst_n, T4 .. T1}; dout from the top bit
// down: sag, done, cal_done, cal, level[12:0], then for T4 .. T1 their tn and
// tp bits.
module slice_cosim #(
  parameter int SETTLE_CYCLES = 0
) (
  input  logic [5:0]  din,
  output logic [48:32] dout_1,
  output logic [31:0]  dout_0
);

  logic        clk;
  logic        rst_n;
  logic [14:0] therm;
  logic        logic_rst_n;
  logic [12:0] level;
  logic        done;
  logic        sag;
  logic        cal;
  logic        cal_done;
  logic [3:0]  code;
  logic [59:0] trim_p;
  logic [59:0] trim_n;
  logic [31:0] trims;

  assign clk   = din[5];
  assign rst_n = din[4];
  assign therm = {11'b0, din[3:0]};

  laiflash_logic logic_unit (
    .clk      (clk),
    .rst_n    (logic_rst_n),
    .therm    (therm),
    .cal      (cal),
    .cal_done (cal_done),
    .code     (code),
    .trim_p   (trim_p),
    .trim_n   (trim_n)
  );

  slice_search #(.SETTLE_CYCLES(SETTLE_CYCLES)) search (
    .clk         (clk),
    .rst_n       (rst_n),
    .decision    (din[2:0]),
    .cal_done    (cal_done),
    .logic_rst_n (logic_rst_n),
    .level       (level),
    .sag         (sag),
    .done        (done)
  );

  always_comb
    for (int k = 0; k < 4; k++) begin
      trims[8*k +: 4]     = trim_p[4*k +: 4];
      trims[8*k + 4 +: 4] = trim_n[4*k +: 4];
    end

  assign {dout_1, dout_0} = {sag, done, cal_done, cal, level, trims};

endmodule
