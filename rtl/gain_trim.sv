`timescale 1ns/1ps

module gain_trim #(
  parameter int TRACK_WINDOW = 1 << 18,
  parameter int CALIBRATION_WINDOW = 1 << 12,
  parameter int TRACK_AMPLITUDE = 1,
  parameter int CALIBRATION_AMPLITUDE = 4,
  parameter int TRACK_SHIFT = 5,
  parameter int CALIBRATION_SHIFT = 4,
  parameter int COARSE_SHIFT = 3,
  parameter int LOOP_GAIN = 88
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        calibrating,
  input  logic        coarse,
  input  logic        active,
  input  logic        up,
  input  logic [11:0] rule_step,
  input  logic [11:0] start_step,
  output logic [11:0] track_step,
  output logic [15:0] integral_step,
  output logic signed [3:0] offset,
  output logic [11:0] step,
  output logic        window_done
);

  localparam int LAG_FIRST = 4;
  localparam int LAGS = 4;
  localparam int HISTORY = LAG_FIRST + LAGS - 1;
  localparam logic [22:0] SEED = 23'h1F35A7;
  // loop gain of LOOP_GAIN / 1024 a cycle, summed over the lags and the window
  localparam longint TRACK_THRESHOLD = (longint'(LOOP_GAIN) * LAGS * TRACK_AMPLITUDE * TRACK_WINDOW) >>> 10;
  localparam longint CALIBRATION_THRESHOLD = (longint'(LOOP_GAIN) * LAGS * CALIBRATION_AMPLITUDE * CALIBRATION_WINDOW) >>> 10;

  logic [3:0]  fraction;
  logic [22:0] lfsr;
  logic [HISTORY-1:0] history;
  logic [2:0]  run;
  logic signed [31:0] total;
  logic [19:0] count;

  logic [4:0]  carry_sum;
  logic [11:0] low;
  logic [11:0] high;
  logic [15:0] rule_scaled;
  logic [11:0] start_clamped;
  logic        correlating;
  logic [2:0]  disagreements;
  logic signed [15:0] contribution;
  logic signed [31:0] total_next;
  logic        window_end;
  logic [11:0] move;
  logic [12:0] lowered;
  logic [12:0] raised;
  logic [11:0] step_next;
  logic        bit_next;
  logic signed [3:0] amplitude;
  logic [3:0]  shift;

  // integer step plus the fraction's carry, integral at Ki/Kp = 1/16
  assign carry_sum = {1'b0, fraction} + {1'b0, step[3:0]};
  assign track_step = {4'd0, step[11:4]} + {11'd0, carry_sum[4]};
  assign integral_step = {4'd0, step};

  // bounds at a half and twice the crossover rule's step
  assign rule_scaled = {rule_step, 4'd0};
  assign low = (rule_step > 12'd511) ? 12'hfff : {rule_step[8:0], 3'd0};
  assign high = (rule_step > 12'd127) ? 12'hfff : {rule_step[6:0], 5'd0};
  assign start_clamped = (start_step == 12'd0) ? ((rule_scaled > 16'hfff) ? 12'hfff : rule_scaled[11:0])
                       : (start_step < low) ? low : (start_step > high) ? high : start_step;

  // disagreements of up with the sequence bits applied 4 to 7 edges before
  always_comb begin
    disagreements = '0;
    for (int lag = LAG_FIRST; lag < LAG_FIRST + LAGS; lag++)
      disagreements = disagreements + {2'd0, up != history[lag - 1]};
  end

  assign correlating = active && (run == 3'(HISTORY));
  assign contribution = $signed({4'd0, track_step}) * $signed({13'd0, disagreements, 1'b0} - 16'sd4);
  assign total_next = total + 32'(contribution);
  assign window_end = correlating && (calibrating ? (count == 20'(CALIBRATION_WINDOW - 1)) : (count == 20'(TRACK_WINDOW - 1)));

  // a sum above the threshold is a loop gain above the target, so the step falls
  assign shift = coarse ? 4'(COARSE_SHIFT) : calibrating ? 4'(CALIBRATION_SHIFT) : 4'(TRACK_SHIFT);
  assign move = ((step >> shift) == 12'd0) ? 12'd1 : step >> shift;
  assign lowered = {1'b0, step} - {1'b0, move};
  assign raised = {1'b0, step} + {1'b0, move};

  assign step_next = (64'(total_next) > (calibrating ? CALIBRATION_THRESHOLD : TRACK_THRESHOLD))
                   ? ((!lowered[12] && lowered[11:0] > low) ? lowered[11:0] : low)
                   : ((raised < {1'b0, high}) ? raised[11:0] : high);

  assign bit_next = lfsr[22] ^ lfsr[17];
  assign amplitude = calibrating ? 4'(CALIBRATION_AMPLITUDE) : 4'(TRACK_AMPLITUDE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= 12'd16;
      fraction <= '0;
      lfsr <= SEED;
      history <= '0;
      run <= '0;
      total <= '0;
      count <= '0;
      offset <= '0;
      window_done <= 1'b0;
    end else begin
      window_done <= 1'b0;
      if (load) begin
        step <= start_clamped;
        history <= '0;
        run <= '0;
        total <= '0;
        count <= '0;
        offset <= '0;
      end else begin
        fraction <= carry_sum[3:0];

        // correlation and the step at the window's end
        if (correlating) begin
          if (window_end) begin
            step <= step_next;
            total <= '0;
            count <= '0;
            window_done <= 1'b1;
          end else begin
            total <= total_next;
            count <= count + 20'd1;
          end
        end

        // next sequence bit on the word
        if (active) begin
          lfsr <= {lfsr[21:0], bit_next};
          history <= {history[HISTORY-2:0], bit_next};
          if (run != 3'(HISTORY))
            run <= run + 3'd1;
          offset <= bit_next ? amplitude : -amplitude;
        end else begin
          run <= '0;
          offset <= '0;
        end
      end
    end
  end

endmodule
