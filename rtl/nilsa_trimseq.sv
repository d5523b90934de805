// Nilsa trim sequencer

module nilsa_trimseq #(
    parameter int S_NOM = 204
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       tm_open,
    output logic       tm_bypass,
    output logic       tm_reset,
    output logic       tm_ref,
    output logic       tm_big_pos,
    output logic       tm_big_neg,
    output logic       tm_small_pos,
    output logic       tm_small_neg,
    output logic [2:0] code,
    output logic [7:0] count_pos,
    output logic [7:0] count_neg,
    output logic       done,
    output logic       error
);

  localparam logic [7:0] RESET_LAST = 8'd31;
  localparam logic [7:0] COUNT_LAST = 8'd255;
  localparam logic [2:0] CODE_NOMINAL = 3'b010;

  // One-hot tap selects, in the order {small_neg, small_pos, big_neg, big_pos}
  localparam logic [3:0] TAP_NONE = 4'b0000;
  localparam logic [3:0] TAP_BIG_POS = 4'b0001;
  localparam logic [3:0] TAP_BIG_NEG = 4'b0010;
  localparam logic [3:0] TAP_SMALL_POS = 4'b0100;
  localparam logic [3:0] TAP_SMALL_NEG = 4'b1000;

  typedef enum logic [2:0] {
    IDLE,
    POS_RESET,
    POS_RAMP,
    NEG_RESET,
    NEG_RAMP
  } state_t;

  state_t     state;
  logic [7:0] counter;
  logic       start_q;
  logic [8:0] sum;
  logic [2:0] selected;
  logic [3:0] tap;

  assign {tm_small_neg, tm_small_pos, tm_big_neg, tm_big_pos} = tap;

  // Select the code
  // The error |(3 + k)*S - 5*S_NOM| is V-shaped in k, so the best k is the
  // number of midpoints (7 + 2j)*S that lie below 10*S_NOM, each compared as
  // S against a constant. A midpoint that lands exactly on 10*S_NOM is not
  // counted, which gives a tie to the lower k. A zero sum ties every code and
  // selects 000. sum is used only at the negative trip, where counter holds
  // the negative count.
  assign sum = {1'b0, count_pos} + {1'b0, counter};

  always_comb begin
    selected = 3'd0;
    for (int j = 0; j < 7; j++) begin
      if (sum != 9'd0 && int'(sum) <= (10 * S_NOM - 1) / (7 + 2 * j)) selected = selected + 3'd1;
    end
  end

  // Sequence the two ramps
  // cmp comes from the D-latch, which changes on the falling clk edge, so it
  // is stable at the rising edge and is sampled here without a synchroniser.
  // start is taken as synchronous to clk as well. start_q clears at reset,
  // so a start held high through reset runs one trim.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      counter   <= '0;
      start_q   <= 1'b0;
      tm_open   <= 1'b0;
      tm_bypass <= 1'b0;
      tm_reset  <= 1'b0;
      tm_ref    <= 1'b0;
      tap       <= TAP_NONE;
      code      <= CODE_NOMINAL;
      count_pos <= '0;
      count_neg <= '0;
      done      <= 1'b0;
      error     <= 1'b0;
    end else begin
      start_q <= start;

      case (state)
        IDLE: begin
          if (start && !start_q) begin
            state     <= POS_RESET;
            counter   <= '0;
            tm_open   <= 1'b1;
            tm_bypass <= 1'b1;
            tm_ref    <= 1'b1;
            tm_reset  <= 1'b1;
            tap       <= TAP_BIG_NEG;
            code      <= CODE_NOMINAL;
            count_pos <= '0;
            count_neg <= '0;
            done      <= 1'b0;
            error     <= 1'b0;
          end
        end

        POS_RESET: begin
          if (counter == RESET_LAST) begin
            state    <= POS_RAMP;
            counter  <= '0;
            tm_reset <= 1'b0;
            tap      <= TAP_SMALL_POS;
          end else begin
            counter <= counter + 8'd1;
          end
        end

        POS_RAMP: begin
          if (cmp) begin
            state     <= NEG_RESET;
            counter   <= '0;
            count_pos <= counter;
            tm_reset  <= 1'b1;
            tap       <= TAP_BIG_POS;
          end else if (counter == COUNT_LAST) begin
            state     <= IDLE;
            count_pos <= counter;
            error     <= 1'b1;
            done      <= 1'b1;
            tm_open   <= 1'b0;
            tm_bypass <= 1'b0;
            tm_ref    <= 1'b0;
            tap       <= TAP_NONE;
          end else begin
            counter <= counter + 8'd1;
          end
        end

        NEG_RESET: begin
          if (counter == RESET_LAST) begin
            state    <= NEG_RAMP;
            counter  <= '0;
            tm_reset <= 1'b0;
            tap      <= TAP_SMALL_NEG;
          end else begin
            counter <= counter + 8'd1;
          end
        end

        NEG_RAMP: begin
          if (!cmp) begin
            state     <= IDLE;
            count_neg <= counter;
            code      <= selected;
            done      <= 1'b1;
            tm_open   <= 1'b0;
            tm_bypass <= 1'b0;
            tm_ref    <= 1'b0;
            tap       <= TAP_NONE;
          end else if (counter == COUNT_LAST) begin
            state     <= IDLE;
            count_neg <= counter;
            error     <= 1'b1;
            done      <= 1'b1;
            tm_open   <= 1'b0;
            tm_bypass <= 1'b0;
            tm_ref    <= 1'b0;
            tap       <= TAP_NONE;
          end else begin
            counter <= counter + 8'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
