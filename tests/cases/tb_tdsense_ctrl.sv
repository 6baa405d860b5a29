// Controller testbench against the timing table

`timescale 1ns / 1ps

module tb_tdsense_ctrl;

  // Slot masks, bit s set when the signal is high in slot s
  localparam logic [31:0] HEAT_MASK = 32'h0000_FFFF;
  localparam logic [31:0] PHI0_MASK = 32'h03FF_FC00;
  localparam logic [31:0] PHI1_MASK = 32'h3FFF_C000;
  localparam logic [31:0] CHOP_MASK = 32'hAAAA_AAAA;
  localparam logic [31:0] STROBE_MASK = 32'h0000_0010;

  localparam real SLOT_NS = 271.74;
  localparam int WAKE_SLOT = 5;
  localparam int SETTLE_SLOTS = 64;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [15:0] periods = 16'd8;
  logic        bs = 1'b0;
  logic        heat, chop, ph, cmp_clk, int_rst, int_chop, pd, done, overrange;
  logic [15:0] count;

  tdsense_ctrl dut (.*);

  always #(SLOT_NS / 2) clk = ~clk;

  // Decision pattern, one bit per counted decision from the left
  logic [0:39] pattern;
  int pattern_index = 0;

  // Results as the controller reports them, and as they must be
  localparam int RESULTS = 7;
  int   reported_count[RESULTS];
  logic reported_overrange[RESULTS];
  int   reported = 0;
  int   expected_count;
  logic expected_overrange;
  localparam logic [8*RESULTS-1:0] EXPECTED_COUNT = {8'd3, 8'd8, 8'd0, 8'd5, 8'd1, 8'd0, 8'd3};
  localparam logic [RESULTS-1:0] EXPECTED_OVERRANGE = 7'b0110011;

  // Reference state, advanced on each rising edge
  logic [1:0] enable_seen;
  logic        awake_ref;
  int          slot_index;
  logic        select_ref;
  int          length_ref;
  int          decisions_ref;
  int          ones_ref;
  int          count_ref;
  logic        overrange_ref;
  logic        done_ref;
  logic        int_chop_ref;
  int          conversions = 0;
  int          index;
  int          slot;
  logic        reference;
  logic [25:0] outputs;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  logic checking = 1'b0;

  function automatic int clamp_periods(input logic [15:0] value);
    return (value == 16'd0) ? 1 : int'(value);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_seen   <= 2'b00;
      awake_ref     <= 1'b0;
      slot_index    <= 0;
      select_ref    <= 1'b0;
      decisions_ref <= 0;
      ones_ref      <= 0;
      count_ref     <= 0;
      overrange_ref <= 1'b0;
      done_ref      <= 1'b0;
      int_chop_ref  <= 1'b0;
      length_ref    <= 1;
    end else begin
      enable_seen <= {enable_seen[0], enable};
      done_ref    <= 1'b0;
      if (!enable_seen[1]) begin
        awake_ref     <= 1'b0;
        slot_index    <= 0;
        select_ref    <= 1'b0;
        decisions_ref <= 0;
        ones_ref      <= 0;
        int_chop_ref  <= 1'b0;
      end else begin
        index = awake_ref ? slot_index + 1 : 0;
        awake_ref  <= 1'b1;
        slot_index <= index;
        if (index == SETTLE_SLOTS) length_ref <= clamp_periods(periods);
        if (index > SETTLE_SLOTS && index % 32 == 0) begin
          select_ref <= bs;
          int_chop_ref <= (decisions_ref + 1 == length_ref) ? 1'b0 : !int_chop_ref;
          if (decisions_ref + 1 == length_ref) begin
            count_ref     <= ones_ref + bs;
            overrange_ref <= (ones_ref + bs == 0) || (ones_ref + bs == length_ref);
            done_ref      <= 1'b1;
            decisions_ref <= 0;
            ones_ref      <= 0;
            length_ref    <= clamp_periods(periods);
            conversions   <= conversions + 1;
            $display("  conversion %0d: %0d ones in %0d decisions", conversions + 1, ones_ref + bs,
                     length_ref);
          end else begin
            decisions_ref <= decisions_ref + 1;
            ones_ref      <= ones_ref + bs;
          end
        end
      end
    end
  end

  // Answer each strobe like the comparator, a few ns after cmp_clk rises
  always @(posedge cmp_clk) begin
    #5;
    if (int_rst) begin
      bs = 1'b1;
    end else begin
      bs = (pattern_index < 40) ? pattern[pattern_index] : 1'b0;
      pattern_index = pattern_index + 1;
    end
  end

  // Record each reported result
  always @(negedge clk) begin
    if (done) begin
      if (reported < RESULTS) begin
        reported_count[reported] = int'(count);
        reported_overrange[reported] = overrange;
      end
      reported = reported + 1;
    end
  end

  task automatic expect_results(input int results);
    checks = checks + 1;
    if (reported != results) begin
      failures = failures + 1;
      $display("  FAIL: %0d results reported, expected %0d", reported, results);
    end
    for (int i = 0; i < results && i < reported; i++) begin
      checks = checks + 1;
      expected_count = int'(EXPECTED_COUNT[8*(RESULTS-1-i)+:8]);
      expected_overrange = EXPECTED_OVERRANGE[RESULTS-1-i];
      if (reported_count[i] != expected_count || reported_overrange[i] !== expected_overrange) begin
        failures = failures + 1;
        $display("  FAIL: result %0d is count %0d overrange %b, expected %0d and %b", i + 1,
                 reported_count[i], reported_overrange[i], expected_count, expected_overrange);
      end
    end
  endtask

  task automatic expect_bit(input string name, input logic actual, input logic expected);
    checks = checks + 1;
    if (actual !== expected) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("  FAIL at %0t: %s = %b, expected %b (slot index %0d)", $time, name, actual,
                 expected, slot_index);
    end
  endtask

  // Compare every output in the middle of each slot
  always @(negedge clk) begin
    if (checking) begin
      outputs = {heat, chop, ph, cmp_clk, int_rst, int_chop, pd, count, done, overrange};
      if ($isunknown(outputs)) begin
        unknown_outputs = unknown_outputs + 1;
        $display("  UNKNOWN output at %0t: %b", $time, outputs);
      end
      if (!awake_ref) begin
        expect_bit("pd", pd, 1'b1);
        expect_bit("heat", heat, 1'b0);
        expect_bit("chop", chop, 1'b0);
        expect_bit("ph", ph, 1'b0);
        expect_bit("cmp_clk", cmp_clk, 1'b0);
        expect_bit("int_rst", int_rst, 1'b1);
      end else begin
        slot = (WAKE_SLOT + slot_index) % 32;
        reference = select_ref ? PHI1_MASK[slot] : PHI0_MASK[slot];
        expect_bit("pd", pd, 1'b0);
        expect_bit("heat", heat, HEAT_MASK[slot]);
        expect_bit("chop", chop, CHOP_MASK[slot]);
        expect_bit("ph", ph, reference ^ CHOP_MASK[slot] ^ int_chop_ref);
        expect_bit("cmp_clk", cmp_clk, STROBE_MASK[slot]);
        expect_bit("int_rst", int_rst, slot_index < SETTLE_SLOTS);
      end
      expect_bit("int_chop", int_chop, int_chop_ref);
      expect_bit("done", done, done_ref);
      expect_bit("overrange", overrange, overrange_ref);
      checks = checks + 1;
      if (int'(count) != count_ref) begin
        failures = failures + 1;
        if (failures <= 20) $display("  FAIL at %0t: count = %0d, expected %0d", $time, count, count_ref);
      end
    end
  end

  task automatic run_slots(input int slots);
    repeat (slots) @(negedge clk);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Conversions of 8: three ones, all ones, all zeros, five ones, then one cut short
    pattern = 40'b10010010_11111111_00000000_01101101_10100011;

    // Reset, and check that no output is unknown from then on
    #100;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    if ($isunknown({heat, chop, ph, cmp_clk, int_rst, int_chop, pd, count, done, overrange})) begin
      unknown_outputs = unknown_outputs + 1;
      $display("  UNKNOWN output during reset");
    end
    run_slots(3);
    rst_n = 1'b1;
    run_slots(10);

    // Wake up and run four conversions
    $display("wake-up with periods = %0d", periods);
    enable = 1'b1;
    run_slots(3 + SETTLE_SLOTS + 4 * 8 * 32 + 1);
    expect_results(4);

    // Cut the fifth conversion after three decisions
    run_slots(3 * 32);
    $display("power-down in the middle of a conversion");
    enable = 1'b0;
    periods = 16'd3;
    run_slots(100);
    expect_results(4);

    // Wake up again with conversions of 3
    $display("wake-up with periods = %0d", periods);
    pattern = {9'b010_000_111, 31'd0};
    pattern_index = 0;
    enable = 1'b1;
    run_slots(3 + SETTLE_SLOTS + 3 * 3 * 32 + 40);
    expect_results(7);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("RESULT %s", (failures == 0 && unknown_outputs == 0 && checks > 0) ? "PASS" : "FAIL");
    $finish;
  end

endmodule
