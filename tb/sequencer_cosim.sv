// Sutiva sequencer for d_cosim

`timescale 1ns / 1ps

module sequencer_cosim #(
    parameter int BIAS_SETTLE_CYCLES = 18,
    parameter int INPUT_SETTLE_CYCLES = 15,
    parameter int OUTPUT_SETTLE_CYCLES = 6
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic pd_bias_n,
    output logic pd_in_n,
    output logic pd_out_n,
    output logic valid
);

  logic pd_bias, pd_in, pd_out;

  sutiva_sequencer #(
      .BIAS_SETTLE_CYCLES(BIAS_SETTLE_CYCLES),
      .INPUT_SETTLE_CYCLES(INPUT_SETTLE_CYCLES),
      .OUTPUT_SETTLE_CYCLES(OUTPUT_SETTLE_CYCLES)
  ) sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .pd_bias(pd_bias),
      .pd_in(pd_in),
      .pd_out(pd_out),
      .valid(valid)
  );

  // Invert the power-down outputs
  // d_cosim holds every output at zero until Icarus first reports, and the
  // operating point is solved in that state, so zero must mean powered down.
  // The subcircuit inverts them back.
  assign pd_bias_n = ~pd_bias;
  assign pd_in_n   = ~pd_in;
  assign pd_out_n  = ~pd_out;

endmodule
