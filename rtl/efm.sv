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

  logic               passed_26;
  logic               passed_77;
  logic               passed_129;
  logic               passed_180;
  logic               passed_231;
  logic        [2:0]  passed;
  logic        [2:0]  lowered;
  logic        [7:0]  base;
  logic        [7:0]  base_q;
  logic signed [9:0]  adjust_down;
  logic signed [9:0]  adjust_hold;
  logic signed [9:0]  adjust_up;
  logic signed [9:0]  adjust_up2;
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
  logic        [10:0] shifted;
  logic        [10:0] next_down;
  logic        [10:0] next_hold;
  logic        [10:0] next_up;
  logic        [10:0] next_up2;
  logic        [10:0] next_pick;
  logic        [10:0] base_wide;
  logic        [10:0] input_down_next;
  logic        [10:0] input_hold_next;
  logic        [10:0] input_up_next;
  logic        [10:0] input_up2_next;

  // 251/256 scaling, rounded half up, is frac less the count of thresholds that 5 frac has
  // passed (128, 384, 640, 896 and 1152). The thresholds form a thermometer code, and the
  // count is registered beside frac and subtracted in the next stage together with the
  // level's offset, so no multiplier or second adder sits in either stage.
  assign passed_26 = frac >= 8'd26;
  assign passed_77 = frac >= 8'd77;
  assign passed_129 = frac >= 8'd129;
  assign passed_180 = frac >= 8'd180;
  assign passed_231 = frac >= 8'd231;
  assign passed = {passed_180, passed_77 & !passed_180,
                   (passed_26 & !passed_77) | (passed_129 & !passed_180) | passed_231};

  // word 0 takes the input of word 1, because a zero input can hold the
  // modulator in a 251-step cycle once it has run with another word
  assign base = (frac == 8'd0) ? 8'd1 : frac;
  assign lowered = (frac == 8'd0) ? 3'd0 : passed;

  // state holds v + M/2, so the level is its top three bits and the error of
  // that level is M/2 minus its low byte
  assign dither = state[10:8];
  assign low_byte = $signed({2'b00, state[7:0]});

  // all four next states in parallel, selected by the level just reached, so the select
  // settles while the adders do
  assign shifted = {2'b00, state[7:0], 1'b0};
  prefix_adder add_down (.a(shifted), .b(11'(sum_down)), .carry_in(1'b0), .sum(next_down));
  prefix_adder add_hold (.a(shifted), .b(11'(sum_hold)), .carry_in(1'b0), .sum(next_hold));
  prefix_adder add_up (.a(shifted), .b(11'(sum_up)), .carry_in(1'b0), .sum(next_up));
  prefix_adder add_up2 (.a(shifted), .b(11'(sum_up2)), .carry_in(1'b0), .sum(next_up2));

  // the fraction plus each level's offset, also on prefix adders
  assign base_wide = {3'b000, base_q};
  prefix_adder offset_down (.a(base_wide), .b(11'(adjust_down)), .carry_in(1'b0), .sum(input_down_next));
  prefix_adder offset_hold (.a(base_wide), .b(11'(adjust_hold)), .carry_in(1'b0), .sum(input_hold_next));
  prefix_adder offset_up (.a(base_wide), .b(11'(adjust_up)), .carry_in(1'b0), .sum(input_up_next));
  prefix_adder offset_up2 (.a(base_wide), .b(11'(adjust_up2)), .carry_in(1'b0), .sum(input_up2_next));

  always_comb begin
    case (dither)
      -3'sd1:  next_pick = next_down;
      3'sd1:   next_pick = next_up;
      3'sd2:   next_pick = next_up2;
      default: next_pick = next_hold;
    endcase
  end

  // one adder a stage, so the recurrence is the longest path
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      base_q <= 8'd0;
      adjust_down <= -A;
      adjust_hold <= 10'sd0;
      adjust_up <= A;
      adjust_up2 <= 2 * A;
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
      base_q <= base;
      adjust_down <= -A - $signed({7'd0, lowered});
      adjust_hold <= -$signed({7'd0, lowered});
      adjust_up <= A - $signed({7'd0, lowered});
      adjust_up2 <= 2 * A - $signed({7'd0, lowered});
      input_down <= input_down_next[9:0];
      input_hold <= input_hold_next[9:0];
      input_up <= input_up_next[9:0];
      input_up2 <= input_up2_next[9:0];
      sum_down <= input_down - low_byte;
      sum_hold <= input_hold - low_byte;
      sum_up <= input_up - low_byte;
      sum_up2 <= input_up2 - low_byte;
      state <= next_pick;
    end
  end

endmodule

module prefix_adder (
  input  logic [10:0] a,
  input  logic [10:0] b,
  input  logic        carry_in,
  output logic [10:0] sum
);

  // Kogge-Stone, written out because the synthesised ripple adder missed the
  // modulator's 3.6 ns at the slow corner
  logic [10:0] generate_bits [5];
  logic [10:0] propagate_bits [5];

  assign generate_bits[0] = {a[10:1] & b[10:1], (a[0] & b[0]) | ((a[0] ^ b[0]) & carry_in)};
  assign propagate_bits[0] = a ^ b;

  for (genvar level = 0; level < 4; level++) begin : prefix
    localparam int DISTANCE = 1 << level;
    for (genvar i = 0; i < 11; i++) begin : bit_
      if (i < DISTANCE) begin : pass
        assign generate_bits[level + 1][i] = generate_bits[level][i];
        assign propagate_bits[level + 1][i] = propagate_bits[level][i];
      end else begin : merge
        assign generate_bits[level + 1][i] = generate_bits[level][i]
                                           | (propagate_bits[level][i] & generate_bits[level][i - DISTANCE]);
        assign propagate_bits[level + 1][i] = propagate_bits[level][i] & propagate_bits[level][i - DISTANCE];
      end
    end
  end

  assign sum = propagate_bits[0] ^ {generate_bits[4][9:0], carry_in};

endmodule
