// Trim sequencer for ngspice d_cosim

// vlnggen takes the ports in the order of Verilator's generated header, not
// the source order, so the sequencer is seen through one input and one output
// vector. d_cosim connects its first node to the highest bit.
// dout must stay narrower than 32 bits because the ngspice shim tests each
// bit with an int shift.
//
// | bit   | din   |     | bit   | dout      |
// |-------|-------|     |-------|-----------|
// | 3     | cmp   |     | 26    | error     |
// | 2     | start |     | 25    | done      |
// | 1     | rst_n |     | 24:17 | count_neg |
// | 0     | clk   |     | 16:9  | count_pos |
//                       | 8:6   | code      |
//                       | 5     | tm_neg    |
//                       | 4     | tm_big    |
//                       | 3     | tm_ref    |
//                       | 2     | tm_reset  |
//                       | 1     | tm_bypass |
//                       | 0     | tm_open   |

module nilsa_trimseq_cosim #(
    parameter int S_NOM = 126
) (
    input  logic [3:0]  din,
    output logic [26:0] dout
);

  nilsa_trimseq #(
      .S_NOM(S_NOM)
  ) sequencer (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .start    (din[2]),
      .cmp      (din[3]),
      .tm_open  (dout[0]),
      .tm_bypass(dout[1]),
      .tm_reset (dout[2]),
      .tm_ref   (dout[3]),
      .tm_big   (dout[4]),
      .tm_neg   (dout[5]),
      .code     (dout[8:6]),
      .count_pos(dout[16:9]),
      .count_neg(dout[24:17]),
      .done     (dout[25]),
      .error    (dout[26])
  );

endmodule
