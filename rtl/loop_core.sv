`timescale 1ns/1ps

module loop_core #(
  parameter int COUNT_WIDTH = 9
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
  input  logic [15:0]            integral_step,
  output logic [13:0]            word,
  output logic [13:0]            settled,
  output logic                   lock,
  output logic                   lock_set,
  output logic                   lock_lost,
  output logic                   running,
  output logic                   tracking
);

  logic at_limit;
  logic lost_gentle;

  // a loss of lock restarts the acquisition with the integral kept
  pi_filter filter (
    .clk           (clk),
    .rst_n         (rst_n),
    .load          (load),
    .start         (start || lock_lost),
    .gentle        (lock_lost ? lost_gentle : gentle),
    .up            (up),
    .preset_word   (preset_word),
    .slew_step     (slew_step),
    .gentle_step   (gentle_step),
    .track_step    (track_step),
    .integral_step (integral_step),
    .word          (word),
    .settled       (settled),
    .running       (running),
    .tracking      (tracking),
    .at_limit      (at_limit)
  );

  lock_detect #(
    .COUNT_WIDTH (COUNT_WIDTH)
  ) detector (
    .clk            (clk),
    .rst_n          (rst_n),
    .start          (start || load),
    .running        (running),
    .at_limit       (at_limit),
    .up             (up),
    .efm_count      (efm_count),
    .efm_sel        (ratio >= 5'd13),
    .ratio          (ratio),
    .lock           (lock),
    .lock_set       (lock_set),
    .restart        (lock_lost),
    .restart_gentle (lost_gentle)
  );

endmodule
