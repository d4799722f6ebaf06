// Sutiva sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam int BiasCycles = 18;
  localparam int InputCycles = 15;
  localparam int OutputCycles = 6;
  localparam real HalfPeriod = 50.0;
  localparam int SyncEdges = 2;
  localparam int ValidEdges = SyncEdges + BiasCycles + InputCycles + OutputCycles;
  localparam int CycleLimit = 20000;

  logic clk = 1'b0;
  logic rst_n;
  logic enable;
  logic pd_bias, pd_in, pd_out, valid;

  bit clock_running = 1'b1;
  bit quiet_outputs = 1'b0;
  int unsigned model_edges = 0;
  int unsigned gated_edges = 0;
  int unsigned cycles = 0;
  int failures = 0;
  int checks = 0;
  string case_name = "reset";

  sutiva_sequencer #(
      .BIAS_SETTLE_CYCLES(BiasCycles),
      .INPUT_SETTLE_CYCLES(InputCycles),
      .OUTPUT_SETTLE_CYCLES(OutputCycles)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .pd_bias(pd_bias),
      .pd_in(pd_in),
      .pd_out(pd_out),
      .valid(valid)
  );

  // Run the clock unless a case stops it
  initial forever begin
    #(HalfPeriod);
    if (clock_running) clk = ~clk;
  end

  // Stop a runaway bench by cycle count
  always @(posedge clk) begin
    cycles++;
    if (cycles > CycleLimit) begin
      $display("sequencer_tb: cycle limit reached in case '%s'", case_name);
      failures++;
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // Model the sequence by counting clock edges since rst_n and enable were both high
  always @(posedge clk or negedge rst_n or negedge enable) begin
    if (!(rst_n === 1'b1 && enable === 1'b1)) model_edges <= 0;
    else if (model_edges < ValidEdges) model_edges <= model_edges + 1;
  end

  function automatic logic [3:0] expected_outputs();
    bit running;
    running = (rst_n === 1'b1) && (enable === 1'b1);
    expected_outputs[3] = !(running && model_edges >= SyncEdges);
    expected_outputs[2] = !(running && model_edges >= SyncEdges + BiasCycles);
    expected_outputs[1] = !(running && model_edges >= SyncEdges + BiasCycles + InputCycles);
    expected_outputs[0] = running && model_edges >= ValidEdges;
  endfunction

  task automatic check_outputs();
    logic [3:0] want, got;
    want = expected_outputs();
    got  = {pd_bias, pd_in, pd_out, valid};
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("  mismatch at %0t ps in '%s': pd_bias pd_in pd_out valid %b, expected %b",
                 $time, case_name, got, want);
    end
  endtask

  // Check every cycle
  always @(negedge clk) check_outputs();

  // Count edges of the gated clock
  always @(posedge dut.clock_gated) gated_edges++;

  // Flag any output change where none is allowed
  always @(pd_bias or pd_in or pd_out or valid) begin
    if (quiet_outputs) begin
      failures++;
      $display("  output moved at %0t ps in '%s': %b%b%b%b", $time, case_name, pd_bias, pd_in,
               pd_out, valid);
    end
  end

  task automatic start_case(string name);
    case_name = name;
    $display("sequencer_tb: %s", name);
  endtask

  task automatic wait_cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  // Move an input at a given time after a rising clock edge
  task automatic set_enable_after_edge(bit level, real offset);
    @(posedge clk);
    #(offset);
    enable = level;
    #1 check_outputs();
  endtask

  task automatic set_reset_after_edge(bit level, real offset);
    @(posedge clk);
    #(offset);
    rst_n = level;
    #1 check_outputs();
  endtask

  task automatic stop_clock(bit level);
    if (level) @(posedge clk);
    else @(negedge clk);
    #1 clock_running = 1'b0;
  endtask

  task automatic start_clock();
    clock_running = 1'b1;
  endtask

  // Expect a gated clock that does not move for a number of cycles
  task automatic expect_gated_clock_idle(int count);
    int unsigned edges_before;
    @(negedge clk);
    edges_before = gated_edges;
    wait_cycles(count);
    if (gated_edges != edges_before) begin
      failures++;
      $display("  gated clock ran %0d edges while idle in '%s'", gated_edges - edges_before, case_name);
    end
  endtask

  task automatic wake_fully(real offset);
    set_enable_after_edge(1'b1, offset);
    wait_cycles(ValidEdges + 2);
    if (valid !== 1'b1) begin
      failures++;
      $display("  valid not raised in '%s'", case_name);
    end
  endtask

  task automatic power_down_idle();
    if (enable !== 1'b0) set_enable_after_edge(1'b0, 37.0);
    wait_cycles(4);
  endtask

  // Record the release times of one wake-up
  realtime enable_time, bias_time, input_time, output_time, valid_time;
  always @(negedge pd_bias) bias_time = $realtime;
  always @(negedge pd_in) input_time = $realtime;
  always @(negedge pd_out) output_time = $realtime;
  always @(posedge valid) valid_time = $realtime;

  // List where enable is dropped, in cycles and in ns after an edge
  int steps[10];
  real offsets[3];

  initial begin
    steps = '{0, 1, 2, SyncEdges + 4, SyncEdges + BiasCycles, SyncEdges + BiasCycles + 7,
              SyncEdges + BiasCycles + InputCycles, SyncEdges + BiasCycles + InputCycles + 5,
              ValidEdges, ValidEdges + 6};
    offsets = '{1.0, 49.0, 99.0};

    // Hold reset with the clock running
    // The inputs start unknown and are driven after time zero, so the
    // flops see a falling clear as they would at power-up.
    start_case("reset with the clock running");
    #(1.0);
    rst_n  = 1'b0;
    enable = 1'b0;
    wait_cycles(5);
    set_reset_after_edge(1'b1, 20.0);
    wait_cycles(10);
    expect_gated_clock_idle(10);

    // Wake normally and time every release
    start_case("normal wake-up");
    @(posedge clk);
    #(23.0);
    enable = 1'b1;
    enable_time = $realtime;
    #1 check_outputs();
    wait_cycles(ValidEdges + 2);
    if (valid !== 1'b1) begin
      failures++;
      $display("  valid not raised in '%s'", case_name);
    end
    $display("  after enable: pd_bias %0.2f us, pd_in %0.2f us, pd_out %0.2f us, valid %0.2f us",
             (bias_time - enable_time) / 1000.0, (input_time - enable_time) / 1000.0,
             (output_time - enable_time) / 1000.0, (valid_time - enable_time) / 1000.0);
    expect_gated_clock_idle(20);
    start_case("power-down from valid");
    set_enable_after_edge(1'b0, 61.0);
    expect_gated_clock_idle(20);

    // Drop enable at each wake step, early, mid and late in the cycle
    start_case("enable dropped at each wake step");
    for (int i = 0; i < 10; i++) begin
      for (int j = 0; j < 3; j++) begin
        set_enable_after_edge(1'b1, 30.0);
        wait_cycles(steps[i]);
        #(offsets[j]);
        enable = 1'b0;
        #0.5 check_outputs();
        wait_cycles(3);
      end
    end

    // Pulse enable for less than one period
    start_case("enable pulse shorter than one period");
    for (int j = 0; j < 3; j++) begin
      for (int width = 10; width < 100; width += 20) begin
        @(posedge clk);
        #(offsets[j]);
        quiet_outputs = 1'b1;
        enable = 1'b1;
        #(width);
        enable = 1'b0;
        wait_cycles(4);
        quiet_outputs = 1'b0;
      end
    end

    // Pulse enable while the clock is stopped, then restart it
    start_case("enable pulse with the clock stopped");
    stop_clock(1'b1);
    quiet_outputs = 1'b1;
    #(200.0) enable = 1'b1;
    #(40.0) enable = 1'b0;
    #(200.0);
    start_clock();
    wait_cycles(5);
    quiet_outputs = 1'b0;

    // Stop the clock, then drop enable
    start_case("clock stopped high, then enable low");
    wake_fully(12.0);
    stop_clock(1'b1);
    #(300.0) enable = 1'b0;
    #1 check_outputs();
    #(500.0) check_outputs();
    start_clock();
    wait_cycles(5);

    start_case("clock stopped low, then enable low");
    wake_fully(12.0);
    stop_clock(1'b0);
    #(300.0) enable = 1'b0;
    #1 check_outputs();
    #(500.0) check_outputs();
    start_clock();
    wait_cycles(5);

    start_case("clock stopped mid wake-up, then enable low");
    set_enable_after_edge(1'b1, 12.0);
    wait_cycles(SyncEdges + BiasCycles + 3);
    stop_clock(1'b1);
    #(300.0) enable = 1'b0;
    #1 check_outputs();
    start_clock();
    wait_cycles(5);

    // Assert rst_n with the clock stopped
    start_case("rst_n asserted with no clock");
    wake_fully(12.0);
    stop_clock(1'b0);
    #(300.0) rst_n = 1'b0;
    #1 check_outputs();
    #(300.0) rst_n = 1'b1;
    #1 check_outputs();
    #(500.0) check_outputs();

    // Release rst_n with enable high
    start_case("rst_n released while enable is high");
    start_clock();
    wait_cycles(ValidEdges + 2);
    if (valid !== 1'b1) begin
      failures++;
      $display("  valid not raised after the clock restarted in '%s'", case_name);
    end
    set_reset_after_edge(1'b0, 45.0);
    wait_cycles(5);
    set_reset_after_edge(1'b1, 71.0);
    wait_cycles(ValidEdges + 2);
    if (valid !== 1'b1) begin
      failures++;
      $display("  valid not raised in '%s'", case_name);
    end
    expect_gated_clock_idle(10);
    power_down_idle();

    $display("sequencer_tb: %0d checks over %0d cycles", checks, cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
