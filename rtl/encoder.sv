// ============================================================================
// encoder.sv -- thermometer to Gray to binary encoder
// ============================================================================
// Combinational. Majority bubble correction removes single bubbles; the Gray
// stage then limits any remaining error to one code. Equations after "A High
// Speed Encoder for a 5GS/s 5 Bit Flash ADC".

module encoder (
  input  logic [14:0] therm,
  output logic [3:0]  code
);

  logic [16:0] level;
  logic [15:1] corrected;
  logic [3:0]  gray;

  // Padded thermometer, level[k] = T_k
  assign level = {1'b0, therm, 1'b1};

  // Majority bubble correction
  always_comb begin
    for (int k = 1; k <= 15; k++)
      corrected[k] = (level[k-1] & level[k]) | (level[k-1] & level[k+1])
                   | (level[k] & level[k+1]);
  end

  // Thermometer to Gray
  assign gray[3] = corrected[8];
  assign gray[2] = corrected[4] & ~corrected[12];
  assign gray[1] = (corrected[2] & ~corrected[6]) | (corrected[10] & ~corrected[14]);
  assign gray[0] = (corrected[1] & ~corrected[3]) | (corrected[5] & ~corrected[7])
                 | (corrected[9] & ~corrected[11]) | (corrected[13] & ~corrected[15]);

  // Gray to binary
  assign code[3] = gray[3];
  assign code[2] = code[3] ^ gray[2];
  assign code[1] = code[2] ^ gray[1];
  assign code[0] = code[1] ^ gray[0];

endmodule
