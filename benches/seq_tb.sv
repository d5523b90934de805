// Nilsa trim sequencer testbench

`timescale 1ns / 1fs

module seq_case #(
    parameter real PERIOD_NS = 976.5625,
    parameter real RC_SCALE  = 1.0,
    parameter int  STUCK     = -1,
    parameter int  SUM       = -1,
    parameter int  S_NOM     = 204
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic finished,
    output int   failures
);

  localparam real R_IN = 500e3;
  localparam real R_Z = 139.5e3;
  localparam real C_NOMINAL = 1.173e-12;
  localparam real C_UNIT = C_NOMINAL * RC_SCALE;
  localparam real RC_NOMINAL = 5.0 * C_NOMINAL * R_IN;
  localparam real RC_LIMIT = 0.15;
  localparam int  RESET_CLOCKS = 32;
  localparam int  COUNT_LAST = 255;

  // Ideal count of a ramp
  // The output starts at -35 Vs Rrst/Rin and steps by Vs Rz/Rin at release,
  // so it crosses zero after (35 Rrst - Rz) C. The amplifier holds its input
  // at v/GAIN plus slope/(2 pi UNITY_HZ) during the ramp, which takes on
  // average 1/(2 pi UNITY_HZ Rin C) - 17.5/GAIN of Vs off the ramp current
  // (1.2% at nominal), so the crossing is stretched by that much.
  localparam real GAIN = 3000.0;
  localparam real UNITY_HZ = 3.0e6;
  localparam real RAMP_LOSS = 1.0 / (2.0 * 3.141592653589793 * UNITY_HZ * R_IN * 5.0 * C_UNIT) - 17.5 / GAIN;
  localparam real IDEAL_COUNT = (35.0 * R_IN - R_Z) * 5.0 * C_UNIT / (PERIOD_NS * 1e-9) * (1.0 + RAMP_LOSS);

  // Count tolerance against the ideal
  // The comparator decides on rising edges, so the count is the first whole
  // clock after the crossing and lies between IDEAL_COUNT and IDEAL_COUNT + 1.
  // Half a count more on each side covers the comparator noise (0.2 mV against
  // about 4 mV of ramp per clock) and the first-order ramp loss above.
  localparam real COUNT_LOW = -0.5;
  localparam real COUNT_HIGH = 1.5;

  // Check groups, each counted once per case
  localparam int TM_IDLE = 0;
  localparam int TM_TRIM = 1;
  localparam int TM_RESET = 2;
  localparam int TM_TAP = 3;
  localparam int STATUS = 4;
  localparam int CODE_TRIM = 5;
  localparam int COUNT_TRIP = 6;
  localparam int COUNT_IDEAL = 7;
  localparam int CODE_RULE = 8;
  localparam int RC_TRIMMED = 9;
  localparam int DONE_FLAGS = 10;
  localparam int HOLD = 11;
  localparam int CHECKS = 12;

  typedef enum int {
    BEFORE,
    POS_RESET,
    POS_RAMP,
    NEG_RESET,
    NEG_RAMP,
    AFTER
  } phase_t;

  real  inp = 0.6, inn = 0.6;
  logic bitstream, cmp;
  logic scripted = 1'b0;
  logic tm_open, tm_bypass, tm_reset, tm_ref;
  logic tm_big_pos, tm_big_neg, tm_small_pos, tm_small_neg;
  logic [2:0] code;
  logic [7:0] count_pos, count_neg;
  logic done, error;

  string  name;
  bit     missed[CHECKS];
  phase_t phase = BEFORE;
  int     length = 0;
  int     expect_pos = 0, expect_neg = 0;
  bit     start_seen = 1'b0;
  bit     judged = 1'b0;
  logic [28:0] outputs, held;

  nilsa_model #(
      .PERIOD_NS(PERIOD_NS),
      .R_IN(R_IN),
      .R_Z(R_Z),
      .R_RESET(R_IN),
      .C_UNIT(C_UNIT),
      .GAIN(GAIN),
      .UNITY_HZ(UNITY_HZ),
      .VDD(1.2)
  ) model (
      .inp(inp),
      .inn(inn),
      .clk(clk),
      .cap(code),
      .tm_open(tm_open),
      .tm_bypass(tm_bypass),
      .tm_reset(tm_reset),
      .tm_ref(tm_ref),
      .tm_big_pos(tm_big_pos),
      .tm_big_neg(tm_big_neg),
      .tm_small_pos(tm_small_pos),
      .tm_small_neg(tm_small_neg),
      .bitstream(bitstream)
  );

  assign outputs = {tm_open, tm_bypass, tm_reset, tm_ref, tm_big_pos, tm_big_neg, tm_small_pos, tm_small_neg,
                    code, count_pos, count_neg, done, error};

  assign cmp = STUCK == 0 ? 1'b0 : STUCK == 1 ? 1'b1 : SUM >= 0 ? scripted : bitstream;

  nilsa_trimseq #(
      .S_NOM(S_NOM)
  ) sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .tm_open(tm_open),
      .tm_bypass(tm_bypass),
      .tm_reset(tm_reset),
      .tm_ref(tm_ref),
      .tm_big_pos(tm_big_pos),
      .tm_big_neg(tm_big_neg),
      .tm_small_pos(tm_small_pos),
      .tm_small_neg(tm_small_neg),
      .code(code),
      .count_pos(count_pos),
      .count_neg(count_neg),
      .done(done),
      .error(error)
  );

  initial begin
    if (STUCK == 0) name = "cmp stuck at 0";
    else if (STUCK == 1) name = "cmp stuck at 1";
    else if (SUM >= 0) name = $sformatf("scripted S %0d", SUM);
    else name = $sformatf("rc %+.2f%%", 100.0 * (RC_SCALE - 1.0));
    failures = 0;
    finished = 1'b0;
  end

  function automatic string phase_name(phase_t value);
    case (value)
      BEFORE: return "before start";
      POS_RESET: return "positive reset";
      POS_RAMP: return "positive ramp";
      NEG_RESET: return "negative reset";
      NEG_RAMP: return "negative ramp";
      default: return "after done";
    endcase
  endfunction

  // Record a miss, once for each check group
  task automatic miss(input int check, input string message);
    if (!missed[check]) begin
      missed[check] = 1'b1;
      failures = failures + 1;
      $display("seq_tb: FAIL %s: %s", name, message);
    end
  endtask

  function automatic int trim_rule(input int sum);
    int best, best_error, distance;
    best = 0;
    best_error = 3 * sum - 5 * S_NOM;
    if (best_error < 0) best_error = -best_error;
    for (int k = 1; k < 8; k++) begin
      distance = (3 + k) * sum - 5 * S_NOM;
      if (distance < 0) distance = -distance;
      if (distance < best_error) begin
        best = k;
        best_error = distance;
      end
    end
    return best;
  endfunction

  // Advance the reference sequence on each rising edge
  // cmp changes only on the falling edge, so the value read here is the one
  // that the sequencer samples on the same edge.
  always @(posedge clk) begin
    if (!rst_n) begin
      phase = BEFORE;
      length = 0;
      start_seen = 1'b0;
    end else begin
      case (phase)
        BEFORE: begin
          if (start === 1'b1 && !start_seen) begin
            phase = POS_RESET;
            length = 0;
          end
        end
        POS_RESET, NEG_RESET: begin
          length = length + 1;
          if (length == RESET_CLOCKS) begin
            phase = phase == POS_RESET ? POS_RAMP : NEG_RAMP;
            length = 0;
          end
        end
        POS_RAMP: begin
          if (cmp === 1'b1) begin
            expect_pos = length;
            phase = NEG_RESET;
            length = 0;
          end else if (length == COUNT_LAST) begin
            expect_pos = length;
            phase = AFTER;
          end else begin
            length = length + 1;
          end
        end
        NEG_RAMP: begin
          if (cmp === 1'b0) begin
            expect_neg = length;
            phase = AFTER;
          end else if (length == COUNT_LAST) begin
            expect_neg = length;
            phase = AFTER;
          end else begin
            length = length + 1;
          end
        end
        default: ;
      endcase
      start_seen = start === 1'b1;
    end
  end

  // Compare every output in the middle of each clock
  always @(negedge clk) begin
    logic [3:0] taps, expect_taps;
    bit trimming;
    if (rst_n) begin
      taps = {tm_small_neg, tm_small_pos, tm_big_neg, tm_big_pos};
      trimming = phase != BEFORE && phase != AFTER;
      case (phase)
        POS_RESET: expect_taps = 4'b0010;
        POS_RAMP: expect_taps = 4'b0100;
        NEG_RESET: expect_taps = 4'b0001;
        NEG_RAMP: expect_taps = 4'b1000;
        default: expect_taps = 4'b0000;
      endcase

      if (trimming) begin
        if ({tm_open, tm_bypass, tm_ref} !== 3'b111)
          miss(TM_TRIM, $sformatf("open, bypass, ref %b in the %s, clock %0d of the phase",
                                  {tm_open, tm_bypass, tm_ref}, phase_name(phase), length));
        if ({done, error} !== 2'b00)
          miss(STATUS, $sformatf("done, error %b in the %s", {done, error}, phase_name(phase)));
        if (code !== 3'b010)
          miss(CODE_TRIM, $sformatf("code %b in the %s, expected 010", code, phase_name(phase)));
      end else if ({tm_open, tm_bypass, tm_ref, tm_reset} !== 4'b0000) begin
        miss(TM_IDLE, $sformatf("open, bypass, ref, reset %b %s", {tm_open, tm_bypass, tm_ref, tm_reset},
                                phase_name(phase)));
      end

      if (tm_reset !== (phase == POS_RESET || phase == NEG_RESET))
        miss(TM_RESET, $sformatf("reset %b in the %s, clock %0d of the phase", tm_reset, phase_name(phase),
                                 length));
      if (taps !== expect_taps)
        miss(TM_TAP, $sformatf("taps {small_neg, small_pos, big_neg, big_pos} %b in the %s, expected %b",
                               taps, phase_name(phase), expect_taps));
      if (phase == BEFORE && ({done, error} !== 2'b00 || code !== 3'b010))
        miss(STATUS, $sformatf("done, error %b and code %b before start", {done, error}, code));

      // Script the comparator to trip after SUM/2 and the rest
      case (phase)
        POS_RAMP: scripted = length >= SUM / 2;
        NEG_RESET: scripted = 1'b1;
        NEG_RAMP: scripted = length < SUM - SUM / 2;
        default: ;
      endcase

      if (phase == AFTER && judged && outputs !== held)
        miss(HOLD, $sformatf("outputs %b changed after done, from %b", outputs, held));
      if (phase == AFTER && !judged) begin
        judged = 1'b1;
        held = outputs;
        judge();
      end
    end
  end

  // Judge the results once, at the first clock after the trim
  task automatic judge();
    int  sum, rule;
    real rc;
    if (count_pos !== expect_pos[7:0] || count_neg !== expect_neg[7:0])
      miss(COUNT_TRIP, $sformatf("counts %0d and %0d, the comparator tripped after %0d and %0d", count_pos,
                                 count_neg, expect_pos, expect_neg));

    if (SUM >= 0 && (count_pos !== SUM / 2 || count_neg !== SUM - SUM / 2))
      miss(COUNT_IDEAL, $sformatf("counts %0d and %0d, scripted %0d and %0d", count_pos, count_neg, SUM / 2,
                                  SUM - SUM / 2));

    if (STUCK >= 0) begin
      if ({done, error} !== 2'b11)
        miss(DONE_FLAGS, $sformatf("done, error %b with the comparator stuck, expected 11", {done, error}));
      if (code !== 3'b010) miss(CODE_RULE, $sformatf("code %b after an error, expected 010", code));
      $display("seq_tb: %s: counts %0d and %0d, done %b, error %b, code %b", name, count_pos, count_neg, done,
               error, code);
      finished = 1'b1;
      return;
    end

    if ({done, error} !== 2'b10)
      miss(DONE_FLAGS, $sformatf("done, error %b after the trim, expected 10", {done, error}));

    sum = count_pos + count_neg;
    rule = trim_rule(sum);
    if (code !== rule[2:0]) miss(CODE_RULE, $sformatf("code %b for S %0d, the rule gives %03b", code, sum, rule[2:0]));

    if (SUM >= 0) begin
      $display("seq_tb: %s: counts %0d and %0d, code %b", name, count_pos, count_neg, code);
      finished = 1'b1;
      return;
    end

    if (count_pos - IDEAL_COUNT < COUNT_LOW || count_pos - IDEAL_COUNT > COUNT_HIGH ||
        count_neg - IDEAL_COUNT < COUNT_LOW || count_neg - IDEAL_COUNT > COUNT_HIGH)
      miss(COUNT_IDEAL, $sformatf("counts %0d and %0d against the ideal %.2f, allowed %.1f to %+.1f", count_pos,
                                  count_neg, IDEAL_COUNT, COUNT_LOW, COUNT_HIGH));

    rc = (3 + code) * C_UNIT * R_IN;
    if (rc / RC_NOMINAL - 1.0 > RC_LIMIT || 1.0 - rc / RC_NOMINAL > RC_LIMIT)
      miss(RC_TRIMMED, $sformatf("RC %.4g us at code %b, %+.2f%% from nominal", rc * 1e6, code,
                                 100.0 * (rc / RC_NOMINAL - 1.0)));

    $display("seq_tb: %s: counts %0d and %0d (ideal %.2f), S %0d, code %b, RC %+.2f%%", name, count_pos,
             count_neg, IDEAL_COUNT, sum, code, 100.0 * (rc / RC_NOMINAL - 1.0));
    finished = 1'b1;
  endtask

endmodule

module seq_reset (
    input  logic clk,
    output logic finished,
    output int   failures,
    output int   unknowns
);

  logic rst_n = 1'b1;
  logic start = 1'b0, cmp = 1'b0;
  logic tm_open, tm_bypass, tm_reset, tm_ref;
  logic tm_big_pos, tm_big_neg, tm_small_pos, tm_small_neg;
  logic [2:0] code;
  logic [7:0] count_pos, count_neg;
  logic done, error;
  logic [28:0] outputs;

  assign outputs = {tm_open, tm_bypass, tm_reset, tm_ref, tm_big_pos, tm_big_neg, tm_small_pos, tm_small_neg,
                    code, count_pos, count_neg, done, error};

  nilsa_trimseq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .tm_open(tm_open),
      .tm_bypass(tm_bypass),
      .tm_reset(tm_reset),
      .tm_ref(tm_ref),
      .tm_big_pos(tm_big_pos),
      .tm_big_neg(tm_big_neg),
      .tm_small_pos(tm_small_pos),
      .tm_small_neg(tm_small_neg),
      .code(code),
      .count_pos(count_pos),
      .count_neg(count_neg),
      .done(done),
      .error(error)
  );

  function automatic int unknown_bits(input logic [28:0] value);
    int total = 0;
    for (int i = 0; i < 29; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) total++;
    return total;
  endfunction

  // Count the unknown outputs and compare with the reset values
  task automatic sample(input string when);
    int bits;
    bits = unknown_bits(outputs);
    unknowns = unknowns + bits;
    $display("seq_tb: reset test, %0d unknown output bits %s", bits, when);
    if (outputs !== {8'b0, 3'b010, 8'b0, 8'b0, 2'b00}) begin
      failures = failures + 1;
      $display("seq_tb: FAIL reset test: outputs %b %s, expected the reset values", outputs, when);
    end
  endtask

  // Reset before the first clock edge, so the state is still unknown
  initial begin
    failures = 0;
    unknowns = 0;
    finished = 1'b0;
    start = 1'b1;
    cmp = 1'b1;
    #(100) $display("seq_tb: reset test, %0d unknown output bits before reset", unknown_bits(outputs));

    rst_n = 1'b0;
    #(1) sample("just after rst_n falls");
    repeat (3) begin
      @(negedge clk);
      start = ~start;
      cmp = ~cmp;
    end
    sample("at the end of reset");

    // Release with start low, so the sequencer stays idle
    start = 1'b0;
    cmp = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(negedge clk);
    sample("two clocks after release");
    finished = 1'b1;
  end

endmodule

module seq_tb;

  localparam real PERIOD_NS = 976.5625;
  localparam int  SWEEP = 9;
  localparam int  SCRIPTS = 15;
  localparam int  CASES = SWEEP + 2 + SCRIPTS;
  localparam int  CLOCK_LIMIT = 800;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [CASES-1:0] finished;
  wire  [32*CASES-1:0] case_failures;
  logic reset_finished;
  int   reset_failures, reset_unknowns;
  int   failures;

  always #(PERIOD_NS / 2) clk = ~clk;

  // Pick scripted sums for every code, both ties and both ends
  // A tie needs (7 + 2j) S = 10 S_NOM exactly, which no RC of the sweep gives.
  function automatic int script_sum(input int index);
    case (index)
      0: return 0;
      1: return 1;
      2: return 102;
      3: return 113;
      4: return 120;
      5: return 121;
      6: return 127;
      7: return 136;
      8: return 137;
      9: return 146;
      10: return 170;
      11: return 204;
      12: return 255;
      13: return 340;
      default: return 510;
    endcase
  endfunction

  // Sweep RC over -25% to +25% in 6.25% steps, stick the comparator, then script it
  for (genvar i = 0; i < CASES; i++) begin : cases
    seq_case #(
        .PERIOD_NS(PERIOD_NS),
        .RC_SCALE(i < SWEEP ? 0.75 + 0.0625 * i : 1.0),
        .STUCK(i == SWEEP ? 0 : i == SWEEP + 1 ? 1 : -1),
        .SUM(i < SWEEP + 2 ? -1 : script_sum(i - SWEEP - 2))
    ) bench (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .finished(finished[i]),
        .failures(case_failures[32*i+:32])
    );
  end

  seq_reset reset_test (
      .clk(clk),
      .finished(reset_finished),
      .failures(reset_failures),
      .unknowns(reset_unknowns)
  );

  // Reset, start, and wait for every case
  initial begin
    int clocks;
    $display("seq_tb: %0d RC cases, 2 stuck comparator cases and %0d scripted sums", SWEEP, SCRIPTS);
    #(1) rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b0;

    clocks = 0;
    while ((finished !== {CASES{1'b1}} || reset_finished !== 1'b1) && clocks < CLOCK_LIMIT) begin
      @(negedge clk);
      clocks++;
    end

    failures = reset_failures;
    for (int i = 0; i < CASES; i++) begin
      failures += case_failures[32*i+:32];
      if (finished[i] !== 1'b1) begin
        failures++;
        $display("seq_tb: FAIL case %0d: no done within %0d clocks of start", i, CLOCK_LIMIT);
      end
    end
    if (reset_finished !== 1'b1) begin
      failures++;
      $display("seq_tb: FAIL reset test: did not finish");
    end

    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
