`timescale 1ns/1fs

module tb_pll_logic;

  localparam real REF_PERIOD = 25.0;
  localparam real PHASE_ERROR = 1.0;
  localparam real LOCK_LIMIT = 4000.0;
  localparam real EFM_PERIOD_MIN = 1000.0 / 280.0;
  parameter int STARTUP_CYCLES = 80;

  logic        ref_clk = 1'b0;
  logic        efm_clk = 1'b0;
  logic        up = 1'b1;
  logic        rst_n = 1'b1;
  logic        reg_write = 1'b0;
  logic [5:0]  reg_address = '0;
  logic [31:0] reg_wdata = '0;

  logic        bias_en;
  logic        filter_bypass;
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
  logic        cal_fail;
  logic [13:0] word;
  logic [31:0] reg_rdata;

  int failures = 0;

  // trim windows of 64 and 256 cycles, so that calibration and the ramps end some
  pll_logic #(
    .STARTUP_CYCLES     (STARTUP_CYCLES),
    .TRACK_WINDOW       (256),
    .CALIBRATION_WINDOW (64)
  ) dut (
    .\ref          (ref_clk),
    .efm_clk       (efm_clk),
    .up            (up),
    .rst_n         (rst_n),
    .reg_write     (reg_write),
    .reg_address   (reg_address),
    .reg_wdata     (reg_wdata),
    .bias_en       (bias_en),
    .filter_bypass (filter_bypass),
    .out_en        (out_en),
    .band          (band),
    .range         (range),
    .fine          (fine),
    .p             (p),
    .ext           (ext),
    .div_rstb      (div_rstb),
    .efm_sel       (efm_sel),
    .lock          (lock),
    .ratio_error   (ratio_error),
    .cal_fail      (cal_fail),
    .word          (word),
    .reg_rdata     (reg_rdata)
  );

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  always #(REF_PERIOD / 2.0) ref_clk = !ref_clk;

  // tuning table of the DCO bench: per range, band 0 and band 15 at fine 0 and 63, with the
  // period linear in band (the bank adds capacitance) and the frequency linear in fine
  real table_low [4][2] = '{'{500.0, 250.0}, '{500.0, 250.0}, '{500.0, 250.0}, '{500.0, 250.0}};
  real table_high [4][2] = '{'{550.0, 280.0}, '{550.0, 280.0}, '{550.0, 280.0}, '{550.0, 280.0}};
  real scale = 1.0;
  real drift = 1.0;
  real fixed_mhz = 0.0;

  task automatic read_table(input string path);
    int file, code, r;
    real low0, high0, low15, high15;
    string comment;
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("cannot open %s", path));
      $stop(0);
    end
    code = $fgets(comment, file);
    for (int i = 0; i < 4; i++) begin
      code = $fscanf(file, "%d %f %f %f %f\n", r, low0, high0, low15, high15);
      if (code != 5 || r != i) begin
        fail($sformatf("garbled line %0d in %s", i, path));
        $stop(0);
      end
      table_low[r][0] = low0;
      table_high[r][0] = high0;
      table_low[r][1] = low15;
      table_high[r][1] = high15;
    end
    $fclose(file);
  endtask

  function automatic real code_mhz(input int b, input int r, input int f);
    real low, high;
    low = 1.0 / (1.0 / table_low[r][0] + (1.0 / table_low[r][1] - 1.0 / table_low[r][0]) * b / 15.0);
    high = 1.0 / (1.0 / table_high[r][0] + (1.0 / table_high[r][1] - 1.0 / table_high[r][0]) * b / 15.0);
    return scale * (low + (high - low) * f / 63.0);
  endfunction

  // frequency of the settled word, the mean of the modulated codes
  function automatic real word_mhz();
    real low, high;
    low = code_mhz(band, range, 0);
    high = code_mhz(band, range, 63);
    return drift * (low + (high - low) * dut.control.settled / 256.0 / 63.0);
  endfunction

  function automatic real dco_mhz();
    if (fixed_mhz > 0.0)
      return fixed_mhz;
    if ($isunknown(band) || $isunknown(range) || $isunknown(fine))
      return code_mhz(0, 0, 32);
    return drift * code_mhz(band, range, fine);
  endfunction

  // dco phase in cycles, advanced on every efm_clk edge; only efm_clk and div edges are made.
  // The time precision is 1 fs because a 1 ps precision rounds each half period, which holds
  // every fine code's frequency still for about 10 us of a ramp and then steps it by about
  // 400 ppm, and that alone made the lock flag fall during the ramps.
  real  cycles = 0.0;
  real  efm_time = 0.0;
  real  efm_mhz = 500.0;
  int   divide_by;
  real  next_div = 1.0e12;
  logic div_running = 1'b0;
  real  div_times [$];
  real  efm_previous = -1.0;
  int   efm_violations = 0;
  real  efm_period_least = 1.0e9;

  initial begin
    forever begin
      int d;
      real period;
      if ($isunknown(efm_sel))
        d = 2;
      else
        d = (efm_sel == 2'd2) ? 4 : (efm_sel == 2'd1) ? 3 : 2;
      efm_mhz = dco_mhz();
      if (!(efm_mhz > 50.0))
        efm_mhz = 500.0;
      period = d * 1000.0 / efm_mhz;
      efm_time = $realtime;
      divide_by = (ext === 1'b1) ? 8 + int'(p[2:0]) : 16;
      while (div_running && next_div <= cycles + d) begin
        schedule_div(efm_time + (next_div - cycles) * 1000.0 / efm_mhz);
        next_div = next_div + divide_by;
      end
      #(period / 2.0) efm_clk = 1'b1;
      #(period / 2.0) efm_clk = 1'b0;
      cycles = cycles + d;
    end
  end

  task automatic schedule_div(input real at);
    fork
      begin
        #(at - $realtime);
        div_times.push_back($realtime);
        if (div_times.size() > 4)
          void'(div_times.pop_front());
      end
    join_none
  endtask

  // minimum efm_clk period, across every sequence
  always @(posedge efm_clk) begin
    if (efm_previous >= 0.0) begin
      if ($realtime - efm_previous < efm_period_least)
        efm_period_least = $realtime - efm_previous;
      if ($realtime - efm_previous < EFM_PERIOD_MIN - 1.0e-3) begin
        efm_violations++;
        if (efm_violations <= 3)
          fail($sformatf("efm_clk period %0.3f ns below %0.3f ns", $realtime - efm_previous, EFM_PERIOD_MIN));
      end
    end
    efm_previous = $realtime;
  end

  // the codes must reach the DCO before the divider counts its first cycle
  always @(posedge div_rstb)
    if (band !== dut.band_source || range !== dut.range_source || dut.codes.fine_hold !== dut.word[13:8])
      fail($sformatf("divider released at band %0d, range %0d, whole %0d against %0d, %0d, %0d", band, range,
                     dut.codes.fine_hold, dut.band_source, dut.range_source, dut.word[13:8]));

  // divider released PHASE_ERROR late, counting from the dco phase at that instant
  always @(posedge div_rstb) begin
    #(PHASE_ERROR);
    div_running = 1'b1;
    next_div = cycles + ($realtime - efm_time) * efm_mhz / 1000.0 + (ext ? 8 + int'(p[2:0]) : 16);
  end

  always @(negedge div_rstb) begin
    div_running = 1'b0;
    div_times.delete();
  end

  // bang-bang detector: decision on the rising edge of ref, known once the nearest div edge has
  // passed, retimed on the falling edge. The decision sees 8 ps rms of white time error, about
  // the DCO's and the reference's at the detector, because a noiseless loop's limit cycle sets a
  // detector gain that no step changes, and the loop-gain trim would then run to a bound.
  localparam int DETECTOR_NOISE_FS = 8000;
  int  detector_seed = 29;
  real ref_rise = 0.0;
  real ref_shift = 0.0;
  always @(posedge ref_clk) ref_rise = $realtime + ref_shift;

  always @(negedge ref_clk) begin
    real nearest;
    real noise;
    nearest = -1.0e12;
    noise = $dist_normal(detector_seed, 0, DETECTOR_NOISE_FS) * 1.0e-6;
    foreach (div_times[i])
      if ((div_times[i] - ref_rise) < REF_PERIOD / 2.0 && (div_times[i] - ref_rise) >= -REF_PERIOD / 2.0)
        nearest = div_times[i];
    up <= (nearest < -1.0e11) ? 1'b1 : (nearest + noise > ref_rise);
  end

  // out_en low whenever a search or trim runs, and never up before the first lock of the programmed ratio
  always @(posedge ref_clk) begin
    #1;
    if (rst_n && (dut.control.searching || dut.control.calibrating) && out_en)
      fail("out_en high during a search or trim");
  end

  // filter bypass: high from bias_en to the end of the start-up wait, and for 40 reference
  // cycles from the last change of the range register; every range change reaches the DCO
  // inside a pulse
  real  bypass_rise = 0.0;
  real  range_moved_at = -1.0e12;
  int   bypass_pulses = 0;
  logic startup_pulse = 1'b0;

  always @(dut.control.range) range_moved_at = $realtime;
  always @(posedge filter_bypass) bypass_rise = $realtime;

  always @(negedge filter_bypass)
    if (rst_n) begin
      if (startup_pulse) begin
        startup_pulse = 1'b0;
        if (($realtime - bypass_rise) / REF_PERIOD < STARTUP_CYCLES - 2.5 || ($realtime - bypass_rise) / REF_PERIOD > STARTUP_CYCLES + 0.5)
          fail($sformatf("start-up bypass of %0.1f cycles for a %0d-cycle wait", ($realtime - bypass_rise) / REF_PERIOD, STARTUP_CYCLES));
      end else begin
        bypass_pulses++;
        if (($realtime - range_moved_at) / REF_PERIOD < 39.5 || ($realtime - range_moved_at) / REF_PERIOD > 40.5)
          fail($sformatf("bypass ended %0.1f cycles after the range change", ($realtime - range_moved_at) / REF_PERIOD));
      end
    end

  always @(range)
    if (rst_n && !$isunknown(range) && !filter_bypass)
      fail("range reached the DCO with the filters not bypassed");

  // register port
  task automatic write_register(input logic [5:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_address = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [31:0] data);
    @(negedge ref_clk);
    reg_address = address;
    #1 data = reg_rdata;
  endtask

  // mean divider period over 40 reference cycles
  task automatic check_frequency(input string name, input int n);
    real first, last, period, error;
    @(posedge ref_clk);
    #13;
    first = div_times[$];
    repeat (40) @(posedge ref_clk);
    #13;
    last = div_times[$];
    period = (last - first) / 40.0;
    error = (period - REF_PERIOD) / REF_PERIOD;
    if (error > 0.001 || error < -0.001)
      fail($sformatf("%s: divider period %0.4f ns at N = %0d", name, period, n));
  endtask

  task automatic apply_reset(input string corner, input real table_scale);
    @(negedge ref_clk);
    rst_n = 1'b0;
    read_table({"tests/cases/dco_", corner, ".txt"});
    scale = table_scale;
    drift = 1.0;
    fixed_mhz = 0.0;
    ref_shift = 0.0;
    startup_pulse = 1'b1;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  // wait for the edge at which lock rises, with a limit in ns
  task automatic wait_lock(input real limit, output real waited);
    real begin_time;
    begin_time = $realtime;
    fork : lock_wait
      @(posedge lock);
      #(limit);
    join_any
    disable lock_wait;
    waited = $realtime - begin_time;
  endtask

  real  lock_times_max = 0.0;
  real  relock_max = 0.0;
  int   relocks = 0;
  int   out_en_falls = 0;
  logic watch_out_en = 1'b0;

  always @(negedge out_en)
    if (watch_out_en) begin
      out_en_falls++;
      fail("out_en fell while the programmed ratio was locked");
    end

  // cold start at one corner: wait, search, trim and one lock for every ratio, then the
  // programmed ratio with out_en
  task automatic cold_start(input string corner);
    real waited, release_time;
    logic [31:0] status, stored, step;
    int calibrated_count;
    apply_reset(corner, 1.0);
    repeat (3) @(posedge ref_clk);
    #1;
    if (!bias_en) fail($sformatf("%s: bias_en low after reset", corner));
    if (!filter_bypass) fail($sformatf("%s: filter_bypass low with bias_en high in the start-up wait", corner));
    repeat (STARTUP_CYCLES - 3) @(posedge ref_clk);
    #1;
    if (dut.control.searching) fail($sformatf("%s: search started before the 2 us wait ended", corner));
    fork : cold
      @(posedge out_en);
      #(2.0e6);
    join_any
    disable cold;
    if (!out_en) begin
      fail($sformatf("%s: out_en never rose", corner));
      return;
    end
    #1;
    if (!lock) fail($sformatf("%s: out_en rose without lock", corner));
    if (cal_fail) fail($sformatf("%s: cal_fail set", corner));
    calibrated_count = 0;
    for (int n = 8; n <= 16; n++) begin
      read_register(6'(16 + n - 8), stored);
      calibrated_count += stored[31];
      read_register(6'(48 + n - 8), step);
      $display("%s N = %0d: range %0d, band %0d, word %0d, trim %0d, tracking step %0.4f", corner, n, stored[19:18],
               stored[17:14], stored[13:0], stored[27:20], step / 16.0);
      if (step == 0) fail($sformatf("%s: no trimmed step stored at N = %0d", corner, n));
    end
    if (calibrated_count != 9) fail($sformatf("%s: %0d ratios calibrated", corner, calibrated_count));
    check_frequency({corner, " cold start"}, 16);
    $display("%s cold start: out_en at %0.1f us", corner, $realtime / 1000.0);
  endtask

  // ratio write while locked; lock must return within 4 us of the write
  int ratio_now = 16;

  task automatic change_ratio(input int n);
    real waited;
    int from;
    from = ratio_now;
    ratio_now = n;
    write_register(6'h00, 32'(n));
    wait_lock(8000.0, waited);
    if (!lock) begin
      fail($sformatf("no relock from N = %0d to %0d", from, n));
      return;
    end
    relocks++;
    if (waited > relock_max) relock_max = waited;
    if (waited > LOCK_LIMIT) fail($sformatf("relock from N = %0d to %0d took %0.1f ns", from, n, waited));
    repeat (2) @(posedge ref_clk);
    check_frequency("relock", n);
  endtask

  // temperature ramp in lock: the DCO drifts at DRIFT_PER_KELVIN, a stress figure well above the
  // DCO's own, so that the ramp moves the word out of 6..57 and band steps are taken
  localparam real DRIFT_PER_KELVIN = 0.0013;
  localparam real RAMP_NS_PER_KELVIN = 40000.0;
  int band_changes = 0;
  int range_changes = 0;

  always @(band) if (watch_out_en) band_changes++;
  always @(range) if (watch_out_en) range_changes++;

  task automatic ramp(input real kelvin, input real ns_per_kelvin = RAMP_NS_PER_KELVIN);
    int cycles;
    real step;
    cycles = int'((kelvin < 0 ? -kelvin : kelvin) * ns_per_kelvin / REF_PERIOD);
    step = kelvin * DRIFT_PER_KELVIN / cycles;
    repeat (cycles) begin
      @(posedge ref_clk);
      drift = drift + step;
    end
    repeat (200) @(posedge ref_clk);
  endtask

  // Hierholzer's walk over every ordered pair of ratios
  logic pair_used [9][9];
  int   circuit [$];
  int   walk_stack [$];

  task automatic euler_circuit();
    int v, u, top;
    for (int i = 0; i < 9; i++)
      for (int j = 0; j < 9; j++)
        pair_used[i][j] = (i == j);
    circuit.delete();
    walk_stack.delete();
    walk_stack.push_back(0);
    while (walk_stack.size() > 0) begin
      top = walk_stack.size() - 1;
      v = walk_stack[top];
      u = -1;
      for (int j = 0; j < 9; j++)
        if (u < 0 && !pair_used[v][j]) u = j;
      if (u >= 0) begin
        pair_used[v][u] = 1'b1;
        walk_stack.push_back(u);
      end else begin
        circuit.push_front(v);
        walk_stack.delete(top);
      end
    end
  endtask

  int current;
  real waited;
  logic [31:0] value;
  logic [31:0] stored_15, stored_8, step_flags;
  logic [31:0] stored_entries [9];
  logic [31:0] pair_steps [15];
  logic [31:0] range_steps [6];
  int   lock_falls = 0;
  int   moves = 0;
  real  last_move = -1.0;
  logic [13:0] landing;
  logic [13:0] relocked;
  logic watch_lock = 1'b0;
  real  fine_15;

  always @(negedge lock) if (watch_lock) lock_falls++;

  // settled word when lock returns after the first move
  always @(posedge lock) if (watch_lock && moves == 1) relocked = dut.control.settled;

  // band and range that change on the same edge are one move
  always @(band or range)
    if (watch_lock && $realtime != last_move) begin
      moves++;
      last_move = $realtime;
      landing = dut.control.preset_word;
    end

  // ramp in lock with out_en high: every move clears lock once by design, so any other fall
  // of the flag is a failure, and a ramp needs at most max_moves moves
  task automatic ramp_in_lock(input string name, input real kelvin, input real ns_per_kelvin, input int max_moves);
    band_changes = 0;
    range_changes = 0;
    lock_falls = 0;
    moves = 0;
    watch_lock = 1'b1;
    ramp(kelvin, ns_per_kelvin);
    watch_lock = 1'b0;
    $display("%s: %0d moves, %0d band and %0d range changes, %0d falls of lock, range %0d, band %0d, settled word %0d",
             name, moves, band_changes, range_changes, lock_falls, range, band, dut.control.settled);
    if (moves > max_moves) fail($sformatf("%s: %0d moves of band or range, at most %0d", name, moves, max_moves));
    if (lock_falls > moves) fail($sformatf("%s: %0d falls of lock beside the %0d of the moves", name, lock_falls - moves, moves));
    if (!lock) fail($sformatf("%s: lock lost at the end", name));
  endtask

  // stored entries, band pair steps and range steps of the present tt calibration. Icarus
  // writes a task's output into an array element at the wrong index inside an automatic task,
  // so each value passes through a plain variable.
  task automatic save_steps();
    logic [31:0] data;
    read_register(6'h10 + 6'd7, stored_15);
    read_register(6'h10, stored_8);
    for (int n = 0; n < 9; n++) begin
      read_register(6'h10 + 6'(n), data);
      stored_entries[n] = data;
    end
    read_register(6'h04, step_flags);
    for (int k = 0; k < 6; k++) begin
      read_register(6'h05 + 6'(k), data);
      range_steps[k] = data;
    end
    for (int b = 0; b < 15; b++) begin
      read_register(6'h20 + 6'(b), data);
      pair_steps[b] = data;
    end
    $write("steps: flags %0d, range", step_flags[6:0]);
    for (int k = 0; k < 6; k++) $write(" %0d", range_steps[k][13:0]);
    $write(", band");
    for (int b = 0; b < 15; b++) $write(" %0d", pair_steps[b][13:0]);
    $write("\n");
  endtask

  // range step in lock: N = 15 restored at band 0 of range 1 with the DCO 3 % slow, so its
  // word sits near 56.5, and 5 K of cooling takes it above 57. The step to range 2 is about
  // 51 codes here and must be one move that lands at least 8 codes inside 6..57, with no
  // fall of lock beside the move's own. settle_cycles sets the loop's state when the ramp
  // starts.
  task automatic range_end(input int settle_cycles);
    string name;
    int pulses_before;
    name = $sformatf("range end, %0d-cycle start-up wait, ramp %0d cycles after out_en", STARTUP_CYCLES, settle_cycles);
    apply_reset("tt", 0.97);
    repeat (3) @(posedge ref_clk);
    write_register(6'h00, 32'd15);
    write_register(6'h04, step_flags);
    for (int k = 0; k < 6; k++) write_register(6'h05 + 6'(k), range_steps[k]);
    for (int b = 0; b < 15; b++) write_register(6'h20 + 6'(b), pair_steps[b]);
    fine_15 = (600.0 / scale - table_low[1][0]) / (table_high[1][0] - table_low[1][0]) * 63.0;
    write_register(6'h10 + 6'd7, {1'b1, 3'd0, stored_15[27:20], 2'd1, 4'd0, 14'(int'(fine_15 * 256.0))});
    fork : range_lock
      @(posedge out_en);
      #(STARTUP_CYCLES * REF_PERIOD + 8000.0);
    join_any
    disable range_lock;
    if (!out_en || !lock) begin
      fail($sformatf("%s: no lock at N = 15 near the top of range 1", name));
      return;
    end
    repeat (settle_cycles) @(posedge ref_clk);
    watch_out_en = 1'b1;
    pulses_before = bypass_pulses;
    ramp_in_lock(name, -5.0, 100000.0, 1);
    watch_out_en = 1'b0;
    if (bypass_pulses != pulses_before + 1)
      fail($sformatf("%s: %0d bypass pulses for one range step", name, bypass_pulses - pulses_before));
    $display("%s: landed at word %0d, settled at %0d when lock returned", name, landing, relocked);
    if (range != 2'd2) fail($sformatf("%s: no range step at the top of range 1", name));
    if (moves != 1) fail($sformatf("%s: %0d moves of band or range for one range step", name, moves));
    if (dut.control.settled[13:8] < 6'd14 || dut.control.settled[13:8] > 6'd49)
      fail($sformatf("%s: settled word %0d within 8 codes of the 6..57 edges after the range step", name, dut.control.settled));
    check_frequency("range step", 15);
  endtask

  // band step in lock at N = 8: the ratio restored at its stored band and range with the
  // table scaled so that its word sits at 57, and 3 K of cooling takes it above 57. The
  // band pair steps are measured in the range of N = 16, at about 1.6 times the frequency
  // of this band, and must still land the one move at least 8 codes inside 6..57.
  task automatic band_end();
    string name;
    logic [3:0] band_8;
    name = "band end at N = 8";
    band_8 = stored_8[17:14];
    apply_reset("tt", 1.0);
    scale = 320.0 / code_mhz(band_8, stored_8[19:18], 57);
    repeat (3) @(posedge ref_clk);
    write_register(6'h00, 32'd8);
    write_register(6'h04, step_flags);
    for (int k = 0; k < 6; k++) write_register(6'h05 + 6'(k), range_steps[k]);
    for (int b = 0; b < 15; b++) write_register(6'h20 + 6'(b), pair_steps[b]);
    write_register(6'h10, {1'b1, 3'd0, stored_8[27:20], stored_8[19:18], band_8, 14'(57 * 256)});
    fork : band_lock
      @(posedge out_en);
      #(STARTUP_CYCLES * REF_PERIOD + 8000.0);
    join_any
    disable band_lock;
    if (!out_en || !lock) begin
      fail($sformatf("%s: no lock near the top of band %0d", name, band_8));
      return;
    end
    repeat (100) @(posedge ref_clk);
    watch_out_en = 1'b1;
    ramp_in_lock(name, -3.0, 100000.0, 1);
    watch_out_en = 1'b0;
    $display("%s: landed at word %0d, settled at %0d when lock returned", name, landing, relocked);
    if (band != band_8 - 4'd1 || range != stored_8[19:18]) fail($sformatf("%s: no step to the faster band", name));
    if (moves != 1) fail($sformatf("%s: %0d moves of band or range for one band step", name, moves));
    if (dut.control.settled[13:8] < 6'd14 || dut.control.settled[13:8] > 6'd49)
      fail($sformatf("%s: settled word %0d within 8 codes of the 6..57 edges after the band step", name, dut.control.settled));
    check_frequency("band step", 8);
  endtask

  // stored entry of N = n at band b of its stored range, with its own trim and the word that
  // gives its frequency there at the calibration's table
  function automatic logic [31:0] entry_at(input int n, input int b);
    logic [31:0] entry;
    real low, high;
    entry = stored_entries[n - 8];
    low = code_mhz(b, entry[19:18], 0);
    high = code_mhz(b, entry[19:18], 63);
    return {1'b1, 3'd0, entry[27:20], entry[19:18], 4'(b), 14'(int'((40.0 * n - low) / (high - low) * 63.0 * 256.0))};
  endfunction

  // band walk at a ratio write: N = from locks at its restored entry in from_band, then the
  // DCO moves in three equal steps of 2 to 2.5 %, each of which clears lock by the frequency
  // count and relocks from the slew. The drift register then holds about two band steps of
  // N = to, whose write must walk `bands` bands from to_band, within its range, and relock
  // within 4 us.
  task automatic band_walk(input real moved, input int from, input int from_band, input int to, input int to_band,
                           input int bands);
    string name;
    logic [31:0] drift_value, entry_to;
    int walked;
    name = $sformatf("band walk, DCO %+0.1f %% since calibration, N = %0d to %0d", (moved - 1.0) * 100.0, from, to);
    apply_reset("tt", 1.0);
    repeat (3) @(posedge ref_clk);
    write_register(6'h00, 32'(from));
    write_register(6'h04, step_flags);
    for (int k = 0; k < 6; k++) write_register(6'h05 + 6'(k), range_steps[k]);
    for (int b = 0; b < 15; b++) write_register(6'h20 + 6'(b), pair_steps[b]);
    entry_to = entry_at(to, to_band);
    write_register(6'h10 + 6'(from - 8), entry_at(from, from_band));
    write_register(6'h10 + 6'(to - 8), entry_to);
    fork : walk_lock
      @(posedge out_en);
      #(STARTUP_CYCLES * REF_PERIOD + 8000.0);
    join_any
    disable walk_lock;
    if (!out_en || !lock) begin
      fail($sformatf("%s: no lock at N = %0d", name, from));
      return;
    end
    watch_out_en = 1'b1;
    repeat (3) begin
      @(posedge ref_clk);
      drift = drift + (moved - 1.0) / 3.0;
      repeat (400) @(posedge ref_clk);
    end
    if (!lock) fail($sformatf("%s: no lock at N = %0d after the DCO moved", name, from));
    read_register(6'h03, drift_value);
    ratio_now = from;
    change_ratio(to);
    watch_out_en = 1'b0;
    walked = int'(band) - to_band;
    $display("%s: drift register %0d, loaded at band %0d, %0d from the stored band", name, $signed(drift_value), band, walked);
    if (walked != bands) fail($sformatf("%s: loaded %0d bands from the stored band, not %0d", name, walked, bands));
    if (range != entry_to[19:18]) fail($sformatf("%s: loaded outside the stored range", name));
  endtask

  // a 2 % step of the DCO's frequency in lock: cycle slips keep the count of up in range, so
  // the efm_clk count must clear lock within two windows, and the slew relocks
  task automatic frequency_step(input real factor);
    string name;
    real waited;
    name = $sformatf("frequency step of %+0.1f %%", (factor - 1.0) * 100.0);
    @(posedge ref_clk);
    drift = drift * factor;
    fork : step_clear
      @(negedge lock);
      #(2 * 32 * REF_PERIOD + 3 * REF_PERIOD);
    join_any
    disable step_clear;
    if (lock) begin
      fail($sformatf("%s: lock held for two windows", name));
      return;
    end
    wait_lock(LOCK_LIMIT, waited);
    if (!lock) fail($sformatf("%s: no relock within %0.0f ns of the fall", name, LOCK_LIMIT));
    else $display("%s: lock cleared and regained after %0.1f ns", name, waited);
    repeat (2) @(posedge ref_clk);
    check_frequency(name, ratio_now);
  endtask

  // a phase wander of the reference that the tracking gear cannot follow within two windows:
  // the count of up clears lock, and the gears restart gently, so the word's frequency stays
  // within 0.5 % until lock returns
  task automatic phase_wander(input real shift_ns);
    string name;
    real waited, target, excursion;
    logic relocked_flag;
    name = $sformatf("phase wander of %0.1f ns", shift_ns);
    target = word_mhz();
    excursion = 0.0;
    relocked_flag = 1'b0;
    @(posedge ref_clk);
    ref_shift = ref_shift + shift_ns;
    fork : wander
      begin
        @(negedge lock);
        wait_lock(LOCK_LIMIT, waited);
        relocked_flag = lock;
      end
      forever begin
        @(posedge ref_clk);
        #1;
        if ((word_mhz() / target - 1.0) > excursion) excursion = word_mhz() / target - 1.0;
        if ((1.0 - word_mhz() / target) > excursion) excursion = 1.0 - word_mhz() / target;
      end
      #(4 * 32 * REF_PERIOD + LOCK_LIMIT);
    join_any
    disable wander;
    $display("%s: largest excursion of the word's frequency %0.3f %%", name, excursion * 100.0);
    if (!relocked_flag) fail($sformatf("%s: lock not cleared and regained", name));
    if (excursion > 0.005) fail($sformatf("%s: word frequency moved %0.3f %% before lock returned", name, excursion * 100.0));
    repeat (2) @(posedge ref_clk);
    check_frequency(name, ratio_now);
  endtask

  initial begin

    // the range end and the band end at N = 8 alone, from another start-up wait
    if ($test$plusargs("range_end")) begin
      cold_start("tt");
      save_steps();
      range_end(100);
      band_end();
      $display("least efm_clk period = %0.3f ns", efm_period_least);
      $display("efm_period_violations = %0d", efm_violations);
      $display("failures = %0d", failures);
      if (failures != 0) $stop(0);
      $finish;
    end

    // cold start with each corner's table
    cold_start("ss");
    cold_start("ff");
    cold_start("tt");

    // every ratio change once, on an Euler circuit of the ratios from N = 8
    watch_out_en = 1'b1;
    euler_circuit();
    if (circuit.size() != 73) fail($sformatf("ratio circuit of %0d writes", circuit.size() - 1));
    change_ratio(8);
    for (int k = 1; k < circuit.size(); k++)
      change_ratio(circuit[k] + 8);
    current = circuit[circuit.size() - 1] + 8;
    $display("ratio changes: %0d relocks, slowest %0.1f ns from the write", relocks, relock_max);

    // ratios outside 8 to 16 are refused
    for (int i = 0; i < 4; i++) begin
      int bad;
      bad = (i == 0) ? 7 : (i == 1) ? 17 : (i == 2) ? 0 : 31;
      write_register(6'h00, 32'(bad));
      repeat (2) @(posedge ref_clk);
      #1;
      read_register(6'h00, value);
      if (!ratio_error) fail($sformatf("ratio %0d not refused", bad));
      if (value[4:0] != 5'(current)) fail($sformatf("ratio %0d replaced the accepted ratio", bad));
      if (!lock || !out_en) fail($sformatf("ratio %0d disturbed the lock", bad));
    end
    current = (current == 12) ? 13 : 12;
    change_ratio(current);
    #1;
    if (ratio_error) fail("ratio_error not cleared by a valid write");

    // 30 K ramps: warming at N = 16 takes the word below 6 at band 0, so the band steps;
    // out_en never falls
    // 3.9 % of drift moves the word by less than the 6..57 window, so one move is enough
    if (current != 16) change_ratio(16);
    current = 16;
    ramp_in_lock("warming 30 K at N = 16", 30.0, RAMP_NS_PER_KELVIN, 1);
    if (moves == 0) fail("no band or range step while warming 30 K");
    check_frequency("warmed", 16);

    // warm, step a band, then write another ratio: the drift excludes the band steps taken,
    // and 30 K at 0.13 %/K is about -4400 word units
    read_register(6'h03, value);
    $display("drift register after warming: %0d", $signed(value));
    if ($signed(value) > -3500 || $signed(value) < -6000) fail($sformatf("drift register %0d after 30 K", $signed(value)));
    change_ratio(12);
    current = 12;
    ramp_in_lock("cooling 30 K at N = 12", -30.0, RAMP_NS_PER_KELVIN, 1);
    check_frequency("cooled", 12);
    drift = 1.0;

    change_ratio(16);
    watch_out_en = 1'b0;
    drift = 1.0;

    // a false lock at 10 % frequency error is refused: cycle slips balance the decisions, the
    // frequency term fails every window, and after 8 us out_en falls and a search starts
    fixed_mhz = 1.1 * 480.0;
    write_register(6'h00, 32'd12);
    fork : refuse
      @(posedge lock);
      #(8000.0);
    join_any
    disable refuse;
    if (lock) fail("lock set at 10 % frequency error");
    fork : timeout
      @(posedge dut.control.searching);
      #(1000.0);
    join_any
    disable timeout;
    if (out_en || !dut.control.searching) fail("no new search 8 us after the write without lock");
    fork : give_up
      @(posedge cal_fail);
      #(100000.0);
    join_any
    disable give_up;
    fixed_mhz = 0.0;
    write_register(6'h00, 32'd16);
    fork : recover
      @(posedge out_en);
      #(20000.0);
    join_any
    disable recover;
    if (!out_en || !lock) fail("no lock at N = 16 after the refused ratio");

    // start from a stored calibration through the restore path, with no search
    read_register(6'h10 + 6'd8, value);
    save_steps();
    apply_reset("tt", 1.0);
    repeat (3) @(posedge ref_clk);
    write_register(6'h00, 32'd16);
    write_register(6'h10 + 6'd8, value);
    fork : restored
      @(posedge dut.control.searching);
      @(posedge out_en);
      #(STARTUP_CYCLES * REF_PERIOD + 8000.0);
    join_any
    disable restored;
    if (dut.control.searching) fail("the restored ratio was searched");
    if (!out_en || !lock) fail("no lock from the restored calibration");
    else $display("restored start: out_en at %0.1f ns", $realtime);
    check_frequency("restored start", 16);

    // frequency steps and a phase wander in lock, out_en held
    ratio_now = 16;
    repeat (100) @(posedge ref_clk);
    watch_out_en = 1'b1;
    frequency_step(1.02);
    frequency_step(1.0 / 1.02);
    repeat (100) @(posedge ref_clk);
    phase_wander(3.0);
    phase_wander(-3.0);
    watch_out_en = 1'b0;

    // range step in lock
    range_end(100);

    // two bands walked at a write, slower after the DCO has sped up and faster after it has
    // slowed down
    band_walk(1.07, 9, 7, 8, 8, 2);
    band_walk(0.94, 11, 2, 8, 10, -2);

    // a target beyond the DCO's reach: cal_fail, never lock, out_en low
    apply_reset("tt", 0.45);
    repeat (4) @(posedge ref_clk);
    write_register(6'h00, 32'd16);
    if (dut.control.calibrate_all) fail("calibrate_all not cleared by the control write");
    fork : unreachable
      @(posedge cal_fail);
      #(200000.0);
    join_any
    disable unreachable;
    if (!cal_fail) fail("cal_fail not set for a target beyond the DCO's reach");
    fork : never
      @(posedge lock);
      #(20000.0);
    join_any
    disable never;
    if (lock || out_en) fail("lock or out_en with cal_fail set");

    $display("least efm_clk period = %0.3f ns", efm_period_least);
    $display("efm_period_violations = %0d", efm_violations);
    $display("failures = %0d", failures);
    if (failures != 0) $stop(0);
    $finish;
  end

endmodule
