`timescale 1ns/1ps

module loop_core #(
  parameter int COUNT_WIDTH = 9,
  parameter int TRACK_WINDOW = 1 << 18,
  parameter int CALIBRATION_WINDOW = 1 << 12
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   load,
  input  logic                   start,
  input  logic                   gentle,
  input  logic                   up,
  input  logic [13:0]            preset_word,
  input  logic [COUNT_WIDTH-1:0] efm_count,
  input  logic [4:0]             ratio,
  input  logic [11:0]            slew_step,
  input  logic [11:0]            gentle_step,
  input  logic [11:0]            track_step,
  input  logic [7:0]             trim_count,
  input  logic                   calibrating,
  input  logic                   coarse,
  input  logic [11:0]            trim_start,
  output logic [11:0]            trim_step,
  output logic                   trim_window,
  output logic [13:0]            word,
  output logic [13:0]            settled,
  output logic                   lock,
  output logic                   lock_set,
  output logic                   lock_lost,
  output logic                   running,
  output logic                   tracking,
  output logic                   holding,
  output logic                   held
);

  localparam int TRIM_MIN = 8;
  localparam int TRIM_MAX = 63;

  logic at_limit;
  logic lost_gentle;
  logic lost_frequency;
  logic window_end;
  logic signed [12:0] count_error;
  logic [5:0]  count;
  logic [13:0] reciprocal;
  logic signed [27:0] correction;
  logic signed [31:0] integral_shift;
  logic [13:0] filter_word;
  logic [11:0] track_now;
  logic [15:0] integral_now;
  logic signed [3:0] trim_offset;

  // After a frequency miss the word sits on the integral for one window, and the integral
  // then moves by that window's error before the slew, because the slew's 256 ps a cycle
  // (1 %) with the integral frozen cannot pull in a larger error, and the window in which
  // the error arrived may have seen only part of it. The error is (count d - 32 N) / 32 N
  // of frequency and a code is D / 1024 N, so the shift is 8192 / D word units a count,
  // (error * 2^16 / D) >> 3.
  assign count = (trim_count < 8'(TRIM_MIN)) ? 6'(TRIM_MIN) : (trim_count > 8'(TRIM_MAX)) ? 6'(TRIM_MAX) : trim_count[5:0];

  always_comb begin
    reciprocal = '0;
    for (int c = TRIM_MIN; c <= TRIM_MAX; c++)
      if (count == 6'(c))
        reciprocal = 14'((65536 + c / 2) / c);
  end

  assign correction = (28'(count_error) * $signed({14'd0, reciprocal})) >>> 3;
  assign held = holding && window_end;
  assign integral_shift = held ? -(32'(correction) <<< 8) : 32'sd0;

  // loop-gain trim of the tracking step, its sequence added to the word at the DCO
  gain_trim #(
    .TRACK_WINDOW       (TRACK_WINDOW),
    .CALIBRATION_WINDOW (CALIBRATION_WINDOW)
  ) trim (
    .clk           (clk),
    .rst_n         (rst_n),
    .load          (load || start),
    .calibrating   (calibrating),
    .coarse        (coarse),
    .active        (tracking && lock),
    .up            (up),
    .rule_step     (track_step),
    .start_step    (trim_start),
    .track_step    (track_now),
    .integral_step (integral_now),
    .offset        (trim_offset),
    .step          (trim_step),
    .window_done   (trim_window)
  );

  assign word = filter_word + 14'(trim_offset);

  // a loss of lock restarts the acquisition with the integral kept
  pi_filter filter (
    .clk            (clk),
    .rst_n          (rst_n),
    .load           (load),
    .start          (start || lock_lost || held),
    .gentle         (lock_lost ? lost_gentle : gentle && !held),
    .measure        (lock_lost && lost_frequency),
    .up             (up),
    .preset_word    (preset_word),
    .slew_step      (slew_step),
    .gentle_step    (gentle_step),
    .track_step     (track_now),
    .integral_step  (integral_now),
    .integral_shift (integral_shift),
    .word           (filter_word),
    .settled        (settled),
    .running        (running),
    .tracking       (tracking),
    .holding        (holding),
    .at_limit       (at_limit)
  );

  lock_detect #(
    .COUNT_WIDTH (COUNT_WIDTH)
  ) detector (
    .clk               (clk),
    .rst_n             (rst_n),
    .start             (start || load || held),
    .running           (running),
    .at_limit          (at_limit),
    .up                (up),
    .efm_count         (efm_count),
    .efm_sel           (ratio >= 5'd13),
    .ratio             (ratio),
    .lock              (lock),
    .lock_set          (lock_set),
    .restart           (lock_lost),
    .restart_gentle    (lost_gentle),
    .restart_frequency (lost_frequency),
    .count_error       (count_error),
    .window_end        (window_end)
  );

endmodule
