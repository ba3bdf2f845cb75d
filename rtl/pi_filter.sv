`timescale 1ns/1ps

module pi_filter #(
  parameter int BLIND_CYCLES = 1,
  parameter int GEAR_CYCLES = 8,
  parameter int GEAR_CROSSINGS = 2,
  parameter int GEAR_HOLD = 3,
  parameter int GEAR_INTEGRAL_SHIFT = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        start,
  input  logic        gentle,
  input  logic        measure,
  input  logic        up,
  input  logic [13:0] preset_word,
  input  logic [11:0] slew_step,
  input  logic [11:0] gentle_step,
  input  logic [11:0] track_step,
  input  logic [15:0] integral_step,
  input  logic signed [31:0] integral_shift,
  output logic [13:0] word,
  output logic [13:0] settled,
  output logic        running,
  output logic        tracking,
  output logic        holding,
  output logic        at_limit
);

  typedef enum logic [2:0] {
    IDLE  = 3'd0,
    BLIND = 3'd1,
    SLEW  = 3'd2,
    GEAR  = 3'd3,
    TRACK = 3'd4,
    HOLD  = 3'd5
  } phase_t;

  localparam logic [21:0] INTEGRAL_MAX = '1;
  localparam logic signed [23:0] INTEGRAL_TOP = 24'sd4194303;
  localparam logic signed [16:0] WORD_MIN = 17'sd256;
  localparam logic signed [16:0] WORD_MAX = 17'sd15871;
  localparam logic [13:0] WORD_RESET = 14'd8192;
  localparam logic [3:0] GEAR_LAST = 4'(GEAR_CYCLES - 1);
  localparam logic [3:0] BLIND_LAST = 4'(BLIND_CYCLES - 1);
  localparam logic [1:0] CROSSINGS = 2'(GEAR_CROSSINGS);
  localparam logic [3:0] HOLD_LAST = 4'(GEAR_HOLD - 1);

  phase_t      phase;
  logic [21:0] integral;
  logic [11:0] kp;
  logic [3:0]  gear_count;
  logic [1:0]  crossings;
  logic        gear_up;
  logic        ending;
  logic        slew_first;
  logic        slew_up;

  logic        slew_end;
  logic [11:0] kp_now;
  logic [15:0] ki_now;
  logic [1:0]  crossings_next;
  logic signed [16:0] word_sum;
  logic [13:0] word_next;
  logic [13:0] word_low;
  logic [21:0] integral_low;
  logic signed [23:0] integral_sum;
  logic [21:0] integral_next;
  logic signed [32:0] integral_moved;

  // step sizes of this edge
  assign slew_end = (phase == SLEW) && !slew_first && (up != slew_up);

  always_comb begin
    case (phase)
      SLEW: begin
        kp_now = kp;
        ki_now = slew_end ? 16'(kp) << GEAR_INTEGRAL_SHIFT : 16'd0;
      end
      GEAR: begin
        kp_now = kp;
        ki_now = 16'(kp) << GEAR_INTEGRAL_SHIFT;
      end
      TRACK: begin
        kp_now = track_step;
        ki_now = integral_step;
      end
      default: begin
        kp_now = 12'd0;
        ki_now = 16'd0;
      end
    endcase
  end

  // proportional step on the old integral, integer part held in 1..61
  assign word_sum = up ? $signed({3'b000, integral[21:8]}) + $signed({5'b00000, kp_now})
                       : $signed({3'b000, integral[21:8]}) - $signed({5'b00000, kp_now});

  assign word_low = word_sum[13:0];

  always_comb begin
    if (word_sum < WORD_MIN)
      word_next = WORD_MIN[13:0];
    else if (word_sum > WORD_MAX)
      word_next = WORD_MAX[13:0];
    else
      word_next = word_low;
  end

  // integral step, saturating
  assign integral_sum = up ? $signed({2'b00, integral}) + $signed({8'd0, ki_now})
                           : $signed({2'b00, integral}) - $signed({8'd0, ki_now});

  assign integral_low = integral_sum[21:0];

  always_comb begin
    if (integral_sum < 0)
      integral_next = '0;
    else if (integral_sum > INTEGRAL_TOP)
      integral_next = INTEGRAL_MAX;
    else
      integral_next = integral_low;
  end

  assign integral_moved = $signed({11'd0, integral}) + 33'(integral_shift);

  assign crossings_next = (crossings != CROSSINGS && up != gear_up) ? crossings + 2'd1 : crossings;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      integral <= {WORD_RESET, 8'h00};
      word <= WORD_RESET;
      kp <= '0;
      gear_count <= '0;
      crossings <= '0;
      gear_up <= 1'b0;
      ending <= 1'b0;
      slew_first <= 1'b0;
      slew_up <= 1'b0;
    end else if (load) begin
      phase <= IDLE;
      integral <= {preset_word, 8'h00};
      word <= preset_word;
    end else if (start) begin
      // the word holds on the start edge
      if (integral_moved < 0)
        integral <= '0;
      else if (integral_moved > $signed({11'd0, INTEGRAL_MAX}))
        integral <= INTEGRAL_MAX;
      else
        integral <= integral_moved[21:0];
      crossings <= '0;
      gear_up <= up;
      ending <= 1'b0;
      if (measure) begin
        phase <= HOLD;
      end else if (gentle) begin
        phase <= GEAR;
        kp <= gentle_step;
        gear_count <= GEAR_LAST;
      end else begin
        phase <= BLIND;
        kp <= slew_step;
        gear_count <= BLIND_LAST;
      end
    end else begin
      case (phase)
        BLIND: begin
          if (gear_count == 4'd0) begin
            phase <= SLEW;
            slew_first <= 1'b1;
          end else begin
            gear_count <= gear_count - 4'd1;
          end
        end
        SLEW: begin
          word <= word_next;
          integral <= integral_next;
          slew_first <= 1'b0;
          if (slew_first)
            slew_up <= up;
          if (slew_end) begin
            phase <= GEAR;
            gear_count <= GEAR_LAST;
            crossings <= '0;
            gear_up <= up;
            ending <= 1'b0;
          end
        end
        GEAR: begin
          word <= word_next;
          integral <= integral_next;
          gear_up <= up;

          // a gear ends after its cycles and its crossings
          if (gear_count != 4'd0) begin
            gear_count <= gear_count - 4'd1;
            crossings <= crossings_next;
          end else if (crossings_next != CROSSINGS) begin
            crossings <= crossings_next;
          end else if (!ending && GEAR_HOLD != 0) begin
            ending <= 1'b1;
            crossings <= crossings_next;
            gear_count <= HOLD_LAST;
          end else if ((kp >> 1) > track_step) begin
            kp <= kp >> 1;
            gear_count <= GEAR_LAST;
            crossings <= '0;
            ending <= 1'b0;
          end else begin
            kp <= track_step;
            phase <= TRACK;
          end
        end
        TRACK: begin
          word <= word_next;
          integral <= integral_next;
        end

        // the word sits on the integral for a window's frequency count
        HOLD: begin
          word <= word_next;
        end
        default: ;
      endcase
    end
  end

  assign settled = integral[21:8];
  assign running = (phase != IDLE);
  assign tracking = (phase == TRACK);
  assign holding = (phase == HOLD);
  assign at_limit = (word[13:8] <= 6'd1) || (word[13:8] >= 6'd61);

endmodule
