`timescale 1ns/1ps

module pi_filter #(
  parameter int KP_ACQ = 1140,
  parameter int KP_TRACK = 6,
  parameter int KI = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        start,
  input  logic        up,
  input  logic [13:0] preset_word,
  output logic [13:0] word,
  output logic        running,
  output logic        at_limit
);

  localparam logic [21:0] INTEGRAL_MAX = '1;
  localparam logic [21:0] KI_STEP = 22'(KI);
  localparam logic [10:0] KP_START = 11'(KP_ACQ);
  localparam logic [10:0] KP_FINAL = 11'(KP_TRACK);
  localparam logic signed [16:0] WORD_MIN = 17'sd256;
  localparam logic signed [16:0] WORD_MAX = 17'sd15871;
  localparam logic [13:0] WORD_RESET = 14'd8192;

  logic        tracking;
  logic [21:0] integral;
  logic [21:0] integral_next;
  logic [10:0] kp;
  logic [10:0] kp_now;
  logic [3:0]  stage_count;
  logic signed [16:0] word_sum;
  logic [13:0] word_next;
  logic [13:0] integral_whole;
  logic [13:0] word_low;

  // integral step, saturating
  always_comb begin
    if (up)
      integral_next = (integral > INTEGRAL_MAX - KI_STEP) ? INTEGRAL_MAX : integral + KI_STEP;
    else
      integral_next = (integral < KI_STEP) ? '0 : integral - KI_STEP;
  end

  assign integral_whole = integral[21:8];

  // proportional step on the old integral, integer part held in 1..61
  assign kp_now = start ? KP_START : kp;
  assign word_sum = up ? $signed({3'b000, integral_whole}) + $signed({6'b000000, kp_now})
                       : $signed({3'b000, integral_whole}) - $signed({6'b000000, kp_now});
  assign word_low = word_sum[13:0];

  always_comb begin
    if (word_sum < WORD_MIN)
      word_next = WORD_MIN[13:0];
    else if (word_sum > WORD_MAX)
      word_next = WORD_MAX[13:0];
    else
      word_next = word_low;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= {WORD_RESET, 8'h00};
      word <= WORD_RESET;
      kp <= KP_START;
      stage_count <= 4'd15;
      running <= 1'b0;
      tracking <= 1'b0;
    end else if (load) begin
      integral <= {preset_word, 8'h00};
      word <= preset_word;
      kp <= KP_START;
      stage_count <= 4'd15;
      running <= 1'b0;
      tracking <= 1'b0;
    end else if (start) begin
      // the start edge is the first acquisition step
      word <= word_next;
      kp <= KP_START;
      stage_count <= 4'd14;
      running <= 1'b1;
      tracking <= 1'b0;
    end else if (running) begin
      word <= word_next;
      if (tracking)
        integral <= integral_next;

      // gear shift
      if (!tracking) begin
        if (stage_count != 4'd0) begin
          stage_count <= stage_count - 4'd1;
        end else if ((kp >> 1) > KP_FINAL) begin
          kp <= kp >> 1;
          stage_count <= 4'd3;
        end else begin
          kp <= KP_FINAL;
          tracking <= 1'b1;
        end
      end
    end
  end

  assign at_limit = (word[13:8] <= 6'd1) || (word[13:8] >= 6'd61);

endmodule
