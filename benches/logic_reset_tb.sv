// Controller outputs after reset from unknown registers

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real SLOT_NS = 1.0e3 / 3.68;
  localparam int OUTPUT_BITS = 24;
  localparam int SETTLE_SLOTS = 64;
  localparam int PERIODS = 4;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [15:0] periods = 16'(PERIODS);
  logic        bs = 1'b0;
  wire         heat, chop, ph, cmp_clk, int_rst, int_chop, pd, done, overrange;
  wire  [15:0] count;

  // Registers start at X, so nothing in the controller is initialised here
  tdsense_ctrl dut (.*);

  always #(SLOT_NS / 2) clk = ~clk;

  wire [OUTPUT_BITS-1:0] outputs = {heat, chop, ph, cmp_clk, int_rst, int_chop, pd, done, overrange, count};
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic sampling = 1'b0;
  int samples = 0;

  // Answer each strobe like the comparator, alternating
  always @(posedge cmp_clk) begin
    #20;
    bs = ~bs;
  end

  // Mark every output bit that is X or Z at a sample
  task automatic sample();
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    end
    samples++;
  endtask

  always @(negedge clk) if (sampling) sample();

  int unknown_outputs;

  initial begin
    // Run the clock with the registers unknown
    repeat (4) @(negedge clk);
    $display("outputs before reset: %b", outputs);

    // Assert reset between clock edges, and sample while it is held
    #(SLOT_NS / 4);
    rst_n = 1'b0;
    #1;
    sample();
    sampling = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Stay in power-down, then wake up and run two conversions
    $display("released reset, power-down for 8 slots");
    repeat (8) @(negedge clk);
    enable = 1'b1;
    $display("woke up, running two conversions of %0d periods", PERIODS);
    repeat (4 + SETTLE_SLOTS + 2 * 32 * PERIODS + 8) @(negedge clk);
    enable = 1'b0;
    repeat (8) @(negedge clk);

    unknown_outputs = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown_outputs += int'(unknown[i]);
    $display("samples = %0d", samples);
    $display("unknown output bits: %b", unknown);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
