`timescale 1ns/1ps

module tb_loop_core;

  localparam real REF_PERIOD = 25.0;

  logic        ref_clk = 1'b0;
  logic        efm_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        load = 1'b0;
  logic        start = 1'b0;
  logic        gentle = 1'b0;
  logic        up = 1'b0;
  logic [13:0] preset_word = '0;
  logic [4:0]  ratio = 5'd16;
  logic [7:0]  trim_count = 8'd36;
  logic        calibrating = 1'b0;
  logic        coarse = 1'b0;
  logic [11:0] trim_start = '0;

  logic [9:0]  efm_count;
  logic [11:0] slew_step, gentle_step, track_step;
  logic [13:0] word;
  logic        lock, lock_set, lock_lost, running, tracking;
  logic [11:0] trim_step;
  logic        trim_window;

  step_table steps (
    .trim_count    (trim_count),
    .ratio         (ratio),
    .slew_step     (slew_step),
    .gentle_step   (gentle_step),
    .track_step    (track_step)
  );

  count_crossing #(.WIDTH(10)) counter (
    .efm_clk   (efm_clk),
    .efm_rst_n (rst_n),
    .ref_clk   (ref_clk),
    .ref_rst_n (rst_n),
    .count     (efm_count)
  );

  // short trim windows, so that a stimulus of a few hundred edges ends some
  loop_core #(.COUNT_WIDTH(10), .TRACK_WINDOW(64), .CALIBRATION_WINDOW(32)) core (
    .clk           (ref_clk),
    .rst_n         (rst_n),
    .load          (load),
    .start         (start),
    .gentle        (gentle),
    .up            (up),
    .preset_word   (preset_word),
    .efm_count     (efm_count),
    .ratio         (ratio),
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
    .lock          (lock),
    .lock_set      (lock_set),
    .lock_lost     (lock_lost),
    .running       (running),
    .tracking      (tracking)
  );

  always #(REF_PERIOD / 2.0) ref_clk = !ref_clk;

  // efm_clk pulses spread inside one reference period, clear of both edges
  task automatic efm_pulses(input int pulses);
    real gap;
    gap = (REF_PERIOD - 4.0) / (pulses + 1);
    #1.0;
    for (int i = 0; i < pulses; i++) begin
      #(gap / 2.0) efm_clk = 1'b1;
      #(gap / 2.0) efm_clk = 1'b0;
    end
  endtask

  string path;
  int file, code, edges, value_ratio, value_trim, value_word, value_calibrating, value_step, value_coarse, value_up, value_count,
      value_start, value_gentle;

  initial begin
    if ($test$plusargs("table")) begin
      for (int n = 8; n <= 16; n++)
        for (int c = 0; c <= 80; c++) begin
          ratio = 5'(n);
          trim_count = 8'(c);
          #1;
          $display("steps %0d %0d %0d %0d %0d", n, c, slew_step, gentle_step, track_step);
        end
      $display("done");
      $finish;
    end

    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    code = $fscanf(file, "%d %d %d %d %d %d\n", value_ratio, value_trim, value_word, value_calibrating, value_step,
                   value_coarse);
    if (code != 6) $fatal(1, "garbled stimulus header");
    ratio = 5'(value_ratio);
    trim_count = 8'(value_trim);
    preset_word = 14'(value_word);
    calibrating = value_calibrating[0];
    trim_start = 12'(value_step);
    coarse = value_coarse[0];

    // reset, then one load edge
    #1 rst_n = 1'b0;
    @(posedge ref_clk);
    #1 rst_n = 1'b1;
    load = 1'b1;
    @(posedge ref_clk);
    #1 load = 1'b0;

    // each line drives the inputs of one edge and the efm_clk pulses of the period before it
    edges = 0;
    while ($fscanf(file, "%d %d %d %d\n", value_up, value_count, value_start, value_gentle) == 4) begin
      up = value_up[0];
      start = value_start[0];
      gentle = value_gentle[0];
      efm_pulses(value_count);
      @(posedge ref_clk);
      #0.5 $display("edge %0d %0d %0d %0d %0d", edges, word, lock, tracking, trim_step);
      #0.5 ;
      edges++;
    end
    $fclose(file);
    $display("done");
    $finish;
  end

endmodule
