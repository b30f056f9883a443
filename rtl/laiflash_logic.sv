// ============================================================================
// laiflash_logic.sv -- trim search and output encoder for laiflash
// ============================================================================
// therm[k-1] is comparator T_k, threshold (k - 8) x 50 mV. The thermometer
// register feeds both the trim search and the encoder; the code register
// follows it, so the code appears two clk edges after therm is sampled. The
// code is held at zero until cal_done, which covers the calibration and the
// three cycles the comparators need to return to the input.

module laiflash_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] therm,
  output logic        cal,
  output logic        cal_done,
  output logic [3:0]  code,
  output logic [59:0] trim_p,
  output logic [59:0] trim_n
);

  logic [14:0] therm_sampled;
  logic [3:0]  code_next;

  // Thermometer register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) therm_sampled <= '0;
    else        therm_sampled <= therm;
  end

  // Trim search
  calibration #(.Comparators(15)) calibration_unit (
    .clk      (clk),
    .rst_n    (rst_n),
    .decision (therm_sampled),
    .cal      (cal),
    .cal_done (cal_done),
    .trim_p   (trim_p),
    .trim_n   (trim_n)
  );

  // Encoder
  encoder encoder_unit (
    .therm (therm_sampled),
    .code  (code_next)
  );

  // Code register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)         code <= 4'd0;
    else if (!cal_done) code <= 4'd0;
    else                code <= code_next;
  end

endmodule
