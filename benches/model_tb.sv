// Nilsa model testbench

`timescale 1ns / 1fs

module model_tb #(
    parameter real PERIOD_NS    = 976.5625,
    parameter int  CLOCKS       = 65536,
    parameter real AMPLITUDE    = 0.25,
    parameter real FREQUENCY_HZ = 1000.0,
    parameter real LEVEL        = 0.0,
    parameter real VDD          = 1.2,
    parameter int  CODE         = 2,
    parameter int  STEPS        = 64
);

  real  inp, inn;
  real  amplitude = AMPLITUDE, frequency_hz = FREQUENCY_HZ, level = LEVEL;
  int   clocks = CLOCKS;
  logic clk = 1'b0;
  logic bitstream;
  int   file;
  string path;

  // Take the stimulus from plusargs, so one build serves every tone
  initial begin
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency_hz));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("clocks=%d", clocks));
  end

  nilsa_model #(
`include "model_parameters.svh"
      , .STEPS(STEPS)
  ) dut (
      .inp(inp),
      .inn(inn),
      .clk(clk),
      .cap(CODE[2:0]),
      .tm_open(1'b0),
      .tm_bypass(1'b0),
      .tm_reset(1'b0),
      .tm_ref(1'b0),
      .tm_big_pos(1'b0),
      .tm_big_neg(1'b0),
      .tm_small_pos(1'b0),
      .tm_small_neg(1'b0),
      .bitstream(bitstream)
  );

  // Drive a sine on a DC level about mid-supply
  initial forever begin
    real value;
    value = level + amplitude * $sin(2.0 * 3.141592653589793 * frequency_hz * $realtime * 1e-9);
    inp = VDD / 2 + value / 2;
    inn = VDD / 2 - value / 2;
    #(PERIOD_NS / STEPS);
  end

  // Clock and bit record, one bit each rising edge
  initial begin
    if (!$value$plusargs("bits=%s", path)) path = "bits.txt";
    file = $fopen(path, "w");
    #0;
    repeat (clocks) begin
      #(PERIOD_NS / 2) clk = 1'b1;
      $fwrite(file, "%0d", bitstream === 1'b1);
      #(PERIOD_NS / 2) clk = 1'b0;
    end
    $fclose(file);
    $finish;
  end

endmodule
