`timescale 1ns/1ps

module code_crossing #(
  // efm_clk edges from loading frac to the first fine code that carries its dither
  parameter int LATENCY = 5
) (
  input  logic              ref_clk,
  input  logic              ref_rst_n,
  input  logic              efm_clk,
  input  logic              efm_rst_n,
  input  logic [3:0]        band_source,
  input  logic [1:0]        range_source,
  input  logic [13:0]       word_source,
  input  logic signed [2:0] dither,
  output logic [3:0]        band,
  output logic [1:0]        range,
  output logic [5:0]        fine,
  output logic [7:0]        frac
);

  logic       toggle;
  logic [2:0] toggle_sync;
  logic       take;
  logic [3:0] band_taken;
  logic [1:0] range_taken;
  logic [5:0] whole_taken;
  logic [LATENCY-3:0][11:0] line;
  logic [3:0] band_lined;
  logic [1:0] range_lined;
  logic [5:0] whole;
  logic [5:0] lined_down;
  logic [5:0] lined_hold;
  logic [5:0] lined_up;
  logic [5:0] lined_up2;
  logic [5:0] fine_down;
  logic [5:0] fine_hold;
  logic [5:0] fine_up;
  logic [5:0] fine_up2;
  logic [5:0] pick_source;
  logic [5:0] pick_held;
  logic [LATENCY-1:0] apply_delay;
  logic       apply;
  logic [3:0] band_pending;
  logic [1:0] range_pending;
  logic [5:0] down_pending;
  logic [5:0] hold_pending;
  logic [5:0] up_pending;
  logic [5:0] up2_pending;

  // the sources are ref registers, so each one is stable for a whole
  // reference period after the toggle flips
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      toggle <= 1'b0;
    else
      toggle <= !toggle;
  end

  always_ff @(posedge efm_clk or negedge efm_rst_n) begin
    if (!efm_rst_n)
      toggle_sync <= 3'b000;
    else
      toggle_sync <= {toggle_sync[1:0], toggle};
  end

  assign take = toggle_sync[2] ^ toggle_sync[1];

  // band, range and the integer part wait for the fraction to pass the modulator,
  // so that a word crossing an integer boundary gives no transient of a whole code.
  // Each take enters a line that shifts on every efm_clk edge, because a take can follow
  // the last one within LATENCY edges (N = 8, 9, 13 and 14, the search at /4 and a switch
  // of efm_sel).
  always_ff @(posedge efm_clk or negedge efm_rst_n) begin
    if (!efm_rst_n)
      apply_delay <= '0;
    else
      apply_delay <= {apply_delay[LATENCY-2:0], take};
  end

  assign apply = apply_delay[LATENCY-1];

  always_ff @(posedge efm_clk or negedge efm_rst_n) begin
    if (!efm_rst_n) begin
      band_taken <= 4'd0;
      range_taken <= 2'd0;
      whole_taken <= 6'd32;
      line <= {(LATENCY-2){12'd32}};
    end else begin
      if (take) begin
        band_taken <= band_source;
        range_taken <= range_source;
        whole_taken <= word_source[13:8];
      end
      line <= {line[LATENCY-4:0], band_taken, range_taken, whole_taken};
    end
  end

  // fine for each dither value, clamped to 0..63, formed a stage ahead of the
  // pending registers, so that only a mux follows the modulator register
  assign {band_lined, range_lined, whole} = line[LATENCY-3];
  assign lined_down = (whole == 6'd0) ? 6'd0 : whole - 6'd1;
  assign lined_hold = whole;
  assign lined_up = (whole == 6'd63) ? 6'd63 : whole + 6'd1;
  assign lined_up2 = (whole >= 6'd62) ? 6'd63 : whole + 6'd2;

  always_comb begin
    case (dither)
      -3'sd1: begin
        pick_source = down_pending;
        pick_held = fine_down;
      end
      3'sd1: begin
        pick_source = up_pending;
        pick_held = fine_up;
      end
      3'sd2: begin
        pick_source = up2_pending;
        pick_held = fine_up2;
      end
      default: begin
        pick_source = hold_pending;
        pick_held = fine_hold;
      end
    endcase
  end

  always_ff @(posedge efm_clk or negedge efm_rst_n) begin
    if (!efm_rst_n) begin
      band <= 4'd0;
      range <= 2'd0;
      frac <= 8'd0;
      band_pending <= 4'd0;
      range_pending <= 2'd0;
      down_pending <= 6'd31;
      hold_pending <= 6'd32;
      up_pending <= 6'd33;
      up2_pending <= 6'd34;
      fine_down <= 6'd31;
      fine_hold <= 6'd32;
      fine_up <= 6'd33;
      fine_up2 <= 6'd34;
      fine <= 6'd32;
    end else begin
      if (take)
        frac <= word_source[7:0];

      band_pending <= band_lined;
      range_pending <= range_lined;
      down_pending <= lined_down;
      hold_pending <= lined_hold;
      up_pending <= lined_up;
      up2_pending <= lined_up2;

      if (apply) begin
        band <= band_pending;
        range <= range_pending;
        fine_down <= down_pending;
        fine_hold <= hold_pending;
        fine_up <= up_pending;
        fine_up2 <= up2_pending;
      end

      fine <= apply ? pick_source : pick_held;
    end
  end

endmodule
