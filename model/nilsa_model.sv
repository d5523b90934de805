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

    // passive section
    parameter real TAU_POLE     = 64e-6,
    parameter real TAU_ZERO     = 1.32e-6,

    // quantiser
    parameter real COMP_OFFSET  = 0.0,
    parameter real COMP_NOISE   = 0.2e-3,
    parameter real COMP_DELAY_NS = 4.0,

    // DAC and input noise referred to the input: white parts as rms in the
    // band, DAC flicker as K of K/f in V^2
    parameter real FULL_SCALE   = 0.5,
    parameter real DAC_NOISE    = 20e-6,
    parameter real DAC_FLICKER  = 0.0,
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

  // Flicker noise as a sum of first-order processes, two corners a decade
  // With corners a ratio r apart, processes of variance K ln(r) add up to K/f
  // between the lowest and the highest corner.
  localparam int  FLICKER_POLES = 9;
  localparam real FLICKER_LOWEST_HZ = 1.0;
  localparam real FLICKER_RATIO = 3.1622776601683795;

  // State
  real  cap_voltage = 0.0;  // differential voltage on the capacitor array
  real  integrator = 0.0;   // amplifier output, outp - outn
  real  held = 0.0;         // voltage on Cp
  real  passive = 0.0;      // comparator input, pasp - pasn
  real  error_voltage;      // virtual-ground error
  real  input_noise = 0.0;
  real  dac_gain = 1.0;
  real  flicker[FLICKER_POLES];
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

  // DAC flicker, one clock on
  function automatic real flicker_step();
    real corner, decay, spread, total;
    total = 0.0;
    for (int k = 0; k < FLICKER_POLES; k++) begin
      corner = FLICKER_LOWEST_HZ * FLICKER_RATIO ** k;
      decay = $exp(-2.0 * PI * corner * PERIOD_NS * 1e-9);
      spread = $sqrt(DAC_FLICKER * $ln(FLICKER_RATIO));
      flicker[k] = decay * flicker[k] + $sqrt(1.0 - decay * decay) * spread * gaussian();
      total += flicker[k];
    end
    return total;
  endfunction

  initial begin
    for (int k = 0; k < FLICKER_POLES; k++) flicker[k] = $sqrt(DAC_FLICKER * $ln(FLICKER_RATIO)) * gaussian();
  end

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

  // Loop filter, advanced to the present time
  // Every update covers the time since the last one, so the DAC and the
  // comparator act exactly at the clock edges whatever the step grid.
  realtime last_update = 0.0;

  task automatic advance();
    real step, array_c, dac, source, conductance, drive_part, output_part, settled, rate, branch;
    step = ($realtime - last_update) * 1e-9;
    last_update = $realtime;
    if (step <= 0.0) return;

    // Hold the state while a control pin is unknown, which would otherwise leave it NaN for good
    // The reduction stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
    if ((^{cap, tm_open, tm_bypass, tm_reset, tm_ref, tm_big_pos, tm_big_neg, tm_small_pos, tm_small_neg}) === 1'bx)
      return;

    array_c = (3 + cap) * C_UNIT;
    dac = tm_open ? 0.0 : (bitstream === 1'b1 ? 1.0 : -1.0) * FULL_SCALE * dac_gain;
    source = drive() + input_noise;

    // Summing node: error_voltage = drive_part - output_part * integrator
    conductance = 1.0 / R_IN + 1.0 / R_Z + (tm_reset ? 1.0 / R_RESET : 0.0);
    drive_part = ((source - dac) / R_IN + cap_voltage / R_Z) / conductance;
    output_part = (1.0 / R_Z + (tm_reset ? 1.0 / R_RESET : 0.0)) / conductance;

    // Settle the single-pole amplifier exactly over the step
    settled = GAIN * drive_part / (GAIN * output_part + 1.0);
    rate = AMP_POLE * (GAIN * output_part + 1.0);
    integrator = settled + (integrator - settled) * $exp(-rate * step);
    if (integrator > OUTPUT_LIMIT) integrator = OUTPUT_LIMIT;
    if (integrator < -OUTPUT_LIMIT) integrator = -OUTPUT_LIMIT;

    // Charge the array through Rz
    error_voltage = drive_part - output_part * integrator;
    branch = (error_voltage + integrator - cap_voltage) / R_Z;
    cap_voltage = cap_voltage + step * branch / array_c;

    // Passive pole and zero, or the bypass
    if (tm_bypass) begin
      passive = integrator;
    end else begin
      held = held + step * (integrator - held) / TAU_POLE;
      passive = held + (TAU_ZERO / TAU_POLE) * (integrator - held);
    end
  endtask

  initial forever begin
    #(PERIOD_NS / STEPS);
    advance();
  end

  // Comparator samples on the rising edge and its SR latch holds the decision
  always @(posedge clk) begin
    advance();
    input_noise = INPUT_NOISE * NOISE_SCALE * gaussian();
    dac_gain = 1.0 + (DAC_NOISE * NOISE_SCALE * gaussian() + flicker_step()) / FULL_SCALE;
    decision <= #(COMP_DELAY_NS) (passive + COMP_OFFSET + COMP_NOISE * gaussian() > 0.0);
  end

  // D-latch, transparent while the clock is low
  always @(clk or decision) begin
    if (!clk) begin
      advance();
      bitstream = decision;
    end
  end

endmodule
