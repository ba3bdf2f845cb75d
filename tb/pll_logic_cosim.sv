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
  parameter int PRESET_TRIM = 38,
  parameter int STARTUP_CYCLES = 4,
  parameter real RELEASE_LATE_NS = 1.0,
  parameter logic [24:0] START_LEVELS = '0
) (
  input  logic [3:0]  inputs,
  output logic [24:0] outputs
);
  logic ref_clock, efm_clk, up, rst_n;
  assign {ref_clock, efm_clk, up, rst_n} = inputs;

  logic bias_en, filter_bypass, out_en, ext, div_rstb, lock, ratio_error;
  logic [3:0] band, p;
  logic [1:0] range_trim, efm_sel;
  logic [5:0] fine;
  logic [13:0] word;

  // the stored state enters through the restore path on the first edges after the reset
  // releases, before the start-up wait ends, so the logic locks RATIO without a search
  logic        reg_write;
  logic [5:0]  reg_address;
  logic [31:0] reg_wdata;
  logic [31:0] reg_rdata;
  logic        cal_fail;
  integer      restore_edges = 0;

  always @(posedge ref_clock or negedge rst_n)
    if (!rst_n) restore_edges <= 0;
    else if (restore_edges < 8) restore_edges <= restore_edges + 1;

  always @(negedge ref_clock) begin
    reg_write <= rst_n && (restore_edges == 2 || restore_edges == 3);
    reg_address <= (restore_edges == 2) ? 6'h00 : 6'(16 + RATIO - 8);
    reg_wdata <= (restore_edges == 2) ? 32'(RATIO)
               : {1'b1, 3'b000, 8'(PRESET_TRIM), 2'(PRESET_RANGE), 4'(PRESET_BAND), 14'(PRESET_WORD)};
  end

  pll_logic #(.STARTUP_CYCLES(STARTUP_CYCLES)) logic_core (
    .\ref (ref_clock), .efm_clk(efm_clk), .up(up), .rst_n(rst_n),
    .reg_write(reg_write), .reg_address(reg_address), .reg_wdata(reg_wdata),
    .bias_en(bias_en), .filter_bypass(filter_bypass), .out_en(out_en), .band(band), .range(range_trim), .fine(fine),
    .p(p), .ext(ext), .div_rstb(div_rstb), .efm_sel(efm_sel), .lock(lock),
    .ratio_error(ratio_error), .cal_fail(cal_fail), .word(word), .reg_rdata(reg_rdata)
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

  // the DCO holds the stored range from the start, so the bypass pulse of the logic's own load
  // of that range is not passed on; a later range change passes its pulse
  logic range_moved = 1'b0;
  always @(range_trim) if (released) range_moved <= 1'b1;

  assign outputs = START_LEVELS ^ {1'b1, out_en, band_out, range_out, fine_out, p, ext, div_rstb_late, efm_sel, lock,
                                   ratio_error, range_moved && filter_bypass};
endmodule
