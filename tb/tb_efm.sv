`timescale 1ns/1ps

module tb_efm;

  localparam int MAX_WORDS = 1 << 20;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic [7:0]        frac = 8'd0;
  logic signed [2:0] dither;
  logic [7:0]        words [MAX_WORDS];
  int                cases;
  int                cycles;
  string             path;

  efm dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .frac   (frac),
    .dither (dither)
  );

  always #2.5 clk = ~clk;

  // each case starts from reset and feeds one word a cycle, changed on the
  // falling edge so that edge n samples word n
  initial begin
    if (!$value$plusargs("words=%s", path) || !$value$plusargs("cases=%d", cases)
        || !$value$plusargs("cycles=%d", cycles)) begin
      $display("error: +words=FILE +cases=N +cycles=N are required");
      $fatal(1);
    end
    if (cases * cycles > MAX_WORDS) begin
      $display("error: more than %0d words", MAX_WORDS);
      $fatal(1);
    end
    $readmemh(path, words, 0, cases * cycles - 1);
    for (int i = 0; i < cases * cycles; i++) begin
      if ($isunknown(words[i])) begin
        $display("error: word %0d of %s is missing or unreadable", i, path);
        $fatal(1);
      end
    end

    for (int c = 0; c < cases; c++) begin
      @(negedge clk);
      rst_n = 1'b0;
      frac = words[c * cycles];
      @(negedge clk);
      rst_n = 1'b1;
      for (int n = 0; n < cycles; n++) begin
        frac = words[c * cycles + n];
        @(posedge clk);
        #1 $display("dither %0d %0d %0d", c, n, dither);
        @(negedge clk);
      end
    end
    $display("done");
    $finish;
  end

endmodule
