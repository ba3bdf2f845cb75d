`timescale 1ns/1ps

module tb_pll_logic #(
  parameter int WORD_OFFSET = 4
);

  localparam real REF_PERIOD = 25.0;
  localparam real F_TOP = 700.0;
  localparam real BAND_RATIO = 0.955;
  localparam real RANGE_STEP = 0.10;
  localparam real FINE_GAIN = 0.00225;
  localparam real PHASE_ERROR = 1.0;
  localparam real LOCK_LIMIT = 4000.0;
  localparam int STARTUP_CYCLES = 80;
  localparam int TRACK_START = 44;

  logic        ref_clk = 1'b0;
  logic        efm_clk = 1'b0;
  logic        up;
  logic        rst_n = 1'b1;
  logic [4:0]  ratio = 5'd16;
  logic [3:0]  preset_band = 4'd0;
  logic [1:0]  preset_range = 2'd1;
  logic [13:0] preset_word = 14'd8192;

  logic        bias_en;
  logic        out_en;
  logic [3:0]  band;
  logic [1:0]  range;
  logic [5:0]  fine;
  logic [3:0]  p;
  logic        ext;
  logic        div_rstb;
  logic [1:0]  efm_sel;
  logic        lock;
  logic        ratio_error;
  logic [13:0] word;

  int failures = 0;

  pll_logic #(
    .STARTUP_CYCLES (STARTUP_CYCLES)
  ) dut (
    .\ref         (ref_clk),
    .efm_clk      (efm_clk),
    .up           (up),
    .rst_n        (rst_n),
    .ratio        (ratio),
    .preset_band  (preset_band),
    .preset_range (preset_range),
    .preset_word  (preset_word),
    .bias_en      (bias_en),
    .out_en       (out_en),
    .band         (band),
    .range        (range),
    .fine         (fine),
    .p            (p),
    .ext          (ext),
    .div_rstb     (div_rstb),
    .efm_sel      (efm_sel),
    .lock         (lock),
    .ratio_error  (ratio_error),
    .word         (word)
  );

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // reference
  always #(REF_PERIOD / 2.0) ref_clk = !ref_clk;

  // dco model
  function automatic real code_mhz(input logic [3:0] b, input logic [1:0] r, input logic [5:0] f);
    real scale;
    scale = 1.0;
    for (int i = 0; i < b; i++)
      scale = scale * BAND_RATIO;
    return F_TOP * (1.0 + RANGE_STEP * (r - 1.0)) * scale * (1.0 + FINE_GAIN * (f - 32.0));
  endfunction

  function automatic logic [13:0] settled_word(input logic [3:0] b, input logic [1:0] r, input real target);
    real codes;
    codes = 32.0 + (target / code_mhz(b, r, 6'd32) - 1.0) / FINE_GAIN;
    return 14'($rtoi(codes * 256.0 + 0.5));
  endfunction

  logic dco = 1'b0;
  real  fixed_mhz = 0.0;
  real  drift = 1.0;
  real  dco_mhz;
  real  dco_edge = 0.0;

  initial begin
    forever begin
      if (fixed_mhz > 0.0)
        dco_mhz = fixed_mhz;
      else if ($isunknown(band) || $isunknown(range) || $isunknown(fine))
        dco_mhz = F_TOP;
      else
        dco_mhz = drift * code_mhz(band, range, fine);
      dco_edge = dco_edge + 500.0 / dco_mhz;
      #(dco_edge - $realtime) dco = 1'b1;
      dco_edge = dco_edge + 500.0 / dco_mhz;
      #(dco_edge - $realtime) dco = 1'b0;
    end
  end

  // prescaler and divider, released PHASE_ERROR late
  int  prescale_count = 0;
  int  divide_count = 0;
  int  prescale;
  int  divide;
  real release_time = 1.0e12;
  real div_time = 0.0;
  int  div_edges = 0;

  always @(posedge div_rstb) release_time = $realtime + PHASE_ERROR;

  always @(posedge dco) begin
    prescale = (efm_sel == 2'd1) ? 3 : (efm_sel == 2'd2) ? 4 : 2;
    prescale_count = prescale_count + 1;
    if (prescale_count >= prescale)
      prescale_count = 0;
    efm_clk <= (prescale_count == 0);

    divide = ext ? 8 + int'(p[2:0]) : 16;
    if (!div_rstb || $realtime < release_time) begin
      divide_count = 0;
    end else begin
      divide_count = divide_count + 1;
      if (divide_count >= divide) begin
        divide_count = 0;
        div_time = $realtime;
        div_edges++;
      end
    end
  end

  // bang-bang detector, retimed on the falling edge of ref
  logic decision = 1'b0;
  logic detector_up = 1'b0;
  logic pattern_up = 1'b0;
  logic open_loop = 1'b0;

  always @(posedge ref_clk) decision = ($realtime - div_time) > REF_PERIOD / 2.0;

  always @(negedge ref_clk) begin
    detector_up <= decision;
    pattern_up <= !pattern_up;
  end

  assign up = open_loop ? pattern_up : detector_up;

  // codes move only on efm_clk edges, and together
  real  efm_edge_time = -1.0;
  logic watch_codes = 1'b0;

  always @(posedge efm_clk) efm_edge_time = $realtime;

  always @(band or range or fine) begin
    if (watch_codes && $realtime != efm_edge_time)
      fail("band, range or fine changed away from an efm_clk edge");
  end

  // gear shift and integral against the specified steps
  function automatic int kp_expected(input int k);
    if (k < 16) return 1140;
    if (k < 20) return 570;
    if (k < 24) return 285;
    if (k < 28) return 142;
    if (k < 32) return 71;
    if (k < 36) return 35;
    if (k < 40) return 17;
    if (k < 44) return 8;
    return 6;
  endfunction

  function automatic int clamp_word(input int value);
    if (value < 256) return 256;
    if (value > 15871) return 15871;
    return value;
  endfunction

  int   gear_cycle = -1;
  int   gear_last = -1;
  int   kp_errors = 0;
  int   gear_checks = 0;
  int   integral_errors = 0;
  logic gear_watch = 1'b0;
  logic [13:0] gear_preset;

  always @(posedge ref_clk) begin : gear_check
    logic        up_now;
    logic        reset_before;
    logic [21:0] integral_before;
    int          step;
    int          expected;

    up_now = up;
    reset_before = !div_rstb;
    integral_before = dut.filter.integral;
    #1;
    if (div_rstb && reset_before)
      gear_cycle = 0;
    else if (gear_cycle >= 0)
      gear_cycle++;

    if (gear_watch && gear_cycle >= 0 && gear_cycle <= gear_last && rst_n) begin
      gear_checks++;
      step = up_now ? 1 : -1;
      expected = clamp_word(int'(integral_before[21:8]) + step * kp_expected(gear_cycle));
      if (int'(word) != expected) begin
        kp_errors++;
        fail($sformatf("gear cycle %0d: word %0d, expected %0d", gear_cycle, word, expected));
      end
      if (gear_cycle < TRACK_START) begin
        if (dut.filter.integral != {gear_preset, 8'h00}) begin
          integral_errors++;
          fail($sformatf("gear cycle %0d: integral moved in an acquisition gear", gear_cycle));
        end
      end else if (int'(dut.filter.integral) - int'(integral_before) != step * 64) begin
        integral_errors++;
        fail($sformatf("gear cycle %0d: integral step %0d in the tracking gear", gear_cycle,
                       int'(dut.filter.integral) - int'(integral_before)));
      end
    end
  end

  // window results of the lock detector
  int windows = 0;
  int windows_freq_pass = 0;
  int windows_count_pass = 0;

  always @(posedge ref_clk) begin
    if (rst_n && dut.detector.window_end) begin
      windows++;
      if ($test$plusargs("verbose"))
        $display("window at %0.1f ns: up %0d, long run %0b, efm count %0d, freq %0b, tracking %0b, word %0d",
                 $realtime, dut.detector.up_total, dut.detector.long_next, dut.detector.efm_delta,
                 dut.detector.freq_pass, dut.filter.tracking, word);
      if (dut.detector.freq_pass)
        windows_freq_pass++;
      if (dut.detector.up_total >= 8 && dut.detector.up_total <= 24)
        windows_count_pass++;
    end
  end

  // lock and out_en
  real lock_time = -1.0;
  real release_edge = 0.0;

  always @(posedge div_rstb) release_edge = $realtime;

  always @(posedge lock) begin
    lock_time = $realtime;
    #0.001;
    if (!out_en)
      fail("out_en did not rise with lock");
  end

  always @(posedge out_en) begin
    #0.001;
    if (!lock && lock_time < 0.0)
      fail("out_en rose before the first lock");
  end

  task automatic clear_counts();
    windows = 0;
    windows_freq_pass = 0;
    windows_count_pass = 0;
    lock_time = -1.0;
  endtask

  task automatic apply_reset(input logic [4:0] n, input logic [3:0] b, input logic [1:0] r,
                             input logic [13:0] w);
    watch_codes = 1'b0;
    gear_watch = 1'b0;
    gear_cycle = -1;
    @(negedge ref_clk);
    rst_n = 1'b0;
    ratio = n;
    preset_band = b;
    preset_range = r;
    preset_word = w;
    repeat (3) @(negedge ref_clk);
    release_time = 1.0e12;
    clear_counts();
    rst_n = 1'b1;
  endtask

  // mean divider period over 40 reference cycles
  task automatic check_frequency(input string name);
    real start_time;
    int  start_edges;
    real period;
    @(posedge ref_clk);
    #1;
    start_time = div_time;
    start_edges = div_edges;
    repeat (40) @(posedge ref_clk);
    #1;
    period = (div_time - start_time) / (div_edges - start_edges);
    $display("%s_period_error = %0.4f %%", name, 100.0 * (period - REF_PERIOD) / REF_PERIOD);
    if (period > REF_PERIOD * 1.001 || period < REF_PERIOD * 0.999)
      fail($sformatf("%s: divider period %0.4f ns after lock", name, period));
  endtask

  int          edges;
  real         wait_start;
  real         write_edge;
  logic [3:0]  new_band;
  logic [1:0]  new_range;
  logic [13:0] new_word;
  logic [3:0]  held_p;
  logic        held_ext;
  logic [1:0]  held_efm_sel;
  logic        switched;
  int          restart_word;

  initial begin
    // start-up and acquisition at N = 16, word a few LSB high, divider 1 ns late
    gear_preset = settled_word(4'd2, 2'd1, 640.0) + 14'(WORD_OFFSET);
    apply_reset(5'd16, 4'd2, 2'd1, gear_preset);
    gear_last = TRACK_START + 19;
    gear_watch = 1'b1;

    edges = 0;
    while (!div_rstb) begin
      @(posedge ref_clk);
      #1;
      edges++;
      if (edges == 3 && !bias_en)
        fail("bias_en not asserted after reset release");
      if (out_en)
        fail("out_en high during start-up");
    end
    $display("release_edge = %0d", edges);
    if (edges != STARTUP_CYCLES + 3)
      fail($sformatf("divider released on edge %0d, expected %0d", edges, STARTUP_CYCLES + 3));
    repeat (4) @(posedge efm_clk);
    watch_codes = 1'b1;

    wait_start = $realtime;
    while (!lock && $realtime - wait_start < 2.0 * LOCK_LIMIT)
      @(posedge ref_clk);
    #1;
    if (lock_time < 0.0) begin
      fail("no lock from the preset");
    end else begin
      $display("lock_time = %0.1f ns", lock_time - release_edge);
      if (lock_time - release_edge > LOCK_LIMIT)
        fail("lock later than 4 us after the divider release");
    end
    if (gear_checks != gear_last + 1)
      fail($sformatf("gear shift checked on %0d cycles, expected %0d", gear_checks, gear_last + 1));
    if (lock) check_frequency("acquisition");

    // refused ratios keep the old one
    held_p = p;
    held_ext = ext;
    held_efm_sel = efm_sel;
    for (int i = 0; i < 2; i++) begin
      @(negedge ref_clk);
      ratio = (i == 0) ? 5'd7 : 5'd17;
      repeat (4) begin
        @(posedge ref_clk);
        #1;
        if (!ratio_error)
          fail($sformatf("ratio %0d not flagged", ratio));
        if (p != held_p || ext != held_ext || efm_sel != held_efm_sel)
          fail($sformatf("ratio %0d changed the divider controls", ratio));
        if (!div_rstb || !lock)
          fail($sformatf("ratio %0d restarted the loop", ratio));
      end
    end
    @(negedge ref_clk);
    ratio = 5'd16;
    @(posedge ref_clk);
    #1;
    if (ratio_error)
      fail("ratio_error not cleared by a valid ratio");
    if (!div_rstb || !lock)
      fail("rewriting the same ratio restarted the loop");

    // ratio change to N = 12 with new band, range and word
    new_band = 4'd10;
    new_range = 2'd2;
    new_word = settled_word(new_band, new_range, 480.0) + 14'(WORD_OFFSET);
    @(negedge ref_clk);
    ratio = 5'd12;
    preset_band = new_band;
    preset_range = new_range;
    preset_word = new_word;
    gear_preset = new_word;
    @(posedge ref_clk);
    write_edge = $realtime;
    #1;
    if (p != 4'd4 || ext != 1'b1 || efm_sel != 2'd0)
      fail("divider controls not set for N = 12");
    if (lock)
      fail("lock not cleared by the ratio change");
    @(posedge ref_clk);
    #1;
    if (div_rstb)
      fail("divider reset not asserted one cycle after the ratio change");
    @(posedge ref_clk);
    #1;
    if (!div_rstb)
      fail("divider reset held longer than one cycle");
    if (!out_en)
      fail("out_en fell during the ratio change");

    wait_start = $realtime;
    while (!lock && $realtime - wait_start < 2.0 * LOCK_LIMIT)
      @(posedge ref_clk);
    #1;
    if (gear_checks != 2 * (gear_last + 1))
      fail($sformatf("relock gear shift checked on %0d cycles", gear_checks - gear_last - 1));
    if (!switched)
      fail("band never switched at the ratio change");
    if (!lock) begin
      fail("no relock at N = 12");
    end else begin
      $display("relock_time = %0.1f ns", lock_time - write_edge);
      if (lock_time - write_edge > LOCK_LIMIT)
        fail("relock later than 4 us after the ratio write");
      check_frequency("relock");
    end

    // drift while locked clears lock and restarts the gear shift
    drift = 1.0002;
    wait_start = $realtime;
    while (lock && $realtime - wait_start < LOCK_LIMIT) begin
      @(posedge ref_clk);
      #1;
    end
    if (lock) begin
      fail("lock held with the dco 0.02 % fast");
    end else begin
      restart_word = int'(dut.filter.integral[21:8]);
      if (int'(word) != clamp_word(restart_word + 1140) && int'(word) != clamp_word(restart_word - 1140))
        fail("gear shift not restarted by the loss of lock");
    end
    if (!out_en)
      fail("out_en fell on the loss of lock");
    wait_start = $realtime;
    while (!lock && $realtime - wait_start < 2.0 * LOCK_LIMIT)
      @(posedge ref_clk);
    #1;
    if (lock)
      $display("drift_relock_time = %0.1f ns", lock_time - wait_start);
    else
      fail("lock not regained after a 0.02 % drift");
    drift = 1.0;

    // wrong band, dco 2 % slow, slips balance the decisions
    new_word = settled_word(4'd3, 2'd1, 0.98 * 640.0);
    apply_reset(5'd16, 4'd3, 2'd1, new_word);
    @(posedge div_rstb);
    clear_counts();
    repeat (320) @(posedge ref_clk);
    #1;
    $display("slip_windows = %0d, count_pass = %0d, freq_pass = %0d", windows, windows_count_pass,
             windows_freq_pass);
    if (lock_time >= 0.0 || out_en)
      fail("lock set with the dco 2 % slow");
    if (windows_freq_pass != 0)
      fail("frequency term passed a window with the dco 2 % slow");
    if (windows_count_pass == 0)
      fail("slip case did not balance the up count");

    // frequency term alone, balanced decisions at a fixed dco frequency
    for (int i = 0; i < 2; i++) begin
      fixed_mhz = (i == 0) ? 0.98 * 640.0 : 640.0;
      open_loop = 1'b1;
      apply_reset(5'd16, 4'd2, 2'd1, settled_word(4'd2, 2'd1, 640.0));
      @(posedge div_rstb);
      clear_counts();
      repeat (160) @(posedge ref_clk);
      #1;
      if (i == 0 && lock_time >= 0.0)
        fail("balanced decisions locked with the dco 2 % slow");
      if (i == 1 && lock_time < 0.0)
        fail("balanced decisions did not lock at the right frequency");
    end
    fixed_mhz = 0.0;
    open_loop = 1'b0;

    $display("failures = %0d", failures);
    if (failures > 0)
      $stop(0);
    $finish(0);
  end

  // band, range and fine on one efm_clk edge across the ratio change
  logic [3:0] previous_band;
  logic [1:0] previous_range;
  logic [5:0] previous_fine;

  initial begin
    switched = 1'b0;
    forever begin
      @(posedge efm_clk);
      #0.001;
      if (ratio == 5'd12 && !switched && watch_codes && band == 4'd10) begin
        switched = 1'b1;
        if (previous_band != 4'd2 || previous_range != 2'd1)
          fail("band or range moved before the switching edge");
        if (range != 2'd2)
          fail("range did not move on the band's efm_clk edge");
        if (int'(fine) < int'(new_word[13:8]) - 1 || int'(fine) > int'(new_word[13:8]) + 2)
          fail($sformatf("fine %0d not from the new word on the band's efm_clk edge", fine));
        if (int'(previous_fine) > int'(new_word[13:8]) - 2 && int'(previous_fine) < int'(new_word[13:8]) + 3)
          fail("fine already near the new word before the band moved");
        $display("switch_fine = %0d -> %0d", previous_fine, fine);
      end
      previous_band = band;
      previous_range = range;
      previous_fine = fine;
    end
  end

endmodule
