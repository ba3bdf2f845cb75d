`timescale 1ns/1ps

module tb_reset;

  logic        ref_clk = 1'b0;
  logic        efm_clk = 1'b0;
  logic        up = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_write = 1'b0;
  logic [5:0]  reg_address = 6'h01;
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

  pll_logic dut (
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

  always #12.5 ref_clk = !ref_clk;
  always #2.35 efm_clk = !efm_clk;

  logic [14:0] unknown = '0;

  // one bit an output, set when any of its bits is X or Z
  task automatic sample(input string when);
    logic [14:0] now;
    now = {$isunknown(bias_en), $isunknown(filter_bypass), $isunknown(out_en), $isunknown(band), $isunknown(range),
           $isunknown(fine), $isunknown(p), $isunknown(ext), $isunknown(div_rstb),
           $isunknown(efm_sel), $isunknown(lock), $isunknown(ratio_error), $isunknown(cal_fail),
           $isunknown(word), $isunknown(reg_rdata)};
    if (now != '0)
      $display("unknown outputs %s: %b", when, now);
    unknown = unknown | now;
  endtask

  int unknown_count;

  initial begin
    #1;
    rst_n = 1'b0;
    #40;
    sample("in reset");
    #10 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1;
    sample("after four reference cycles");
    repeat (100) @(posedge ref_clk);
    #1;
    sample("after the start-up wait");

    unknown_count = $countones(unknown);
    $display("reset_unknowns = %0d", unknown_count);
    if (unknown_count > 0)
      $stop(0);
    $finish(0);
  end

endmodule
