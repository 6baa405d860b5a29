// tdsense model conversion testbench

`timescale 1ns / 1ps

// Plusargs: +periods=N counted decisions (64), +lead_in=N (1), +temperature=C (25), +vdd=V (1.2),
// +vddh=V (1.2), +iref=A (PTAT, 10 uA at 300 K), +bits=FILE for the bitstream, +strobe_volts=FILE for
// outp - outn as each counted strobe rises, and the model's own +model_params=FILE and +noise_seed=N.
module model_tb;

  localparam real CLOCK_PERIOD_NS = 1.0e9 / 3.68e6;

  logic        clk = 0;
  logic        rst_n = 0;
  logic        enable = 0;
  logic [15:0] length;
  logic        heat, chop, ph, cmp_clk, int_rst, int_chop, pd, done, overrange, bs;
  logic [15:0] count;
  real         vdd = 1.2, vddh = 1.2, iref, temperature = 25.0;
  real         outp, outn, hout, vcm;

  int periods = 64;
  int lead_in = 1;
  int strobes = 0;
  int ones = 0;
  int file = 0;
  int volts_file = 0;
  string bits_path;
  string volts_path;

  // Settings from the command line
  initial begin
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("lead_in=%d", lead_in));
    void'($value$plusargs("temperature=%g", temperature));
    void'($value$plusargs("vdd=%g", vdd));
    void'($value$plusargs("vddh=%g", vddh));
    iref = 10e-6 * (temperature + 273.15) / 300.0;
    void'($value$plusargs("iref=%g", iref));
    if (periods < 1 || lead_in < 1) $fatal(1, "model_tb: periods and lead_in must be positive");
    if ($value$plusargs("bits=%s", bits_path)) begin
      file = $fopen(bits_path, "w");
      if (file == 0) $fatal(1, "model_tb: cannot write %s", bits_path);
    end
    if ($value$plusargs("strobe_volts=%s", volts_path)) begin
      volts_file = $fopen(volts_path, "w");
      if (volts_file == 0) $fatal(1, "model_tb: cannot write %s", volts_path);
    end
  end

  // Ask for more decisions than are counted, so that no conversion ends within the run when it fits
  assign length = (lead_in + periods + 4 > 65535) ? 16'd65535 : 16'(lead_in + periods + 4);

  tdsense_ctrl ctrl (
      .clk, .rst_n, .enable, .periods(length), .bs, .heat, .chop, .ph, .cmp_clk, .int_rst, .int_chop,
      .pd, .count, .done, .overrange
  );

  tdsense_model dut (
      .vdd, .vddh, .iref, .temperature, .pd, .heat, .chop, .ph, .cmp_clk, .int_rst, .int_chop, .bs,
      .outp, .outn, .hout, .vcm
  );

  // Clock, reset and enable
  always #(CLOCK_PERIOD_NS / 2) clk = !clk;

  initial begin
    #(CLOCK_PERIOD_NS * 1.5) rst_n = 1;
    #(CLOCK_PERIOD_NS) enable = 1;
  end

  // Mark each strobe that rises after the release, and record the integrator as each counted one rises.
  // The last strobe of the reset ends on the clock edge that releases int_rst, so int_rst alone, read
  // as a strobe ends, would count it.
  logic released_strobe = 1'b0;
  always @(posedge cmp_clk) begin
    released_strobe = !int_rst;
    if (released_strobe && volts_file != 0 && strobes >= lead_in) $fwrite(volts_file, "%.9e\n", outp - outn);
  end

  // Take each decision as the strobe ends, counting from the first strobe after the release
  always @(negedge cmp_clk) begin
    if (released_strobe) begin
      strobes++;
      if (strobes > lead_in) begin
        ones += bs;
        if (file != 0) $fwrite(file, "%0d", bs);
        if (strobes % 1000 == 0) $display("model_tb: %0d of %0d decisions", strobes - lead_in, periods);
        if (strobes == lead_in + periods) begin
          if (file != 0) begin
            $fwrite(file, "\n");
            $fclose(file);
          end
          if (volts_file != 0) $fclose(volts_file);
          $display("periods = %0d", periods);
          $display("ones = %0d", ones);
          $display("bitstream_mean = %.6f", real'(ones) / periods);
          $finish;
        end
      end
    end
  end

endmodule
