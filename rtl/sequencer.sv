`timescale 1ns/1ps

module sequencer #(
  parameter int STARTUP_CYCLES = 80
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] ratio,
  input  logic [3:0] preset_band,
  input  logic [1:0] preset_range,
  input  logic       lock_set,
  output logic       bias_en,
  output logic       out_en,
  output logic       div_rstb,
  output logic       load,
  output logic       start,
  output logic [4:0] ratio_q,
  output logic       ratio_error,
  output logic [3:0] band,
  output logic [1:0] range,
  output logic [3:0] p,
  output logic       ext,
  output logic [1:0] efm_sel
);

  typedef enum logic [1:0] {
    WAIT  = 2'd0,
    PAUSE = 2'd1,
    HOLD  = 2'd2,
    RUN   = 2'd3
  } state_t;

  localparam logic [6:0] WAIT_LAST = 7'(STARTUP_CYCLES - 1);

  state_t     state;
  logic [6:0] wait_count;
  logic       ratio_valid;
  logic       ratio_write;

  assign ratio_valid = (ratio >= 5'd8) && (ratio <= 5'd16);
  assign ratio_write = ratio_valid && (ratio != ratio_q);
  assign load = (state == WAIT) || ratio_write;
  assign start = (state == HOLD) && !ratio_write;

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT;
      wait_count <= 7'd0;
      bias_en <= 1'b0;
      out_en <= 1'b0;
      div_rstb <= 1'b0;
    end else begin
      bias_en <= 1'b1;
      if (lock_set)
        out_en <= 1'b1;

      case (state)
        WAIT: begin
          if (wait_count == WAIT_LAST)
            state <= HOLD;
          else
            wait_count <= wait_count + 7'd1;
        end
        PAUSE: begin
          div_rstb <= 1'b0;
          if (!ratio_write)
            state <= HOLD;
        end
        HOLD: begin
          if (ratio_write) begin
            state <= PAUSE;
          end else begin
            div_rstb <= 1'b1;
            state <= RUN;
          end
        end
        RUN: begin
          if (ratio_write)
            state <= PAUSE;
        end
        default: state <= WAIT;
      endcase
    end
  end

  // ratio, divider controls and preset codes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio_q <= 5'd16;
      ratio_error <= 1'b0;
      p <= 4'd0;
      ext <= 1'b0;
      efm_sel <= 2'd1;
      band <= 4'd0;
      range <= 2'd0;
    end else begin
      ratio_error <= !ratio_valid;
      if (ratio_write) begin
        ratio_q <= ratio;
        p <= (ratio == 5'd16) ? 4'd0 : {1'b0, ratio[2:0]};
        ext <= (ratio != 5'd16);
        efm_sel <= (ratio >= 5'd13) ? 2'd1 : 2'd0;
      end
      if (load) begin
        band <= preset_band;
        range <= preset_range;
      end
    end
  end

endmodule
