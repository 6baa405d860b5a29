// tdsense conversion controller

`timescale 1ns / 1ps

module tdsense_ctrl #(
    parameter int SETTLE_SLOTS = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] periods,
    input  logic        bs,
    output logic        heat,
    output logic        chop,
    output logic        ph,
    output logic        cmp_clk,
    output logic        int_rst,
    output logic        int_chop,
    output logic        pd,
    output logic [15:0] count,
    output logic        done,
    output logic        overrange
);

  // Timing table in slots of a heater period (32 cycles of clk)
  localparam int HEAT_FIRST = 0;
  localparam int HEAT_LAST = 15;
  localparam int PHI0_FIRST = 10;
  localparam int PHI0_LAST = 25;
  localparam int PHI1_FIRST = 14;
  localparam int PHI1_LAST = 29;
  localparam int STROBE_SLOT = 4;
  localparam int DECISION_SLOT = 5;

  // Start the slot counter SETTLE_SLOTS before a slot 5 on wake-up, so that int_rst falls exactly
  // SETTLE_SLOTS later and at the start of a slot 5.
  localparam int WAKE_SLOT = (DECISION_SLOT - SETTLE_SLOTS % 32 + 32) % 32;

  function automatic logic in_slots(input int slot, input int first, input int last);
    in_slots = (slot >= first) && (slot <= last);
  endfunction

  function automatic logic reference(input logic select, input int slot);
    reference = select ? in_slots(slot, PHI1_FIRST, PHI1_LAST)
                       : in_slots(slot, PHI0_FIRST, PHI0_LAST);
  endfunction

  logic [1:0]  enable_sync;
  logic [4:0]  slot;
  logic [6:0]  settle;
  logic        select;
  logic [15:0] length;
  logic [15:0] decisions;
  logic [15:0] ones;

  logic        awake;
  logic [4:0]  slot_next;
  logic [6:0]  settle_next;
  logic        decision_edge;
  logic        release_edge;
  logic        counted;
  logic        select_next;
  logic        int_chop_next;
  logic [15:0] decisions_next;
  logic [15:0] ones_next;
  logic [15:0] periods_clamped;

  // Synchronise enable to clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], enable};
  end

  assign awake = enable_sync[1];

  // Advance the slot and settling counters
  assign slot_next = pd ? 5'(WAKE_SLOT) : slot + 5'd1;
  assign settle_next = pd ? 7'd0 : (settle == 7'(SETTLE_SLOTS)) ? settle : settle + 7'd1;

  // Decide which edges take a decision
  assign decision_edge = !pd && (slot_next == 5'(DECISION_SLOT));
  assign release_edge = int_rst && decision_edge && (settle_next == 7'(SETTLE_SLOTS));
  assign counted = decision_edge && !int_rst;

  // Keep phi0 until the first counted decision, then follow the last bit
  assign select_next = int_rst ? 1'b0 : counted ? bs : select;

  // Swap the integrator's first stage and the demodulator's outputs once a period, at the selection
  // slot after the strobe. int_chop stays low during int_rst and restarts low with each conversion, so
  // that every conversion sees the same sequence, and ph is inverted with it to keep the signal's sign.
  assign int_chop_next = int_rst ? 1'b0
                       : counted ? ((decisions_next == length) ? 1'b0 : !int_chop)
                       : int_chop;

  // Count the decisions of the running conversion
  assign decisions_next = decisions + 16'd1;
  assign ones_next = ones + {15'd0, bs};

  // Read periods = 0 as one period, so that every conversion ends. Such a conversion always reports
  // overrange, with a count of 0 or 1.
  assign periods_clamped = (periods == 16'd0) ? 16'd1 : periods;

  // Sequence power-down, wake-up and conversions
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd        <= 1'b1;
      int_rst   <= 1'b1;
      int_chop  <= 1'b0;
      heat      <= 1'b0;
      chop      <= 1'b0;
      ph        <= 1'b0;
      cmp_clk   <= 1'b0;
      slot      <= 5'(WAKE_SLOT);
      settle    <= 7'd0;
      select    <= 1'b0;
      length    <= 16'd1;
      decisions <= 16'd0;
      ones      <= 16'd0;
      count     <= 16'd0;
      done      <= 1'b0;
      overrange <= 1'b0;
    end else if (!awake) begin
      // Hold every drive still and discard a running conversion
      pd        <= 1'b1;
      int_rst   <= 1'b1;
      int_chop  <= 1'b0;
      heat      <= 1'b0;
      chop      <= 1'b0;
      ph        <= 1'b0;
      cmp_clk   <= 1'b0;
      slot      <= 5'(WAKE_SLOT);
      settle    <= 7'd0;
      select    <= 1'b0;
      decisions <= 16'd0;
      ones      <= 16'd0;
      done      <= 1'b0;
    end else begin
      pd     <= 1'b0;
      slot   <= slot_next;
      settle <= settle_next;
      select <= select_next;

      // Register every drive from the slot that starts on this edge
      heat    <= in_slots(slot_next, HEAT_FIRST, HEAT_LAST);
      chop    <= slot_next[0];
      ph      <= reference(select_next, slot_next) ^ slot_next[0] ^ int_chop_next;
      cmp_clk <= (slot_next == 5'(STROBE_SLOT));

      int_chop <= int_chop_next;

      // Release the integrator on a slot 5 once it has settled
      if (release_edge) begin
        int_rst <= 1'b0;
        length  <= periods_clamped;
      end

      // Report after the last decision of a conversion. count and overrange then hold until the next
      // report, through power-down too, and a conversion cut by power-down reports nothing.
      done <= 1'b0;
      if (counted) begin
        if (decisions_next == length) begin
          count     <= ones_next;
          overrange <= (ones_next == 16'd0) || (ones_next == length);
          done      <= 1'b1;
          decisions <= 16'd0;
          ones      <= 16'd0;
          length    <= periods_clamped;
        end else begin
          decisions <= decisions_next;
          ones      <= ones_next;
        end
      end
    end
  end

endmodule
