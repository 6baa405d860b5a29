// tdsense real-number model

`timescale 1ns / 1ps

module tdsense_model (
    input  real  vdd,          // V
    input  real  vddh,         // V
    input  real  iref,         // A, into the macro
    input  real  temperature,  // die temperature, C
    input  logic pd, heat, chop, ph, cmp_clk, int_rst, int_chop,
    output logic bs,
    output real  outp, outn,   // integrator outputs, V
    output real  hout, vcm     // heater terminal and thermopile common mode, V
);

  // Parameters, read at time 0 from +model_params=FILE: one `name value` a line, # starts a comment,
  // SI units unless the name says otherwise, and an unknown name or a malformed line is fatal. Noise is
  // seeded by +noise_seed=N (1 by default). The defaults are the tt values that the model bench took
  // from the block runs (signoff sim signoff/tdsense.toml model --corner tt, on commit 53c1e04).
  //
  // | name                  | tt value   | meaning                                                          |
  // |-----------------------|------------|------------------------------------------------------------------|
  // | distance_m            | 12e-6      | heater to thermopile                                             |
  // | diffusivity_m2s       | 0.88e-4    | diffusivity of silicon at 300 K                                  |
  // | diffusivity_exponent  | -1.8       | D follows T^exponent                                             |
  // | harmonics             | 99         | last odd harmonic of the heater wave                             |
  // | heater_ohm            | 288        | heater resistance                                                |
  // | heater_share          | 0.971      | heater power as a share of vddh^2/R while heat is high           |
  // | sensitivity_v_per_w   | 0.4092     | thermopile volts per watt at the heater (fitted)                 |
  // | line_dc_share         | 0.96       | share of the mean heater power that reaches the thermopile      |
  // | extra_lag_deg         | -0.0020    | lag at 115 kHz beyond the gm terms, a delay (fitted)             |
  // | thermopile_ohm        | 7100       | thermopile resistance, for its thermal noise                     |
  // | gm1_s .. gm7_s        | 684.7e-6   | folded transconductance at heater harmonics 1, 3, 5 and 7        |
  // | gm1_lag_deg .. 7      | 0.090 ..   | its phase lag there; later harmonics take the 7th's terms        |
  // | gm_offset_v           | 0          | transconductor input offset, after the input chopper             |
  // | iref_nominal_a        | 9.938e-6   | iref of the gm terms; gm follows iref in proportion              |
  // | c_int_f               | 20.07e-12  | integrating capacitor of each side                               |
  // | int_gain_db           | 95.25      | integrator DC gain                                               |
  // | vg_conductance_s      | 4.903e-6   | conductance of the core at each virtual ground                   |
  // | int_swing_v           | 0.8460     | differential output limit of either sign                         |
  // | int_offset_a          | -7.683e-9  | integrator error current whose sign follows int_chop             |
  // | int_error_a           | 92.96e-12  | integrator error current that int_chop does not swap             |
  // | cmp_offset_v          | 0          | comparator offset at its own inputs (outn - outp)                |
  // | vn_nv                 | 7.203      | readout input noise at 115 kHz, nV/rtHz (estimate from .noise)   |
  // | noise_readout         | 1          | 1 adds the readout noise                                         |
  // | noise_thermopile      | 1          | 1 adds the thermopile's thermal noise                            |
  // | vcm_v                 | 0.3372     | thermopile common mode from the bias                             |
  // | table_steps           | 16         | steps a slot in the signal table                                 |

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int SLOTS = 32;
  localparam int MAX_STEPS = 64;
  localparam real NOMINAL_PERIOD_NS = 1.0e9 * SLOTS / 3.68e6;
  localparam int GM_TERMS = 4;

  // Sensor
  real distance_m = 12e-6;
  real diffusivity_m2s = 0.88e-4;
  real diffusivity_exponent = -1.8;
  real harmonics = 99;
  real heater_ohm = 288;
  real heater_share = 0.971;
  real sensitivity_v_per_w = 0.409220785;
  real line_dc_share = 0.96;
  real extra_lag_deg = -0.00203315831;
  real thermopile_ohm = 7100;

  // Transconductor
  real gm_s[GM_TERMS] = '{684.71584e-6, 684.721739e-6, 684.733629e-6, 684.751671e-6};
  real gm_lag_deg[GM_TERMS] = '{0.0897493557, 0.269265251, 0.44883518, 0.62850284};
  real gm_offset_v = 0;
  real iref_nominal_a = 9.93833333e-6;

  // Integrator and comparator
  real c_int_f = 20.0659693e-12;
  real int_gain_db = 95.2513997;
  real vg_conductance_s = 4.90305542e-6;
  real int_swing_v = 0.846004529;
  real int_offset_a = -7.68307471e-9;
  real int_error_a = 92.9572913e-12;
  real cmp_offset_v = 0;

  // Noise and bias
  real vn_nv = 7.20262644;
  real noise_readout = 1;
  real noise_thermopile = 1;
  real vcm_v = 0.337233569;
  real table_steps = 16;
  integer noise_seed = 1;

  // Signal table over one heater period, cumulative charge in C at each grid point
  real signal_table[0:SLOTS*MAX_STEPS];
  real table_period_ns = 0;
  real table_temperature = -1000;
  real table_iref = -1;
  real table_vddh = -1;
  int  table_points = 0;
  real dc_current_a = 0;

  // Integrator state
  real vdiff = 0;
  real t_last = 0;
  real heat_rise_ns = -1;
  real period_ns = NOMINAL_PERIOD_NS;
  bit  heating = 0;
  logic pd_held = 1, heat_held = 0, chop_held = 0, ph_held = 0, int_rst_held = 1, int_chop_held = 0;

  // Read one parameter line
  task automatic apply(input string name, input real value, input int line_number);
    if (name == "distance_m") distance_m = value;
    else if (name == "diffusivity_m2s") diffusivity_m2s = value;
    else if (name == "diffusivity_exponent") diffusivity_exponent = value;
    else if (name == "harmonics") harmonics = value;
    else if (name == "heater_ohm") heater_ohm = value;
    else if (name == "heater_share") heater_share = value;
    else if (name == "sensitivity_v_per_w") sensitivity_v_per_w = value;
    else if (name == "line_dc_share") line_dc_share = value;
    else if (name == "extra_lag_deg") extra_lag_deg = value;
    else if (name == "thermopile_ohm") thermopile_ohm = value;
    else if (name == "gm1_s") gm_s[0] = value;
    else if (name == "gm3_s") gm_s[1] = value;
    else if (name == "gm5_s") gm_s[2] = value;
    else if (name == "gm7_s") gm_s[3] = value;
    else if (name == "gm1_lag_deg") gm_lag_deg[0] = value;
    else if (name == "gm3_lag_deg") gm_lag_deg[1] = value;
    else if (name == "gm5_lag_deg") gm_lag_deg[2] = value;
    else if (name == "gm7_lag_deg") gm_lag_deg[3] = value;
    else if (name == "gm_offset_v") gm_offset_v = value;
    else if (name == "iref_nominal_a") iref_nominal_a = value;
    else if (name == "c_int_f") c_int_f = value;
    else if (name == "int_gain_db") int_gain_db = value;
    else if (name == "vg_conductance_s") vg_conductance_s = value;
    else if (name == "int_swing_v") int_swing_v = value;
    else if (name == "int_offset_a") int_offset_a = value;
    else if (name == "int_error_a") int_error_a = value;
    else if (name == "cmp_offset_v") cmp_offset_v = value;
    else if (name == "vn_nv") vn_nv = value;
    else if (name == "noise_readout") noise_readout = value;
    else if (name == "noise_thermopile") noise_thermopile = value;
    else if (name == "vcm_v") vcm_v = value;
    else if (name == "table_steps") table_steps = value;
    else $fatal(1, "tdsense_model: line %0d names no parameter: %s", line_number, name);
  endtask

  // Read the parameter file
  task automatic read_parameters(input string path);
    int file, line_number, fields, cut;
    string line, name, rest;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tdsense_model: cannot open %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;

      // Drop the comment and skip blank lines
      cut = line.len();
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" && cut == line.len()) cut = i;
      line = line.substr(0, cut - 1);
      name = "";
      rest = "";
      fields = $sscanf(line, "%s %g %s", name, value, rest);
      if (name == "") continue;
      if (fields != 2) $fatal(1, "tdsense_model: %s line %0d is not `name value`: %s", path, line_number, line);
      apply(name, value, line_number);
    end
    $fclose(file);
  endtask

  // Check the values that would break the arithmetic
  task automatic check_parameters();
    if (!(harmonics >= 1 && harmonics <= 999)) $fatal(1, "tdsense_model: harmonics %g out of 1 to 999", harmonics);
    if (!(table_steps >= 1 && table_steps <= MAX_STEPS))
      $fatal(1, "tdsense_model: table_steps %g out of 1 to %0d", table_steps, MAX_STEPS);
    if (!(c_int_f > 0 && heater_ohm > 0 && diffusivity_m2s > 0 && distance_m > 0 && iref_nominal_a > 0))
      $fatal(1, "tdsense_model: c_int_f, heater_ohm, diffusivity_m2s, distance_m and iref_nominal_a must be positive");
    if (!(int_swing_v > 0)) $fatal(1, "tdsense_model: int_swing_v must be positive");
  endtask

  initial begin
    string path;
    if ($value$plusargs("model_params=%s", path)) read_parameters(path);
    if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 1;
    check_parameters();
    bs = 1'b0;
  end

  // Heat wave lag a = r sqrt(pi f / D)
  function automatic real lag_rad(input real celsius, input real period_s);
    real diffusivity;
    diffusivity = diffusivity_m2s * $pow((celsius + 273.15) / 300.0, diffusivity_exponent);
    return distance_m * $sqrt(PI / (period_s * diffusivity));
  endfunction

  // gm term k of harmonic n: the measured ones, then the last
  function automatic int gm_index(input int n);
    int k;
    k = (n - 1) / 2;
    return (k < GM_TERMS) ? k : GM_TERMS - 1;
  endfunction

  // Build the signal table for this temperature, period and drive
  task automatic build_table();
    real period_s, omega, a, power, scale, bias_share, lag, amplitude, phase, x;
    int steps;
    period_s = period_ns * 1e-9;
    omega = 2.0 * PI / period_s;
    a = lag_rad(temperature, period_s);
    power = heater_share * vddh * vddh / heater_ohm;
    bias_share = iref / iref_nominal_a;
    steps = $rtoi(table_steps);
    table_points = SLOTS * steps;

    // Square heater power of peak `power`: odd harmonic n has 2 power / (pi n), and the line gives
    // exp(-sqrt(n) a) with a lag of sqrt(n) a
    for (int i = 0; i <= table_points; i++) signal_table[i] = 0.0;
    for (int n = 1; n <= $rtoi(harmonics); n += 2) begin
      scale = $sqrt(n) * a;
      amplitude = sensitivity_v_per_w * 2.0 * power / (PI * n) * $exp(-scale)
                  * gm_s[gm_index(n)] * bias_share;
      lag = scale + (gm_lag_deg[gm_index(n)] + n * extra_lag_deg) * PI / 180.0;
      for (int i = 0; i <= table_points; i++) begin
        phase = n * omega * period_s * i / table_points;
        x = amplitude / (n * omega) * ($cos(-lag) - $cos(phase - lag));
        signal_table[i] += x;
      end
    end

    // Thermopile DC term from the mean heater power
    dc_current_a = sensitivity_v_per_w * line_dc_share * power / 2.0 * gm_s[0] * bias_share;

    table_period_ns = period_ns;
    table_temperature = temperature;
    table_iref = iref;
    table_vddh = vddh;
  endtask

  // Cumulative signal charge at t_ns, counted from the last heat rising edge
  function automatic real cumulative(input real t_ns);
    real phase, position, fraction;
    int whole, index;
    phase = (t_ns - heat_rise_ns) / period_ns;
    whole = $floor(phase);
    position = (phase - whole) * table_points;
    index = $floor(position);
    if (index >= table_points) index = table_points - 1;
    fraction = position - index;
    return whole * signal_table[table_points] + signal_table[index] + fraction * (signal_table[index + 1] - signal_table[index]);
  endfunction

  // Gaussian sample of unit variance
  function automatic real gaussian();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // Integrate from t_last to now with the levels held since then
  task automatic advance();
    real now, span, charge, sign_signal, sign_offset, sign_int, density, tau;
    now = $realtime;
    span = (now - t_last) * 1e-9;
    if (span > 0) begin
      if (int_rst_held || pd_held) vdiff = 0.0;
      else begin
        // Demodulation signs: chop undoes the input chopper and int_chop the integrator swap
        sign_signal = (ph_held ^ chop_held ^ int_chop_held) ? 1.0 : -1.0;
        sign_offset = (ph_held ^ int_chop_held) ? 1.0 : -1.0;
        sign_int = int_chop_held ? 1.0 : -1.0;
        charge = 0.0;

        // Stop the heat wave once heat has not risen for a period and a half
        if (heating && (now - heat_rise_ns) > 1.5 * period_ns) heating = 0;
        if (heating) begin
          // Rebuild only on a real change, because the measured period moves by picoseconds
          if (temperature != table_temperature || iref != table_iref || vddh != table_vddh
              || period_ns - table_period_ns > 0.01 || table_period_ns - period_ns > 0.01)
            build_table();
          charge += sign_signal * (cumulative(now) - cumulative(t_last) + dc_current_a * span);
        end

        // Input noise integrated over the span, white at the folded density
        density = 0.0;
        if (noise_readout != 0) density += (vn_nv * 1e-9) ** 2;
        if (noise_thermopile != 0) density += 4.0 * BOLTZMANN * (temperature + 273.15) * thermopile_ohm;
        if (density > 0)
          charge += sign_signal * gm_s[0] * iref / iref_nominal_a * $sqrt(density * span / 2.0) * gaussian();

        // Offsets of the transconductor and the integrator
        charge += sign_offset * gm_s[0] * iref / iref_nominal_a * gm_offset_v * span;
        charge += (sign_int * int_offset_a + int_error_a) * span;

        // Leak through the finite gain, then the swing limit
        tau = c_int_f * $pow(10.0, int_gain_db / 20.0) / vg_conductance_s;
        vdiff = vdiff * $exp(-span / tau) - 2.0 * charge / c_int_f;
        if (vdiff > int_swing_v) vdiff = int_swing_v;
        if (vdiff < -int_swing_v) vdiff = -int_swing_v;
      end
    end
    t_last = now;
    outp = pd ? 0.0 : vdd / 2.0 + vdiff / 2.0;
    outn = pd ? 0.0 : vdd / 2.0 - vdiff / 2.0;
  endtask

  // Follow the digital inputs
  always @(pd or heat or chop or ph or int_rst or int_chop) begin
    advance();

    // Time the heater from its rising edges
    if (heat === 1'b1 && heat_held !== 1'b1 && pd === 1'b0) begin
      if (heating) period_ns = $realtime - heat_rise_ns;
      heat_rise_ns = $realtime;
      heating = 1;
    end
    if (pd !== 1'b0) heating = 0;

    pd_held = pd;
    heat_held = heat;
    chop_held = chop;
    ph_held = ph;
    int_rst_held = int_rst;
    int_chop_held = int_chop;
  end

  // Decide on the rising strobe, inputs crossed so that a falling outp - outn gives a one
  always @(posedge cmp_clk) begin
    advance();
    bs <= (outn - outp) > cmp_offset_v;
  end

  // Drive the heater terminal and the thermopile common mode
  assign hout = (heat === 1'b1 && pd === 1'b0) ? vddh * $sqrt(heater_share) : 0.0;
  assign vcm = pd ? 0.0 : vcm_v;

endmodule
