// ============================================================================
// laiflash_cosim.sv -- laiflash logic wrapped for ngspice d_cosim
// ============================================================================
// Icarus runs this module as its top through d_cosim (simulation="ivlng").
// The Icarus bridge carries at most 32 bits a port, so the output vector is
// split into four ports of at most 32 bits, declared from the top bit down.
// d_cosim lists each port most significant bit first, so the instance's output
// list reads dout[125] to dout[0] as if it were one vector. Bit map:
//   din[14:0] therm, din[15] rst_n, din[16] clk
//   dout[(k-1)*8 + b] tp_k[b], dout[(k-1)*8 + 4 + b] tn_k[b], k = 1..15
//   dout[120] cal, dout[121] cal_done, dout[125:122] code

`timescale 1ps / 1ps

module laiflash_cosim (
  input  logic [16:0]   din,
  output logic [125:96] dout_3,
  output logic [95:64]  dout_2,
  output logic [63:32]  dout_1,
  output logic [31:0]   dout_0
);

  logic [125:0] dout;
  logic [59:0]  trim_p;
  logic [59:0]  trim_n;
  logic         cal;
  logic         cal_done;
  logic [3:0]   code;

  laiflash_logic logic_unit (
    .clk      (din[16]),
    .rst_n    (din[15]),
    .therm    (din[14:0]),
    .cal      (cal),
    .cal_done (cal_done),
    .code     (code),
    .trim_p   (trim_p),
    .trim_n   (trim_n)
  );

  // Output packing
  always_comb begin
    for (int k = 0; k < 15; k++) begin
      dout[8*k +: 4]     = trim_p[4*k +: 4];
      dout[8*k + 4 +: 4] = trim_n[4*k +: 4];
    end
    dout[120]     = cal;
    dout[121]     = cal_done;
    dout[125:122] = code;
  end

  assign {dout_3, dout_2, dout_1, dout_0} = dout;

endmodule
