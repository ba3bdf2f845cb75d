`timescale 1ns/1ps

module pll_logic #(
  parameter int KP_ACQ = 1140,
  parameter int KP_TRACK = 6,
  parameter int KI = 64,
  parameter int STARTUP_CYCLES = 80
) (
  // the port keeps the name ref, which is a SystemVerilog keyword, so it is escaped
  input  logic        \ref ,
  input  logic        efm_clk,
  input  logic        up,
  input  logic        rst_n,
  input  logic [4:0]  ratio,
  input  logic [3:0]  preset_band,
  input  logic [1:0]  preset_range,
  input  logic [13:0] preset_word,
  output logic        bias_en,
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
  output logic [13:0] word
);

  localparam int COUNT_WIDTH = 9;

  logic ref_rst_n;
  logic efm_rst_n;
  logic load;
  logic start;
  logic restart;
  logic lock_set;
  logic running;
  logic at_limit;
  logic [4:0] ratio_q;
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
    .STARTUP_CYCLES (STARTUP_CYCLES)
  ) control (
    .clk          (\ref ),
    .rst_n        (ref_rst_n),
    .ratio        (ratio),
    .preset_band  (preset_band),
    .preset_range (preset_range),
    .lock_set     (lock_set),
    .bias_en      (bias_en),
    .out_en       (out_en),
    .div_rstb     (div_rstb),
    .load         (load),
    .start        (start),
    .ratio_q      (ratio_q),
    .ratio_error  (ratio_error),
    .band         (band_source),
    .range        (range_source),
    .p            (p),
    .ext          (ext),
    .efm_sel      (efm_sel)
  );

  pi_filter #(
    .KP_ACQ   (KP_ACQ),
    .KP_TRACK (KP_TRACK),
    .KI       (KI)
  ) filter (
    .clk         (\ref ),
    .rst_n       (ref_rst_n),
    .load        (load),
    .start       (start || restart),
    .up          (up),
    .preset_word (preset_word),
    .word        (word),
    .running     (running),
    .at_limit    (at_limit)
  );

  lock_detect #(
    .COUNT_WIDTH (COUNT_WIDTH)
  ) detector (
    .clk       (\ref ),
    .rst_n     (ref_rst_n),
    .start     (start || load),
    .running   (running),
    .at_limit  (at_limit),
    .up        (up),
    .efm_count (efm_count),
    .efm_sel   (efm_sel[0]),
    .ratio     (ratio_q),
    .lock      (lock),
    .lock_set  (lock_set),
    .restart   (restart)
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
