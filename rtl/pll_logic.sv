`timescale 1ns/1ps

module pll_logic #(
  parameter int STARTUP_CYCLES = 800,
  parameter int TRACK_WINDOW = 1 << 18,
  parameter int CALIBRATION_WINDOW = 1 << 12
) (
  // the port keeps the name ref, which is a SystemVerilog keyword, so it is escaped
  input  logic        \ref ,
  input  logic        efm_clk,
  input  logic        up,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [5:0]  reg_address,
  input  logic [31:0] reg_wdata,
  output logic        bias_en,
  output logic        filter_bypass,
  output logic        out_en,
  output logic [3:0]  band,
  output logic [1:0]  range,
  output logic [5:0]  fine,
  output logic [3:0]  p,
  output logic        ext,
  output logic        div_rstb,
  output logic [1:0]  efm_sel,
  output logic        lock,
  output logic        ratio_error,
  output logic        cal_fail,
  output logic [13:0] word,
  output logic [31:0] reg_rdata
);

  localparam int COUNT_WIDTH = 10;

  logic ref_rst_n;
  logic efm_rst_n;
  logic load;
  logic start;
  logic gentle;
  logic lock_set;
  logic lock_lost;
  logic running;
  logic tracking;
  logic holding;
  logic held;
  logic searching;
  logic [13:0] preset_word;
  logic [13:0] settled;
  logic [4:0] loop_ratio;
  logic [7:0] trim_count;
  logic [11:0] slew_step;
  logic [11:0] gentle_step;
  logic [11:0] track_step;
  logic        calibrating;
  logic        coarse;
  logic [11:0] trim_start;
  logic [11:0] trim_step;
  logic        trim_window;
  logic [3:0] band_source;
  logic [1:0] range_source;
  logic [COUNT_WIDTH-1:0] efm_count;
  logic [7:0] frac;
  logic signed [2:0] dither;

  // reset release per domain
  reset_sync ref_reset (
    .clk        (\ref ),
    .rst_n      (rst_n),
    .rst_n_sync (ref_rst_n)
  );

  reset_sync efm_reset (
    .clk        (efm_clk),
    .rst_n      (rst_n),
    .rst_n_sync (efm_rst_n)
  );

  // reference domain
  sequencer #(
    .STARTUP_CYCLES (STARTUP_CYCLES),
    .COUNT_WIDTH    (COUNT_WIDTH)
  ) control (
    .clk           (\ref ),
    .rst_n         (ref_rst_n),
    .reg_write     (reg_write),
    .reg_address   (reg_address),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .efm_count     (efm_count),
    .word          (word),
    .settled       (settled),
    .lock          (lock),
    .lock_set      (lock_set),
    .tracking      (tracking),
    .holding       (holding),
    .held          (held),
    .load          (load),
    .start         (start),
    .gentle        (gentle),
    .preset_word   (preset_word),
    .loop_ratio    (loop_ratio),
    .trim_count    (trim_count),
    .calibrating   (calibrating),
    .coarse        (coarse),
    .trim_start    (trim_start),
    .trim_step     (trim_step),
    .trim_window   (trim_window),
    .bias_en       (bias_en),
    .filter_bypass (filter_bypass),
    .out_en        (out_en),
    .div_rstb      (div_rstb),
    .band          (band_source),
    .range         (range_source),
    .p             (p),
    .ext           (ext),
    .efm_sel       (efm_sel),
    .ratio_error   (ratio_error),
    .cal_fail      (cal_fail),
    .searching     (searching)
  );

  step_table steps (
    .trim_count    (trim_count),
    .ratio         (loop_ratio),
    .slew_step     (slew_step),
    .gentle_step   (gentle_step),
    .track_step    (track_step)
  );

  loop_core #(
    .COUNT_WIDTH        (COUNT_WIDTH),
    .TRACK_WINDOW       (TRACK_WINDOW),
    .CALIBRATION_WINDOW (CALIBRATION_WINDOW)
  ) core (
    .clk           (\ref ),
    .rst_n         (ref_rst_n),
    .load          (load),
    .start         (start),
    .gentle        (gentle),
    .up            (up),
    .preset_word   (preset_word),
    .efm_count     (efm_count),
    .ratio         (loop_ratio),
    .slew_step     (slew_step),
    .gentle_step   (gentle_step),
    .track_step    (track_step),
    .trim_count    (trim_count),
    .calibrating   (calibrating),
    .coarse        (coarse),
    .trim_start    (trim_start),
    .trim_step     (trim_step),
    .trim_window   (trim_window),
    .word          (word),
    .settled       (settled),
    .lock          (lock),
    .lock_set      (lock_set),
    .lock_lost     (lock_lost),
    .running       (running),
    .tracking      (tracking),
    .holding       (holding),
    .held          (held)
  );

  // efm_clk domain and the crossings
  count_crossing #(
    .WIDTH (COUNT_WIDTH)
  ) efm_counter (
    .efm_clk   (efm_clk),
    .efm_rst_n (efm_rst_n),
    .ref_clk   (\ref ),
    .ref_rst_n (ref_rst_n),
    .count     (efm_count)
  );

  code_crossing codes (
    .ref_clk      (\ref ),
    .ref_rst_n    (ref_rst_n),
    .efm_clk      (efm_clk),
    .efm_rst_n    (efm_rst_n),
    .band_source  (band_source),
    .range_source (range_source),
    .word_source  (word),
    .dither       (dither),
    .band         (band),
    .range        (range),
    .fine         (fine),
    .frac         (frac)
  );

  efm modulator (
    .clk    (efm_clk),
    .rst_n  (efm_rst_n),
    .frac   (frac),
    .dither (dither)
  );

endmodule
