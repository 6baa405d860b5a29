// Controller wrapper for ngspice d_cosim

`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, because a simulator bridge may reorder
// separate ports. The first node of each vector in the d_cosim instance is its left bit.
module tdsense_ctrl_cosim #(
    parameter int PERIODS = 72,
    parameter int SETTLE_SLOTS = 64
) (
    input  logic [3:0] in_vec,
    output logic [7:0] out_vec
);

  logic [3:0]  in_known = 4'b0000;
  logic [15:0] count;
  logic        overrange;

  // Hold each input at its last known level. An adc_bridge reports a level inside its threshold
  // band as unknown, and 0 -> x -> 1 on clk would count as two rising edges.
  always @(in_vec) begin
    for (int i = 0; i < 4; i++) begin
      if (in_vec[i] === 1'b0 || in_vec[i] === 1'b1) in_known[i] = in_vec[i];
    end
  end

  tdsense_ctrl #(
      .SETTLE_SLOTS(SETTLE_SLOTS)
  ) ctrl (
      .clk      (in_known[3]),
      .rst_n    (in_known[2]),
      .enable   (in_known[1]),
      .periods  (16'(PERIODS)),
      .bs       (in_known[0]),
      .heat     (out_vec[7]),
      .chop     (out_vec[6]),
      .ph       (out_vec[5]),
      .cmp_clk  (out_vec[4]),
      .int_rst  (out_vec[3]),
      .int_chop (out_vec[2]),
      .pd       (out_vec[1]),
      .count    (count),
      .done     (out_vec[0]),
      .overrange(overrange)
  );

endmodule
