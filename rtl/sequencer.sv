`timescale 1ns/1ps

module sequencer #(
  parameter int STARTUP_CYCLES = 800,
  parameter int COUNT_WIDTH = 10,
  parameter int LOCK_TIMEOUT = 320
) (
  input  logic                   clk,
  input  logic                   rst_n,

  // register port
  input  logic                   reg_write,
  input  logic [5:0]             reg_address,
  input  logic [31:0]            reg_wdata,
  output logic [31:0]            reg_rdata,

  // loop core
  input  logic [COUNT_WIDTH-1:0] efm_count,
  input  logic [13:0]            word,
  input  logic [13:0]            settled,
  input  logic                   lock,
  input  logic                   lock_set,
  input  logic                   tracking,
  input  logic                   holding,
  input  logic                   held,
  output logic                   load,
  output logic                   start,
  output logic                   gentle,
  output logic [13:0]            preset_word,
  output logic [4:0]             loop_ratio,
  output logic [7:0]             trim_count,
  output logic                   calibrating,
  output logic                   coarse,
  output logic [11:0]            trim_start,
  input  logic [11:0]            trim_step,
  input  logic                   trim_window,

  // tile
  output logic                   bias_en,
  output logic                   filter_bypass,
  output logic                   out_en,
  output logic                   div_rstb,
  output logic [3:0]             band,
  output logic [1:0]             range,
  output logic [3:0]             p,
  output logic                   ext,
  output logic [1:0]             efm_sel,
  output logic                   ratio_error,
  output logic                   cal_fail,
  output logic                   searching
);

  typedef enum logic [5:0] {
    WAIT          = 6'd0,
    DECIDE        = 6'd1,
    SETTLE        = 6'd2,
    COUNT         = 6'd3,
    RANGE_LOW     = 6'd4,
    RANGE_HIGH    = 6'd5,
    RANGE_CHECK   = 6'd6,
    BAND_TRY      = 6'd7,
    BAND_NEAR     = 6'd8,
    BAND_NEXT     = 6'd9,
    BAND_PICK     = 6'd10,
    END_LOW       = 6'd11,
    END_HIGH      = 6'd12,
    TRIM_LOW      = 6'd13,
    TRIM_HIGH     = 6'd14,
    DIVIDE        = 6'd15,
    DIV_RUN       = 6'd16,
    START_WORD    = 6'd17,
    PAIR_STEP     = 6'd18,
    PAIR_NEXT     = 6'd20,
    RANGE_END     = 6'd21,
    RANGE_END_FAST = 6'd22,
    RANGE_END_SLOW = 6'd23,
    RANGE_STEP    = 6'd24,
    RANGE_STEP_STORE = 6'd25,
    PAIR_SCALE    = 6'd26,
    PAIR_SCALE_TRIM = 6'd27,
    PAIR_SCALE_STORE = 6'd28,
    RANGE_STEP_TRIM = 6'd29,
    LOAD_WALK     = 6'd31,
    SWITCH_FIRST  = 6'd32,
    SWITCH_SECOND = 6'd33,
    DIVIDER_HOLD  = 6'd34,
    RELEASE       = 6'd35,
    ACQUIRE       = 6'd36,
    RUN           = 6'd37,
    STEP_APPLY    = 6'd38,
    STEP_START    = 6'd39,
    FAILED        = 6'd40,
    CAL_TRIM      = 6'd41
  } state_t;

  localparam logic [1:0] SELECT_BY_4 = 2'd2;
  localparam int SETTLE_CYCLES = 6;
  localparam int SEARCH_CYCLES = 64;
  localparam int TRIM_CYCLES = 128;
  localparam int PAIR_CYCLES = 256;
  localparam logic [5:0] WHOLE_LOW = 6'd6;
  localparam logic [5:0] WHOLE_HIGH = 6'd57;
  localparam int SWITCH_CYCLES = 2;
  // reference cycles from a code load to the divider's release, because the code crossing
  // takes up to eight efm_clk periods, 75 ns at /3 of 320 MHz
  localparam int CODE_CYCLES = 4;
  localparam int BYPASS_CYCLES = 40;
  localparam int CALIBRATION_WINDOWS = 24;
  localparam int COARSE_WINDOWS = 8;

  state_t state;
  state_t after_count;
  state_t div_return;

  // accepted ratio, control and per-ratio storage
  logic [4:0]  ratio_q;
  logic        calibrate_all;
  logic [13:0] stored_word [9];
  logic [3:0]  stored_band [9];
  logic [1:0]  stored_range [9];
  logic [7:0]  stored_trim [9];
  logic [11:0] stored_step [9];
  logic [8:0]  calibrated;
  logic [8:0]  failed;
  logic signed [14:0] drift;

  // band pair steps in words at equal frequency, measured at N = 16, and the
  // range steps of every boundary, indexed by the range a move leaves: up at
  // band 0 and down at band 15
  logic [13:0] band_step [15];
  logic [13:0] range_up_step [0:2];
  logic [13:0] range_down_step [1:3];
  logic        steps_valid;
  logic [2:0]  range_up_valid;
  logic [3:1]  range_down_valid;
  logic [COUNT_WIDTH-1:0] end_fast [4];
  logic [COUNT_WIDTH-1:0] end_slow [4];
  logic [3:0]  end_measured;
  logic [1:0]  boundary;
  logic        boundary_down;
  logic        boundary_valid;
  logic [COUNT_WIDTH-1:0] boundary_count;
  logic [COUNT_WIDTH-1:0] pair_count [16];
  logic [11:0] count16;
  logic [11:0] band_fast;
  logic [11:0] band_slow;
  logic [11:0] base_fast;
  logic [11:0] base_slow;
  logic [11:0] near_count;
  logic [11:0] far_count;
  logic [COUNT_WIDTH-1:0] pair_difference;
  logic signed [14:0] band_offset;
  logic [1:0]  pair_range;

  // calibration and lock sequence
  logic [4:0]  active_ratio;
  logic [3:0]  index;
  logic [3:0]  band_bit;
  logic [3:0]  band_found;
  logic [COUNT_WIDTH-1:0] count_start;
  logic [COUNT_WIDTH-1:0] measured;
  logic [COUNT_WIDTH-1:0] first_count;
  // one counter for the start-up wait, the counts, the divider and the lock timeout
  logic [9:0]  cycles;
  logic [1:0]  select_target;
  logic [3:0]  band_target;
  logic [1:0]  range_target;
  logic [13:0] word_target;
  logic        codes_first;
  logic [1:0]  switch_count;
  logic        out_on_lock;
  logic        bypass_wait;
  logic [1:0]  range_seen;
  logic [5:0]  bypass_left;
  logic [4:0]  trim_windows;
  logic [15:0] trim_sum;

  // start word divider
  logic [11:0] remainder;
  logic [22:0] quotient;
  logic [11:0] divisor;
  logic [12:0] trial;
  logic [11:0] range_low_limit;
  logic [11:0] range_high_limit;

  logic        ratio_valid;
  logic [3:0]  write_index;
  logic [COUNT_WIDTH-1:0] count_now;
  logic [11:0] search_target;
  logic [11:0] trim_target;
  logic signed [15:0] near_first;
  logic signed [15:0] near_second;
  logic [1:0]  ratio_select;
  logic [5:0]  whole;
  logic        step_faster;
  logic        step_slower;
  logic [3:0]  step_band;
  logic [1:0]  step_range;
  logic signed [14:0] step_shift;
  logic        step_possible;
  logic        walking;
  logic signed [15:0] load_sum;
  logic signed [15:0] load_stepped;
  logic [13:0] load_word;
  logic [3:0]  load_from_band;
  logic [3:0]  load_band;
  logic [1:0]  load_range;
  logic signed [14:0] load_shift;
  logic signed [14:0] load_offset;
  logic        load_more;

  function automatic logic [1:0] select_of(input logic [4:0] n);
    return (n >= 5'd13) ? 2'd1 : 2'd0;
  endfunction

  function automatic logic [1:0] divide_of(input logic [1:0] select);
    return (select == 2'd2) ? 2'd3 : (select == 2'd1) ? 2'd2 : 2'd1;
  endfunction

  function automatic logic [3:0] index_of(input logic [4:0] n);
    return 4'(n - 5'd8);
  endfunction

  // register port
  assign ratio_valid = (reg_wdata[4:0] >= 5'd8) && (reg_wdata[4:0] <= 5'd16);
  assign write_index = reg_address[3:0];

  always_comb begin
    reg_rdata = '0;
    case (reg_address)
      6'h00: reg_rdata = {23'd0, calibrate_all, 3'd0, ratio_q};
      6'h01: reg_rdata = {25'd0, calibrated[index_of(ratio_q)], tracking, out_en, ratio_error, searching, cal_fail, lock};
      6'h02: reg_rdata = {10'd0, range, band, 2'd0, word};
      6'h03: reg_rdata = 32'(drift);
      6'h04: reg_rdata = {25'd0, range_down_valid[3:1], range_up_valid[2:0], steps_valid};
      6'h05: reg_rdata = {18'd0, range_up_step[0]};
      6'h06: reg_rdata = {18'd0, range_up_step[1]};
      6'h07: reg_rdata = {18'd0, range_up_step[2]};
      6'h08: reg_rdata = {18'd0, range_down_step[1]};
      6'h09: reg_rdata = {18'd0, range_down_step[2]};
      6'h0a: reg_rdata = {18'd0, range_down_step[3]};
      default:
        if (reg_address >= 6'h20 && reg_address <= 6'h2e)
          reg_rdata = {18'd0, band_step[reg_address[3:0]]};
        else if (reg_address >= 6'h30 && reg_address <= 6'h38)
          reg_rdata = {20'd0, stored_step[write_index]};
        else if (reg_address >= 6'h10 && reg_address <= 6'h18)
          reg_rdata = {calibrated[write_index], failed[write_index], 2'd0, stored_trim[write_index],
                       stored_range[write_index], stored_band[write_index], stored_word[write_index]};
    endcase
  end

  // measurement
  assign count_now = efm_count - count_start;
  assign search_target = 12'(active_ratio) << 4;
  assign trim_target = 12'(active_ratio) << 5;
  assign near_first = $signed({4'd0, first_count}) - $signed({4'd0, search_target});
  assign near_second = $signed({4'd0, measured}) - $signed({4'd0, search_target});

  assign ratio_select = select_of(active_ratio);
  assign trial = {remainder, quotient[22]};

  // 97 % and 103 % of the search target 16 N
  always_comb begin
    case (active_ratio)
      5'd8:    {range_low_limit, range_high_limit} = {12'd124, 12'd132};
      5'd9:    {range_low_limit, range_high_limit} = {12'd139, 12'd149};
      5'd10:   {range_low_limit, range_high_limit} = {12'd155, 12'd165};
      5'd11:   {range_low_limit, range_high_limit} = {12'd170, 12'd182};
      5'd12:   {range_low_limit, range_high_limit} = {12'd186, 12'd198};
      5'd13:   {range_low_limit, range_high_limit} = {12'd201, 12'd215};
      5'd14:   {range_low_limit, range_high_limit} = {12'd217, 12'd231};
      5'd15:   {range_low_limit, range_high_limit} = {12'd232, 12'd248};
      default: {range_low_limit, range_high_limit} = {12'd248, 12'd264};
    endcase
  end
  assign loop_ratio = active_ratio;
  assign trim_count = stored_trim[index_of(active_ratio)];
  assign trim_start = stored_step[index_of(active_ratio)];
  assign calibrating = !out_on_lock;
  assign coarse = calibrating && (trim_windows < 5'(COARSE_WINDOWS));
  assign gentle = (state == STEP_START);
  assign start = (state == RELEASE) || (state == STEP_START);
  assign searching = (state >= SETTLE) && (state <= RANGE_STEP_TRIM);

  // filter bypass through the bias wait and for 40 cycles from every change of the range
  // register, the first of them from the comparison, so the bypass rises on the edge that
  // moves the range and leads the range's arrival at the DCO through the code crossing
  assign filter_bypass = bypass_wait || (range != range_seen) || (bypass_left != 6'd0);

  // band step in lock: the neighbouring band, or at band 0 or 15 the neighbouring range,
  // with the word shifted by the stored step of that pair. A range step is about as large
  // as the 6..57 window (about 50 codes at tt), so a move to band 0 or 15 of the new range
  // would land near the far edge; the move takes the next band of the new range as well,
  // in one step, which puts the word near the middle.
  assign whole = settled[13:8];
  assign step_faster = whole > WHOLE_HIGH;
  assign step_slower = whole < WHOLE_LOW;

  always_comb begin
    step_band = band;
    step_range = range;
    step_shift = '0;
    step_possible = 1'b0;
    if (step_faster) begin
      if (band != 4'd0) begin
        step_band = band - 4'd1;
        step_shift = -$signed({1'b0, band_step[band - 4'd1]});
        step_possible = 1'b1;
      end else if (range != 2'd3 && range_up_valid[range]) begin
        step_range = range + 2'd1;
        step_band = 4'd1;
        step_shift = $signed({1'b0, band_step[0]}) - $signed({1'b0, range_up_step[range]});
        step_possible = 1'b1;
      end
    end else if (step_slower) begin
      if (band != 4'd15) begin
        step_band = band + 4'd1;
        step_shift = $signed({1'b0, band_step[band]});
        step_possible = 1'b1;
      end else if (range != 2'd0 && range_down_valid[range]) begin
        step_range = range - 2'd1;
        step_band = 4'd14;
        step_shift = $signed({1'b0, range_down_step[range]}) - $signed({1'b0, band_step[14]});
        step_possible = 1'b1;
      end
    end
  end

  // A step is a count difference, and the fine gain of N = 16 turns it into codes at the
  // frequency of N = 16. Each step is therefore also divided by the mean count of its two
  // bands over 1024, the count of N = 16, so that it holds in codes at any ratio. Counts
  // are kept modulo 1024 and are unwrapped from that of the band of N = 16, which lies
  // within 8 % of 1024 at fine 32.
  function automatic logic [11:0] unwrapped(input logic [11:0] base, input logic [COUNT_WIDTH-1:0] at_base,
                                            input logic [COUNT_WIDTH-1:0] count, input logic faster);
    return faster ? base + 12'(COUNT_WIDTH'(count - at_base)) : base - 12'(COUNT_WIDTH'(at_base - count));
  endfunction

  assign count16 = (pair_count[band_target] < COUNT_WIDTH'(512)) ? 12'(pair_count[band_target]) + 12'd1024
                                                                : 12'(pair_count[band_target]);

  always_comb begin
    band_fast = unwrapped(count16, pair_count[band_target], pair_count[index], index <= band_target);
    band_slow = unwrapped(count16, pair_count[band_target], pair_count[index + 4'd1], index + 4'd1 <= band_target);
    pair_difference = pair_count[index] - pair_count[index + 4'd1];
    base_fast = unwrapped(count16, pair_count[band_target], pair_count[0], 1'b1);
    base_slow = unwrapped(count16, pair_count[band_target], pair_count[15], 4'd15 <= band_target);
  end

  // count difference across the boundary that a move from range `boundary` crosses
  always_comb begin
    if (boundary_down) begin
      boundary_valid = (boundary != 2'd0) && end_measured[boundary] && end_measured[boundary - 2'd1];
      boundary_count = end_slow[boundary] - end_slow[boundary - 2'd1];
      near_count = unwrapped(base_slow, end_slow[pair_range], end_slow[boundary], boundary >= pair_range);
      far_count = unwrapped(base_slow, end_slow[pair_range], end_slow[boundary - 2'd1], boundary - 2'd1 >= pair_range);
    end else begin
      boundary_valid = (boundary != 2'd3) && end_measured[boundary] && end_measured[boundary + 2'd1];
      boundary_count = end_fast[boundary + 2'd1] - end_fast[boundary];
      near_count = unwrapped(base_fast, end_fast[pair_range], end_fast[boundary], boundary >= pair_range);
      far_count = unwrapped(base_fast, end_fast[pair_range], end_fast[boundary + 2'd1], boundary + 2'd1 >= pair_range);
    end
  end

  // stored word plus drift for the accepted ratio, one band step a clock toward 6..57.
  // The write takes the first step from the stored band, and LOAD_WALK takes the rest from
  // band_target and band_offset, so a load of one step or none costs no extra cycle. The
  // walk stays in the stored range and stops at band 0 or 15. A write that lands during
  // the walk starts again from its own stored band.
  assign walking = (state == LOAD_WALK) && (active_ratio == ratio_q);
  assign load_from_band = walking ? band_target : stored_band[index_of(ratio_q)];
  assign load_range = stored_range[index_of(ratio_q)];
  assign load_sum = $signed({2'b00, stored_word[index_of(ratio_q)]}) + 16'(drift) + (walking ? 16'(band_offset) : 16'sd0);
  assign load_stepped = load_sum + 16'(load_shift);
  assign load_offset = (walking ? band_offset : 15'sd0) + load_shift;
  assign load_word = (load_stepped < 16'sd1536) ? 14'd1536 : (load_stepped > 16'sd14847) ? 14'd14847 : load_stepped[13:0];
  assign load_more = steps_valid && ((load_stepped > 16'sd14847 && load_band != 4'd0)
                                     || (load_stepped < 16'sd1536 && load_band != 4'd15));

  always_comb begin
    load_band = load_from_band;
    load_shift = '0;
    if (steps_valid && load_sum > 16'sd14847 && load_from_band != 4'd0) begin
      load_band = load_from_band - 4'd1;
      load_shift = -$signed({1'b0, band_step[load_from_band - 4'd1]});
    end else if (steps_valid && load_sum < 16'sd1536 && load_from_band != 4'd15) begin
      load_band = load_from_band + 4'd1;
      load_shift = $signed({1'b0, band_step[load_from_band]});
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT;
      after_count <= WAIT;
      bias_en <= 1'b0;
      out_en <= 1'b0;
      div_rstb <= 1'b0;
      band <= 4'd0;
      range <= 2'd0;
      p <= 4'd0;
      ext <= 1'b0;
      efm_sel <= 2'd1;
      ratio_error <= 1'b0;
      cal_fail <= 1'b0;
      ratio_q <= 5'd16;
      calibrate_all <= 1'b1;
      calibrated <= '0;
      failed <= '0;
      drift <= '0;
      active_ratio <= 5'd16;
      index <= '0;
      band_bit <= '0;
      band_found <= '0;
      count_start <= '0;
      measured <= '0;
      first_count <= '0;
      cycles <= '0;
      select_target <= SELECT_BY_4;
      band_target <= '0;
      range_target <= '0;
      word_target <= 14'd8192;
      codes_first <= 1'b0;
      switch_count <= '0;
      out_on_lock <= 1'b0;
      bypass_wait <= 1'b0;
      range_seen <= '0;
      bypass_left <= '0;
      trim_windows <= '0;
      trim_sum <= '0;
      remainder <= '0;
      quotient <= '0;
      divisor <= '0;
      load <= 1'b0;
      preset_word <= 14'd8192;
      steps_valid <= 1'b0;
      range_up_valid <= '0;
      range_down_valid <= '0;
      end_measured <= '0;
      boundary <= '0;
      boundary_down <= 1'b0;
      band_offset <= '0;
      pair_range <= '0;
      div_return <= WAIT;
      for (int i = 0; i < 15; i++)
        band_step[i] <= 14'd6144;
      for (int i = 0; i < 3; i++) begin
        range_up_step[i] <= '0;
        range_down_step[i + 1] <= '0;
      end
      for (int i = 0; i < 4; i++) begin
        end_fast[i] <= '0;
        end_slow[i] <= '0;
      end
      for (int i = 0; i < 16; i++)
        pair_count[i] <= '0;
      for (int i = 0; i < 9; i++) begin
        stored_word[i] <= 14'd8192;
        stored_band[i] <= 4'd0;
        stored_range[i] <= 2'd0;
        stored_trim[i] <= 8'd36;
        stored_step[i] <= '0;
      end
    end else begin
      bias_en <= 1'b1;
      load <= 1'b0;

      bypass_wait <= (state == WAIT) && (cycles != 10'(STARTUP_CYCLES - 1));
      range_seen <= range;
      if (range != range_seen)
        bypass_left <= 6'(BYPASS_CYCLES - 1);
      else if (bypass_left != 6'd0)
        bypass_left <= bypass_left - 6'd1;

      // control register and restore path
      if (reg_write && reg_address == 6'h00) begin
        calibrate_all <= reg_wdata[8];
        if (!ratio_valid) begin
          ratio_error <= 1'b1;
        end else begin
          ratio_error <= 1'b0;
          if (reg_wdata[4:0] != ratio_q)
            ratio_q <= reg_wdata[4:0];
        end
      end
      if (reg_write && reg_address >= 6'h10 && reg_address <= 6'h18) begin
        stored_word[write_index] <= reg_wdata[13:0];
        stored_band[write_index] <= reg_wdata[17:14];
        stored_range[write_index] <= reg_wdata[19:18];
        stored_trim[write_index] <= reg_wdata[27:20];
        calibrated[write_index] <= reg_wdata[31];
        failed[write_index] <= 1'b0;
      end

      if (reg_write && reg_address >= 6'h30 && reg_address <= 6'h38)
        stored_step[write_index] <= reg_wdata[11:0];

      // the trimmed step of the active ratio, kept at every window's end
      if (trim_window)
        stored_step[index_of(active_ratio)] <= trim_step;

      if (reg_write && reg_address >= 6'h20 && reg_address <= 6'h2e)
        band_step[reg_address[3:0]] <= reg_wdata[13:0];
      if (reg_write && reg_address == 6'h04) begin
        steps_valid <= reg_wdata[0];
        range_up_valid <= reg_wdata[3:1];
        range_down_valid <= reg_wdata[6:4];
      end
      if (reg_write && reg_address >= 6'h05 && reg_address <= 6'h07)
        range_up_step[reg_address[1:0] - 2'd1] <= reg_wdata[13:0];
      if (reg_write && reg_address >= 6'h08 && reg_address <= 6'h0a)
        range_down_step[reg_address[1:0] + 2'd1] <= reg_wdata[13:0];

      // the divider waits in reset through the frequency count that follows a frequency
      // miss, and is released with the slew, as after a ratio write
      if (holding)
        div_rstb <= 1'b0;
      if (held)
        div_rstb <= 1'b1;

      // drift of the active ratio while locked, less the band steps taken since its load
      if (lock && state == RUN)
        drift <= 15'($signed({1'b0, settled}) - $signed({1'b0, stored_word[index_of(active_ratio)]}) - band_offset);

      case (state)
        WAIT: begin
          if (cycles == 10'(STARTUP_CYCLES - 1))
            state <= DECIDE;
          else
            cycles <= cycles + 10'd1;
        end

        // next ratio to calibrate, else the programmed one
        DECIDE: begin
              div_rstb <= 1'b0;
          begin : pick
            logic found;
            found = 1'b0;
            if (calibrate_all)
              for (int i = 0; i < 9; i++)
                if (!found && !calibrated[i] && !failed[i]) begin
                  found = 1'b1;
                  active_ratio <= 5'(i + 8);
                end
            if (!found && !calibrated[index_of(ratio_q)] && !failed[index_of(ratio_q)]) begin
              found = 1'b1;
              active_ratio <= ratio_q;
            end
            if (found) begin
              out_en <= 1'b0;
              efm_sel <= SELECT_BY_4;
              index <= '0;
              state <= RANGE_LOW;
            end else if (failed[index_of(ratio_q)]) begin
              out_en <= 1'b0;
              state <= FAILED;
            end else begin
              active_ratio <= ratio_q;
              out_on_lock <= 1'b1;
              state <= SWITCH_FIRST;
              select_target <= select_of(ratio_q);
              band_target <= stored_band[index_of(ratio_q)];
              range_target <= stored_range[index_of(ratio_q)];
              word_target <= stored_word[index_of(ratio_q)];
              band_offset <= '0;
              codes_first <= divide_of(select_of(ratio_q)) <= divide_of(efm_sel);
            end
          end
        end

        // one count of efm_clk at /4 after the codes settle
        SETTLE: begin
          if (cycles == 10'd0) begin
            count_start <= efm_count;
            if (after_count == TRIM_HIGH || after_count == DIVIDE)
              cycles <= 10'(TRIM_CYCLES - 1);
            else if (after_count >= PAIR_STEP)
              cycles <= 10'(PAIR_CYCLES - 1);
            else
              cycles <= 10'(SEARCH_CYCLES - 1);
            state <= COUNT;
          end else begin
            cycles <= cycles - 10'd1;
          end
        end
        COUNT: begin
          if (cycles == 10'd0) begin
            measured <= count_now;
            state <= after_count;
          end else begin
            cycles <= cycles - 10'd1;
          end
        end

        // range: band 15 at fine 0 and band 0 at fine 63 must hold the target 3 % inside
        RANGE_LOW: begin
          range <= index[1:0];
          band <= 4'd15;
          preset_word <= 14'd0;
          load <= 1'b1;
          cycles <= 10'(SETTLE_CYCLES);
          after_count <= RANGE_HIGH;
          state <= SETTLE;
        end
        RANGE_HIGH: begin
          first_count <= measured;
          band <= 4'd0;
          preset_word <= {6'd63, 8'd0};
          load <= 1'b1;
          cycles <= 10'(SETTLE_CYCLES);
          after_count <= RANGE_CHECK;
          state <= SETTLE;
        end
        RANGE_CHECK: begin
          if (12'(first_count) <= range_low_limit && 12'(measured) >= range_high_limit) begin
            band_found <= '0;
            band_bit <= 4'd8;
            state <= BAND_TRY;
          end else if (index == 4'd3) begin
            cal_fail <= 1'b1;
            failed[index_of(active_ratio)] <= 1'b1;
            state <= DECIDE;
          end else begin
            index <= index + 4'd1;
            state <= RANGE_LOW;
          end
        end

        // band: the highest band still at or above the target, then the nearer of it and the next
        BAND_TRY: begin
          if (band_bit == 4'd0) begin
            band <= band_found;
            preset_word <= {6'd32, 8'd0};
            load <= 1'b1;
            cycles <= 10'(SETTLE_CYCLES);
            after_count <= BAND_NEXT;
            state <= SETTLE;
          end else begin
            band <= band_found | band_bit;
            preset_word <= {6'd32, 8'd0};
            load <= 1'b1;
            cycles <= 10'(SETTLE_CYCLES);
            after_count <= BAND_NEAR;
            state <= SETTLE;
          end
        end
        BAND_NEAR: begin
          if (12'(measured) >= search_target)
            band_found <= band;
          band_bit <= band_bit >> 1;
          state <= BAND_TRY;
        end
        BAND_NEXT: begin
          first_count <= measured;
          if (band_found == 4'd15) begin
            state <= BAND_PICK;
          end else begin
            band <= band_found + 4'd1;
            load <= 1'b1;
            cycles <= 10'(SETTLE_CYCLES);
            after_count <= BAND_PICK;
            state <= SETTLE;
          end
        end
        BAND_PICK: begin
          if (band_found != 4'd15 && (near_second < 0 ? -near_second : near_second) < (near_first < 0 ? -near_first : near_first))
            band <= band_found + 4'd1;
          else
            band <= band_found;
          preset_word <= 14'd0;
          load <= 1'b1;
          cycles <= 10'(SETTLE_CYCLES);
          after_count <= END_LOW;
          state <= SETTLE;
        end

        // the target must lie within one count of the chosen band's fine range
        END_LOW: begin
          first_count <= measured;
          preset_word <= {6'd63, 8'd0};
          load <= 1'b1;
          cycles <= 10'(SETTLE_CYCLES);
          after_count <= END_HIGH;
          state <= SETTLE;
        end
        END_HIGH: begin
          if (12'(first_count) > search_target + 12'd1 || 12'(measured) + 12'd1 < search_target) begin
            cal_fail <= 1'b1;
            failed[index_of(active_ratio)] <= 1'b1;
            state <= DECIDE;
          end else begin
            preset_word <= {6'd16, 8'd0};
            load <= 1'b1;
            cycles <= 10'(SETTLE_CYCLES);
            after_count <= TRIM_HIGH;
            state <= SETTLE;
          end
        end

        // gain trim at fine 16 and 48 over 128 cycles each
        TRIM_HIGH: begin
          first_count <= measured;
          preset_word <= {6'd48, 8'd0};
          load <= 1'b1;
          cycles <= 10'(SETTLE_CYCLES);
          after_count <= DIVIDE;
          state <= SETTLE;
        end

        // start word 16 + 32 (target - count at 16) / trim codes
        DIVIDE: begin
          if (measured <= first_count + COUNT_WIDTH'(4) || measured - first_count > COUNT_WIDTH'(255)) begin
            cal_fail <= 1'b1;
            failed[index_of(active_ratio)] <= 1'b1;
            state <= DECIDE;
          end else begin
            divisor <= 12'(8'(measured - first_count));
            quotient <= 23'((12'(trim_target) + 12'(2 * (measured - first_count)) - 12'(first_count)) << 13);
            remainder <= '0;
            cycles <= 10'd1;
            div_return <= START_WORD;
            state <= DIV_RUN;
          end
        end

        // long division, one quotient bit an edge
        DIV_RUN: begin
          if (cycles <= 10'd23) begin
            remainder <= (trial >= {1'b0, divisor}) ? 12'(trial - {1'b0, divisor}) : trial[11:0];
            quotient <= {quotient[21:0], trial >= {1'b0, divisor}};
            cycles <= cycles + 10'd1;
          end else begin
            cycles <= 10'd0;
            state <= div_return;
          end
        end

        START_WORD: begin
          stored_trim[index_of(active_ratio)] <= 8'(measured - first_count);
          stored_step[index_of(active_ratio)] <= '0;
          trim_windows <= '0;
          trim_sum <= '0;
          stored_range[index_of(active_ratio)] <= range;
          stored_band[index_of(active_ratio)] <= band;
          out_on_lock <= 1'b0;
          select_target <= ratio_select;
          band_target <= band;
          range_target <= range;
          word_target <= (quotient < 23'd12288 + 23'd1536) ? 14'd1536
                       : (quotient > 23'd12288 + 23'd14847) ? 14'd14847 : 14'(quotient - 23'd12288);
          codes_first <= 1'b1;
          if (active_ratio == 5'd16) begin
            // band pair steps at N = 16, 256 cycles a band at fine 32
            index <= '0;
            pair_range <= range;
            band <= 4'd0;
            preset_word <= {6'd32, 8'd0};
            load <= 1'b1;
            cycles <= 10'(SETTLE_CYCLES);
            after_count <= PAIR_STEP;
            state <= SETTLE;
          end else begin
            state <= SWITCH_FIRST;
          end
        end
        PAIR_STEP: begin
          pair_count[index] <= measured;
          state <= PAIR_NEXT;
        end
        PAIR_NEXT: begin
          if (index == 4'd15) begin
            end_fast[pair_range] <= pair_count[0];
            end_slow[pair_range] <= pair_count[15];
            end_measured <= 4'd1 << pair_range;
            index <= '0;
            state <= RANGE_END;
          end else begin
            index <= index + 4'd1;
            band <= index + 4'd1;
            load <= 1'b1;
            cycles <= 10'(SETTLE_CYCLES);
            after_count <= PAIR_STEP;
            state <= SETTLE;
          end
        end

        // band 0 and band 15 of every other range up to one above that of N = 16. Band 0 of
        // that highest range was the fastest count before as well, so efm_clk at /4 runs no
        // faster than it did.
        RANGE_END: begin
          if (index == 4'd4) begin
            index <= '0;
            state <= PAIR_SCALE;
          end else if (index[1:0] == pair_range || {2'b00, index[1:0]} > {2'b00, pair_range} + 4'd1) begin
            index <= index + 4'd1;
          end else begin
            range <= index[1:0];
            band <= 4'd0;
            load <= 1'b1;
            cycles <= 10'(SETTLE_CYCLES);
            after_count <= RANGE_END_FAST;
            state <= SETTLE;
          end
        end
        RANGE_END_FAST: begin
          end_fast[index[1:0]] <= measured;
          band <= 4'd15;
          load <= 1'b1;
          cycles <= 10'(SETTLE_CYCLES);
          after_count <= RANGE_END_SLOW;
          state <= SETTLE;
        end
        RANGE_END_SLOW: begin
          end_slow[index[1:0]] <= measured;
          end_measured[index[1:0]] <= 1'b1;
          index <= index + 4'd1;
          state <= RANGE_END;
        end

        // band pair steps: difference << 13 over the mean count, then << 9 over the trim count
        PAIR_SCALE: begin
          divisor <= 12'((13'(band_fast) + 13'(band_slow)) >> 1);
          quotient <= 23'(pair_difference) << 13;
          remainder <= '0;
          cycles <= 10'd1;
          div_return <= PAIR_SCALE_TRIM;
          state <= DIV_RUN;
        end
        PAIR_SCALE_TRIM: begin
          divisor <= 12'(stored_trim[8]);
          quotient <= ((quotient > 23'd16383) ? 23'd16383 : quotient) << 9;
          remainder <= '0;
          cycles <= 10'd1;
          div_return <= PAIR_SCALE_STORE;
          state <= DIV_RUN;
        end
        PAIR_SCALE_STORE: begin
          band_step[index] <= (quotient > 23'd16383) ? 14'd16383 : 14'(quotient);
          if (index == 4'd14) begin
            boundary <= '0;
            boundary_down <= 1'b0;
            state <= RANGE_STEP;
          end else begin
            index <= index + 4'd1;
            state <= PAIR_SCALE;
          end
        end

        // word step of each boundary whose two ranges were counted, scaled as the pair steps
        RANGE_STEP: begin
          if (boundary_valid) begin
            divisor <= 12'((13'(near_count) + 13'(far_count)) >> 1);
            quotient <= 23'(boundary_count) << 13;
            remainder <= '0;
            cycles <= 10'd1;
            div_return <= RANGE_STEP_TRIM;
            state <= DIV_RUN;
          end else begin
            state <= RANGE_STEP_STORE;
          end
        end
        RANGE_STEP_TRIM: begin
          divisor <= 12'(stored_trim[8]);
          quotient <= ((quotient > 23'd16383) ? 23'd16383 : quotient) << 9;
          remainder <= '0;
          cycles <= 10'd1;
          div_return <= RANGE_STEP_STORE;
          state <= DIV_RUN;
        end
        RANGE_STEP_STORE: begin
          if (boundary_down && boundary != 2'd0) begin
            range_down_valid[boundary] <= boundary_valid;
            if (boundary_valid)
              range_down_step[boundary] <= (quotient > 23'd16383) ? 14'd16383 : 14'(quotient);
          end else if (!boundary_down && boundary != 2'd3) begin
            range_up_valid[boundary] <= boundary_valid;
            if (boundary_valid)
              range_up_step[boundary] <= (quotient > 23'd16383) ? 14'd16383 : 14'(quotient);
          end
          if (boundary == 2'd3) begin
            if (boundary_down) begin
              steps_valid <= 1'b1;
              state <= SWITCH_FIRST;
            end else begin
              boundary <= '0;
              boundary_down <= 1'b1;
              state <= RANGE_STEP;
            end
          end else begin
            boundary <= boundary + 2'd1;
            state <= RANGE_STEP;
          end
        end

        // efm_sel before the codes when efm_clk slows, after them when it speeds up
        SWITCH_FIRST: begin
          div_rstb <= 1'b0;
          if (codes_first) begin
            band <= band_target;
            range <= range_target;
            preset_word <= word_target;
            load <= 1'b1;
          end else begin
            efm_sel <= select_target;
          end
          p <= (active_ratio == 5'd16) ? 4'd0 : {1'b0, active_ratio[2:0]};
          ext <= (active_ratio != 5'd16);
          if (select_target == efm_sel) begin
            switch_count <= 2'(CODE_CYCLES - 2);
            state <= DIVIDER_HOLD;
          end else begin
            switch_count <= 2'(SWITCH_CYCLES - 1);
            state <= SWITCH_SECOND;
          end
        end
        SWITCH_SECOND: begin
          if (switch_count != 2'd0) begin
            switch_count <= switch_count - 2'd1;
          end else begin
            if (codes_first) begin
              efm_sel <= select_target;
            end else begin
              band <= band_target;
              range <= range_target;
              preset_word <= word_target;
              load <= 1'b1;
              switch_count <= 2'(CODE_CYCLES - 2);
            end
            state <= DIVIDER_HOLD;
          end
        end
        DIVIDER_HOLD: begin
          if (switch_count != 2'd0)
            switch_count <= switch_count - 2'd1;
          else
            state <= RELEASE;
        end
        RELEASE: begin
          div_rstb <= 1'b1;
          cycles <= '0;
          state <= ACQUIRE;
        end

        ACQUIRE: begin
          cycles <= cycles + 10'd1;
          if (lock_set) begin
            if (out_on_lock) begin
              out_en <= 1'b1;
              state <= RUN;
            end else begin
              stored_word[index_of(active_ratio)] <= settled;
              state <= CAL_TRIM;
            end
          end else if (cycles == 10'(LOCK_TIMEOUT - 1)) begin
            // no lock within 8 us: search again
            out_en <= 1'b0;
            calibrated[index_of(active_ratio)] <= 1'b0;
            drift <= '0;
            state <= DECIDE;
          end
        end

        RUN: begin
          if (!lock) begin
            cycles <= '0;
            state <= ACQUIRE;
          end else if (steps_valid && step_possible) begin
            // the word loads on the next edge, and the band and range with it
            preset_word <= drift_word(settled, step_shift);
            load <= 1'b1;
            band_offset <= band_offset + step_shift;
            band_target <= step_band;
            range_target <= step_range;
            state <= STEP_APPLY;
          end
        end
        STEP_APPLY: begin
          band <= band_target;
          range <= range_target;
          state <= STEP_START;
        end
        STEP_START: begin
          cycles <= '0;
          state <= ACQUIRE;
        end

        LOAD_WALK: begin
          band_target <= load_band;
          word_target <= load_word;
          band_offset <= load_offset;
          if (!load_more)
            state <= SWITCH_FIRST;
        end

        // loop-gain trim windows in lock, coarse steps first, and the mean of the steps after the
        // fine windows stored; a loss of lock waits in ACQUIRE
        CAL_TRIM: begin
          if (trim_window && trim_windows == 5'(CALIBRATION_WINDOWS - 1)) begin
            stored_word[index_of(active_ratio)] <= settled;
            stored_step[index_of(active_ratio)] <= 12'((trim_sum + 16'(trim_step)) >> 4);
            calibrated[index_of(active_ratio)] <= 1'b1;
            state <= DECIDE;
          end else begin
            if (trim_window) begin
              trim_windows <= trim_windows + 5'd1;
              if (trim_windows >= 5'(COARSE_WINDOWS))
                trim_sum <= trim_sum + 16'(trim_step);
            end
            if (!lock) begin
              cycles <= '0;
              state <= ACQUIRE;
            end
          end
        end

        FAILED: begin
          if (!failed[index_of(ratio_q)]) begin
            cal_fail <= 1'b0;
            state <= DECIDE;
          end
        end
        default: state <= DECIDE;
      endcase

      // a new ratio relocks from its stored word plus the drift; the accepted ratio is
      // compared rather than the write, so a write that lands during another step, the
      // band walk of an earlier write included, is not lost
      if (out_on_lock && active_ratio != ratio_q && state >= LOAD_WALK && state <= STEP_START) begin
        active_ratio <= ratio_q;
        if (calibrated[index_of(ratio_q)]) begin
          select_target <= select_of(ratio_q);
          band_target <= load_band;
          range_target <= load_range;
          word_target <= load_word;
          band_offset <= load_offset;
          codes_first <= divide_of(select_of(ratio_q)) <= divide_of(efm_sel);
          div_rstb <= 1'b0;
          if (load_more)
            state <= LOAD_WALK;
          else
            state <= SWITCH_FIRST;
        end else begin
          out_en <= 1'b0;
          div_rstb <= 1'b0;
          state <= DECIDE;
        end
      end
    end
  end

  function automatic logic [13:0] drift_word(input logic [13:0] stored, input logic signed [14:0] offset);
    logic signed [15:0] sum;
    sum = $signed({2'b00, stored}) + 16'(offset);
    if (sum < 16'sd1536)
      return 14'd1536;
    if (sum > 16'sd14847)
      return 14'd14847;
    return sum[13:0];
  endfunction

endmodule
