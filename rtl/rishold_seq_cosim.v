// Single-vector wrapper of the sequencer for d_cosim in ngspice.
`timescale 1ns/1ps

module rishold_seq_cosim #(
  parameter POWERUP_CYCLES = 256
) (
  input  wire [10:0] in,  // clk, rst_n, cw_on, test, reset_cycles[6:0]
  output wire [1:0]  out  // reset, test_out_en
);

  rishold_seq #(.POWERUP_CYCLES(POWERUP_CYCLES)) sequencer (
    .clk          (in[10]),
    .rst_n        (in[9]),
    .cw_on        (in[8]),
    .test         (in[7]),
    .reset_cycles (in[6:0]),
    .reset        (out[1]),
    .test_out_en  (out[0])
  );

endmodule
