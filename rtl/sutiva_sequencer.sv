// Sutiva wake-up sequencer

`timescale 1ns / 1ps

module sutiva_sequencer #(
    parameter int BIAS_SETTLE_CYCLES = 18,
    parameter int INPUT_SETTLE_CYCLES = 15,
    parameter int OUTPUT_SETTLE_CYCLES = 6
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic pd_bias,
    output logic pd_in,
    output logic pd_out,
    output logic valid
);

  localparam int LongestStep = (BIAS_SETTLE_CYCLES > INPUT_SETTLE_CYCLES)
      ? ((BIAS_SETTLE_CYCLES > OUTPUT_SETTLE_CYCLES) ? BIAS_SETTLE_CYCLES : OUTPUT_SETTLE_CYCLES)
      : ((INPUT_SETTLE_CYCLES > OUTPUT_SETTLE_CYCLES) ? INPUT_SETTLE_CYCLES : OUTPUT_SETTLE_CYCLES);
  localparam int CountWidth = $clog2(LongestStep + 1);

  logic clear_n;
  logic gate_enable;
  logic clock_gated;
  logic enable_meta;
  logic enable_sync;
  logic input_on;
  logic output_on;
  logic valid_on;
  logic [CountWidth-1:0] count;
  logic [CountWidth-1:0] count_last;

  // Reject a zero count
  if (BIAS_SETTLE_CYCLES < 1 || INPUT_SETTLE_CYCLES < 1 || OUTPUT_SETTLE_CYCLES < 1) begin : g_bad_count
    $error("every settle count must be at least one cycle");
  end

  // Clear everything while enable or rst_n is low, with no clock edge needed
  assign clear_n = rst_n & enable;

  // Gate the clock while idle
  // The kit's integrated clock gate (sg13g2_lgcp_1) is instantiated for
  // synthesis. Simulation uses the same low-transparent latch and AND.
  assign gate_enable = clear_n & ~valid_on;

`ifdef SYNTHESIS
  sg13g2_lgcp_1 clock_gate (
      .CLK (clk),
      .GATE(gate_enable),
      .GCLK(clock_gated)
  );
`else
  logic gate_latched;

  always_latch begin
    if (!clk) gate_latched = gate_enable;
  end

  assign clock_gated = clk & gate_latched;
`endif

  // Synchronise the rise of enable
  // Only the release of clear_n is synchronised here. Every other flop
  // holds its cleared value until enable_sync rises, so a release near
  // a clock edge can upset nothing but enable_meta.
  always_ff @(posedge clock_gated or negedge clear_n) begin
    if (!clear_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // Select the length of the current step
  always_comb begin
    if (!input_on) count_last = CountWidth'(BIAS_SETTLE_CYCLES - 1);
    else if (!output_on) count_last = CountWidth'(INPUT_SETTLE_CYCLES - 1);
    else count_last = CountWidth'(OUTPUT_SETTLE_CYCLES - 1);
  end

  // Release input, output and valid in turn
  always_ff @(posedge clock_gated or negedge clear_n) begin
    if (!clear_n) begin
      count     <= '0;
      input_on  <= 1'b0;
      output_on <= 1'b0;
      valid_on  <= 1'b0;
    end else if (enable_sync && !valid_on) begin
      if (count == count_last) begin
        count     <= '0;
        input_on  <= 1'b1;
        output_on <= input_on;
        valid_on  <= output_on;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

  // Drive the outputs
  assign pd_bias = ~enable_sync;
  assign pd_in   = ~input_on;
  assign pd_out  = ~output_on;
  assign valid   = valid_on;

endmodule
