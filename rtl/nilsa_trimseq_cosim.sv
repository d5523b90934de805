// Trim sequencer for ngspice d_cosim

// vlnggen takes the ports in the order of Verilator's generated header, not
// the source order, so the sequencer is seen through one input and one output
// vector. d_cosim connects its first node to the highest bit.
// dout must stay narrower than 32 bits because the ngspice shim tests each
// bit with an int shift.
//
// | bit   | din   |     | bit   | dout         |
// |-------|-------|     |-------|--------------|
// | 3     | cmp   |     | 28    | error        |
// | 2     | start |     | 27    | done         |
// | 1     | rst_n |     | 26:19 | count_neg    |
// | 0     | clk   |     | 18:11 | count_pos    |
//                       | 10:8  | code         |
//                       | 7     | tm_small_neg |
//                       | 6     | tm_small_pos |
//                       | 5     | tm_big_neg   |
//                       | 4     | tm_big_pos   |
//                       | 3     | tm_ref       |
//                       | 2     | tm_reset     |
//                       | 1     | tm_bypass    |
//                       | 0     | tm_open      |

module nilsa_trimseq_cosim #(
    parameter int S_NOM = 204
) (
    input  logic [3:0]  din,
    output logic [28:0] dout
);

  nilsa_trimseq #(
      .S_NOM(S_NOM)
  ) sequencer (
      .clk         (din[0]),
      .rst_n       (din[1]),
      .start       (din[2]),
      .cmp         (din[3]),
      .tm_open     (dout[0]),
      .tm_bypass   (dout[1]),
      .tm_reset    (dout[2]),
      .tm_ref      (dout[3]),
      .tm_big_pos  (dout[4]),
      .tm_big_neg  (dout[5]),
      .tm_small_pos(dout[6]),
      .tm_small_neg(dout[7]),
      .code        (dout[10:8]),
      .count_pos   (dout[18:11]),
      .count_neg   (dout[26:19]),
      .done        (dout[27]),
      .error       (dout[28])
  );

endmodule
