// Controller testbench around the model

`timescale 1ns / 1ps

module logic_tb;

  localparam real SLOT_NS = 1.0e3 / 3.68;
  localparam int SLOTS = 32;
  localparam int SETTLE_SLOTS = 64;
  localparam int WAKE_SLOT = 5;
  localparam int DECISION_SLOT = 5;
  localparam int SYNC_EDGES = 3;
  localparam int MEAN_PERIODS = 64;
  localparam int SHORT_PERIODS = 8;
  localparam int ODD_PERIODS = 5;
  localparam int RESET_SLOTS = 3;
  localparam int PRINTED_FAILURES = 40;
  localparam real LIMIT_NS = 2.0e7;

  // Slot masks, bit s set when the signal is high in slot s
  localparam logic [31:0] HEAT_MASK = 32'h0000_FFFF;
  localparam logic [31:0] PHI0_MASK = 32'h03FF_FC00;
  localparam logic [31:0] PHI1_MASK = 32'h3FFF_C000;
  localparam logic [31:0] CHOP_MASK = 32'hAAAA_AAAA;
  localparam logic [31:0] STROBE_MASK = 32'h0000_0010;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [15:0] periods = 16'(MEAN_PERIODS);
  logic        bs, bs_model;
  logic        heat, chop, ph, cmp_clk, int_rst, int_chop, pd, done, overrange;
  logic [15:0] count;

  real vdd = 1.2;
  real vddh = 1.2;
  real iref = 9.94e-6;
  real temperature = 25.0;
  real outp, outn, hout, vcm;

  tdsense_ctrl dut (.*);

  tdsense_model model (
      .vdd, .vddh, .iref, .temperature,
      .pd, .heat, .chop, .ph, .cmp_clk, .int_rst, .int_chop,
      .bs(bs_model), .outp, .outn, .hout, .vcm
  );

  always #(SLOT_NS / 2) clk = ~clk;

  int checks = 0;
  int failures = 0;
  string failed_names[$];
  int failed_counts[$];

  // Count the failures of each check by name
  task automatic tally(input string name);
    for (int i = 0; i < failed_names.size(); i++) begin
      if (failed_names[i] == name) begin
        failed_counts[i] = failed_counts[i] + 1;
        return;
      end
    end
    failed_names.push_back(name);
    failed_counts.push_back(1);
  endtask

  task automatic check(input string name, input logic pass, input string detail);
    checks++;
    if (pass !== 1'b1) begin
      failures++;
      tally(name);
      if (failures <= PRINTED_FAILURES) $display("FAIL %s at %0t: %s", name, $realtime, detail);
    end
  endtask

  // Reference state, kept from the outputs' own edges
  logic        checking = 1'b0;
  logic        awake = 1'b0;
  int          slot;
  int          awake_slots;
  logic        select;
  logic        int_chop_expected;
  int          length;
  int          decisions;
  int          ones;
  int          count_expected;
  logic        overrange_expected;
  logic        bs_at_edge;
  int          edges_since_enable = 0;
  int          edges_since_disable = 0;
  int          conversions_done = 0;
  int          last_count;
  logic        last_overrange;
  logic        first_period;
  logic        first_of_wake;

  // Answer the strobes from the bench for the overrange counts: the first forced_ones decisions of
  // each conversion are ones, the rest zeros
  logic forcing = 1'b0;
  int   forced_ones = 0;
  assign bs = forcing ? (decisions < forced_ones) : bs_model;

  // Sample bs and count edges before the controller acts on them. A reset restarts the count of a
  // held enable, because it clears the synchroniser.
  always @(posedge clk) begin
    bs_at_edge <= bs;
    edges_since_enable <= (enable && rst_n) ? edges_since_enable + 1 : 0;
    edges_since_disable <= !enable ? edges_since_disable + 1 : 0;
  end

  task automatic check_reset_drives();
    check("reset_drives", {pd, int_rst, heat, chop, ph, cmp_clk, int_chop} === 7'b1100000,
          $sformatf("pd int_rst heat chop ph cmp_clk int_chop = %b in reset",
                    {pd, int_rst, heat, chop, ph, cmp_clk, int_chop}));
  endtask

  function automatic logic reference(input logic use_phi1, input int at_slot);
    return use_phi1 ? PHI1_MASK[at_slot] : PHI0_MASK[at_slot];
  endfunction

  // Follow the slot grid and compare every output in the middle of each slot
  always @(negedge clk) begin
    if (rst_n !== 1'b1) begin
      awake = 1'b0;
      check_reset_drives();
    end else if (checking) begin
      if (pd === 1'b1) begin
        if (awake) check("sleep_pd_delay", edges_since_disable == SYNC_EDGES,
                         $sformatf("pd rose %0d edges after enable fell", edges_since_disable));
        awake = 1'b0;
        check("drives_low_in_pd", {heat, chop, ph, cmp_clk, int_chop} === 5'b0,
              $sformatf("heat chop ph cmp_clk int_chop = %b", {heat, chop, ph, cmp_clk, int_chop}));
        check("int_rst_in_pd", int_rst === 1'b1, "int_rst low in power-down");
        check("done_in_pd", done === 1'b0, "done in power-down");
      end else begin
        if (!awake) begin
          check("wake_pd_delay", edges_since_enable == SYNC_EDGES,
                $sformatf("pd fell %0d edges after enable rose", edges_since_enable));
          awake = 1'b1;
          slot = WAKE_SLOT;
          awake_slots = 0;
          select = 1'b0;
          int_chop_expected = 1'b0;
          decisions = 0;
          ones = 0;
          first_period = 1'b0;
          first_of_wake = 1'b0;
        end else begin
          slot = (slot + 1) % SLOTS;
          awake_slots++;
        end

        // Release, and the decision taken on the edge that started this slot
        if (slot == DECISION_SLOT && awake_slots == SETTLE_SLOTS) begin
          length = (periods == 0) ? 1 : int'(periods);
          first_period = 1'b1;
          first_of_wake = 1'b1;
        end else if (slot == DECISION_SLOT && awake_slots > SETTLE_SLOTS) begin
          decisions++;
          ones += int'(bs_at_edge);
          select = bs_at_edge;
          first_period = 1'b0;
          first_of_wake = 1'b0;
          if (decisions == length) begin
            count_expected = ones;
            overrange_expected = (ones == 0) || (ones == length);
            check("overrange_value", overrange === overrange_expected,
                  $sformatf("overrange %b with %0d ones in %0d", overrange, ones, length));
            int_chop_expected = 1'b0;
            decisions = 0;
            ones = 0;
            length = (periods == 0) ? 1 : int'(periods);
            first_period = 1'b1;
            check("done_pulse", done === 1'b1, "no done after the last decision");
            check("count_value", count === 16'(count_expected),
                  $sformatf("count %0d, expected %0d ones", count, count_expected));
            conversions_done++;
            last_count = int'(count);
            last_overrange = overrange;
          end else begin
            int_chop_expected = !int_chop_expected;
            check("done_pulse", done === 1'b0, "done before the last decision");
          end
        end else begin
          check("done_pulse", done === 1'b0, "done outside a decision slot");
        end

        check("int_rst_slots", int_rst === (awake_slots < SETTLE_SLOTS),
              $sformatf("int_rst %b after %0d slots awake", int_rst, awake_slots));
        check("heat_slot", heat === HEAT_MASK[slot], $sformatf("heat %b in slot %0d", heat, slot));
        check("chop_slot", chop === CHOP_MASK[slot], $sformatf("chop %b in slot %0d", chop, slot));
        check("cmp_clk_slot", cmp_clk === STROBE_MASK[slot],
              $sformatf("cmp_clk %b in slot %0d", cmp_clk, slot));
        if (awake_slots < SETTLE_SLOTS) begin
          check("int_chop_in_reset", int_chop === 1'b0, "int_chop high during int_rst");
        end else if (first_period) begin
          check("int_chop_start", int_chop === 1'b0,
                $sformatf("int_chop high in the first period of a conversion (slot %0d)", slot));
        end else begin
          check("int_chop_toggle", int_chop === int_chop_expected,
                $sformatf("int_chop %b, expected %b in slot %0d", int_chop, int_chop_expected, slot));
        end
        if (first_of_wake) begin
          check("first_period_phi0", (ph ^ chop ^ int_chop) === PHI0_MASK[slot],
                $sformatf("reference %b in slot %0d", ph ^ chop ^ int_chop, slot));
        end
        check("ph_slot", ph === (reference(select, slot) ^ CHOP_MASK[slot] ^ int_chop_expected),
              $sformatf("ph %b in slot %0d with last bit %b and int_chop %b", ph, slot, select,
                        int_chop_expected));
      end
    end
  end

  task automatic run_slots(input int slots);
    repeat (slots) @(negedge clk);
  endtask

  task automatic power_down();
    enable = 1'b0;
    run_slots(SYNC_EDGES + 2);
  endtask

  // Wake up and wait for a number of reported conversions, bounded by slots
  task automatic convert(input int results, input int slots);
    int target;
    target = conversions_done + results;
    enable = 1'b1;
    for (int i = 0; i < slots && conversions_done < target; i++) @(negedge clk);
    check("conversion_reported", conversions_done == target,
          $sformatf("%0d of %0d conversions reported", results - (target - conversions_done), results));
  endtask

  // Compare the count with the analytic mean
  task automatic mean_check(input string name, input real celsius, input real mean);
    real expected;
    power_down();
    temperature = celsius;
    periods = 16'(MEAN_PERIODS);
    convert(1, SETTLE_SLOTS + (MEAN_PERIODS + 2) * SLOTS);
    expected = mean * MEAN_PERIODS;
    $display("  %0.1f C: count %0d of %0d, analytic %0.2f", celsius, last_count, MEAN_PERIODS,
             expected);
    check(name, (last_count >= expected - 1.0) && (last_count <= expected + 1.0),
          $sformatf("count %0d against %0.2f at %0.1f C", last_count, expected, celsius));
  endtask

  real mean_cold, mean_room, mean_hot;
  realtime pd_fell, int_rst_fell, done_rose;

  // Time the first edges of a wake-up
  always @(negedge pd) if (pd_fell < 0.0) pd_fell = $realtime;
  always @(negedge int_rst) if (int_rst_fell < 0.0) int_rst_fell = $realtime;
  always @(posedge done) if (done_rose < 0.0) done_rose = $realtime;
  int held_count;
  int held_conversions;
  int forced_counts[4] = '{1, ODD_PERIODS - 1, ODD_PERIODS, 0};

  initial begin
    $timeformat(-9, 1, " ns", 12);
    if (!$value$plusargs("mean_cold=%f", mean_cold) || !$value$plusargs("mean_room=%f", mean_room) ||
        !$value$plusargs("mean_hot=%f", mean_hot)) begin
      $display("ERROR: +mean_cold, +mean_room and +mean_hot are needed");
      $finish;
    end

    // Reset from unknown registers
    run_slots(1);
    rst_n = 1'b0;
    run_slots(RESET_SLOTS);
    rst_n = 1'b1;
    run_slots(4);
    checking = 1'b1;

    // Wake-up timing
    $display("wake-up at 25 C with periods = %0d", SHORT_PERIODS);
    periods = 16'(SHORT_PERIODS);
    pd_fell = -1.0;
    int_rst_fell = -1.0;
    done_rose = -1.0;
    enable = 1'b1;
    run_slots(SYNC_EDGES + SETTLE_SLOTS + SHORT_PERIODS * SLOTS + 4);
    check("wake_pd_fell", pd_fell >= 0.0, "pd did not fall");
    check("wake_int_rst_slots",
          int_rst_fell >= 0.0 && $rtoi((int_rst_fell - pd_fell) / SLOT_NS + 0.5) == SETTLE_SLOTS,
          $sformatf("int_rst held %0.2f slots", (int_rst_fell - pd_fell) / SLOT_NS));
    check("first_decision",
          done_rose >= 0.0 && $rtoi((done_rose - int_rst_fell) / SLOT_NS + 0.5) == SHORT_PERIODS * SLOTS,
          $sformatf("first done %0.2f slots after int_rst fell", (done_rose - int_rst_fell) / SLOT_NS));
    run_slots(SLOTS * SHORT_PERIODS);

    // Cut a conversion after three decisions
    $display("power-down in the middle of a conversion");
    held_count = int'(count);
    held_conversions = conversions_done;
    run_slots(3 * SLOTS);
    power_down();
    run_slots(SLOTS * SHORT_PERIODS);
    check("cut_count_held", int'(count) == held_count && conversions_done == held_conversions,
          $sformatf("count %0d after the cut, %0d before", count, held_count));
    check("cut_no_done", conversions_done == held_conversions, "a cut conversion was reported");

    // periods = 0 runs conversions of one period
    $display("conversions with periods = 0");
    periods = 16'd0;
    convert(4, SETTLE_SLOTS + 6 * SLOTS);
    check("periods_zero", last_overrange === 1'b1 && last_count <= 1,
          $sformatf("count %0d overrange %b with periods = 0", last_count, last_overrange));

    // Counts against the analytic mean
    $display("conversions of %0d periods against the analytic mean", MEAN_PERIODS);
    mean_check("count_mean_cold", -40.0, mean_cold);
    mean_check("count_mean_room", 25.0, mean_room);
    mean_check("count_mean_hot", 125.0, mean_hot);

    // Overrange at 0 and N ones but not at 1 or N - 1, in back-to-back conversions
    $display("overrange with 0, 1, %0d and %0d ones in %0d periods", ODD_PERIODS - 1, ODD_PERIODS,
             ODD_PERIODS);
    power_down();
    periods = 16'(ODD_PERIODS);
    forcing = 1'b1;
    forced_ones = 0;
    convert(1, SETTLE_SLOTS + 2 * ODD_PERIODS * SLOTS);
    foreach (forced_counts[i]) begin
      forced_ones = forced_counts[i];
      convert(1, 2 * ODD_PERIODS * SLOTS);
      $display("  %0d ones forced: count %0d, overrange %b", forced_ones, last_count, last_overrange);
      check("overrange_count", last_count == forced_ones,
            $sformatf("count %0d with %0d ones forced", last_count, forced_ones));
      check("overrange_flag",
            last_overrange === (forced_ones == 0 || forced_ones == ODD_PERIODS),
            $sformatf("overrange %b with %0d ones in %0d", last_overrange, forced_ones, ODD_PERIODS));
    end

    // Reset with the heater on in a running conversion, enable held
    $display("reset in a running conversion");
    wait (heat === 1'b1);
    @(negedge clk);
    #(SLOT_NS / 4);
    rst_n = 1'b0;
    #1;
    check_reset_drives();
    run_slots(RESET_SLOTS);
    rst_n = 1'b1;
    convert(1, SYNC_EDGES + SETTLE_SLOTS + 2 * ODD_PERIODS * SLOTS);
    forcing = 1'b0;
    power_down();

    for (int i = 0; i < failed_names.size(); i++)
      $display("check %s failed %0d times", failed_names[i], failed_counts[i]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(LIMIT_NS);
    $display("ERROR: no result after %0.0f ns", LIMIT_NS);
    $finish;
  end

endmodule
