`timescale 1ns/1ps

module lock_detect #(
  parameter int COUNT_WIDTH = 9
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   running,
  input  logic                   at_limit,
  input  logic                   up,
  input  logic [COUNT_WIDTH-1:0] efm_count,
  input  logic                   efm_sel,
  input  logic [4:0]             ratio,
  output logic                   lock,
  output logic                   lock_set,
  output logic                   restart,
  output logic                   restart_gentle,
  output logic                   restart_frequency,
  output logic signed [12:0]     count_error,
  output logic                   window_end
);

  logic [4:0] cycle;
  logic [5:0] up_count;
  logic [4:0] run_length;
  logic       last_up;
  logic       long_run;
  logic [1:0] good_windows;
  logic       bad_before;
  logic [COUNT_WIDTH-1:0] count_start;

  logic [5:0] up_total;
  logic [4:0] run_next;
  logic       long_next;
  logic [COUNT_WIDTH-1:0] efm_delta;
  logic signed [12:0] freq_error;
  logic [1:0] divide;
  logic       freq_pass;
  logic       freq_miss;
  logic       window_good;
  logic       window_bad;

  assign window_end = running && (cycle == 5'd31);
  assign up_total = up_count + {5'd0, up};

  // run of equal decisions, saturating above 16
  always_comb begin
    if (up != last_up)
      run_next = 5'd1;
    else if (run_length == 5'd17)
      run_next = run_length;
    else
      run_next = run_length + 5'd1;
  end
  assign long_next = long_run || (run_next > 5'd16);

  // efm_clk count against 32 N / d, scaled by d to stay in integers
  assign efm_delta = efm_count - count_start;
  assign divide = efm_sel ? 2'd3 : 2'd2;
  always_comb begin
    freq_error = $signed({2'b00, 11'(efm_delta) * 11'(divide)}) - $signed({3'b000, ratio, 5'b00000});
    freq_pass = (freq_error <= $signed({11'd0, divide})) && (freq_error >= -$signed({11'd0, divide}));
    freq_miss = (freq_error > $signed({10'd0, divide, 1'b0})) || (freq_error < -$signed({10'd0, divide, 1'b0}));
  end

  assign window_good = (up_total >= 6'd8) && (up_total <= 6'd24) && !long_next && freq_pass;
  assign window_bad = (up_total < 6'd4) || (up_total > 6'd28);

  // a bad window clears only a set lock, so the acquisition that follows a
  // restart is never cut short by its own first windows. The count of up
  // takes two bad windows in a row, because a loop tracking at about 1 MHz
  // gives a single window of more than 28 equal decisions from the DCO's own
  // noise. A miss of the count of up alone restarts the gears from the gentle
  // step, the word's limit the slew, and a frequency miss a held frequency
  // count ahead of the slew.
  assign restart = lock && ((window_end && ((window_bad && bad_before) || freq_miss)) || at_limit);
  assign restart_gentle = restart && !at_limit && !freq_miss;
  assign restart_frequency = lock && window_end && freq_miss;
  assign count_error = freq_error;
  assign lock_set = window_end && !restart && window_good && (good_windows != 2'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= 5'd0;
      up_count <= 6'd0;
      run_length <= 5'd0;
      last_up <= 1'b0;
      long_run <= 1'b0;
      good_windows <= 2'd0;
      bad_before <= 1'b0;
      count_start <= '0;
      lock <= 1'b0;
    end else if (start || restart || !running) begin
      cycle <= 5'd0;
      up_count <= 6'd0;
      run_length <= 5'd0;
      last_up <= 1'b0;
      long_run <= 1'b0;
      good_windows <= 2'd0;
      bad_before <= 1'b0;
      count_start <= efm_count;
      lock <= 1'b0;
    end else begin
      cycle <= cycle + 5'd1;
      run_length <= run_next;
      last_up <= up;

      if (window_end) begin
        up_count <= 6'd0;
        long_run <= 1'b0;
        count_start <= efm_count;
        bad_before <= window_bad;
        if (!window_good)
          good_windows <= 2'd0;
        else if (good_windows != 2'd2)
          good_windows <= good_windows + 2'd1;
        if (lock_set)
          lock <= 1'b1;
      end else begin
        up_count <= up_total;
        long_run <= long_next;
      end
    end
  end

endmodule
