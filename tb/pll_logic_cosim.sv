`timescale 1ns/1ps

// one input and one output vector, because d_cosim maps ports by position (first
// element of the instance's list is the vector's most significant bit); the outputs are
// flipped where START_LEVELS is set and the deck drops its inversion there, so the all-low
// outputs of the operating point already give the stored levels
module pll_logic_cosim #(
  parameter int RATIO = 16,
  parameter int PRESET_BAND = 8,
  parameter int PRESET_RANGE = 1,
  parameter int PRESET_WORD = 32 * 256,
  parameter int STARTUP_CYCLES = 4,
  parameter real RELEASE_LATE_NS = 1.0,
  parameter logic [23:0] START_LEVELS = '0
) (
  input  logic [3:0]  inputs,
  output logic [23:0] outputs
);
  logic ref_clock, efm_clk, up, rst_n;
  assign {ref_clock, efm_clk, up, rst_n} = inputs;

  logic bias_en, out_en, ext, div_rstb, lock, ratio_error;
  logic [3:0] band, p;
  logic [1:0] range_trim, efm_sel;
  logic [5:0] fine;
  logic [13:0] word;

  pll_logic #(.STARTUP_CYCLES(STARTUP_CYCLES)) logic_core (
    .\ref (ref_clock), .efm_clk(efm_clk), .up(up), .rst_n(rst_n),
    .ratio(5'(RATIO)), .preset_band(4'(PRESET_BAND)), .preset_range(2'(PRESET_RANGE)),
    .preset_word(14'(PRESET_WORD)),
    .bias_en(bias_en), .out_en(out_en), .band(band), .range(range_trim), .fine(fine),
    .p(p), .ext(ext), .div_rstb(div_rstb), .efm_sel(efm_sel), .lock(lock),
    .ratio_error(ratio_error), .word(word)
  );

  // the run starts from the stored state of a powered tile: bias on and the DCO at the stored
  // codes from the first instant, as the operating point has them, so the regulator starts settled;
  // the logic's own codes take over when it releases the divider, late, so the detector sees a
  // known phase error
  logic div_rstb_late;
  logic released = 1'b0;
  always @(div_rstb) div_rstb_late <= #(RELEASE_LATE_NS) div_rstb;
  always @(posedge div_rstb) released <= 1'b1;

  logic [3:0] band_out;
  logic [1:0] range_out;
  logic [5:0] fine_out;
  assign band_out = released ? band : 4'(PRESET_BAND);
  assign range_out = released ? range_trim : 2'(PRESET_RANGE);
  assign fine_out = released ? fine : 6'(PRESET_WORD >> 8);

  assign outputs = START_LEVELS ^ {1'b1, out_en, band_out, range_out, fine_out, p, ext, div_rstb_late, efm_sel, lock, ratio_error};
endmodule
