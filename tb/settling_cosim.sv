`timescale 1ns/1fs

// behavioural oscillator and dividers around the product logic, for the settling run;
// the oscillator's periods and the divider's timing are fitted to transistor runs at the corner
module settling_cosim #(
  parameter int RATIO = 16,
  parameter int PRESET_BAND = 8,
  parameter int PRESET_RANGE = 1,
  parameter int PRESET_WORD = 32 * 256,
  parameter int PRESET_TRIM = 38,
  parameter int STARTUP_CYCLES = 4,
  parameter real RELEASE_LATE_NS = 1.0,
  parameter int FIRST_EDGES = 16,
  parameter int HIGH_EDGES = 5,
  parameter real DIV_DELAY_NS = 0.2,
  parameter real EFM_DELAY_NS = 0.2,
  parameter real RECORD_FROM_NS = 0.0
) (
  input  logic [2:0] inputs,
  output logic [3:0] outputs
);
  logic ref_clock, up, rst_n;
  assign {ref_clock, up, rst_n} = inputs;

  logic bias_en, filter_bypass, out_en, ext, div_rstb, lock, ratio_error;
  logic [3:0] band, p;
  logic [1:0] range_trim, efm_sel;
  logic [5:0] fine;
  logic [13:0] word;
  logic clk, efm_clk, div_early, div, efm_early;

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

  // oscillator: one period per fine code, read from the fitted table
  real period_ns [0:63];
  integer table_file, code, edges_file, words_file;
  initial begin
    table_file = $fopen("dco_periods.txt", "r");
    if (table_file == 0) $fatal(1, "dco_periods.txt is missing");
    for (code = 0; code < 64; code++)
      if ($fscanf(table_file, "%f", period_ns[code]) != 1) $fatal(1, "dco_periods.txt is short");
    $fclose(table_file);
    edges_file = $fopen("clk_edges.txt", "w");
    words_file = $fopen("words.txt", "w");
    clk = 1'b0;
    forever begin
      #(period_ns[$isunknown(fine) ? 32 : fine] / 2.0) clk = ~clk;
    end
  end

  always @(posedge clk)
    if ($realtime >= RECORD_FROM_NS) $fdisplay(edges_file, "%.6f", $realtime);

  always @(posedge ref_clock)
    $fdisplay(words_file, "%.3f %0d %0d %0d", $realtime, word, lock, up);

  // divider: first div edge FIRST_EDGES clk edges after the release, then every RATIO edges
  logic div_rstb_late;
  integer count;
  always @(div_rstb) div_rstb_late <= #(RELEASE_LATE_NS) div_rstb;

  always @(posedge clk or negedge div_rstb_late) begin
    if (!div_rstb_late) begin
      count <= 0;
      div_early <= 1'b0;
    end else begin
      count <= count + 1;
      if (count + 1 >= FIRST_EDGES && (count + 1 - FIRST_EDGES) % RATIO == 0)
        div_early <= 1'b1;
      else if (count + 1 >= FIRST_EDGES && (count + 1 - FIRST_EDGES) % RATIO == HIGH_EDGES)
        div_early <= 1'b0;
    end
  end

  always @(div_early) div <= #(DIV_DELAY_NS) div_early;

  // prescaler, never reset
  integer efm_count = 0;
  always @(posedge clk) begin
    efm_count <= (efm_count + 1) % (efm_sel == 2'd2 ? 4 : efm_sel[0] ? 3 : 2);
    efm_early <= (efm_count == 0);
  end
  always @(efm_early) efm_clk <= #(EFM_DELAY_NS) efm_early;

  // the oscillator starts at the stored range, so the bypass pulse of the logic's own load of
  // that range is not passed on
  logic range_moved = 1'b0;
  always @(range_trim) if (div_rstb) range_moved <= 1'b1;

  assign outputs = {div, lock, out_en, range_moved && filter_bypass};
endmodule
