`timescale 1ns/1ps

module tb_code_crossing;

  localparam real REF_PERIOD = 25.0;
  localparam int MAX_CYCLES = 1 << 16;

  logic              ref_clk = 1'b0;
  logic              efm_clk = 1'b0;
  logic              ref_rst_n = 1'b0;
  logic              efm_rst_n = 1'b0;
  logic [3:0]        band_source = 4'd0;
  logic [1:0]        range_source = 2'd0;
  logic [13:0]       word_source = 14'd8192;
  logic signed [2:0] dither;
  logic [3:0]        band;
  logic [1:0]        range;
  logic [5:0]        fine;
  logic [7:0]        frac;
  logic [19:0]       entries [MAX_CYCLES];
  int                ratio;
  int                divide;
  int                cycles;
  real               offset;
  real               efm_period;
  string             path;

  code_crossing dut (
    .ref_clk      (ref_clk),
    .ref_rst_n    (ref_rst_n),
    .efm_clk      (efm_clk),
    .efm_rst_n    (efm_rst_n),
    .band_source  (band_source),
    .range_source (range_source),
    .word_source  (word_source),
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

  // entries are {band, range, word}, one a reference cycle
  initial begin
    if (!$value$plusargs("entries=%s", path) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("ratio=%d", ratio) || !$value$plusargs("divide=%d", divide)
        || !$value$plusargs("offset=%f", offset)) begin
      $display("error: +entries=FILE +cycles=N +ratio=N +divide=N +offset=NS are required");
      $fatal(1);
    end
    if (cycles < 1 || cycles > MAX_CYCLES || ratio < 1 || divide < 1 || offset < 0.0) begin
      $display("error: cycles, ratio, divide or offset out of range");
      $fatal(1);
    end
    $readmemh(path, entries, 0, cycles - 1);
    for (int i = 0; i < cycles; i++) begin
      if ($isunknown(entries[i])) begin
        $display("error: entry %0d of %s is missing or unreadable", i, path);
        $fatal(1);
      end
    end
    efm_period = divide * REF_PERIOD / ratio;
  end

  // efm_clk at divide DCO periods, the DCO at ratio times the reference
  initial begin
    #1;
    #(offset);
    forever begin
      #(efm_period / 2.0) efm_clk = 1'b1;
      #(efm_period / 2.0) efm_clk = 1'b0;
    end
  end

  initial begin
    #1;
    forever begin
      #(REF_PERIOD / 2.0) ref_clk = 1'b1;
      #(REF_PERIOD / 2.0) ref_clk = 1'b0;
    end
  end

  initial begin
    #(3.0 * REF_PERIOD);
    ref_rst_n = 1'b1;
    efm_rst_n = 1'b1;
  end

  // the sources are ref registers, as in the logic
  initial begin
    @(posedge ref_rst_n);
    for (int n = 0; n < cycles; n++) begin
      @(posedge ref_clk);
      {band_source, range_source, word_source} <= entries[n];
    end
    @(posedge ref_clk);
    $display("done");
    $finish;
  end

  // state after each efm_clk edge; take is the one that the next edge acts on
  always @(posedge efm_clk) begin
    if (efm_rst_n)
      #0.01 $display("edge %0d %0d %0d %0d %0d %0d %0d %0d %0d", dut.take, band_source, range_source,
                     word_source, frac, dither, band, range, fine);
  end

endmodule
