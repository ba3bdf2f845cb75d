`timescale 1ns/1ps

module efm (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [7:0]        frac,
  output logic signed [2:0] dither
);

  // a = 5, so each level j adds 5j to its sum
  localparam logic signed [9:0] A = 10'sd5;
  localparam logic signed [9:0] HALF = 10'sd128;

  logic        [7:0]  rounded;
  logic        [7:0]  scaled;
  logic        [7:0]  scaled_q;
  logic signed [9:0]  input_down;
  logic signed [9:0]  input_hold;
  logic signed [9:0]  input_up;
  logic signed [9:0]  input_up2;
  logic signed [10:0] state;
  logic signed [9:0]  low_byte;
  logic signed [9:0]  sum_down;
  logic signed [9:0]  sum_hold;
  logic signed [9:0]  sum_up;
  logic signed [9:0]  sum_up2;
  logic signed [9:0]  sum_pick;

  // 251/256 scaling, rounded half up
  assign rounded = 8'((16'(frac) * 16'd251 + 16'd128) >> 8);

  // word 0 takes the input of word 1, because a zero input can hold the
  // modulator in a 251-step cycle once it has run with another word
  assign scaled = (frac == 8'd0) ? 8'd1 : rounded;

  // state holds v + M/2, so the level is its top three bits and the error of
  // that level is M/2 minus its low byte
  assign dither = state[10:8];
  assign low_byte = $signed({2'b00, state[7:0]});

  // sum for each possible level, selected by the level just reached
  always_comb begin
    case (dither)
      -3'sd1:  sum_pick = sum_down;
      3'sd1:   sum_pick = sum_up;
      3'sd2:   sum_pick = sum_up2;
      default: sum_pick = sum_hold;
    endcase
  end

  // one adder a stage, so the recurrence is the longest path
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scaled_q <= 8'd0;
      input_down <= -A;
      input_hold <= 10'sd0;
      input_up <= A;
      input_up2 <= 2 * A;
      sum_down <= -A - HALF;
      sum_hold <= -HALF;
      sum_up <= A - HALF;
      sum_up2 <= 2 * A - HALF;
      state <= 11'(HALF);
    end else begin
      scaled_q <= scaled;
      input_down <= $signed({2'b00, scaled_q}) - A;
      input_hold <= $signed({2'b00, scaled_q});
      input_up <= $signed({2'b00, scaled_q}) + A;
      input_up2 <= $signed({2'b00, scaled_q}) + 2 * A;
      sum_down <= input_down - low_byte;
      sum_hold <= input_hold - low_byte;
      sum_up <= input_up - low_byte;
      sum_up2 <= input_up2 - low_byte;
      state <= $signed({2'b00, state[7:0], 1'b0}) + 11'(sum_pick);
    end
  end

endmodule
