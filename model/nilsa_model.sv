// Nilsa modulator real-number model

`timescale 1ns / 1fs

module nilsa_model #(
    // clock and band
    parameter real PERIOD_NS    = 976.5625,
    parameter real BAND_HZ      = 8000.0,
    parameter int  STEPS        = 64,

    // integrator network
    parameter real R_IN         = 500e3,
    parameter real R_Z          = 139.5e3,
    parameter real R_RESET      = 500e3,
    parameter real C_UNIT       = 1.173e-12,

    // amplifier
    parameter real GAIN         = 3000.0,
    parameter real UNITY_HZ     = 3.0e6,
    parameter real OUTPUT_LIMIT = 1.0,

    // passive section per side, unloaded: Ra, (Ra + Rb) Cp and Rb Cp
    parameter real R_SERIES     = 2.61e6,
    parameter real TAU_POLE     = 96e-6,
    parameter real TAU_ZERO     = 1.5e-6,

    // resonator pair from the passive outputs back to the virtual grounds, 0 for none
    parameter real R_RES        = 4e6,

    // quantiser
    parameter real COMP_OFFSET  = 0.0,
    parameter real COMP_NOISE   = 0.2e-3,
    parameter real COMP_DELAY_NS = 4.0,

    // DAC level, and the input noise referred to the input as rms in the band
    // The DAC's own noise comes from a file of relative errors, one a clock.
    parameter real FULL_SCALE   = 0.5,
    parameter real INPUT_NOISE  = 15e-6,

    // trim ladder
    parameter real VDD          = 1.2,
    parameter real BIG_RATIO    = 70.0 / 192.0,
    parameter real SMALL_RATIO  = 1.0 / 96.0,
    parameter real R_LADDER     = 11.15e3,

    parameter int  SEED         = 1
) (
    input  real        inp,
    input  real        inn,
    input  logic       clk,
    input  logic [2:0] cap,
    input  logic       tm_open,
    input  logic       tm_bypass,
    input  logic       tm_reset,
    input  logic       tm_ref,
    input  logic       tm_big_pos,
    input  logic       tm_big_neg,
    input  logic       tm_small_pos,
    input  logic       tm_small_neg,
    output logic       bitstream
);

  localparam real PI = 3.141592653589793;
  localparam real AMP_POLE = 2.0 * PI * UNITY_HZ / GAIN;

  // White noise held for a clock puts 2 BAND_HZ T of its power in the band
  localparam real NOISE_SCALE = $sqrt(1.0 / (2.0 * BAND_HZ * PERIOD_NS * 1e-9));

  // Passive section branch
  localparam real CP = (TAU_POLE - TAU_ZERO) / R_SERIES;
  localparam real R_BRANCH = TAU_ZERO / CP;

  // State: x = outp - outn, vc across the array, vh across Cp
  real  state_x[3] = '{0.0, 0.0, 0.0};
  real  error_voltage;      // virtual-ground error
  real  passive = 0.0;      // comparator input, pasp - pasn
  real  input_noise = 0.0;
  real  dac_gain = 1.0;
  real  noise_on = 1.0;
  int   dac_file = 0;
  logic decision = 1'b0;

  // Gaussian draws
  int unsigned state = SEED;

  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // Take the seed, the DAC error file and a noiseless run from plusargs, so one build serves every run
  initial begin
    int unsigned value;
    string path;
    if ($value$plusargs("nilsa_seed=%d", value)) state = value;
    if (state == 0) state = 1;
    if ($test$plusargs("nilsa_noiseless")) noise_on = 0.0;
    if (noise_on != 0.0 && $value$plusargs("nilsa_dac_noise=%s", path)) begin
      dac_file = $fopen(path, "r");
      if (dac_file == 0) $fatal(1, "nilsa_model: cannot open the DAC error file %s", path);
    end
  end

  // Relative DAC error of the next clock
  function automatic real dac_error();
    real value;
    if (dac_file == 0) return 0.0;
    if ($fscanf(dac_file, "%f", value) != 1) $fatal(1, "nilsa_model: the DAC error file ran out");
    return value;
  endfunction

  // Input, from the pins or from a ladder tap
  function automatic real drive();
    real tap;
    if (!tm_ref) return inp - inn;
    tap = 0.0;
    if (tm_big_pos) tap = BIG_RATIO * VDD;
    if (tm_big_neg) tap = -BIG_RATIO * VDD;
    if (tm_small_pos) tap = SMALL_RATIO * VDD;
    if (tm_small_neg) tap = -SMALL_RATIO * VDD;
    return tap * 2.0 * R_IN / (2.0 * R_IN + R_LADDER);
  endfunction

  // Linear network
  // The virtual-ground error e and the passive output w are algebraic in the
  // state x and the input u: e = ke . [x, u], w = kw . [x, u]. The state then
  // follows dx/dt = A x + b u, which is integrated exactly over each step.
  real  ke[4], kw[4];
  real  system_a[3][3], system_b[3];
  real  step_phi[3][3], step_gamma[3];

  // Step matrices of the last few step lengths, since the grid repeats a handful of them
  localparam int CACHE = 4;
  real  cached_step[CACHE] = '{-1.0, -1.0, -1.0, -1.0};
  real  cached_phi[CACHE][3][3], cached_gamma[CACHE][3];
  int   cached_mode = -1;
  int   cache_next = 0;

  task automatic build_network(input int code, input bit reset, input bit bypass);
    real array_c, g_sum, g_res, g_pass, det, rhs_e[4], rhs_w[4];
    array_c = (3 + code) * C_UNIT;
    g_res = (bypass || R_RES <= 0.0) ? 0.0 : 1.0 / R_RES;
    g_sum = 1.0 / R_IN + 1.0 / R_Z + (reset ? 1.0 / R_RESET : 0.0) + g_res;

    // Summing node: g_sum e + g_res w = u/Rin + vc/Rz - (1/Rz + reset/Rrst) x
    rhs_e = '{-(1.0 / R_Z + (reset ? 1.0 / R_RESET : 0.0)), 1.0 / R_Z, 0.0, 1.0 / R_IN};
    if (bypass) begin
      // Passive bypassed: w = x, and the resonator is open
      for (int j = 0; j < 4; j++) ke[j] = rhs_e[j] / g_sum;
      kw = '{1.0, 0.0, 0.0, 0.0};
    end else begin
      // Passive output: g_res e + (1/Ra + 1/Rb + g_res) w = x/Ra + vh/Rb
      rhs_w = '{1.0 / R_SERIES, 0.0, 1.0 / R_BRANCH, 0.0};
      g_pass = 1.0 / R_SERIES + 1.0 / R_BRANCH + g_res;
      det = g_sum * g_pass - g_res * g_res;
      for (int j = 0; j < 4; j++) begin
        ke[j] = (g_pass * rhs_e[j] - g_res * rhs_w[j]) / det;
        kw[j] = (g_sum * rhs_w[j] - g_res * rhs_e[j]) / det;
      end
    end

    // Amplifier: dx/dt = wa (A0 e - x)
    for (int j = 0; j < 3; j++) system_a[0][j] = AMP_POLE * GAIN * ke[j];
    system_a[0][0] -= AMP_POLE;
    system_b[0] = AMP_POLE * GAIN * ke[3];

    // Array through Rz: C dvc/dt = (e + x - vc)/Rz
    for (int j = 0; j < 3; j++) system_a[1][j] = ke[j] / (R_Z * array_c);
    system_a[1][0] += 1.0 / (R_Z * array_c);
    system_a[1][1] -= 1.0 / (R_Z * array_c);
    system_b[1] = ke[3] / (R_Z * array_c);

    // Cp through Rb: Cp dvh/dt = (w - vh)/Rb, held in bypass
    for (int j = 0; j < 3; j++) system_a[2][j] = bypass ? 0.0 : kw[j] / (R_BRANCH * CP);
    if (!bypass) system_a[2][2] -= 1.0 / (R_BRANCH * CP);
    system_b[2] = bypass ? 0.0 : kw[3] / (R_BRANCH * CP);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Step matrices exp([A b; 0 0] h) by scaling, a Taylor series and squaring
  task automatic discretize(input real step);
    real m[4][4], power[4][4], total[4][4], product[4][4], norm, row;
    int  squarings;
    norm = 0.0;
    for (int i = 0; i < 3; i++) begin
      row = magnitude(system_b[i]);
      for (int j = 0; j < 3; j++) row += magnitude(system_a[i][j]);
      if (row > norm) norm = row;
    end
    squarings = 0;
    while (norm * step / (2.0 ** squarings) > 0.25) squarings++;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) begin
        m[i][j] = 0.0;
        if (i < 3) m[i][j] = (j < 3 ? system_a[i][j] : system_b[i]) * step / (2.0 ** squarings);
        power[i][j] = (i == j) ? 1.0 : 0.0;
        total[i][j] = power[i][j];
      end
    for (int term = 1; term <= 12; term++) begin
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) begin
          product[i][j] = 0.0;
          for (int k = 0; k < 4; k++) product[i][j] += power[i][k] * m[k][j];
        end
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) begin
          power[i][j] = product[i][j] / term;
          total[i][j] += power[i][j];
        end
    end
    repeat (squarings) begin
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) begin
          product[i][j] = 0.0;
          for (int k = 0; k < 4; k++) product[i][j] += total[i][k] * total[k][j];
        end
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) total[i][j] = product[i][j];
    end
    for (int i = 0; i < 3; i++) begin
      for (int j = 0; j < 3; j++) step_phi[i][j] = total[i][j];
      step_gamma[i] = total[i][3];
    end
  endtask

  // Loop filter, advanced to the present time
  // Every update covers the time since the last one, so the DAC and the
  // comparator act exactly at the clock edges whatever the step grid.
  realtime last_update = 0.0;

  task automatic advance();
    real step, dac, source, next[3];
    int  mode, found;
    step = ($realtime - last_update) * 1e-9;
    last_update = $realtime;
    if (step <= 0.0) return;

    // Hold the state while a control pin is unknown, which would otherwise leave it NaN for good
    // The reduction stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
    if ((^{cap, tm_open, tm_bypass, tm_reset, tm_ref, tm_big_pos, tm_big_neg, tm_small_pos, tm_small_neg}) === 1'bx)
      return;

    // Rebuild the network when a mode pin changes, and the step matrices for a new step length
    mode = {cap, tm_reset, tm_bypass};
    if (mode != cached_mode) begin
      build_network(int'(cap), tm_reset, tm_bypass);
      cached_mode = mode;
      for (int k = 0; k < CACHE; k++) cached_step[k] = -1.0;
    end
    found = -1;
    for (int k = 0; k < CACHE; k++) if (cached_step[k] == step) found = k;
    if (found < 0) begin
      discretize(step);
      found = cache_next;
      cache_next = (cache_next + 1) % CACHE;
      cached_step[found] = step;
      for (int i = 0; i < 3; i++) begin
        cached_gamma[found][i] = step_gamma[i];
        for (int j = 0; j < 3; j++) cached_phi[found][i][j] = step_phi[i][j];
      end
    end

    dac = tm_open ? 0.0 : (bitstream === 1'b1 ? 1.0 : -1.0) * FULL_SCALE * dac_gain;
    source = drive() + input_noise - dac;
    for (int i = 0; i < 3; i++) begin
      next[i] = cached_gamma[found][i] * source;
      for (int j = 0; j < 3; j++) next[i] += cached_phi[found][i][j] * state_x[j];
    end
    for (int i = 0; i < 3; i++) state_x[i] = next[i];
    if (state_x[0] > OUTPUT_LIMIT) state_x[0] = OUTPUT_LIMIT;
    if (state_x[0] < -OUTPUT_LIMIT) state_x[0] = -OUTPUT_LIMIT;

    error_voltage = ke[3] * source;
    passive = kw[3] * source;
    for (int j = 0; j < 3; j++) begin
      error_voltage += ke[j] * state_x[j];
      passive += kw[j] * state_x[j];
    end
  endtask

  // Grid of STEPS points a period, restarted at every clock edge so that its steps repeat exactly
  always @(clk) begin
    advance();
    for (int k = 1; k < STEPS / 2; k++) begin
      #(PERIOD_NS / STEPS);
      advance();
    end
  end

  // Comparator samples on the rising edge and its SR latch holds the decision
  always @(posedge clk) begin
    advance();
    input_noise = noise_on * INPUT_NOISE * NOISE_SCALE * gaussian();
    dac_gain = 1.0 + dac_error();
    decision <= #(COMP_DELAY_NS) (passive + COMP_OFFSET + noise_on * COMP_NOISE * gaussian() > 0.0);
  end

  // D-latch, transparent while the clock is low
  always @(clk or decision) begin
    if (!clk) begin
      advance();
      bitstream = decision;
    end
  end

endmodule
